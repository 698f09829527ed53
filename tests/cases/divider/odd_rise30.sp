divider case: odd rises 30 ps late with their falls on time
.include phases.inc

vlo0 lo0 0 pulse(0 {vdd} {0*slot} {edge} {edge} {slot - 40p} {period})
vlo1 lo1 0 pulse(0 {vdd} {1*slot + 30p} {edge} {edge} {slot - 70p} {period})
vlo2 lo2 0 pulse(0 {vdd} {2*slot} {edge} {edge} {slot - 40p} {period})
vlo3 lo3 0 pulse(0 {vdd} {3*slot + 30p} {edge} {edge} {slot - 70p} {period})
vlo4 lo4 0 pulse(0 {vdd} {4*slot} {edge} {edge} {slot - 40p} {period})
vlo5 lo5 0 pulse(0 {vdd} {5*slot + 30p} {edge} {edge} {slot - 70p} {period})
vlo6 lo6 0 pulse(0 {vdd} {6*slot} {edge} {edge} {slot - 40p} {period})
vlo7 lo7 0 pulse(0 {vdd} {7*slot + 30p} {edge} {edge} {slot - 70p} {period})

.control
set num_threads=1
tran 5p $&stop
.include ../../../benches/divider_wave.inc
.endc

.end
