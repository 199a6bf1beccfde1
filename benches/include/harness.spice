* Wignull on its testbench nets: supply, reference current, IF loads

VDD VDD 0 {vdd}
XIREF IREF iref_source
CIFP IFP 0 1p
CIFN IFN 0 1p
XDUT VDD 0 RFP RFN LOP LON IREF CLK IFP IFN CMP CMP_EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 wignull
