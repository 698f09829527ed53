* Mixer core at size 1: eight switches, BB capacitors and Rp
.subckt mixcore_s1 RF LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 BB0 BB1 BB2 BB3 BB4 BB5 BB6 BB7 VSS

* SWITCHES, 1 finger of 3 um, two shorted dummies at each end
XS0 BB0 LO0 RF VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1
XDL0 RF VSS RF VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2
XDR0 BB0 VSS BB0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2
XS1 BB1 LO1 RF VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1
XDL1 RF VSS RF VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2
XDR1 BB1 VSS BB1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2
XS2 BB2 LO2 RF VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1
XDL2 RF VSS RF VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2
XDR2 BB2 VSS BB2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2
XS3 BB3 LO3 RF VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1
XDL3 RF VSS RF VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2
XDR3 BB3 VSS BB3 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2
XS4 BB4 LO4 RF VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1
XDL4 RF VSS RF VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2
XDR4 BB4 VSS BB4 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2
XS5 BB5 LO5 RF VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1
XDL5 RF VSS RF VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2
XDR5 BB5 VSS BB5 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2
XS6 BB6 LO6 RF VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1
XDL6 RF VSS RF VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2
XDR6 BB6 VSS BB6 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2
XS7 BB7 LO7 RF VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1
XDL7 RF VSS RF VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2
XDR7 BB7 VSS BB7 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2

* BASEBAND CAPACITORS, top plate on BB
XC0 BB0 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
XC1 BB1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
XC2 BB2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
XC3 BB3 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
XC4 BB4 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
XC5 BB5 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
XC6 BB6 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
XC7 BB7 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
* RP, 54 ohm from six 324 ohm segments of p+ poly in parallel
XRP1 RF VSS VSS sky130_fd_pr__res_high_po_5p73 l=4.44
XRP2 RF VSS VSS sky130_fd_pr__res_high_po_5p73 l=4.44
XRP3 RF VSS VSS sky130_fd_pr__res_high_po_5p73 l=4.44
XRP4 RF VSS VSS sky130_fd_pr__res_high_po_5p73 l=4.44
XRP5 RF VSS VSS sky130_fd_pr__res_high_po_5p73 l=4.44
XRP6 RF VSS VSS sky130_fd_pr__res_high_po_5p73 l=4.44
.ends mixcore_s1
