ring4 oscillator bench: start-up, frequency, duty, supply current, swing and standby current
* ==============================================================================
* osc.sp    ring4 start-up and steady oscillation from EN at 5 ns
* ==============================================================================
* EN is low at the first operating point, so the standby figures come from the
* span before its edge. The nodesets hold that operating point at the bias
* working point. The deck writes osc.raw, and lewtau.measure.osc prints the
* figures from it.

.include "ring4_nodeset.spice"

VDD  VDD 0 {vdd}
VEN  EN  0 PULSE(0 {vdd} 5n 100p 100p 1 2)
XDUT VDD 0 EN OUT ring4
CL   OUT 0 20f

.control
set num_threads=1
save v(vdd) v(en) v(out) i(vdd) v(xdut.vref)

* The 50 ps step holds the frequency within 0.01% of a 20 ps run
tran 50p 100n
write osc.raw
.endc

.end
