ring4 temperature drift bench: frequency at the run's temperature and at 27 C
* ==============================================================================
* drift.sp    ring4 frequency at two temperatures from one run
* ==============================================================================
* The first transient runs at the temperature that the run sets, the second at
* 27 C after option temp. Each is EN at 1 ns, then one period of start-up, the
* five measured periods and one spare, counted in the longest period expected
* (14 ns, ff at 125 C on the extracted netlist). lewtau.measure.osc prints the
* figures from drift_run.raw and drift_27.raw.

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
tran 50p $&stop
write drift_run.raw

* 27 C
option temp=27
tran 50p $&stop
write drift_27.raw
.endc

.end
