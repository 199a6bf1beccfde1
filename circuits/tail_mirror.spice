* Tail current source and bias legs: IREF 50 uA into a low-voltage cascode nfet mirror

.subckt tail_mirror VDD VSS IREF TAIL VBP IBDAC

* REFERENCE BRANCH
* IREF pin is the gate node of the bottom row, held one Vgs up by the reference cascode
XMREFC IREF VCN NREF VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ cascode unit, L=0.15 keeps its Vgs low
XMREFB NREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ unit: 50 uA at 20/0.5 keeps Vdsat near 0.15 V

* TAIL OUTPUT, 40 UNITS
XMTAILC TAIL VCN NTAIL VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78  $ 40 cascode units
XMTAILB NTAIL IREF VSS VSS sky130_fd_pr__nfet_01v8 w=800 l=0.5 nf=160 ad=116 as=117.45 pd=846.4 ps=856.98  $ 40 units, 2 mA

* CASCODE GATE
* 50 uA into a narrow diode sets VCN one cascode Vgs plus a bottom Vdsat and 50 mV above ground
XMCB VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ VCN near 1.0 V: bottom Vds 0.2 V, cascode Vds 0.13 V at tt
XPCB VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ 50 uA copy of the pfet diode

* PFET BIAS DIODE
* one nfet unit with its own cascode sinks 50 uA through the pfet diode that makes VBP
XMPBC VBP VCN NPBB VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMPBB NPBB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XPDIODE VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ L=1 for output resistance in the bias copies

* DAC REFERENCE SINK
* 25 uA: half a unit, cascoded like the tail
XMDACC IBDAC VCN NDAC VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDACB NDAC IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ half unit, 25 uA

* WIRE LOADS (estimated)
CWTAIL TAIL VSS 15f
CWIREF IREF VSS 10f
CWVBP VBP VSS 10f
CWVCN VCN VSS 10f

.ends tail_mirror
