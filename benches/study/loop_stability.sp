Bias loop gain by double injection at the break of one loop
* ==============================================================================
* loop_stability.sp    core and replica loop gain and phase margin
* ==============================================================================
* lewtau.measure.bias fills the fields marked with a dollar sign before each run:
* the kit's model lines, temperature, supply, the bias subcircuit with the break
* of one loop brought out as two ports, the delay cells that load VBN, and the
* nodesets at the stored working point.
*
* Two copies of the bias run side by side. The first has an AC voltage source
* in series at the break, from the driving side to the loaded side, and gives
* Tv = -v(drive) / v(load). The second has a 0 V source there and an AC
* current into the loaded side, and gives Ti = -i(drive) / i(load). The loop
* gain is T = (Tv Ti - 1) / (Tv + Ti + 2) (Middlebrook), which takes the
* loading of both sides into account.

${models}
.temp ${temp}
.include "${cell}"
.include "${delay_cell}"

VDD  VDD  0 ${vdd}
VEN  EN   0 ${vdd}
VINP INP  0 ${vdd}
VINN INN  0 ${input_low}

* voltage injection
XV   VDD 0 VBNV BGV VREFV ${ports_v} bias_probe
VINJ ${load_v} ${drive_v} DC 0 AC 1
XCV0 VDD 0 EN VBNV INP INN PV0 NV0 delay_cell
XCV1 VDD 0 EN VBNV INP INN PV1 NV1 delay_cell
XCV2 VDD 0 EN VBNV INP INN PV2 NV2 delay_cell
XCV3 VDD 0 EN VBNV INP INN PV3 NV3 delay_cell

* current injection
XI   VDD 0 VBNI BGI VREFI ${ports_i} bias_probe
VSNS ${drive_i} ${load_i} DC 0
IINJ 0 ${load_i} DC 0 AC 1
XCI0 VDD 0 EN VBNI INP INN PI0 NI0 delay_cell
XCI1 VDD 0 EN VBNI INP INN PI1 NI1 delay_cell
XCI2 VDD 0 EN VBNI INP INN PI2 NI2 delay_cell
XCI3 VDD 0 EN VBNI INP INN PI3 NI3 delay_cell

${nodeset}

* The deck runs as loop.sp with -r loop.raw, and ngspice takes that file back
* at the end of the batch run, so the loop gain goes to loop_gain.raw.

.control
set num_threads=1
op
echo lewtau records begin
${prints}
echo lewtau records end
ac dec 40 100 10G
let tv = -v(${drive_v}) / v(${load_v})
let ti = -i(vsns) / (i(vsns) + 1)
let t = (tv * ti - 1) / (tv + ti + 2)
write loop_gain.raw t
.endc

.end
