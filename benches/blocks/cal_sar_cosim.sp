Calibration SAR logic alone in d_cosim, closing a behavioural IF offset loop

.include $ROOT/benches/include/cal_sar_logic.spice
.model cal_sar_sim d_cosim simulation="$ROOT/build/cosim/cal_sar_cosim.so" delay=100p

.param offset_mv=23
.param lsb_mv=0.95

VDD VDD 0 {vdd}

* CLOCK, RESET AND ENABLE
VCLK NCLK 0 PULSE(0 {vdd} 10n 200p 200p 24.8n 50n)
RCLK NCLK CLK 50
CCLK CLK 0 0.5p
VRST RST_N 0 PWL(0 0 40n 0 40.2n {vdd})
VEN CAL_EN 0 PWL(0 0 111n 0 111.2n {vdd})

XSAR VDD 0 CLK RST_N CAL_EN CMP CAL_DONE TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cal_sar_logic

* OFFSET LOOP
* A positive code raises IFP, which is what the DAC does with TRIM6 low.
BMAG MAG 0 V = 32*u(v(TRIM5)-{vdd/2}) + 16*u(v(TRIM4)-{vdd/2}) + 8*u(v(TRIM3)-{vdd/2})
+ + 4*u(v(TRIM2)-{vdd/2}) + 2*u(v(TRIM1)-{vdd/2}) + u(v(TRIM0)-{vdd/2})
BCODE CODE 0 V = (1 - 2*u(v(TRIM6)-{vdd/2}))*v(MAG)
BIF IFRAW 0 V = {offset_mv*1m} + {lsb_mv*1m}*v(CODE)
RIF IFRAW IFDIFF 1k
CIF IFDIFF 0 4p
* The search stops with a residual of the original sign, so it can end one LSB
* short of the nearest code.
BIDEAL IDEAL 0 V = {-floor(offset_mv/lsb_mv + 0.5)}

* COMPARATOR
* fires on the rising edge and holds its decision for the cycle, as the SR latch does
ASIGN [%v(IFDIFF)] [DSIGN] sign_detect
.model sign_detect adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
ACLK [%v(CLK)] [DCLK] clock_detect
.model clock_detect adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ALATCH DSIGN DCLK NULL NULL DCMP NULL decision_latch
.model decision_latch d_dff clk_delay=500p set_delay=100p reset_delay=100p ic=0 rise_delay=100p fall_delay=100p
ACMP [DCMP] [CMP] decision_out
.model decision_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.tran 100p 700n

.control
set num_threads=1
set failures=0

* Measures write to /dev/null so that only the figures at the end are printed.

* POSITIVE OFFSET
run
let half = vdd[0]/2
let offset_start = -1e3
let t_enable = -1
let t_done = -1
let code_end = 1e3
let ideal_end = 1e3
meas tran offset_start find v(IFDIFF) at=100n > /dev/null
meas tran t_enable when v(CAL_EN)=$&half rise=1 > /dev/null
meas tran t_done when v(CAL_DONE)=$&half rise=1 > /dev/null
meas tran code_end find v(CODE) at=690n > /dev/null
meas tran ideal_end find v(IDEAL) at=690n > /dev/null
if t_done < 0 | t_enable < 0 | code_end > 100 | ideal_end > 100 | offset_start < -100
  set failures=1
end
let done_ns = (t_done - t_enable)*1e9
let error = code_end - ideal_end
set code_pos = "$&code_end"
set done_pos = "$&done_ns"
set error_pos = "$&error"

* NEGATIVE OFFSET
alterparam offset_mv=-17
reset
run
let half = vdd[0]/2
let offset_start = -1e3
let t_enable = -1
let t_done = -1
let code_end = 1e3
let ideal_end = 1e3
meas tran offset_start find v(IFDIFF) at=100n > /dev/null
meas tran t_enable when v(CAL_EN)=$&half rise=1 > /dev/null
meas tran t_done when v(CAL_DONE)=$&half rise=1 > /dev/null
meas tran code_end find v(CODE) at=690n > /dev/null
meas tran ideal_end find v(IDEAL) at=690n > /dev/null
if t_done < 0 | t_enable < 0 | code_end > 100 | ideal_end > 100 | offset_start < -100
  set failures=1
end
let done_ns = (t_done - t_enable)*1e9
let error = code_end - ideal_end

* FIGURES
* the worst of the two runs is reported for time and error
let code_final_pos = $code_pos
let code_final_neg = code_end
let cal_done_ns = done_ns
if $done_pos > done_ns
  let cal_done_ns = $done_pos
end
let code_error_lsb = error
if abs($error_pos) > abs(error)
  let code_error_lsb = $error_pos
end
if $failures > 0
  echo "cal_sar_cosim: a measurement failed, no figures printed"
  quit 1
end
print code_final_pos code_final_neg cal_done_ns code_error_lsb
quit
.endc

.end
