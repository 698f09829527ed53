lo8_power: supply and clock power of lo8 at 1.6 GHz, 20 fF on every output
* Run with: signoff sim signoff/frontend_sky130.toml lo8_power (no row reads it). signoff
* supplies the models, {vdd} and the temperature; each corner runs at its own VDD.

* CLOCK AND RESET
* f_LO 400 MHz. RSTB is released two clock periods after the start, and the power is read over
* two LO periods from ten clock periods after the release, once the ring runs.
.param fclock = 1.6g
.param period = {4/fclock}
.param clockedge = 30p
.param trelease = {2.25/fclock}
.param start = {trelease + 10/fclock}
.param stop = {start + 2*period}
.param maxstep = 15p
.param cload = 20f

vsupply vdd 0 {vdd}
vckp ckp 0 pulse(0 {vdd} 0 {clockedge} {clockedge} {1/(2*fclock) - clockedge} {1/fclock})
vckn ckn 0 pulse({vdd} 0 0 {clockedge} {clockedge} {1/(2*fclock) - clockedge} {1/fclock})
vrstb rstb 0 pwl(0 0 {trelease} 0 {trelease + clockedge} {vdd})

xdut ckp ckn rstb lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd 0 lo8

cload0 lo0 0 {cload}
cload1 lo1 0 {cload}
cload2 lo2 0 {cload}
cload3 lo3 0 {cload}
cload4 lo4 0 {cload}
cload5 lo5 0 {cload}
cload6 lo6 0 {cload}
cload7 lo7 0 {cload}

.csparam start = {start}
.csparam stop = {stop}
.csparam maxstep = {maxstep}

.control
set num_threads=1
tran 1p $&stop 0 $&maxstep
* power delivered by each source, as the mean of -v i over the two LO periods
let supply = -v(vdd)*i(vsupply)
let clock = -v(ckp)*i(vckp) - v(ckn)*i(vckn)
meas tran supply_w avg supply from=$&start to=$&stop
meas tran clock_w avg clock from=$&start to=$&stop
let power_mw = 1e3*supply_w
let clock_mw = 1e3*clock_w
let total_mw = power_mw + clock_mw
print power_mw clock_mw total_mw
rusage time
.endc

.end
