* made-up extracted ring4 with a res_xhigh_po instance of two ports
.subckt ring4 VDD VSS EN OUT
X0 VDD x1_midp VSS sky130_fd_pr__res_xhigh_po_0p69 l=1.16
X1 VDD sky130_fd_pr__res_xhigh_po_0p69 l=1.16
.ends ring4
