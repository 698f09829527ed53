rp_dc: the resistance from RF to VSS of the mixer core at the largest size, every switch off
* Run with: signoff sim signoff/frontend_KIT.toml rp_dc --corner tt (ss_hot, ff_cold)
* With every LO input at 0 V the BB nodes hang on their capacitors, so the only DC path
* from RF to VSS is Rp. Judged by no row; it shows which resistor files a corner carries.

xdut rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 0 mixcore_s5
vlo0 lo0 0 0
vlo1 lo1 0 0
vlo2 lo2 0 0
vlo3 lo3 0 0
vlo4 lo4 0 0
vlo5 lo5 0 0
vlo6 lo6 0 0
vlo7 lo7 0 0
vrf rf 0 1m

.control
set num_threads=1
op
let rp_ohm = 1m/(-i(vrf))
print rp_ohm
rusage time
.endc

.end
