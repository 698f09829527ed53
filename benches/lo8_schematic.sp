lo8 on the schematic with ideal differential clock sources and 20 fF on every phase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply = 1.8
.temp 27
.include ../cells/lo8.spice

* RUN SETTINGS
* benches/lo8.sh writes lo8_run.inc into the run folder with clock (Hz), duty, release,
* rstb_start (RSTB before release, V), mark and shift, window (LO0 edge after which one LO
* period is read), stop, the levels of the clock pins at the start, and any .ic lines.
.include lo8_run.inc
.param period = {1/clock}
.param edge = 35p
.param load = 20f

* SOURCES
* The clock pulses cross mid-supply together. duty is the share of the period that CKP
* spends at ckn_start, normally high.
VDD vdd 0 {supply}
VCKP ckp 0 pulse({ckp_start} {ckn_start} {period/2} {edge} {edge} {duty*period-edge} {period})
VCKN ckn 0 pulse({ckn_start} {ckp_start} {period/2} {edge} {edge} {duty*period-edge} {period})
VRSTB rstb 0 pwl(0 {rstb_start} {release-edge/2} {rstb_start} {release+edge/2} {supply})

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

* Settings reach the control block as the voltages of these nodes.
VPERIOD par_period 0 {period}
VWINDOW par_window 0 {window}
VRELEASE par_release 0 {release}
VMARK par_mark 0 {mark}
VSHIFT par_shift 0 {shift}

.tran 1p {stop} 0 4p

.control
set num_threads=1
run
let vth = v(vdd)[0]/2
let vlow = 0.4
let vtop = 0.9*v(vdd)[0]
let vbottom = 0.1*v(vdd)[0]
let period = v(par_period)[0]
let window = v(par_window)[0]
let release = v(par_release)[0]
let mark = v(par_mark)[0]

* FIRST EDGES AFTER THE MARK
* The mark is the release of RSTB, or the pin clock edge by which a start without reset
* must have recovered. In the second case (shift 1) it is moved to the buffered clock edge,
* because an LO edge follows the buffered clock and the buffer can take over half a period.
let pin_edge = -1
let buffered_edge = -1
meas tran pin_edge when v(ckp)=$&vth rise=1 from=$&window
meas tran buffered_edge when v(xlo8.ck)=$&vth rise=1 from=$&pin_edge
let clock_delay = buffered_edge - pin_edge
let mark = mark + v(par_shift)[0]*clock_delay
echo "clock_delay = $&clock_delay"
let first_lo0 = -1
meas tran first_lo0 when v(lo0)=$&vth rise=1 from=$&mark
let quiet_end = first_lo0 - 30p
echo "first_lo0 = $&first_lo0"
echo "release = $&release"
echo "mark = $&mark"
echo "period = $&period"
foreach k 0 1 2 3 4 5 6 7
    let after = -1
    let before = -1
    meas tran after when v(lo$k)=$&vth rise=1 from=$&mark
    meas tran before max v(lo$k) from=$&mark to=$&quiet_end
    echo "lo{$k}.after_mark = $&after"
    echo "lo{$k}.before_lo0 = $&before"
end

* EDGES OF ONE LO PERIOD
* Edges at VDD/2 and at 0.4 V, the latter a little below the threshold of the switches.
let t0 = -1
meas tran t0 when v(lo0)=$&vth rise=1 from=$&window
echo "t0 = $&t0"
let start = t0 - 5p
foreach k 0 1 2 3 4 5 6 7
    let rise = -1
    let fall = -1
    let next = -1
    let rise_low = -1
    let fall_low = -1
    let peak = -1
    meas tran rise when v(lo$k)=$&vth rise=1 from=$&start
    meas tran fall when v(lo$k)=$&vth fall=1 from=$&rise
    meas tran next when v(lo$k)=$&vth rise=1 from=$&fall
    let from_low = rise - period/4
    meas tran rise_low when v(lo$k)=$&vlow rise=1 from=$&from_low
    meas tran fall_low when v(lo$k)=$&vlow fall=1 from=$&fall
    meas tran peak max v(lo$k) from=$&rise to=$&fall
    echo "lo{$k}.rise = $&rise"
    echo "lo{$k}.fall = $&fall"
    echo "lo{$k}.next = $&next"
    echo "lo{$k}.rise_low = $&rise_low"
    echo "lo{$k}.fall_low = $&fall_low"
    echo "lo{$k}.peak = $&peak"
end

* STAGE SETTLING
* Slack is the time from a stage output crossing 90 % (10 % when falling) after its own
* clock opens it to the opening of the opposite clock phase, on the buffered clocks.
let from_stage = t0 - period
set own = xlo8.ck
set other = xlo8.ckb
foreach k 0 1 2 3 4 5 6 7
    let rise_half = -1
    let fall_half = -1
    let open = -1
    let top = -1
    let close = -1
    let open_fall = -1
    let bottom = -1
    let close_fall = -1
    meas tran rise_half when v(xlo8.q$k)=$&vth rise=1 from=$&from_stage
    meas tran fall_half when v(xlo8.q$k)=$&vth fall=1 from=$&rise_half
    let before = rise_half - period
    meas tran open when v($own)=$&vth rise=last from=$&before to=$&rise_half
    meas tran top when v(xlo8.q$k)=$&vtop rise=1 from=$&open
    meas tran close when v($other)=$&vth rise=1 from=$&open
    let before = fall_half - period
    meas tran open_fall when v($own)=$&vth rise=last from=$&before to=$&fall_half
    meas tran bottom when v(xlo8.q$k)=$&vbottom fall=1 from=$&open_fall
    meas tran close_fall when v($other)=$&vth rise=1 from=$&open_fall
    let slack_rise = close - top
    let slack_fall = close_fall - bottom
    echo "stage{$k}.settle_rise = $&slack_rise"
    echo "stage{$k}.settle_fall = $&slack_fall"
    set swap = $own
    set own = $other
    set other = $swap
end

* SUPPLY AND CLOCK PINS OVER ONE LO PERIOD
let stop_average = t0 + 4*period
let supply_current = -1
meas tran supply_current avg i(vdd) from=$&t0 to=$&stop_average
let supply_current = -supply_current
echo "supply_current = $&supply_current"

* CLOCK PIN CHARGE
* An ideal source takes back on the falling edge what it gave the gate on the rising
* edge, so the input capacitance is read as the charge a pin draws while it rises.
let cycle = floor((t0 - period/2)/period)
let ckp_high = period/2 + cycle*period - 5p
let ckp_low = ckp_high + 0.4*period
let ckp_charge = 0
meas tran ckp_charge integ i(vckp) from=$&ckp_high to=$&ckp_low
let ckp_capacitance = -ckp_charge/v(vdd)[0]
let ckn_high = ckp_high + period/2 - 35p
let ckn_low = ckn_high + 0.4*period
let ckn_charge = 0
meas tran ckn_charge integ i(vckn) from=$&ckn_high to=$&ckn_low
let ckn_capacitance = -ckn_charge/v(vdd)[0]
echo "ckp_capacitance = $&ckp_capacitance"
echo "ckn_capacitance = $&ckn_capacitance"
rusage time
echo "lo8_schematic: end"
.endc

.end
