Design review
=============

The plan was reviewed before design work, and a second review of the plan followed. Each finding
below gives the failing case as it applies to the design, its severity, what was done, and the
bench or run that covers it. Findings 1 to 8 come from the first review and T1 to T3 from the
second. R1 to R9 come from the review of the first whole circuit, made from its netlists, its
waveforms and its CI run on a clean clone. R10 to R15 come from the review of the drawn core,
the model and the logic, made from the layout script, the model bench, their records and a CI
run on another machine.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - An LO sweep of separate 1 MHz IF transients needs about 13 us of 2.4 GHz simulation,
       about 45 minutes in one deck, and ten mixer samples of 1.7 us take most of the rest.
     - high
     - The sweep steps the LO inside one transient and reads gain at 20 MHz IF in 50 ns
       windows (0.84 us). Mismatch samples run the 0.6 us calibration deck, and LO rejection a
       130 ns feedthrough deck.
     - run times of each bench at tt in runs/bench_times/BENCH_tt.txt; lo_sweep at tt in CI
   * - 2
     - With no mismatch at slow_cold and fast_hot the offset is zero, so the offset and time
       rows pass even with a comparator that never regenerates or a DAC that never settles.
     - high
     - The mixer bench draws about 30 mV of IF imbalance with a 21 kohm bench resistor on IFP,
       and calibration time runs to the later of CAL_DONE and the last LO cycle whose mean
       offset lies outside 12 mV.
     - rows function_typical, function_corners, calibration_time
   * - 3
     - With zero-bias thresholds the headroom table overstates the switch Vds at slow_cold, so
       a 0.4 V LO peak in the two-tone test leaves the on switch about 0.13 V.
     - medium
     - The LO is set at the knee of the sweep, now 285 mV per side at the pins, about 222 mV at
       the gates, under the 300 mV cap. The iip3 bench runs at slow_cold in every CI run.
     - row iip3 at every corner (runs/ci_wignull_values.csv)
   * - 4
     - Gain rises at slow_cold and falls at fast_hot, because gm follows temperature and RL
       follows the resistor corner, so slow_cold can reach the 14 dB limit.
     - medium
     - RL is set from the first transient so that tt sits near 9.5 dB, which leaves the
       corner spread inside 6 to 14 dB.
     - row conversion_gain at every corner
   * - 5
     - A sweep that starts at 200 mV is already flat for switches biased near threshold, so the
       knee could only fall on the first point.
     - medium
     - The sweep runs from 50 to 700 mV per side.
     - rows lo_knee_inside and lo_plateau
   * - 6
     - The trim range at the lowest RL falls below 40 mV with a 110 uA full scale, and a
       reference leg at another Vds adds error.
     - medium
     - The full scale is 155 uA (2.5 uA units), and the reference diode is a long-channel pfet
       (L = 2 um) so that the cells copy it within a few percent across their Vds.
     - row trim_range at every corner
   * - 7
     - Without a reset the SAR registers start unknown, and silicon could power up with a
       random code.
     - low
     - RST_N clears the code and CAL_DONE. A rising CAL_EN starts one calibration, and the
       code is held afterwards.
     - the mixer and calibration benches start from RST_N; row logic_reset, the Icarus reset
       test on the RTL and the routed netlist, and row logic_bench with a reset in either phase
       of CLK during a search and after CAL_DONE (runs/logic.txt, no unknown output bit)
   * - 8
     - The gm pair's DC mismatch is chopped by the quad into a square wave at the LO, about
       -27 dBc at the IF against a -30 dBm input, so the -50 dBc stretch row fails on symmetry
       alone.
     - low
     - Out of reach after three recorded attempts. A differential IF capacitor, a larger gm
       pair and both together reached 36.5, 27.0 and 47.5 dB on the schematic, the last at
       7.04 dB of gain, and doc/design_notes.md (LO rejection after mismatch) shows why 50 dB
       would break the gain row at fast_hot. The stretch row is printed in every CI run.
     - feedthrough bench, stretch row lo_rejection in 10 seeded samples: 26.4 dB worst with
       the core extracted (runs/feedthrough_samples_tt.txt), the attempts in
       runs/lo_rejection_*.txt; listed in signoff/pending with its best figure
   * - T1
     - At the gain the plan aims for, RL near 360 ohm with a 125 uA full scale gives about
       45 mV at tt and under 40 mV with low loads, and no row held the range. The mixer rows
       impose only 30 mV in one direction, so a range of about 20 mV passed them.
     - medium
     - The full scale was raised to 155 uA, and a project row holds range_mv, the smaller of
       the two directions, at 40 mV or more at every corner.
     - row trim_range at every corner
   * - T2
     - The model's gain is to be compared with a transistor run, but a schematic run can
       agree with the model while wiring capacitance lowers the drawn core's gain, so the
       comparison passes when the true error is large.
     - medium
     - The model bench takes its parameters from block runs of the extracted core at the same
       corner, runs the whole mixer with that core inside the same command, and fails when the
       core's netlist is not an extraction.
     - row model_gain at every corner (0.015, 0.013 and 0.016 dB at tt, slow_cold and fast_hot,
       runs/model_tt.txt and the other two corners); tests/test_model.py refuses a schematic
       core
   * - T3
     - The LO port has no termination, so "50 ohm per side" can be read as a matched source
       whose open-circuit voltage is twice the pin voltage. A user who sets the generator to
       the chosen amplitude into a matched load would put about twice the planned swing on
       the gates.
     - medium
     - The LO port is unterminated and driven from 50 ohm per side, and every LO amplitude is
       the peak voltage per side at the LO pins. The bench source is scaled so that the pins
       reach the chosen amplitude, and each bench prints lo_pin_mv.
     - lo_pin_mv printed by every whole-circuit bench
   * - R1
     - The bias loop has a zero-current state. The cascode gate VCN comes only from a pfet copy
       of VBP, and VBP only from a diode whose current runs through a device gated by VCN. A
       supply ramp from zero with no operating point leaves the tail off, with the IREF pin at
       its source's compliance. Every bench starts from an operating point, which finds the
       working state.
     - high
     - A start-up leg in tail_mirror pulls VBP down while VCN is low and turns itself off once
       the loop conducts. The startup bench ramps VDD from zero with no operating point, the LO
       off and a reference whose compliance ends at the supply. A planted patch that moves the
       injector onto VCN fails the row.
     - row bias_startup at every corner (tail ratio 1.000 at each, runs/ci_wignull_values.csv);
       the planted patch fails it (runs/ci_faults.txt)
   * - R2
     - The noise figure row is at risk from the quad's flicker noise. Frozen-LO estimates put
       the first core near 20 dB SSB at 1 MHz IF against the 18 dB limit, with the switches
       giving about two thirds of the output noise.
     - high
     - The tail was raised to 3 mA with 1 mA bled into each gm drain, so the quad keeps 0.5 mA a
       side. The gm pair became 180/0.18 and the switches 120/0.3, three times the gate area,
       and the loads fell to about 380 ohm to hold the gain. A frozen-LO estimate over 32
       phases, with the flicker and white sources combined as doc/design_notes.md describes,
       gives 15.8 dB SSB at tt.
     - row noise_figure from the model at tt, 16.47 dB SSB with the core extracted
       (runs/model_tt.txt, an estimate from .noise, with the switches' flicker at its transfer
       with the LO running since R12); the planted fault bleed_diode_oversized raises it to
       18.55 dB and fails the row (runs/ci_faults.txt)
   * - R3
     - The tail cascode is in triode at fast_hot, so the tail's output resistance falls about
       four times from slow_cold.
     - medium
     - The tail mirror's units are twice as wide and its cascodes L=0.25, so at fast_hot the
       cascode keeps 70 mV over Vdsat with gm/gds of 15 (60 mV and 5.4 before) and the bottom
       row 88 mV; at slow_cold 205 and 77 mV (see R15).
     - runs/op_tt.txt, runs/op_slow_cold.txt, runs/op_fast_hot.txt (Vds minus Vdsat and gm/gds
       of every core and bias device, schematic); the crossings in runs/crossing_*.txt
   * - R4
     - The low gain limit has little margin for the layout. Gain is 7.07 dB at fast_hot on the
       schematic, and the fast_hot knee sat on the chosen 250 mV.
     - medium
     - The gm pair was widened to 180/0.18, the tail is 3.3 mA with 1.15 mA bled into each gm
       drain, and the loads are 380 ohm. On the redrawn extracted core the mixer bench gives
       11.31 dB at tt, 13.11 dB at slow_cold and 8.89 dB at fast_hot. The LO sweeps of that core
       put the knee at 236.4, 236.2 and 284.5 mV per side at tt, slow_cold and fast_hot, so the
       LO moved from 250 to 285 mV, on the worst knee, 0.67, 0.46 and 0.81 dB under the plateau.
     - runs/ci_wignull_values.csv (conversion_gain, the CI run of 0e83422); runs/lo_sweep_tt.txt,
       runs/lo_sweep_slow_cold.txt, runs/lo_sweep_fast_hot.txt; the crossings
   * - R5
     - The pfet bias legs lose headroom at 1.62 V. VBP sits at 0.29 V at slow_cold, and the DAC
       reference leg is in triode.
     - medium
     - The pfet diode and its copies were widened to 160/1, so VBP sits at 0.46 V at slow_cold
       and the LO replica's pfet keeps 79 mV over Vdsat there (23.1 uA).
     - the operating-point tables of R3
   * - R6
     - The comparator keeps firing after CAL_DONE, so every rising CLK edge kicks the IF with
       about 12 mV of common mode and 0.6 mV differential, a 20 MHz comb into the IF amplifier.
     - medium
     - cal_sar has an output CMP_EN, set when the search leaves idle and cleared with CAL_DONE,
       and the sense amplifier's first clock stage is a NAND of CLK and CMP_EN, so the
       comparator stays in precharge once the code is final. The mixer bench prints the largest
       LO-cycle average of the differential IF from 500 to 600 ns, after CAL_DONE with CLK
       running.
     - row if_kick at every corner (runs/ci_wignull_values.csv); the cal_sar
       cosim bench counts the decisions, and the sense amplifier bench checks that it never
       fires with CMP_EN low; row logic_bench checks that CMP_EN moves only while CLK is low,
       falls with CAL_DONE and stays low with CAL_EN held or raised again (runs/logic.txt)
   * - R7
     - The sense amplifier's block bench holds its input common mode at 1.35 V, while the IF sits
       at 1.07 V at slow_cold and 1.57 V at fast_hot.
     - low
     - The bench runs the whole mixer with the LO and clock off to read each corner's IF level,
       and drives the comparator around it.
     - runs/block_sense_amp_tt.txt, runs/block_sense_amp_slow_cold.txt, runs/block_sense_amp_fast_hot.txt
   * - R8
     - A record cut inside its last field is read without error, so a truncated number is taken
       as a value.
     - low
     - The reader refuses a record whose text does not end with a row end.
     - tests/test_wrdata.py with a record cut inside its last field
   * - R9
     - The pending list does not hold the second, lower-current gain mode.
     - low
     - It is listed as a part not built yet.
     - signoff/pending, row gain_mode_low
   * - R10
     - The drawn gates' resistance is seen by no bench, since the kit's MOS models have no gate
       resistance and the extraction is capacitance only. Each gm finger was 18 um of poly fed
       from one end, about 169 ohm per gm device with its licons, and each switch about 50 ohm.
     - high
     - Every gate finger is fed from poly bars at both ends, the gm pair in 32 fingers and the
       switches in 20, which leaves 4.71 ohm per gm device and 4.95 ohm per switch by the
       layout script's estimate (Rsh W / (12 nf^2 L) and the licons). The estimate stands as
       series resistors between the feeds and the core's gates in circuits/wignull.spice, in
       every whole-circuit deck and in the model, and a test holds them to the script. With
       the old fingers' poly counted, the mixer gave 8.53 dB at tt and the model's noise figure
       20.79 dB; on the redrawn core 11.07 dB and 16.78 dB.
     - runs/gate_resistance_present_mixer_tt.txt, runs/gate_resistance_present_model_tt.txt,
       runs/gate_resistance_drawn_mixer_tt.txt, runs/gate_resistance_drawn_model_tt.txt;
       tests/test_layout.py
   * - R11
     - The model's gain is the whole mixer's own transient gain times AC ratios, so model_gain
       compares the mixer with itself, and the comparator offset is drawn at typed-in voltages.
     - high
     - The gain now comes from a gm pair block (input network, gate resistors, drains held), a
       quad block (ideal DC and RF currents at its sources beside the gm pair's output
       admittance, the LO through its real feed) and the IF load, all on the split extraction.
       The one whole-mixer run is the comparison. The comparator's input pair is drawn at its
       bias halfway through its integration in a sense amplifier run at the corner's IF common
       mode.
     - row model_gain at every corner; tests/test_model.py refuses a parameter read from a
       whole-mixer record; runs/model_tt.txt, runs/model_slow_cold.txt, runs/model_fast_hot.txt
   * - R12
     - The frozen-LO noise estimate misses the switches' flicker carried by the gm drain
       capacitance while the LO moves.
     - medium
     - The quad block runs a transient with a DC step on one switch gate and scales the
       switches' flicker by the square of its transfer over the frozen one (1.35 at tt), and
       the RF path's noise is scaled to the block-run gain. Bleed sources at half the drain
       capacitance, a 3.3 mA tail and gm drain wiring cut from 100 to 49 fF brought the
       estimate from 17.51 to 16.78 dB at tt.
     - row noise_figure at tt; doc/design_notes.md, Switches' flicker with the LO running and
       Noise figure over 17 dB on the redrawn core
   * - R13
     - The reason given for leaving the LO rejection row open was wrong: the gain row is at 1 MHz
       IF, and a 30 MHz pole does not slow a 25 ns calibration step.
     - medium
     - Closed. A second-order low-pass (circuits/if_filter.spice: 2.5 pF across the load nodes,
       400 ohm to each pin, 1 pF across the pins) takes the LO at the IF down by 38.3 dB at tt
       without mismatch and costs 1.25, 2.38 and 3.51 dB of two-tone gain at 20, 30 and 40 MHz,
       0.45 dB of IIP3 and 0.23 dB of model noise figure. The worst of the ten seeded samples
       rose from 19.86 to 59.41 dB, and the stretch row is met and off the pending list.
     - row lo_rejection in CI on a clean clone of d0a55e0 (runs/ci_wignull_values.csv, 59.41 to
       78.11 dB); runs/feedthrough_samples_tt.txt and runs/feedthrough_samples_low_tt.txt (62.86
       dB worst in the low mode); runs/if_filter_compare_tt.txt; doc/design_notes.md, LO
       rejection met with a second IF pole

   * - R14
     - CI and the main command time out on a slower machine: with eight benches side by side at
       about half speed, trim_range passed its 5-minute time-out and the mixer its 15-minute one,
       and `make mixer` printed nothing.
     - high
     - Every time-out is at least four times its bench's run alone on the redrawn core. The
       transient with the 2.4 GHz LO running that CI simulates is cut from 25.31 to 16.69 us,
       and the start-up ramp from 120 to 60 us: the ten two-tone samples left CI for a recorded
       target, the mixer reads its gain over
       half an IF period, the calibration and trim_range decks are shorter, the two-tone window is
       100 ns, and the model's comparison is 500 ns. `make mixer PATIENCE=N` raises the main
       command's time-out.
     - runs/ci_cost_before.txt, runs/ci_cost_after.txt, runs/bench_times/, runs/window_*.txt,
       runs/make_mixer_tt.txt; CI on a clean clone of 0e83422, 17 min 49 s and 93 CPU minutes
       on 8 cores, SIGNOFF PASS on both configurations (doc/design_notes.md, CI time on a slower
       machine)
   * - R15
     - Smaller faults: stale load values in the mixer and calibration decks, a wrong load-drop
       claim in trim_dac.spice, the tail cascode's 60 mV at fast_hot, SW1 and SW4 each with a
       finger at a diffusion edge, no record-layout check in the LO-sweep post, the per-corner
       iip3_extracted figures missing from the run the README names, lo_knee_inside in no
       results table, unexplained markers on doc/lo_sweep.png and no labels on the layout plot.
     - low
     - Each mended: the decks give the 380 ohm load and the calibration deck sizes imposed_mv
       for it; trim_dac.spice states the 0.12 V drop at fast_hot and what it costs; the tail
       mirror runs at half the density with L=0.25 cascodes (R3); every switch has exactly one
       finger at a diffusion edge; the post checks the deck's steps and the record's end; the
       core's sign-off record carries its per-corner table; the tables list lo_knee_inside; both
       plots say what they show.
     - tests/test_post.py; runs/gilbert_core_signoff.txt; runs/op_*.txt; doc/lo_sweep.png,
       doc/gilbert_core_layout.png
   * - R16
     - Documents: high-mode IF settling claimed met on every search path; low-mode IIP3 read
       before the IF settled; latch offset claimed divided by five.
     - low
     - Claims narrowed or withdrawn; two-tone window opens at 60 ns.
     - signoff/pending; runs/if_kick_38ua_from_ifp_*.txt; runs/low_iip3_*.txt
