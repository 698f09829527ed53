ihp_rsw: small-signal on-resistance of the SG13G2 mixer switch, gate at VDD, drain, source and bulk at 0 V
.param finger = 2.55u

* SWITCHES
* one unit, five units as m, five fingers as ng on the total width, and one wide finger
vgate gate 0 {vdd}
i1 0 d1 dc 0 ac 1
x1 d1 gate 0 0 sg13_lv_nmos w={finger} l=0.13u ng=1 m=1
i5 0 d5 dc 0 ac 1
x5 d5 gate 0 0 sg13_lv_nmos w={finger} l=0.13u ng=1 m=5
i5ng 0 d5ng dc 0 ac 1
x5ng d5ng gate 0 0 sg13_lv_nmos w={5*finger} l=0.13u ng=5 m=1
i5wide 0 d5wide dc 0 ac 1
x5wide d5wide gate 0 0 sg13_lv_nmos w={5*finger} l=0.13u ng=1 m=1

* OFF SWITCHES, drain capacitance with the gate at 0 V
i5off 0 d5off dc 0 ac 1
x5off d5off 0 0 0 sg13_lv_nmos w={finger} l=0.13u ng=1 m=5
i5ngoff 0 d5ngoff dc 0 ac 1
x5ngoff d5ngoff 0 0 0 sg13_lv_nmos w={5*finger} l=0.13u ng=5 m=1

* GATE CHARGE, 0 V to VDD with drain and source at 0 V
vramp ramp 0 pwl(0 0 1n {vdd})
xcharge 0 ramp 0 0 sg13_lv_nmos w={finger} l=0.13u ng=1 m=5

.control
set num_threads=1
ac lin 1 1k 1k
let rsw_1 = real(v(d1))
let rsw_5 = real(v(d5))
let rsw_5_ng = real(v(d5ng))
let rsw_5_one_finger = real(v(d5wide))
print rsw_1 rsw_5 rsw_5_ng rsw_5_one_finger

ac lin 1 400meg 400meg
let c_off_5_ff = 1e15*imag(1/v(d5off))/(2*pi*400e6)
let c_off_5_ng_ff = 1e15*imag(1/v(d5ngoff))/(2*pi*400e6)
print c_off_5_ff c_off_5_ng_ff

tran 1p 2n
meas tran charge integ i(vramp) from=0 to=2n
let gate_charge_5_fc = -1e15*charge
print gate_charge_5_fc
.endc

.end
