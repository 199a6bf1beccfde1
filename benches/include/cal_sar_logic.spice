.subckt cal_sar_logic VDD VSS CLK RST_N CAL_EN CMP CAL_DONE CMP_EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 MODE_LOW

* INPUT BRIDGES
* in_low = in_high puts one threshold at mid-supply and never reports an unknown level
AIN [%vd(CLK VSS) %vd(RST_N VSS) %vd(CAL_EN VSS) %vd(CMP VSS) %vd(MODE_LOW VSS)] [DCLK DRST_N DCAL_EN DCMP DMODE_LOW]
+ cal_sar_in
.model cal_sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* LOGIC
* d_cosim orders each vector MSB first, so din = {MODE_LOW, CLK, RST_N, CAL_EN, CMP} and dout = {CMP_EN, CAL_DONE, TRIM[6:0]}
* The deck defines the model cal_sar_sim, because $ROOT is filled in only in the deck itself.
ASAR [DMODE_LOW DCLK DRST_N DCAL_EN DCMP] [DCMP_EN DCAL_DONE DTRIM6 DTRIM5 DTRIM4 DTRIM3 DTRIM2 DTRIM1 DTRIM0] cal_sar_sim

* OUTPUT BRIDGES
AOUT [DCMP_EN DCAL_DONE DTRIM6 DTRIM5 DTRIM4 DTRIM3 DTRIM2 DTRIM1 DTRIM0]
+ [%vd(CMP_EN VSS) %vd(CAL_DONE VSS) %vd(TRIM6 VSS) %vd(TRIM5 VSS) %vd(TRIM4 VSS) %vd(TRIM3 VSS) %vd(TRIM2 VSS) %vd(TRIM1 VSS) %vd(TRIM0 VSS)]
+ cal_sar_out
.model cal_sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends cal_sar_logic
