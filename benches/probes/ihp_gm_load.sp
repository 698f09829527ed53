ihp_gm_load: input capacitance of an estimated SG13G2 Gm unit on a BB node
* Until the SG13G2 unit is drawn, the unit is the SKY130 one on SG13G2 devices. The nmos and
* pmos have four 5.5 um fingers at L 0.5 um, and each gate is AC-coupled from IN through a
* 24 by 24 um cap_cmim and biased from a diode copy through 1 Mohm, with 20 uA a device.
.param ibias = 20u
.param finger = 5.5u
.param length = 0.5u

* SUPPLY, OUTPUT HELD AT VDD/2
vsupply vdd 0 {vdd}
vout out 0 {vdd/2}
vin in 0 dc 0 ac 1

* BIAS
ibn vdd vbn {ibias}
xdn vbn vbn 0 0 sg13_lv_nmos w={finger} l={length} ng=1 m=4
ibp vbp 0 {ibias}
xdp vbp vbp vdd vdd sg13_lv_pmos w={finger} l={length} ng=1 m=4
rbn vbn gaten 1meg
rbp vbp gatep 1meg

* UNIT
xcn gaten in cap_cmim w=24u l=24u
xcp gatep in cap_cmim w=24u l=24u
xmn out gaten 0 0 sg13_lv_nmos w={finger} l={length} ng=1 m=4
xmp out gatep vdd vdd sg13_lv_pmos w={finger} l={length} ng=1 m=4

.control
set num_threads=1
op
let unit_current_ua = 1e6*(-i(vsupply) - 2*20e-6)
print unit_current_ua
ac lin 1 12.5meg 12.5meg
let cgm_unit_ff = 1e15*imag(-i(vin))/(2*pi*12.5e6)
let gm_unit_us = 1e6*abs(i(vout))
print cgm_unit_ff gm_unit_us
.endc

.end
