sense amplifier block bench
.include $ROOT/circuits/sense_amp.spice

.param vcm=1.35 ripple=0

* SUPPLY AND CLOCK
VDD VDD 0 {vdd}
VCLK CLKSRC 0 PULSE(0 {vdd} 20n 200p 200p 24.8n 50n)
RCLK CLKSRC CLK 50

* INPUT SEQUENCE
* The difference changes 100 ps after every falling clock edge, where the SAR logic moves its code.
* Decisions: -50, +5, -5, +1, -1, +20, -20, +300, -300, +1, -1 mV. The first one only sets CMP low, so
* every later correct decision toggles CMP and is timed. The +1 mV after -300 mV checks the filter settling.
VDIFF DIFF 0 PWL(0 -50m 45.1n -50m 45.2n 5m 95.1n 5m 95.2n -5m 145.1n -5m 145.2n 1m 195.1n 1m 195.2n -1m
+ 245.1n -1m 245.2n 20m 295.1n 20m 295.2n -20m 345.1n -20m 345.2n 300m 395.1n 300m 395.2n -300m
+ 445.1n -300m 445.2n 1m 495.1n 1m 495.2n -1m)

* IF PINS
* Mixer outputs as 470 ohm sources with the 1 pF pin load. A differential 2.4 GHz ripple can be added.
BSRCP SRCP 0 V = {vcm} + v(DIFF)/2 + {ripple/2}*sin(2*pi*2.4e9*time)
BSRCN SRCN 0 V = {vcm} - v(DIFF)/2 - {ripple/2}*sin(2*pi*2.4e9*time)
RIFP SRCP INP 470
RIFN SRCN INN 470
CIFP INP 0 1p
CIFN INN 0 1p

XDUT VDD 0 INP INN CLK CMP sense_amp
CCMP CMP 0 10f

.control
save v(CMP) v(CLK) v(VDD) i(VDD)
tran 10p 550n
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

let cmp_valid_ns = worst*1e9
let iavg_ua = -current*1e6
echo "decisions_wrong = $&wrong"
echo "cmp_valid_ns = $&cmp_valid_ns"
echo "iavg_ua = $&iavg_ua"
if failed > 0
  quit 1
end
quit
.endc
.end
