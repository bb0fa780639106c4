Y-parameter capacitances of the delay cell pair device
* ==============================================================================
* capacitance_y.sp    device capacitances from Y parameters
* ==============================================================================
* The fields marked with a dollar sign are filled by lewtau.study.capacitance before
* each run (the kit's model lines, temperature, bias, device card and the two
* frequencies).

${models}
.temp ${temp}
.param vgs=${vgs} vds=${vds}

* ------------------------------------------------------------------------------
* Device copies
* ------------------------------------------------------------------------------
* Three copies at the same bias, each driven on one terminal, give the gate,
* drain and source columns of the Y matrix in one .ac run. Source and bulk sit
* at 0 V, and the bulk is AC ground in every copy.

* gate driven
vg1  g1  0  dc {vgs}  ac 1
vd1  d1  0  dc {vds}
vs1  s1  0  dc 0
x1   d1  g1  s1  0  ${device}

* drain driven
vg2  g2  0  dc {vgs}
vd2  d2  0  dc {vds}  ac 1
vs2  s2  0  dc 0
x2   d2  g2  s2  0  ${device}

* source driven
vg3  g3  0  dc {vgs}
vd3  d3  0  dc {vds}
vs3  s3  0  dc 0      ac 1
x3   d3  g3  s3  0  ${device}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The terminal current is -i(v) of its source. Index 0 is the low frequency
* and index 1 the high one, so a flat result shows equal values at both.

.control
ac dec 1 ${low} ${high}
let w = 2 * pi * real(frequency)

let cgg = imag(-i(vg1)) / w
let cdg = -imag(-i(vd1)) / w
let csg = -imag(-i(vs1)) / w
let cgd = -imag(-i(vg2)) / w
let cdd = imag(-i(vd2)) / w
let csd = -imag(-i(vs2)) / w
let cgs = -imag(-i(vg3)) / w
let cds = -imag(-i(vd3)) / w
let css = imag(-i(vs3)) / w

let cgb = cgg - cgd - cgs
let cdb = cdd - cdg - cds
let csb = css - csg - csd

echo lewtau records begin
print cgs[0] cgd[0] cgb[0] cdg[0] cdb[0] csb[0] cgg[0] cdd[0]
print cgs[1] cgd[1] cgb[1] cdg[1] cdb[1] csb[1] cgg[1] cdd[1]
echo lewtau records end
.endc

.end
