<!-- copied by make ci-tables from /work/ci20/build/signoff/wignull/spec/table.md -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit: about 30 mV of IF imbalance imposed by the bench, calibration, then conversion of -30 dBm at 2.401 GHz | at most 12 | 0.089 | mV | tt | 0.089 | 0.089 | met on the schematic |
| the same whole-circuit run at every corner | at most 12 | 0.621 | mV | slow_cold | 0.089 | 0.621 | met on the schematic |
| differential IF over differential RF port voltage at 1 MHz IF after calibration, every corner, extracted core | at least 6, at most 14 | 12.796 | dB | slow_cold | 8.519 | 12.796 | met on the schematic |
| tail current after a supply ramp from zero with no operating point solved first, over its operating-point value; the bias loop has a zero-current state | at least 0.95, at most 1.05 | 1 | ratio | slow_cold | 1 | 1 | met on the schematic |
| two tones at 2.420 and 2.430 GHz, -25 dBm available each, LO 2.4 GHz, worse of IM3 at 10 and 40 MHz | at least -8 | -5.61 | dBm | slow_cold | -5.61 | -3.69 | met on the schematic |
| magnitude of the differential IF offset after calibration, comparator offset included, RF source at zero, LO running | at most 12 | 3.2695 | mV | tt sample 2 | 0.37133 | 3.2695 | met on the schematic |
| enable to the later of calibration done and the IF offset settling within 12 mV for good, whole circuit with the imposed imbalance | at most 500 | 385.2 | ns | tt | 385.2 | 385.2 | met on the schematic |
| SSB noise figure at 1 MHz IF, estimated from .noise | at most 18 | 16.73 | dB | tt | 16.73 | 16.73 | met on the schematic |
| average supply current with the LO running; LO drive power comes from the bench | at most 5 | 3.6702 | mA | tt | 3.6702 | 3.6702 | met on the schematic |
| magnitude of model conversion gain minus the conversion gain of the whole mixer with the Gilbert core extracted, at the same corner | at most 0.5 | 0.109 | dB | tt | 0.09 | 0.109 | met on the schematic |
| wanted IF at -30 dBm input over LO feedthrough at the IF output, after mismatch | at least 50 | 59.07 | dB | tt sample 10 | 59.07 | 77.8 | met on the schematic (stretch) |
| self-checking RTL testbench around a model of the offset loop | at most 0 | 0 | count | tt | 0 | 0 | met |
| outputs unknown after reset | at most 0 | 0 | count | tt | 0 | 0 | met |
| routing and DRC violations of the routed calibration logic | at most 0 | 0 | count | tt | 0 | 0 | met |
| worst setup slack of the routed calibration logic | at least 0 | 2.393 | ns | tt | 2.393 | 2.393 | met |
| worst hold slack of the routed calibration logic | at least 0 | 0.19 | ns | tt | 0.19 | 0.19 | met |
| smaller of the two IF offset shifts at plus and minus full-scale code, against code zero | at least 40 | 44.303 | mV | fast_hot | 44.303 | 60.886 | met on the schematic |
| gain at the chosen LO amplitude lies within 1 dB of the highest gain of the sweep | at most 1 | 0.657 | dB | tt | 0.657 | 0.657 | met on the schematic |
| the knee of the gain plateau lies at least one step inside the 50 to 700 mV sweep | at least 1 | 4 | count | tt | 4 | 4 | met on the schematic |
| largest LO-cycle average of the differential IF away from its median over the CLK period from 15 ns after CAL_DONE to the RF start, with CLK still running | at most 0.1 | 0.0575 | mV | slow_cold | 0.0089 | 0.0575 | met on the schematic |
| IF offset after calibration with about 30 mV imposed by drawing current from IFN, the pin opposite to the mixer bench's imbalance | at most 12 | 0.60015 | mV | slow_cold imposed_mv=30 | 0.34679 | 0.60015 | met on the schematic |
| model: share of 10,000 mismatch draws of offset, comparator offset and DAC steps that the SAR search leaves within the residual offset limit | at least 99 | 100 | % | tt | 100 | 100 | met on the schematic |
| average supply current in the low-current mode with the LO running | at most 2 | 1.8778 | mA | tt | 1.8778 | 1.8778 | met on the schematic |
| supply current of the low-current mode over that of the high mode, both from one run | at most 0.55 | 0.51164 | ratio | tt | 0.51164 | 0.51164 | met on the schematic |
| low-current mode: differential IF over differential RF port voltage at 1 MHz IF after calibration | at least 6, at most 14 | 12.968 | dB | slow_cold mode_low=1 | 8.477 | 12.968 | met on the schematic |
| low-current mode: IF offset after calibration from the mixer bench's imposed imbalance | at most 12 | 1.44 | mV | slow_cold mode_low=1 | 0.131 | 1.44 | met on the schematic |
| low-current mode: enable to the later of calibration done and the IF offset settling within 12 mV for good | at most 500 | 385.2 | ns | tt mode_low=1 | 385.2 | 385.2 | met on the schematic |
| low-current mode: two tones at 2.420 and 2.430 GHz, -25 dBm available each, worse of IM3 at 10 and 40 MHz | at least -8 | -6.26 | dBm | slow_cold mode_low=1 | -6.26 | -3.29 | met on the schematic |
| low-current mode: magnitude of the IF offset after calibration, comparator offset included, RF at zero, LO running | at most 12 | 2.5101 | mV | tt mode_low=1 sample 5 | 0.24708 | 2.5101 | met on the schematic |
| low-current mode: tail current after a supply ramp from zero, with the mode pin rising with the supply, over its operating-point value | at least 0.95, at most 1.05 | 1 | ratio | slow_cold mode_low=1 | 1 | 1 | met on the schematic |
| low-current mode: smaller of the two IF offset shifts at plus and minus full-scale code, against code zero | at least 40 | 84.226 | mV | fast_hot mode_low=1 | 84.226 | 107.29 | met on the schematic |
| model, low-current mode: SSB noise figure at 1 MHz IF, estimated from .noise | at most 20 | 19.19 | dB | tt mode_low=1 | 19.19 | 19.19 | met on the schematic |
| low-current mode: magnitude of the model's conversion gain minus that of the whole mixer with the Gilbert core extracted, at the same corner | at most 0.5 | 0.041 | dB | slow_cold mode_low=1 | 0.009 | 0.041 | met on the schematic |
| model, low-current mode: share of 10,000 mismatch draws that the SAR search leaves within the residual offset limit | at least 99 | 100 | % | tt mode_low=1 | 100 | 100 | met on the schematic |
