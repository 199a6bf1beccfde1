Wignull LO feedthrough at the IF against the wanted IF, -30 dBm at 2.410 GHz

.include $ROOT/circuits/wignull.spice
.include $ROOT/benches/include/sources.spice
.include $ROOT/benches/include/harness.spice
.include $ROOT/benches/include/code_zero.spice

XLO LOP LON lo_drive amp={lo_amp}
XRF RFP RFN rf_drive dbm=-30 freq=2.41g
RCLK CLK 0 50

.tran 5p 130n 0 5p

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata feedthrough.txt v(ifp) v(ifn) v(lop)
quit
.endc

.end
