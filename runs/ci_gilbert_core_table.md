<!-- copied by make ci-tables from /work/ci20/build/signoff/gilbert_core/spec/table.md -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| two tones at 2.420 and 2.430 GHz, -25 dBm available each, LO 2.4 GHz, worse of IM3 at 10 and 40 MHz; whole mixer with the drawn Gilbert core extracted | at least -8 | -5.61 | dBm | slow_cold | -5.61 | -3.69 | met |
