gm_bias_mismatch: DC load current of Gm units under the kit's mismatch models, one sample a run
* gm_bias_mismatch.sh reruns this deck once per seed by swapping the seed and include lines.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.options seed=1
.param supply = 1.8
.temp 27
.include ../cells/gm_bias.spice

* BIAS
.param ibias = 4.8u
.param gate_resistor = 1meg

* CELL UNDER TEST
vsupply supply 0 {supply}
ibias supply ibias {ibias}
xbias ibias vbn vbp ro supply 0 gm_bias
xreplica ro vbn vbp supply 0 gm_replica16

* GM UNITS
* The kit divides each device's Vth draw by sqrt(l w mult). The common unit's mult is so
* large that it draws nothing, so it reads only the error that the bias cell gives every
* unit. The other unit (the _own devices) draws its own mismatch, as a unit of the array
* does.
.param no_mismatch = 1e12
vsupply_unit supply_unit 0 {supply}
rgate_nmos vbn gate_nmos {gate_resistor}
rgate_pmos vbp gate_pmos {gate_resistor}
vout out 0 {supply/2}
vnmos_own out drain_nmos_own 0
vpmos_own drain_pmos_own out 0
xnmos_own drain_nmos_own gate_nmos 0 0 sky130_fd_pr__nfet_01v8 w={gm_unit_nmos_finger} l={gm_unit_length} m={gm_unit_fingers} mult={gm_unit_fingers}
xpmos_own drain_pmos_own gate_pmos supply_unit supply_unit sky130_fd_pr__pfet_01v8 w={gm_unit_pmos_finger} l={gm_unit_length} m={gm_unit_fingers} mult={gm_unit_fingers}
vnmos_common out drain_nmos_common 0
vpmos_common drain_pmos_common out 0
xnmos_common drain_nmos_common gate_nmos 0 0 sky130_fd_pr__nfet_01v8 w={gm_unit_nmos_finger} l={gm_unit_length} m={gm_unit_fingers} mult={no_mismatch}
xpmos_common drain_pmos_common gate_pmos supply_unit supply_unit sky130_fd_pr__pfet_01v8 w={gm_unit_pmos_finger} l={gm_unit_length} m={gm_unit_fingers} mult={no_mismatch}

.nodeset v(vbp)={supply/2-0.21} v(ro)={supply/2}

.csparam supply = {supply}

.control
set num_threads=1
echo "gm_bias_mismatch: begin"
op
let ro_offset = v(ro) - supply/2
let vbn_dc = v(vbn)
let vbp_dc = v(vbp)
let own_nmos = i(vnmos_own)
let own_pmos = i(vpmos_own)
let own_load = own_pmos - own_nmos
let common_nmos = i(vnmos_common)
let common_pmos = i(vpmos_common)
let common_load = common_pmos - common_nmos
print ro_offset vbn_dc vbp_dc own_nmos own_pmos own_load common_nmos common_pmos common_load
rusage time
echo "gm_bias_mismatch: end"
.endc

.end
