# Wignull datasheet

Wignull is a 2.4 GHz double-balanced Gilbert down-conversion mixer IP in SKY130 for a low-IF
Bluetooth receiver. An nfet transconductor pair on a cascoded-mirror tail drives an nfet switching
quad with res_high_po loads, and the IF is DC-coupled to the pins. The switch gates are biased near
threshold and the LO runs at the knee of the gain plateau, so gain changes little with LO level,
process and temperature.

At start-up the IP nulls its own IF offset. A StrongARM comparator reads the sign of the filtered
differential IF, and the calibration logic (cal_sar) runs a successive-approximation search over a
sign-plus-6-bit pfet current DAC into the load nodes. The code is final within eight clocks of
CAL_EN and is then held.

A logic pin, MODE_LOW, selects a low-current mode for strong signals, which keeps the gain and the
calibration of the high mode at half its supply current. It turns off the second of two tail rows
and of two bleed groups, and the second of two load pairs, so the gm pair runs at 0.75 mA a device
behind about 670 ohm where the high mode runs it at 1.65 mA behind about 380 ohm. A second-order
low-pass between the load nodes and the IF pins takes the LO that reaches the IF down by about
38 dB and leaves the gain at 1 MHz alone.

## Block diagram

```
 RFP/RFN ──> input_bias (100 ohm termination, MIM couplers, RF CM replica) ──> gm pair
 LOP/LON ──> input_bias (MIM couplers, LO CM replica) ─────────────────────> switching quad
 IREF ─────> tail_mirror ──> tail and bleed in two groups each, bias legs, DAC reference
             gilbert_core (gm pair, quad, two load pairs) ──> LOADP/LOADN
 LOADP/LOADN ──> if_filter (2.5 pF, 400 ohm a side, 1 pF) ──> IFP/IFN
 load_switch ──> second load pair, on in the high mode
 MODE_LOW ──> tail_mirror, load_switch and cal_sar
 IFP/IFN ──> sense_amp (RC filter, StrongARM, SR latch) ──> CMP ──> cal_sar ──> TRIM[6:0]
 TRIM[6:0] ──> trim_dac (sign-steered binary pfet cells, 2.5 uA unit) ──> LOADP/LOADN
 CLK ──────> sense_amp clock gate and cal_sar
 cal_sar ──> CMP_EN ──> sense_amp clock gate
 cal_sar ──> CAL_DONE
```

## Pins

| pin | type | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFP, RFN | analog input | RF, 100 ohm differential termination, 0 V DC |
| LOP, LON | analog input | LO, AC coupled and unterminated |
| IREF | analog input | bias reference, 50 uA sunk by the IP |
| CLK | digital input | calibration clock, 20 MHz |
| RST_N | digital input | asynchronous reset, active low, which clears the trim code to zero and CAL_DONE low |
| CAL_EN | digital input | a high level, sampled on a falling CLK edge, starts one calibration |
| MODE_LOW | digital input | high for the low-current gain mode, sampled on the falling CLK edge with the setup and hold of CAL_EN. The analog blocks follow it at once. A change once a calibration has started restarts it on the first falling edge that samples the new level, so CLK must run until CAL_DONE rises again |
| CAL_DONE | digital output | high when the trim code is final |
| IFP, IFN | analog output | DC-coupled differential IF |

CMP, CMP_EN and TRIM[6:0] are internal nets between the analog blocks and cal_sar. TRIM[6] is the
sign and TRIM[5:0] the magnitude.

## Operating conditions

| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V | |
| temperature | -20 | 27 | 85 | C | |
| IREF | | 50 | | uA | into the pin, sunk by the IP, from a source of 1 Mohm and 1 pF; the benches' source gives 50.66 uA, 50 uA into the pin within 0.05 uA at its 0.616 to 0.710 V |
| LO frequency | | 2.4 | | GHz | sine |
| LO amplitude at the pins | | 285 | | mV | peak per side, from 50 ohm per side |
| CLK frequency | | 20 | | MHz | 200 ps edges from 50 ohm |
| logic inputs (RST_N, CAL_EN, MODE_LOW) | 0 | | VDD | V | from 100 ohm in the benches |
| IF load | | 1 | | pF | per side, to VSS |
| RF source | | 100 | | ohm | differential |

The benches drive the LO so that 285 mV peak lands at the pins, about 222 mV at the gates. The
feedthrough samples measured 286.1 to 286.4 mV per side at the pins in the two modes
(runs/feedthrough_samples_tt.txt, runs/feedthrough_samples_low_tt.txt, lo_pin_mv), and the
calibration deck, which reads half the peak-to-peak swing, 289.9 to 290.3 mV
(runs/calibration_samples_tt.txt, runs/calibration_samples_low_tt.txt).

## Electrical characteristics

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, high resistors and capacitors) and
fast_hot (ff, 1.98 V, 85 C, low resistors and capacitors). Each mode's cell gives min / typ / max
over the three corners, typ being the tt figure; rows over seeded mismatch samples give the
extremes of the ten samples at tt.

Every figure comes from ngspice with the SKY130 models. In the source column, "extracted core"
means a whole-circuit run with the Gilbert core taken from its drawn layout (Magic extraction,
capacitance only) and the tail mirror, input bias, load switch, trim DAC, IF filter and sense
amplifier as schematics with estimated wire loads, since only the core is drawn, with the drawn
gates' resistance as series resistors at the core's gates. In the mixer and calibration benches
cal_sar runs as its RTL through d_cosim, and the other benches drive the trim code directly. The
rows that CI runs come from its run on a clean clone of 87d4e58, whose every figure is in
runs/ci_wignull_values.csv under the row named in the runs column (the low mode's rows end in
_low). Limits are the specification's for the high mode; rows marked project, and every low-mode
limit, are the project's own.

| parameter | conditions | high mode | low-current mode | unit | limit | source | runs |
|---|---|---|---|---|---|---|---|
| supply current | LO running, RF source at zero, CLK running, tt only | 3.67 | 1.88 | mA | at most 5; low mode at most 2 and 0.55 of the high mode (project) | extracted core | ci_wignull_values.csv (supply_current, supply_current_low, supply_ratio_low: 0.512) |
| conversion gain | 1 MHz IF, -30 dBm at 2.401 GHz, after calibration, differential IF over differential RF port voltage | 8.52 / 10.99 / 12.80 | 8.48 / 11.06 / 12.97 | dB | 6 to 14 | extracted core | ci_wignull_values.csv (conversion_gain) |
| input IP3 | 2.420 and 2.430 GHz at -25 dBm each, worse of IM3 at 10 and 40 MHz, 100 ns from 60 ns after the tones and the LO start | -5.61 / -4.74 / -3.69 | -6.26 / -4.91 / -3.29 | dBm | at least -8 | extracted core | ci_wignull_values.csv (iip3), ci_gilbert_core_values.csv |
| input IP3 after mismatch | as above, 10 seeded samples at tt | -4.91 to -4.41 | | dBm | at least -8 (project) | extracted core | runs/iip3_samples_tt.txt |
| two-tone gain | lower tone at 20 MHz IF, upper at 30 MHz, and the upper at 40 MHz with the tones moved, tt | 9.60, 8.36, 7.07 | 8.29, 6.30, 4.48 | dB | | extracted core | runs/if_filter_compare_tt.txt, runs/if_filter_compare_low_tt.txt |
| noise figure, SSB | 1 MHz IF, .noise estimate with the switches' flicker at its transfer with the LO running (limit at tt only) | 15.16 / 16.73 / 18.62 | 17.45 / 19.19 / 21.30 | dB | at most 18 at tt; low mode at most 20 at tt (project) | model, core extracted | ci_wignull_values.csv (noise_figure), runs/model_*.txt |
| IF offset imposed on IFP | before calibration, from 42 kohm between IFP and ground | -29.1 / -29.0 / -27.9 | -37.9 / -37.3 / -35.3 | mV | | extracted core | runs/calibration_waveform_tt.txt (the mixer at tt), runs/mixer_slow_cold.txt, runs/mixer_fast_hot.txt, runs/low_mixer_*.txt |
| residual IF offset, imbalance on IFP | magnitude after calibration | 0.09 / 0.09 / 0.62 | 0.13 / 0.13 / 1.44 | mV | at most 12 | extracted core | ci_wignull_values.csv (function_corners, function_low) |
| residual IF offset, imbalance on IFN | magnitude after calibration, current drawn from IFN (imposed_mv = 30) | 0.35 / 0.53 / 0.60 | | mV | at most 12 (project) | extracted core | ci_wignull_values.csv (residual_offset_ifn) |
| IF offset before calibration | 10 seeded samples at tt, RF source at zero, LO running | -1.29 to 1.35 | -3.16 to 2.01 | mV | printed | extracted core | runs/calibration_samples_tt.txt, runs/calibration_samples_low_tt.txt |
| residual IF offset after mismatch | magnitude after calibration, comparator offset included, 10 seeded samples at tt | 0.37 to 3.27 | 0.25 to 2.51 | mV | at most 12 | extracted core | ci_wignull_values.csv (residual_offset) |
| calibration time | CAL_EN to the later of CAL_DONE and the LO-cycle average of the IF settling within 12 mV for good, CLK 20 MHz | 385.2 at each corner | 385.2 at each corner | ns | at most 500 | extracted core | ci_wignull_values.csv (calibration_time) |
| IF disturbance after CAL_DONE | largest LO-cycle average of the differential IF away from its median over the CLK period from 15 ns after CAL_DONE, CLK running, with the bench's imbalance; other imbalances end the search on other paths, some of which miss the 0.1 mV | 0.009 / 0.009 / 0.058 | 0.041 / 0.170 / 0.255 | mV | at most 0.1 (project); missed on some search paths, in either mode (pending) | extracted core | ci_wignull_values.csv (if_kick), runs/low_mixer_*.txt |
| trim range | smaller of the IF offset shifts at plus and minus full-scale code, each code from its own operating point | 44.3 / 53.6 / 60.9 | 84.2 / 97.1 / 107.3 | mV | at least 40 (project) | extracted core | ci_wignull_values.csv (trim_range) |
| trim DAC step | LSB at the IF | 0.80 / 0.91 / 1.01 | 1.43 / 1.61 / 1.77 | mV | | model, core extracted | runs/model_*.txt |
| bias start-up | tail current 9 to 10 us after a 1 us supply ramp from zero, over its operating-point value | 1.000 at each corner | 1.000 at each corner | | 0.95 to 1.05 | extracted core | ci_wignull_values.csv (bias_startup) |
| LO rejection after mismatch | IF tone at -30 dBm input over the LO at the IF output, 10 seeded samples at tt | 59.07 to 77.80 | 62.57 to 81.44 | dB | at least 50 (stretch), met | extracted core | ci_wignull_values.csv (lo_rejection), runs/feedthrough_samples_low_tt.txt |
| LO rejection without mismatch | as above | 106.63 / 111.98 / 112.09 | | dB | | extracted core | runs/extracted_vs_schematic.txt |
| knee of the LO sweep | smallest LO amplitude with gain within 1 dB of the sweep's highest, 20 MHz IF | 236.1 / 236.3 / 284.5 | | mV | | extracted core | runs/lo_sweep_*.txt |
| gain below the plateau at 285 mV | highest gain of the sweep less the gain at 285 mV per side | 0.44 / 0.66 / 0.80 | | dB | at most 1 (project) | extracted core | runs/lo_sweep_*.txt |
| knee inside the sweep | steps between the knee and the sweep's ends | 4 / 4 / 5 | | | at least 1 (project) | extracted core | runs/lo_sweep_*.txt |
| model gain error | model gain at 1 MHz IF less the whole mixer's in the same command | 0.090 / 0.109 / 0.109 | 0.009 / 0.011 / 0.041 | dB | at most 0.5 | model against extracted core | ci_wignull_values.csv (model_gain) |
| IF offset sigma before trim | loads, quad and gm pair | 0.88 / 1.04 / 1.21 | 1.54 / 1.78 / 2.01 | mV | printed | model, core extracted | runs/model_*.txt |
| calibration yield | 10,000 draws of offset, comparator offset and DAC steps through the SAR search | 100 at each corner | 100 at each corner | % | at least 99 (project) | model, core extracted | ci_wignull_values.csv (cal_yield) |
| figure of merit | CG + IIP3 - NF(SSB) - 10 log10(P / 1 mW) at tt, P = 1.8 V times the supply current | -18.68 | -18.33 | dB | | model for NF, extracted core for the rest | the gain, IIP3, noise figure and supply current rows above |

The figure of merit adds 10.99 dB of gain, -4.74 dBm of IIP3, less 16.73 dB of noise figure and
8.20 dB for 6.61 mW in the high mode, and 11.06 dB, -4.91 dBm, less 19.19 dB and 5.29 dB for 3.38 mW
in the low mode. The LO's own drive power comes from the bench and is not counted.

## Model

The Python model (wignull/model.py, run by benches/model.py as the model bench) takes its
parameters from block runs at the same corner and in the same mode with the core extracted, the
mode pin of every block run set as the bench's mode_low asks. The extraction is split by
the gate nets of its devices into the gm pair and the quad with its loads. Its conversion gain is

    Gc = H gm (2/pi) eta |Z_IF|

where H is the RF port to gm gate ratio at 2.401 GHz and gm the pair's short-circuit differential
transconductance, both from an AC run of the input network, the gate resistors and the gm pair
with its drains held. Eta is the quad's switching efficiency, RF loss included: an 80 ns transient
of the quad with its loads, the IF filter and the real LO feed, its sources fed by ideal DC
currents at the gm pair's level and an ideal RF current at 2.42 GHz, beside the pair's output
admittance (common mode to ground and differential between the drains, each exact at 1 MHz and at
the LO). |Z_IF| is the IF load at 1 MHz from an AC run of the same quad with the LO frozen, a
current into the load nodes read at the pins, so the filter's transfer is part of it. No
whole-mixer run is read for a parameter; the one whole-mixer run in the bench, 500 ns at 1 MHz IF
and code zero, is the comparison that gain_error_db prints.

IIP3 is sqrt(4/3 |b1/b3|) at the gates, where b1 and b3 are the LO fundamentals of the gm pair's
first and third-order terms from DC sweeps at 32 frozen LO phases of the whole circuit, referred to
the available power of the 100 ohm source. The noise figure is a .noise estimate over 32 frozen
phases, an estimate because ngspice has no periodic noise analysis. Two corrections come from the
quad block: the switches' flicker is scaled by the square of their transfer with the LO running
over the frozen one (an 80 ns transient with a DC step on one switch gate), and the noise that
passes the quad as the signal does is scaled, with the signal, to the block-run gain.

The offset before trim adds the load resistor mismatch (RL sqrt(2) times the power sum of
I sigma_R over the load resistors that conduct, one kind in the low mode and two in the high
mode), each switch's
threshold error through that same transfer with the LO running, and the gm pair's imbalance,
which is chopped to the LO and reaches DC only through a switch pair's imbalance. Each sigma comes
from 60 copies of the drawn device at its operating point with the kit's mismatch on. The
comparator's input pair is copied at its bias halfway through its integration, read from a 10 ns
run of the sense amplifier at the corner's IF common mode. The latch pair's share of the
comparator's offset is left out. The calibration yield runs a Python copy
of the cal_sar search on 10,000 draws of that offset, the comparator's offset and each DAC cell's
error, against the 12 mV residual limit.

| parameter at tt | high mode | low-current mode |
|---|---|---|
| H, RF port to gm gates | 0.861 | 0.864 |
| gm | 23.86 mS | 13.48 mS |
| eta with the RF loss | 0.716 | 0.732 |
| IF load at 1 MHz, load nodes to pins, differential half | 380.7 ohm | 668.0 ohm |
| gm pair and bleed current | 1.644, 1.149 mA | 0.748, 0.349 mA |
| one switch gate to IF, frozen and LO running | 0.420 and 0.586 V/V | 0.522 and 0.922 V/V |
| gm pair IIP3 at the gates | 232.6 mV peak | 217.7 mV peak |
| offset sigma from loads, quad, gm pair | 0.622, 0.835, 0.017 mV | 1.193, 1.316, 0.021 mV |
| comparator pair bias while integrating | Vgs 0.924, Vds 0.835 V | Vgs 0.909, Vds 0.898 V |
| comparator input pair offset sigma | 1.334 mV | 1.275 mV |
| DAC LSB | 0.911 mV | 1.609 mV |

At tt, slow_cold and fast_hot the model gives 11.05, 12.83 and 8.72 dB of gain in the high mode
against 11.16, 12.93 and 8.81 dB from the whole mixer at code zero in the same command, and 11.18,
13.11 and 8.62 dB in the low mode against 11.17, 13.07 and 8.61 dB. Its IIP3 at the gm gates is
-4.36, -4.96 and -3.80 dBm in the high mode and -4.96, -5.60 and -4.23 dBm in the low mode, against
-4.74, -5.61 and -3.69 and -4.91, -6.26 and -3.29 dBm from the two-tone bench, which sees the IF
filter's loss at 20 MHz as the gates do not (runs/model_*.txt, runs/model_low_*.txt,
runs/ci_wignull_values.csv). The worst IF offset left after calibration over the 10,000 draws is
4.83 mV in the high mode and 4.38 mV in the low mode at tt; it leaves out the latch pair's share of
the comparator's offset. The switches' flicker transfer with the LO running is 1.39 times the
frozen one in the high mode and 1.77 times in the low mode at tt.

Over supply and temperature at the tt process the model and the whole mixer in the same command
agree within 0.12 dB in either mode (runs/model_supply_tt.txt, runs/model_temperature_tt.txt,
runs/model_tt.txt, runs/model_low_tt.txt):

| condition at tt | mode | model gain (dB) | transistor gain (dB) | model IIP3 (dBm) | noise figure (dB) |
|---|---|---|---|---|---|
| 1.62 V, 27 C | high | 11.02 | 11.13 | -4.36 | 16.77 |
| 1.8 V, 27 C | high | 11.05 | 11.16 | -4.36 | 16.73 |
| 1.98 V, 27 C | high | 11.05 | 11.17 | -4.36 | 16.71 |
| 1.8 V, -20 C | high | 11.88 | 12.00 | -4.10 | 15.65 |
| 1.8 V, 85 C | high | 10.10 | 10.20 | -4.54 | 17.95 |
| 1.62 V, 27 C | low | 11.13 | 11.11 | -4.87 | 19.20 |
| 1.8 V, 27 C | low | 11.18 | 11.17 | -4.96 | 19.19 |
| 1.98 V, 27 C | low | 11.21 | 11.21 | -5.04 | 19.18 |
| 1.8 V, -20 C | low | 12.12 | 12.12 | -4.90 | 18.01 |
| 1.8 V, 85 C | low | 10.07 | 10.04 | -4.84 | 20.56 |

Over the LO amplitude at tt the model follows the whole mixer within 0.08 to 0.22 dB from 100 to
700 mV per side in the high mode, reading low by more as the amplitude rises, and within 0.008 to
0.036 dB in the low mode (runs/model_lo_sweep_tt.txt). The noise figure rises to 18.95 dB at
150 mV and 21.82 dB at 100 mV in the high mode as the switches spend longer in transition, so that
record ends with exit status 1 on the noise rows there. The plot shows the high mode and adds the
transistor LO sweep bench at 20 MHz IF (runs/lo_sweep_tt.txt).

![Model against transistors over LO amplitude](model_lo_sweep_tt.png)

## Calibration logic

MODE_LOW moves the analog blocks to the low-current mode at once, and the trim DAC's step with
them, so the trim code must be searched again in the new mode. The host drives MODE_LOW from the
CLK domain as it drives CAL_EN, and cal_sar samples it on the falling CLK edge with the same setup
and hold and no synchroniser. A stored mode, cleared by RST_N, takes the sampled level on every
falling edge, and cal_sar acts on the first falling edge where the pin differs from it.

| state when MODE_LOW moves | what cal_sar does on the next falling edge |
|---|---|
| reset (RST_N low) | nothing |
| IDLE, before CAL_EN | the stored mode follows the pin, and no search starts |
| searching | the search restarts with TRIM at zero and CMP_EN high, sign bit first |
| CAL_DONE high | CAL_DONE falls, and the search restarts as above |

A restarted search takes the same eight falling edges as a first one, counting the restart edge.
With the pin launched by a host register on the rising CLK edge at 20 MHz, the restart edge comes
25 ns later and the code is final for the new mode 375 ns after the launch. CAL_DONE keeps its old
level until the restart edge, so it should be read no sooner than the rising edge after the launch.
The restart needs CLK running, as the start-up procedure describes. A pulse on the pin that spans
no falling edge moves the analog blocks without being seen by cal_sar, so the pin must be held at
each level for at least one clock. Because a difference in IDLE only updates the stored mode, a
calibration started on any falling edge after RST_N rises, with MODE_LOW at either level, runs
once and restarts only if the pin moves after it has started.

cal_sar is synthesised and routed by the stock OpenROAD flow on sky130hd at 20 MHz. Slack is read
one Liberty corner at a time with a 5% derate, and its self-checking testbench and reset test run on
the RTL and on the routed netlist with the kit's cell models (runs/logic.txt, runs/flow.txt). The
testbench sweeps the offset in both modes, starts a search on each of the first four falling edges
after reset in either mode, and moves MODE_LOW in reset, in IDLE, on each falling edge of a search,
after CAL_DONE with CLK running and stopped, and back and forth within one clock. The reset test
drives MODE_LOW at both levels. In the d_cosim block bench the restart comes 15.2 ns after the pin
at every corner, on the first falling edge, and the new search takes 350 ns
(runs/block_cal_sar_cosim_*.txt).

| parameter | value | limit |
|---|---|---|
| cells, area (fillers and taps left out) | 140, 1402.6 um2 on a 60 by 60 um die | |
| setup slack, worse of ss -40 C 1.60 V and ff -40 C 1.95 V | 2.393 ns | at least 0 |
| hold slack, worse of the two | 0.190 ns | at least 0 |
| routing, DRC and electrical violations | 0 | 0 |
| testbench failures, RTL and routed netlist | 0 in 2614 calibrations each | 0 |
| unknown or floating outputs after RST_N | 0 | 0 |

The kit has no fast library above 1.95 V, so hold at 1.98 V is not timed.

## Start-up procedure

The sequence below is the one that the mixer bench applies, with the supply ramp of the startup
bench in front of it. The two benches were not run as one transient, because the
mixer bench starts from a solved operating point.

1. Apply VDD with RST_N held low. The bias loop has a zero-current state, and its start-up path
   takes it out of that state. The startup bench ramps VDD from zero in 1 us with no operating
   point solved first and finds the tail at its operating value from 9 to 10 us at every corner
   in either mode, with the mode pin rising with the supply in the low mode
   (runs/ci_wignull_values.csv, rows bias_startup and bias_startup_low). Earlier instants were not measured, so
   calibration should not start until 10 us after the ramp starts.
2. Apply IREF (50 uA) together with VDD. The startup bench feeds it from a source that cannot
   raise its pin above the supply.
3. Start the LO at 285 mV per side and CLK at 20 MHz. The bench starts both at time zero, 10 ns
   before CAL_EN rises and 45 ns before the edge that samples it, and the IF offset settles within
   20 ns of the LO's start. Shorter lead times were not simulated.
4. Set MODE_LOW to the wanted mode and release RST_N. The bench pulses RST_N low from 2 to 6 ns,
   with MODE_LOW low or high from time zero. While RST_N is low the trim code is zero, CAL_DONE is low
   and CMP_EN is low, so the comparator stays in precharge. MODE_LOW may be at either level when
   RST_N rises and when CAL_EN is sampled, and the calibration then runs once in that mode.
5. Raise CAL_EN and keep it high. It is sampled on the falling CLK edge, where cal_sar also moves
   the code, so it must change away from that edge (the bench raises it 35 ns before the falling
   edge that samples it). The comparator fires on each rising edge and cal_sar takes each
   decision on the next falling edge. One start cycle sets CMP_EN, then the sign and six magnitude
   bits take seven decisions.
6. Wait for CAL_DONE. It rises on the seventh falling edge after the one that sampled CAL_EN, which
   is 350 to 400 ns after CAL_EN at 20 MHz depending on the phase of CAL_EN. The bench measured
   385.2 ns at every corner, and the IF offset had settled within 12 mV by then
   (runs/ci_wignull_values.csv, row calibration_time, extracted core), well inside the 500 ns of
   the calibration time row.

After CAL_DONE the code is held whatever CAL_EN does, as long as MODE_LOW keeps its level. CMP_EN
is cleared on the edge that sets CAL_DONE, and the comparator clock is a NAND of CLK and CMP_EN, so
the StrongARM stays in precharge and CLK may keep running. The if_kick row measures the IF with CLK
running over the clock period from 15 ns after CAL_DONE. With the mixer bench's imbalance the
high mode reads at most 0.058 mV there (runs/ci_wignull_values.csv, row if_kick). Where the search's
last decision clears the LSB, the trim DAC steps on the edge that raises CAL_DONE and is still
settling over the window, by an amount that depends on the steps before it, in either mode: the
low mode reads up to 0.255 mV at the corners with the bench's imbalance (runs/low_mixer_*.txt), and
the high mode with 38 uA drawn from IFP reads 0.110 mV at slow_cold and 0.125 mV at ss, 1.98 V,
-20 C, res and cap high (runs/if_kick_38ua_from_ifp_*.txt). This is listed as not met.
CLK may also be stopped after CAL_DONE. The logic testbench stops it at either level, but no
whole-circuit run does.

To change the gain mode, MODE_LOW is moved from a host register in the CLK domain, as CAL_EN is.
The analog blocks follow the pin at once, but cal_sar restarts the calibration only on the first
falling CLK edge that samples the new level. With CLK stopped after CAL_DONE, CAL_DONE stays high
and the DAC keeps the old mode's code until the first falling edge once CLK runs again. The host
must therefore run CLK after a mode change and keep it running until CAL_DONE rises again, 375 ns
after a pin launched on the rising edge at 20 MHz. A whole-circuit run at tt calibrates in the high
mode and raises MODE_LOW 35 ns after CAL_DONE: CAL_DONE falls 15.2 ns after the pin and rises
again 365.2 ns after it, with 0.09 mV left in the low mode (runs/mode_change_tt.txt, extracted
core).

To calibrate again in the same mode, RST_N must be pulsed low, which clears the code to zero, and
CAL_EN must be high on a falling CLK edge after RST_N is released. Note that CAL_EN is a level, so a
CAL_EN still high when RST_N rises starts a calibration on the first falling edge. No whole-circuit
run covers a second calibration. An offset beyond the trim range leaves the code at full scale in
the right direction and still raises CAL_DONE (runs/calibration_out_of_range_tt.txt stops at codes
63 and -63 with 43.1 and 43.4 mV left for 101.5 and 101.9 mV before trim, high mode, extracted
core).

## Plots

![LO sweep at three corners](lo_sweep_corners.png)

Gain against LO amplitude at the three corners, with each corner's knee (diamond) and the chosen
285 mV per side (star). Gilbert core extracted, other blocks schematic (runs/lo_sweep_tt.txt,
runs/lo_sweep_slow_cold.txt, runs/lo_sweep_fast_hot.txt). The sweep tables are kept beside their
runs as runs/lo_sweep_CORNER.csv.

![Two-tone IF spectrum at tt](iip3_spectrum_tt.png)

Differential IF spectrum of the iip3 bench at tt over its 100 ns coherent window from 60 ns, with the wanted
tones at 20 and 30 MHz and the IM3 products at 10 and 40 MHz. Gilbert core extracted, other blocks
schematic (runs/iip3_spectrum_tt.txt).

![Calibration waveform at tt](calibration_waveform_tt.png)

LO-cycle average of the differential IF in the mixer bench at tt, from the imposed offset through
calibration to the 1 MHz IF of the RF tone, with CAL_EN and CAL_DONE. The short excursions during
the search are the code steps on the falling CLK edges. Gilbert core extracted, other blocks
schematic (runs/calibration_waveform_tt.txt).

![Noise by device group at tt](noise_tt.png)

Shares of the output noise density at 1 MHz IF by device group, white and flicker, from the
model's .noise estimate at tt with the core extracted (runs/model_tt.txt), with the switches'
flicker at its transfer with the LO running and the RF path at the block-run gain. This is an
estimate from .noise, because ngspice has no periodic noise analysis.

## IF filter

The IF filter (circuits/if_filter.spice) is a second-order low-pass between the core's load nodes
and the IF pins: 2.5 pF of MIM across the load nodes, 400 ohm of res_high_po in series to each pin
with dummies beside them, and 1 pF across the pins, which works with the 1 pF pin loads of the
operating conditions. The trim DAC feeds the load nodes and the sense amplifier reads the pins.
It carries no DC current, so the gain at 1 MHz, the trim range and the IF level are those of the
loads alone. At tt in the high mode it takes the LO at the IF down by 38.2 dB without mismatch and
costs 1.18, 2.27 and 3.37 dB of two-tone gain at 20, 30 and 40 MHz, 0.42 dB of IIP3 and 0.25 dB of
model noise figure; behind the low mode's load it adds 33.2 dB and costs 2.35, 4.02 and 5.46 dB,
0.80 dB and 0.10 dB (runs/if_filter_compare_tt.txt, runs/if_filter_compare_low_tt.txt, extracted
core). It is not drawn, and its capacitors and resistors take about 2.2e3 um2 by hand.

## Gilbert core layout

The Gilbert core (gm pair, switching quad, two load pairs, dummies and guard ring) is drawn by a
klayout.db script. The gm pair is one row of two-finger units, 32 fingers a device, and the quad
two mirrored rows of 20 fingers a switch, each pair common-centroid, with every gate finger fed
from poly bars at both ends and every switch with one finger at a diffusion edge. The gm drains and
the IF drains are li strips tied to met3 straps over their own strips only, which leaves about
49 fF of wiring on each gm drain. The load row holds, in order, a dummy, the switched load of IFP,
the loads of IFP and IFN, the switched load of IFN and a dummy, all 5.73 um wide, so each pair
is mirrored about the core's centre line; the switched loads' upper ends are the core's LSWP and
LSWN ports. The core measures 55.87 by 43.08 um, 2407 um2. Its own sign-off configuration passes
DRC in KLayout and Magic, LVS, extraction, the iip3_extracted row at each corner and its layout
fault (runs/gilbert_core_signoff.txt). The tail mirror, input bias, load switch, trim DAC, IF
filter and sense amplifier are not drawn, so the area of the whole IP is not known yet.

![Gilbert core layout](gilbert_core_layout.png)

From schematic to extracted core the whole mixer loses 0.38 to 0.53 dB of two-tone gain, IIP3
rises by 0.39 dB, and the LO rejection without mismatch falls by 3.6 to 5.9 dB, to 106.6
to 112.1 dB (runs/extracted_vs_schematic.txt, two-tone and feedthrough benches without mismatch,
high mode).

## Not met yet

The pending list of the sign-off configuration holds every figure not yet met and every part not
yet built:

- On some search paths the IF still settles over the clock period from 15 ns after CAL_DONE by
  more than the 0.1 mV of the if_kick row, in either mode. Where the last decision clears the LSB,
  the trim DAC steps on the edge that raises CAL_DONE, and how far it is from settled in that
  window depends on the steps before it: the low-current mode reads up to 0.255 mV at the corners
  (0.236 mV at the crossings) with the bench's imbalance, and the high mode 0.110 mV at slow_cold
  and 0.125 mV at ss, 1.98 V, -20 C, res and cap high, with 38 uA drawn from IFP. It is the trim
  DAC's slow settling, not a clock kick.
- The trim DAC and the sense amplifier are not drawn yet, so their locked rows trim_range_drawn
  and sign_drawn are not run.
