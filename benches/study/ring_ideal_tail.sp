Ring core of N delay cells, ideal tail reference
* ==============================================================================
* ring_ideal_tail.sp    N-stage ring core, ideal tail reference
* ==============================================================================
* Study only, never signed off. lewtau.study.predict writes header.spice (models,
* .temp, vdd, itail and the tail sizes), delay_cell.spice and the ring core
* into the run folder and fills the fields marked with a dollar sign: the core
* file and subcircuit, its stage outputs, the probes and the run length.

.include "header.spice"
.include "delay_cell.spice"
.include "${core_file}"

* ------------------------------------------------------------------------------
* Supplies and tail reference
* ------------------------------------------------------------------------------
* VBN comes from a diode-connected copy of tail and switch fed by an ideal
* current, standing in for the replica loop. The reference has its own supply
* so that i(VDDR) is the current of the ring cells alone.

VDDR  VDDR  0     {vdd}
VDDB  VDDB  0     {vdd}
VEN   EN    0     {vdd}

IREF  VDDB  VBN   {itail}
XMR   VBN   VBN   SRCR  0  sky130_fd_pr__nfet_01v8  L={tail_l}    W={tail_w}    nf=1
XMRS  SRCR  VDDB  0     0  sky130_fd_pr__nfet_01v8  L={switch_l}  W={switch_w}  nf=1

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------
* A balanced ring is a metastable state that a noiseless transient never
* leaves, so a 1 ns current pulse pulls P1 down to launch it.

XRING VDDR 0 EN VBN ${outputs} ${core_name}
IKICK P1 0 PULSE(0 20u 0 100p 100p 1n 1)

* The deck runs as ring.sp with -r ring.raw, and ngspice takes that file back
* at the end of the batch run, so the waveforms go to waves.raw.

.control
tran ${step} ${stop}
write waves.raw ${probes} i(VDDR)
echo lewtau ring run done
.endc

.end
