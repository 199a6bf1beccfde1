.subckt sense_amp VDD VSS INP INN CLK CMP_EN CMP

* INPUT FILTERS
XRFILTERP INP GATEP VSS sky130_fd_pr__res_high_po w=1 l=3.5  $ about 1.5 kohm, 1.5 ns with the 1 pF below
XRFILTERN INN GATEN VSS sky130_fd_pr__res_high_po w=1 l=3.5
XCFILTERP GATEP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF swamps the kickback of the input pair
XCFILTERN GATEN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* CLOCK BUFFER
* The first stage is a NAND of CLK and CMP_EN, so with CMP_EN low CLKBUF stays low and the
* StrongARM stays in precharge whatever CLK does. CMP_EN changes only while CLK is low.
XCLKNANDN1 CLKB CLK NCLKB VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ stacked pair at twice the inverter width, CLK on top for the fast edge
XCLKNANDN2 NCLKB CMP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ static enable at the bottom of the stack
XCLKNANDP1 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ the inverter's pfet, light load on the 50 ohm pin
XCLKNANDP2 CLKB CMP_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ holds CLKB high while disabled
XCLKBUFN CLKBUF CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the tail and four precharge gates
XCLKBUFP CLKBUF CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* STRONGARM
* OUTN falls when INP is above INN. The tail is kept weak so that the input pair integrates at
* low overdrive before the nfet latch pair decides.
XINPUTP DRAINP GATEP TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9  $ 16 um2 for 1.2 mV pair sigma
XINPUTN DRAINN GATEN TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XLATCHNP OUTN OUTP DRAINP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ 2.7 mV pair sigma
XLATCHNN OUTP OUTN DRAINN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XLATCHPP OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  $ turns on after the decision is made, so small
XLATCHPN OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XTAIL TAIL CLKBUF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak on purpose
XPREOUTP OUTP CLKBUF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 25 ns of reset needs only a small switch
XPREOUTN OUTN CLKBUF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPREDRAINP DRAINP CLKBUF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPREDRAINN DRAINN CLKBUF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUT BUFFERS
* Two equal inverters per side keep the load on OUTP and OUTN independent of the latch state.
XBUFNN1 OUTNB OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum load on the StrongARM
XBUFNP1 OUTNB OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBUFNN2 SETB OUTNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUFNP2 SETB OUTNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBUFPN1 OUTPB OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUFPP1 OUTPB OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBUFPN2 RESETB OUTPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBUFPP2 RESETB OUTPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SR LATCH
* STATE = NAND(SETB, STATEB) and STATEB = NAND(RESETB, STATE), so both inputs high during reset hold the decision
XSETN1 STATE SETB NSET VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked pair at twice the inverter width
XSETN2 NSET STATEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSETP1 STATE SETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSETP2 STATE STATEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRESETN1 STATEB RESETB NRESET VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRESETN2 NRESET STATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRESETP1 STATEB RESETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRESETP2 STATEB STATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUT DRIVER
XCMPN CMP STATEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the logic input and its route
XCMPP CMP STATEB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* WIRE LOADS (estimated)
CWGATEP GATEP VSS 5f
CWGATEN GATEN VSS 5f
CWDRAINP DRAINP VSS 2f
CWDRAINN DRAINN VSS 2f
CWOUTP OUTP VSS 3f
CWOUTN OUTN VSS 3f
CWTAIL TAIL VSS 3f
CWCLKBUF CLKBUF VSS 10f
CWCMPEN CMP_EN VSS 5f
CWCMP CMP VSS 5f

.ends sense_amp
