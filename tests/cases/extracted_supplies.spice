* made-up extracted netlist in the form that signoff extract writes
.subckt cell VDD VSS IN OUT
X0 OUT__a_1_2t0 IN VSS__label1xt3 VSS__label1xt4 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=1 l=0.15
X1 OUT IN VDD__label0xt1 VDD__label0xt2 sky130_fd_pr__pfet_01v8 w=2 l=0.15
X2 VSS__label1xt5 VSS VDD__label0xt1 sky130_fd_pr__pnp_05v5_W3p40L3p40
Rw0 VSS__label1xt3 VSS__label1xn2 12.5
Rw1 VSS__label1xn2 VSS 3.25
Rw2 VDD__label0xt1 VDD 7.0
Rw3 OUT OUT__a_1_2t0 41.5
Cw0 OUT VSS__label1xn2 1.5e-15
Cw1 VSS__label1xt3 VSS 2e-18
Cw2 IN OUT 3e-16
.ends cell
