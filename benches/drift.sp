ring4 temperature drift bench: frequency at the run's temperature and at 27 C
* ==============================================================================
* drift.sp    ring4 frequency at two temperatures from one run
* ==============================================================================
* The first transient runs at the temperature that the run sets, the second at
* 27 C after option temp. Each is EN at 1 ns, then one period of start-up, the
* five measured periods and one spare, counted in the longest period expected
* (14 ns, ff at 125 C on the extracted netlist). lewtau.measure.osc prints the
* figures from drift_run.raw and drift_27.raw.
* The operating point is taken by gmin stepping, then by a transient from
* zero, then by source stepping, and the first that draws 20 uA to 400 uA with
* VDD - V(VREF) between 0.3 V and 0.5 V is kept for the transient. Each method
* alone left a res_xhigh_po body of ring4 in the spurious state of the kit's
* equation at some corner, with the supply taking current back or drawing
* milliamperes.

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

* run's temperature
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
tran 50p $&stop
write drift_run.raw

* 27 C
option temp=27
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
tran 50p $&stop
write drift_27.raw
.endc

.end
