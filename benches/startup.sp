Wignull bias start-up from a supply ramp, with no operating point solved first

.include $ROOT/circuits/wignull.spice
.include $ROOT/benches/include/sources.spice
.include $ROOT/benches/include/code_zero.spice

* SUPPLY AND REFERENCE
* .op takes the DC value and the uic transient the ramp, which starts at zero.
* The reference cannot push its pin above the supply, as a pfet mirror on the same rail would not.
VDD VDD 0 DC {vdd} PWL(0 0 1u {vdd})
BIREF VDD IREF I = 50u * tanh(max(v(VDD, IREF), 0) / 0.05)
CIREF IREF 0 1p

* PINS
* LO and RF off, clock held low, IF pins loaded as in the other benches
RLOP LOP 0 50
RLON LON 0 50
RRFP RFP 0 50
RRFN RFN 0 50
RCLK CLK 0 50

* GAIN MODE
* the mode pin rises with the supply when mode_low = 1
.param mode_low = 0
VMODE NMODE 0 DC {vdd*mode_low} PWL(0 0 1u {vdd*mode_low})
RMODE NMODE MODE_LOW 100
CIFP IFP 0 1p
CIFN IFN 0 1p
XDUT VDD 0 RFP RFN LOP LON IREF CLK IFP IFN CMP CMP_EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MODE_LOW wignull

.control
op
* the tail cascode rows are two instances
let tail_op = @m.xdut.xbias.xmtailca.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbias.xmtailcb.msky130_fd_pr__nfet_01v8[id]

save @m.xdut.xbias.xmtailca.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmtailcb.msky130_fd_pr__nfet_01v8[id] v(iref)
tran 10n 10u 0 10n uic

* END OF THE RUN
* The ramp ends at 1 us. The last microsecond reads the same at 10 us as it did at 20 us, at
* every corner (runs/window_startup_*.txt).
let tail_end = 0
let tail = @m.xdut.xbias.xmtailca.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbias.xmtailcb.msky130_fd_pr__nfet_01v8[id]
meas tran tail_end avg tail from=9u to=10u
let tail_op = op1.tail_op
if (tail_op <= 0)
  echo "Error: no tail current at the operating point"
  quit 1
end

let tail_op_ma = 1e3*tail_op
let tail_end_ma = 1e3*tail_end
let tail_ratio = tail_end/tail_op
print tail_op_ma tail_end_ma tail_ratio
quit
.endc

.end
