Swing of a delay cell biased by VBN from the bias cell
* ==============================================================================
* replica_offset.sp    I_T R_L of a steered delay cell against 0.4 V
* ==============================================================================
* lewtau.measure.bias fills the fields marked with a dollar sign before each run:
* the kit's model lines, temperature, supply, the bias subcircuit, the delay
* cell and the nodesets at the stored working point. INP sits at VDD and INN
* far below it, so the whole tail current flows in the OUTN load and
* VDD - v(OUTN) is I_T R_L.

${models}
.temp ${temp}
.include "${cell}"
.include "${delay_cell}"

VDD  VDD  0 ${vdd}
VEN  EN   0 ${vdd}
VINP INP  0 ${vdd}
VINN INN  0 ${input_low}
XB   VDD 0 VBN BGOOD VREF bias
XC   VDD 0 EN VBN INP INN OUTP OUTN delay_cell

${nodeset}

.control
set num_threads=1
op
echo lewtau records begin
${prints}
echo lewtau records end
.endc

.end
