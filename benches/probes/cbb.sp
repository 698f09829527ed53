cbb: capacitance of one BB node capacitor of the mixer core
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* three 30 by 30 um units in parallel, as drawn
xcap bb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
idrive 0 bb dc 0 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let cbb_pf = 1e12/(2*pi*1e6*abs(imag(v(bb))))
print cbb_pf
.endc

.end
