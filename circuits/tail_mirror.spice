* Tail current source, bleed sources and bias legs: IREF 50 uA into a low-voltage cascode nfet mirror

.subckt tail_mirror VDD VSS IREF TAIL VBP IBDAC GMDP GMDN MODE_LOW

* REFERENCE BRANCH
* IREF pin is the gate node of the bottom row, held one Vgs up by the reference cascode
XMREFC IREF VCN NREF VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ cascode unit; L=0.25 gives gm/gds near 16 at fast_hot, three times that of L=0.15
XMREFB NREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ unit: 50 uA at 40/0.5, Vdsat 0.08 V at tt and 0.09 V at fast_hot

* TAIL OUTPUT, 66 UNITS
* Two groups on their own cascode rows: 30 units always on and 36 more in the high mode only,
* 3.3 mA in the high mode and 1.5 mA in the low mode. The gm pair keeps its devices, so at
* 0.75 mA each its gm falls to 0.57 of the high mode's and the load rises to keep the gain.
* Instances stay at 800 um or less, since one of 1200 um finds no model bin.
XMTAILCA TAIL VCN NTAILA VSS sky130_fd_pr__nfet_01v8 w=600 l=0.25 nf=120 ad=87 as=88.45 pd=634.8 ps=645.38  $ 30 cascode units
XMTAILBA NTAILA IREF VSS VSS sky130_fd_pr__nfet_01v8 w=800 l=0.5 nf=160 ad=116 as=117.45 pd=846.4 ps=856.98  $ 20 units
XMTAILBA2 NTAILA IREF VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78  $ 10 units, 1.5 mA
XMTAILCB TAIL VCNB NTAILB VSS sky130_fd_pr__nfet_01v8 w=720 l=0.25 nf=144 ad=104.4 as=105.85 pd=761.76 ps=772.34  $ 36 cascode units, off with VCNB at ground
XMTAILBB NTAILB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=800 l=0.5 nf=160 ad=116 as=117.45 pd=846.4 ps=856.98  $ 20 units
XMTAILBB2 NTAILB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=640 l=0.5 nf=128 ad=92.8 as=94.25 pd=677.12 ps=687.7  $ 16 units, 1.8 mA

* CASCODE GATE
* 50 uA into a narrow diode sets VCN one cascode Vgs plus about 0.16 V above ground
XMCB VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ shares the tail's 0.35 V at fast_hot: cascode and bottom row each keep 70 to 90 mV over Vdsat
XPCB VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=1 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86  $ 50 uA copy of the pfet diode

* PFET BIAS DIODE
* one nfet unit with its own cascode sinks 50 uA through the pfet diode that makes VBP
XMPBC VBP VCN NPBB VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMPBB NPBB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XPDIODE VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=1 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86  $ Vov near 0.1 V, so the copies keep Vdsat low; 20/1 took 1.34 V at slow_cold

* START-UP
* With VCN at ground the reference cascode is off, IREF rises to its source's compliance and no leg
* conducts. A weak pull-up then lifts NSTART, and XSTARTINJ pulls VBP down until VCN comes up and
* XSTARTSENSE shuts it off again. In normal operation NSTART sits within millivolts of ground.
XSTARTPULL NSTART VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.8 to 2.2 uA over the corners
XSTARTSENSE NSTART VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sinks far more than the pull-up once VCN passes Vth
XSTARTINJ VBP NSTART VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ tens of uA from VBP while NSTART is high

* BLEED SOURCES
* 1.15 mA into each gm drain in the high mode and 0.35 mA in the low mode, so the quad carries
* 0.5 and 0.4 mA a side. The quad's current sets IIP3 and its flicker noise reaches the IF in
* proportion to its current times the load, so it falls a little less than the gm current.
* W/L=80 keeps the bleed's gm, and so its white noise at the gm drains, low; L=1 rather than 2
* halves the drain capacitance that the switches' flicker works through at the gm drains.
* The lvt diode keeps VBLEED above 0.4 V at slow_cold for its cascoded nfet sink.
XMBLC VBLEED VCN NBLB VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMBLB NBLB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XPBLD VBLEED VBLEED VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ 50 uA
XPBLPA GMDP VBLEED VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24.5 l=1 nf=7 ad=3.707 as=3.707 pd=27.68 ps=27.68  $ 7 diodes, 0.35 mA
XPBLNA GMDN VBLEED VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24.5 l=1 nf=7 ad=3.707 as=3.707 pd=27.68 ps=27.68
XPBLPB GMDP VBLEEDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=16 ad=8.473 as=8.473 pd=63.28 ps=63.28  $ 16 diodes, 0.8 mA, high mode only
XPBLNB GMDN VBLEEDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=16 ad=8.473 as=8.473 pd=63.28 ps=63.28

* MODE SWITCHES
* In the low mode the second tail row's cascode gate goes to ground and the second bleed group's
* gate to VDD. Both sides' bleed groups share VBLEEDB, so the pass gate's noise is common mode.
XMODEN HIGH_ON MODE_LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one gate load on the pin
XMODEP HIGH_ON MODE_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOWN LOW_ON HIGH_ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives four switch gates
XLOWP LOW_ON HIGH_ON VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XCNPASSN VCNB HIGH_ON VCN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ no DC current, so small
XCNPASSP VCNB LOW_ON VCN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ carries VCN at 1.62 V, where the nfet is weak
XCNOFF VCNB LOW_ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBLPASSN VBLEEDB HIGH_ON VBLEED VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBLPASSP VBLEEDB LOW_ON VBLEED VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBLOFF VBLEEDB HIGH_ON VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC REFERENCE SINK
* 25 uA: half a unit, cascoded like the tail
XMDACC IBDAC VCN NDAC VSS sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMDACB NDAC IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ half unit, 25 uA

* WIRE LOADS (estimated)
CWTAIL TAIL VSS 15f
CWIREF IREF VSS 10f
CWVBP VBP VSS 10f
CWVCN VCN VSS 10f
CWVBLEED VBLEED VSS 10f
CWVBLEEDB VBLEEDB VSS 10f
CWVCNB VCNB VSS 10f
CWGMDP GMDP VSS 10f
CWGMDN GMDN VSS 10f

.ends tail_mirror
