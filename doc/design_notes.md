# Design notes

Each entry is a failure met while building Wignull, with its cause and the fix that went in.
Figures come from schematic runs at the corner named.

## Tail mirror bottom devices in triode

The first tail mirror used a 5/0.5 unit at 50 uA. Its Vgs was 0.84 V and its Vdsat near 0.3 V,
while the low-voltage cascode left the bottom devices only about 0.2 V, so the bottom row sat in
triode and the tail current followed the tail node. We widened the unit four times to 20/0.5.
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

## Comparator offset against the residual budget

The first sense amplifier had an 8/1 input pair, a 2/0.3 nfet latch pair and a 4/0.15 tail. A
strong tail lets the latch pair decide at high overdrive, so its own mismatch reaches the input
almost undivided, and the ten seeded calibration samples spent about half of the 12 mV residual
limit on the comparator (that run was not kept). The input pair is now 16/1, the nfet latch pair
8/0.5 and the tail a weak 1/0.5, so the pair integrates at low overdrive before the latch fires.
The block bench still decides every step of its sequence, down to 1 mV, at all three corners,
with the slowest decision 3.3 ns after the clock at slow_cold (runs/block_sense_amp_slow_cold.txt). The worst residual of the ten
samples at tt is now 3.14 mV (runs/calibration_samples_tt.txt, schematic).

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

## Noise figure estimate

ngspice has no periodic noise analysis, so the SSB noise figure at 1 MHz IF is an estimate from
.noise with the LO frozen (benches/noise_estimate.py, `make noise`). The gate voltages of the quad
are held at 32 equally spaced phases of the LO cycle by sources across the LO feeds, each behind
10 H, so they set the DC gate voltages and leave the 1 MHz and RF impedances of the gates alone.
The sources are equal and opposite, so the LO common-mode replica carries no extra current. The
gate amplitude is the pin amplitude (lo_amp) times the gate-over-pin ratio of a 2.4 GHz AC run.
At each phase we run .op, an AC run at 1 MHz for the gate-to-IF gain, an AC run at 2.401 GHz for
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
  is frozen;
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
choice, 0.75, 0.57 and 0.87 dB below the plateau (runs/lo_sweep_tt.txt,
runs/lo_sweep_slow_cold.txt, runs/lo_sweep_fast_hot.txt). The LO source is set 3.6% above the pin
amplitude, since the larger switch gates pull the pins further down.

The core before the change gave 9.66 dB gain, and 72.9 mV trim range, at tt (working-folder runs,
not kept). The present figures, from the schematic:

| figure | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| SSB NF, estimate | 15.8 dB | | | runs/noise_tt.txt |
| conversion gain | 10.87 dB | 12.72 dB | 8.29 dB | runs/mixer_CORNER.txt |
| IIP3 | -4.71 dBm | -5.61 dBm | | runs/iip3_CORNER.txt |
| supply current | 3.31 mA | | | runs/supply_tt.txt |
| trim range | 54.1 mV | | 44.3 mV | runs/trim_range_CORNER.txt |

The IIP3 keeps 2.4 dB over its row at slow_cold. The larger gain puts more swing on the IF, and
that costs linearity.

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
(`make crossings`, corners in signoff/crossings/crossings.toml), with the whole mixer for the core
and the input bias, both block benches and the operating-point table. Every row holds at every
crossing. The figures below are from the schematic, one file a crossing in runs/crossing_NAME.txt.

| crossing | conditions | gain (dB) | IIP3 (dBm) | trim range (mV) | supply (mA) | tail ratio | offset after (mV) | calibration (ns) | wrong decisions | op flags | tail cascode Vds-Vdsat (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high_supply | ss, 1.98 V, -20 C, res high, cap high | 12.819 | -5.86 | 62.09 | 3.3357 | 1 | 0.572 | 385.2 | 0 | 0 | 205 |
| ss_cold_nominal_passives | ss, 1.62 V, -20 C, res nom, cap nom | 11.395 | -4.87 | 52.158 | 3.3166 | 1 | 0.317 | 385.2 | 0 | 0 | 144 |
| ff_hot_low_supply | ff, 1.62 V, 85 C, res low, cap low | 8.268 | -3.44 | 44.213 | 3.2678 | 1 | 0.025 | 385.2 | 0 | 0 | 53 |
| ss_cold_low_passives | ss, 1.62 V, -20 C, res low, cap low | 9.713 | -4.1 | 42.285 | 3.3101 | 1 | 0.434 | 385.2 | 0 | 0 | 92 |
| ff_hot_high_passives | ff, 1.98 V, 85 C, res high, cap high | 11.426 | -5.11 | 65.394 | 3.3161 | 1 | 0.765 | 385.2 | 0 | 0 | 172 |
| tt_cold | tt, 1.8 V, -20 C, res nom, cap nom | 11.697 | -5.34 | 53.255 | 3.3039 | 1 | 0.631 | 385.2 | 0 | 0 | 156 |
| tt_hot | tt, 1.8 V, 85 C, res nom, cap nom | 9.918 | -4.08 | 55.351 | 3.3238 | 1 | 0.189 | 385.2 | 0 | 0 | 91 |

The trim range is thinnest with slow transistors and low resistors (42.3 mV against the 40 mV
row), since the loads are lowest there and the DAC current does not follow them.
