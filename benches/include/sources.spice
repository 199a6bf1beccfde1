* Testbench sources with the source impedances of the pins

* LO AMPLITUDE
* Peak volts per side at the LO pins, at the knee of the LO sweep. The pins are
* unterminated, so lo_drive sets its open-circuit voltage to land this at the pins.
.param lo_amp = 0.285

* LO, 50 OHM PER SIDE
* The 2 pF couplers and the switch gates pull the pins about 5.3% below the
* open-circuit voltage at 2.4 GHz, so the source is set that much higher.
.subckt lo_drive LOP LON amp=0.2 freq=2.4g
VLOP NLOP 0 sin(0 {amp*lo_emf_scale} {freq})
VLON NLON 0 sin(0 {-amp*lo_emf_scale} {freq})
RLOP NLOP LOP 50
RLON NLON LON 50
.ends lo_drive
.param lo_emf_scale = 1.056

* RF, 100 OHM DIFFERENTIAL
* Available power dbm into a matched 100 ohm port needs an open-circuit peak of sqrt(8*100*P).
.subckt rf_drive RFP RFN dbm=-30 freq=2.401g delay=0
VRFP NRFP 0 sin(0 {0.5*sqrt(0.8*pow(10, dbm/10))} {freq} {delay})
VRFN NRFN 0 sin(0 {-0.5*sqrt(0.8*pow(10, dbm/10))} {freq} {delay})
RRFP NRFP RFP 50
RRFN NRFN RFN 50
.ends rf_drive

* TWO TONES
.subckt rf_two_tone RFP RFN dbm=-25 freq1=2.42g freq2=2.43g
VRFP1 NRFP1 0 sin(0 {0.5*sqrt(0.8*pow(10, dbm/10))} {freq1})
VRFP2 NRFP NRFP1 sin(0 {0.5*sqrt(0.8*pow(10, dbm/10))} {freq2})
VRFN1 NRFN1 0 sin(0 {-0.5*sqrt(0.8*pow(10, dbm/10))} {freq1})
VRFN2 NRFN NRFN1 sin(0 {-0.5*sqrt(0.8*pow(10, dbm/10))} {freq2})
RRFP NRFP RFP 50
RRFN NRFN RFN 50
.ends rf_two_tone

* REFERENCE CURRENT, 50 UA INTO THE PIN FROM 1 MOHM AND 1 PF
* The pin sits at 0.616 to 0.710 V over the corners (runs/op_*.txt), and the 1 Mohm returns
* V/1Meg of the source's current to VSS, so the source gives 50 uA plus that at 0.66 V:
* 50 uA into the pin within 0.05 uA, as the datasheet's operating conditions give it.
.param iref_pin = 50u
.param iref_pin_v = 0.66
.subckt iref_source IREF
IREF 0 IREF {iref_pin + iref_pin_v/1Meg}
RIREF IREF 0 1Meg
CIREF IREF 0 1p
.ends iref_source

* CALIBRATION CLOCK, 50 OHM, 200 PS EDGES
.subckt clock_drive CLK period=50n delay=0
VCLK NCLK 0 pulse(0 {vdd} {delay} 200p 200p {period/2-200p} {period})
RCLK NCLK CLK 50
.ends clock_drive
