Wignull supply current with the LO and the calibration clock running

.include $ROOT/circuits/wignull.spice
.include $ROOT/benches/include/sources.spice
.include $ROOT/benches/include/harness.spice
.include $ROOT/benches/include/code_zero.spice

XLO LOP LON lo_drive amp={lo_amp}
XCLK CLK clock_drive period=50n delay=10n
RRFP RFP 0 50
RRFN RFN 0 50

.tran 5p 100n 0 5p

.control
run

* AVERAGES
* 50 to 100 ns holds 120 LO cycles and one clock period
let idd = 1
let lo_pin_pp = -1
meas tran idd avg i(VDD) from=50n to=100n
meas tran lo_pin_pp pp v(lop) from=50n to=100n
if (idd >= 0) | (lo_pin_pp <= 0)
  echo "Error: supply current or LO level not measured"
  quit 1
end

let idd_ma = -1e3*idd
let lo_pin_mv = 500*lo_pin_pp
print idd_ma lo_pin_mv
quit
.endc

.end
