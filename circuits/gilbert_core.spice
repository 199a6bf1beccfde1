* Gilbert cell core: nfet gm pair, nfet switching quad, res_high_po loads

.subckt gilbert_core VDD VSS RFGP RFGN LOGP LOGN TAIL GMDP GMDN IFP IFN

* GM PAIR
* 1.5 mA each at W/L=180/0.18: the larger gm lowers the pair's own share of the noise figure,
* W/L keeps Vov near that of the first 1 mA pair at 100/0.15, and L=0.18 raises the drain
* resistance that the on switches' 1/f noise works into
XMGMP GMDP RFGP TAIL VSS sky130_fd_pr__nfet_01v8 w=180 l=0.18 nf=10 ad=26.1 as=31.32 pd=182.9 ps=219.48
XMGMN GMDN RFGN TAIL VSS sky130_fd_pr__nfet_01v8 w=180 l=0.18 nf=10 ad=26.1 as=31.32 pd=182.9 ps=219.48

* SWITCHING QUAD
* biased near threshold at 0.5 mA, so a small LO swing commutates fully; L=0.3 and W=120
* triple the gate area of 80/0.15 against the switches' 1/f noise at the IF; nf=12 (10 um
* fingers) halves the extracted devices of nf=24 and shortens the mixer deck, while wider
* fingers would add gate poly resistance at 2.4 GHz
XMSW1 IFP LOGP GMDP VSS sky130_fd_pr__nfet_01v8 w=120 l=0.3 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XMSW2 IFN LOGN GMDP VSS sky130_fd_pr__nfet_01v8 w=120 l=0.3 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XMSW3 IFN LOGP GMDN VSS sky130_fd_pr__nfet_01v8 w=120 l=0.3 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XMSW4 IFP LOGN GMDN VSS sky130_fd_pr__nfet_01v8 w=120 l=0.3 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06

* LOADS
XRLP VDD IFP VSS sky130_fd_pr__res_high_po w=5.73 l=5.8  $ about 380 ohm: gain at tt near 10.9 dB with the larger gm
XRLN VDD IFN VSS sky130_fd_pr__res_high_po w=5.73 l=5.8

.ends gilbert_core
