# Wignull

Wignull is a 2.4 GHz double-balanced Gilbert down-conversion mixer in SKY130 for the low-IF
Bluetooth receiver of a body-worn patch. An nfet transconductor pair on a cascoded-mirror tail
feeds an nfet switching quad with res_high_po loads. At start-up a StrongARM comparator reads the
sign of the filtered IF offset, and a successive-approximation search sets a sign-plus-6-bit pfet
current DAC into the load nodes until the offset is nulled.

The switch gates are biased near threshold from a replica stack, and the LO runs at the knee of
the gain plateau rather than at peak gain. The LO sweep fixes that amplitude at 250 mV peak per
side at the LO pins, and every bench uses it.

## Block diagram

```
 RFP/RFN ──> input_bias (100 ohm termination, MIM couplers, RF CM replica) ──> gm pair gates
 LOP/LON ──> input_bias (MIM couplers, LO CM replica) ─────────────────────> quad gates
 IREF ─────> tail_mirror ──> 2 mA tail, replica legs, 25 uA DAC reference
             gilbert_core (gm pair, quad, RL) ──> IFP/IFN
 IFP/IFN ──> sense_amp (RC filter, StrongARM, SR latch) ──> CMP ──> cal_sar ──> TRIM[6:0]
 TRIM[6:0] ──> trim_dac (sign-steered binary pfet cells) ──> IFP/IFN
 CLK ──────> sense_amp clock buffer and cal_sar
```

| block | file | contents |
|---|---|---|
| Gilbert core | circuits/gilbert_core.spice | gm pair 100/0.15, quad 80/0.15, two 470 ohm res_high_po loads |
| tail mirror | circuits/tail_mirror.spice | 50 uA reference, cascoded nfet mirror to a 2.0 mA tail, bias legs |
| input bias | circuits/input_bias.spice | 100 ohm res_generic_po termination, cap_mim_m3_1 couplers, res_high_po gate feeds, RF and LO common-mode replicas |
| trim DAC | circuits/trim_dac.spice | sign plus 6 binary pfet cells of 2.5 uA units (155 uA full scale), bit drivers |
| sense amplifier | circuits/sense_amp.spice | 1.5 kohm and 1 pF filter per side, StrongARM, NAND SR latch, clock buffer |
| top level | circuits/wignull.spice | the five blocks wired to the pins |
| calibration logic | rtl/cal_sar.sv | SAR search, sign first, then six magnitude bits |

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFP, RFN | input | 100 ohm differential, 0 V DC |
| LOP, LON | input | 2.4 GHz, AC coupled and unterminated, 250 mV peak per side at the pins from 50 ohm per side |
| IREF | input | 50 uA sunk by the IP |
| CLK | input | 20 MHz calibration clock |
| RST_N | input, logic | asynchronous reset, clears the code to zero and CAL_DONE low |
| CAL_EN | input, logic | a rising level, sampled on the falling CLK edge, starts one calibration |
| CAL_DONE | output, logic | high when the code is final |
| IFP, IFN | output | DC-coupled IF, 1 pF load per side |
| CMP, TRIM[6:0] | internal | comparator decision to cal_sar, and the trim code (TRIM[6] sign) to trim_dac |

The comparator fires on the rising CLK edge, and cal_sar moves the code on the falling edge. One
start cycle and seven decisions take eight clocks. The code is held after CAL_DONE whatever
CAL_EN does.

## Results

RESULTS_TABLE

## Using it

Two commands do everything on a fresh machine. The first runs the main job, the whole mixer at
the typical corner, and prints its figures. The second builds everything from source, runs the
Python tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

```
make mixer
make test
```

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`),
together with ngspice 45, Verilator and Python 3. Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending,
which holds every figure not yet met and every part not yet built, each with its reason.
.ci/run is the CI script. It installs the system packages that it uses, runs with an empty HOME
and calls `make test`.

Longer runs are make targets whose output goes to runs/, failures included:

| target | what it runs |
|---|---|
| `make lo-plot` | the LO sweep at tt, and doc/lo_sweep.png from it |
| `make sweeps` | the LO sweep at slow_cold and fast_hot, and iip3 at slow_cold |
| `make bench-times` | one nominal run of each bench at tt, with its run time |
| `make blocks` | each block bench in benches/blocks at every corner |

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | hand-written SPICE subcircuits, one block a file |
| rtl/ | cal_sar and its d_cosim wrapper with one input and one output vector |
| benches/ | ngspice decks of the whole circuit, their Python post scripts, shared sources in include/, block benches in blocks/ |
| wignull/ | measurement package (sine fit, coherent spectrum, IIP3, cycle averages, knee of the sweep) |
| tests/ | pytest tests, written test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | wignull.toml, the locked limits, and the pending list |
| doc/ | design review, design notes, plots |
| runs/ | recorded runs that CI does not make |
| tools/ | block bench runner, run recorder, plot script |
