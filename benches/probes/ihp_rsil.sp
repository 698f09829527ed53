ihp_rsil: Rp in rsil against rppd and rhigh of the same value, 100 uA DC

* CANDIDATES, two equal segments each, 66.4 ohm at tt, and rppd with the rsil Rp's value
* at ss_hot
* rsil as drawn in the mixer core, and one segment at two lengths and two widths for the
* sheet and the heads
.param idc = 100u
irsil 0 rsil dc {idc}
xrsil1 rsil 0 0 rsil w=2u l=37u
xrsil2 rsil 0 0 rsil w=2u l=37u
irppd 0 rppd dc {idc}
xrppd1 rppd 0 0 rppd w=4u l=1.78u
xrppd2 rppd 0 0 rppd w=4u l=1.78u
irppdlong 0 rppdlong dc {idc}
xrppdlong1 rppdlong 0 0 rppd w=4u l=2.25u
xrppdlong2 rppdlong 0 0 rppd w=4u l=2.25u
irhigh 0 rhigh dc {idc}
xrhigh1 rhigh 0 0 rhigh w=10u l=0.85u
xrhigh2 rhigh 0 0 rhigh w=10u l=0.85u

ishort2 0 short2 dc {idc}
xshort2 short2 0 0 rsil w=2u l=10u
ilong2 0 long2 dc {idc}
xlong2 long2 0 0 rsil w=2u l=37u
ishort1 0 short1 dc {idc}
xshort1 short1 0 0 rsil w=1u l=10u
ilong1 0 long1 dc {idc}
xlong1 long1 0 0 rsil w=1u l=37u

* RF NODE CAPACITANCE OF RP
vac rfac 0 dc 0 ac 1
xcap1 rfac 0 0 rsil w=2u l=37u
xcap2 rfac 0 0 rsil w=2u l=37u

.control
set num_threads=1
op
let rp_rsil = v(rsil)/100u
let rp_rppd = v(rppd)/100u
let rp_rhigh = v(rhigh)/100u
let rp_rppd_long = v(rppdlong)/100u
print rp_rsil rp_rppd rp_rhigh rp_rppd_long

* sheet and both heads together, from two lengths at each width
let slope2 = (v(long2) - v(short2))/100u/27
let slope1 = (v(long1) - v(short1))/100u/27
let sheet_w2 = slope2*(2 + 0.02)
let sheet_w1 = slope1*(1 + 0.02)
let heads_w2 = v(short2)/100u - 10*slope2
let heads_w1 = v(short1)/100u - 10*slope1
print sheet_w2 sheet_w1 heads_w2 heads_w1

* temperature coefficient of each candidate from 27 C to 85 C and to -40 C, on this
* corner's sheet resistance
option temp=27
op
* kept as variables, because each op opens a new plot
let r = v(rsil)
set rsil27 = $&r
let r = v(rppd)
set rppd27 = $&r
let r = v(rhigh)
set rhigh27 = $&r
option temp=85
op
let tc_hot_rsil_ppm = 1e6*(v(rsil)/$rsil27 - 1)/58
let tc_hot_rppd_ppm = 1e6*(v(rppd)/$rppd27 - 1)/58
let tc_hot_rhigh_ppm = 1e6*(v(rhigh)/$rhigh27 - 1)/58
print tc_hot_rsil_ppm tc_hot_rppd_ppm tc_hot_rhigh_ppm
option temp=-40
op
let tc_cold_rsil_ppm = 1e6*(v(rsil)/$rsil27 - 1)/(-67)
let tc_cold_rppd_ppm = 1e6*(v(rppd)/$rppd27 - 1)/(-67)
let tc_cold_rhigh_ppm = 1e6*(v(rhigh)/$rhigh27 - 1)/(-67)
print tc_cold_rsil_ppm tc_cold_rppd_ppm tc_cold_rhigh_ppm

ac lin 1 400meg 400meg
let c_rp_ff = 1e15*imag(-i(vac))/(2*pi*400e6)
print c_rp_ff
.endc

.end
