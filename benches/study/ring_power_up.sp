Ring4 power-up from a supply ramp with EN tied to VDD
* ==============================================================================
* ring_power_up.sp    ring4 launch at BGOOD with EN high
* ==============================================================================
* lewtau.measure.enable fills the fields marked with a dollar sign before each
* run: the kit's model lines, temperature, the mismatch seed if any, the final
* supply, the ramp time, the subcircuit files of ring4, the nodesets at 0 V,
* the time step, the largest step and the length. The supply rises from 0 V
* and holds, and EN follows it, so the hold of the first stage is released by
* BGOOD alone.

${models}
.temp ${temp}
${options}
.include "${bias}"
.include "${buffer}"
.include "${delay_cell}"
.include "${ring}"

VDD  VDD 0 PWL(0 0 ${ramp} ${vdd})
XDUT VDD 0 VDD OUT ring4
COUT OUT 0 20f

${nodeset}

* The deck runs as ring_power_up.sp with -r ring_power_up.raw, and ngspice
* takes that file back at the end of the batch run, so the waveforms go to
* power_waves.raw.

.control
set num_threads=1
save v(vdd) v(out) v(xdut.vbn) v(xdut.bgood)
tran ${step} ${stop} 0 ${largest}
write power_waves.raw v(vdd) v(out) v(xdut.vbn) v(xdut.bgood)
.endc

.end
