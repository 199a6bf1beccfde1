Wignull LO sweep: gain at 20 MHz IF against LO amplitude, one transient

.include $ROOT/circuits/wignull.spice
.include $ROOT/benches/include/sources.spice
.include $ROOT/benches/include/harness.spice
.include $ROOT/benches/include/code_zero.spice

XRF RFP RFN rf_drive dbm=-30 freq=2.42g
RCLK CLK 0 50

* STEPPED LO
* 50 to 700 mV open-circuit per side in 60 ns steps; the post script reads each
* step's last 50 ns, one IF period, and the LO amplitude actually reached at the pins.
VENV ENV 0 pwl(
+ 0n 0.05 60n 0.05 60.5n 0.1 120n 0.1
+ 120.5n 0.15 180n 0.15 180.5n 0.2 240n 0.2
+ 240.5n 0.25 300n 0.25 300.5n 0.3 360n 0.3
+ 360.5n 0.35 420n 0.35 420.5n 0.4 480n 0.4
+ 480.5n 0.45 540n 0.45 540.5n 0.5 600n 0.5
+ 600.5n 0.55 660n 0.55 660.5n 0.6 720n 0.6
+ 720.5n 0.65 780n 0.65 780.5n 0.7 840n 0.7)
BLOP NLOP 0 V = v(ENV)*sin(2*pi*2.4e9*time)
BLON NLON 0 V = -v(ENV)*sin(2*pi*2.4e9*time)
RLOP NLOP LOP 50
RLON NLON LON 50

* the mixer deck's solver settings
.options reltol=1e-4 klu
.tran 10p 840n 0 10p

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata lo_sweep.txt v(ifp) v(ifn) v(rfp) v(rfn) v(lop) v(lon)
quit
.endc

.end
