* Wignull top: 2.4 GHz double-balanced Gilbert down-conversion mixer with IF offset trim

.subckt wignull VDD VSS RFP RFN LOP LON IREF CLK IFP IFN CMP CMP_EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

XBIAS VDD VSS IREF TAIL VBP IBDAC GMDP GMDN tail_mirror
XINPUT VDD VSS VBP RFP RFN LOP LON RFGP RFGN LOGP LOGN input_bias
XCORE VDD VSS RFGP RFGN LOGP LOGN TAIL GMDP GMDN IFP IFN gilbert_core
XTRIM VDD VSS IFP IFN IBDAC TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_dac
XSENSE VDD VSS IFP IFN CLK CMP_EN CMP sense_amp

* WIRE LOADS (estimated)
* block-to-block routes; pins carry their own pad loads in the testbench
CWTAIL TAIL VSS 20f
CWIFP IFP VSS 30f
CWIFN IFN VSS 30f
CWRFGP RFGP VSS 10f
CWRFGN RFGN VSS 10f
CWLOGP LOGP VSS 15f
CWLOGN LOGN VSS 15f

.ends wignull
