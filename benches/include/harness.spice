* Wignull on its testbench nets: supply, reference current, IF loads, gain mode

VDD VDD 0 {vdd}
XIREF IREF iref_source
CIFP IFP 0 1p
CIFN IFN 0 1p

* GAIN MODE
* mode_low = 1 selects the low-current mode
.param mode_low = 0
VMODE NMODE 0 {vdd*mode_low}
RMODE NMODE MODE_LOW 100

XDUT VDD 0 RFP RFN LOP LON IREF CLK IFP IFN CMP CMP_EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MODE_LOW wignull
