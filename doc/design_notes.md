# Design notes

Each entry is a failure met while building Wignull, with its cause and the fix that went in.
Figures come from schematic runs at the corner named.

## Tail mirror bottom devices in triode

The first tail mirror used a 5/0.5 unit at 50 uA. Its Vgs was 0.84 V and its Vdsat near 0.3 V,
while the low-voltage cascode left the bottom devices only about 0.2 V, so the bottom row sat in
triode and the tail current followed the tail node. The unit was widened four times to 20/0.5.
Its Vdsat is now about 0.15 V, and an operating point shows the bottom drain (NTAIL) at 0.21 V,
0.19 V and 0.22 V at tt, slow_cold and fast_hot, with the tail at 2.0 mA at each.

## Trim DAC reference not connected

The pfet reference diode of trim_dac was drawn on an internal node instead of the IBDAC port, so
the 25 uA sink of tail_mirror reached nothing and the cell gates floated. The trim_range bench
showed a shift that did not scale with the code. The diode now sits on IBDAC, with a MIM
capacitor to VDD that holds the cell gates against switching kicks.

## Trim range too small at the first full scale

With the first mirror the full scale was 125 uA and the trim_range bench gave 46.8 mV at tt,
which leaves little room for 12% low loads at fast_hot. The DAC reference was raised to 25 uA
into 10 units, so one unit is 2.5 uA and the full scale 155 uA. The range is now 64.5 mV at tt,
71.6 mV at slow_cold and 57.8 mV at fast_hot (trim_range bench, smaller direction).

## LO amplitude below the knee after the mirror change

The LO sweep was first run with the old mirror and put the knee at 197.5 mV, so 200 mV per side
was chosen. After the mirror was widened the tail node moved, and one sweep at tt in a working
folder (not kept) put the knee at 247 mV; at 200 mV the gain sat 1.02 dB below the plateau,
outside the 1 dB that the lo_plateau row allows. The chosen amplitude was moved to 250 mV per side
at the pins. The sweeps of that circuit (schematic, with the present sense amplifier and 10 ps
step, recorded in runs/ before the quieter core replaced them) put the knee at 197.5 mV at tt
and slow_cold and at 247.1 mV at fast_hot. 250 mV stayed the choice, since it was the knee of
the worst corner: the gain there was 0.48, 0.32 and 0.64 dB below the plateau at tt, slow_cold
and fast_hot, and it is under the 300 mV headroom cap at slow_cold. The quieter core's sweeps
are in the noise figure note below.

On the drawn core, with the quad in 12 fingers, the sweeps at the three corners put the knee at
240.1 mV at tt, 191.3 mV at slow_cold and 240.0 mV at fast_hot (runs/lo_sweep_tt.txt,
runs/lo_sweep_slow_cold.txt, runs/lo_sweep_fast_hot.txt, Gilbert core extracted, other blocks
schematic). 250 mV per side stays the choice, just above the worst corner's knee;
the gain there is 0.77, 0.56 and 0.92 dB below the plateau, inside the 1 dB of the lo_plateau row.
These come from the shorter sweep of the note on CI time with the model; the 10 MHz IF sweep
before it gave 240.6, 191.7 and 240.5 mV and 0.76, 0.55 and 0.90 dB.

On the redrawn core (fingers fed from both ends, gate resistance counted, 3.3 mA tail) the sweeps
put the knee at 236.4 mV at tt and 236.2 mV at slow_cold, but at 284.5 mV at fast_hot, where the
gain keeps rising slowly past the knee. At 250 mV the fast_hot gain sat 1.057 dB below the
highest of its sweep, outside the 1 dB of the lo_plateau row (sweeps at 250 mV, since recorded
again). The LO moved to 285 mV per side at the pins, on the worst corner's knee and under the 300
mV cap at the gates (about 222 mV there at slow_cold). The larger gates also pull the pins
further below the source, so lo_emf_scale went from 1.036 to 1.056 to land 285 mV at the pins.
At slow_cold the mixer's gain rose to 13.11 dB and the two-tone IIP3 to -5.15 dBm, and the
model's noise figure at tt fell to 16.47 dB (single runs at one corner each, in build/, not kept).

## Comparator offset against the residual budget

The first sense amplifier had an 8/1 input pair, a 2/0.3 nfet latch pair and a 4/0.15 tail. A
strong tail lets the latch pair decide at high overdrive, so its own mismatch reaches the input
almost undivided, and the ten seeded calibration samples spent about half of the 12 mV residual
limit on the comparator (that run was not kept). The input pair is now 16/1, the nfet latch pair
8/0.5 and the tail a weak 1/0.5, so the pair integrates at low overdrive before the latch fires.
The block bench still decides every step of its sequence, down to 1 mV, at all three corners,
with the slowest decision 3.3 ns after the clock at slow_cold (runs/block_sense_amp_slow_cold.txt). The worst residual of the ten
samples at tt was then 3.14 mV on the schematic, and is 3.63 mV with the core extracted
(runs/calibration_samples_tt.txt).

## Comparator clock after calibration

The sense amplifier fired on every rising CLK edge, also after CAL_DONE, and each decision
kicked the IF pins. The SAR logic now has an output CMP_EN, set when it leaves IDLE and cleared
on the falling edge that sets CAL_DONE, so it changes only while CLK is low. In the sense
amplifier the first clock stage is a NAND of CLK and CMP_EN, which holds the StrongARM in
precharge while CMP_EN is low.

| case | largest LO-cycle average of the differential IF, 500 to 600 ns | run |
|---|---|---|
| tt | 61 uV | runs/mixer_tt.txt |
| slow_cold | 34 uV | runs/mixer_slow_cold.txt |
| fast_hot | 27 uV | runs/mixer_fast_hot.txt |

These figures come from the runs with the core extracted. The schematic gave 34, 19 and 17 uV
when the change was made (those runs were replaced). They are set by the settling of the last code step at
485 ns, which decays with a time constant of about 20 ns, and not by the clock. The clock edges
after CAL_DONE move the LO-cycle averages by about 1 uV at tt. With CMP_EN held high the same
deck gave 1.77 mV at tt (a working copy, not kept). The sense amplifier bench holds CMP_EN low
over its last three rising edges and sees no decision and 0.06 uV or less of differential kick
at all three corners (runs/block_sense_amp_tt.txt and the other two corners).

## Time step collapse at a clock edge

With a 5 ps maximum step and the default reltol, the whole-circuit decks stopped with "timestep
too small" at the clock edge near 260 ns, where the comparator regenerates next to the logic
bridges. method=gear and a minimum break point did not cure it. reltol=1e-4 did, and the mixer
and calibration decks run with it. Their maximum step is 10 ps. At tt the mixer deck gave the
same gain (9.508 dB) and calibration time at 10 ps as at 5 ps, and offsets within 5 uV (runs in a
working folder, not kept).

## ngspice traps in the benches

- `meas` does not accept `v(a,b)`, and `.meas` results are not visible in a control block. The
  decks build the difference with `let` and measure it from the control block.
- `$ROOT` is filled in only in the deck itself, not in files that it includes. The d_cosim model
  line with the library path is therefore written in each deck, and the shared include refers to
  the model by name.
- `ngspice vlnggen` names its output after the first argument ending in `.v`, so with
  SystemVerilog sources it writes a file called `.so`, and it exits with status zero when
  Verilator fails. mk/cosim.mk renames the file and treats a missing library as the error.

## Bias loop with a zero-current state

In the first tail mirror the cascode gate VCN came only from XPCB, whose gate VBP came from the
pfet diode, whose current ran through XMPBC, gated by VCN. A supply ramp from zero with no
operating point left the whole loop at zero current: VCN at 64 mV, the tail off after 20 us, and
the IREF pin pushed to its source's compliance. Every bench started from `.op`, which finds the
working state, so none showed it. A start-up leg now breaks the zero state. A weak long pfet lifts
NSTART while VCN is low, XSTARTINJ pulls VBP down until the loop conducts, and XSTARTSENSE then
holds NSTART within millivolts of ground. The startup bench ramps VDD from zero in 1 us with no
operating point, the LO off and a reference whose compliance ends at the supply. It gives a tail
ratio of 1.00 at tt, slow_cold and fast_hot (runs/startup_*.txt, schematic).

## Operating-point value lost after the transient

The startup deck first kept the operating-point tail current in a `let` vector and divided by it
after `tran`. The vector belongs to the op plot, and once `tran` made its own plot current the
deck no longer found it. The deck now reads it as `op1.tail_op` and stops with an error when it is
not positive.

## Records cut short

The machine was shut down three times while benches ran, and the records in runs/ that were
being written stopped part way. tools/record writes the exit status last, so a record without
that line is incomplete. Each such record was restored from the last commit or run again; none
is kept.

- A post script is started as `python3 benches/post/NAME.py`, so Python looks for the `wignull`
  package beside the script and then in the environment. An environment installed in editable
  mode from another checkout of the project supplies that checkout's `wignull`, and a new
  measure was missing from the first mixer run of a second checkout. Such runs set PYTHONPATH
  to the checkout's own root.

## Sample lines missing from the iip3 record

The first `make iip3-samples` wrote ten empty sample lines, and tools/spread.py stopped on the first
of them ("sample line without iip3_dbm"), so the target failed. It read each sample's run.log, but
a bench with a post script prints its figures in post.log. The target now reads post.log; the
record of that run was completed from the same sample folders.

## First DRC of the drawn Gilbert core

The first GDS of the core failed the kit's KLayout deck in two ways, while Magic found nothing.
Each row and its end dummies had its own nsdm box, and the 0.3 um diffusion gap between them left
the implants 0.05 um apart, under the 0.38 um nsdm spacing (nsdm.1). One nsdm box now covers each
row together with its dummies. The contact arrays were placed from float coordinates, and each
edge rounded to the 5 nm grid on its own, so some mcon cuts came out 0.175 um wide and some
spacings 0.185 um (ct.1_b, ct.2). The arrays are now placed on the grid and stepped in whole
nanometres.

## LO rejection lost in the first drawn core

With the first drawn core the nominal LO rejection (feedthrough bench, no mismatch) fell from
82.4 dB on the schematic to 48.1 dB at tt. Runs on edited copies of the extracted netlist split
the loss. With the wiring capacitance taken out it was still 52.3 dB, and with the gm pair's
junction areas made equal as well it came back to 82.4 dB. The single gm row ended in GMDP drains
at both ends, so GMDP had six drain strips against five for GMDN, and the two switching pairs saw
different capacitance at their common sources. The quad's own extra IFP strip made no difference.
The rest came from the wiring: the quad straps were ordered GM drain, IFN, IFP from the bottom, and
the extraction showed a net 0.21 fF of LO coupling on one IF rail.

The gm pair is now two common-centroid segments side by side, one ending in GMDP drains and one in
GMDN drains, so both drains get the same diffusion. The quad straps run IFP, IFN, GM drain, IFN,
IFP, which is the same under a half turn of the row, and the IF lines leave past the row ends
instead of crossing the LOGP bar. The net LO coupling fell to 0.02 fF and the nominal LO rejection
at tt is 74.1 dB.

## Noise figure estimate

ngspice has no periodic noise analysis, so the SSB noise figure at 1 MHz IF is an estimate from
.noise with the LO frozen (benches/noise_estimate.py, `make noise`). The gate voltages of the quad
are held at 32 equally spaced phases of the LO cycle by sources across the LO feeds, each behind
10 H, so they set the DC gate voltages and leave the 1 MHz and RF impedances of the gates alone.
The sources are equal and opposite, so the LO common-mode replica carries no extra current. The
gate amplitude is the pin amplitude (lo_amp) times the gate-over-pin ratio of a 2.4 GHz AC run.
At each phase the script runs .op, an AC run at 1 MHz for the gate-to-IF gain, an AC run at 2.401 GHz for
the port-to-gate gain, and .noise at the IF with every device's contribution, flicker included. The
RF source is two 50 ohm resistors, so the port is driven from 100 ohm as the specification asks.

The quad passes gm_sw times the gm drain voltage to the IF, and at 2.4 GHz the capacitance at the
gm drains (switch gates, gm pair and bleed drains) takes part of the RF current. Each phase's
gate-to-IF gain is therefore scaled by the gm drain voltage per gate volt at 2.401 GHz over that at
1 MHz. This RF loss is about 1.8 dB at tt, and with it the estimate's conversion gain lies within
0.3 dB of the transient mixer run.

The contributions are combined by where they enter:

- Devices after the quad (loads, trim DAC, sense amplifier) and the white noise of the gm pair,
  the bleed sources, the bias and the switches are averaged in power over the phases. For white
  noise this equals the sum over every LO harmonic band.
- The RF side (source, termination, feeds, RF replica) is taken from .noise at the RF gates at
  the IF and at k x 2.4 GHz + 1 MHz (k up to 15), averaged over four phases of the first quarter
  cycle, and weighted by the squared harmonics of the RF gate-to-IF gain (both sidebands above DC).
- White noise that enters at the gm drains (gm pair, bleed, tail) meets the same RF loss in its
  bands around the LO harmonics, so its power average is scaled by the RF harmonic weights over
  the 1 MHz ones, the band at the IF left whole.
- Flicker noise before the quad (gm pair, tail, bleed, bias, RF side) is averaged in amplitude
  with the sign of the gate-to-IF gain at each phase, so the commutation chops it away except for
  any imbalance.
- The switches' own flicker and the slow noise at the switch gates (LO feeds, LO replica) are
  averaged in amplitude without a sign. The power average of the switches' flicker is printed
  as an upper bound (nf_ssb_flicker_power_db).

The SSB figure is the total output density over the output density of the source in the signal
sideband alone, with the source counted at 290 K.

The estimate leaves out:

- the charge that the LO moves on and off the gm drain capacitance at twice the LO frequency,
  which carries the switches' flicker to the IF in a real commutation and is absent when the LO
  is frozen (the model scales the switches' flicker for it, see Switches' flicker with the LO
  running; `make noise` does not);
- the finite LO slope, since the gate waveform is taken as a sine of the small-signal gate
  amplitude;
- the larger RF loss in the bands at the third and higher LO harmonics, which are given the loss
  at the LO itself, so the white noise before the quad is slightly overcounted;
- the switches' white noise in the bands around the LO harmonics, which is counted at its 1 MHz
  transfer;
- the noise of the LO source at its own harmonics, which cancels to first order in the
  double-balanced quad.

## Noise figure over its budget with half the gm current bled

With 2 mA in the tail, 0.5 mA bled into each gm drain, a 100/0.15 gm pair, an 80/0.15 quad and
530 ohm loads, the frozen-LO estimate gave 18.1 dB SSB at tt, 15.6 dB from white noise alone
(working-folder run, not kept). That run did not yet carry the RF loss at the gm drains, which
raised the estimate of a later core by 0.7 dB. The switches' 1/f noise made 44% of the output
noise and the gm pair's white noise 35%.
About half of the switches' share came from the half cycle in which a switch is fully on, where
its gate noise moves the gm drain against the drain resistance of the gm pair, and not from the
commutation itself. A longer bleed device made no difference, so the gm pair's drain resistance,
not the bleed's, sets that part.

The tail was raised to 3 mA with 1 mA bled into each gm drain, so the quad carries about 0.45 mA a
side at tt, as before. The gm pair became 180/0.18, which keeps its W/L and so its Vov and
raises its drain resistance. The switches became 120/0.3, three times the gate area. The bleed
sources are 140/2, which keeps their gm and white noise low. The loads fell to about 380 ohm to
hold the gain. A larger quad helps the 1/f noise but loads the gm drains at 2.4 GHz. 160/0.3 switches
gained only 0.1 dB while adding 0.3 dB of RF loss, so 120/0.3 was kept. The LO sweeps put the
knee at 241.5, 192.5 and 241.3 mV at tt, slow_cold and fast_hot, so 250 mV per side stays the
choice, 0.75, 0.57 and 0.87 dB below the plateau (schematic sweeps of this core, since replaced
in runs/lo_sweep_CORNER.txt by the sweeps of the extracted core, see the LO amplitude note). The LO source is set 3.6% above the pin
amplitude, since the larger switch gates pull the pins further down.

The core before the change gave 9.66 dB gain, and 72.9 mV trim range, at tt (working-folder runs,
not kept). Its figures then, from the schematic (the runs named below have since been recorded
again with the Gilbert core extracted, and the README holds those figures; the noise estimate is
still a schematic run):

| figure | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| SSB NF, estimate | 15.8 dB | | | runs/noise_tt.txt |
| conversion gain | 10.87 dB | 12.72 dB | 8.29 dB | runs/mixer_CORNER.txt |
| IIP3 | -4.71 dBm | -5.61 dBm | | runs/iip3_CORNER.txt |
| supply current | 3.31 mA | | | runs/supply_tt.txt |
| trim range | 54.1 mV | | 44.3 mV | runs/trim_range_CORNER.txt |

The IIP3 keeps 2.4 dB over its row at slow_cold. The larger gain puts more swing on the IF, and
that costs linearity.

## Gilbert core redrawn at the noise sizes

The layout script now takes the gate length, width and finger count of each row from the
schematic, and the gate pitch is the 0.29 um source/drain strip plus the gate length. The first
GDS at the new sizes (gm pair 180/0.18 with 10 fingers, quad 120/0.3 with 24 fingers) failed li.5
in both KLayout and Magic. The licon column in each strip was placed at least 0.06 um from the
ends of the li strip, and with the 18 um gm fingers it came out 0.075 um from them, under the
0.08 um that li.5 asks where li is no wider than the cut. The column is now kept 0.08 um from
the strip ends.

The quad row then held 96 gates at a 0.59 um pitch and set the width of the core, so the core
grew from 1402 um2 to 2909 um2. The nominal LO rejection (feedthrough bench, no mismatch) on the
extracted core was 73.9 dB at tt against 78.8 dB on the schematic, a smaller loss than with the
first sizes, so no repair was needed. With the quad in 12 fingers it is 74.71 dB
(runs/feedthrough_tt.txt).

## Mixer deck over 6 minutes on the extracted core

With the quad drawn in 24 fingers the extraction holds 96 quad devices, and the mixer deck at tt
took 361 s when it was recorded and 388 s in a later run, over the 6 minutes allowed for it on one
thread. The quad went to 12 fingers of 10 um, the same W and L, which halves its extracted devices
and shortens the quad row. The two versions ran side by side at tt, one ngspice thread each on an
otherwise idle machine (`signoff sim signoff/wignull.toml mixer --corner tt --samples 0`, outputs
in build/, not kept): 388 s with 24 fingers, 312 s with 12, gain 10.46 against 10.56 dB, offset
after trim 0.33 mV in both. The core shrank from 2909 to 1818 um2. The LO sweep, one 1.68 us transient
of the same circuit with the LO stepped, ran past its 15-minute time-out on the 24-finger core
under the load of other runs, and its time-out is now 30 minutes.

The same 12-finger deck later took 485 s alone on the machine and 378 to 402 s in plain ngspice
runs of its copied run folder, two or three side by side, with the same .spiceinit as `signoff
sim` (working folder, not kept): the machine's speed varies by a third from hour to hour. The
deck steps at its 10 ps maximum almost everywhere (165,742 time points over 1.65 us), so the
time goes into device evaluations. Side by side with an unchanged copy:

| change to the deck | time | against the unchanged copy beside it | printed figures |
|---|---|---|---|
| .save of the seven vectors the post script reads | 394 s | 402 s | the same |
| default reltol (1e-3) | 432 s | 378 s | if_kick 0.0608 against 0.0607 mV, the rest the same |
| reltol 3e-4 | 390 s | 378 s | as with the default |
| 20 ps maximum step (two ngspice threads) | 384 s | 339 s | 116,814 time points; not read further |
| KLU in place of the sparse solver | 345 s | 385 s | the same |

A looser reltol and a longer maximum step were both slower, not faster; their run logs were not
read further to find why. The deck now runs with KLU and saves only the seven
vectors; the recorded run at tt took 350 s beside one other mixer run, with the same figures
(runs/mixer_tt.txt), and slow_cold 338 s. Fewer quad fingers would cut the device count further, but with 20 um fingers each gate
would see about four times the poly resistance at 2.4 GHz, which the capacitance-only extraction
does not show, so 12 fingers stayed until that resistance was counted (Gate resistance of the drawn
gm pair and quad, below).

## LO rejection after mismatch

The stretch row lo_rejection asks for 50 dB between the IF tone and the LO at the IF, over ten
seeded mismatch samples at tt. Without mismatch the core gives 78.8 dB on the schematic and
74.71 dB extracted (runs/feedthrough_tt.txt), so the miss comes from mismatch. The gm pair's threshold offset leaves a DC
current difference that the quad chops into a square wave at the LO, and the IF pole (near
350 MHz) passes its fundamental at about 17 dB down. Device area lowers the offset only as the
square root of W·L, so 27 dB from area alone would take a gm pair about 500 times larger.

Three design patches were tried (attempts/lo_rejection, `make lo-rejection-attempts`). Each ran the
ten seeded feedthrough samples and a nominal two-tone run at tt on the schematic of a copy of the
tree, beside the same samples on the unchanged schematic. None is in the product.

| attempt | worst lo_rejection of 10 | two-tone gain | IIP3 | run |
|---|---|---|---|---|
| none (present core) | 23.6 dB | 10.71 dB | -4.75 dBm | runs/lo_rejection_schematic.txt, runs/extracted_vs_schematic.txt |
| 2 pF MIM across the IF | 36.5 dB | 10.37 dB | -4.89 dBm | runs/lo_rejection_if_capacitor.txt |
| gm pair 360/0.36 | 27.0 dB | 8.72 dB | -2.51 dBm | runs/lo_rejection_gm_pair_area.txt |
| gm pair 360/0.36 and 6 pF across the IF | 47.5 dB | 7.04 dB | -3.09 dBm | runs/lo_rejection_gm_pair_area_and_if_capacitor.txt |

The capacitor works as the pole predicts, 12.9 dB for a pole about four times lower. The larger
gm pair gains only 3.4 dB, near the 6 dB that four times the area gives, but its gate capacitance
takes 2 dB of gain at 2.4 GHz against the 100 ohm termination. The third attempt comes within
2.5 dB of the row, but it puts the IF pole near 30 MHz. The two-tone gain at 20 MHz falls a
further 1.7 dB below that of the larger gm pair alone, to 7.04 dB, which leaves 1 dB over the
6 dB limit at tt before the fast_hot corner and the layout take their share. A pole low enough
for 50 dB would also slow each calibration step against the 25 ns half clock. The row therefore stays missed, with 47.5 dB as its best figure on the schematic. The
present core gives 23.6 dB on the schematic (runs/lo_rejection_schematic.txt) and 26.4 dB with
the core extracted (runs/feedthrough_samples_tt.txt), worst of the same ten seeded samples. No run has
split the 2.8 dB between the two.

Two parts of that reasoning were wrong. The gain row is at 1 MHz IF, so a pole near 30 MHz costs
the row nothing, only the two-tone gain at 20 MHz; and a 30 MHz pole is a 5 ns time constant,
far inside a 25 ns calibration step. A second-order low-pass at the IF (capacitance across the
load nodes, a series poly resistor to each pin and capacitance across the pins) is therefore
the lever left, and it comes with the low-current mode, since both change the core. On the
redrawn core with the 3.3 mA tail and the LO at 285 mV the ten samples give 19.86 dB at worst and
47.54 dB at best (runs/ci_wignull_values.csv, the CI run of 0e83422).

## Bias headroom at the corners and crossings

The operating-point table (benches/op_table.py, `make op-table`) lists every transistor of the
core, the tail mirror, the input bias and the trim DAC current cells with Vds minus Vdsat and
gm/gds, once with the LO at rest and once with the LO frozen at its positive peak. It flags a
device within 50 mV of triode and any device in triode, except the three start-up devices, which
idle in triode or off.

No device is flagged at tt, slow_cold or fast_hot (runs/op_tt.txt, runs/op_slow_cold.txt,
runs/op_fast_hot.txt) or at any crossing. VBP is 0.46 V at slow_cold, where it was 0.29 V with the
20/1 pfet diode, and XPLO keeps 79 mV over Vdsat there. The tail cascode XMTAILC keeps 60 mV at
fast_hot and 53 mV at ff, 1.62 V, 85 C, where it was in triode, but its gm/gds is only about 5 at
those corners. The tail follows the res_high_po replica in input_bias and falls to 0.34 V with low
resistors, while the mirror's two Vdsat grow at the fast corner. A tail replica that tracks an
nfet would restore the margin.

The bleed current depends on the supply, because the 140/2 copies sit at the gm drains while
their diode sits at one Vsg. It is 1.01 mA at tt, 0.94 mA at slow_cold and 1.11 mA at fast_hot,
so the quad carries 0.34 to 0.53 mA a side.

## Crossings

Each block's shortest bench ran once at the crossings of the specification's ranges
(`make crossings`, corners in signoff/crossings/crossings.toml), in each mode: the whole mixer for
the core, the input bias, the load switch and the IF filter, the short benches and the
operating-point table, and in the high mode the block benches. At ff_cold_high_passives, the
crossing of the highest gain, the model bench's whole-mixer run at trim code zero runs too, in each
mode (runs/crossing_model_ff_cold_high_passives_mode_low_*.txt: 13.675 and 13.665 dB), and the
crossing's own rows hold its gain on both benches under 14 dB. Every row holds at every crossing
in both modes but one: the if_kick row, which belongs to the high mode, reads 0.113 to 0.236 mV at
five crossings where the crossing runs put it on the low mode too, the settling that the note on
IF settling after the last code step describes (signoff/pending, if_kick_search_path). The figures
below come with the Gilbert core extracted and the other blocks as schematics; the block benches
(wrong decisions) and the operating points (op flags and the first tail row's cascode) are
schematic runs. One file a crossing and mode, runs/crossing_NAME.txt and
runs/crossing_low_NAME.txt, run eight at a time, one thread each.

| crossing | conditions | mode | gain (dB) | IIP3 (dBm) | trim range (mV) | supply (mA) | tail ratio | offset after (mV) | calibration (ns) | IF after CAL_DONE (mV) | wrong decisions | op flags | tail cascode Vds-Vdsat (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high_supply | ss, 1.98 V, -20 C, res high, cap high | high | 12.853 | -6.02 | 61.18 | 3.678 | 1 | 1.124 | 385.2 | 0.055 | 0 | 0 | 221 |
| ss_cold_high_supply | ss, 1.98 V, -20 C, res high, cap high | low | 13.095 | -6.36 | 108.86 | 1.881 | 1 | 0.806 | 385.2 | 0.232 |  | 0 | 256 |
| ss_cold_nominal_passives | ss, 1.62 V, -20 C, res nom, cap nom | high | 11.453 | -4.70 | 52.19 | 3.671 | 1 | 0.513 | 385.2 | 0.012 | 0 | 0 | 159 |
| ss_cold_nominal_passives | ss, 1.62 V, -20 C, res nom, cap nom | low | 11.684 | -5.21 | 93.69 | 1.874 | 1 | 0.815 | 385.2 | 0.043 |  | 0 | 195 |
| ff_hot_low_supply | ff, 1.62 V, 85 C, res low, cap low | high | 8.554 | -3.29 | 44.75 | 3.660 | 1 | 0.991 | 385.2 | 0.043 | 0 | 0 | 67 |
| ff_hot_low_supply | ff, 1.62 V, 85 C, res low, cap low | low | 8.417 | -3.20 | 83.43 | 1.875 | 1 | 1.152 | 385.2 | 0.022 |  | 0 | 111 |
| ss_cold_low_passives | ss, 1.62 V, -20 C, res low, cap low | high | 9.725 | -3.76 | 42.43 | 3.668 | 1 | 0.627 | 385.2 | 0.040 | 0 | 0 | 104 |
| ss_cold_low_passives | ss, 1.62 V, -20 C, res low, cap low | low | 10.060 | -4.17 | 78.22 | 1.873 | 1 | 0.444 | 385.2 | 0.083 |  | 0 | 140 |
| ff_hot_high_passives | ff, 1.98 V, 85 C, res high, cap high | high | 11.723 | -5.54 | 64.50 | 3.676 | 1 | 0.647 | 385.2 | 0.073 | 0 | 0 | 193 |
| ff_hot_high_passives | ff, 1.98 V, 85 C, res high, cap high | low | 11.468 | -5.43 | 115.75 | 1.883 | 1 | 1.704 | 385.2 | 0.113 |  | 0 | 238 |
| ff_cold_high_passives | ff, 1.98 V, -20 C, res high, cap high | high | 13.536 | -6.86 | 61.91 | 3.662 | 1 | 0.997 | 385.2 | 0.059 | 0 | 0 | 233 |
| ff_cold_high_passives | ff, 1.98 V, -20 C, res high, cap high | low | 13.562 | -6.80 | 110.10 | 1.875 | 1 | 0.563 | 385.2 | 0.236 |  | 0 | 271 |
| tt_cold | tt, 1.8 V, -20 C, res nom, cap nom | high | 11.835 | -5.31 | 52.92 | 3.665 | 1 | 0.189 | 385.2 | 0.008 | 0 | 0 | 171 |
| tt_cold | tt, 1.8 V, -20 C, res nom, cap nom | low | 12.006 | -5.51 | 95.32 | 1.875 | 1 | 0.391 | 385.2 | 0.163 |  | 0 | 208 |
| tt_hot | tt, 1.8 V, 85 C, res nom, cap nom | high | 10.022 | -4.14 | 54.83 | 3.676 | 1 | 0.806 | 385.2 | 0.050 | 0 | 0 | 113 |
| tt_hot | tt, 1.8 V, 85 C, res nom, cap nom | low | 9.916 | -4.22 | 99.93 | 1.881 | 1 | 0.233 | 385.2 | 0.181 |  | 0 | 158 |

The trim range is thinnest with slow transistors and low resistors in the high mode (42.4 mV
against the 40 mV row), since the loads are lowest there and the DAC current does not follow them;
the low mode's larger load nearly doubles it. Gain is highest with fast transistors, cold and high
resistors, 13.56 dB on the mixer bench and 13.68 dB at code zero, against the 14 dB row.

## Model gain low from the frozen LO phases

The first cut of the model took its conversion gain from the frozen-LO phases alone: the quad's
steering and the RF loss at the gm drains from AC runs at 32 frozen phases, and the LO fundamental
of the gate-to-IF gain. At tt with the core extracted it gave 10.19 dB against 10.70 dB from the
whole mixer at code zero, 0.51 dB low and just outside the model_gain row (a working run, not
kept). The LO amplitude was not the cause. A 12.5 ns LO transient put 205.9 mV per side on the
gates against 200.6 mV from the AC divider, worth about 0.1 dB.

The gm drains carry about 0.5 pF against the switches' conductance, a time constant near a third
of an LO radian. So they hold their voltage through the crossings, and the pair switches harder
than the frozen operating points show. The frozen phases put the RF loss at 2.21 dB and the
steering at 0.957, a product of 0.742. A 50 ns transient of the whole circuit at 20 MHz IF gives
0.788, so the model now takes that product from it and brings it back to 2.401 GHz and 1 MHz with
the frozen AC of the input network, the gm drains and the IF load. The gain then agrees within
0.02 dB at every corner (runs/model_tt.txt, runs/model_slow_cold.txt, runs/model_fast_hot.txt).
The noise estimate still divides by the frozen-phase gain, because its source noise passes the
same frozen phases.

## Model phase run out of memory

The first model run at tt and 1.98 V stopped in its frozen-LO phase deck, with ngspice warning
that it was approaching its 4 GB data limit. Each op, AC and noise analysis kept its plot, and 32
phases with their sweeps over the extracted core held several GB in each of the runs going side
by side. The decks now destroy each phase's plots once its values are printed, and a model run
stays near 0.2 GB.

## CI time with the model

With the model, logic and flow benches in, the first clean-clone CI run took 35 min 14 s on 8
cores (155 CPU minutes), over the 30 minutes aimed at. The LO sweep set the length. signoff starts
the benches of the locked rows first, so the sweep, which only the project's rows read, started
10 minutes in and then ran 15 minutes beside the other runs. The model bench planted with its
fault adds 7 minutes after the rows, most of it the 1 us conversion run of the whole mixer.

The sweep now reads gain at 20 MHz IF in 50 ns windows, one IF period, in 60 ns steps, with the
mixer deck's solver settings (10 ps steps, reltol 1e-4, KLU). That is 0.84 us in place of 1.68 us
at 5 ps steps, and it took 217 s at tt beside other runs in place of 760 s. The knee moved by
0.5 mV at most, and the gap to the plateau by 0.02 dB at most (runs/lo_sweep_*.txt).
The next clean-clone CI run took 23 min 56 s on 8 cores (138 CPU minutes), with 16 minutes for
the rows of signoff/wignull.toml and 5 for its four faults.

## Gate resistance of the drawn gm pair and quad

The kit's MOS models have no gate resistance and the core's extraction is capacitance only, so no
bench saw the poly of the drawn gates. The first drawn core fed each gm finger, a 0.18 by 18 um
poly strip, from one end, and each switch's 10 um fingers likewise. By Rsh W / (3 nf^2 L) at
48.2 ohm/sq that is 160.7 ohm of poly per gm device and 44.6 ohm per switch, and the licons
add 8.4 and 5.5 ohm (layout/gilbert_core.py prints both cases). With the poly part alone placed
as series resistors at the core's gates (160.7 ohm per RF gate node, 22.3 ohm per LO gate node,
two switches in parallel), the whole mixer at tt gave 8.53 dB of gain against 10.56 dB without
them, and the model's noise figure came out at 20.79 dB, over the 18 dB row, with the gate
resistors 22.8% of the output noise (runs/gate_resistance_present_mixer_tt.txt,
runs/gate_resistance_present_model_tt.txt, core extracted).

The gm pair and the quad were redrawn with every finger fed from poly bars at both ends, Rsh W /
(12 nf^2 L), and three rows of licons on each bar. The gm pair has 32 fingers of 5.625 um and the
switches 20 fingers of 6 um, the fewest in whole common-centroid units that keep each device
near 5 ohm: 4.71 ohm per gm device and 4.95 ohm per switch with the licons. Each extra finger is
one more extracted device in every whole-circuit deck, and the core now extracts as 156 devices
in place of 80. The estimate stays in circuits/wignull.spice as gate_ohm_rf and gate_ohm_lo,
between the feeds and the core, so the schematic and the extraction both carry it, and a test
holds those values to the layout script's. At tt the whole mixer then gave 10.36 dB and the
model 17.51 dB (runs since recorded again). With the bias and routing changes of the noise figure
note below, the records give 11.07 dB and 16.78 dB (runs/gate_resistance_drawn_mixer_tt.txt,
runs/gate_resistance_drawn_model_tt.txt).

## Model gain from block runs

The earlier model took the quad's switching efficiency from a 50 ns transient of the whole mixer,
so its gain was the whole mixer's own transient gain times AC ratios, and the model_gain row
compared the mixer with itself. The gain now comes from three block runs at the corner:

- the gm pair with the input network and the gate resistors, its drains held at their DC level
  by voltage sources: the port-to-gate gain H and the short-circuit transconductance at 2.401
  GHz, and the pair's output admittance at 1 MHz and at the LO, common mode and differential;
- the quad with its loads, the IF network, the bias and the real LO feed, its sources fed by
  ideal DC currents at the gm pair's level and an ideal RF current at 2.42 GHz, with the pair's
  output admittance beside them: the IF volts per amp of RF current at 20 MHz IF from a 60 ns
  transient;
- the same quad with the LO frozen: the IF load at 1 and 20 MHz.

The extraction is one subcircuit, so the model splits it by the gate nets of its devices. The
quad keeps the loads, dummies and every wiring capacitor; the gm pair keeps its devices and the
capacitors among its gates, tail and rails. The model's gain is H gm (2/pi) eta |Z_IF(1 MHz)|.
The one whole-mixer run left in the model bench is the comparison that gain_error_db prints, 500
ns at 1 MHz IF, half a period, which reads the same gain as a whole period within 0.01 dB on a
mixer record (8.452 against 8.443 dB). Every transient record that a parameter is read from must
have a block deck beside it, and a test feeds it a whole-mixer record, which must be refused.

The first cut gave each gm drain the pair's admittance to ground as seen from one drain, which
also puts the differential output conductance on the common mode, where the tail holds the
current. Each drain now sees the common-mode admittance to ground, and a bridge between the drains
carries the rest of the differential one. On the schematic the bridge's capacitance at the LO came
out negative (the differential drain capacitance is below the common-mode one), so the network
allows a negative bridge capacitance as long as each drain's differential capacitance stays
positive. A check deck that put the split core back together with SW1's gate brought out moved the
IF by -0.752 V per volt on that gate with the LO running, against -0.748 from the quad block
(working folder, not kept). At tt, slow_cold and fast_hot the model's gain lies 0.093, 0.100 and
0.066 dB from the whole mixer (runs/model_*.txt).

## Switches' flicker with the LO running

Frozen LO phases miss the charge that the moving LO puts on and takes off the gm drain
capacitance, which carries a switch's gate noise to the IF. The quad block therefore runs a 50 ns
transient with a DC step of 2 mV, then -2 mV, on the gate of SW1 alone (the split core brings
that gate out), and reads the IF level over whole LO cycles at each step. The same step at each of
the 32 frozen phases gives the frozen transfer, averaged over the cycle. The switches' flicker in
the frozen estimate is scaled by the square of the ratio. A switch's threshold error is the same
DC step, so the quad's share of the offset before trim takes the transfer with the LO running.

At tt on the redrawn core the step moves the IF by 0.690 V per volt with the LO running against
0.477 frozen, a ratio of 1.45. It was 1.32 on the schematic, so the wiring capacitance of the drawn
gm drains raises it. Adding 50 fF to each gm drain in a model run raised the noise figure by 0.33
dB, and taking 50 fF away lowered it by 0.32 dB (working folder, not kept).

The RF path's noise is scaled to the switching gain as well: the frozen phases give the signal a
gain 0.34 dB under the block-run gain at tt, so the white noise of the RF side and of everything
at the gm drains, and the signal, are raised by that ratio, while the loads and the later stages
are not.

## Noise figure over 17 dB on the redrawn core

With the gate resistance counted and the switches' flicker at its transfer with the LO running,
the redrawn core gave 17.51 dB at tt, inside the 18 dB row but over the 17 dB we hold ourselves to.
The switches' flicker made 42% of the output noise and the gm pair's white noise 36%. Model runs
at tt in a working folder (not kept) tried these levers, each against the one before it:

| change | noise figure at tt | gain, model | kept |
|---|---|---|---|
| quad at 120/0.4 or 120/0.5 (schematic core, against 16.54 dB) | 16.77 and 17.16 dB | 0.5 and 1.3 dB lower | no, the larger gates load the LO and lower the gain |
| quad at 160/0.3 (schematic core) | 16.47 dB | 0.03 dB lower | no, within the step of the estimate |
| gm pair at 160/0.16 (schematic core) | 16.42 dB | 0.09 dB lower | no, IIP3 0.33 dB lower |
| bleed sources at 70/1 in place of 140/2, the same W/L | 17.42 dB | 10.50 dB | yes |
| tail at 3.3 mA, 1.15 mA bled into each gm drain | 17.11 dB | 10.98 dB | yes |
| gm drain wiring 49 fF in place of 100 fF (routing redrawn) | 16.78 dB | 11.11 dB | yes |

The more the gm pair conducts, the less its own noise counts, while the quad keeps 0.5 mA a side,
so its flicker stays where it was. A higher gm drain voltage, which would raise the gm pair's
output resistance, was not tried: a step of half or twice the pair's differential output
conductance in the quad block moved the switch's transfer by under 0.3%, and the LO common-mode
replica, which sets the gm drains, keeps only 75 mV over Vdsat in its pfet at slow_cold. The
last line is runs/gate_resistance_drawn_model_tt.txt.

The gm drains are now plain li strips tied by small via stacks to met3 straps over their own
strips only, so no gm drain metal runs over a TAIL or IF strip, and the IF drains likewise. The li
left in series is not in any deck, since the extraction is capacitance only: about 3.8 ohm per gm
device at its drain and up to 9.2 ohm per switch at its drain, estimated by the layout script. The
wires' current density was not checked against an electromigration rule, which the project has
not set.

On the redrawn core the LO rejection without mismatch fell from 74.7 to 67.1 dB at tt (64.6 dB
at fast_hot), and from schematic to extraction the gain now drops 0.39 to 0.54 dB and IIP3 rises
0.33 to 0.38 dB (runs/extracted_vs_schematic.txt). No run split the rejection's loss between
the gate bars and the routing. Mismatch leaves far less, 19.9 dB at worst over ten samples, so the
stretch row is not set by it.

## Trim DAC slow to settle after a large code step

The trim range deck used to step the code from zero to +63 and then to -63 in one run, 100 ns
each. Read over the last 25 ns of each code instead of the last 50 ns, the +63 shift rose from
54.0 to 54.4 mV, and each code run from its own operating point gives 55.4 mV, so the DAC was
still about 2% short 50 to 100 ns after leaving code zero (runs/trim_range_stepped_tt.txt). The
step from +63 to -63 settled within 0.04 mV. By hand, the cells' gates (about 13 pF for 1168 um
of L=2 pfet with the reference) hang on the reference diode's 1/gm of 2 to 4 kohm, a time
constant of 25 to 50 ns, and a cell that leaves the dump for an IF pin swings its drain by about
1.6 V, which its gate-drain overlap couples onto that node. The trim_range bench now runs each
code from its own operating point, so it reads the settled range.

In a calibration each decision comes 25 ns after the code moves, so the later bits are decided
on a DAC that has not settled from the earlier ones. The searches still end within about one LSB
of the offset they null: 0.10 mV left at tt in the mixer bench and 4.3 mV at most over the ten
seeded samples, where the comparator's own offset dominates. Neither run nor the model's yield,
which takes ideal steps, shows how much of the margin this uses. A dump node held near the IF
level, or cells of shorter L with less gate capacitance, are the levers, and neither has been
tried.

## CI time on a slower machine

A clean-clone CI run on another 8-core machine here took 49 min 49 s and ended SIGNOFF FAIL: with
eight benches side by side each ran at about half speed, trim_range passed its 5-minute time-out
at every corner and the mixer its 15-minute one at slow_cold, so the planted trim_sign_swapped
fault could not be judged. Every time-out is now at least four times its bench's run alone on
the redrawn core (runs/bench_times/), and the transient that CI simulates with the LO running fell
from 25.31 us (runs/ci_cost_before.txt, a clean clone of 403eac2) to 16.69 us
(runs/ci_cost_after.txt), and the start-up ramp from 120 to 60 us. The README's CI cost section
lists each cut and the record that shows its figure unchanged.

Two clean-clone CI runs of this work were made with an empty HOME on 8 cores. The first, of
c02c3f1 with the LO at 250 mV, took 16 min 24 s and 87 CPU minutes and passed both
configurations; the LO sweeps recorded after it showed the fast_hot knee above 250 mV, so the LO
moved to 285 mV (LO amplitude note above). The second, of 0e83422, took 17 min 49 s and 93 CPU
minutes and passed both configurations, and its figures are those in the README
(runs/ci_wignull_values.csv, runs/ci_gilbert_core_values.csv, runs/ci_faults.txt).

## LO rejection met with a second IF pole

The ten seeded feedthrough samples at tt left 19.86 dB at worst against the 50 dB stretch row.
The LO at the IF is the gm pair's offset current chopped by the quad, so we filter it instead of
balancing it. A second-order low-pass (circuits/if_filter.spice) now sits between the core's load
nodes and the IF pins:

- 2.5 pF across the load nodes, two 1.27 pF cap_mim_m3_1 units with their plates swapped
- 400 ohm of res_high_po (2.85 by 2.25 um) in series to each pin, flanked by two dummies
- 1 pF across the pins, two 0.5 pF units, beside the 1 pF pin loads of the datasheet

The core's outputs and the trim DAC sit on the load nodes (LOADP, LOADN), and the sense amplifier
reads the pins. At DC the filter carries no current, so the gain at 1 MHz, the trim range and the
IF level are as before. For a given rejection at 2.4 GHz the product of the series resistance and
the two capacitances is what counts, while the loss at 20 to 40 MHz grows with the load times the
total capacitance plus the series resistance times the second capacitance. The first capacitor
costs no noise, so it is the larger one. Halving the series resistors would take about 1.7 pF more
MIM for the same rejection, by a hand model of the loads, the node capacitance and the filter
(not kept). We aimed at about 37 dB so that the worst sample lands above 55 dB.

| figure at tt, high mode | without the filter | with the filter | run, core |
|---|---|---|---|
| lo_rejection, worst of 10 samples | 19.86 dB | 59.41 dB | runs/ci_wignull_values.csv of 0e83422 and of d0a55e0, extracted |
| lo_rejection, best of 10 samples | 47.54 dB | 78.11 dB | the same |
| LO rejection without mismatch | 74.10 dB | 112.38 dB | runs/if_filter_compare_tt.txt, extracted |
| two-tone gain at 20 MHz | 11.08 dB | 9.83 dB | the same |
| two-tone gain at 30 MHz | 10.91 dB | 8.53 dB | the same |
| two-tone gain at 40 MHz | 10.71 dB | 7.19 dB | the same, tones moved to 30 and 40 MHz |
| IIP3, two-tone | -4.38 dBm | -4.83 dBm | the same |
| model noise figure, SSB | 16.51 dB | 16.74 dB | the same, model, extracted |
| frozen-LO noise estimate | 15.53 dB | 15.81 dB | the same, schematic |

The worst sample's 19.86 dB comes from the CI run before the filter and the low mode's second load
pair; without mismatch the filter adds 38.3 dB on the present core. The 40 MHz gain comes from the
two-tone bench with tone_mhz at 30, which puts the tones at 30 and 40 MHz. The series resistors
make 5.3% of the model's output noise at tt. The 0.45 dB of IIP3 comes from the IM3 product at
10 MHz, which the filter passes better than the tone at 20 MHz. The model's IIP3 is taken at the gm
gates and sees no filter, so it reads 0.47 dB above the two-tone bench at tt (runs/model_tt.txt,
runs/ci_wignull_values.csv). The low mode's comparison is in runs/if_filter_compare_low_tt.txt.

The MIM units hold about 1.74e3 um2 of capacitor, and with the resistors the block needs about
2.2e3 um2 by hand, more than the core. The filter is not drawn.

### Benches and model with the filter

- The imposed imbalance of the mixer and calibration benches passes the filter's resistor as well
  as the load. The mixer's resistor on IFP went from 21 to 42 kohm (-29.55 mV before trim at tt,
  runs/window_mixer_tt.txt) and the calibration deck sizes its current at 780 ohm (30.70 mV at tt for
  imposed_mv = 30, runs/calibration_ifn_tt.txt).
- The model's IF load is a current into the load nodes read at the pins, so the filter's transfer
  is part of both the load and the quad's transimpedance and cancels from eta.
- The filter settles a step with a time constant of about 5 ns. With the old windows the quad's
  step run read 1.09 for the switches' flicker transfer instead of 1.41, and the model's noise
  figure came out 0.5 dB low (working run, not kept). The switching window now starts at 30 ns and
  the flicker step's second window opens 30 ns after the step. Without the filter the longer
  windows move the model's noise figure from 16.47 to 16.51 dB (runs/if_filter_compare_tt.txt).

### Calibration and the kick after it

The filter's time constant of about 5 ns is well inside the 25 ns between a code step and the
next decision. Calibration still ends 385.2 ns after CAL_EN at every
corner, with 0.45, 0.15 and 0.67 mV left at tt, slow_cold and fast_hot in the high mode
(runs/ci_wignull_values.csv, extracted core). Over the ten seeded samples the residual reaches
2.51 mV, against 2.98 mV before (runs/calibration_samples_tt.txt).

The if_kick row reads the IF over the CLK period from 15 ns after CAL_DONE, where the settling of
the last code step still shows, and the filter's tail adds to the DAC's own. In CI it read 0.057,
0.066 and 0.009 mV at tt, slow_cold and fast_hot in the high mode (runs/ci_wignull_values.csv),
against 0.059, 0.005 and 0.071 mV before the filter. The low mode reads more, as the note on its
IF settling below describes.

### Lower-current mode

The block bench (benches/blocks/if_filter.sp) drives the filter from 380 and 680 ohm loads with
215 fF a side at the load nodes, read from the whole circuit at tt with the filter off and the LO
frozen (working deck, not kept). Behind 680 ohm the two-tone gain loses about twice as much. The rejection that the filter adds is nearly the
same, and the IF over the LO rises with the load, since the LO at the IF is set by the capacitance.
The low mode's switched branch will add its own capacitance, which the bench leaves out.

| at tt, against the loads alone | 380 ohm | 680 ohm |
|---|---|---|
| two-tone gain change at 20, 30, 40 MHz | -1.20, -2.29, -3.40 dB | -2.44, -4.14, -5.60 dB |
| rejection added at 2.4 GHz | 37.4 dB | 37.1 dB |
| IF at 10 MHz over the LO, same current | 54.6 dB | 59.2 dB |

At slow_cold the high capacitors add rejection and loss (39.9 dB, -1.50 dB at 20 MHz behind 380
ohm), and at fast_hot the low ones take them away (34.7 dB, -0.94 dB), with the node capacitance
of tt at every corner (runs/block_if_filter_*.txt).

With the low mode built, the comparison in the whole circuit at tt (runs/if_filter_compare_low_tt.txt,
core extracted) gives the filter's cost behind the low mode's load: two-tone gain 8.41, 6.36 and
4.51 dB at 20, 30 and 40 MHz against 10.91, 10.56 and 10.15 dB without it, IIP3 -4.64 against
-4.16 dBm, LO rejection without mismatch 108.20 against 75.32 dB, and 0.08 dB of model noise
figure (19.22 against 19.14 dB).

## Low-current mode

The low-current mode keeps the gm pair's devices and runs them at 0.75 mA each instead of 1.65 mA.
The tail is split into two cascoded rows of 30 and 36 units, and MODE_LOW turns the second off by
taking its cascode gate to ground. The bleed into each gm drain is split the same way, 7 and 16
diode units, and the second group's gate goes to VDD. The quad keeps 0.4 mA a side against 0.5 mA
in the high mode. The core's load is two drawn res_high_po pairs: the first, about 700 ohm, alone
in the low mode, and the second, about 900 ohm, beside it in the high mode through the pfet
switches of the load_switch block, for about 400 ohm. At 0.75 mA the gm pair has 0.57 of its
high-mode gm, so the larger load keeps the gain.

We chose the currents from static variants of the circuit at tt, on the schematic, before the
switches were drawn in (working decks, not kept). With the tail at 30 units and the load scaled
for the gain, the quad current set the balance between linearity and noise:

| quad current a side | two-tone IIP3 | frozen-LO noise figure |
|---|---|---|
| 0.5 mA (high mode, for reference) | -4.75 dBm | 15.53 dB |
| 0.3 mA | -5.51 dBm | 17.34 dB |
| 0.4 mA | -4.64 dBm | 17.47 dB |
| 0.5 mA | -4.23 dBm | 17.67 dB |

The switches' flicker reaches the IF in proportion to their current times the load, so keeping
the quad at 0.5 mA behind the larger load costs noise, while IIP3 follows the quad current over the
gm current. We took 0.4 mA. Splitting the gm pair into two halves on their own tails would have
kept the pair's overdrive, but it halves gm where the shared devices keep 0.57 of it. Scaling the
high mode's noise shares by hand put the split pair about 0.5 dB worse in noise figure.

Because the quad keeps most of its current, the load drop grows from 0.19 to 0.28 V at tt
(runs/op_low_tt.txt), so the trim DAC gains headroom and its range grows with the load, 87.6 to
111.0 mV against 46.4 to 63.2 mV in the high mode. Its step grows too, 1.66 mV against 0.94 mV,
which the 12 mV residual row leaves room for (runs/ci_wignull_values.csv, trim_range_low).

The load switch in series with the second pair is 27 ohm at tt, 34 at slow_cold and 23 at
fast_hot, which moves the high-mode load by under 0.5%. The high mode's figures stayed where they
were: at tt the mixer bench read 11.307 dB and 0.056 mV after the change against 11.313 dB and
0.052 mV before it, and the supply 3.622 mA.

## Model read the IF load at the switched loads' ports

With the switched loads, the core gained two ports after IFP and IFN, LSWP and LSWN. The model
took the core's IF nets as the last two nodes of its instance line, so it fed its IF load current
into LSWP and LSWN, which the load switch holds near VDD in the high mode. It printed an IF load of
11.9 ohm, and since the quad's transimpedance was read the same way the gain chain still agreed
with the transistors within 0.106 dB, but the load mismatch term of the offset fell to 0.02 mV
(working run, not kept). The model now finds the IF nets by the core's IFP and IFN ports, and a
test holds it to a core whose line ends in other ports.

The same change showed that the model's load mismatch counted one resistor. With two pairs in
parallel each kind now has its own copies at its own drop, and their errors add by current.
The model's offset sigma before trim at tt is now 1.07 mV (runs/model_tt.txt).

## Calibration restarted after reset in the low mode

cal_sar first took MODE_LOW through a two-stage synchroniser cleared by reset. With MODE_LOW high
at reset, the synchronised mode reached the stored one only on the third falling edge, so a
calibration started by CAL_EN on the first edge after reset restarted there, and CAL_DONE came at
about 535 ns in the calibration deck, past its window. MODE_LOW is now sampled on the falling edge
as CAL_EN is, since the host already drives CAL_EN from the CLK domain, and a calibration started
on any edge after reset does not restart (runs/logic.txt).

## IF settling after the last code step

The if_kick row reads the IF over the CLK period from 15 ns after CAL_DONE. Where the search's last
decision clears the LSB, the trim DAC steps on the falling edge that raises CAL_DONE, and it is
still settling over that window: a settling tail, not a clock kick. The last step is one LSB,
1.7 mV in the low mode, and the trim DAC's gates settle with a time constant of tens of
nanoseconds (Trim DAC slow to settle after a large code step), so the tail also carries what is
left of the steps before it. With the mixer bench's imbalance the low mode reads 0.170, 0.255 and
0.041 mV at tt, slow_cold and fast_hot (runs/low_mixer_*.txt). The high mode reads at most
0.058 mV with that imbalance, 0.058 mV at slow_cold where the LO-cycle average of the IF steps by
about one LSB at CAL_DONE (read from the CI run's record in build/, not kept). With 38 uA drawn
from IFP in place of the 42 kohm, which ends the search on another path, it reads 0.110 mV at
slow_cold and 0.125 mV at ss, 1.98 V, -20 C, res and cap high (runs/if_kick_38ua_from_ifp_*.txt,
make if-kick-paths), over the 0.1 mV. Faster DAC settling is the lever, and comes with the trim
DAC's own redesign (signoff/pending, if_kick_search_path).

## CI time with the low-current mode

The low mode's rows doubled the mixer, model and calibration samples in CI. Before the shorter
decks went in, the transient with the LO running would have come to about 28.4 us by hand against
the 25.31 us of the baseline; with them the CI runs simulated 24.95 us (runs/ci_cost_after.txt).
Two clean-clone runs with an empty HOME on 8 cores took 28 min 58 s and 138 CPU minutes (d0a55e0)
and 29 min 29 s and 134 CPU minutes (dbbc8ca), both SIGNOFF PASS on both configurations with the
same figures. The 30-minute aim holds with about half a minute to spare, so the next block that
adds runs to CI must take its time from elsewhere.

With the loads drawn 4.5% lower and the two-tone decks 30 ns longer, a clean-clone run of 87d4e58
took 22 min 27 s and 117 CPU minutes, SIGNOFF PASS on both configurations, with 25.22 us of
transient with the LO running (runs/ci_cost_after.txt); a second one, of be2a782, took 23 min
31 s and 125 CPU minutes with the same figures. The work grew by 0.27 us of two-tone transient, so
the shorter times are the machine's speed on those runs, not room gained.

## Conversion gain over 14 dB at fast and cold against high resistors

Gain is gm times the load, and the two are largest together with fast transistors at -20 C (the
most mobility) against res_high_po at its high corner. The crossings had taken fast transistors
against high passives only at 85 C, and their highest gain, 13.38 dB, was at ss, 1.98 V, -20 C.
The benches' reference source also returned its 1 Mohm to VSS and so put about 49.3 uA into the
pin, not the 50 uA of the datasheet's operating conditions. With 50 uA into the pin, at ff,
1.98 V, -20 C, res and cap high, the model bench's whole-mixer run at trim code zero with no
imposed offset converted at 14.065 dB in the high mode and 14.05 dB in the low mode, over the
14 dB maximum; the mixer bench, whose 42 kohm imbalance loads one side, read 13.93 and 13.95 dB
(runs/crossing_ff_cold_high_passives_before.txt, extracted core).

Fix: the reference source gives 50 uA into the pin within 0.05 uA (benches/include/sources.spice),
the crossing is kept with its gain rows in signoff/crossings/crossings.toml, and both load pairs
are drawn 4.5% lower, 5.73 by 10.59 um (about 670 ohm) and 5.73 by 13.93 um (about 860 ohm), so
every gain in either mode falls by about 0.4 dB. The crossing now reads 13.675 and 13.665 dB at
code zero and 13.54 and 13.56 dB on the mixer bench (runs/crossing_model_*.txt,
runs/crossing_ff_cold_high_passives.txt, runs/crossing_low_ff_cold_high_passives.txt). The lower
loads shrink the trim range with them: 42.4 mV at the thinnest crossing against 44.4 mV before
and the 40 mV row. The core shrank to 2407 um2. At that crossing the low mode's IF after CAL_DONE
reads 0.236 mV against 0.106 mV before, because the search's last decision there now clears the
LSB (the IF's LO-cycle average moves 1.15 mV over the 20 ns around CAL_DONE, against 0.61 mV
before, read from the two runs' records in build/, not kept); at every crossing and corner listed
before, that figure fell.
