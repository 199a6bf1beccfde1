* Gilbert cell core: nfet gm pair, nfet switching quad, res_high_po loads

.subckt gilbert_core VDD VSS RFGP RFGN LOGP LOGN TAIL GMDP GMDN IFP IFN

* GM PAIR
* 1 mA each at W/L=100/0.15 gives gm near 13 mS with Vov low enough for IIP3
XMGMP GMDP RFGP TAIL VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
XMGMN GMDN RFGN TAIL VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* SWITCHING QUAD
* 80/0.15 biased near threshold at 0.5 mA, so a small LO swing commutates fully
XMSW1 IFP LOGP GMDP VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMSW2 IFN LOGN GMDP VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMSW3 IFN LOGP GMDN VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMSW4 IFP LOGN GMDN VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* LOADS
XRLP VDD IFP VSS sky130_fd_pr__res_high_po w=5.73 l=8.2  $ about 530 ohm: 10.5 dB at tt with the knee LO
XRLN VDD IFN VSS sky130_fd_pr__res_high_po w=5.73 l=8.2

.ends gilbert_core
