Bias cell operating point from nodesets at 0 V or at the working point
* ==============================================================================
* bias_op.sp    bias operating point, margins and core current
* ==============================================================================
* lewtau.measure.bias fills the fields marked with a dollar sign before each run:
* the kit's model lines, temperature, supply, the bias subcircuit, nodesets,
* the device values to save and the record lines to print.
*
* With mode 0 the supply rises from 0 V, with every node set at 0 V, in a
* slow ramp and holds; the end of the run is the operating point reached from
* 0 V, and the values at the check time show whether it has settled. With
* mode 1 a plain .op starts from nodesets at the stored tt working point of the
* same temperature and supply. Under the kit's compatibility mode, gmin and
* source stepping and a supply sweep from 0 V found the res_xhigh_po spurious
* state (bodies at megavolts) at many points, so neither run relies on them.

${models}
.temp ${temp}
.include "${cell}"

VDD VDD 0 ${supply}
X1  VDD 0 VBN BGOOD VREF bias

${nodeset}

.control
set num_threads=1
save all ${saves}
let mode = ${mode}
if mode = 0
  tran ${step} ${stop}
  meas tran check_vref find v(vref) at=${check}
  meas tran check_vbn find v(vbn) at=${check}
else
  op
end
let n = length(v(vref)) - 1
echo lewtau records begin
${prints}
echo lewtau records end
.endc

.end
