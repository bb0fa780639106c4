* made-up resistor models in the layout of the kit's file
.subckt  sky130_fd_pr__res_high_po r0 r1 sub mult=1
rbody r0 r1 rbody_model r = {1000}
.model rbody_model r tc1 = 5e-4 tc2 = 0 tnom = 25
.ends sky130_fd_pr__res_high_po

.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param  rhead = {100}
+ rbody = {2000*l/w}
rend1 r0 t1 reshead r = {rhead}
rend2 t2 r1 reshead r = {rhead}
rbody t1 t2 resbody r = {rbody*(1+0.1*abs(v(t1,t2)))*
+ (1+0.01*v(sub,r1)) }
.model resbody r tc1 = -2e-3 tc2 = 1e-6 tnom = 25
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
