IF filter block bench: transfer behind the core's loads at 380 and 680 ohm, against the loads alone
.include $ROOT/circuits/if_filter.spice
.include $ROOT/circuits/sense_amp.spice

VDD VDD 0 {vdd}

* LOAD NODES
* 215 fF a side is the differential capacitance at the load nodes of the whole circuit at tt, the
* extracted core, the trim DAC and their route, with the filter off and the LO frozen (213 fF at
* the LO zero crossing, 217 fF at its peak). 680 ohm is the load of the low-current mode, whose
* switched branch adds its own capacitance, not counted here.
.param node_f = 215f
.subckt load_node VDD NODEP NODEN load=380
RLOADP VDD NODEP {load}
RLOADN VDD NODEN {load}
CNODEP NODEP 0 {node_f}
CNODEN NODEN 0 {node_f}
IP 0 NODEP dc 0 ac 0.5
IN 0 NODEN dc 0 ac 0.5 180
.ends load_node

* PINS
* the route to the pins, the testbench's 1 pF and the sense amplifier in precharge
.subckt pins VDD IFP IFN
CWIFP IFP 0 30f
CWIFN IFN 0 30f
CIFP IFP 0 1p
CIFN IFN 0 1p
XSENSE VDD 0 IFP IFN 0 0 CMP sense_amp
.ends pins

* 380 OHM
XLOAD380 VDD LOADP380 LOADN380 load_node load=380
XFILTER380 0 LOADP380 LOADN380 IFP380 IFN380 if_filter
XPINS380 VDD IFP380 IFN380 pins
XPLAIN380 VDD PLAINP380 PLAINN380 load_node load=380
XPLAINPINS380 VDD PLAINP380 PLAINN380 pins

* 680 OHM
XLOAD680 VDD LOADP680 LOADN680 load_node load=680
XFILTER680 0 LOADP680 LOADN680 IFP680 IFN680 if_filter
XPINS680 VDD IFP680 IFN680 pins
XPLAIN680 VDD PLAINP680 PLAINN680 load_node load=680
XPLAINPINS680 VDD PLAINP680 PLAINN680 pins

.control
op
* 1 to 40 MHz in 1 MHz steps, then the LO
ac lin 40 1e6 40e6
let failed = 0
let filtered380 = mag(v(ifp380, ifn380))
let plain380 = mag(v(plainp380, plainn380))
let filtered680 = mag(v(ifp680, ifn680))
let plain680 = mag(v(plainp680, plainn680))
ac lin 1 2.4e9 2.4e9

* TRANSFER OVER THE LOADS ALONE
* Each change is the filter's transfer at one IF over that of the loads alone, both against 1 MHz.
* The rejection gain is what the filter adds to the IF at 10 MHz over the LO at 2.4 GHz, and
* if_over_lo that ratio with the filter, which moves with the load as the mixer's LO rejection does
* for the same chopped offset current.
let filtered = ac1.filtered380
let plain = ac1.plain380
let lo_filtered = mag(v(ifp380, ifn380))
let lo_plain = mag(v(plainp380, plainn380))
if (filtered[0] <= 0) | (plain[0] <= 0) | (lo_filtered <= 0) | (lo_plain <= 0)
  echo "Error: no transfer at 380 ohm"
  let failed = failed + 1
end
let if_ohm_380 = filtered[0]
let change_20mhz_380_db = db(filtered[19]/filtered[0]) - db(plain[19]/plain[0])
let change_30mhz_380_db = db(filtered[29]/filtered[0]) - db(plain[29]/plain[0])
let change_40mhz_380_db = db(filtered[39]/filtered[0]) - db(plain[39]/plain[0])
let rejection_gain_380_db = db(filtered[9]/lo_filtered) - db(plain[9]/lo_plain)
let if_over_lo_380_db = db(filtered[9]/lo_filtered)
print if_ohm_380 change_20mhz_380_db change_30mhz_380_db change_40mhz_380_db rejection_gain_380_db if_over_lo_380_db

let filtered = ac1.filtered680
let plain = ac1.plain680
let lo_filtered = mag(v(ifp680, ifn680))
let lo_plain = mag(v(plainp680, plainn680))
if (filtered[0] <= 0) | (plain[0] <= 0) | (lo_filtered <= 0) | (lo_plain <= 0)
  echo "Error: no transfer at 680 ohm"
  let failed = failed + 1
end
let if_ohm_680 = filtered[0]
let change_20mhz_680_db = db(filtered[19]/filtered[0]) - db(plain[19]/plain[0])
let change_30mhz_680_db = db(filtered[29]/filtered[0]) - db(plain[29]/plain[0])
let change_40mhz_680_db = db(filtered[39]/filtered[0]) - db(plain[39]/plain[0])
let rejection_gain_680_db = db(filtered[9]/lo_filtered) - db(plain[9]/lo_plain)
let if_over_lo_680_db = db(filtered[9]/lo_filtered)
print if_ohm_680 change_20mhz_680_db change_30mhz_680_db change_40mhz_680_db rejection_gain_680_db if_over_lo_680_db

if failed > 0
  quit 1
end
quit
.endc

.end
