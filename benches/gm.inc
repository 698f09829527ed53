* Body of the gm bench, included by gm.sp under signoff and by gm_schematic.sp from gm.sh.
* The including deck brings the models, vdd, the temperature and gm_unit.

* IBIAS is the same at every corner; the diode is one finger of the unit's nmos.
.param ibias = 4.8u
.param finger = 5.5
.param length = 0.55
.param loop_gain = 1e4
.param baseband = 12.5meg
.param low = 2meg

* TEMPERATURE
* signoff sets the corner's temperature without a parameter, so it is read back from the
* simulator for the printed figure.
btemperature celsius 0 v=temper

* BIAS
vsupply vdd 0 {vdd}
ibias vdd vbn {ibias}
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w={finger} l={length}

* REPLICA LOOP, replica output held at VDD/2
* The filter keeps the loop to DC, so that the replica's noise does not reach VBP.
vmiddle middle 0 {vdd/2}
xreplica 0 replica_out vbn vbp vdd 0 gm_unit
eloop loop middle replica_out middle {loop_gain}
rfilter loop vbp 1meg noisy=0
cfilter vbp 0 1u

* BODY NOISE OF THE BIAS RESISTORS
* ngspice turns the voltage-dependent body of res_xhigh_po into a noiseless behavioural
* source. 4kTR is added in series with each bias port, with R read at the port below, so
* that a chain of segments counts as one resistor.
rsense_n sense_n 0 1meg
vsense_n sense_n 0 0
hnoise_n vbn_noisy vbn vsense_n 1meg
vprobe_n vbn_unit vbn_noisy dc 0 ac 0
rsense_p sense_p 0 1meg
vsense_p sense_p 0 0
hnoise_p vbp_noisy vbp vsense_p 1meg
vprobe_p vbp_unit vbp_noisy dc 0 ac 0

* UNIT, output held at VDD/2
vin in 0 dc 0 ac 1
vsupply_unit vdd_unit 0 {vdd}
vground_unit vss_unit 0 0
vout out 0 {vdd/2}
xunit in out vbn_unit vbp_unit vdd_unit vss_unit gm_unit

* OUTPUT CURRENT AS A VOLTAGE, for .noise
hcurrent current 0 vout 1

.csparam vdd = {vdd}
.csparam ibias = {ibias}
.csparam baseband = {baseband}
.csparam low = {low}

.control
set num_threads=1
set baseband = "$&baseband"
set low = "$&low"
print vdd ibias baseband low

* OPERATING POINT
op
let celsius = v(celsius)
let current_nmos = i(vground_unit)
let current_pmos = -i(vsupply_unit)
let load_current = i(vout)
let gate_n = v(vbn)
let gate_p = v(vbp)
print celsius current_nmos current_pmos load_current gate_n gate_p

* BIAS RESISTORS, from the port impedance at 1 kHz
alter vin acmag = 0
alter vprobe_n acmag = 1
ac lin 1 1k 1k
let bias_resistor_n = real(-1/i(vprobe_n))
print bias_resistor_n
set resistor_n = "$&bias_resistor_n"
alter vprobe_n acmag = 0
alter vprobe_p acmag = 1
ac lin 1 1k 1k
let bias_resistor_p = real(-1/i(vprobe_p))
print bias_resistor_p
set resistor_p = "$&bias_resistor_p"
alter vprobe_p acmag = 0
alter vin acmag = 1
alter rsense_n = $resistor_n
alter hnoise_n gain = $resistor_n
alter rsense_p = $resistor_p
alter hnoise_p gain = $resistor_p

* GM AND INPUT CAPACITANCE AT BASEBAND
ac lin 1 $baseband $baseband
let gm = mag(i(vout))
let vstar = 2*op1.current_pmos/gm
let input_capacitance = imag(-i(vin))/(2*pi*real(frequency))
print gm vstar input_capacitance

* NOISE REFERRED TO IN
noise v(current) vin lin 1 $low $low
let noise_density_low = inoise_spectrum
print noise_density_low
noise v(current) vin lin 1 $baseband $baseband 1
let noise_density = inoise_spectrum
let noise_power_density = inoise_spectrum^2
let share_resistors = (onoise_rsense_n^2 + onoise_rsense_p^2)/onoise_spectrum^2
print noise_density noise_power_density share_resistors

rusage time
.endc
