* Wignull top: 2.4 GHz double-balanced Gilbert down-conversion mixer with IF offset trim

* GATE RESISTANCE (estimated)
* The kit's MOS models have no gate resistance and the core's extraction is capacitance only, so
* the drawn gates' poly and contact resistance is placed here, between the feeds and the core,
* where the schematic and the extraction both see it. The values are what layout/gilbert_core.py
* prints: Rsh W / (12 nf^2 L) for fingers contacted at both ends, plus the poly contacts in
* parallel. gate_ohm_rf is one gm device; gate_ohm_lo is two switches in parallel on one LO node.
.param gate_ohm_rf = 4.71
.param gate_ohm_lo = 2.48

.subckt wignull VDD VSS RFP RFN LOP LON IREF CLK IFP IFN CMP CMP_EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MODE_LOW

XBIAS VDD VSS IREF TAIL VBP IBDAC GMDP GMDN MODE_LOW tail_mirror
XINPUT VDD VSS VBP RFP RFN LOP LON RFFP RFFN LOFP LOFN input_bias
XCORE VDD VSS RFGP RFGN LOGP LOGN TAIL GMDP GMDN LOADP LOADN LSWP LSWN gilbert_core
XLOADSW VDD VSS MODE_LOW LSWP LSWN load_switch
XTRIM VDD VSS LOADP LOADN IBDAC TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_dac
XFILTER VSS LOADP LOADN IFP IFN if_filter
XSENSE VDD VSS IFP IFN CLK CMP_EN CMP sense_amp

RGRFP RFFP RFGP {gate_ohm_rf}
RGRFN RFFN RFGN {gate_ohm_rf}
RGLOP LOFP LOGP {gate_ohm_lo}
RGLON LOFN LOGN {gate_ohm_lo}

* WIRE LOADS (estimated)
* block-to-block routes; pins carry their own pad loads in the testbench
CWTAIL TAIL VSS 20f
CWLOADP LOADP VSS 30f  $ core to the trim DAC and the filter
CWLOADN LOADN VSS 30f
CWIFP IFP VSS 30f  $ filter to the sense amplifier and the pins
CWIFN IFN VSS 30f
CWLSWP LSWP VSS 15f
CWLSWN LSWN VSS 15f
CWRFFP RFFP VSS 10f
CWRFFN RFFN VSS 10f
CWLOFP LOFP VSS 15f
CWLOFN LOFN VSS 15f

.ends wignull
