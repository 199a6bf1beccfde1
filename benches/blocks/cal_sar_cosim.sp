Calibration SAR logic alone in d_cosim, closing a behavioural IF offset loop

.include $ROOT/benches/include/cal_sar_logic.spice
.model cal_sar_sim d_cosim simulation="$ROOT/build/cosim/cal_sar_cosim.so" delay=100p

.param offset_mv=23
.param lsb_mv=0.95
.param offset_low_mv=-41  ; offset and step once MODE_LOW is high
.param lsb_low_mv=1.6
.param mode_at=2u

VDD VDD 0 {vdd}

* CLOCK, RESET AND ENABLE
VCLK NCLK 0 PULSE(0 {vdd} 10n 200p 200p 24.8n 50n)
RCLK NCLK CLK 50
CCLK CLK 0 0.5p
VRST RST_N 0 PWL(0 0 40n 0 40.2n {vdd})
VEN CAL_EN 0 PWL(0 0 111n 0 111.2n {vdd})
VMODE MODE_LOW 0 PWL(0 0 {mode_at} 0 {mode_at+2e-10} {vdd})

XSAR VDD 0 CLK RST_N CAL_EN CMP CAL_DONE CMP_EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MODE_LOW cal_sar_logic

* OFFSET LOOP
* A positive code raises IFP, which is what the DAC does with TRIM6 low.
BMAG MAG 0 V = 32*u(v(TRIM5)-{vdd/2}) + 16*u(v(TRIM4)-{vdd/2}) + 8*u(v(TRIM3)-{vdd/2})
+ + 4*u(v(TRIM2)-{vdd/2}) + 2*u(v(TRIM1)-{vdd/2}) + u(v(TRIM0)-{vdd/2})
BCODE CODE 0 V = (1 - 2*u(v(TRIM6)-{vdd/2}))*v(MAG)
BLOW LOW 0 V = u(v(MODE_LOW)-{vdd/2})
BIF IFRAW 0 V = (1 - v(LOW))*({offset_mv*1m} + {lsb_mv*1m}*v(CODE))
+ + v(LOW)*({offset_low_mv*1m} + {lsb_low_mv*1m}*v(CODE))
RIF IFRAW IFDIFF 1k
CIF IFDIFF 0 4p
* The search stops with a residual of the original sign, so it can end one LSB
* short of the nearest code. Beyond the range the code must stop at full scale.
BIDEAL IDEAL 0 V = (1 - v(LOW))*{max(min(-floor(offset_mv/lsb_mv + 0.5), 63), -63)}
+ + v(LOW)*{max(min(-floor(offset_low_mv/lsb_low_mv + 0.5), 63), -63)}

* COMPARATOR
* Fires on the rising edge while CMP_EN is high and holds its decision, as the SR latch does.
* A decision missed at either end of the enable leaves a wrong code.
ASIGN [%v(IFDIFF)] [DSIGN] sign_detect
.model sign_detect adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
ACLK [%v(CLK) %v(CMP_EN)] [DCLK DCMP_EN] clock_detect
.model clock_detect adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
AGATE [DCLK DCMP_EN] DFIRE clock_gate
.model clock_gate d_and rise_delay=10p fall_delay=10p
ALATCH DSIGN DFIRE NULL NULL DCMP NULL decision_latch
.model decision_latch d_dff clk_delay=500p set_delay=100p reset_delay=100p ic=0 rise_delay=100p fall_delay=100p
ACMP [DCMP DFIRE] [CMP FIRE] decision_out
.model decision_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.tran 100p 1050n

.control
set num_threads=1
set failures=0

* RUNS
* two offsets inside the range, then one beyond it on either side (about 95 LSB), then a search
* with MODE_LOW high from the start, which must not restart, and a search in the high mode that
* MODE_LOW restarts after CAL_DONE, 10 ns after a rising edge
set labels = ( pos neg over_pos over_neg low mode )
set offsets = ( 23 -17 90 -90 23 23 )
set mode_times = ( 2u 2u 2u 2u 1n 520n )
set restarts = ( 0 0 0 0 0 1 )
set done_worst = 0
set error_worst = 0
set fires_worst = 0
foreach k 1 2 3 4 5 6
  set label = $labels[$k]
  alterparam offset_mv = $offsets[$k]
  alterparam mode_at = $mode_times[$k]
  reset
  run
  let half = vdd[0]/2
  let offset_start = -1e3
  let t_enable = -1
  let t_done = -1
  let t_enable_on = -1
  let t_enable_off = -1
  let code_end = 1e3
  let ideal_end = 1e3
  let enable_end = 1e3
  meas tran offset_start find v(IFDIFF) at=100n > /dev/null
  meas tran t_enable when v(CAL_EN)=$&half rise=1 > /dev/null
  meas tran t_done when v(CAL_DONE)=$&half rise=1 > /dev/null
  meas tran t_enable_on when v(CMP_EN)=$&half rise=1 > /dev/null
  meas tran t_enable_off when v(CMP_EN)=$&half fall=1 > /dev/null
  meas tran code_end find v(CODE) at=1040n > /dev/null
  meas tran ideal_end find v(IDEAL) at=1040n > /dev/null
  meas tran enable_end find v(CMP_EN) at=1040n > /dev/null
  if t_done < 0 | t_enable < 0 | t_enable_on < 0 | t_enable_off < 0 | code_end > 100 | ideal_end > 100 | enable_end > 100 | offset_start < -100
    set failures=1
  end

  * The comparator must fire once for the sign and once for each of the six magnitude bits,
  * all after CAL_EN, and never after the enable falls with CAL_DONE.
  * ngspice takes a second ">" in one line for an output redirect, so these use gt and lt.
  let fired = v(FIRE) gt half
  let last = length(fired) - 1
  let rises = (fired[1,last] - fired[0,last-1]) gt 0.5
  let fire_count = floor(mean(rises)*length(rises) + 0.5)
  let late = (abs(t_enable_off - t_done) gt 1n) + (t_enable_on lt t_enable) + (enable_end gt half)
  let fires_wrong = abs(fire_count - 7) + late

  * MODE RESTART
  * The restart must clear CAL_DONE and raise CMP_EN on the first falling edge after the pin moves,
  * and the new search must take seven more clocks and seven more decisions.
  if $restarts[$k] > 0
    let t_mode = -1
    let t_undone = -1
    let t_again = -1
    let t_enable_again = -1
    meas tran t_mode when v(MODE_LOW)=$&half rise=1 > /dev/null
    meas tran t_undone when v(CAL_DONE)=$&half fall=1 > /dev/null
    meas tran t_again when v(CAL_DONE)=$&half rise=2 > /dev/null
    meas tran t_enable_again when v(CMP_EN)=$&half rise=2 > /dev/null
    if t_mode < 0 | t_undone < 0 | t_again < 0 | t_enable_again < 0
      set failures=1
    end
    let restart_late = (t_undone - t_mode lt 0) + (t_undone - t_mode gt 50n) + (abs(t_again - t_undone - 350n) gt 1n)
    let fires_wrong = abs(fire_count - 14) + late + restart_late + (abs(t_enable_again - t_undone) gt 1n)
    let restart_ns = (t_undone - t_mode)*1e9
    let search_ns = (t_again - t_undone)*1e9
  end

  let done_ns = (t_done - t_enable)*1e9
  let error = code_end - ideal_end
  echo "code_final_$label = $&code_end"
  if done_ns > $done_worst
    set done_worst = "$&done_ns"
  end
  if abs(error) > abs($error_worst)
    set error_worst = "$&error"
  end
  if fires_wrong > $fires_worst
    set fires_worst = "$&fires_wrong"
  end
end

* FIGURES
* the worst of the runs for time, error and comparator firing
if $failures > 0
  echo "cal_sar_cosim: a measurement failed, no further figures printed"
  quit 1
end
echo "cal_done_ns = $done_worst"
echo "code_error_lsb = $error_worst"
echo "fires_wrong = $fires_worst"
echo "mode_restart_ns = $&restart_ns"
echo "mode_search_ns = $&search_ns"
quit
.endc

.end
