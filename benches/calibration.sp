Wignull calibration with RF at zero and the LO running

.include $ROOT/circuits/wignull.spice
.include $ROOT/benches/include/sources.spice
.include $ROOT/benches/include/harness.spice
.include $ROOT/benches/include/cal_sar_logic.spice
.model cal_sar_sim d_cosim simulation="$ROOT/build/cosim/cal_sar_cosim.so" delay=100p

XLO LOP LON lo_drive amp={lo_amp}
XCLK CLK clock_drive period=50n delay=20n
RRFP RFP 0 50
RRFN RFN 0 50

* IMPOSED IMBALANCE
* imposed_mv is the IF offset (IFP - IFN) to impose, drawn as a current from IFN when positive and
* from IFP when negative. The current passes the core's 380 ohm load and the IF filter's 400 ohm in
* series, so it is sized at their sum. 30 mV imposes 30.0 mV at tt, and the offset follows the
* resistor corner.
.param imposed_mv = 0
.param load_ohm = 780
IPULLP IFP 0 {max(-imposed_mv, 0)*1m/load_ohm}
IPULLN IFN 0 {max(imposed_mv, 0)*1m/load_ohm}

* RESET AND ENABLE
* RST_N starts high and falls at 2 ns, because cal_sar's asynchronous reset acts on that edge; a
* reset that is low from the operating point waits for a falling CLK edge. CAL_EN rises 35 ns ahead
* of the falling edge at 45 ns that samples it. The IF offset settles within 20 ns of the start.
VRST NRST 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 6n 0 6.2n {vdd})
VEN NEN 0 pwl(0 0 10n 0 10.2n {vdd})
RRST NRST RST_N 100
REN NEN CAL_EN 100
XSAR VDD 0 CLK RST_N CAL_EN CMP CAL_DONE CMP_EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MODE_LOW cal_sar_logic

* At the default reltol and a 5 ps step the step collapsed to 1e-23 s on a clock edge once the comparator
* regenerated next to the logic bridges, so this deck runs at reltol=1e-4.
.options reltol=1e-4
.tran 10p 420n 0 10p

.control
run
let if_diff = v(ifp) - v(ifn)
let half = 0.5*v(vdd)[0]

* OFFSETS
* 96 LO cycles before the first decision at 70 ns, and 24 LO cycles from 15 ns after CAL_DONE.
* The offset still creeps by about 0.03 mV over the 100 ns after the last step.
let offset_before = 1e3
let offset_after = 1e3
let t_done = -1
let lo_pin_pp = -1
meas tran offset_before avg if_diff from=20n to=60n
meas tran offset_after avg if_diff from=410n to=420n
meas tran t_done when v(cal_done)=$&half rise=1
meas tran lo_pin_pp pp v(lop) from=20n to=60n
if (t_done < 0) | (t_done > 410n) | (abs(offset_before) > 1) | (abs(offset_after) > 1) | (lo_pin_pp <= 0)
  echo "Error: calibration did not finish before the offset window, or a measure failed"
  quit 1
end

* FINAL CODE
* signed as the DAC acts, positive (TRIM6 low) raising IFP
let last = length(time) - 1
let magnitude = 32*(v(trim5)[last] gt half) + 16*(v(trim4)[last] gt half) + 8*(v(trim3)[last] gt half)
let magnitude = magnitude + 4*(v(trim2)[last] gt half) + 2*(v(trim1)[last] gt half) + (v(trim0)[last] gt half)
let trim_code = (1 - 2*(v(trim6)[last] gt half))*magnitude

let offset_before_mv = 1e3*offset_before
let offset_after_mv = 1e3*abs(offset_after)
let cal_done_ns = 1e9*t_done - 10
let lo_pin_mv = 500*lo_pin_pp
print offset_before_mv offset_after_mv cal_done_ns lo_pin_mv trim_code
quit
.endc

.end
