.subckt  sky130_fd_pr__res_xhigh_po_stated r0 r1 sub mult=1
+ w=1 l=1
.param  rhead = {100}
+ rbody = {2000*l/w}
rend1 r0 t1 reshead r = {rhead}
rend2 t2 r1 reshead r = {rhead}
rbody t1 t2 resstated r = {rbody / 0.996004}
.model resstated r tc1 = -0.002 tc2 = 1e-06 tnom = 25
.model resbody r tc1 = -2e-3 tc2 = 1e-6 tnom = 25
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po_stated
