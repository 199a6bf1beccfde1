Wignull whole mixer: imposed IF imbalance, calibration, then conversion at 1 MHz IF

.include $ROOT/circuits/wignull.spice
.include $ROOT/benches/include/sources.spice
.include $ROOT/benches/include/harness.spice
.include $ROOT/benches/include/cal_sar_logic.spice
.model cal_sar_sim d_cosim simulation="$ROOT/build/cosim/cal_sar_cosim.so" delay=100p

XLO LOP LON lo_drive amp={lo_amp}
XCLK CLK clock_drive period=50n delay=20n
XRF RFP RFN rf_drive dbm=-30 freq=2.401g delay=460n

* IMPOSED IMBALANCE
* 42 kohm from IFP to ground draws about 37 uA through the 380 ohm load and the IF filter's 400 ohm
* in series, about 29 mV at tt
RIMBALANCE IFP 0 42k

* RESET AND ENABLE
* RST_N starts high and falls at 2 ns, because cal_sar's asynchronous reset acts on that edge; a
* reset that is low from the operating point waits for a falling CLK edge. CAL_EN rises between
* clock edges, 35 ns ahead of the falling edge at 45 ns that samples it.
VRST NRST 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 6n 0 6.2n {vdd})
VEN NEN 0 pwl(0 0 10n 0 10.2n {vdd})
RRST NRST RST_N 100
REN NEN CAL_EN 100
XSAR VDD 0 CLK RST_N CAL_EN CMP CAL_DONE CMP_EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MODE_LOW cal_sar_logic

* At the default reltol and a 5 ps step the step collapsed to 1e-23 s on a clock edge once the comparator
* regenerated next to the logic bridges, so this deck runs at reltol=1e-4. KLU solves the same
* steps as the default sparse solver, about 10% faster, and .save keeps only what the post script
* reads; neither changes a printed figure at tt.
.options reltol=1e-4 klu
.save v(ifp) v(ifn) v(rfp) v(rfn) v(lop) v(cal_en) v(cal_done)
.tran 10p 980n 0 10p

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata mixer.txt v(ifp) v(ifn) v(rfp) v(rfn) v(lop) v(cal_en) v(cal_done)
quit
.endc

.end
