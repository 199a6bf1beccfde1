Wignull two-tone IIP3: 2.420 and 2.430 GHz at -25 dBm each, LO 2.4 GHz

.include $ROOT/circuits/wignull.spice
.include $ROOT/benches/include/sources.spice
.include $ROOT/benches/include/harness.spice
.include $ROOT/benches/include/code_zero.spice

XLO LOP LON lo_drive amp={lo_amp}
* TONES
* tone_mhz is the lower tone's IF, a multiple of 10 MHz; the upper tone is 10 MHz above it
.param tone_mhz = 20
XRF RFP RFN rf_two_tone dbm=-25 freq1={2.4e9+tone_mhz*1e6} freq2={2.41e9+tone_mhz*1e6}
RCLK CLK 0 50

.tran 5p 160n 0 5p

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata iip3.txt v(ifp) v(ifn) v(lop) v(rfp) v(rfn)
quit
.endc

.end
