s11: input match of the mixer core with ideal LO pulses, 15 and 30 um switches, Rp whole and halved
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.8
.temp 27
.param flo = 400meg
.param offset = 20meg
.param period = {1/flo}
.param edge = 40p
.param gap = 20p
.param fingers = 5
.param halved = 1e12

* SOURCE, 50 ohm
vsource source 0 sin(0 10m {flo + offset})
rsource source rf 50

* LO PULSES, 50 % points one eighth of a period apart with a 20 ps gap
.param width = {period/8 - gap - edge}
vlo0 lo0 0 pulse(0 {vdd} {0*period/8} {edge} {edge} {width} {period})
vlo1 lo1 0 pulse(0 {vdd} {1*period/8} {edge} {edge} {width} {period})
vlo2 lo2 0 pulse(0 {vdd} {2*period/8} {edge} {edge} {width} {period})
vlo3 lo3 0 pulse(0 {vdd} {3*period/8} {edge} {edge} {width} {period})
vlo4 lo4 0 pulse(0 {vdd} {4*period/8} {edge} {edge} {width} {period})
vlo5 lo5 0 pulse(0 {vdd} {5*period/8} {edge} {edge} {width} {period})
vlo6 lo6 0 pulse(0 {vdd} {6*period/8} {edge} {edge} {width} {period})
vlo7 lo7 0 pulse(0 {vdd} {7*period/8} {edge} {edge} {width} {period})

* SWITCHES AND BASEBAND CAPACITORS
.subckt path rf lo bb fingers=5
xswitch bb lo rf 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 m={fingers}
xcap bb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
.ends path
xpath0 rf lo0 bb0 path fingers={fingers}
xpath1 rf lo1 bb1 path fingers={fingers}
xpath2 rf lo2 bb2 path fingers={fingers}
xpath3 rf lo3 bb3 path fingers={fingers}
xpath4 rf lo4 bb4 path fingers={fingers}
xpath5 rf lo5 bb5 path fingers={fingers}
xpath6 rf lo6 bb6 path fingers={fingers}
xpath7 rf lo7 bb7 path fingers={fingers}

* RP, six segments, and a second bank for the halved fault
.subckt rp top
x1 top 0 0 sky130_fd_pr__res_high_po_5p73 l=4.44
x2 top 0 0 sky130_fd_pr__res_high_po_5p73 l=4.44
x3 top 0 0 sky130_fd_pr__res_high_po_5p73 l=4.44
x4 top 0 0 sky130_fd_pr__res_high_po_5p73 l=4.44
x5 top 0 0 sky130_fd_pr__res_high_po_5p73 l=4.44
x6 top 0 0 sky130_fd_pr__res_high_po_5p73 l=4.44
.ends rp
xrp rf rp
rfault rf second {halved}
xrpsecond second rp
.csparam flo = {flo}
.csparam offset = {offset}

.control
set num_threads=1
option method=gear
let frf = flo + offset
let tstop = 20n + 1/offset
foreach fingers 5 10
  foreach fault 0 1
    alterparam fingers = $fingers
    if $fault = 1
      alterparam halved = 1m
    else
      alterparam halved = 1e12
    end
    reset
    tran 5p $&tstop 20n 5p
    linearize v(rf) v(source)
    let last = length(time) - 2
    let t = time[0,last]
    let c = cos(2*pi*frf*t)
    let s = sin(2*pi*frf*t)
    let vin = mean(v(rf)[0,last]*c) - j(mean(v(rf)[0,last]*s))
    let vs = mean(v(source)[0,last]*c) - j(mean(v(source)[0,last]*s))
    let gamma = 2*vin/vs - 1
    let s11_db_s{$fingers}_fault{$fault} = db(gamma)
    let zin = 50*(1 + gamma)/(1 - gamma)
    let zin_real_s{$fingers}_fault{$fault} = real(zin)
    let zin_imag_s{$fingers}_fault{$fault} = imag(zin)
    print s11_db_s{$fingers}_fault{$fault} zin_real_s{$fingers}_fault{$fault} zin_imag_s{$fingers}_fault{$fault}
  end
end
.endc

.end
