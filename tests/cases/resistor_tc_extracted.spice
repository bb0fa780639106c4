* made-up extracted ring4 for the resistor coefficient study
.subckt ring4 VDD VSS EN OUT
X0 VDD x1_midp VSS sky130_fd_pr__res_xhigh_po_0p69 l=1.16
X1 x1_midp x1_outp VSS sky130_fd_pr__res_high_po_0p69 l=2.5
X2 VDD x1_midn VSS sky130_fd_pr__res_xhigh_po_0p69 l=1.16
X3 xb_a xb_b VSS sky130_fd_pr__res_xhigh_po_1p41 l=24.33
X4 x1_outp EN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X5 xb_c xb_d VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3
C0 x1_outp VSS 1.5f
.ends ring4
