ihp_cbb: capacitance of the BB node capacitors of the SG13G2 mixer core, cap_cmim

* one 30 by 30 um unit (mixcore_s5), one 24 by 24 um unit (mixcore_s1), and a 10 by 10 um
* unit for the area and perimeter terms
v30 bb30 0 dc 0 ac 1
x30 bb30 0 cap_cmim w=30u l=30u
v24 bb24 0 dc 0 ac 1
x24 bb24 0 cap_cmim w=24u l=24u
v10 bb10 0 dc 0 ac 1
x10 bb10 0 cap_cmim w=10u l=10u

.control
set num_threads=1
ac lin 1 1meg 1meg
let cbb_s5_pf = 1e12*imag(-i(v30))/(2*pi*1e6)
let cbb_s1_pf = 1e12*imag(-i(v24))/(2*pi*1e6)
let c10_ff = 1e15*imag(-i(v10))/(2*pi*1e6)
* area and perimeter terms from the 30 and 10 um units, C = a A + p P
let perimeter_af_um = 1e3*(9*c10_ff - 1e3*cbb_s5_pf)/240
let area_ff_um2 = (c10_ff - 40*perimeter_af_um/1e3)/100
print cbb_s5_pf cbb_s1_pf c10_ff area_ff_um2 perimeter_af_um
.endc

.end
