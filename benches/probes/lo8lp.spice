* LO generator lo8, low-power schematic: phase gates on the clock alone, two-stage clock buffers
.subckt lo8 CKP CKN RSTB LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 VDD VSS

* CLOCK BUFFERS
* Two inversions, so ck follows CKP and ckb follows CKN. The last stage falls faster than it
* rises, which opens the dead time between adjacent phases (see PHASE GATES).
XCP1 CKP cp1 VDD VSS lo8lp_inv wn=1.2 wp=2.4
XCP2 cp1 ck VDD VSS lo8lp_inv wn=5 wp=6.5
XCN1 CKN cn1 VDD VSS lo8lp_inv wn=1.2 wp=2.4
XCN2 cn1 ckb VDD VSS lo8lp_inv wn=5 wp=6.5

* RESET SYNCHRONISER
* The last latch and the runb inverter are larger, because after release run, runb, d0 and
* stage 0 must all settle within one clock period.
XRI RSTB rst VDD VSS lo8lp_inv wn=1 wp=2
XS1 VDD s1 ck ckb rst VDD VSS lo8lp_latch_reset
XS2 s1 s2 ckb ck rst VDD VSS lo8lp_latch_reset
XS3 s2 s3 ck ckb rst VDD VSS lo8lp_latch_reset
XS4 s3 run ckb ck rst VDD VSS lo8lp_latch_reset wn=1.26 wp=2 wno=1.26 wpo=2.5
XRN run runb VDD VSS lo8lp_inv wn=1.5 wp=3

* RING
* Stage 0 takes the NOR of q1, q3, q5 and runb instead of q7, split as in cells/lo8.spice,
* so te, the OR of q1 and q3, settles well before q5 falls and d0 rises through one gate.
XT1 q3 q1 tb VDD VSS lo8lp_nor2
XT2 tb te VDD VSS lo8lp_inv wn=0.65 wp=1.3
XT3 q5 q3 q1 runb te d0 VDD VSS lo8lp_token
XL0 d0 q0 ck ckb VDD VSS lo8lp_latch
XL1 q0 q1 ckb ck VDD VSS lo8lp_latch
XL2 q1 q2 ck ckb VDD VSS lo8lp_latch
XL3 q2 q3 ckb ck VDD VSS lo8lp_latch
XL4 q3 q4 ck ckb VDD VSS lo8lp_latch
XL5 q4 q5 ckb ck VDD VSS lo8lp_latch
XL6 q5 q6 ck ckb VDD VSS lo8lp_latch
XL7 q6 q7 ckb ck VDD VSS lo8lp_latch

* PHASE GATES
* LO_k is stage k while stage k is opaque. Stage k only changes while its gating clock is
* low, so both LO edges follow that clock. Every rise waits for a slow clock rise and every
* fall follows a fast clock fall, and the difference is the dead time.
XP0 q0 ckb off0 LO0 VDD VSS lo8lp_phase
XP1 q1 ck off1 LO1 VDD VSS lo8lp_phase
XP2 q2 ckb off2 LO2 VDD VSS lo8lp_phase
XP3 q3 ck off3 LO3 VDD VSS lo8lp_phase
XP4 q4 ckb off4 LO4 VDD VSS lo8lp_phase
XP5 q5 ck off5 LO5 VDD VSS lo8lp_phase
XP6 q6 ckb off6 LO6 VDD VSS lo8lp_phase
XP7 q7 ck off7 LO7 VDD VSS lo8lp_phase

* WIRING ESTIMATE
* Compact placement about a short clock spine. Remove this section for the bare schematic.
CWCK ck VSS 40f
CWCKB ckb VSS 40f
CWCP1 cp1 VSS 3f
CWCN1 cn1 VSS 3f
CWQ0 q0 VSS 5f
CWQ1 q1 VSS 8f
CWQ2 q2 VSS 5f
CWQ3 q3 VSS 8f
CWQ4 q4 VSS 5f
CWQ5 q5 VSS 8f
CWQ6 q6 VSS 5f
CWQ7 q7 VSS 5f
CWD0 d0 VSS 3f
CWTB tb VSS 3f
CWTE te VSS 3f
CWRST rst VSS 3f
CWS1 s1 VSS 3f
CWS2 s2 VSS 3f
CWS3 s3 VSS 3f
CWRUN run VSS 3f
CWRUNB runb VSS 5f
CWOFF0 off0 VSS 2f
CWOFF1 off1 VSS 2f
CWOFF2 off2 VSS 2f
CWOFF3 off3 VSS 2f
CWOFF4 off4 VSS 2f
CWOFF5 off5 VSS 2f
CWOFF6 off6 VSS 2f
CWOFF7 off7 VSS 2f
CWLO0 LO0 VSS 3f
CWLO1 LO1 VSS 3f
CWLO2 LO2 VSS 3f
CWLO3 LO3 VSS 3f
CWLO4 LO4 VSS 3f
CWLO5 LO5 VSS 3f
CWLO6 LO6 VSS 3f
CWLO7 LO7 VSS 3f
.ends lo8

* Inverter
.subckt lo8lp_inv A Y VDD VSS wn=0.42 wp=0.84
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends lo8lp_inv

* Ring latch, transparent while CK is high
.subckt lo8lp_latch D Q CK CKB VDD VSS wn=0.84 wp=1.26 wno=1 wpo=2.5

* INPUT CLOCKED INVERTER
XMN1 n1 D VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMN2 X CK n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMP1 p1 D VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XMP2 X CKB p1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15

* OUTPUT
XMN3 Q X VSS VSS sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XMP3 Q X VDD VDD sky130_fd_pr__pfet_01v8 w={wpo} l=0.15

* KEEPER
XMN4 n4 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 X CKB n4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 p4 Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP5 X CK p4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends lo8lp_latch

* Synchroniser latch, transparent while CK is high, Q cleared while RST is high
.subckt lo8lp_latch_reset D Q CK CKB RST VDD VSS wn=0.84 wp=1.26 wno=0.84 wpo=1.68

* INPUT CLOCKED INVERTER
XMN1 n1 D VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMN2 X CK n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMP1 p1 D VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XMP2 X CKB p1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15

* OUTPUT NOR WITH RST
XMN3 Q X VSS VSS sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XMN6 Q RST VSS VSS sky130_fd_pr__nfet_01v8 w={wno} l=0.15
XMP3 p3 RST VDD VDD sky130_fd_pr__pfet_01v8 w={wpo} l=0.15
XMP6 Q X p3 VDD sky130_fd_pr__pfet_01v8 w={wpo} l=0.15

* KEEPER
XMN4 n4 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 X CKB n4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 p4 Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP5 X CK p4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends lo8lp_latch_reset

* Two-input NOR
.subckt lo8lp_nor2 A B Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPB p1 B VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
XMPA Y A p1 VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends lo8lp_nor2

* Token gate: Y is the NOR of A, B, C and D when E is the OR of B and C
.subckt lo8lp_token A B C D E Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XMNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XMND Y D VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XMPE p1 E VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMPD p2 D p1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMPA Y A p2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends lo8lp_token

* Phase gate: LO is Q and C, OFF its complement
.subckt lo8lp_phase Q C OFF LO VDD VSS

* NAND2
* C sits next to OFF, because it is the last input to change. Q only changes while C is
* low, so its pfet only keeps OFF high and is the smallest device.
XMN1 n1 Q VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.15
XMN2 OFF C n1 VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.15
XMP1 OFF Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP2 OFF C VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15

* DRIVER
XMN3 LO OFF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XMP3 LO OFF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends lo8lp_phase
