* LO generator: clock buffers, reset synchroniser, ring of eight latches and phase gates
.subckt lo8 CKP CKN RSTB LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 VDD VSS

* CLOCK BUFFERS
* Four inversions tapered by about three, so ck follows CKP and ckb follows CKN. The last
* stage drives the clock wiring of the whole row (doc/lo8_sky130.md, Layout of lo8).
XCP1 CKP cp1 VDD VSS lo8_inv wn=0.9 wp=1.8
XCP2 cp1 cp2 VDD VSS lo8_inv wn=3 wp=6.6
XCP3 cp2 cp3 VDD VSS lo8_inv wn=10 wp=22
XCP4 cp3 ck VDD VSS lo8_inv wn=39 wp=57
XCN1 CKN cn1 VDD VSS lo8_inv wn=0.9 wp=1.8
XCN2 cn1 cn2 VDD VSS lo8_inv wn=3 wp=6.6
XCN3 cn2 cn3 VDD VSS lo8_inv wn=10 wp=22
XCN4 cn3 ckb VDD VSS lo8_inv wn=39 wp=57

* RESET SYNCHRONISER
* Two flops that pass on the falling clock edge, so run settles while the first ring
* stage is opaque. RSTB clears all four latches at once.
XRI RSTB rst VDD VSS lo8_inv wn=1.5 wp=3.3
XS1 VDD s1 ck ckb rst VDD VSS lo8_latch_reset
XS2 s1 s2 ckb ck rst VDD VSS lo8_latch_reset
XS3 s2 s3 ck ckb rst VDD VSS lo8_latch_reset
XS4 s3 run ckb ck rst VDD VSS lo8_latch_reset
XRN run runb VDD VSS lo8_inv wn=3 wp=6.6

* RING
* Stage 0 takes the NOR of the odd stages before it instead of stage 7, which removes
* extra tokens and inserts a missing one. runb holds it empty while reset is asserted.
* q5 falls last before a token is inserted, and then two latch delays and the rise of d0
* must fit in one clock period. The NOR is therefore split: te, the OR of q1 and q3, settles
* half a clock period or more before q5 falls, and d0 rises through three pfets in series,
* on te, runb and q5, with te's and runb's already on in steady running. After reset, run
* rises at the latest as stage 0 opens, and d0 follows runb through one gate. Stages 0, 1,
* 3 and 5 (the NOR's inputs and output) are the larger latch.
XT1 q3 q1 tb VDD VSS lo8_nor2
XT2 tb te VDD VSS lo8_inv wn=3 wp=6.6
XT3 q5 q3 q1 runb te d0 VDD VSS lo8_token
XL0 d0 q0 ck ckb VDD VSS lo8_latch_x3
XL1 q0 q1 ckb ck VDD VSS lo8_latch_x3
XL2 q1 q2 ck ckb VDD VSS lo8_latch_x2
XL3 q2 q3 ckb ck VDD VSS lo8_latch_x3
XL4 q3 q4 ck ckb VDD VSS lo8_latch_x2
XL5 q4 q5 ckb ck VDD VSS lo8_latch_x3
XL6 q5 q6 ck ckb VDD VSS lo8_latch_x2
XL7 q6 q7 ckb ck VDD VSS lo8_latch_x2

* PHASE GATES
* Each stage is gated by the clock phase in which it is opaque, and waits until the
* previous phase's driver input has turned it off.
XP0 q0 ckb off7 off0 LO0 VDD VSS lo8_phase
XP1 q1 ck off0 off1 LO1 VDD VSS lo8_phase
XP2 q2 ckb off1 off2 LO2 VDD VSS lo8_phase
XP3 q3 ck off2 off3 LO3 VDD VSS lo8_phase
XP4 q4 ckb off3 off4 LO4 VDD VSS lo8_phase
XP5 q5 ck off4 off5 LO5 VDD VSS lo8_phase
XP6 q6 ckb off5 off6 LO6 VDD VSS lo8_phase
XP7 q7 ck off6 off7 LO7 VDD VSS lo8_phase
.ends lo8

* Inverter
.subckt lo8_inv A Y VDD VSS wn=0.9 wp=1.8
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends lo8_inv

* Ring latch, transparent while CK is high: input stage wn/wp, output inverter wno/wpo
.subckt lo8_latch D Q CK CKB VDD VSS wn=2.5 wp=4 wno=2.5 wpo=5.5

* INPUT CLOCKED INVERTER
XMN1 n1 D VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMN2 X CK n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMP1 p1 D VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XMP2 X CKB p1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15

* OUTPUT
XMN3 Q X VSS VSS sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XMP3 Q X VDD VDD sky130_fd_pr__pfet_01v8 w={wpo} l=0.15

* KEEPER
XMN4 n4 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMN5 X CKB n4 VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMP4 p4 Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMP5 X CK p4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
.ends lo8_latch

* Ring latches of lo8 of two and three times the nfets and output pfet of lo8_latch, with
* input pfets of 8 and 6 um a copy, keeper unchanged (the layout repeats the devices side by
* side)
.subckt lo8_latch_x2 D Q CK CKB VDD VSS
X1 D Q CK CKB VDD VSS lo8_latch wn=5 wp=16 wno=5 wpo=11
.ends lo8_latch_x2

.subckt lo8_latch_x3 D Q CK CKB VDD VSS
X1 D Q CK CKB VDD VSS lo8_latch wn=7.5 wp=18 wno=7.5 wpo=16.5
.ends lo8_latch_x3

* Synchroniser latch, transparent while CK is high, Q cleared while RST is high
.subckt lo8_latch_reset D Q CK CKB RST VDD VSS

* INPUT CLOCKED INVERTER
XMN1 n1 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
XMN2 X CK n1 VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
XMP1 p1 D VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XMP2 X CKB p1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15

* OUTPUT NOR WITH RST
XMN3 Q X VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
XMN6 Q RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15
XMP3 p3 RST VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
XMP6 Q X p3 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15

* KEEPER
XMN4 n4 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMN5 X CKB n4 VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMP4 p4 Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMP5 X CK p4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
.ends lo8_latch_reset

* Four-input NOR
.subckt lo8_nor4 A B C D Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15
XMNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15
XMND Y D VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15
XMPD p3 D VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMPC p2 C p3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMPB p1 B p2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMPA Y A p1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends lo8_nor4

* Two-input NOR
.subckt lo8_nor2 A B Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XMPB p1 B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMPA Y A p1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends lo8_nor2

* Token gate: Y is the NOR of A, B, C and D when E is the OR of B and C. Any input pulls
* Y down; Y rises through E, D and A in series, so A, the last input to fall in steady
* running, and D, the last after reset, find the pfets above them already on.
.subckt lo8_token A B C D E Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
XMNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
XMND Y D VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
XMPE p1 E VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.15
XMPD p2 D p1 VDD sky130_fd_pr__pfet_01v8 w=28 l=0.15
XMPA Y A p2 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15
.ends lo8_token

* Phase gate: LO is Q and C once PREVOFF is high, OFF is its complement
.subckt lo8_phase Q C PREVOFF OFF LO VDD VSS

* NAND3
* PREVOFF is the last input to rise in normal operation, so it sits next to the output.
XMN1 n1 Q VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
XMN2 n2 C n1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
XMN3 OFF PREVOFF n2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15
XMP1 OFF Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP2 OFF C VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
XMP3 OFF PREVOFF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15

* DRIVER
XMN4 LO OFF VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15
XMP4 LO OFF VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15
.ends lo8_phase

* Inverters of lo8 at the sizes it uses, one a layout cell
.subckt lo8_inv_0p9 A Y VDD VSS
X1 A Y VDD VSS lo8_inv wn=0.9 wp=1.8
.ends lo8_inv_0p9

.subckt lo8_inv_2p5 A Y VDD VSS
X1 A Y VDD VSS lo8_inv wn=2.5 wp=5.5
.ends lo8_inv_2p5

.subckt lo8_inv_3 A Y VDD VSS
X1 A Y VDD VSS lo8_inv wn=3 wp=6.6
.ends lo8_inv_3

.subckt lo8_inv_8 A Y VDD VSS
X1 A Y VDD VSS lo8_inv wn=8 wp=18
.ends lo8_inv_8

.subckt lo8_inv_10 A Y VDD VSS
X1 A Y VDD VSS lo8_inv wn=10 wp=22
.ends lo8_inv_10

.subckt lo8_inv_39 A Y VDD VSS
X1 A Y VDD VSS lo8_inv wn=39 wp=57
.ends lo8_inv_39

.subckt lo8_inv_1p5 A Y VDD VSS
X1 A Y VDD VSS lo8_inv wn=1.5 wp=3.3
.ends lo8_inv_1p5

.subckt lo8_inv_1p1 A Y VDD VSS
X1 A Y VDD VSS lo8_inv wn=1.1 wp=2.5
.ends lo8_inv_1p1
