Common-source proof stage, ac response
* ==============================================================================
* cs_stage_ac.sp    common-source stage for the predictor proof
* ==============================================================================
* The fields marked with a dollar sign are filled by lewtau.study.predict (the kit's
* model lines with .temp, and the supply). The lines after the title and up to
* .control are also the circuit of its .op, which reads the devices xm1 and
* xnext and the resistors xrs and xrl by name.

${header}

* ------------------------------------------------------------------------------
* Stage
* ------------------------------------------------------------------------------
* The gate bias puts the output near 0.67 V at tt, with gm RL' about 16. The
* source resistance and that gain make the Miller term of Cgd dominate.

.param vbias=0.69

* supply and test source
vdd    vdd   0     ${vdd}
vin    in    0     dc {vbias}  ac 1

* source resistance, about 258 kOhm
xrs    in    g     0     sky130_fd_pr__res_xhigh_po  w=0.35  l=35

* common-source device, the pair geometry of the delay cell
xm1    out   g     0     0     sky130_fd_pr__nfet_01v8  w=4  l=0.3   nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16

* load resistor, about 147 kOhm, and the next gate
xrl    vdd   out   0     sky130_fd_pr__res_xhigh_po  w=0.35  l=20
xnext  0     out   0     0     sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* 400 points a decade keep the interpolation of the -3 dB crossing well under
* 0.1 %. The first point, three decades under the pole, stands for the
* mid-band gain.

.control
ac dec 400 1e5 1e11
let gain = mag(v(out))
let a0 = gain[0]
let level = a0 / sqrt(2)
meas ac f3db when gain=level
echo lewtau records begin
print a0
print f3db
echo lewtau records end
.endc

.end
