ring4 drift with the res_xhigh_po body as ngspice simulates it or with its stated coefficients
* ==============================================================================
* resistor_tc.sp    ring4 frequency at two temperatures, one body reading
* ==============================================================================
* lewtau.study.resistor_tc fills the fields marked with a dollar sign before
* each run: the kit's model lines, the ngspice options of the sign-off, the
* temperature, the supply, the ring netlist and the nodesets. The ring netlist
* is the extracted ring4 either as extracted or with every res_xhigh_po body
* swapped for a linear resistor that carries the stated coefficients. The
* control block is that of the drift bench.

${models}
.option ${options}
.temp ${temp}
.param vdd=${vdd}
.include "${ring}"
.include "${nodeset}"

VDD  VDD 0 {vdd}
VEN  EN  0 PULSE(0 {vdd} 1n 100p 100p 1 2)
XDUT VDD 0 EN OUT ring4
CL   OUT 0 20f

.control
set num_threads=1
let period = ${period}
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
tran 50p $$&stop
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
tran 50p $$&stop
write drift_27.raw
.endc

.end
