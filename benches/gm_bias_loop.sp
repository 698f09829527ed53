gm_bias_loop: replica-loop bias of the Gm units with one unit held at VDD/2
* gm_bias_loop.sh reruns this deck at each corner by swapping the .lib, supply,
* temperature and include lines.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply = 1.8
.temp 27
.include ../cells/gm_bias.spice

* BIAS
* IBIAS is fixed over corners and steps up by 10 % at step_time.
.param ibias = 4.8u
.param step_time = 200n
.param gate_resistor = 1meg

* The probe's loop gain of 1e4 sends ngspice into source stepping at ff_cold; 1e3 moves
* the ideal loop's unit current by under 0.01 %.
.param loop_gain = 1e3

* CELL UNDER TEST
vsupply supply 0 {supply}
ibias supply ibias dc {ibias} pulse({ibias} {1.1*ibias} {step_time} 1n 1n 1 2)
xbias ibias vbn vbp ro supply 0 gm_bias
xreplica ro vbn vbp supply 0 gm_replica16

* GM UNIT
vsupply_unit supply_unit 0 {supply}
rgate_nmos vbn gate_nmos {gate_resistor}
rgate_pmos vbp gate_pmos {gate_resistor}
vout out 0 {supply/2}
* ammeters
vnmos out drain_nmos 0
vpmos drain_pmos out 0
xunit_nmos drain_nmos gate_nmos 0 0 sky130_fd_pr__nfet_01v8 w={gm_unit_nmos_finger} l={gm_unit_length} m={gm_unit_fingers} mult={gm_unit_fingers}
xunit_pmos drain_pmos gate_pmos supply_unit supply_unit sky130_fd_pr__pfet_01v8 w={gm_unit_pmos_finger} l={gm_unit_length} m={gm_unit_fingers} mult={gm_unit_fingers}

* OPEN LOOP
* A second cell with the loop cut at the error amplifier's output, for the loop gain.
* Both probes are zero at DC, so this copy sits at the same operating point.
vsupply_open supply_open 0 {supply}
ibias_open supply_open ibias_open {ibias}
xopen ibias_open vbn_open vbp_open amplifier_open ro_open supply_open 0 gm_bias_open
xreplica_open ro_open vbn_open vbp_open supply_open 0 gm_replica16
vprobe vbp_open amplifier_open dc 0 ac 0
iprobe 0 vbp_open dc 0 ac 0
rgate_nmos_open vbn_open gate_nmos_open {gate_resistor}
rgate_pmos_open vbp_open gate_pmos_open {gate_resistor}
vout_open out_open 0 {supply/2}
xunit_nmos_open out_open gate_nmos_open 0 0 sky130_fd_pr__nfet_01v8 w={gm_unit_nmos_finger} l={gm_unit_length} m={gm_unit_fingers} mult={gm_unit_fingers}
xunit_pmos_open out_open gate_pmos_open supply_open supply_open sky130_fd_pr__pfet_01v8 w={gm_unit_pmos_finger} l={gm_unit_length} m={gm_unit_fingers} mult={gm_unit_fingers}

* IDEAL LOOP, AS IN THE EARLIER PROBE
* Case c of the gm_bias probe: a diode of the same size, one single-finger replica
* inverter and a controlled source for the loop, with a unit at VDD/2.
vsupply_ideal supply_ideal 0 {supply}
ibias_ideal supply_ideal vbn_ideal {ibias}
xdiode_ideal vbn_ideal vbn_ideal 0 0 sky130_fd_pr__nfet_01v8 w={gm_unit_nmos_finger} l={gm_unit_length}
xreplica_nmos_ideal ro_ideal vbn_ideal 0 0 sky130_fd_pr__nfet_01v8 w={gm_unit_nmos_finger} l={gm_unit_length}
xreplica_pmos_ideal ro_ideal vbp_ideal supply_ideal supply_ideal sky130_fd_pr__pfet_01v8 w={gm_unit_pmos_finger} l={gm_unit_length}
vmiddle_ideal middle_ideal 0 {supply/2}
eloop_ideal vbp_ideal middle_ideal ro_ideal middle_ideal {loop_gain}
vout_ideal out_ideal 0 {supply/2}
vnmos_ideal out_ideal drain_nmos_ideal 0
vpmos_ideal drain_pmos_ideal out_ideal 0
xunit_nmos_ideal drain_nmos_ideal vbn_ideal 0 0 sky130_fd_pr__nfet_01v8 w={gm_unit_nmos_finger} l={gm_unit_length} m={gm_unit_fingers}
xunit_pmos_ideal drain_pmos_ideal vbp_ideal supply_ideal supply_ideal sky130_fd_pr__pfet_01v8 w={gm_unit_pmos_finger} l={gm_unit_length} m={gm_unit_fingers}

* STARTING POINT
* Without these ngspice reaches the operating point only by gmin stepping.
.nodeset v(vbp)={supply/2-0.21} v(vbp_open)={supply/2-0.21} v(amplifier_open)={supply/2-0.21}
.nodeset v(vbp_ideal)={supply/2-0.21} v(ro_ideal)={supply/2}
.nodeset v(ro)={supply/2} v(ro_open)={supply/2}

* VALUES FOR THE CONTROL BLOCK
.csparam supply = {supply}
.csparam ibias = {ibias}
.csparam step_time = {step_time}

.control
set num_threads=1
echo "gm_bias_loop: begin"
print supply ibias

* OPERATING POINT
op
let ro_offset = v(ro) - supply/2
let vbn_dc = v(vbn)
let vbp_dc = v(vbp)
let unit_nmos = i(vnmos)
let unit_pmos = i(vpmos)
let unit_load = unit_pmos - unit_nmos
let bias_current = -i(vsupply)
let bias_power = supply*bias_current
let ideal_nmos = i(vnmos_ideal)
let ideal_pmos = i(vpmos_ideal)
let ideal_vbp = v(vbp_ideal)
let unit_to_ideal = unit_pmos/ideal_pmos
let open_vbp_shift = v(vbp_open) - v(vbp)
print ro_offset vbn_dc vbp_dc unit_nmos unit_pmos unit_load bias_current bias_power
print ideal_nmos ideal_pmos ideal_vbp unit_to_ideal open_vbp_shift

* The ideal loop's Miller capacitance is negative (the gate follows RO with gain), so
* it is switched off once read.
alter eloop_ideal gain = 0

* LOOP GAIN
* Double injection at the error amplifier's output (Middlebrook): a voltage run and a
* current run, combined as T = (Tv Ti - 1)/(Tv + Ti + 2), which holds with loading on
* both sides of the cut.
alter @vprobe[acmag] = 1
ac dec 20 1 10g
let voltage_ratio = -v(amplifier_open)/v(vbp_open)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 10g
let current_ratio = i(vprobe)/(1 - i(vprobe))
let loop = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let loop_magnitude = mag(loop)
let loop_phase = 180/pi*cph(loop)
let loop_gain_db = db(loop)[0]
meas ac unity_gain_frequency when loop_magnitude=1 fall=1
meas ac phase_at_unity find loop_phase at=unity_gain_frequency
meas ac phase_crossing when loop_phase=-180 fall=1
meas ac magnitude_at_crossing find loop_magnitude at=phase_crossing
let phase_margin = 180 + phase_at_unity
let gain_margin_db = -20*log10(magnitude_at_crossing)
print loop_gain_db unity_gain_frequency phase_margin phase_crossing gain_margin_db

* SETTLING AFTER THE IBIAS STEP
tran 0.5n 1.2u
let points = length(v(vbp))
let vbp_final = v(vbp)[points - 1]
meas tran vbp_before find v(vbp) at=$&step_time
let vbp_step = vbp_final - vbp_before
let band = 0.01*abs(vbp_step)
let vbp_error = abs(v(vbp) - vbp_final)
meas tran settled_at when vbp_error=band cross=last
let vbp_settling = settled_at - step_time
print vbp_step vbp_settling

rusage time
echo "gm_bias_loop: end"
.endc

.end
