Wignull supply current in both gain modes, with the LO and the calibration clock running

.include $ROOT/circuits/wignull.spice
.include $ROOT/benches/include/sources.spice
.include $ROOT/benches/include/harness.spice
.include $ROOT/benches/include/code_zero.spice

XLO LOP LON lo_drive amp={lo_amp}
XCLK CLK clock_drive period=50n delay=10n
RRFP RFP 0 50
RRFN RFN 0 50

.control
* 30 to 80 ns of each run holds 120 LO cycles and one clock period

* HIGH MODE
alterparam mode_low = 0
reset
tran 5p 80n 0 5p
let idd_high = 1
let lo_pin_pp = -1
meas tran idd_high avg i(VDD) from=30n to=80n
meas tran lo_pin_pp pp v(lop) from=30n to=80n

* LOW-CURRENT MODE
alterparam mode_low = 1
reset
tran 5p 80n 0 5p
let idd_low = 1
meas tran idd_low avg i(VDD) from=30n to=80n

let idd_high = tran1.idd_high
let lo_pin_pp = tran1.lo_pin_pp
if (idd_high >= 0) | (idd_low >= 0) | (lo_pin_pp <= 0)
  echo "Error: a supply current or the LO level was not measured"
  quit 1
end

let idd_ma = -1e3*idd_high
let idd_low_ma = -1e3*idd_low
let low_over_high = idd_low/idd_high
let lo_pin_mv = 500*lo_pin_pp
print idd_ma idd_low_ma low_over_high lo_pin_mv
quit
.endc

.end
