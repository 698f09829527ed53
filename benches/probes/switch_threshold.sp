switch_threshold: gate voltage at which one finger of the mixer switch carries 100 nA W/L
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply = 1.8
.temp 27

* ONE FINGER, 50 mV across it
vdrain drain 0 0.05
vgate gate 0 0
xswitch drain gate 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15

.csparam supply = {supply}

.control
set num_threads=1
dc vgate 0 $&supply 1m
let current = -i(vdrain)
meas dc vt when current=2u
.endc

.end
