Ring4 through an EN sequence, with VBN and a tail current recorded
* ==============================================================================
* enable.sp    ring4 start-up, VBN droop and tail current after EN
* ==============================================================================
* lewtau.measure.enable fills the fields marked with a dollar sign before each
* run: the kit's model lines, temperature, supply, options, the subcircuit
* files of ring4, the EN waveform, the nodesets of the bias at its stored
* working point, the tail device to record, the time step, the largest step
* and the length.
*
* The enable study starts with EN low, raises it at 5 ns, lowers it for 1 us
* and raises it again. The reltol check runs the same deck with EN rising once
* at 5 ns, as in the osc bench.

${models}
.temp ${temp}
${options}
.include "${bias}"
.include "${buffer}"
.include "${delay_cell}"
.include "${ring}"

VDD  VDD 0 ${vdd}
VEN  EN  0 PWL(${enable})
XDUT VDD 0 EN OUT ring4
COUT OUT 0 20f

${nodeset}

* The deck runs as enable.sp with -r enable.raw, and ngspice takes that file
* back at the end of the batch run, so the waveforms go to enable_waves.raw.

.control
set num_threads=1
save v(en) v(out) v(xdut.vbn) v(xdut.bgood) i(vdd) ${tail}
tran ${step} ${stop} 0 ${largest}
write enable_waves.raw v(en) v(out) v(xdut.vbn) v(xdut.bgood) i(vdd) ${tail}
.endc

.end
