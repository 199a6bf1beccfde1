* Tail current source and bias legs: IREF 50 uA into a low-voltage cascode nfet mirror

.subckt tail_mirror VDD VSS IREF TAIL VBP IBDAC

* REFERENCE BRANCH
* IREF pin is the gate node of the bottom row, held one Vgs up by the reference cascode
XMREFC IREF VCN NREF VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ cascode unit, L=0.15 keeps its Vgs low
XMREFB NREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit: 50 uA at 5/0.5 for a Vdsat near 0.15 V

* TAIL OUTPUT, 40 UNITS
XMTAILC TAIL VCN NTAIL VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29.0 as=30.45 pd=211.6 ps=222.18  $ 40 cascode units
XMTAILB NTAIL IREF VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=40 ad=29.0 as=30.45 pd=211.6 ps=222.18  $ 40 units, 2 mA

* CASCODE GATE
* 50 uA from the pfet leg into a quarter-width diode sets VCN about one Vdsat above the cascode Vgs
XMCB VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ W/5 of a unit: VCN about 0.3 V above the cascode source
XPCB VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74  $ 50 uA copy of the pfet diode

* PFET BIAS DIODE
* one nfet unit with its own cascode sinks 50 uA through the pfet diode that makes VBP
XMPBC VBP VCN NPBB VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPBB NPBB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPDIODE VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74  $ L=1 for output resistance in the bias copies

* DAC REFERENCE SINK
* 20 uA: two fifths of a unit, cascoded like the tail
XMDACC IBDAC VCN NDAC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDACB NDAC IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2/5 unit, 20 uA

* WIRE LOADS (estimated)
CWTAIL TAIL VSS 15f
CWIREF IREF VSS 10f
CWVBP VBP VSS 10f
CWVCN VCN VSS 10f

.ends tail_mirror
