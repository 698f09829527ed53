* Gm unit: an inverter whose nmos and pmos gates are AC-coupled from IN and biased apart
.subckt gm_unit IN OUT VBN VBP VDD VSS

* INVERTER, four fingers of 5.5 um at L 0.55 um
* Both sizes sit inside a model bin. On a bin edge (W 5 or L 0.5 um) the kit's ss corner
* gives a different device for w=5 and for w={5}.
XMN OUT GATEN VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.55 m=4
XMP OUT GATEP VDD VDD sky130_fd_pr__pfet_01v8 w=5.5 l=0.55 m=4

* AC COUPLING, 1.17 pF, bottom plate on IN
XCN GATEN IN sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCP GATEP IN sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* GATE BIAS, 2.5 Mohm in eight segments of 42.5 um
XRN1 VBN rn2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=42.5
XRN2 rn2 rn3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=42.5
XRN3 rn3 rn4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=42.5
XRN4 rn4 rn5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=42.5
XRN5 rn5 rn6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=42.5
XRN6 rn6 rn7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=42.5
XRN7 rn7 rn8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=42.5
XRN8 rn8 GATEN VSS sky130_fd_pr__res_xhigh_po_0p35 l=42.5
XRP1 VBP rp2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=42.5
XRP2 rp2 rp3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=42.5
XRP3 rp3 rp4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=42.5
XRP4 rp4 rp5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=42.5
XRP5 rp5 rp6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=42.5
XRP6 rp6 rp7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=42.5
XRP7 rp7 rp8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=42.5
XRP8 rp8 GATEP VSS sky130_fd_pr__res_xhigh_po_0p35 l=42.5

.ends gm_unit
