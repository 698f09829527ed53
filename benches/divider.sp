divider: phase order, non-overlap, gap and skew of the eight LO phases of lo8
* signoff supplies the models, {vdd} and the temperature. The deck writes the LO waveforms,
* and benches/divider_measure.tcl prints phases_ok, order_ok, min_gap_ps and skew_ps from them.
* A corner run releases RSTB five times and powers up once (row divider_corners). A mismatch
* sample, where the kit's header sets MC_MM_SWITCH, runs the release of least start-up margin
* alone (row divider_yield); doc/divider_bench.md gives the choice.

* CLOCK AND RESET
* The stated maximum clock, 1.6 GHz plus 10 % (doc/lo8_sky130.md).
.param fclock = 1.76g
.param period = {4/fclock}
.param clockedge = 30p
* RSTB is released once a run: 10 ps either side of a CKP rise and of a CKP fall, and a
* quarter period after a rise, six clock periods after the start, which is at least 1.5
* periods after the last LO pulse under reset at any corner. A last run holds RSTB high from
* power-up, every node at 0 V. LO0 comes latest after release 1 at every corner, so a
* mismatch sample runs that release.
.param trelease = {6.25/fclock}
.param powerup = 0
.param release1 = {6/fclock - 10p}
.param release2 = {6/fclock + 10p}
.param release3 = {6.5/fclock - 10p}
.param release4 = {6.5/fclock + 10p}
.param release5 = {6.25/fclock}
.param mismatch = {MC_MM_SWITCH}

* LOAD, the stated input of the rfcore LO driver
.param cload = 20f

* MEASUREMENT
* vswitch lies below the threshold of a mixer switch finger at every corner
* (benches/probes/switch_threshold.sh), so an overlap shows before a switch conducts.
* Crossings are interpolated linearly between time points. A 15 ps maximum step keeps
* min_gap_ps and skew_ps within 1 ps of a 2 ps step, and the error control alone, without
* it, left 2 ps of error at ss_hot (doc/divider_bench.md). The window opens five clock
* periods after the release or power-up, after the synchroniser and the recovery.
.param vswitch = 0.6
.param settle = {trelease + 5/fclock}
.param periods = 4
.param stop = {settle + (periods + 1)*period}
.param maxstep = 15p

* the weights a:b:a of the counts, 5:7:5, for hrr_lo_db
.param weight_a = 5
.param weight_b = 7

vsupply vdd 0 {vdd}
vckp ckp 0 pulse(0 {vdd} 0 {clockedge} {clockedge} {1/(2*fclock) - clockedge} {1/fclock})
vckn ckn 0 pulse({vdd} 0 0 {clockedge} {clockedge} {1/(2*fclock) - clockedge} {1/fclock})
vrstb rstb 0 pwl(0 {powerup*vdd} {trelease} {powerup*vdd} {trelease + clockedge} {vdd})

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
.csparam mismatch = {mismatch}
.csparam weight_a = {weight_a}
.csparam weight_b = {weight_b}

.csparam release1 = {release1}
.csparam release2 = {release2}
.csparam release3 = {release3}
.csparam release4 = {release4}
.csparam release5 = {release5}

.control
set num_threads=1
shell rm -f divider.runs
set cases = ( 1 2 3 4 5 )
if mismatch > 0
  set cases = ( 1 )
end

* RESET RELEASES
foreach case $cases
  let release = release$case
  alterparam trelease = $&release
  reset
  tran 1p $&stop 0 $&maxstep
  .include $ROOT/benches/divider_wave.inc
  shell mv divider.wave release{$case}.wave
  shell mv divider.window release{$case}.window
  echo release$case >> divider.runs
  rusage time
end

* POWER-UP WITHOUT RESET
if mismatch = 0
  alterparam trelease = 0
  alterparam powerup = 1
  reset
  tran 1p $&stop 0 $&maxstep uic
  .include $ROOT/benches/divider_wave.inc
  shell mv divider.wave powerup.wave
  shell mv divider.window powerup.window
  echo powerup >> divider.runs
  rusage time
end
.endc

.end
