* Second-order IF low-pass between the core's load nodes and the IF pins

* The LO reaches the IF as the gm pair's offset chopped by the quad, so it is filtered rather than
* balanced away. The pins' 1 pF loads are part of the second capacitor. With them the filter takes
* about 37 dB more off the LO than the loads' own pole, and about 1.2 dB off the IF at 20 MHz.

.subckt if_filter VSS LOADP LOADN IFP IFN

* FIRST CAPACITOR
* Each unit's top plate sits on the other net, so both sides carry one bottom plate.
XC1P LOADP LOADN sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ 1.27 pF, two make 2.5 pF across the loads; costs no noise, so it is the larger
XC1N LOADN LOADP sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* SERIES RESISTORS
* 400 ohm adds about 0.25 dB to the noise figure at tt. Half of it would need about 1.7 pF more
* MIM for the same rejection.
XRSP LOADP IFP VSS sky130_fd_pr__res_high_po w=2.85 l=2.25  $ about 400 ohm at the kit's 2.85 um width
XRSN LOADN IFN VSS sky130_fd_pr__res_high_po w=2.85 l=2.25
XRDUMMYP VSS VSS VSS sky130_fd_pr__res_high_po w=2.85 l=2.25  $ flank the pair
XRDUMMYN VSS VSS VSS sky130_fd_pr__res_high_po w=2.85 l=2.25

* SECOND CAPACITOR
XC2P IFP IFN sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7  $ 0.5 pF, two make 1 pF across the pins beside the 1 pF pin loads
XC2N IFN IFP sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* WIRE LOADS (estimated)
* the kit's MIM model has no bottom plate, about 13 fF for a 25 um unit and 7 fF for a 16 um one
CWLOADP LOADP VSS 20f
CWLOADN LOADN VSS 20f
CWIFP IFP VSS 10f
CWIFN IFN VSS 10f

.ends if_filter
