==============
Stage analysis
==============

1 Half circuit
==============

Every stage figure of lewtau comes from one common-source half circuit. A
source of resistance Rs drives the gate, Cgs ties the gate to ground, Cgd
bridges gate and drain, and the drain sees RL' = R_L || ro and C_L. The
elements are taken from the ngspice operating point of the device (*lewtau
architecture*, section 3.2), with source and bulk at AC ground, as listed
below.

.. list-table::
   :header-rows: 1
   :widths: 14 36 50

   * - element
     - value
     - from the op record
   * - gm
     - transconductance
     - gm
   * - RL'
     - R_L || ro
     - R_L and 1 / gds
   * - Cgs
     - gate to ground
     - cgs + cgb, plus the named input capacitors
   * - Cgd
     - gate to drain, the bridge
     - cgd
   * - C_L
     - drain to ground
     - cdd - cgd, plus the named output capacitors
   * - Cdg
     - drain current from the gate voltage, for the zero
     - cdg

C_L uses cdd - cgd so that the drain's total in Y22 comes out as cdd. BSIM4
is not reciprocal, and Cdg is two to three times Cgd at the pair's bias, so the
response keeps Cdg apart. It moves the zero and b2 and leaves b1 unchanged.

2 Formulas
==========

The closed forms in lewtau.analysis are listed below with the conditions under
which each holds. The Miller factor 1 + gm RL' is one function
(``miller_factor``), and every formula that contains it calls that function.

.. list-table::
   :header-rows: 1
   :widths: 22 42 36

   * - figure
     - closed form
     - condition
   * - Miller factor
     - 1 - K, with K = -gm RL'
     - K is the low-frequency gain from gate to drain, so it holds well under
       the output pole (*Lecture 17: Frequency Response of Amplifiers*,
       "Miller's Theorem")
   * - Miller capacitance
     - C_M = Cgs + Cgd (1 + gm RL')
     - as the Miller factor
   * - Miller input pole
     - 1 / (Rs C_M)
     - the input pole dominates and the output node is left out
   * - open-circuit resistances
     - Rs for Cgs, Rs + RL' + gm Rs RL' for Cgd, RL' for C_L
     - input shorted, every other capacitor open
   * - OCT sum
     - b1 = Rs Cgs + (Rs + RL' + gm Rs RL') Cgd + RL' C_L
     - b1 is exact; 1 / b1 estimates the -3 dB frequency when the poles are
       real (*Lecture 17: Frequency Response of Amplifiers*, "Calculating
       OCTs")
   * - exact response
     - H(s) = -gm RL' (1 - s / z) / (1 + b1 s + b2 s^2)
     - two poles and one zero, no other node
   * - b2
     - Rs RL' ((Cgs + Cgd)(C_L + Cgd) - Cgd Cdg)
     - reduces to Rs RL' (Cgs Cgd + Cgs C_L + Cgd C_L) at Cdg = Cgd
   * - zero
     - z = +gm / Cdg, in the right half plane
     - gm / Cgd for a reciprocal device
   * - -3 dB frequency
     - w^2 is the positive root of b2^2 x^2 + (b1^2 - 2 b2 - 2 / z^2) x - 1 = 0
     - exactly one positive root exists when b2 is not zero
   * - tail zero
     - s = -1 / (ro C_TAIL), ro of the tail device
     - common-mode half circuit with 2 ro and C_TAIL / 2 on its source
       (*Lecture 17: Frequency Response of Amplifiers*, "High-Frequency
       CMRR")
   * - CMRR
     - abs(1 + 2 gm ro + s ro C_TAIL) / abs(1 + s ro C_TAIL)
     - differential gain at mid-band, or the differential half circuit's
       H(s) when one is given

Each OCT term carries the name of its capacitor (gate_source, gate_drain,
drain, and the names given for other input and output capacitors), so a report
shows which capacitor dominates.

The delay cell sizing uses the ring form of the same OCT sum. There the
previous stage's RL' is the source resistance, so the Cgd term is
(2 RL' + gm RL'^2) Cgd, and Cgs of the next stage is counted once, inside C_N
(*lewtau architecture*, section 2.4).

A missing, non-numeric or negative capacitance, a zero or infinite resistance,
a zero gm and a Cdd below Cgd are errors (LewtauError).

3 Derivations
=============

lewtau.analysis.derive builds the half circuits as nodal equations in sympy and
solves them. Each open-circuit resistance is found by a test current across its
capacitor with the input shorted and the other capacitors open. The Miller gain
K comes from the drain node with the gate driven and the capacitors left out.
The exact response is v(d) / v(in) with every capacitor and the transcapacitance
Cdg in place, and the tail zero is the root of the common-mode transfer
function's numerator.

tests/test_derive.py holds each closed form of lewtau.analysis equal to its
derivation, either as a symbolic difference of zero or at five random rational
points from a fixed seed. It also shows that b1 of the exact response equals the
OCT sum, and that the derived response without C_L and Cdg is the form of
*Lecture 17: Frequency Response of Amplifiers*, "High-Frequency Response of CS
Amplifier".

4 Proof stage
=============

4.1 Stage
---------

The common-source stage in benches/study/cs_stage_ac.sp is sized so that the
Miller term of Cgd dominates its input pole. It contains only kit devices
besides the supply and the test source, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - instance
     - device
     - role
   * - xrs
     - res_xhigh_po, W 0.35 um, L 35 um
     - source resistance, 257.9 kOhm
   * - xm1
     - nfet_01v8, W 4 um in 2 fingers, L 0.3 um
     - common-source device, the delay cell's pair geometry
   * - xrl
     - res_xhigh_po, W 0.35 um, L 20 um
     - load resistor, 147.2 kOhm
   * - xnext
     - nfet_01v8, W 1 um, L 0.15 um
     - next gate on the output

The gate is biased at 0.69 V through xrs, which puts the output at 0.67 V and
gm RL' at 16.1 at tt. lewtau.study.predict reads the operating point of the same
netlist with lewtau.spice.operating_point, the source resistance from a copy of
xrs with 10 mV across it (xrs carries no DC current in the stage), and the
resistors' parasitic capacitances from ngspice. The .ac run measures the
-3 dB frequency against the gain at 100 kHz.

4.2 Limits
----------

The stage and its predictions are held to the limits below. ``make predict``
fails when one is missed.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - check
     - limit
   * - source resistance
     - at least 100 kOhm
   * - gm RL'
     - at least 10
   * - gm RL' from the op against the .ac mid-band gain
     - within 2%
   * - exact two-pole -3 dB frequency against ngspice
     - within 5%
   * - OCT 1 / b1 against ngspice
     - within 15%
   * - OCT with the Miller factor dropped, over OCT
     - more than 2

4.3 Result
----------

The table below was printed on 2026-12-25 by ``lewtau predict`` (the
entry that ``make predict`` calls), at tt, 27 C, 1.8 V,
with ngspice 45. Errors are predicted over simulated, less one.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - method
     - f-3dB (MHz)
     - error
     - verdict
   * - ngspice .ac
     - 24.64
     -
     -
   * - exact two-pole
     - 24.59
     - -0.2%
     - pass
   * - OCT 1 / b1
     - 24.11
     - -2.1%
     - pass
   * - Miller, input pole
     - 25.79
     - +4.6%
     - no limit
   * - OCT, Miller factor dropped
     - 61.13
     - +148.1%
     - moves 2.54 times, pass

The OCT terms of the same run are given in the next table. The Cgd term alone
is two thirds of b1.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - capacitor
     - C (fF)
     - R (kOhm)
     - RC (ps)
     - share
   * - gate_drain
     - 0.962
     - 4527.3
     - 4355.2
     - 66.0%
   * - gate_source
     - 6.894
     - 257.9
     - 1778.1
     - 26.9%
   * - source_resistor
     - 0.578
     - 257.9
     - 149.0
     - 2.3%
   * - drain
     - 1.245
     - 114.5
     - 142.6
     - 2.2%
   * - next_gate
     - 1.187
     - 114.5
     - 135.9
     - 2.1%
   * - load_resistor
     - 0.344
     - 114.5
     - 39.4
     - 0.6%

The poles lie at -24.6 MHz and -1207 MHz and the zero at +8110 MHz, so the
stage is close to a single pole and the OCT estimate lands 2% under the
simulated bandwidth. The gm RL' from the op was 16.11 against 16.07 in the .ac
run.

5 Planted fault
===============

tests/faults/miller_factor_dropped.patch makes ``miller_factor`` return 1. On a
copy with the patch, tests/test_cs_stage.py fails, because the exact and OCT
predictions land 2.8 and 2.5 times above the simulated bandwidth and the Miller
move falls to 1.
