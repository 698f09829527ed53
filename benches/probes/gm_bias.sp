gm_bias: shared-gate and split-gate bias of the inverter Gm unit
* gm_bias.sh reruns this deck at each corner by swapping the .lib, supply and temperature lines.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply = 1.8
.temp 27

* SIZES, um
* Unit and replicas share one finger, so the 1:4 ratio is a finger count;
* at tt a single 10 um device carries 22 % more than four 2.5 um fingers.
.param length = 0.5
.param wn_finger = 2.5
.param wp_finger = 2.5
.param fingers = 4

* BIAS
* ibias balances the unit at tt, where its V* = 2 Id/(gmn + gmp) is 0.075 V.
.param ibias = 4.8u
.param loop_gain = 1e4

* A: SHARED GATE, SWEPT
vsupply_a supply_a 0 {supply}
vgate_a gate_a 0 {supply/2}
vout_a out_a 0 {supply/2}
* ammeters
vn_a out_a drain_n_a 0
vp_a drain_p_a out_a 0
xn_a drain_n_a gate_a 0 0 sky130_fd_pr__nfet_01v8 w={wn_finger} l={length} m={fingers}
xp_a drain_p_a gate_a supply_a supply_a sky130_fd_pr__pfet_01v8 w={wp_finger} l={length} m={fingers}

* B: SHARED GATE FROM THE IBIAS REPLICA
vsupply_b supply_b 0 {supply}
ibias_b supply_b bias_b {ibias}
xreplica_b bias_b bias_b 0 0 sky130_fd_pr__nfet_01v8 w={wn_finger} l={length}
vout_b out_b 0 {supply/2}
* ammeters
vn_b out_b drain_n_b 0
vp_b drain_p_b out_b 0
xn_b drain_n_b bias_b 0 0 sky130_fd_pr__nfet_01v8 w={wn_finger} l={length} m={fingers}
xp_b drain_p_b bias_b supply_b supply_b sky130_fd_pr__pfet_01v8 w={wp_finger} l={length} m={fingers}

* C: SPLIT GATES, PMOS FROM A REPLICA LOOP
vsupply_c supply_c 0 {supply}
ibias_c supply_c bias_c {ibias}
xreplica_c bias_c bias_c 0 0 sky130_fd_pr__nfet_01v8 w={wn_finger} l={length}
* replica inverter and its loop
xreplica_n_c replica_out_c bias_c 0 0 sky130_fd_pr__nfet_01v8 w={wn_finger} l={length}
xreplica_p_c replica_out_c gate_p_c supply_c supply_c sky130_fd_pr__pfet_01v8 w={wp_finger} l={length}
* pmos gate rises with the replica output
vmiddle_c middle_c 0 {supply/2}
eloop_c gate_p_c middle_c replica_out_c middle_c {loop_gain}
* unit
vout_c out_c 0 {supply/2}
* ammeters
vn_c out_c drain_n_c 0
vp_c drain_p_c out_c 0
xn_c drain_n_c bias_c 0 0 sky130_fd_pr__nfet_01v8 w={wn_finger} l={length} m={fingers}
xp_c drain_p_c gate_p_c supply_c supply_c sky130_fd_pr__pfet_01v8 w={wp_finger} l={length} m={fingers}

* VALUES FOR THE CONTROL BLOCK
.csparam supply = {supply}
.csparam ibias = {ibias}

.control
set num_threads=1
echo "gm_bias: begin"
print supply ibias

* b and c: one operating point
op
let b_gate = v(bias_b)
let b_nmos = i(vn_b)
let b_pmos = i(vp_b)
let b_load = b_pmos - b_nmos
let b_supply = -i(vsupply_b)
let c_gate_n = v(bias_c)
let c_gate_p = v(gate_p_c)
let c_replica_out = v(replica_out_c)
let c_nmos = i(vn_c)
let c_pmos = i(vp_c)
let c_load = c_pmos - c_nmos
let c_supply = -i(vsupply_c)
print b_gate b_nmos b_pmos b_load b_supply
print c_gate_n c_gate_p c_replica_out c_nmos c_pmos c_load c_supply

* a: sweep the shared gate
* Bench c rides along in every sweep point; at full loop gain Newton fails
* on it each time, and its values are already read.
alter eloop_c gain = 1
* The window holds the balance at all three corners; wider, the pmos current
* goes flat at -40 C and its V* divides by zero.
dc vgate_a 0.4 1.1 1m
let current_n = i(vn_a)
let current_p = i(vp_a)
let imbalance = current_n - current_p
let vstar_unit = 2*current_n/(deriv(current_n) - deriv(current_p))
let vstar_n = 2*current_n/deriv(current_n)
let vstar_p = -2*current_p/deriv(current_p)
meas dc a_gate when imbalance=0
meas dc a_current find current_n when imbalance=0
meas dc a_vstar_unit find vstar_unit when imbalance=0
meas dc a_vstar_n find vstar_n when imbalance=0
meas dc a_vstar_p find vstar_p when imbalance=0

* a: thresholds at the balance point
alter vgate_a dc = a_gate
op
let a_vth_n = @m.xn_a.msky130_fd_pr__nfet_01v8[vth]
let a_vth_p = abs(@m.xp_a.msky130_fd_pr__pfet_01v8[vth])
let a_headroom = supply - a_vth_n - a_vth_p
let a_residual = i(vn_a) - i(vp_a)
print a_vth_n a_vth_p a_headroom a_residual
echo "gm_bias: end"
.endc

.end
