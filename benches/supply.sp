ring4 supply sensitivity bench: frequency at 1.62, 1.80 and 1.98 V
* ==============================================================================
* supply.sp    ring4 frequency at three supplies from one run
* ==============================================================================
* Each transient is EN at 1 ns, then one period of start-up, the five measured
* periods and one spare, counted in the longest period expected (14 ns, ff at
* 125 C on the extracted netlist). alterparam and reset set each supply, and
* the nodesets follow it. lewtau.measure.osc prints the figures from
* supply_162.raw, supply_180.raw and supply_198.raw.

.include "ring4_nodeset.spice"

VDD  VDD 0 {vdd}
VEN  EN  0 PULSE(0 {vdd} 1n 100p 100p 1 2)
XDUT VDD 0 EN OUT ring4
CL   OUT 0 20f

.control
set num_threads=1
let period = 14n
let stop = 1n + (1 + 5 + 1) * period
save v(vdd) v(en) v(out) i(vdd) v(xdut.vref)

* 1.62 V
alterparam vdd = 1.62
reset
tran 50p $&stop
write supply_162.raw

* 1.80 V
alterparam vdd = 1.80
reset
tran 50p $&stop
write supply_180.raw

* 1.98 V
alterparam vdd = 1.98
reset
tran 50p $&stop
write supply_198.raw
.endc

.end
