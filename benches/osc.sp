ring4 oscillator bench: start-up, frequency, duty, supply current, swing and standby current
* ==============================================================================
* osc.sp    ring4 start-up and steady oscillation from EN at 5 ns
* ==============================================================================
* EN is low at the first operating point, so the standby figures come from the
* span before its edge. The nodesets hold that operating point at the bias
* working point. The deck writes osc.raw, and lewtau.measure.osc prints the
* figures from it.
* The operating point is taken by gmin stepping, then by a transient from
* zero, then by source stepping, and the first that draws 20 uA to 400 uA with
* VDD - V(VREF) between 0.3 V and 0.5 V is kept for the transient. Each method
* alone left a res_xhigh_po body of ring4 in the spurious state of the kit's
* equation at some corner, with the supply taking current back or drawing
* milliamperes.

.include "ring4_nodeset.spice"

VDD  VDD 0 {vdd}
VEN  EN  0 PULSE(0 {vdd} 5n 100p 100p 1 2)
XDUT VDD 0 EN OUT ring4
CL   OUT 0 20f

.control
set num_threads=1
save v(vdd) v(en) v(out) i(vdd) v(xdut.vref)

* operating point
optran 1 1 0 10n 10u 0
op
let wrong = -i(vdd) lt 20u or -i(vdd) gt 130u or v(vdd) - v(xdut.vref) lt 0.3 or v(vdd) - v(xdut.vref) gt 0.5
if wrong
  optran 0 0 0 10n 10u 0
  op
  let wrong = -i(vdd) lt 20u or -i(vdd) gt 130u or v(vdd) - v(xdut.vref) lt 0.3 or v(vdd) - v(xdut.vref) gt 0.5
end
if wrong
  optran 1 0 1 10n 10u 0
end

* The 50 ps step holds the frequency within 0.01% of a 20 ps run
tran 50p 100n
write osc.raw
.endc

.end
