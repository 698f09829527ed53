gm_array: Gm units of one weight set with their bias, DC into the output holders and the weights' rejection
* signoff supplies the models, {vdd} and the temperature. The BB nodes are driven at 0 V DC,
* the mixer's level, and the outputs are held at VDD/2 as the next stage holds them.

.param ibias = 4.8u
.param baseband = 12.5meg

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias {ibias}

* BB NODES
vbb0 bb0 0 dc 0 ac 1
vbb1 bb1 0 dc 0 ac 1
vbb2 bb2 0 dc 0 ac 1
vbb3 bb3 0 dc 0 ac 1
vbb4 bb4 0 dc 0 ac 1
vbb5 bb5 0 dc 0 ac 1
vbb6 bb6 0 dc 0 ac 1
vbb7 bb7 0 dc 0 ac 1

* OUTPUT HOLDERS
vip ip 0 {vdd/2}
vin in 0 {vdd/2}
vqp qp 0 {vdd/2}
vqn qn 0 {vdd/2}

xdut bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 ip in qp qn ibias vdd 0 gm_s1

* A guess at the bias nets spares the operating point a gmin search on the extracted array.
* Some mismatch samples with wire resistance need more than ngspice's 100 Newton steps from
* the guess. KLU solves the 70000 resistors of that netlist where the default sparse solver
* took 45 minutes and ended on a wrong operating point in one sample.
.nodeset v(xdut.vbn)=0.64 v(xdut.vbp)={0.4*vdd} v(xdut.ro)={vdd/2}
.options itl1=1000 klu

.csparam baseband = {baseband}

.control
set num_threads=1
set baseband = "$&baseband"

* DC
op
let load_ip = i(vip)
let load_in = i(vin)
let load_qp = i(vqp)
let load_qn = i(vqn)
let loads = vector(4)
let loads[0] = abs(load_ip)
let loads[1] = abs(load_in)
let loads[2] = abs(load_qp)
let loads[3] = abs(load_qn)
let load_max = vecmax(loads)
let supply_current = -i(vsupply)
let power = supply_current*v(vdd)
print load_ip load_in load_qp load_qn load_max supply_current power

* WEIGHTS
* The BB phases of a tone at harmonic h of the LO step by -45 h degrees from node to node.
foreach harmonic 1 3 5
  foreach node 1 2 3 4 5 6 7
    let phase = -45*$harmonic*$node
    alter vbb$node acphase = $&phase
  end
  ac lin 1 $baseband $baseband
  let output = mag(i(vip) - i(vin))
  set i_$harmonic = "$&output"
  let output = mag(i(vqp) - i(vqn))
  set q_$harmonic = "$&output"
end
let gm_i = $i_1
let gm_q = $q_1
let hrr3_i = db($i_1/$i_3)
let hrr3_q = db($q_1/$q_3)
let hrr5_i = db($i_1/$i_5)
let hrr5_q = db($q_1/$q_5)
print gm_i gm_q hrr3_i hrr3_q hrr5_i hrr5_q
rusage time
.endc

.end
