Bias cell power-up from a 1 us supply ramp with the kit's mismatch models
* ==============================================================================
* power_up.sp    bias start-up from 0 V with a fixed mismatch seed
* ==============================================================================
* lewtau.measure.bias fills the fields marked with a dollar sign before each run:
* the kit's mismatch model lines, the seed, temperature, final supply, the bias
* subcircuit, the nodesets at 0 V, the device values to save and the records.
* The supply rises from 0 V in 1 us and holds; the records are the values at
* the end of the run, the time at which BGOOD last rises through VDD / 2, and
* the extremes of BGOOD, VREF and VBN over the last part of the run.

${models}
.option seed=${seed}
.temp ${temp}
.include "${cell}"

VDD VDD 0 PWL(0 0 1u ${vdd})
X1  VDD 0 VBN BGOOD VREF bias

${nodeset}

.control
set num_threads=1
save all ${saves}
tran ${step} ${stop}
let n = length(v(vref)) - 1
meas tran bgood_rise when v(bgood)=${half} rise=last
meas tran bgood_low min v(bgood) from=${late} to=${stop}
meas tran vref_low min v(vref) from=${late} to=${stop}
meas tran vref_high max v(vref) from=${late} to=${stop}
meas tran vbn_low min v(vbn) from=${late} to=${stop}
meas tran vbn_high max v(vbn) from=${late} to=${stop}
echo lewtau records begin
${prints}
print bgood_rise bgood_low vref_low vref_high vbn_low vbn_high
echo lewtau records end
wrdata power_up.dat v(vdd) v(bgood) v(vbn) v(vref)
.endc

.end
