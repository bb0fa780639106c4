* ring4_ideal_tail.sp    four extracted delay cells, ideal tail reference
* ==============================================================================
* Study only, never signed off: the tail gate VBN comes from a diode-connected
* copy of tail and switch fed by an ideal current. lewtau study writes
* header.spice (models, .temp, vdd, itail) and delay_cell.spice into the run
* folder before it runs this deck there.

.include "header.spice"
.include "delay_cell.spice"

* supplies
VDDR VDDR 0 {vdd}
VDDB VDDB 0 {vdd}
VEN  EN   0 {vdd}

* ideal tail reference
IREF VDDB VBN {itail}
XMR  VBN VBN SRCR 0 sky130_fd_pr__nfet_01v8 L={tail_l} W={tail_w} nf=1
XMRS SRCR VDDB 0 0 sky130_fd_pr__nfet_01v8 L={switch_l} W={switch_w} nf=1

* ring, the first stage takes the last stage's outputs crossed
X1 VDDR 0 EN VBN N4 P4 P1 N1 delay_cell
X2 VDDR 0 EN VBN P1 N1 P2 N2 delay_cell
X3 VDDR 0 EN VBN P2 N2 P3 N3 delay_cell
X4 VDDR 0 EN VBN P3 N3 P4 N4 delay_cell

* Kick on the first stage. An .ic on P1 and N1 sent the transient's initial
* solution to a state with P4 below ground, so a short current pulse is used.
IKICK P1 0 PULSE(0 20u 0 100p 100p 1n 1)

.control
set num_threads=1
tran 10p 100n
write waves.raw v(P1) v(N1) v(P4) v(N4) i(VDDR)
.endc
.end
