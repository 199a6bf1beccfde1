Wignull trim range: IF offset shift at plus and minus full-scale code

.include $ROOT/circuits/wignull.spice
.include $ROOT/benches/include/sources.spice
.include $ROOT/benches/include/harness.spice

XLO LOP LON lo_drive amp={lo_amp}
RRFP RFP 0 50
RRFN RFN 0 50
RCLK CLK 0 50
RCMPEN CMP_EN 0 100

* CODE SEQUENCE
* zero, then +63 (TRIM6 low, into IFP), then -63 (TRIM6 high, into IFN), 100 ns each
VSIGN NSIGN 0 pwl(0 0 200n 0 200.1n {vdd})
VMAG NMAG 0 pwl(0 0 100n 0 100.1n {vdd})
RTRIM6 NSIGN TRIM6 100
RTRIM5 NMAG TRIM5 100
RTRIM4 NMAG TRIM4 100
RTRIM3 NMAG TRIM3 100
RTRIM2 NMAG TRIM2 100
RTRIM1 NMAG TRIM1 100
RTRIM0 NMAG TRIM0 100

.tran 5p 300n 0 5p

.control
run
let if_diff = v(ifp) - v(ifn)

* OFFSETS
* last 50 ns of each code, 120 whole LO cycles
meas tran offset_zero avg if_diff from=50n to=100n
meas tran offset_plus avg if_diff from=150n to=200n
meas tran offset_minus avg if_diff from=250n to=300n
meas tran lo_pin_pp pp v(lop) from=50n to=100n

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
