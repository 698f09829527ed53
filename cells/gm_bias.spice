* Bias of the Gm units on SKY130

* UNIT DEVICE SIZES, um
* The replica follows the Gm unit; change these with the unit.
.param gm_unit_length = 0.55
.param gm_unit_nmos_finger = 5.5
.param gm_unit_pmos_finger = 5.5
.param gm_unit_fingers = 4

* The kit divides a device's Vth mismatch by sqrt(l w mult) and does not see m, so the
* multi-finger devices below pass mult as well.

* REPLICA
* One unit inverter. The array cell places 16 of them among the Gm units, on RO, VBN
* and VBP of gm_bias.
.subckt gm_replica RO VBN VBP VDD VSS
xnmos RO VBN VSS VSS sky130_fd_pr__nfet_01v8 w={gm_unit_nmos_finger} l={gm_unit_length} m={gm_unit_fingers} mult={gm_unit_fingers}
xpmos RO VBP VDD VDD sky130_fd_pr__pfet_01v8 w={gm_unit_pmos_finger} l={gm_unit_length} m={gm_unit_fingers} mult={gm_unit_fingers}
.ends gm_replica

* The 16 replicas in parallel, for the benches only.
.subckt gm_replica16 RO VBN VBP VDD VSS
x01 RO VBN VBP VDD VSS gm_replica
x02 RO VBN VBP VDD VSS gm_replica
x03 RO VBN VBP VDD VSS gm_replica
x04 RO VBN VBP VDD VSS gm_replica
x05 RO VBN VBP VDD VSS gm_replica
x06 RO VBN VBP VDD VSS gm_replica
x07 RO VBN VBP VDD VSS gm_replica
x08 RO VBN VBP VDD VSS gm_replica
x09 RO VBN VBP VDD VSS gm_replica
x10 RO VBN VBP VDD VSS gm_replica
x11 RO VBN VBP VDD VSS gm_replica
x12 RO VBN VBP VDD VSS gm_replica
x13 RO VBN VBP VDD VSS gm_replica
x14 RO VBN VBP VDD VSS gm_replica
x15 RO VBN VBP VDD VSS gm_replica
x16 RO VBN VBP VDD VSS gm_replica
.ends gm_replica16

* BIAS CELL
* The layout's schematic: gm_bias_open with the amplifier's output on VBP.
.subckt gm_bias IBIAS VBN VBP RO VDD VSS
xopen IBIAS VBN VBP VBP RO VDD VSS gm_bias_open
.ends gm_bias

* gm_bias_open has the error amplifier's output on its own port, so that the loop
* bench can open the loop there.
.subckt gm_bias_open IBIAS VBN VBP AMPLIFIER RO VDD VSS

* NMOS DIODE
* One unit finger, so a unit's nmos carries gm_unit_fingers times IBIAS (1:4). VBN
* reaches the diode through one poly segment, which carries no DC current and with the
* gate capacitance on VBN low-passes the diode's noise.
xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w={gm_unit_nmos_finger} l={gm_unit_length} m=1
xfilter IBIAS VBN VSS sky130_fd_pr__res_high_po_0p69 l=44

* VDD/2 REFERENCE, eight equal p+ poly segments of 21 kohm
xdivider_1 VDD divider_1 VSS sky130_fd_pr__res_high_po_0p69 l=44
xdivider_2 divider_1 divider_2 VSS sky130_fd_pr__res_high_po_0p69 l=44
xdivider_3 divider_2 divider_3 VSS sky130_fd_pr__res_high_po_0p69 l=44
xdivider_4 divider_3 reference VSS sky130_fd_pr__res_high_po_0p69 l=44
xdivider_5 reference divider_5 VSS sky130_fd_pr__res_high_po_0p69 l=44
xdivider_6 divider_5 divider_6 VSS sky130_fd_pr__res_high_po_0p69 l=44
xdivider_7 divider_6 divider_7 VSS sky130_fd_pr__res_high_po_0p69 l=44
xdivider_8 divider_7 VSS VSS sky130_fd_pr__res_high_po_0p69 l=44

* ERROR AMPLIFIER
* The tail is one unit finger and carries IBIAS. RO is on the diode side of the mirror, so
* a high RO raises AMPLIFIER and weakens the replica pmos.
xtail tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w={gm_unit_nmos_finger} l={gm_unit_length} m=1
xinput_ro mirror RO tail VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=8 mult=8
xinput_reference AMPLIFIER reference tail VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=8 mult=8
xload_diode mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 m=1
xload_out AMPLIFIER mirror VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 m=1

* COMPENSATION
* Miller capacitor across the replica, bottom plate on the low-impedance RO.
xcompensation VBP RO sky130_fd_pr__cap_mim_m3_1 w=24 l=24 m=1
.ends gm_bias_open
