* Ideal phases in place of lo8, with 30 ps edges and a 20 ps gap at 0.6 V of 1.8 V
.subckt lo8 ckp ckn rstb lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd vss
vlo0 lo0 vss pulse(0 {vdd} {0*period/8} 30p 30p {period/8 - 60p} {period})
vlo1 lo1 vss pulse(0 {vdd} {1*period/8} 30p 30p {period/8 - 60p} {period})
vlo2 lo2 vss pulse(0 {vdd} {2*period/8} 30p 30p {period/8 - 60p} {period})
vlo3 lo3 vss pulse(0 {vdd} {3*period/8} 30p 30p {period/8 - 60p} {period})
vlo4 lo4 vss pulse(0 {vdd} {4*period/8} 30p 30p {period/8 - 60p} {period})
vlo5 lo5 vss pulse(0 {vdd} {5*period/8} 30p 30p {period/8 - 60p} {period})
vlo6 lo6 vss pulse(0 {vdd} {6*period/8} 30p 30p {period/8 - 60p} {period})
vlo7 lo7 vss pulse(0 {vdd} {7*period/8} 30p 30p {period/8 - 60p} {period})
.ends
