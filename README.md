# Wignull

Wignull is a 2.4 GHz double-balanced Gilbert down-conversion mixer in SKY130 for the low-IF
Bluetooth receiver of a body-worn patch. An nfet transconductor pair on a cascoded-mirror tail
feeds an nfet switching quad with res_high_po loads. At start-up a StrongARM comparator reads the
sign of the filtered IF offset, and a successive-approximation search sets a sign-plus-6-bit pfet
current DAC into the load nodes until the offset is nulled.

The switch gates are biased near threshold from a replica stack, and the LO runs at the knee of
the gain plateau rather than at peak gain. The LO sweep fixes that amplitude at 285 mV peak per
side at the LO pins, and every bench uses it.

A logic pin, MODE_LOW, selects a low-current mode for strong signals. It turns off part of the
tail and of the bleed into the gm drains and takes half of the load away, so the gain, the IF
level and the calibration stay as in the high mode at half the supply current. A second-order
low-pass between the load nodes and the IF pins takes the LO that reaches the IF down by about
37 dB.

| | high mode (MODE_LOW low) | low-current mode (MODE_LOW high) |
|---|---|---|
| tail, gm pair | 3.3 mA, 1.65 mA a device | 1.5 mA, 0.75 mA a device |
| bleed into each gm drain | 1.15 mA | 0.35 mA |
| quad, each side | 0.5 mA | 0.4 mA |
| load, each side | about 380 ohm, both drawn pairs | about 670 ohm, the first pair alone |
| supply current at tt | 3.67 mA | 1.88 mA |

## Block diagram

```
 RFP/RFN ──> input_bias (100 ohm termination, MIM couplers, RF CM replica) ──> gm pair gates
 LOP/LON ──> input_bias (MIM couplers, LO CM replica) ─────────────────────> quad gates
 IREF ─────> tail_mirror ──> tail and bleed per gm drain in two groups, replica legs, 25 uA DAC reference
             gilbert_core (gm pair, quad, two load pairs) ──> LOADP/LOADN ──> if_filter ──> IFP/IFN
 LSWP/LSWN <── load_switch (pfets from VDD to the second load pair)
 MODE_LOW ─> tail_mirror (second tail row and bleed group), load_switch, cal_sar
 IFP/IFN ──> sense_amp (RC filter, StrongARM, SR latch) ──> CMP ──> cal_sar ──> TRIM[6:0]
 TRIM[6:0] ──> trim_dac (sign-steered binary pfet cells) ──> LOADP/LOADN
 CLK ──────> sense_amp clock buffer and cal_sar
 cal_sar ──> CMP_EN ──> sense_amp clock gate
```

| block | file | contents |
|---|---|---|
| Gilbert core | circuits/gilbert_core.spice, layout/gilbert_core.py | gm pair 180/0.18 in 32 fingers, quad 120/0.3 in 20 fingers, two pairs of res_high_po loads (about 670 ohm from VDD, and about 860 ohm from the load switch); drawn common-centroid with dummies and a guard ring, every gate finger fed from both ends |
| tail mirror | circuits/tail_mirror.spice | 50 uA reference, cascoded nfet mirror to a tail in two rows of 30 and 36 units, bleed sources in two groups of 7 and 16 units, the second row and group switched off by MODE_LOW, bias legs |
| load switch | circuits/load_switch.spice | two 120/0.15 pfets from VDD to the second load pair, on in the high mode, with their gate buffer |
| IF filter | circuits/if_filter.spice | 2.5 pF MIM across the load nodes, 400 ohm res_high_po to each pin with dummies, 1 pF MIM across the pins |
| input bias | circuits/input_bias.spice | 100 ohm res_generic_po termination, cap_mim_m3_1 couplers, res_high_po gate feeds, RF and LO common-mode replicas |
| trim DAC | circuits/trim_dac.spice | sign plus 6 binary pfet cells of 2.5 uA units (155 uA full scale), bit drivers |
| sense amplifier | circuits/sense_amp.spice | 1.5 kohm and 1 pF filter per side, StrongARM, NAND SR latch, clock buffer gated by CMP_EN |
| top level | circuits/wignull.spice | the blocks wired to the pins, and the drawn gates' resistance as an estimate |
| calibration logic | rtl/cal_sar.sv | SAR search, sign first, then six magnitude bits |

The kit's MOS models have no gate resistance and the core's extraction is capacitance only, so
circuits/wignull.spice places the drawn gates' poly and contact resistance as series resistors
between the input network and the core: 4.71 ohm at each RF gate node (one gm device) and 2.48
ohm at each LO gate node (two switches). These are the estimates that layout/gilbert_core.py
prints, Rsh W / (12 nf^2 L) for fingers fed from both ends plus the licons, and a test holds the
two files together. Every whole-circuit deck and the model carry them. The li strips left in
series with the drains (about 4 ohm per gm device and up to 9 ohm per switch) are not counted.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFP, RFN | input | 100 ohm differential, 0 V DC |
| LOP, LON | input | 2.4 GHz, AC coupled and unterminated, 285 mV peak per side at the pins from 50 ohm per side |
| IREF | input | 50 uA sunk by the IP |
| CLK | input | 20 MHz calibration clock |
| RST_N | input, logic | asynchronous reset, clears the code to zero and CAL_DONE low |
| CAL_EN | input, logic | a rising level, sampled on the falling CLK edge, starts one calibration |
| MODE_LOW | input, logic | high for the low-current gain mode, sampled on the falling CLK edge as CAL_EN is. A change once a calibration has started restarts it |
| CAL_DONE | output, logic | high when the code is final |
| IFP, IFN | output | DC-coupled IF, 1 pF load per side |
| CMP, CMP_EN, TRIM[6:0] | internal | comparator decision to cal_sar, the comparator clock enable from cal_sar, and the trim code (TRIM[6] sign) to trim_dac |

The comparator fires on the rising CLK edge, and cal_sar moves the code on the falling edge. One
start cycle and seven decisions take eight clocks. The code is held after CAL_DONE whatever
CAL_EN does, until RST_N falls or MODE_LOW changes. CMP_EN is set when the search starts and
cleared with CAL_DONE, so the comparator stays in precharge once the code is final, whatever CLK
does.

## Results

Every whole-circuit figure below comes from ngspice with the SKY130 models, with the Gilbert core
extracted from its drawn layout (capacitance only, Magic) and the other blocks as schematics with
estimated wire loads, and the drawn gates' resistance in series at the core's gates. Rows labelled
model come from the Python model (wignull/model.py), whose parameters come from block runs with
the core extracted at the same corner and in the same mode. The rows of CI come from its run on a
clean clone of 87d4e58 (runs/ci_wignull_values.csv and runs/ci_gilbert_core_values.csv hold every
run's figure, runs/ci_wignull_table.md the worst of each row). signoff marks them "met on the
schematic" because the run holds schematic blocks; each run's own files list the blocks taken from
their schematics. The noise figure is bound at tt only, and runs/model_fast_hot.txt and
runs/model_low_fast_hot.txt end with exit status 1 because `signoff sim` judges that row at the
corner it is asked for.

### High mode

| row | figure | limit | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|---|---|
| conversion_gain | mixer.gain_db | 6 to 14 dB | 10.99 | 12.80 | 8.52 | ci_wignull_values.csv |
| function_typical, function_corners | mixer.offset_after_mv, from about -29 mV imposed on IFP | at most 12 mV | 0.09 | 0.62 | 0.50 | ci_wignull_values.csv |
| calibration_time | mixer.cal_time_ns | at most 500 ns | 385.2 | 385.2 | 385.2 | ci_wignull_values.csv |
| if_kick (own row) | mixer.if_kick_mv, after CAL_DONE with CLK running, with the bench's imbalance | at most 0.1 mV | 0.009 | 0.058 | 0.025 | ci_wignull_values.csv |
| residual_offset | calibration.offset_after_mv, worst of 10 seeded samples | at most 12 mV | 3.27 | | | ci_wignull_values.csv |
| residual_offset_ifn (own row) | calibration.offset_after_mv, current drawn from IFN (imposed_mv = 30) | at most 12 mV | 0.53 | 0.60 | 0.35 | ci_wignull_values.csv |
| iip3 | iip3.iip3_dbm, 100 ns from 60 ns | at least -8 dBm | -4.74 | -5.61 | -3.69 | ci_wignull_values.csv |
| iip3_mismatch (own row, outside CI) | iip3.iip3_dbm, worst of 10 seeded samples, in signoff/recorded/iip3_samples.toml | at least -8 dBm | -4.91 | | | iip3_samples_tt.txt |
| iip3_extracted (gilbert_core) | iip3.iip3_dbm | at least -8 dBm | -4.74 | -5.61 | -3.69 | ci_gilbert_core_values.csv, gilbert_core_signoff.txt |
| bias_startup | startup.tail_ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | ci_wignull_values.csv |
| supply_current | supply.idd_ma | at most 5 mA at tt | 3.67 | | | ci_wignull_values.csv |
| lo_rejection (stretch) | feedthrough.lo_rejection_db, worst of 10 seeded samples | at least 50 dB | 59.07, met | | | ci_wignull_values.csv |
| trim_range (own row) | trim_range.range_mv | at least 40 mV | 53.6 | 60.9 | 44.3 | ci_wignull_values.csv |
| lo_plateau (own row) | lo_sweep.plateau_gap_db at 285 mV, tt in CI | at most 1 dB | 0.66 | 0.44 | 0.80 | ci_wignull_values.csv, lo_sweep_*.txt |
| lo_knee_inside (own row) | lo_sweep.knee_steps_inside, tt in CI | at least 1 | 4 | 4 | 5 | ci_wignull_values.csv, lo_sweep_*.txt |
| noise_figure | model.nf_ssb_db, .noise estimate, model | at most 18 dB at tt | 16.73 | 15.16 | 18.62 | ci_wignull_values.csv, model_*.txt |
| model_gain | model.gain_error_db, model against the whole mixer in the same command | at most 0.5 dB | 0.109 | 0.102 | 0.090 | ci_wignull_values.csv |
| cal_yield (own row) | model.cal_yield_pct, 10,000 mismatch draws, model | at least 99 % | 100 | 100 | 100 | ci_wignull_values.csv |
| model gain | model.gain_db at 1 MHz IF, model | | 11.05 | 12.83 | 8.72 | model_*.txt |
| model IIP3 | model.iip3_dbm at the gm gates, model | | -4.36 | -4.96 | -3.80 | model_*.txt |
| model offset before trim | model.offset_sigma_mv, sigma, model | | 1.04 | 1.21 | 0.88 | model_*.txt |

### Low-current mode

Each row is the project's own, on the same bench as its high-mode row with MODE_LOW high
(`at = {mode_low = 1}` in signoff/wignull.toml); the supply bench runs both modes in one deck.

| row | figure | limit | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|---|---|
| supply_current_low | supply.idd_low_ma | at most 2 mA at tt | 1.88 | | | ci_wignull_values.csv |
| supply_ratio_low | supply.low_over_high | at most 0.55 at tt | 0.512 | | | ci_wignull_values.csv |
| conversion_gain_low | mixer.gain_db | 6 to 14 dB | 11.06 | 12.97 | 8.48 | ci_wignull_values.csv, low_mixer_*.txt |
| function_low | mixer.offset_after_mv, from about -37 mV imposed on IFP | at most 12 mV | 0.13 | 1.44 | 0.67 | ci_wignull_values.csv |
| calibration_time_low | mixer.cal_time_ns | at most 500 ns | 385.2 | 385.2 | 385.2 | ci_wignull_values.csv |
| iip3_low | iip3.iip3_dbm, 100 ns from 60 ns | at least -8 dBm | -4.91 | -6.26 | -3.29 | ci_wignull_values.csv, low_iip3_*.txt |
| residual_offset_low | calibration.offset_after_mv, worst of 10 seeded samples | at most 12 mV | 2.51 | | | ci_wignull_values.csv, calibration_samples_low_tt.txt |
| bias_startup_low | startup.tail_ratio, mode pin rising with the supply | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | ci_wignull_values.csv |
| trim_range_low | trim_range.range_mv | at least 40 mV | 97.1 | 107.3 | 84.2 | ci_wignull_values.csv |
| noise_figure_low | model.nf_ssb_db, model | at most 20 dB at tt | 19.19 | 17.45 | 21.30 | ci_wignull_values.csv, model_low_*.txt |
| model_gain_low | model.gain_error_db | at most 0.5 dB | 0.011 | 0.041 | 0.009 | ci_wignull_values.csv |
| cal_yield_low | model.cal_yield_pct, model | at least 99 % | 100 | 100 | 100 | ci_wignull_values.csv |
| lo_rejection, low mode (recorded) | feedthrough.lo_rejection_db, worst of 10 seeded samples | | 62.57 | | | feedthrough_samples_low_tt.txt |
| if_kick, low mode (pending) | mixer.if_kick_mv | 0.1 mV in the high mode | 0.170 | 0.255 | 0.041 | low_mixer_*.txt, signoff/pending |

The figure of merit CG + IIP3 - NF(SSB) - 10 log10(P / 1 mW) at tt, with P the supply current at
1.8 V (the LO's own power comes from the bench), is -18.68 dB in the high mode (10.99 + (-4.74) -
16.73 - 8.20) and -18.33 dB in the low mode (11.06 + (-4.91) - 19.19 - 5.29). Conversion gain is
conversion_gain and conversion_gain_low, IIP3 is iip3 and iip3_low, the supply current is
supply_current and supply_current_low, all from ci_wignull_values.csv with the core extracted, and
the noise figure is the model's at tt (runs/model_tt.txt, runs/model_low_tt.txt).

A whole-circuit run at tt calibrates in the high mode, then raises MODE_LOW 35 ns after CAL_DONE
(runs/mode_change_tt.txt, make mode-change). CAL_DONE falls 15.2 ns after the pin, on the falling
edge that samples it, and rises again 365.2 ns after the pin with 0.088 mV left, from the 0.092 mV
that the high mode's calibration had left.

The drawn Gilbert core is 55.87 by 43.08 um, 2407 um2 with the second load pair
(runs/gilbert_core_signoff.txt, which passes DRC in KLayout and Magic, LVS in netgen, extraction,
iip3_extracted at the three corners with its per-corner table, and catches the layout fault).
From schematic to extracted core the whole mixer loses 0.45, 0.38 and 0.53 dB of two-tone gain at
tt, slow_cold and fast_hot, IIP3 rises by 0.39 dB, and the LO rejection without mismatch
falls from 110.2 to 117.9 dB to 106.6 to 112.1 dB (runs/extracted_vs_schematic.txt, two-tone and
feedthrough benches, high mode, no mismatch). The planted faults are caught as runs/ci_faults.txt
lists them.

The IF filter takes the LO at the IF down by 38.2 dB at tt in the high mode and costs
0.25 dB of model noise figure; its two-tone gain at 20, 30 and 40 MHz and its cost in each
mode are in runs/if_filter_compare_tt.txt and runs/if_filter_compare_low_tt.txt and in
doc/design_notes.md (LO rejection met with a second IF pole). Over the ten seeded samples at tt
the LO rejection spreads from 59.07 to 77.80 dB in the high mode and from 62.57 to 81.44 dB in the
low mode (runs/feedthrough_samples_tt.txt, runs/feedthrough_samples_low_tt.txt).

The knee of the LO sweep is at 236.3, 236.1 and 284.5 mV per side at tt, slow_cold and
fast_hot, and the LO runs at 285 mV, the worst corner's knee (runs/lo_sweep_*.txt); doc/lo_sweep.png
shows the tt sweep and marks the chosen amplitude. Over the ten seeded samples at tt the offset
before trim ranges from -1.29 to 1.35 mV in the high mode and from -3.16 to 2.01 mV in the low
mode with no imposed imbalance, and after trim from 0.37 to 3.27 and from 0.25 to 2.51 mV in
magnitude (runs/calibration_samples_tt.txt, runs/calibration_samples_low_tt.txt). Where the
offset before trim is smaller than the comparator's own offset, the search settles on the
comparator's offset instead, so some samples end above where they began, all inside the 12 mV
row. IIP3 spreads from -4.91 to -4.41 dBm (sigma 0.16 dB) and two-tone gain from 9.38 to 9.81 dB
(sigma 0.12 dB) (runs/iip3_samples_tt.txt). Calibration with imposed_mv at -100 and 100 (99.3
and 99.7 mV of offset before trim, past the trim range) stops at codes 63 and -63 with 42.9 and
43.2 mV left, and does not wrap; that run misses the residual row on purpose
(runs/calibration_out_of_range_tt.txt). The block benches of the sense amplifier and of cal_sar make
no wrong decision at the three corners, and the IF filter's block bench runs there too
(runs/block_*.txt). At the crossings of the
specification's ranges every row holds in both modes, with the core extracted in the whole mixer
runs, but for the IF settling after CAL_DONE on some search paths: the if_kick row reads 0.113 to
0.236 mV at five crossings where it was forced on the low mode (runs/crossing_*.txt,
runs/crossing_low_*.txt, table in doc/design_notes.md), and the high mode, which meets it with the
bench's imbalance, reads 0.110 mV at slow_cold and 0.125 mV at ss, 1.98 V, -20 C, res and cap high
with 38 uA drawn from IFP in place of the 42 kohm (runs/if_kick_38ua_from_ifp_*.txt,
signoff/pending). The highest gain of the
crossings, at ff, 1.98 V, -20 C, res and cap high, is 13.54 and 13.56 dB in the two modes on the
mixer bench and 13.68 and 13.67 dB at trim code zero, against the 14 dB row
(runs/crossing_ff_cold_high_passives.txt, runs/crossing_low_ff_cold_high_passives.txt,
runs/crossing_model_ff_cold_high_passives_mode_low_*.txt). The residual offset rows run at tt only, as the specification asks.

Run times at tt, each bench alone with its extraction and post script and the two modes side by
side where the bench has low-mode rows, are the last lines of the files in runs/bench_times/:
mixer 224 s, calibration 118 s, iip3 59 s, supply 73 s (both modes in one deck), feedthrough 65 s,
trim_range 43 s, startup 4 s, lo_sweep 188 s, model 358 s, logic 83 s and flow 81 s, and 65 s for
the iip3 bench of the core configuration. The iip3 times were taken again with the two-tone deck
30 ns longer; the others come from the loads and reference before the crossing of the highest gain
was mended. The trim_range rerun of the planted trim_sign_swapped
fault takes 44 s at slow_cold. Every time-out in signoff/wignull.toml and
signoff/gilbert_core.toml is at least four times its bench's run alone, because CI runs eight
benches side by side at about half speed. The machine's own speed varies by about a third from
hour to hour (doc/design_notes.md, Mixer deck over 6 minutes on the extracted core).

### Calibration logic

MODE_LOW selects the low-current gain mode. The analog blocks follow the pin at once, and the trim
DAC's step moves from 0.94 to 1.66 mV at tt (runs/model_tt.txt, runs/model_low_tt.txt), so a code
found in one mode is wrong in the other. The host drives MODE_LOW from the CLK domain, as it drives CAL_EN, and cal_sar samples it on
the falling CLK edge with the same setup and hold and no synchroniser. A stored mode, cleared by
RST_N, takes the sampled level on every falling edge. In IDLE a difference only updates the stored
mode, so nothing starts before CAL_EN, and a search started on any edge after reset runs in the
mode of the pin. Once a search has started, during the search or with CAL_DONE high, the falling
edge on which the pin differs from the stored mode restarts it as CAL_EN starts it: TRIM goes to
zero, CAL_DONE low and CMP_EN high, and the sign is decided next.

| state when MODE_LOW moves | what cal_sar does |
|---|---|
| reset (RST_N low) | nothing, the stored mode stays cleared |
| IDLE, before CAL_EN | the stored mode follows on the next falling edge, and nothing starts |
| searching | the search restarts on the next falling edge |
| CAL_DONE high, CLK running | CAL_DONE falls and the search restarts on the next falling edge |
| CAL_DONE high, CLK stopped | nothing until CLK runs again, then as above on its first falling edge |

The restart edge is the first falling edge after the pin moves, half a clock (25 ns at 20 MHz)
after a host register launches it on the rising edge. CAL_DONE rises on the eighth falling edge
counting the restart edge, so the code is final for the new mode 375 ns after such a launch. Until
the restart edge CAL_DONE keeps its old level, so the host should read it no sooner than the rising
edge after the launch. Every decision taken after the pin moves is followed by a restart edge, so
CAL_DONE never rises on a code partly found in the old mode.

The restart needs CLK. With CLK stopped after CAL_DONE, the analog blocks move with the pin while
CAL_DONE stays high and the DAC keeps the old mode's code, until the first falling edge once CLK
runs again. After a mode change the host must therefore keep CLK running until CAL_DONE rises
again. The logic testbench stops CLK at either level, and no whole-circuit run stops it.

A pulse on the pin that spans no falling edge is never seen by cal_sar, although the analog blocks
follow it, and a decision taken during it can leave the code off. A host register in the CLK domain
holds each level for at least one clock, which avoids this. A pulse that spans a single falling
edge restarts the search twice and ends in the mode that the pin returned to.

Reset clears the stored mode to the high mode, but in IDLE it only follows the pin, so a
calibration started on the first falling edge after RST_N rises with MODE_LOW high runs once,
with no restart. The mixer and calibration decks sample CAL_EN on the first falling edge after a
reset pulse, and in CI both run in either mode with CAL_DONE 385.2 ns after CAL_EN
(runs/ci_wignull_values.csv, calibration_time and calibration_time_low). A whole-circuit run at tt
raises MODE_LOW after a high-mode calibration and finds the second calibration done 365.2 ns after
the pin (runs/mode_change_tt.txt).

The figures of cal_sar come from Icarus and from the stock OpenROAD flow, not from ngspice. A
self-checking testbench runs cal_sar against a model of the offset loop with an imposed offset and a
DAC step for each mode (0.86 mV high and 1.6 mV low, TRIM[6] the sign), a comparator offset and a
decision 3 ns after the rising edge. The model follows MODE_LOW at once, as the analog blocks do.
It sweeps the offset from -80 to 80 mV in 0.37 mV steps in the high mode and from -118 to 118 mV
in 0.59 mV steps in the low mode, at comparator offsets of 0, 1.7 and -2.3 mV. Each search of the
low-mode sweep starts on the second falling edge after a reset with MODE_LOW high. The bench adds
54.4, 100 and 200 mV each way beyond the 54.2 mV full scale of the high mode, and 101.5, 150 and
250 mV beyond the 100.8 mV of the low mode. It also covers a reset in either phase of CLK during a
search, CAL_EN held high, raised again and pulsed, a CAL_EN pulse that no falling edge samples,
CMP_EN moving only while CLK is low, and CAL_DONE on the eighth falling edge.

The mode cases are listed below. Each is checked by a monitor that models the stored mode and the
search on every falling edge. It expects TRIM at zero, CAL_DONE low and CMP_EN high on the restart
edge, which is the first falling edge where the sampled pin differs from the stored mode, then the
sign and the MSB on the next, and CAL_DONE with seven decisions on the eighth. The code must match
the reference search for the mode in which its decisions were taken, and at the end of each case
for the mode that the pin is left in.

- MODE_LOW moved in reset, then released high.
- A search started on each of the first four falling edges after reset, in either mode, with no
  restart. For the first edge CAL_EN is already high when RST_N rises.
- MODE_LOW moved in IDLE before any CAL_EN, in either phase and over one edge, where nothing may start.
- A change with the code final, high to low and back.
- A change seen on each of the eight falling edges of a search and on the two after CAL_DONE, in
  both directions, with the pin moved in either phase of CLK. A change seen on the start edge
  starts the search in the new mode with no restart.
- CLK stopped after CAL_DONE, high and then low, with MODE_LOW moved while it is stopped, where the
  code and CAL_DONE must hold until the first falling edge once CLK runs again.
- Back and forth within one clock, inside the high phase and over one falling edge, during a search
  and with the code final, from either mode.
- A reset during a search in the low mode, then a search in the high mode.

The reset test drives MODE_LOW at both levels in reset, in IDLE and through two restarts, and
counts every unknown or floating output bit once RST_N has fallen. Both run on the RTL and on the
flow's routed netlist with the kit's cell models at unit delay. The count of calibrations is the
number of searches that reached CAL_DONE with every decision in one mode and had their code checked.

The flow routes cal_sar on sky130hd at 20 MHz into 140 cells of 1402.6 um2 (fillers and well taps
left out) on a 60 by 60 um die. MODE_LOW carries the input delays of CAL_EN in the constraints, and
like CAL_EN it reaches the state registers. Slack is read in OpenSTA from the routed database with a
5% derate, one Liberty corner at a time: ss at -40 C and 1.60 V, and ff at -40 C and 1.95 V. Both
corners use the flow's own extraction, which has one set of rules. The kit has no fast library
above 1.95 V, so hold at the 1.98 V top of the supply range is not timed.

| row | figure | limit | result | run |
|---|---|---|---|---|
| logic_bench | logic.failures, RTL and routed netlist | 0 | 0 in 2614 calibrations on each | runs/logic.txt |
| logic_reset | logic.reset_unknowns, RTL and routed netlist | 0 | 0 in 126 and 131 samples | runs/logic.txt |
| flow_violations | flow.violations: routing DRC, KLayout DRC of the GDS, antenna, slew, capacitance, fanout and unconstrained paths | 0 | 0 | runs/flow.txt |
| flow_setup_slack | flow.setup_slack_ns, worse of the two corners | at least 0 ns | 2.393, slow, TRIM[6] to its output budget | runs/flow.txt |
| flow_hold_slack | flow.hold_slack_ns, worse of the two corners | at least 0 ns | 0.190, fast, between registers | runs/flow.txt |

The logic bench took 70 s and the flow bench 83 s, each with one flow run on two cores and each
beside another run of the logic bench. The block bench of cal_sar in d_cosim has a run with MODE_LOW
high from the start, in which CAL_EN is sampled on the second falling edge after reset and the
comparator fires seven times, and a run in which MODE_LOW rises after CAL_DONE, 10 ns after a rising
edge. The restart comes 15.2 ns after the pin, on the next falling edge, and the new search takes
350 ns at every corner (runs/block_cal_sar_cosim_*.txt).

## Using it

The datasheet, doc/datasheet.md, gives the pins, operating conditions, figures and start-up procedure.

Two commands do everything on a fresh machine. The first runs the main job, the whole mixer at
the typical corner, and prints its figures. The second builds everything from source, runs the
Python tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

```
make mixer
make test
```

`make mixer` runs the mixer at tt in both modes, side by side, and took 214 s alone
(runs/make_mixer_tt.txt, before the loads were drawn 4.5% lower). On the longer deck of an earlier design (1150 ns, high mode only) it took
349 s beside twelve other simulations on 8 cores, about the load of a CI run
(runs/make_mixer_busy_tt.txt). It writes build/mixer.toml, which
includes signoff/wignull.toml and sets its patience, checks it with `signoff validate` and runs
the mixer bench from it. On a busy machine, for example beside a CI run, `make mixer PATIENCE=3`
triples the bench's 23-minute time-out. `make test` runs every configuration at the top of
signoff/. The folders below it hold configurations that CI does not run: signoff/crossings/ for
`make crossings`, and signoff/recorded/ with the iip3_mismatch row for `make iip3-samples`.

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`),
together with ngspice 45, Verilator, Magic, Netgen, KLayout with its Python module ($PYTHON_EXE),
Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD flow in $FLOW_HOME, and Python 3. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending,
which holds every figure not yet met and every part not yet built, each with its reason.
.ci/run is the CI script. It installs the system packages that it uses, runs with an empty HOME
and calls `make test`.

Longer runs are make targets whose output goes to runs/, failures included:

| target | what it runs |
|---|---|
| `make lo-plot` | the LO sweep at tt with its table copied to runs/, then `make lo-sweep-plots` |
| `make sweeps` | the LO sweep at slow_cold and fast_hot with their tables copied to runs/, then `make lo-sweep-plots` and `make outer-corners` |
| `make lo-sweep-plots` | doc/lo_sweep.png (tt) and doc/lo_sweep_corners.png (three corners) from the sweep runs and tables in runs/ |
| `make outer-corners` | iip3, trim_range and startup at slow_cold and fast_hot |
| `make mixer-corners` | the whole mixer at slow_cold and fast_hot |
| `make low-mode-corners` | the mixer, iip3, trim_range and startup benches in the low-current mode at every corner, into runs/low_BENCH_CORNER.txt |
| `make mode-change` | the whole circuit at tt calibrating in the high mode, then changing to the low-current mode and calibrating again (signoff/recorded/mode_change.toml) |
| `make feedthrough-samples` | the ten seeded LO feedthrough samples at tt in each mode |
| `make iip3-samples` | the iip3_mismatch row of signoff/recorded/iip3_samples.toml, the ten seeded two-tone samples at tt, with the spread of IIP3 and gain |
| `make calibration-samples` | the ten seeded calibration samples at tt in each mode, with each sample's offsets before and after trim |
| `make calibration-corners` | calibration at every corner, with the imbalance on IFP and on IFN |
| `make calibration-out-of-range` | calibration at tt with imposed_mv at -100 and 100, past full scale |
| `make if-kick-paths` | the mixer in the high mode with 38 uA drawn from IFP in place of the 42 kohm, at slow_cold and ss_cold_high_supply, on a copy patched by runs/if_kick_38ua_from_ifp.patch |
| `make lo-rejection-attempts` | the feedthrough samples on the schematic, and on each design patch in attempts/lo_rejection |
| `make noise` | the frozen-LO noise figure estimate at tt, on the schematic |
| `make model-corners` | the model at every corner in each mode, with its parameter and noise tables |
| `make model-conditions` | the model at tt over supply (1.62 and 1.98 V) and temperature (-20 and 85 C) |
| `make model-lo-sweep` | the model at tt over the LO amplitude against the whole mixer, and doc/model_lo_sweep_tt.png |
| `make op-table` | Vds minus Vdsat and gm/gds of every core and bias device at every corner in each mode |
| `make crossings` | the short benches and the operating points at each crossing of the ranges in each mode, the block benches, and the model bench in each mode at ff_cold_high_passives, the crossing of the highest gain |
| `make bench-times` | one nominal run of each bench at tt, one after another, the core configuration's iip3, and the trim_sign_swapped rerun of trim_range at slow_cold, each with its run time in runs/bench_times/ |
| `make core-signoff` | the core's own configuration whole, with its per-corner table, into runs/gilbert_core_signoff.txt |
| `make extracted-vs-schematic` | gain, IIP3 and LO rejection without mismatch at every corner with the core as schematic and as extraction |
| `make if-filter-compare` | two-tone gain at 20, 30 and 40 MHz, IIP3, LO rejection, the model and the frozen-LO estimate at tt with and without the IF filter, in each mode |
| `make ci-tables RUN=build/signoff` | the row tables, every run's figure and the planted faults' catches of a finished `signoff run`, into runs/ci_*.md, runs/ci_*_values.csv and runs/ci_faults.txt |
| `make ci-cost RUN=build/signoff` | the runs, simulated time and run time of every bench of a finished `signoff run`, into runs/ci_cost_after.txt |
| `make window-checks` | each bench whose run was shortened, with its longer deck back, printing each figure over the old window beside the new one: the mixer at tt in each mode, calibration, trim_range, iip3 and startup at every corner (runs/window_*.txt) |
| `make blocks` | each block bench in benches/blocks at every corner |
| `make logic` | the cal_sar testbench and reset test on the RTL and the routed netlist |
| `make flow` | the OpenROAD flow on cal_sar with the slack of its slow and fast corners |
| `make layout-plot` | doc/gilbert_core_layout.png from the layout script |
| `make iip3-spectrum` | the two-tone bench at tt, and doc/iip3_spectrum_tt.png from its IF record |
| `make calibration-waveform` | the whole mixer at tt, and doc/calibration_waveform_tt.png from its record |
| `make noise-plot` | doc/noise_tt.png from the noise table of runs/model_tt.txt |
| `make datasheet-plots` | `make iip3-spectrum`, `make calibration-waveform`, `make lo-sweep-plots` and `make noise-plot` |

### CI cost

`make ci-cost RUN=build/signoff` counts the cost of a finished `signoff run` with tools/ci_cost.py
and writes runs/ci_cost_after.txt. For each bench it gives the runs (corners with their `at`
settings, seeded samples, and the reruns of planted faults), the microseconds of transient read
from every deck in each run's folder, the model's own decks included, and the run time. Transients
with the 2.4 GHz LO running are counted apart from the start-up supply ramp, which is stepped at
10 ns and costs little.

The baseline is a clean clone of 403eac2 run with `signoff run -j 3` on 8 cores
(runs/ci_cost_before.txt). It made 63 runs with 25.31 us of transient with the LO running and
120 us of start-up ramp, took 6337 s of run time, and ended SIGNOFF PASS for both configurations
after 34.5 and 1.8 minutes. The changes below keep every locked row, sample count, corner and limit.

| change | LO running (us) | start-up (us) | figure, old window, new window | record |
|---|---|---|---|---|
| iip3_mismatch moved to signoff/recorded/ | -2.30 | | | runs/iip3_samples_tt.txt |
| mixer gain over half an IF period, 650 to 1150 ns | -1.50 | | gain_db 10.556, 10.553 dB | runs/window_mixer_tt.txt |
| calibration 50 ns earlier, offset after trim over one CLK period, run to 520 ns | -1.04 | | offset_after_mv 0.448, 0.446 mV | runs/window_calibration_tt.txt |
| trim range from three 40 ns runs, each from its own operating point | -1.08 | | range_mv 55.393, 55.399 mV | runs/window_trim_range_tt.txt |
| two-tone window of 100 ns, run to 130 ns, in both configurations | -0.60 | | iip3_dbm -4.61, -4.61 dBm | runs/window_iip3_tt.txt |
| start-up read from 9 to 10 us, run to 10 us | | -60 | tail_ratio 1, 1 | runs/window_startup_*.txt |
| model: comparison over half an IF period, shorter block transients | -2.10 | | gain_error_db 0.107, 0.109 dB | runs/gate_resistance_drawn_model_tt.txt, runs/model_tt.txt |
| total | -8.62 (34%) | -60 (50%) | | |

The model's decks were cut as well: the whole-mixer comparison reads 500 ns at 1 MHz IF from 80
ns into its run, the flicker step runs 35 ns and the sense amplifier 10 ns, 0.69 us a model run in
place of 1.21 us.

The CI run on a clean clone of c02c3f1 with an empty HOME (`bash .ci/run` on 8 cores, other work
idle) took 16 min 24 s of wall time and 87 CPU minutes, and made 53 runs with 16.69 us of
transient with the LO running and 60 us of start-up ramp.

The low-current mode spends what that cut saved. Its rows run the mixer, iip3, trim_range,
startup and model benches at every corner and ten more calibration samples at tt, the supply
bench runs both modes, and one more fault reruns the supply row. To stay within the baseline's
25.31 us, the decks that the low mode doubles were shortened again, each checked by a longer run
that prints both windows (`make window-checks`). These checks ran before the loads were drawn
4.5% lower and the reference source was set to 50 uA into the pin; each compares two windows of
one run:

- calibration starts from a reset edge, with CAL_EN sampled on the first falling edge, reads the
  offset after trim over 24 LO cycles from 15 ns after CAL_DONE and stops at 420 ns in place of
  520 ns; the residual read 0.126 mV over the new window and 0.160 mV 75 ns later at tt with
  imposed_mv = 30 (runs/window_calibration_tt.txt);
- the mixer starts the same way, reads the kick over one CLK period and the gain from 20 ns after
  the RF starts, and stops at 980 ns in place of 1150 ns; the gain read 11.297 and 11.284 dB over
  the new window and 150 ns later at tt in the high mode, 11.334 and 11.305 dB in the low mode
  (runs/window_mixer_tt.txt);
- the trim range runs each code for 30 ns in place of 40 ns (runs/window_trim_range_*.txt);
- the supply bench averages each mode over one clock period from 30 to 80 ns;
- the model's whole-mixer comparison reads from 40 ns in place of 80 ns, while its quad
  transients grew by 45 ns each to let the IF filter settle;
- the two-tone window opens at 60 ns in place of 30 ns, once the low mode's IF has settled, and
  both two-tone decks run to 160 ns in place of 130 ns.

| bench | runs before | LO running before (us) | runs now | LO running now (us) |
|---|---|---|---|---|
| calibration | 13 | 6.76 | 23 | 9.66 |
| feedthrough | 10 | 1.30 | 10 | 1.30 |
| iip3, both configurations | 6 | 0.78 | 9 | 1.44 |
| lo_sweep | 1 | 0.84 | 1 | 0.84 |
| mixer | 3 | 3.45 | 6 | 5.88 |
| model | 4 | 2.74 | 7 | 4.97 |
| supply | 1 | 0.10 | 2 | 0.32 |
| trim_range | 6 | 0.72 | 9 | 0.81 |
| startup (start-up ramp) | 6 | 60 | 9 | 90 |
| total with the LO running | 53 | 16.69 | 79 | 25.22 |

The CI run on a clean clone of 87d4e58 with an empty HOME (`bash .ci/run` on 8 cores, other work
idle) took 22 min 27 s of wall time and 117 CPU minutes (6909 s user, 111 s system), and ended
SIGNOFF PASS for both configurations with the stretch row met and every planted fault caught
(runs/ci_cost_after.txt, runs/ci_faults.txt). It made 79 runs with 25.22 us of transient with the
LO running, against 25.31 us for the baseline, and 90 us of start-up ramp against 120 us. The run
times summed to 6947 s against 6337 s for the baseline. A second clean-clone run, of be2a782,
which changed only docs, records, a recorded make target and an option of tools/patched_run since,
took 23 min 31 s and 125 CPU minutes (7392 s user, 115 s system), ended SIGNOFF PASS for both
configurations and printed the same figure for every run. The same work took 134 to 138 CPU minutes
and about 29 minutes in the two clean-clone runs before the loads were lowered, with 0.27 us less
of two-tone transient, so the machine's speed, not the work, moved most of the difference. On
2 cores 117 to 138 CPU minutes take an hour or more, inside the 120-minute bound only if the
machine keeps its speed.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | hand-written SPICE subcircuits, one block a file |
| layout/ | the Gilbert core's klayout.db script; `make layout` writes build/gilbert_core.gds |
| attempts/ | design patches tried against a row and kept out of the product, with their runs in runs/ |
| rtl/ | cal_sar and its d_cosim wrapper with one input and one output vector |
| benches/ | ngspice decks of the whole circuit, their Python post scripts, shared sources in include/, block benches in blocks/, the core configuration's deck in core/, the cal_sar testbenches in logic/, the noise estimate, the model bench and the operating-point scripts |
| wignull/ | measurement package (sine fit, coherent spectrum, IIP3, cycle averages, knee of the sweep), the noise combination and the mixer model |
| tests/ | pytest tests, written test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | wignull.toml, gilbert_core.toml, the locked limits and the pending list, and below them the configurations that CI does not run (crossing corners, recorded iip3 samples) |
| doc/ | design review, design notes, plots |
| runs/ | recorded runs that CI does not make |
| tools/ | block bench runner, run recorder, crossing, attempt and patched-copy runners, the CI cost counter, plot and comparison scripts |
| mk/ | make rules of the cal_sar cosim library and of the layout |
| flow/ | the OpenROAD flow script of cal_sar, its configuration and constraints, and the OpenSTA script of one corner |
