Bias cell power-up from a 1 us supply ramp with the kit's mismatch models
* ==============================================================================
* power_up.sp    bias start-up from 0 V with a fixed mismatch seed
* ==============================================================================
* lewtau.measure.bias fills the fields marked with a dollar sign before each run:
* the kit's mismatch model lines, the seed, temperature, final supply, the bias
* subcircuit, the nodesets at 0 V, the device values to save and the records.
* The supply rises from 0 V in 1 us and holds. The records are the values at
* the end of the run and the extremes of BGOOD, VREF and VBN over its last
* part. The rises of BGOOD are counted from the waveforms.

${models}
.option seed=${seed}
.temp ${temp}
.include "${cell}"

VDD VDD 0 PWL(0 0 1u ${vdd})
X1  VDD 0 VBN BGOOD VREF bias

${nodeset}

* The deck runs as power_up.sp with -r power_up.raw, and ngspice takes that
* file back at the end of the batch run, so the waveforms go to power_waves.raw.

.control
set num_threads=1
save all ${saves}
tran ${step} ${stop}
let n = length(v(vref)) - 1
meas tran bgood_low min v(bgood) from=${late} to=${stop}
meas tran vref_low min v(vref) from=${late} to=${stop}
meas tran vref_high max v(vref) from=${late} to=${stop}
meas tran vbn_low min v(vbn) from=${late} to=${stop}
meas tran vbn_high max v(vbn) from=${late} to=${stop}
echo lewtau records begin
${prints}
print bgood_low vref_low vref_high vbn_low vbn_high
echo lewtau records end
write power_waves.raw v(vdd) v(bgood) v(vbn) v(vref)
.endc

.end
