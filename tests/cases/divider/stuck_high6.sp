divider case: LO6 rises in the last period of the window and never falls
.include phases.inc

vlo0 lo0 0 pulse(0 {vdd} {0*slot} {edge} {edge} {width} {period})
vlo1 lo1 0 pulse(0 {vdd} {1*slot} {edge} {edge} {width} {period})
vlo2 lo2 0 pulse(0 {vdd} {2*slot} {edge} {edge} {width} {period})
vlo3 lo3 0 pulse(0 {vdd} {3*slot} {edge} {edge} {width} {period})
vlo4 lo4 0 pulse(0 {vdd} {4*slot} {edge} {edge} {width} {period})
vlo5 lo5 0 pulse(0 {vdd} {5*slot} {edge} {edge} {width} {period})
vlo6 held6 0 pulse(0 {vdd} {6*slot} {edge} {edge} {width} {period})
vhold lo6 held6 pwl(0 0 {settle + 3*period + 6*slot + edge} 0 {settle + 3*period + 6*slot + 2*edge} {vdd})
vlo7 lo7 0 pulse(0 {vdd} {7*slot} {edge} {edge} {width} {period})

.control
set num_threads=1
tran 5p $&stop
.include ../../../benches/divider_wave.inc
.endc

.end
