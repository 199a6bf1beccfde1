Wignull LO sweep: gain at 10 MHz IF against LO amplitude, one transient

.include $ROOT/circuits/wignull.spice
.include $ROOT/benches/include/sources.spice
.include $ROOT/benches/include/harness.spice
.include $ROOT/benches/include/code_zero.spice

XRF RFP RFN rf_drive dbm=-30 freq=2.41g
RCLK CLK 0 50

* STEPPED LO
* 50 to 700 mV open-circuit per side in 120 ns steps; the post script reads each
* step's last 100 ns and the LO amplitude actually reached at the pins.
VENV ENV 0 pwl(
+ 0n 0.05 120n 0.05 120.5n 0.1 240n 0.1
+ 240.5n 0.15 360n 0.15 360.5n 0.2 480n 0.2
+ 480.5n 0.25 600n 0.25 600.5n 0.3 720n 0.3
+ 720.5n 0.35 840n 0.35 840.5n 0.4 960n 0.4
+ 960.5n 0.45 1080n 0.45 1080.5n 0.5 1200n 0.5
+ 1200.5n 0.55 1320n 0.55 1320.5n 0.6 1440n 0.6
+ 1440.5n 0.65 1560n 0.65 1560.5n 0.7 1680n 0.7)
BLOP NLOP 0 V = v(ENV)*sin(2*pi*2.4e9*time)
BLON NLON 0 V = -v(ENV)*sin(2*pi*2.4e9*time)
RLOP NLOP LOP 50
RLON NLON LON 50

.tran 5p 1680n 0 5p

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata lo_sweep.txt v(ifp) v(ifn) v(rfp) v(rfn) v(lop) v(lon)
quit
.endc

.end
