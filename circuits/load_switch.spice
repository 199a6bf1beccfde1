* High-mode half of the IF loads: pfet switches from VDD to the core's second load resistors

.subckt load_switch VDD VSS MODE_LOW LSWP LSWN

* MODE BUFFER
XMODEN MODE_LOWB MODE_LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one gate load on the pin
XMODEP MODE_LOWB MODE_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGATEN GATE MODE_LOWB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.3 pF of switch gates in a few ns
XGATEP GATE MODE_LOWB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* SWITCHES
* On in the high mode, where each puts the core's second resistor beside its first. About 27 ohm
* at tt (34 at slow_cold, 23 at fast_hot) in series with 860 ohm moves the high-mode load by under
* 0.5 % over the corners, and the resistor is sized with it.
XSWP LSWP GATE VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XSWN LSWN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

* WIRE LOADS (estimated)
CWGATE GATE VSS 10f
CWLSWP LSWP VSS 15f
CWLSWN LSWN VSS 15f

.ends load_switch
