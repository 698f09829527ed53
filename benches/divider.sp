divider: phase order, non-overlap, gap and skew of the eight LO phases of lo8
* signoff supplies the models, {vdd} and the temperature. The deck writes the LO waveforms,
* and benches/divider_measure.tcl prints phases_ok, order_ok, min_gap_ps and skew_ps from them.

* CLOCK AND RESET
* 1.76 GHz is a placeholder for the stated maximum clock (1.6 GHz plus 10 %) until lo8 states it.
.param fclock = 1.76g
.param period = {4/fclock}
.param clockedge = 30p
* RSTB is released a quarter clock period after a CKP rise, away from both clock edges.
.param trelease = {8.25/fclock}

* LOAD, the stated input of the rfcore LO driver
.param cload = 20f

* MEASUREMENT
* vswitch lies below the threshold of a mixer switch finger at every corner
* (benches/probes/switch_threshold.sh), so an overlap shows before a switch conducts.
* Crossings are interpolated linearly between time points, so the step on the LO edges is
* held to 2 ps. The window opens eight LO periods after the release until lo8 states its
* start-up time.
.param vswitch = 0.6
.param settle = {trelease + 32/fclock}
.param periods = 4
.param stop = {settle + (periods + 1)*period}
.param maxstep = 2p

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

.csparam period = {period}
.csparam vswitch = {vswitch}
.csparam settle = {settle}
.csparam periods = {periods}
.csparam stop = {stop}
.csparam maxstep = {maxstep}

.control
set num_threads=1
tran 1p $&stop 0 $&maxstep
.include $ROOT/benches/divider_wave.inc
rusage time tranpoints rejected traniter
.endc

.end
