Output buffer alone, driven at the ring's swing and common mode
* ==============================================================================
* buffer.sp    output buffer toggling, duty cycle and converter margins
* ==============================================================================
* lewtau.measure.buffer fills the fields marked with a dollar sign before each
* run: the kit's model lines, temperature, supply, the bias and buffer
* subcircuits, the drive, the nodesets of the bias at its stored working point,
* the converter values to print, the time step and the length.
*
* INP and INN are sines in antiphase about VDD - 0.2 V, 0.2 V in amplitude and
* at the ring's declared frequency, so each input moves between VDD and
* VDD - 0.4 V as a delay cell output does. VBN comes from the bias cell, which
* also carries the gate load of the buffer's tails as in the ring. EN and
* BGOOD are held at VDD. The .op is taken with both inputs at the common mode,
* the balanced point of the converter.

${models}
.temp ${temp}
.include "${bias}"
.include "${buffer}"

VDD  VDD  0 ${vdd}
VEN  EN   0 ${vdd}
VBG  BG   0 ${vdd}
VINP INP  0 SIN(${common} ${amplitude} ${frequency})
VINN INN  0 SIN(${common} -${amplitude} ${frequency})
VHLD HOLD 0 ${common}
XB   VDD  0 VBN BGOOD VREF bias
XO   VDD  0 EN BG VBN INP INN HOLD OUT out_buffer
COUT OUT  0 20f

${nodeset}

* The deck runs as buffer.sp with -r buffer.raw, and ngspice takes that file
* back at the end of the batch run, so the waveforms go to buffer_waves.raw.

.control
set num_threads=1
op
echo lewtau records begin
${prints}
echo lewtau records end
tran ${step} ${stop}
write buffer_waves.raw v(inp) v(inn) v(out) v(vbn)
.endc

.end
