ring4 power-up bench: BGOOD, VBN and the swing after a 1 us supply ramp from 0 V
* ==============================================================================
* power_up.sp    ring4 bias start-up from 0 V with EN low
* ==============================================================================
* VDD rises from 0 V in 1 us and holds. EN stays low, so the tails are off and
* VBN carries the gate loads of the four delay cells and the buffer. The run
* starts with every node at 0 V (uic, no operating point) and lasts 8 us.
* The deck writes power_up.raw, and lewtau.measure.osc prints from it the falls
* of BGOOD after its first rise once VDD has settled, the movement of VBN over
* the last 3 us and the swing at the end.

VDD  VDD 0 PWL(0 0 1u {vdd})
VEN  EN  0 0
XDUT VDD 0 EN OUT ring4
CL   OUT 0 20f

.control
set num_threads=1
save v(vdd) v(xdut.bgood) v(xdut.vbn) v(xdut.vref)

* The 1 ns step follows the relaxation of the bias, whose period is about 0.4 us
tran 1n 8u 0 1n uic
write power_up.raw
.endc

.end
