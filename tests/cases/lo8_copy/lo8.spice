* lo8_copy test case: a few lines in the form of Magic's extraction of lo8
.subckt lo8 CKP CKN RSTB LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 VDD VSS
X0 cn1 CKN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X1 cn2 cn1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X2 d0 q1 xd0_p1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
X3 d0 q3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15
X4 q0 xl0_x VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X5 q2 xl2_x VDD VDD sky130_fd_pr__pfet_01v8 w=5.5 l=0.15
X6 xl2_x ck xl2_n1 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X7 xl1_n4 ckb xl1_x VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
X8 off1 off0 xp1_n2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X9 off2 ckb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
X10 LO2 off2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.75 l=0.15
Cw0 ck ckb 4.77e-14
Cw1 q3 VSS 2e-15
.ends
