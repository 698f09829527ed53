lo8 supply current by group, with a separate VDD branch for each group of instances
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply = 1.8
.temp 27
.include lo8lp_groups.spice
.param clock = 1.6e9
.param period = {1/clock}
.param edge = 35p
.param load = 20f

* SOURCES
VDD vdd 0 {supply}
VCKP ckp 0 pulse(0 {supply} {period/2} {edge} {edge} {period/2-edge} {period})
VCKN ckn 0 pulse({supply} 0 {period/2} {edge} {edge} {period/2-edge} {period})
VRSTB rstb 0 pwl(0 0 {6.5*period-edge/2} 0 {6.5*period+edge/2} {supply})

* DEVICE AND LOAD
Xlo8 ckp ckn rstb lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd 0 lo8
CL0 lo0 0 {load}
CL1 lo1 0 {load}
CL2 lo2 0 {load}
CL3 lo3 0 {load}
CL4 lo4 0 {load}
CL5 lo5 0 {load}
CL6 lo6 0 {load}
CL7 lo7 0 {load}
VPERIOD par_period 0 {period}

.tran 1p {26*period} 0 4p

.control
set num_threads=1
run
let period = v(par_period)[0]
let vdd = v(vdd)[0]
let from = 20*period
let to = 24*period

* ONE LO PERIOD
let total = 0
meas tran total avg i(vdd) from=$&from to=$&to
let total_mw = -total*vdd*1e3
echo "total_mw = $&total_mw"
let clock = v.xlo8.vclock#branch
let ring = v.xlo8.vring#branch
let phase = v.xlo8.vphase#branch
let rest = v.xlo8.vrest#branch
let pins = -v(ckp)*i(vckp) - v(ckn)*i(vckn)
foreach group clock ring phase rest
    let average = 0
    meas tran average avg $group from=$&from to=$&to
    let group_mw = average*vdd*1e3
    echo "{$group}_mw = $&group_mw"
end
let average = 0
meas tran average avg pins from=$&from to=$&to
let pins_mw = average*1e3
echo "pins_mw = $&pins_mw"
let lo0_peak = 0
meas tran lo0_peak max v(lo0) from=$&from to=$&to
echo "lo0_peak = $&lo0_peak"
rusage time
echo "lo8lp_power: end"
.endc

.end
