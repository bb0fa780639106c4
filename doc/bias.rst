====
Bias
====

1 Design
========

The bias cell sets the tail current of every delay cell through the shared
gate line VBN, so that I_T R_L is 0.4 V at every corner, temperature and
supply. It has four parts: a delta-VBE core that makes a current I from a PTAT
and a CTAT part, a swing reference V_REF = VDD - I_REF R_REF, a quarter-scale
replica of the delay cell whose load node a second amplifier holds at V_REF by
driving VBN, and a start-up that senses the delta-VBE branch. The bias-good
flag BGOOD rises once the core carries its current and VBN sets most of the
working tail current. The cell is powered whenever VDD is present and holds
no ideal element.

The core has two branches fed by matched PMOS fingers on the gate line VG.
Branch A carries one pnp_05v5 W3p40L3p40 (XQA) and branch B carries R1 in
series with eight of them (XQB0 to XQB7), so that the PTAT current is the
delta-VBE over R1. Each branch also carries R2 to VSS, which adds VEB / R2.
R2 is tapped twice: at 4/7 of its length from VSS (TA, TB) for the core
amplifier and at 0.4 (SA, SB) for the start-up comparator. The amplifier has a
pfet_01v8_lvt pair (XMCA, XMCB) at the taps TA and TB, where the emitter
voltage is divided down to 0.30 V to 0.47 V, and an output device (XMCO) that
drives the diode of the PMOS mirror (XMPD), so that VG is a low-impedance node
and the dominant pole of the core loop sits on the amplifier output X1. The
NMOS loads of the pair and the output device have the same current density,
which removes the amplifier's systematic offset. XMCB is 1.1 times as wide as
XMCA, which gives a PTAT offset at the emitters. The sizing takes it into
R2 / R1, and whenever V(A) = V(B), as in the state with both PNPs off, it
drives the current up.

Every device on VG is a 4 um by 2 um finger. The core branches, the reference
branch and the sense branch carry four fingers each in one common-centroid
row. The mirror matching sets the swing spread, because a mismatch delta
between the A and B fingers removes delta times the whole branch current from
the PNP of branch A, while that PNP carries only about a third of the branch
current at -40 C. The pair (24 um by 4 um) and its loads (16 um by 4 um) are
sized for an offset of about 1 mV at the taps.

A third PMOS branch (XMPR) copies I into an NMOS diode (XMND), and an NMOS
sink (XMNR) draws the same current through R_REF from VDD. R1, R2, R_REF and
the sense resistor are each one res_xhigh_po piece, 1.41 um wide, in series
with res_high_po segments 0.69 um wide, with the share of R_L (68% of the
resistance in res_high_po). I_REF R_REF is then a ratio of like resistors times
VEB plus a multiple of VT. The wide res_xhigh_po pieces halve their mismatch,
which otherwise moves the tap ratio of R2 and acts as an amplifier offset.

The replica stage is the delay cell's on side at a quarter of its current:
a pair device (XMRP, gate at VDD), a tail (XMRT0, W 4 um as in the delay cell,
L 5 um) and an enable switch at a quarter width (XMRS, gate at VDD), under
four R_L units in series (XRLX0 to XRLX3, XRLH0 to XRLH3). The replica
amplifier is an NMOS pair (XMRA at the replica node VRP, XMRB at V_REF) with
pfet_01v8_lvt diode loads, mirrored into an output branch (XMRPO, XMRNO) that
drives VBN, so that no output device sits in the pair's stack.

Both loops are compensated on the gate capacitance of nfet_01v8_lvt fingers,
10 um by 5 um, with drain, source and bulk at VSS: XMCX0 to XMCX9 on X1 and
XMCV0 to XMCV7 on VBN. X1 stays between 0.34 V (ff, 125 C) and 0.52 V
(ss, -40 C) and VBN between 0.80 V and 0.93 V. In the tt model a finger at
0.35 V keeps about 75% of its gate capacitance at 0.6 V, and the loop study
of section 4 holds the margin at every corner with the capacitance at each
corner's own bias. A capacitor from X1 to VDD was tried first and rejected,
because it drags X1 up with the supply ramp and drives the core far past its
working point at power-up. The node A MiM (XCA) stays.

The start-up copies the branch current into the sense branch (XMPS0 to XMPS3)
and its resistor from TS to VSS, which is 0.9 times the part of R2 below SB.
TS - SB is then proportional to the delta-VBE branch current less 0.1 of the
branch current, so it is negative with both PNPs off and about 0.2 V at the
working point. A comparator (XMKA at TS, XMKB at SB) with a 2:1 mirror (XMKNA
against XMKNB0 and XMKNB1) raises KX once TS exceeds SB by about n VT ln 2.
XMKH switches XMKNB1 in only while ST is high, so once the start-up has
released, the mirror is 1:1 and it re-arms only when TS falls to SB, that is
below a tenth of the branch current. While the start-up runs, a long PMOS
(XMSU) injects current into X1, and it stops when XMGD pulls the start node ST
low. The gate capacitance XMCS ties ST to VDD during the supply ramp, and XMLK
(gate at TS) pulls ST up whenever the sense branch carries no current. The
core-good flag CGOOD is ST inverted (XMIP, XMIN), and it is CGOOD that
switches XMSU off. XMIN pulls CGOOD low at once when the start-up re-arms,
but XMIP is a weak PMOS (0.42 um by 16 um) that charges three nfet_01v8_lvt
fingers on CGOOD (XMCG0 to XMCG2, 10 um by 5 um, drain, source and bulk at
VSS), so once the comparator releases, CGOOD rises over about a microsecond
and the injection fades with it. The kick leaves X1 above its working value
and the core current several times its working value. An injection stopped
at once lets the amplifier pull X1 down faster than VG can follow, so that
the core falls back towards the state with both PNPs off and the start-up
re-arms. With the fade, the core loop, with its unity gain near 1 MHz,
follows the injection down to its working point (section 5.3).

BGOOD is CGOOD qualified by VBN. The core is up about 0.4 us before the
replica loop has charged VBN, and a flag taken from the core alone released
the first stage's hold (*lewtau architecture*, section 2.7) before any tail
conducted, so the ring started late from its own asymmetry. A PMOS finger on
VG (XMPV, the size of a branch finger) sources a quarter of the branch
current into the detector node VDET, against an NMOS sink on VBN (XMNV,
2 um by 16 um). At the working point the sink could carry about 1.25 times
the finger's current, so VDET rests near VSS, and it rises to VDD whenever
the tail current that VBN sets falls below about 80% of its working value.
The fraction holds over corners, because the finger copies I and the tail
current I_T = I_REF R_REF / R_L follows I through a ratio of like resistors.
An inverter (XMLP, XMLN) turns VDET into VOK, and a NAND of CGOOD and VOK
(XMAP0, XMAP1, XMAN0, XMAN1) with an output inverter (XMBP, XMBN) drives
BGOOD. The logic draws no static current, and the finger adds 1.26 uA at tt,
27 C, 1.8 V (1.51 uA at ss, -40 C, 1.98 V). A DC sweep of VBN forced on the
port at tt, 27 C, 1.8 V (test_flag_trips_near_four_fifths_of_the_tail_current
in tests/test_bias.py) drops BGOOD at VBN = 0.831 V, where a delay cell's tail
carries 78.5% of its current at the working VBN of 0.864 V.

The ports are given in the table below, in the order of the subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - port
     - direction
     - description
   * - VDD
     - supply
     - 1.62 V to 1.98 V
   * - VSS
     - supply
     - ground, substrate, PNP collectors and bases
   * - VBN
     - output
     - tail gate line of the delay cells, held by the replica loop
   * - BGOOD
     - output
     - CMOS level, high once the delta-VBE branch carries its current and VBN
       sets at least about 80% of the working tail current; valid once VDD
       has settled
   * - VREF
     - output
     - V_REF = VDD - I_REF R_REF, about VDD - 0.41 V, for a probe of the bias current

The current of the bias is read from the nets as (VDD - V_REF) / R_REF, with
R_REF from the design file.

2 Sizing
========

``lewtau size bias`` (``make size-bias``) writes designs/bias.toml from
ngspice runs, and ``lewtau netlist bias`` writes cells/bias.spice from it. The
device sizes other than the resistors and capacitors are held in
lewtau.sizing.bias. The sizing steps are listed below.

1. R_L is taken from designs/delay_cell.toml, and res_xhigh_po at 0.69 um and
   1.41 um and res_high_po at 0.69 um are fitted at tt.
2. R1 is scaled for a branch current of 5 uA at tt and 27 C, R2 / R1 by a
   secant for equal swing at -40 C and 125 C, and R_REF for 0.4 V at 27 C.
3. R_REF is then scaled for I_T R_L = 0.4 V in a delay cell biased by VBN at
   tt, which takes out the replica's own ratio error.
4. The gate capacitance of one compensation finger is taken from an ngspice
   operating point at the working value of its node. The number of fingers on
   each loop starts from the open-circuit time constants of lewtau.analysis
   (the replica tail as a common-source stage from VBN into 4 R_L, the output
   device as one from X1 into the mirror diode, and the mirror poles as
   1 / (R C) terms), and is then set by the loop study at every corner for a
   worst phase margin of at least 63 degrees, with no fewer than 8 fingers on
   VBN. The OCT estimate leaves out the PNP nodes and the amplifier tails.
5. Every device is checked for 0.15 V over saturation at every corner,
   temperature and supply, and the tt working points are stored for the
   nodesets of the studies.

The VBN capacitor also takes the kick of the ring's tail switches when EN
rises. With the 6 fingers that the replica loop's margin alone allows, VBN
drooped by 14.97 mV at sf, 125 C, 1.62 V in ``lewtau study enable``, at its
15 mV bound, against 11.65 mV with 8 fingers.

The node A MiM (XCA) matches the zero-bias emitter capacitance of the eight B
units, 30% up for forward bias. Without it a fast change of the branch
current shows V(B) above V(A) for a few nanoseconds while the PNPs are off,
which is positive feedback.

The resistors and capacitors of the ``lewtau size bias`` run of 2026-12-26
are listed below. Each resistor is one res_xhigh_po piece 1.41 um wide in
series with the given number of res_high_po segments 0.69 um wide.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 30

   * - element
     - value
     - xhigh L (um)
     - high L (um)
     - segments or size
   * - R1 (XR1)
     - 28.78 kOhm
     - 6.20
     - 19.66
     - 2
   * - R2 top, each branch
     - 112.48 kOhm
     - 24.33
     - 31.36
     - 5
   * - R2 middle, each branch
     - 44.99 kOhm
     - 9.71
     - 31.36
     - 2
   * - R2 bottom, each branch
     - 104.98 kOhm
     - 22.71
     - 36.78
     - 4
   * - R_REF (XRR)
     - 78.63 kOhm
     - 17.00
     - 36.72
     - 3
   * - sense (XRS)
     - 94.48 kOhm
     - 20.44
     - 32.99
     - 4
   * - X1 capacitor (XMCX0-9)
     - 3.02 pF
     -
     -
     - 10 fingers, 10 um by 5 um
   * - VBN capacitor (XMCV0-7)
     - 2.98 pF
     -
     -
     - 8 fingers, 10 um by 5 um
   * - CGOOD capacitor (XMCG0-2)
     - 1.12 pF
     -
     -
     - 3 fingers, 10 um by 5 um
   * - node A MiM (XCA)
     - 103 fF
     -
     -
     - 7.03 um square

The transistors are given in the next table, W and L in um.

.. list-table::
   :header-rows: 1
   :widths: 30 22 14 34

   * - devices
     - type
     - W / L
     - role
   * - XMPA0-3, XMPB0-3, XMPR0-3, XMPS0-3
     - pfet_01v8
     - 4 / 2
     - core, reference and sense branches, 4 fingers each
   * - XMPD0-3, XMPT0-1, XMPK
     - pfet_01v8
     - 4 / 2
     - mirror diode, core amplifier tail, comparator tail
   * - XMCA, XMCB
     - pfet_01v8_lvt
     - 24 and 26.4 / 4
     - core amplifier pair at the taps
   * - XMCNA, XMCNB, XMCO0-3
     - nfet_01v8_lvt
     - 16 / 4
     - pair loads and output device
   * - XMND0-3, XMNR0-3, XMNT0-2
     - nfet_01v8
     - 4 / 4
     - NMOS diode, reference sink, replica amplifier tail
   * - XMRP, XMRT0, XMRS
     - nfet_01v8
     - 1 / 0.3, 4 / 5, 0.5 / 0.15
     - replica pair device, tail and switch
   * - XMRA, XMRB
     - nfet_01v8
     - 2 / 2
     - replica amplifier pair
   * - XMRPA, XMRPB, XMRPO, XMRPM
     - pfet_01v8_lvt
     - 6 / 4
     - replica amplifier diodes and mirrors
   * - XMRNM, XMRNO
     - nfet_01v8
     - 2 / 2
     - replica amplifier output mirror
   * - XMKA, XMKB
     - pfet_01v8_lvt
     - 16 / 1
     - comparator pair at TS and SB
   * - XMKNA, XMKNB0-1; XMKH
     - nfet_01v8
     - 1 / 1; 0.42 / 0.5
     - comparator mirror, 2:1 while the start-up runs; hysteresis switch
   * - XMGD, XMLK, XMSU, XMCS
     - nfet, pfet, pfet, pfet
     - 0.42 / 1, 0.42 / 10, 0.42 / 4, 4 / 4
     - release, pull-up of ST, injection into X1, ST capacitance to VDD
   * - XMIP, XMIN
     - pfet, nfet
     - 0.42 / 16, 0.42 / 0.15
     - core-good inverter, ST to CGOOD, with a weak pull-up
   * - XMPV, XMNV
     - pfet, nfet
     - 4 / 2, 2 / 16
     - VBN detector, mirror finger against the sink on VBN
   * - XMLP, XMAP0-1, XMBP; XMLN, XMAN0-1, XMBN
     - pfet; nfet
     - 0.84 / 0.15; 0.42 / 0.15
     - detector inverter, NAND of CGOOD and VOK, BGOOD inverter
   * - XMCX0-9, XMCV0-7, XMCG0-2
     - nfet_01v8_lvt
     - 10 / 5
     - compensation of X1 and VBN; fade of CGOOD

The replica tail is 4 um wide, as the delay cell's tail, and 5 um long for a
quarter of its current. A tail of W 1 um, L 1 um gave a swing 13% to 26% above
0.4 V, because its narrow-width threshold shift differs from the 4 um tail.
The detector sink is kept 2 um wide for the same reason.

The figures of the same run at tt, 27 C, 1.8 V are given below.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - figure
     - value
     - unit
   * - branch current, PTAT part
     - 5.00, 2.29
     - uA
   * - R2 / R1
     - 9.12
     -
   * - VDD - V_REF at -40 C, 27 C, 125 C
     - 407.7, 409.4, 407.8
     - mV
   * - I_T R_L of a delay cell biased by VBN
     - 399.7
     - mV
   * - core loop: OCT gain, X1 pole, VG pole, mirror pole
     - 42.1 dB, 8.3 kHz, 12.8 MHz, 6.9 MHz
     -
   * - replica loop: OCT gain, VBN pole, replica node pole, mirror pole
     - 51.3 dB, 5.9 kHz, 131 MHz, 10.2 MHz
     -
   * - bias supply current
     - 51.9
     - uA

3 Operating point
=================

benches/study/bias_op.sp runs each of the 30 points of tt, ss, ff, sf and fs
at -40 C, 27 C and 125 C and 1.62 V and 1.98 V twice. The first run starts from
nodesets at 0 V with the supply at 0 V and ramps the supply to its value in
5 us, and its end, 10 us later, is the operating point reached from 0 V. The
run fails if VREF or VBN still moves by 1 mV in the last 2 us. The second run
is a plain .op from nodesets at the stored tt working point of the same
temperature and supply. The two must agree within 1 mV on every node (20 mV on
the comparator, detector and flag nodes KA, KH, KS, KX, ST, CGOOD, VDET, VOK,
BGN, BGS and BGOOD, which sit near a rail). Any node outside the supply rails
fails the run as the res_xhigh_po spurious state. The bounds of each point are given below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - figure
     - bound
   * - VDS - VDSAT of every device not exempt
     - at least 0.15 V
   * - branch current (XMPB0-3)
     - 3.5 uA to 7.5 uA
   * - delta-VBE branch current (XQB0-7)
     - 1.4 uA to 4.0 uA
   * - (V(B) - V(E2)) / (VT ln 8)
     - 1.10 to 1.45
   * - VBN
     - 0.70 V to 1.10 V
   * - BGOOD
     - above 0.9 VDD

The ratio (V(B) - V(E2)) / (VT ln 8) lies near 1.25 rather than 1, because
the wider XMCB adds its offset to the delta-VBE, and 0 marks the state with
both PNPs off. The devices that are exempt from the margin are listed below
with the reason.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - device
     - reason
   * - XMRS
     - replica enable switch, gate at VDD, in triode by design
   * - XMKA, XMKB
     - comparator pair, one side cut off in either state
   * - XMKNA, XMKNB0, XMKNB1
     - comparator mirror and output, at a rail in either state
   * - XMKH
     - hysteresis switch, at a rail in either state
   * - XMGD
     - release switch, at a rail in either state
   * - XMLK
     - start-up pull-up, off or in triode once released
   * - XMSU
     - start-up injector, off once released
   * - XMCS
     - gate capacitance on ST, drain and source at VDD
   * - XMIP, XMIN
     - core-good inverter, one device off and one in triode while CGOOD is high
   * - XMPV, XMNV
     - VBN detector, a current comparator whose output sits near a rail in
       either state, with XMNV in triode once VBN is good
   * - XMLP, XMLN, XMAP0-1, XMAN0-1, XMBP, XMBN
     - flag logic, one device of each pair off and the other in triode
   * - XMCX0-9, XMCV0-7
     - compensation capacitors, drain and source at VSS

The results of ``lewtau study bias --only op --only loop --only replica
--folder build/study/bias_check`` on 2026-12-25 are summarized below. Every point
met every bound.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - value
     - at
   * - least margin
     - 0.153 V (XMRPB)
     - fs, 125 C, 1.62 V and 1.98 V
   * - least margin of the replica amplifier pair
     - 0.173 V (XMRA)
     - sf, -40 C, 1.62 V
   * - least margin of the mirror tails
     - 0.216 V (XMPT0)
     - ss, -40 C, 1.62 V
   * - branch current
     - 4.16 to 6.00 uA
     - ff 125 C 1.98 V; ss -40 C 1.62 V
   * - delta-VBE branch current
     - 1.58 to 3.41 uA
     - ff -40 C; ss 125 C
   * - VDD - V_REF
     - 403.3 to 413.6 mV
     - ss -40 C 1.62 V; ff 27 C 1.98 V
   * - largest disagreement of the two runs
     - 0.51 mV at KX, 0.03 mV elsewhere
     - sf, 27 C, 1.62 V
   * - bias supply current
     - 43.3 to 62.5 uA
     - ff 125 C 1.62 V; ss -40 C 1.98 V

4 Loop stability
================

benches/study/loop_stability.sp breaks one loop at a time, the core loop
between X1 and the gates of XMCO and the replica loop between the amplifier
output and VBN, and measures the loop gain by Middlebrook's double injection
with four delay cells on VBN. The target is 60 degrees at every corner and no
corner needs a written reason. The results of the run of section 3 are given
below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 20 20 30

   * - loop
     - corner
     - DC gain (dB)
     - unity (MHz)
     - phase margin (degrees)
   * - core
     - tt
     - 41.8
     - 1.00
     - 67.5
   * - core
     - ss
     - 43.0
     - 1.43
     - 63.8
   * - core
     - ff
     - 39.5
     - 0.67
     - 71.0
   * - core
     - sf
     - 40.0
     - 0.74
     - 70.5
   * - core
     - fs
     - 42.9
     - 1.29
     - 64.3
   * - replica
     - tt
     - 50.2
     - 2.65
     - 73.5
   * - replica
     - ss
     - 49.8
     - 3.38
     - 74.3
   * - replica
     - ff
     - 49.7
     - 1.94
     - 73.9
   * - replica
     - sf
     - 47.9
     - 1.82
     - 77.6
   * - replica
     - fs
     - 52.0
     - 3.62
     - 68.0

The OCT estimate put the core loop at 76 degrees and the replica loop at 77
degrees at tt, above the measured 67.5 and 73.5 degrees, because it leaves out
the PNP and tail nodes.

5 Power-up
==========

benches/study/power_up.sp ramps VDD from 0 V in 1 us to 1.62 V or 1.98 V at
-40 C and 125 C with the kit's tt mismatch models and fixed seeds, and runs to
10 us. Each run must end with the branch current within its bounds, VBN
within its bounds, BGOOD above 0.9 VDD over the last 3 us, VREF and VBN
moving by less than 10 mV over the last 3 us, and BGOOD rising through half
the final supply exactly once over the whole run. For each temperature and
supply the study also gives the mean of VDD - V_REF over the seeds and its
sample sigma (n - 1), with an aim of at most 4% of the mean. ``lewtau study
bias`` runs seeds 1 to 5, and ``make power-up`` (``--seeds 30``) the full set.
These runs are on the schematic cell alone. The extracted bias, in the
extracted ring4, is powered up at every corner by the sign-off bench of
section 5.3, and it reaches its working point there with BGOOD rising once.

5.1 Mechanism of the earlier failures
-------------------------------------

The cell of commit 53c2549 failed 8 of 60 runs at -40 C (seeds 3, 6, 12, 19
and 29). The figure below shows seed 3 at 1.98 V. After each release the
delta-VBE branch current falls to about 0.8 uA, below the release threshold,
and within 0.1 us XMLK pulls ST up again, so the start-up and the core relax
against each other with a period near 0.12 us to the end of the run. The core
itself has a working point in this seed: with the injection held on for
1.5 us by a source and then removed for good, it settles at 2.28 uA in the
delta-VBE branch and a swing of 454 mV. The relaxation has two causes. The
release threshold sat close to the working current, because the sense copy was
a single 2.5 um by 0.5 um finger (about 11% sigma against the branch) and the
sense measured TS - TB, a small difference of two large currents. And the
start-up re-armed at the same threshold with no hysteresis, faster than the
slow X1 node could bring the core back after the injection stopped.

.. figure:: bias_power_up_before.png

   Power-up of the cell of commit 53c2549, mismatch seed 3, -40 C, 1.98 V,
   from the power_up.sp run of ``make power-up`` with the probe columns
   written by wrdata and drawn by doc/figures/power_up_waves.py.

The repair changes the circuit at both causes, as section 1 describes. The
sense branch is four fingers matched with the branch, it measures 0.9 of the
branch current at the lower tap, and its release threshold is estimated
(0.1 of 5 uA plus 18 mV over 105 kOhm) near 0.67 uA, against 1.84 uA at the
working point at -40 C. The comparator mirror is 2:1 while the
start-up runs and 1:1 once released, so the start-up re-arms only below a
tenth of the branch current. ST is tied to VDD by XMCS during the supply
ramp, so CGOOD and BGOOD stay low at the end of the ramp until the comparator
releases; early in the ramp, before the core runs, BGOOD can follow VDD.
The next figure shows the same seed with the repaired cell.

.. figure:: bias_power_up_after.png

   Power-up of the repaired cell before BGOOD waited for VBN, mismatch seed 3,
   -40 C, 1.98 V, from the run of ``make power-up`` on 2026-12-25, drawn in
   the same way. The BGOOD of that cell is the CGOOD of the present one.

Two interim versions failed in ways that set the final circuit. With the X1
capacitor from X1 to VDD, the supply ramp dragged X1 up and VG down to 0 V,
and the overshoot fell back through the re-arm threshold (seed 29, -40 C,
1.62 V). With XMGD 0.42 um by 0.5 um and XMCS 2 um by 2 um, BGOOD followed
VDD above half the supply during the ramp at 125 C, in 18 of 60 runs, because
the subthreshold current of XMGD held ST low.

5.2 Results
-----------

``make power-up`` (``lewtau study bias --only power-up --seeds 30 --folder
build/study/power_up_30``) on 2026-12-26 ran all 120 runs on the cell with
the CGOOD capacitor of section 1, and every run reached its working point
with BGOOD rising once. The results by temperature and supply are given
below.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 14 14 14 18

   * - T (C)
     - VDD (V)
     - runs
     - failed
     - mean VDD - V_REF (mV)
     - sigma (mV)
     - sigma / mean (%)
     - first BGOOD rise (us)
   * - -40
     - 1.62
     - 30
     - 0
     - 394.8
     - 19.17
     - 4.85
     - 2.78 to 3.07
   * - -40
     - 1.98
     - 30
     - 0
     - 401.9
     - 19.29
     - 4.80
     - 1.82 to 1.95
   * - 125
     - 1.62
     - 30
     - 0
     - 398.1
     - 15.97
     - 4.01
     - 2.96 to 3.25
   * - 125
     - 1.98
     - 30
     - 0
     - 403.0
     - 16.04
     - 3.98
     - 2.14 to 2.28

The start-up repair of section 5.1 took the swing spread from about 11% to
4.4% at -40 C and from 9% to 3.8% at 125 C (``make power-up``,
2026-12-25). Each device added to the cell changes the mismatch that every
seed draws, so each later run is a new sample of the spread and not a
change of it: the bias-good flag moved seed 2 at -40 C, 1.62 V from
411.5 mV to 399.6 mV, and the three CGOOD capacitor fingers moved it to
414.0 mV, which took the sigma from 4.40% to 4.85% at -40 C, 1.62 V and
from 3.76% to 4.01% at 125 C, 1.62 V. With the fingers left out of the
netlist, seed 2 gives 399.6 mV again (one power_run of lewtau.measure.bias
outside the studies, 2026-12-26). The spread misses the 4% aim at -40 C
and at 125 C, 1.62 V, and over the five seeds of ``lewtau study bias`` also
at 125 C, 1.98 V (4.48%), so four points stand as listed misses
(lewtau:miss:bias_swing_spread_m40_162, _m40_198, _p125_162 and
_p125_198). BGOOD rises 0.2 us to 1.3 us later than in the run of
2026-12-25, because it waits for the fade of the injection. In runs of 60 seeds at
-40 C, 1.98 V with one group of devices scaled up by 2 in W and L at a time,
the sigma fell from 5.5% to 4.0% for the mirror fingers and to 5.0% for the
amplifier loads, and did not move for the NMOS mirror or the resistors. These
runs were made on an interim sizing with 2.8 um by 1.4 um mirror fingers, and
the run with the larger amplifier pair failed every power-up, because its
loops were not sized again, so it gives no figure. Larger mirror fingers put more gate
capacitance on VG and lower its pole, which the 4 um by 2 um fingers already
bring to about 13 MHz, so the next step is a mirror whose gate line is driven
by more than the diode, not a larger finger. Seed 12 is the worst seed at
every temperature and supply.

In these schematic runs BGOOD follows VDD to at most 0.50 V early in the
ramp, while VDD is below about 0.8 V and no device can hold it low, as the
figure of section 5.1 shows for an earlier cell (0.70 V at most over the 120
runs of 2026-12-25). After extraction it rose to at most 0.31 V over the
ramp in the runs of section 5.3 with the internal nets saved. BGOOD is
therefore valid only once VDD has settled.

5.3 After extraction
--------------------

benches/power_up.sp (*Sign-off benches*, section 1) powers up the extracted
ring4 from 0 V in 1 us with EN low and every node at 0 V, at every corner
with its passives, -40 and 125 C, 1.62 and 1.98 V. The own rows power_up_*
of signoff/ring.toml hold it to no fall of BGOOD after its first rise, VBN
still within 10 mV over the last 3 us, and a swing at the end within 320 mV
to 480 mV. The extracted bias settles once at all 20 points. The figures of
``signoff sim signoff/ring.toml power_up --corner`` at each corner on
2026-12-26, on the extraction of the layout of section 8, are given below,
each over the four temperatures and supplies of its corner.

.. list-table:: Power-up of the extracted ring4
   :header-rows: 1

   * - corner
     - BGOOD falls
     - first BGOOD rise (us)
     - VBN over the last 3 us (mV)
     - swing at the end (mV)
   * - tt
     - 0
     - 2.03 to 3.37
     - 0.049 at most
     - 404.9 to 412.1
   * - ss
     - 0
     - 2.14 to 3.83
     - 0.044 at most
     - 404.1 to 410.8
   * - ff
     - 0
     - 1.92 to 3.05
     - 0.046 at most
     - 405.9 to 413.6
   * - sf
     - 0
     - 2.04 to 3.41
     - 0.046 at most
     - 404.5 to 411.9
   * - fs
     - 0
     - 2.01 to 3.36
     - 0.036 at most
     - 405.3 to 412.3

The bench reads BGOOD, VBN and VREF only. The same deck was also run with
ST, TS and SB saved (ngspice runs outside the project's benches, on the same
extraction with the same model lines, 2026-12-26). At all 20 points ST fell once and
stayed low, so the start-up released once and never re-armed. The least
TS - SB after the release, against a re-arm at 0 V, was 59.7 mV to 72.1 mV
at -40 C, 1.62 V, 96.4 mV to 100.7 mV at -40 C, 1.98 V, and 244.7 mV or
more at 125 C. With the kit's mismatch models on, eight more such runs
(seeds 1 to 4 at fs, 1 and 2 at ff and 1 at ss, -40 C, 1.62 V, and seed 2
at fs, -40 C, 1.98 V) released once, with TS - SB at least 51.5 mV.

6 Replica offset
================

benches/study/replica_offset.sp biases cells/delay_cell.spice from VBN with
INP at VDD and INN 0.8 V below it, so that VDD - V(OUTN) is I_T R_L. The
error against 0.4 V must stay within 5% at every corner. The results of the
run of section 3 are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 24 24 22

   * - corner
     - VDD (V)
     - I_T R_L (mV)
     - VDD - V_REF (mV)
     - error (%)
   * - tt
     - 1.80
     - 399.7
     - 409.5
     - -0.07
   * - ss
     - 1.62
     - 390.4
     - 403.3
     - -2.39
   * - ff
     - 1.98
     - 409.3
     - 411.0
     - +2.32
   * - sf
     - 1.62
     - 407.2
     - 404.7
     - +1.81
   * - fs
     - 1.98
     - 388.0
     - 411.7
     - -3.00

Up to 1.8% of each error is the supply dependence of V_REF, which moves by
+7 mV from 1.62 V to 1.98 V, mostly through the output conductance of XMNR.

7 Supply current
================

The supply current of the bias by block, from the operating points of
section 3, is given below against the budget of *lewtau architecture*,
section 6.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - block
     - tt (uA)
     - budget tt (uA)
     - ss, -40 C, 1.98 V (uA)
     - budget worst (uA)
   * - core and swing reference
     - 20.2
     - 20
     - 24.3
     - 24
   * - two amplifiers
     - 15.0
     - 16
     - 18.0
     - 19
   * - replica stage
     - 8.9
     - 9
     - 10.8
     - 11
   * - start-up and flag
     - 7.8
     - 2
     - 9.4
     - 3
   * - total
     - 51.9
     - 47
     - 62.5
     - 57

The start-up and flag are 5.8 uA over their budget at tt. The sense branch
copies the whole branch current with four matched fingers, and the VBN
detector's mirror finger adds 1.26 uA (1.51 uA at the worst corner). The
bias total is 4.9 uA over at tt and 5.5 uA over at the worst corner. Half the
sense current would do with two fingers and a resistor twice as long, at the
cost of the sense branch's matching. The figures come from operating points of the
design at tt, 27 C, 1.8 V and ss, -40 C, 1.98 V.

With the four tails (140 uA and 165 uA) and the buffer (30 uA and 40 uA) of
the budget, ring4 comes to about 222 uA at tt and 268 uA at the worst corner.

8 Layout
========

lewtau.layout.bias writes a Magic script from the device list of the design
file, and Magic writes build/gds/bias.gds. The nine PNPs form a 3 by 3 array
at the kit pitch with XQA in the centre. Each resistor is a stack of strips
with a dummy at each end, and matched runs such as the two R2 are interleaved
segment by segment. Each matched MOS group is a common-centroid row with end
dummies in its own guard ring (p+ to VSS for NMOS, n-well tap to VDD for
PMOS), and a p+ ring to VSS encloses the cell. The MiMs sit over other blocks
where every connection stays reachable, and the wiring between blocks runs on
metal3 and metal4.

The cell takes its width from the ring4 floor plan (*Ring4*, section 7), so
that it spans the two folded rows of stages and their side channels, and its
groups are packed to that width at the least height (section 8.1). It is
125.15 um by 77.6 um (9712 um2). ``signoff run signoff/ring.toml --only
drc,lvs,pex --out build/signoff/layout_fade`` on 2026-12-26, at the layouts
built from the design with the CGOOD capacitor of section 1, passed it in
drc (the kit's KLayout deck and Magic's full rules), lvs and pex with
parasitics "rc". The plan view below was drawn from
the GDS of the same build, with ``doc/figures/plan_view.py build/gds/bias.gds
doc/bias_plan.png``. It shows the cell as drawn, in the orientation that the
floor plan places it.

.. image:: bias_plan.png
   :width: 100%

The pins are listed below, in um from the lower left corner.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - pin
     - layer
     - position
   * - VDD
     - metal1
     - rail, y 74.2 to 74.8, full width
   * - VSS
     - metal1
     - rail, y 0 to 0.6, full width
   * - VBN
     - metal2
     - line, y 1.35 to 1.65, full width, at the delay cell's height
   * - BGOOD
     - metal2
     - left edge, y 2.25 to 2.55
   * - VREF
     - metal2
     - left edge, y 2.95 to 3.25

The three MiMs of the earlier design (2350 um2 of metal3 and metal4, two of
them over no circuit) are gone but for XCA. The compensation is now 18 fingers
of nfet_01v8_lvt gate capacitance (900 um2 of gate), and the mirror, the core
amplifier and the resistor pieces grew for matching. The MOS capacitors are
drawn as plain rows without end dummies, because a capacitor needs no matched
edge and the layout generator has no capacitor array of its own. Metal3 and
metal4 are used across the cell, so the tiler's metal4 straps must pass round
it or over it on metal5. Every MOS row passes the guard-ring rule in its own
ring (*Sign-off benches*, section 6).

The layout keeps these groups matched and enclosed.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - group
     - rule
   * - XQA, XQB0-7
     - 3 by 3 common-centroid array of pnp_05v5 W3p40L3p40 with XQA in the
       middle, drawn by sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_draw
       (nx 3, ny 3, pitch 6.44 um); the array must extract as nine devices
   * - XMPA0-3, XMPB0-3, XMPR0-3, XMPS0-3
     - one common-centroid row with dummies at both ends
   * - XMCA, XMCB; XMCNA, XMCNB, XMCO0-1
     - common centroid each, own p+ or n+ guard ring
   * - XMRA, XMRB; XMRPA, XMRPB, XMRPO, XMRPM
     - common centroid each, own guard ring
   * - XMND0-3, XMNR0-3, XMNT0-2
     - one row, interleaved
   * - R2 of A and of B, R1, R_REF, sense
     - R2A and R2B interleaved segment by segment with dummies, R1 beside
       them, all pieces in one direction
   * - XRLX0-3, XRLH0-3
     - same orientation and pitch as the delay cell loads

The MiM XCA is metal3 and metal4 and may sit over the PNP array and the
resistors, with routing below it on metal1 and metal2. The MOS capacitor
fingers XMCX0-9, XMCV0-7 and XMCG0-2 each form a row of their own. VBN
leaves the cell as a labelled pin, and VREF and BGOOD are labelled for the
probes of the osc bench. The PNP collectors are the substrate, so the array
needs its own p+ ring to VSS and nothing else inside it.

8.1 Outline
-----------

The bounding boxes of the placed groups cover 7211 um2 of the 9712 um2 cell,
so 25.8% of it is channel. Each group takes a slot on the 0.7 um routing grid
with a gap of 0.35 um on its right and top, or 1.4 um for a group with an n-well, since
n-wells must stay 1.27 um apart. The slots are packed bottom-left into the
given width. The orders tried are the slots by height, width, area and longest
side and 2000 seeded shuffles, and the eight lowest are improved by 4000
seeded swaps each. The groups start above the VBN line, and above the two pin
lanes only at the left edge.

The floor plan asks for at most 8500 um2. The attempts below were made on
2026-12-25, each built by ``make`` and passed in drc and lvs by ``signoff run
--only drc,lvs`` on the bias cell alone. The share of channel is taken against
the bounding boxes of the groups.

.. list-table::
   :header-rows: 1
   :widths: 8 52 20 10 10

   * - step
     - change
     - outline (um)
     - area (um2)
     - channel
   * - 0
     - earlier layout, free aspect, gap 1.4 um, resistor pitch w + 0.41 um
     - 125.3 by 92.3
     - 11565
     - 34%
   * - 1
     - gap 0.35 um (1.4 um round n-wells), resistor pitch w + 0.21 um (poly
       spacing)
     - 133.8 by 80.4
     - 10758
     - 33%
   * - 2
     - packed to the floor plan's width, lowest of 2004 orders
     - 109.15 by 91.6
     - 9998
     - 28%
   * - 3
     - MOS capacitor rows without end dummies, swaps of two slots
     - 109.15 by 86.7
     - 9463
     - 27%
   * - 4
     - groups down to the VBN line beside the pin lanes, eight swap climbs
     - 109.15 by 86.0
     - 9387
     - 26.5%
   * - 5
     - the same packing at the width of the ring4 fold with equal stage
       wires (*Ring4*, section 7.1)
     - 127.25 by 72.7
     - 9251
     - 25.4%
   * - 6
     - the same packing at the fold's width after the MiM was set on the
       extracted ring4, which narrowed the delay cell by 1.05 um
       (``make floorplan``, 2026-12-26)
     - 125.15 by 74.8
     - 9361
     - 26.3%
   * - 7
     - the CGOOD capacitor of the start-up (three MOS capacitor fingers) and
       XMIP 0.42 um by 16 um, packed at the same width (``make floorplan``,
       2026-12-26)
     - 125.15 by 77.6
     - 9712
     - 25.8%

The budget is missed by 1212 um2 (lewtau:miss:bias_area_budget). The slots,
each group's box with its gap rounded up to the routing grid, add up to
8442 um2. Packed with no space between them at the floor plan's width, they
would fill a cell 73.2 um tall (9162 um2), and the packing reaches 94% of
that height, so a packing search cannot reach 8500 um2 (slot sums of the
placed groups of the layout of section 8, 2026-12-26). Splitting the MOS
capacitor rows and the large high_po block into halves was tried on the slot
sizes at widths of 100 um to 110 um and gave no lower outline. The next
levers are in the groups themselves: the metal2 track columns of the resistor
blocks (eight columns of 0.7 um beside the high_po block), the single-device
rows whose strip and gate tracks stack above and below small devices, and the
compensation fingers, which could sit under a MiM of their own.

9 Notes
=======

Under the kit's ngspice compatibility mode (``ngbehavior=hsa``), gmin and
source stepping from nodesets at 0 V, and a supply sweep from 0 V, landed in
the res_xhigh_po spurious state, with resistor bodies at megavolts, at many
of the 30 points. A slow supply ramp in a transient from 0 V, and a plain .op
from nodesets at the tt working point of the same temperature and supply,
reached the working point at all of them. The bench decks use those two
methods.

The mismatch spread of section 5 also moves the swing, which sets the gain
and the swing of the ring, not its frequency.
