sense amplifier block bench
.include $ROOT/circuits/sense_amp.spice
.include $ROOT/circuits/wignull.spice
.include $ROOT/circuits/tail_mirror.spice
.include $ROOT/circuits/input_bias.spice
.include $ROOT/circuits/load_switch.spice
.include $ROOT/circuits/gilbert_core.spice
.include $ROOT/circuits/trim_dac.spice
.include $ROOT/circuits/if_filter.spice
.include $ROOT/benches/include/sources.spice

.param ripple=0

* SUPPLY AND CLOCK
VDD VDD 0 {vdd}
VCLK CLKSRC 0 PULSE(0 {vdd} 20n 200p 200p 24.8n 50n)
RCLK CLKSRC CLK 50

* COMPARATOR ENABLE
* falls 300 ps after the last falling clock edge of the sequence, as the SAR logic drops it
VCMPEN CMPENSRC 0 PWL(0 {vdd} 545.5n {vdd} 545.7n 0)
RCMPEN CMPENSRC CMP_EN 100

* IF COMMON MODE OF THE CORNER
* The whole mixer at this corner, on its own supply with LO, RF and clock off and code zero,
* sets the common mode of the inputs. With the LO off its IF sits about 25 mV above the level
* with the LO running (1.580 against 1.554 V at tt). It stays in the transient at its operating
* point, because with .if in a deck ngspice reads the kit's parameters in file order and finds
* some of them undefined.
VDDMIX VDDMIX 0 {vdd}
XMIXIREF MIXIREF iref_source
XMIX VDDMIX 0 MIXRF MIXRF MIXLO MIXLO MIXIREF 0 MIXIFP MIXIFN MIXCMP 0 0 0 0 0 0 0 0 0 wignull
RMIXRF MIXRF 0 25
RMIXLO MIXLO 0 25
BVCM VCM 0 V = (v(MIXIFP) + v(MIXIFN))/2

* INPUT SEQUENCE
* The difference changes 100 ps after every falling clock edge, where the SAR logic moves its code.
* Decisions: -50, +5, -5, +1, -1, +20, -20, +300, -300, +1, -1 mV. The first one only sets CMP low, so
* every later correct decision toggles CMP and is timed. The +1 mV after -300 mV checks the filter settling.
* With the enable low, +1 mV is held over three more rising edges, which must leave CMP low.
VDIFF DIFF 0 PWL(0 -50m 45.1n -50m 45.2n 5m 95.1n 5m 95.2n -5m 145.1n -5m 145.2n 1m 195.1n 1m 195.2n -1m
+ 245.1n -1m 245.2n 20m 295.1n 20m 295.2n -20m 345.1n -20m 345.2n 300m 395.1n 300m 395.2n -300m
+ 445.1n -300m 445.2n 1m 495.1n 1m 495.2n -1m 545.1n -1m 545.2n 1m)

* IF PINS
* Mixer outputs as 530 ohm sources with the 1 pF pin load. A differential 2.4 GHz ripple can be added.
BSRCP SRCP 0 V = v(VCM) + v(DIFF)/2 + {ripple/2}*sin(2*pi*2.4e9*time)
BSRCN SRCN 0 V = v(VCM) - v(DIFF)/2 - {ripple/2}*sin(2*pi*2.4e9*time)
RIFP SRCP INP 530
RIFN SRCN INN 530
CIFP INP 0 1p
CIFN INN 0 1p

XDUT VDD 0 INP INN CLK CMP_EN CMP sense_amp
CCMP CMP 0 10f

.control
save v(CMP) v(CLK) v(VDD) i(VDD) v(INP) v(INN) v(DIFF) v(VCM)
tran 10p 700n
let failed = 0
let supply = v(VDD)[0]
let high = 0.9*supply
let low = 0.1*supply
let half = 0.5*supply
compose expect values 0 1 0 1 0 1 0 1 0 1 0

* DECISIONS
* CMP is read just before each falling clock edge and timed from the CLK pin to 10 % of the rail.
let wrong = 0
let worst = 0
let k = 0
while k < 11
  let tsample = 45n + k*50n
  let sampled = -1
  meas tran sampled find v(CMP) at=$&tsample
  if sampled < 0
    echo "Error: CMP not sampled at decision $&k"
    let failed = failed + 1
  end
  if abs((sampled > half) - expect[k]) > 0.5
    let wrong = wrong + 1
  end
  if k > 0
    let tclock = -1
    let tsettle = -1
    let tstart = tsample - 30n
    meas tran tclock when v(CLK)=$&half rise=1 td=$&tstart
    if expect[k] > 0.5
      meas tran tsettle when v(CMP)=$&high rise=1 td=$&tclock
    else
      meas tran tsettle when v(CMP)=$&low fall=1 td=$&tclock
    end
    if (tclock < 0) or (tsettle < 0)
      echo "Error: CMP delay not measured at decision $&k"
      let failed = failed + 1
    else
      if tsettle - tclock > worst
        let worst = tsettle - tclock
      end
    end
  end
  let k = k + 1
end

* SUPPLY CURRENT
let current = 1
meas tran current avg i(VDD) from=20n to=520n
if current > 0
  echo "Error: supply current not measured"
  let failed = failed + 1
end

* ENABLE LOW
* No rising edge from 570 ns on may move CMP. The inputs are watched for kicks from 600 ns on,
* over the edges at 620, 645, 670 and 695 ns. The common-mode figure is set by what is left at
* 600 ns of the last precharge at 545 ns (about 10 uV at tt), not by a kick.
let cmp_high = -1
let current_off = 1
let common = -1
let diff_high = -1
let diff_low = 1
let cm_high = -1
let cm_low = 1
let inputs_diff = v(INP) - v(INN) - v(DIFF)
let inputs_cm = (v(INP) + v(INN))/2 - v(VCM)
meas tran cmp_high max v(CMP) from=546n to=700n
meas tran current_off avg i(VDD) from=600n to=700n
meas tran common avg v(VCM) from=20n to=700n
meas tran diff_high max inputs_diff from=600n to=700n
meas tran diff_low min inputs_diff from=600n to=700n
meas tran cm_high max inputs_cm from=600n to=700n
meas tran cm_low min inputs_cm from=600n to=700n
if (cmp_high < 0) | (current_off > 0) | (common < 0) | (diff_high < diff_low) | (cm_high < cm_low)
  echo "Error: a measure of the disabled stretch failed"
  let failed = failed + 1
end
let fires_disabled = cmp_high gt half

let cmp_valid_ns = worst*1e9
let iavg_ua = -current*1e6
let iavg_disabled_ua = -current_off*1e6
let vcm_mv = common*1e3
let kick_disabled_diff_uv = max(abs(diff_high), abs(diff_low))*1e6
let kick_disabled_cm_uv = max(abs(cm_high), abs(cm_low))*1e6
echo "vcm_mv = $&vcm_mv"
echo "decisions_wrong = $&wrong"
echo "cmp_valid_ns = $&cmp_valid_ns"
echo "iavg_ua = $&iavg_ua"
echo "fires_disabled = $&fires_disabled"
echo "iavg_disabled_ua = $&iavg_disabled_ua"
echo "kick_disabled_diff_uv = $&kick_disabled_diff_uv"
echo "kick_disabled_cm_uv = $&kick_disabled_cm_uv"
if failed > 0
  quit 1
end
quit
.endc
.end
