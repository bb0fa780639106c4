# ==============================================================================
# buffer_converter_made_up.toml    made-up buffer operating point
# ==============================================================================
# Made-up values of every device that the converter figures read, with each
# capacitance different from every other, so that a term dropped, swapped or
# turned in sign moves the result. Units are S, A, V and F.

[xma0]
gm    = 61.0e-6
gds   = 1.10e-6
id    = 8.05e-6
vds   = 0.485
vdsat = 0.057
cgs   = 3.37e-15
cgd   = 0.251e-15
cgb   = 0.171e-15
cdb   = 0.421e-15
csb   = 0.443e-15
cdd   = 0.83e-15

[xma1]
gm    = 59.0e-6
gds   = 1.30e-6
id    = 8.25e-6
vds   = 0.481
vdsat = 0.059
cgs   = 3.41e-15
cgd   = 0.257e-15
cgb   = 0.173e-15
cdb   = 0.427e-15
csb   = 0.447e-15
cdd   = 0.79e-15

[xmb0]
gm    = 60.0e-6
gds   = 1.20e-6
id    = 8.15e-6
vds   = 0.477
vdsat = 0.061
cgs   = 3.43e-15
cgd   = 0.263e-15
cgb   = 0.177e-15
cdb   = 0.431e-15
csb   = 0.449e-15
cdd   = 0.87e-15

[xmb1]
gm    = 55.0e-6
gds   = 1.40e-6
id    = 8.35e-6
vds   = 0.473
vdsat = 0.063
cgs   = 3.47e-15
cgd   = 0.269e-15
cgb   = 0.179e-15
cdb   = 0.433e-15
csb   = 0.457e-15
cdd   = 0.81e-15

[xmda0]
gm    = 1.0e-9
gds   = 1.0e-9
id    = 1.0e-12
vds   = 0.0
vdsat = 0.050
cgs   = 0.47e-15
cgd   = 0.29e-15
cgb   = 0.13e-15
cdb   = 0.52e-15
csb   = 0.61e-15
cdd   = 0.97e-15

[xmdb0]
gm    = 2.0e-9
gds   = 2.0e-9
id    = 2.0e-12
vds   = 0.0
vdsat = 0.051
cgs   = 0.49e-15
cgd   = 0.31e-15
cgb   = 0.14e-15
cdb   = 0.54e-15
csb   = 0.63e-15
cdd   = 0.99e-15

[xmpd0]
gm    = 60.0e-6
gds   = 4.0e-6
id    = 8.1e-6
vds   = 0.526
vdsat = 0.242
cgs   = 3.1e-15
cgd   = 0.67e-15
cgb   = 0.23e-15
cdb   = 1.7e-15
csb   = 1.9e-15
cdd   = 2.3e-15

[xmpo0]
gm    = 110.0e-6
gds   = 3.0e-6
id    = 8.3e-6
vds   = 0.531
vdsat = 0.244
cgs   = 2.9e-15
cgd   = 0.71e-15
cgb   = 0.37e-15
cdb   = 1.6e-15
csb   = 1.85e-15
cdd   = 2.45e-15

[xmcp]
gm    = 40.0e-6
gds   = 5.0e-6
id    = 12.0e-6
vds   = 0.91
vdsat = 0.11
cgs   = 4.1e-15
cgd   = 0.093e-15
cgb   = 0.19e-15
cdb   = 1.15e-15
csb   = 1.35e-15
cdd   = 1.55e-15

[xmcq]
gm    = 38.0e-6
gds   = 4.5e-6
id    = 11.0e-6
vds   = 0.88
vdsat = 0.12
cgs   = 1.3e-15
cgd   = 0.41e-15
cgb   = 0.11e-15
cdb   = 1.05e-15
csb   = 1.25e-15
cdd   = 1.45e-15

[xmcn0]
gm    = 30.0e-6
gds   = 2.0e-6
id    = 6.0e-6
vds   = 0.87
vdsat = 0.13
cgs   = 0.74e-15
cgd   = 0.17e-15
cgb   = 0.09e-15
cdb   = 0.66e-15
csb   = 0.68e-15
cdd   = 0.86e-15

[xmcn1]
gm    = 31.0e-6
gds   = 2.2e-6
id    = 6.1e-6
vds   = 0.87
vdsat = 0.14
cgs   = 0.76e-15
cgd   = 0.18e-15
cgb   = 0.08e-15
cdb   = 0.69e-15
csb   = 0.72e-15
cdd   = 0.88e-15

[xmck]
gm    = 9.0e-6
gds   = 0.7e-6
id    = 2.0e-6
vds   = 0.87
vdsat = 0.15
cgs   = 0.33e-15
cgd   = 0.07e-15
cgb   = 0.06e-15
cdb   = 0.36e-15
csb   = 0.38e-15
cdd   = 0.48e-15

[xmt0]
gm    = 95.0e-6
gds   = 2.6e-6
id    = 8.1e-6
vds   = 0.778
vdsat = 0.235
cgs   = 5.3e-15
cgd   = 0.35e-15
cgb   = 0.53e-15
cdb   = 1.26e-15
csb   = 1.46e-15
cdd   = 1.75e-15

[xmt1]
gm    = 96.0e-6
gds   = 2.7e-6
id    = 8.3e-6
vds   = 0.774
vdsat = 0.238
cgs   = 5.4e-15
cgd   = 0.365e-15
cgb   = 0.56e-15
cdb   = 1.27e-15
csb   = 1.47e-15
cdd   = 1.78e-15
