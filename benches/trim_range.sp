Wignull trim range: IF offset shift at plus and minus full-scale code

.include $ROOT/circuits/wignull.spice
.include $ROOT/benches/include/sources.spice
.include $ROOT/benches/include/harness.spice

XLO LOP LON lo_drive amp={lo_amp}
RRFP RFP 0 50
RRFN RFN 0 50
RCLK CLK 0 50
RCMPEN CMP_EN 0 100

* CODE
* TRIM6 high steers into IFN; TRIM5 to TRIM0 move together. The control block sets both.
.param trim_sign = 0
.param trim_full = 0
VSIGN NSIGN 0 {vdd*trim_sign}
VMAG NMAG 0 {vdd*trim_full}
RTRIM6 NSIGN TRIM6 100
RTRIM5 NMAG TRIM5 100
RTRIM4 NMAG TRIM4 100
RTRIM3 NMAG TRIM3 100
RTRIM2 NMAG TRIM2 100
RTRIM1 NMAG TRIM1 100
RTRIM0 NMAG TRIM0 100

.control
* Each code runs from its own operating point: zero, then +63 (into IFP), then -63 (into IFN).
* Stepped within one run, the DAC settles slowly after leaving code zero, and the +63 shift read
* 54.0 mV over 50 to 100 ns and 54.4 mV over 75 to 100 ns against 55.4 mV from the operating point
* at tt (runs/trim_range_stepped_tt.txt). From the operating point only the LO start settles, and
* by 20 ns each offset lies within 10 uV of its value 50 to 100 ns in (runs/window_trim_range_tt.txt).
* The last 10 ns hold 24 LO cycles.

* CODE ZERO
tran 5p 30n 0 5p
let if_diff = v(ifp) - v(ifn)
let offset_zero = 1
let lo_pin_pp = -1
meas tran offset_zero avg if_diff from=20n to=30n
meas tran lo_pin_pp pp v(lop) from=20n to=30n

* PLUS FULL SCALE
alterparam trim_full = 1
reset
tran 5p 30n 0 5p
let if_diff = v(ifp) - v(ifn)
let offset_plus = -1
meas tran offset_plus avg if_diff from=20n to=30n

* MINUS FULL SCALE
alterparam trim_sign = 1
reset
tran 5p 30n 0 5p
let if_diff = v(ifp) - v(ifn)
let offset_minus = 1
meas tran offset_minus avg if_diff from=20n to=30n

* SHIFTS
let offset_zero = tran1.offset_zero
let offset_plus = tran2.offset_plus
let lo_pin_pp = tran1.lo_pin_pp
if (abs(offset_zero) >= 1) | (abs(offset_plus) >= 1) | (abs(offset_minus) >= 1) | (lo_pin_pp <= 0)
  echo "Error: an offset or the LO level was not measured"
  quit 1
end
let shift_plus_mv = 1e3*(offset_plus - offset_zero)
let shift_minus_mv = 1e3*(offset_zero - offset_minus)
let range_mv = shift_plus_mv
if shift_minus_mv < shift_plus_mv
  let range_mv = shift_minus_mv
end
let offset_zero_mv = 1e3*offset_zero
let lo_pin_mv = 500*lo_pin_pp
print offset_zero_mv shift_plus_mv shift_minus_mv lo_pin_mv range_mv
quit
.endc

.end
