* made-up extracted ring of two stages in the form that signoff extract writes
.subckt ring2 VDD VSS EN OUT
X0 p1__a_10_2t0 VSS sky130_fd_pr__cap_mim_m3_1 l=7.27 w=7.27
X1 n1 VSS sky130_fd_pr__cap_mim_m3_1 l=7.27 w=7.27
Rw0 p1 p1__a_10_2t0 25.0
Rw1 n2 n2__a_30_2t1 12.0
Cw0 p1 VSS 10e-15
Cw1 p1__a_10_2t0 VDD 2.5f
Cw2 p1 n1__a_12_4n3 3e-15
Cw3 p1 p2 1e-15
Cw4 n1 VSS__label1xn2 12e-15
Cw5 p2 VSS 11e-15
Cw6 n2__a_30_2t1 VSS 9e-15
Cw7 n2 EN__label3xn0 0.5e-15
Cw8 p1 p1__a_10_2t0 4e-15
Cw9 p2__a_5_5t0 n2
+ 2e-15
Cw10 OUT VSS 1e-15
.ends ring2
