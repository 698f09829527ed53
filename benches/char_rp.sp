char_rp: SKY130 resistor candidates for the 54 ohm RF shunt match Rp
* char_rp.sh reruns this deck with the .lib line swapped for ss_hot, ff_cold and tt_mm.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* fixed seed, so the tt_mm bank repeats
.options seed=7

* SIZES
* w and l in um as plain numbers, as the PDK subcircuits expect.
.param isense = 100u
.param wpo5 = 5.73
.param lhi4 = 2.53
.param lhi6 = 4.44
.param wpo = 7 lpo = 7.78
.param lxh = 1.135
.param wnd = 10 lnd = 4.51

* CANDIDATES
* res_high_po_5p73, four segments
.subckt rp_hi4 t b
x1 t b b sky130_fd_pr__res_high_po_5p73 l={lhi4}
x2 t b b sky130_fd_pr__res_high_po_5p73 l={lhi4}
x3 t b b sky130_fd_pr__res_high_po_5p73 l={lhi4}
x4 t b b sky130_fd_pr__res_high_po_5p73 l={lhi4}
.ends rp_hi4

* res_high_po_5p73, six segments, as in the mixer core
.subckt rp_hi6 t b
x1 t b b sky130_fd_pr__res_high_po_5p73 l={lhi6}
x2 t b b sky130_fd_pr__res_high_po_5p73 l={lhi6}
x3 t b b sky130_fd_pr__res_high_po_5p73 l={lhi6}
x4 t b b sky130_fd_pr__res_high_po_5p73 l={lhi6}
x5 t b b sky130_fd_pr__res_high_po_5p73 l={lhi6}
x6 t b b sky130_fd_pr__res_high_po_5p73 l={lhi6}
.ends rp_hi6

* res_generic_po, one body
.subckt rp_po t b
x1 t b sky130_fd_pr__res_generic_po w={wpo} l={lpo}
.ends rp_po

* res_xhigh_po_5p73, eight segments
.subckt rp_xh t b
x1 t b b sky130_fd_pr__res_xhigh_po_5p73 l={lxh}
x2 t b b sky130_fd_pr__res_xhigh_po_5p73 l={lxh}
x3 t b b sky130_fd_pr__res_xhigh_po_5p73 l={lxh}
x4 t b b sky130_fd_pr__res_xhigh_po_5p73 l={lxh}
x5 t b b sky130_fd_pr__res_xhigh_po_5p73 l={lxh}
x6 t b b sky130_fd_pr__res_xhigh_po_5p73 l={lxh}
x7 t b b sky130_fd_pr__res_xhigh_po_5p73 l={lxh}
x8 t b b sky130_fd_pr__res_xhigh_po_5p73 l={lxh}
.ends rp_xh

* res_generic_nd, one body, p-well at VSS
.subckt rp_nd t b
x1 t b b sky130_fd_pr__res_generic_nd w={wnd} l={lnd}
.ends rp_nd

* MAIN INSTANCES
ihi4 0 hi4 dc {isense} ac 1
xhi4 hi4 0 rp_hi4
ihi6 0 hi6 dc {isense} ac 1
xhi6 hi6 0 rp_hi6
ipo 0 po dc {isense} ac 1
xpo po 0 rp_po
ixh 0 xh dc {isense} ac 1
xxh xh 0 rp_xh
ind 0 nd dc {isense} ac 1
xnd nd 0 rp_nd

* MISMATCH BANK
* 1000 copies of each candidate that has a mismatch model, each drawing its
* own AGAUSS values under tt_mm. The driver uncomments the *mc lines for the
* tt_mm run only; parsing the bank takes minutes.
.subckt mcset
i1 0 hi4 {isense}
x1 hi4 0 rp_hi4
i2 0 hi6 {isense}
x2 hi6 0 rp_hi6
i3 0 po {isense}
x3 po 0 rp_po
i4 0 xh {isense}
x4 xh 0 rp_xh
.ends mcset

.subckt mc10
x0 mcset
x1 mcset
x2 mcset
x3 mcset
x4 mcset
x5 mcset
x6 mcset
x7 mcset
x8 mcset
x9 mcset
.ends mc10

.subckt mc100
x0 mc10
x1 mc10
x2 mc10
x3 mc10
x4 mc10
x5 mc10
x6 mc10
x7 mc10
x8 mc10
x9 mc10
.ends mc100

*mc xmc0 mc100
*mc xmc1 mc100
*mc xmc2 mc100
*mc xmc3 mc100
*mc xmc4 mc100
*mc xmc5 mc100
*mc xmc6 mc100
*mc xmc7 mc100
*mc xmc8 mc100
*mc xmc9 mc100

* VALUES FOR .control
.csparam isense = {isense}
.csparam wpo5 = {wpo5}
.csparam lhi4 = {lhi4}
.csparam lhi6 = {lhi6}
.csparam wpo = {wpo}
.csparam lpo = {lpo}
.csparam lxh = {lxh}
.csparam mmsw = {MC_MM_SWITCH}
.csparam rsh_hi = {sw_sky130_fd_pr__res_high_po_rs}
.csparam rsh_xh = {sw_sky130_fd_pr__res_xhigh_po_rs}
.csparam rsh_po = {sw_rp1}
.csparam rsh_nd = {sw_rdn}
.csparam head_k = {sw_poly_head_res}
.csparam mm_hi = {sw_mm_sky130_fd_pr__res_high_po}
.csparam mm_xh = {sw_mm_sky130_fd_pr__res_xhigh_po}
.csparam mm_po = {sw_mm_sky130_fd_pr__res_generic_po}
.csparam mm_head = {sw_mm_sky130_fd_pr__res_generic_po_head}

.control
set num_threads=1
echo "char_rp: begin"

* library sheet values
print rsh_hi rsh_xh rsh_po rsh_nd head_k
print mm_hi mm_xh mm_po mm_head

* 27 C, op1
option temp=27
op
let r_hi4_t27 = v(hi4)/isense
let r_hi6_t27 = v(hi6)/isense
let r_po_t27 = v(po)/isense
let r_xh_t27 = v(xh)/isense
let r_nd_t27 = v(nd)/isense
print r_hi4_t27 r_hi6_t27 r_po_t27 r_xh_t27 r_nd_t27

* head and body split
let hd_hi4 = @r.xhi4.x1.x0.rhead[resistance]
let bd_hi4 = @r.xhi4.x1.x0.rbody[resistance]
let hd_hi6 = @r.xhi6.x1.x0.rhead[resistance]
let bd_hi6 = @r.xhi6.x1.x0.rbody[resistance]
let hd1_xh = @r.xxh.x1.x0.rend1[resistance]
let hd2_xh = @r.xxh.x1.x0.rend2[resistance]
let bd_xh = @b.xxh.x1.x0.brbody[v]/@b.xxh.x1.x0.brbody[i]
print hd_hi4 bd_hi4 hd_hi6 bd_hi6 hd1_xh hd2_xh bd_xh

* model mismatch sigma, percent
* body term mm/sqrt(w*l), head term mm_head/sqrt(w), segments independent
let sh_hi4 = hd_hi4*mm_head/sqrt(wpo5)
let sb_hi4 = bd_hi4*mm_hi/sqrt(wpo5*lhi4)
let sig_hi4_model = 100*sqrt(sh_hi4^2 + sb_hi4^2)/(hd_hi4 + bd_hi4)/sqrt(4)
let sh_hi6 = hd_hi6*mm_head/sqrt(wpo5)
let sb_hi6 = bd_hi6*mm_hi/sqrt(wpo5*lhi6)
let sig_hi6_model = 100*sqrt(sh_hi6^2 + sb_hi6^2)/(hd_hi6 + bd_hi6)/sqrt(6)
let sig_po_model = 100*mm_po/sqrt(wpo*lpo)
* two heads per xhigh segment
let sh1_xh = hd1_xh*mm_head/sqrt(wpo5)
let sh2_xh = hd2_xh*mm_head/sqrt(wpo5)
let sb_xh = bd_xh*mm_xh/sqrt(wpo5*lxh)
let sig_xh_model = 100*sqrt(sh1_xh^2 + sh2_xh^2 + sb_xh^2)/(hd1_xh + hd2_xh + bd_xh)/sqrt(8)
print sig_hi4_model sig_hi6_model sig_po_model sig_xh_model

* shunt C at 400 MHz, fF
ac lin 1 400meg 400meg
let c400_hi4 = 1e15*imag(1/v(hi4))/(2*pi*400e6)
let c400_hi6 = 1e15*imag(1/v(hi6))/(2*pi*400e6)
let c400_po = 1e15*imag(1/v(po))/(2*pi*400e6)
let c400_xh = 1e15*imag(1/v(xh))/(2*pi*400e6)
let c400_nd = 1e15*imag(1/v(nd))/(2*pi*400e6)
print c400_hi4 c400_hi6 c400_po c400_xh c400_nd

* -40 C, op2
option temp=-40
op
let r_hi4_tm40 = v(hi4)/isense
let r_hi6_tm40 = v(hi6)/isense
let r_po_tm40 = v(po)/isense
let r_xh_tm40 = v(xh)/isense
let r_nd_tm40 = v(nd)/isense
print r_hi4_tm40 r_hi6_tm40 r_po_tm40 r_xh_tm40 r_nd_tm40
let bd_xh_tm40 = @b.xxh.x1.x0.brbody[v]/@b.xxh.x1.x0.brbody[i]
print bd_xh_tm40

* 85 C, op3
option temp=85
op
let r_hi4_t85 = v(hi4)/isense
let r_hi6_t85 = v(hi6)/isense
let r_po_t85 = v(po)/isense
let r_xh_t85 = v(xh)/isense
let r_nd_t85 = v(nd)/isense
print r_hi4_t85 r_hi6_t85 r_po_t85 r_xh_t85 r_nd_t85
let bd_xh_t85 = @b.xxh.x1.x0.brbody[v]/@b.xxh.x1.x0.brbody[i]
print bd_xh_t85

* measured TC, ppm/K
let tc_hi4 = 1e6*(op3.hi4 - op2.hi4)/(125*op1.hi4)
let tc_hi6 = 1e6*(op3.hi6 - op2.hi6)/(125*op1.hi6)
let tc_po = 1e6*(op3.po - op2.po)/(125*op1.po)
let tc_xh = 1e6*(op3.xh - op2.xh)/(125*op1.xh)
let tc_nd = 1e6*(op3.nd - op2.nd)/(125*op1.nd)
print tc_hi4 tc_hi6 tc_po tc_xh tc_nd

* bank values for the driver, tt_mm only
if mmsw > 0.5
  setplot op1
  print all
end

echo "char_rp: end"
.endc

.end
