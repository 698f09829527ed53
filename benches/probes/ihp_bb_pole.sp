ihp_bb_pole: the baseband pole of the SG13G2 mixer core at both sizes, with the bench LO of ihp_rf_max
* Six RF tones at f_LO plus 1, 2, 3, 4, 6 and 8 baseband bins of a long window reach BB0
* at six baseband frequencies in one run; the pole comes from a one-pole fit of the gain.

.param flo = 250meg
.param window = 320n
.param settle = 200n
.param period = {1/flo}
.param f1 = {1/window}
.param emf = 2m
.param edge = 40p
.param gap = 20p
.param width = {period/8 - gap - edge}

* GM INPUT LOAD
* 139 fF a unit as in ihp_rf_max_250.sp, four units a weight unit at the largest size and one
* at the smallest, 10 weight units a node
.param cgm_unit = 139f
.param cgm5 = {4*10*cgm_unit}
.param cgm1 = {1*10*cgm_unit}

vlo0 lo0 0 pulse(0 {vdd} {0*period/8} {edge} {edge} {width} {period})
vlo1 lo1 0 pulse(0 {vdd} {1*period/8} {edge} {edge} {width} {period})
vlo2 lo2 0 pulse(0 {vdd} {2*period/8} {edge} {edge} {width} {period})
vlo3 lo3 0 pulse(0 {vdd} {3*period/8} {edge} {edge} {width} {period})
vlo4 lo4 0 pulse(0 {vdd} {4*period/8} {edge} {edge} {width} {period})
vlo5 lo5 0 pulse(0 {vdd} {5*period/8} {edge} {edge} {width} {period})
vlo6 lo6 0 pulse(0 {vdd} {6*period/8} {edge} {edge} {width} {period})
vlo7 lo7 0 pulse(0 {vdd} {7*period/8} {edge} {edge} {width} {period})

* SOURCE, six tones in series, 50 ohm
.subckt tones out
va out n1 sin(0 {emf} {flo + 1*f1})
vb n1 n2 sin(0 {emf} {flo + 2*f1})
vc n2 n3 sin(0 {emf} {flo + 3*f1})
vd n3 n4 sin(0 {emf} {flo + 4*f1})
ve n4 n5 sin(0 {emf} {flo + 6*f1})
vf n5 0 sin(0 {emf} {flo + 8*f1})
.ends tones

xsource5 source5 tones
rsource5 source5 rf5 50
xdut5 rf5 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 a0 a1 a2 a3 a4 a5 a6 a7 0 mixcore_s5
xsource1 source1 tones
rsource1 source1 rf1 50
xdut1 rf1 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 b0 b1 b2 b3 b4 b5 b6 b7 0 mixcore_s1

ca0 a0 0 {cgm5}
ca1 a1 0 {cgm5}
ca2 a2 0 {cgm5}
ca3 a3 0 {cgm5}
ca4 a4 0 {cgm5}
ca5 a5 0 {cgm5}
ca6 a6 0 {cgm5}
ca7 a7 0 {cgm5}
cb0 b0 0 {cgm1}
cb1 b1 0 {cgm1}
cb2 b2 0 {cgm1}
cb3 b3 0 {cgm1}
cb4 b4 0 {cgm1}
cb5 b5 0 {cgm1}
cb6 b6 0 {cgm1}
cb7 b7 0 {cgm1}

.csparam window = {window}
.csparam settle = {settle}
.csparam f1 = {f1}
.csparam emf = {emf}

.control
set num_threads=1
let points = 16384
let step = window/points
let stop = settle + window - step
tran $&step $&stop $&settle 1n
linearize v(a0) v(a1) v(b0)
set specwindow=rectangular
fft v(a0) v(a1) v(b0)

* GAIN ON EACH BIN
let g5 = vector(6)
let g5odd = vector(6)
let g1 = vector(6)
let bins = vector(6)
let bins[0] = 1
let bins[1] = 2
let bins[2] = 3
let bins[3] = 4
let bins[4] = 6
let bins[5] = 8
let i = 0
while i < 6
  let k = bins[i]
  let g5[i] = mag(v(a0)[k])/emf
  let g5odd[i] = mag(v(a1)[k])/emf
  let g1[i] = mag(v(b0)[k])/emf
  let i = i + 1
end

* ONE-POLE FITS
* from the first and last bins, fp^2 = (fb^2 - r fa^2)/(r - 1) with r = |Ga/Gb|^2, and from
* the first and the middle bin as a check of the one-pole shape
let fa = f1*bins[0]
let fb = f1*bins[5]
let fm = f1*bins[3]
let r5 = (g5[0]/g5[5])^2
let r5odd = (g5odd[0]/g5odd[5])^2
let r1 = (g1[0]/g1[5])^2
let r5m = (g5[0]/g5[3])^2
let r1m = (g1[0]/g1[3])^2
let pole_s5_mhz = sqrt((fb^2 - r5*fa^2)/(r5 - 1))/1e6
let pole_s5_odd_mhz = sqrt((fb^2 - r5odd*fa^2)/(r5odd - 1))/1e6
let pole_s5_mid_mhz = sqrt((fm^2 - r5m*fa^2)/(r5m - 1))/1e6
let pole_s1_mhz = sqrt((fb^2 - r1*fa^2)/(r1 - 1))/1e6
let pole_s1_mid_mhz = sqrt((fm^2 - r1m*fa^2)/(r1m - 1))/1e6
let gain_s5_db = db(g5[0])
let gain_s1_db = db(g1[0])
print pole_s5_mhz pole_s5_mid_mhz pole_s5_odd_mhz pole_s1_mhz pole_s1_mid_mhz
print gain_s5_db gain_s1_db
rusage time
.endc

.end
