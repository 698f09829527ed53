rsw: small-signal on-resistance of one mixer switch and of Rp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.8
.temp 27

* SWITCHES, gate at VDD, drain, source and bulk at 0 V
vgate gate 0 {vdd}
i3 0 d3 dc 0 ac 1
x3 d3 gate 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1
i15 0 d15 dc 0 ac 1
x15 d15 gate 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=5
i30 0 d30 dc 0 ac 1
x30 d30 gate 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=10
i15wide 0 d15wide dc 0 ac 1
x15wide d15wide gate 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 m=1

* GATE CHARGE, 0 V to VDD with drain and source at 0 V
vramp15 ramp15 0 pwl(0 0 1n {vdd})
xcharge15 0 ramp15 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=5
vramp30 ramp30 0 pwl(0 0 1n {vdd})
xcharge30 0 ramp30 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=10

* RP, six segments as in the mixer core
irp 0 rp dc 0 ac 1
xrp1 rp 0 0 sky130_fd_pr__res_high_po_5p73 l=4.44
xrp2 rp 0 0 sky130_fd_pr__res_high_po_5p73 l=4.44
xrp3 rp 0 0 sky130_fd_pr__res_high_po_5p73 l=4.44
xrp4 rp 0 0 sky130_fd_pr__res_high_po_5p73 l=4.44
xrp5 rp 0 0 sky130_fd_pr__res_high_po_5p73 l=4.44
xrp6 rp 0 0 sky130_fd_pr__res_high_po_5p73 l=4.44

.control
set num_threads=1
ac lin 1 1k 1k
let rsw_3um = real(v(d3))
let rsw_15um = real(v(d15))
let rsw_30um = real(v(d30))
let rsw_15um_one_finger = real(v(d15wide))
let rp = real(v(rp))
print rsw_3um rsw_15um rsw_30um rsw_15um_one_finger rp

tran 1p 2n
meas tran gate_charge_15um integ i(vramp15) from=0 to=2n
meas tran gate_charge_30um integ i(vramp30) from=0 to=2n
let gate_charge_15um_fc = -1e15*gate_charge_15um
let gate_charge_30um_fc = -1e15*gate_charge_30um
print gate_charge_15um_fc gate_charge_30um_fc
.endc

.end
