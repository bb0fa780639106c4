Ring4 with the bias, the stages and the buffer on separate supplies
* ==============================================================================
* budget.sp    ring4 supply current by block
* ==============================================================================
* lewtau.study.budget fills the fields marked with a dollar sign before each
* run: the kit's model lines, temperature, supply, the subcircuit files, the
* nodesets, the time step and the length. The ring is ring4 with the bias and
* the buffer each fed from a supply of its own; the stages and the dummy pairs
* stay on VDD. EN is low for the first nanoseconds, so the buffer's supply
* carries the hold current before EN rises.

${models}
.temp ${temp}
.include "${bias}"
.include "${buffer}"
.include "${delay_cell}"
.include "${ring}"

.param vdd=${vdd}
VDD  VDD  0 ${vdd}
VDDB VDDB 0 ${vdd}
VDDO VDDO 0 ${vdd}
VEN  EN   0 PWL(0 0 ${enable} 0 ${enable_end} ${vdd})
XDUT VDD 0 EN OUT VDDB VDDO ring4_budget
COUT OUT 0 20f

.include "${nodeset}"

.control
set num_threads=1
save v(en) v(out) i(vdd) i(vddb) i(vddo)
tran ${step} ${stop}
write budget_waves.raw v(en) v(out) i(vdd) i(vddb) i(vddo)
.endc

.end
