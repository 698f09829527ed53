* Body of rf_max_250 and rf_max_400 on both kits: mixcore_s5 with bench LO pulses, a 50 ohm
* source and the Gm input load. The including deck sets flo, window, settle and cgm.

.param period = {1/flo}
.param fbb = {1/window}
.param frf = {flo + fbb}
.param emf = 10m

* 40 ps edges; each pulse is an eighth of the period wide at half VDD, less the gap
.param edge = 40p
.param gap = 20p
.param width = {period/8 - gap - edge}

* SOURCE, 50 ohm
vsource source 0 sin(0 {emf} {frf})
rsource source rf 50

xdut rf lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 0 mixcore_s5

vlo0 lo0 0 pulse(0 {vdd} {0*period/8} {edge} {edge} {width} {period})
vlo1 lo1 0 pulse(0 {vdd} {1*period/8} {edge} {edge} {width} {period})
vlo2 lo2 0 pulse(0 {vdd} {2*period/8} {edge} {edge} {width} {period})
vlo3 lo3 0 pulse(0 {vdd} {3*period/8} {edge} {edge} {width} {period})
vlo4 lo4 0 pulse(0 {vdd} {4*period/8} {edge} {edge} {width} {period})
vlo5 lo5 0 pulse(0 {vdd} {5*period/8} {edge} {edge} {width} {period})
vlo6 lo6 0 pulse(0 {vdd} {6*period/8} {edge} {edge} {width} {period})
vlo7 lo7 0 pulse(0 {vdd} {7*period/8} {edge} {edge} {width} {period})

cgm0 bb0 0 {cgm}
cgm1 bb1 0 {cgm}
cgm2 bb2 0 {cgm}
cgm3 bb3 0 {cgm}
cgm4 bb4 0 {cgm}
cgm5 bb5 0 {cgm}
cgm6 bb6 0 {cgm}
cgm7 bb7 0 {cgm}

.csparam window = {window}
.csparam settle = {settle}
.csparam flo = {flo}

.control
set num_threads=1
* 8192 points across the window, the last one a step short of its end: a coherent FFT.
* The 1 ns maximum step lifts ngspice's default limit of one output step, so the LO edges
* and the error control set the step (doc/budget.md).
let points = 8192
let step = window/points
let start = settle
let stop = settle + window - step
tran $&step $&stop $&start 1n
linearize v(source) v(rf) v(bb0)
set specwindow=rectangular
fft v(source) v(rf) v(bb0)
* the RF tone sits on bin flo*window + 1, the baseband tone on bin 1
let krf = floor(flo*window + 0.5) + 1
let vs = v(source)[krf]
let vin = v(rf)[krf]
let s11 = 2*vin/vs - 1
let s11_db = db(s11)
let s11_re = real(s11)
let s11_im = imag(s11)
let gain_db = db(v(bb0)[1]/vs)
print s11_db s11_re s11_im gain_db
rusage time tranpoints rejected traniter
.endc

