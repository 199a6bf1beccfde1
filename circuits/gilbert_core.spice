* Gilbert cell core: nfet gm pair, nfet switching quad, res_high_po loads

.subckt gilbert_core VDD VSS RFGP RFGN LOGP LOGN TAIL GMDP GMDN IFP IFN LSWP LSWN

* GM PAIR
* 1.5 mA each at W/L=180/0.18: the larger gm lowers the pair's own share of the noise figure,
* W/L keeps Vov near that of the first 1 mA pair at 100/0.15, and L=0.18 raises the drain
* resistance that the on switches' 1/f noise works into
* nf=32 (5.625 um fingers, each fed from a bar at both ends) is the fewest fingers in whole
* common-centroid units that keep the gate near 4.7 ohm (estimate, layout/gilbert_core.py); nf=28
* leaves 5.1 ohm in the poly alone
XMGMP GMDP RFGP TAIL VSS sky130_fd_pr__nfet_01v8 w=180 l=0.18 nf=32 ad=26.1 as=26.92 pd=189.28 ps=195.2
XMGMN GMDN RFGN TAIL VSS sky130_fd_pr__nfet_01v8 w=180 l=0.18 nf=32 ad=26.1 as=26.92 pd=189.28 ps=195.2

* SWITCHING QUAD
* biased near threshold at 0.5 mA, so a small LO swing commutates fully; L=0.3 and W=120
* triple the gate area of 80/0.15 against the switches' 1/f noise at the IF
* nf=20 (6 um fingers, each fed from a bar at both ends) keeps the gate near 5.0 ohm (estimate,
* layout/gilbert_core.py); nf=16 leaves 6.3 ohm in the poly alone, and each extra finger adds an
* extracted device to every whole-circuit deck
XMSW1 IFP LOGP GMDP VSS sky130_fd_pr__nfet_01v8 w=120 l=0.3 nf=20 ad=17.4 as=18.27 pd=125.8 ps=132.09
XMSW2 IFN LOGN GMDP VSS sky130_fd_pr__nfet_01v8 w=120 l=0.3 nf=20 ad=17.4 as=18.27 pd=125.8 ps=132.09
XMSW3 IFN LOGP GMDN VSS sky130_fd_pr__nfet_01v8 w=120 l=0.3 nf=20 ad=17.4 as=18.27 pd=125.8 ps=132.09
XMSW4 IFP LOGN GMDN VSS sky130_fd_pr__nfet_01v8 w=120 l=0.3 nf=20 ad=17.4 as=18.27 pd=125.8 ps=132.09

* LOADS
* The first pair alone is the low mode's load, about 670 ohm: with the gm pair at 0.57 of its
* high-mode gm, the gain at tt stays within about 0.2 dB of the high mode's. In the high mode the
* load switch puts the second pair beside it, with the switch's 27 ohm in series, for about 380 ohm.
* The lengths hold the highest gain, the most gm (ff, -20 C) against res_high_po high at 1.98 V,
* about 0.4 dB under the 14 dB maximum, while the trim range (the IF shift of the full-scale DAC
* current, which falls with the load) stays over 40 mV at ss, -20 C against res_high_po low.
XRLP VDD IFP VSS sky130_fd_pr__res_high_po w=5.73 l=10.59
XRLN VDD IFN VSS sky130_fd_pr__res_high_po w=5.73 l=10.59
XRLSP LSWP IFP VSS sky130_fd_pr__res_high_po w=5.73 l=13.93  $ about 860 ohm
XRLSN LSWN IFN VSS sky130_fd_pr__res_high_po w=5.73 l=13.93

.ends gilbert_core
