===================
Frequency predictor
===================

1 Ring model
============

A ring of N delay cells has N node poles, because the input node of a stage is
the output node of the one before. lewtau.ring models one node of the
differential half circuit with the operating point of the sized cell (*lewtau
architecture*, section 2.4). The node carries RL' = R_L || ro and

    C_N = C_MiM + C_drain + C_dummy + C_res + Cgs,next

with the next gate counted once. Inside the oscillating ring the voltage across
Cgd is set by adjacent nodes a phase pi - pi/N apart, so the declared form
counts Cgd with the ring Miller factor 2 cos(pi/2N):

    wp = 1 / (RL' (C_N + 2 cos(pi/2N) Cgd))

N identical one-pole stages oscillate at w = wp tan(pi/N) when
gm RL' >= 1 / cos(pi/N). The gain margin is m = gm RL' cos(pi/N), so a ring
oscillates for m >= 1. The declared prediction of a ring is

    f = F(m) wp tan(pi/N) / 2 pi

where F(m) is the large-signal factor of section 4. It is fixed before any
ring is simulated, and the small-signal figure wp tan(pi/N) / 2 pi is printed
beside it. The verdict, "oscillates" or "does not oscillate", comes from the
phase solver of section 3. A two-stage ring of one-pole cells has no finite
oscillation frequency, so ring2 has a verdict and no declared frequency.

2 Derivations
=============

lewtau.analysis.derive derives the closed forms from the loop condition
H(s)^N = -1 with the one-pole stage H(s) = A / (1 + s / wp). The roots are
1 + s / wp = A exp(j (2k + 1) pi / N), and branch k = 0 has the largest real
part wp (A cos(pi/N) - 1). It reaches the jw axis at A = 1 / cos(pi/N) with
w = wp tan(pi/N), and it grows for every larger A. The phase condition
N arg H(jw) = -pi gives the same w, and abs(H(jw)) there is A cos(pi/N), the gain
margin. The ring Miller factor is abs(1 + exp(j pi/N)) = 2 cos(pi/2N).

The node of the ring mode is derived from nodal equations as well. With the
node at u, its gate at -u/h and the next stage's drain at -h u, the stage
ratio h = u_k / u_(k-1) solves

    s Cgd h^2 + (Y_L + s (C_N + 2 Cgd)) h - (gm - s Cdg) = 0

where Y_L is ro in parallel with the series load (res_high_po to the junction,
res_xhigh_po and the junction capacitance C_J there). tests/test_ring.py holds
every closed form of lewtau.ring equal to its derivation, and the ring-mode
root of the code to the derived polynomial at five random points of a fixed
seed.

3 Phase solver and verdict
==========================

The phase solver uses the per-node model of the ring mode above, not the
common-source response of lewtau.analysis.cs_response. That response belongs
to a stage driven from a resistive source and would count every node twice.
The second pole is the resistor junction node, and the zero is the
right-half-plane zero gm / Cdg. The solver sweeps h(jw) from wp / 1000 to
10^4 wp, finds the first w with arg h(jw) = -pi/N, and gives "oscillates" when
the loop gain abs(h(jw))^N is at least 1 there, "does not oscillate" otherwise or
when no such w exists.

Note that every node carries two bridges, Cgd of its own device to the gate
and Cgd of the next stage's device to that stage's drain. With Cdg = Cgd the
derivation puts 2 (1 + cos(pi/N)) Cgd = (2 cos(pi/2N))^2 Cgd on the node, where
the declared form keeps one bridge at 2 cos(pi/2N). Together with Cdg, which
is three times Cgd at the pair's bias, the phase solver lands 1.7% to 2.2% under
the small-signal figure at tt (section 6.3). The declared form is kept as the
plan sets it, and the difference stays inside the proof target.

4 Large-signal factor
=====================

4.1 Model
---------

F(m) is derived from a stated model of the limiting pair. Each pair steers its
tail as tanh of its input into the node RC, so in units of the limit

    tau du_k/dt = -u_k + tanh(A u_(k-1)),   u_0 = -u_N

with A = gm RL' the small-signal gain. The first-harmonic describing function
of tanh is a real gain, so it sets the amplitude and leaves w at wp tan(pi/N).
The rise in frequency comes from the clipped waveform. The periodic solution
is therefore integrated in time (scipy DOP853, relative tolerance 1e-8), from
the rotating wave at the describing-function amplitude, in chunks of 12
periods until the period moves by less than 1e-7 between chunks. The ratio of
its w to wp tan(pi/N) depends on m and weakly on N. F(m) is the mean of that
ratio over N = 3, 4, 5 and 6 at the same m, so it depends on m alone, and
F(m) = 1 for m <= 1. Nothing is fitted to a ring simulation.

As A grows without bound each stage switches when the one before crosses zero,
its node crosses zero after tau ln(1/x), and x solves 2x - x^N = 1 below 1.
That switching limit bounds F from above.

4.2 Factor
----------

The factor and the ratio of each stage count are listed below, as printed on
2026-12-25 by ``.venv/bin/python -m lewtau ring factor 1 1.2 1.5 2 2.5 3 4 6``.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - m
     - F(m)
     - N = 3
     - N = 4
     - N = 5
     - N = 6
   * - 1.0
     - 1.0000
     -
     -
     -
     -
   * - 1.2
     - 1.0117
     - 1.0068
     - 1.0097
     - 1.0133
     - 1.0171
   * - 1.5
     - 1.0461
     - 1.0301
     - 1.0407
     - 1.0518
     - 1.0619
   * - 2.0
     - 1.1026
     - 1.0748
     - 1.0946
     - 1.1129
     - 1.1280
   * - 2.5
     - 1.1471
     - 1.1137
     - 1.1380
     - 1.1596
     - 1.1771
   * - 3.0
     - 1.1807
     - 1.1442
     - 1.1709
     - 1.1944
     - 1.2133
   * - 4.0
     - 1.2247
     - 1.1851
     - 1.2140
     - 1.2396
     - 1.2602
   * - 6.0
     - 1.2650
     - 1.2225
     - 1.2535
     - 1.2809
     - 1.3032
   * - switching limit
     -
     - 1.2564
     - 1.2889
     - 1.3178
     - 1.3416

Because F takes the mean over N, it stands up to 3% above the model's own
ratio at N = 3 and up to 3% below it at N = 6.

4.3 Checks
----------

The model is checked at two points. At N = 4 and A = 1000 the integrated ratio
equals the hand-calculated switching limit (x = 0.543689, ratio 1.28885)
within 1e-4. The same tanh ring in ideal elements (tests/cases/ring_tanh4.sp,
1 kOhm, 1 pF and behavioural tanh current sources at m = 2) runs in ngspice
within 0.1% of the integrated frequency. The ideal-element ring is used by the
tests only, never by the proof table.

5 Ring core netlists
====================

lewtau.netlist writes cells/ring_core_N.spice for N = 2 to 6 from the template
lewtau/templates/ring_core.spice.j2 and the design file, with
``lewtau netlist ring-core designs/delay_cell.toml N cells/ring_core_N.spice``. The
subcircuit ring_core_N holds N delay cells X1 to XN. Stage k takes the outputs
of stage k - 1, and X1 takes PN on INN and NN on INP, which is the crossed
feedback. Each cell is a separate instance. The bias and the output buffer
are added in ringN. The ports are given below, in the order of the
subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - port
     - direction
     - description
   * - VDD
     - supply
     - 1.62 V to 1.98 V
   * - VSS
     - supply
     - ground and substrate
   * - EN
     - input
     - high closes the tail switch of every cell
   * - VBN
     - input
     - shared tail gate
   * - P1, N1 to PN, NN
     - output
     - stage outputs, Pk in phase with the input of stage k

A stage count outside 2 to 6, a count that is not a whole number, a missing
design file or a design without a usable cell name is an error, and no file
is written.

6 Proof table
=============

6.1 Runs
--------

benches/study/ring_ideal_tail.sp wraps a ring core in a study bench that is
never signed off. VBN comes from a diode-connected copy of the tail and switch
fed by an ideal current of 0.4 V over the corner's R_L, the ring cells have a
supply of their own, and a 1 ns current pulse on P1 launches the ring.
lewtau.study.predict takes the stage from the operating point of
cells/delay_cell.spice (lewtau.sizing.delay_cell.predict), declares every prediction,
and only then runs the schematic rings, each in its own folder with one ngspice
thread and at most three at once. A run lasts 20 small-signal periods (20
times 2 pi tau for ring2) at 200 print steps a period, and the frequency is
taken on stage 1 over the last 5 whole periods.

A run counts as completed only when all of the following hold:

1. ngspice printed the end marker and the waveform reaches the stop time.
2. Every stage moved by at least 20 mV after the kick.
3. The ring current over the last quarter is 0.8 to 1.2 times N I_T.
4. Either every stage ends within 5 mV of balance over the last tenth of the
   run (at rest), or every stage still swings at least 20 mV there, the last
   5 periods agree with the 5 before them within 0.5%, and every stage runs
   within 0.2% of stage 1 (steady oscillation).

Every other run, and every run that ngspice fails, is an error in the table.

6.2 Outcomes
------------

Each ring is given one outcome by the rules below. Only pass and agrees are
met. A miss is more than 20% between the declared and the simulated
frequency.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - simulated
     - predicted "oscillates"
     - predicted "does not oscillate"
   * - steady oscillation
     - pass within 20%, miss beyond
     - disagrees
   * - completed, at rest
     - disagrees
     - agrees
   * - failed or incomplete
     - error
     - error

6.3 Result
----------

The tables below were printed on 2026-12-26 by ``.venv/bin/python -m lewtau
predict --folder build/predict/cs_stage`` (the command of ``make predict``),
at tt, 27 C, 1.8 V, with ngspice 45, on the schematic delay cell with the MiM
of 7.27 um (*Delay cell*, section 5). The stage of that run has I_T 35.02 uA,
RL' 10.96 kOhm, gm 274.0 uS, gm RL' 3.004, C_N 124.37 fF, Cgd 0.956 fF and Cdg
2.884 fF. C_N holds no wiring, because the rings are simulated on the
schematic. The predictions are given first.

.. list-table::
   :header-rows: 1
   :widths: 6 10 20 16 10 14 12 12

   * - N
     - m
     - verdict
     - small-signal (MHz)
     - F(m)
     - declared (MHz)
     - phase solver (MHz)
     - loop gain
   * - 2
     - 0
     - does not oscillate
     -
     -
     -
     - 1332.9
     - 0.067
   * - 3
     - 1.502
     - oscillates
     - 199.5
     - 1.0464
     - 208.7
     - 195.3
     - 3.45
   * - 4
     - 2.124
     - oscillates
     - 115.1
     - 1.1148
     - 128.3
     - 113.1
     - 20.1
   * - 5
     - 2.431
     - oscillates
     - 83.6
     - 1.1416
     - 95.4
     - 81.9
     - 83.3
   * - 6
     - 2.602
     - oscillates
     - 66.4
     - 1.1548
     - 76.7
     - 64.9
     - 305

The simulated rings of the same run are given in the next table. The error is
the declared prediction over the simulated frequency, less one.

.. list-table::
   :header-rows: 1
   :widths: 8 20 18 18 18 18

   * - N
     - small-signal (MHz)
     - declared (MHz)
     - simulated (MHz)
     - error
     - outcome
   * - 2
     -
     -
     - at rest
     -
     - agrees
   * - 3
     - 199.5
     - 208.7
     - 202.7
     - +3.0%
     - pass
   * - 4
     - 115.1
     - 128.3
     - 127.2
     - +0.8%
     - pass
   * - 5
     - 83.6
     - 95.4
     - 96.4
     - -1.1%
     - pass
   * - 6
     - 66.4
     - 76.7
     - 78.7
     - -2.6%
     - pass

Every ring meets the 20% target, and ring2 comes to rest after the kick, as
predicted. The small-signal figure alone is 1.6%, 9.5%, 13.3% and 15.6% low at
N = 3 to 6. The simulated ring4 is the 127.2 MHz of the four-stage study deck
with a 10 ps step (*Delay cell*, section 7), which the tests hold within 0.3%.
The extracted ring4 with the same MiM runs at 100.8 MHz at tt, because its
wiring adds about 29 fF to each node (*Delay cell*, section 5). The table on
the extracted rings stands as an open item (lewtau:proof:predictor_table).
The same figures, rounded, are kept in tests/cases/ring_table_tt.toml and
tests/test_predictor_table.py holds a fresh run to them.

7 Planted fault
===============

tests/faults/tan_replaced.patch makes lewtau.ring use pi/N in place of
tan(pi/N). On a copy with the patch, tests/test_ring.py fails, because the
closed form misses the phase root of the one-pole stage by 39.5% at N = 3 and
9.3% at N = 6, where the limit is 1%.
