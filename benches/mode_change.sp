Wignull mode change after calibration: high mode, then the low-current mode and its calibration

.include $ROOT/circuits/wignull.spice
.include $ROOT/benches/include/sources.spice
.include $ROOT/benches/include/cal_sar_logic.spice
.model cal_sar_sim d_cosim simulation="$ROOT/build/cosim/cal_sar_cosim.so" delay=100p

* TESTBENCH NETS
* as benches/include/harness.spice, with the mode pin stepped
VDD VDD 0 {vdd}
XIREF IREF iref_source
CIFP IFP 0 1p
CIFN IFN 0 1p
XDUT VDD 0 RFP RFN LOP LON IREF CLK IFP IFN CMP CMP_EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MODE_LOW wignull

XLO LOP LON lo_drive amp={lo_amp}
XCLK CLK clock_drive period=50n delay=20n
RRFP RFP 0 50
RRFN RFN 0 50

* IMPOSED IMBALANCE
* the mixer bench's resistor, so each mode starts from its own offset
RIMBALANCE IFP 0 42k

* RESET, ENABLE AND MODE
* As in the mixer bench, CAL_EN is sampled at 45 ns and CAL_DONE rises at 395 ns. The mode pin
* rises at 430 ns, 15 ns ahead of the falling edge that samples it.
VRST NRST 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 6n 0 6.2n {vdd})
VEN NEN 0 pwl(0 0 10n 0 10.2n {vdd})
VMODE NMODE 0 pwl(0 0 430n 0 430.2n {vdd})
RRST NRST RST_N 100
REN NEN CAL_EN 100
RMODE NMODE MODE_LOW 100
XSAR VDD 0 CLK RST_N CAL_EN CMP CAL_DONE CMP_EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MODE_LOW cal_sar_logic

* The mixer deck's solver settings, for the same steps.
.options reltol=1e-4 klu
.save v(vdd) v(ifp) v(ifn) v(cal_done) v(mode_low) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.tran 10p 860n 0 10p

.control
run
let if_diff = v(ifp) - v(ifn)
let half = 0.5*v(vdd)[0]

* OFFSETS
* 60 LO cycles before the mode changes and from 15 ns after the second CAL_DONE
let offset_high = 1
let offset_low = 1
let t_mode = -1
let t_done_low = -1
meas tran offset_high avg if_diff from=405n to=430n
meas tran t_mode when v(mode_low)=$&half rise=1
meas tran t_done_low when v(cal_done)=$&half rise=2
if (t_mode < 0) | (t_done_low < 0) | (t_done_low > 820n) | (abs(offset_high) > 1)
  echo "Error: the second calibration did not finish before the offset window, or a measure failed"
  quit 1
end
let t_low = t_done_low + 15n
let t_end = t_low + 25n
meas tran offset_low avg if_diff from=$&t_low to=$&t_end

* CAL_DONE MUST FALL WITH THE RESTART
let t_drop = -1
meas tran t_drop when v(cal_done)=$&half fall=1
if (t_drop < t_mode) | (t_drop > t_done_low)
  echo "Error: CAL_DONE did not fall between the mode change and the second calibration"
  quit 1
end

* FINAL CODE
* signed as the DAC acts, positive (TRIM6 low) raising IFP
let last = length(time) - 1
let magnitude = 32*(v(trim5)[last] gt half) + 16*(v(trim4)[last] gt half) + 8*(v(trim3)[last] gt half)
let magnitude = magnitude + 4*(v(trim2)[last] gt half) + 2*(v(trim1)[last] gt half) + (v(trim0)[last] gt half)
let trim_code_low = (1 - 2*(v(trim6)[last] gt half))*magnitude

let offset_high_mv = 1e3*abs(offset_high)
let offset_after_mv = 1e3*abs(offset_low)
let cal_done_drop_ns = 1e9*(t_drop - t_mode)
let recal_time_ns = 1e9*(t_done_low - t_mode)
print offset_high_mv offset_after_mv cal_done_drop_ns recal_time_ns trim_code_low
quit
.endc

.end
