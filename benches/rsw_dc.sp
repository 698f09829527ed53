rsw_dc: the resistance from RF to BB0 of the mixer core at the largest size, LO0 on and the other switches off
* Run with: signoff sim signoff/frontend_KIT.toml rsw_dc --corner tt
* Judged by no row; with rc extraction it holds the wiring and contacts of the switch path.

xdut rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 0 mixcore_s5
vlo0 lo0 0 {vdd}
vlo1 lo1 0 0
vlo2 lo2 0 0
vlo3 lo3 0 0
vlo4 lo4 0 0
vlo5 lo5 0 0
vlo6 lo6 0 0
vlo7 lo7 0 0
vrf rf 0 1m
vbb bb0 0 0

.control
set num_threads=1
op
let rsw_ohm = 1m/i(vbb)
print rsw_ohm
rusage time
.endc

.end
