==========
Delay cell
==========

1 Design
========

The delay cell is a source-coupled nfet_01v8 pair that steers its tail current
I_T between two load resistors. Each load is a res_xhigh_po in series with a
res_high_po, and each output carries a cap_mim_m3_1 to VSS, so the node time
constant is set mostly by passives. The tail is an nfet_01v8 whose gate is the
shared line VBN, and an nfet_01v8 switch in the tail source opens the cell when
EN is low. The cell is the stage of ring4 and of the rings of two to six stages.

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
     - ground, substrate and guard rings
   * - EN
     - input
     - high closes the tail switch
   * - VBN
     - input
     - tail gate, driven by the replica loop of the bias
   * - INP, INN
     - input
     - differential input, common mode near VDD - 0.2 V
   * - OUTP, OUTN
     - output
     - differential output, OUTP in phase with INP

2 Sizing
========

``make size`` runs lewtau.sizing.delay_cell on real ngspice operating points. The tail
current is 35 uA and R_L is 0.4 V / I_T. The res_high_po share of R_L is chosen
from the kit's stated body coefficients so that the load drifts least over
-40 C to 125 C under both readings of the res_xhigh_po model (section 4). The
pair finger is widened in 0.25 um steps until gm RL' reaches 2.0 at ss, -40 C,
1.62 V with low resistance and low capacitance, where I_T is set to 0.4 V over
the corner's R_L as the replica loop will set it. The switch is widened until
it drops under 30 mV at tt. The MiM side is then solved so that four one-pole
stages oscillate at the aim frequency, with f = tan(pi/4) / (2 pi tau) and the
stage time constant

    tau = RL' C_N + (2 RL' + gm RL'^2) Cgd + R_J C_J

where C_N = C_MiM + C_drain + C_dummy + C_res + Cgs,next + C_wire counts the
next gate once, C_drain is Cdd - Cgd of the driving fingers, C_wire is the
extracted wiring of a ring node, and R_J C_J is the resistor junction node
between the two load resistors. Without a MiM record the aim is 100 MHz and
C_wire is zero. With the record of section 5, C_wire is the mean wiring of its
last run that missed, and the aim is 100 MHz over that run's ratio of measured
to predicted frequency. The device capacitances come from
the operating-point reader, which adds overlap and junction terms to ngspice's
intrinsic BSIM4 values. The same operating point gives the Miller input
capacitance, the exact two-pole response of one stage driven by the previous
stage's RL', and the tail node's common-mode zero, all from lewtau.analysis.

The sized values of designs/delay_cell.toml are listed below. The sizing was
calibrated on MiM run 1 of section 5, and ``make build/designs/delay_cell.toml``
on 2026-12-26 wrote the same file again.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - device
     - size
     - note
   * - pair, each side
     - 2 fingers of W 2.0 um, L 0.30 um
     - AB over BA, two dummies a side
   * - tail
     - W 4.0 um, L 1.0 um
     - I_T 35.0 uA at tt
   * - enable switch
     - W 2.0 um, L 0.15 um
     - drop 13.7 mV at tt
   * - res_xhigh_po
     - W 0.69 um, L 1.16 um
     - 32% of R_L
   * - res_high_po
     - W 0.69 um, L 15.38 um
     - 68% of R_L
   * - cap_mim_m3_1
     - 7.27 um by 7.27 um
     - 110.1 fF

The stage figures at tt, 27 C, 1.8 V from the same run are given in the next
table. C_N holds the 29.6 fF of wiring of run 1, and so does every time
constant and pole below it.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - value
     - unit
   * - R_L
     - 11.42
     - kOhm
   * - gm of one side
     - 273.9
     - uS
   * - RL' = R_L || ro
     - 10.96
     - kOhm
   * - gm RL'
     - 3.00
     -
   * - C_MiM
     - 110.1
     - fF
   * - C_wire, mean of run 1
     - 29.6
     - fF
   * - C_N
     - 153.9
     - fF
   * - Cgd
     - 0.956
     - fF
   * - tau
     - 1.743
     - ns
   * - aim, 100 MHz over the ratio 1.0956 of run 1
     - 91.3
     - MHz
   * - predicted frequency, OCT stage pole
     - 91.3
     - MHz
   * - predicted frequency, ring Miller factor 2 cos(pi/8)
     - 93.2
     - MHz
   * - Miller input capacitance, Cgs + Cgd (1 + gm RL')
     - 10.8
     - fF
   * - exact two-pole response of one stage driven by RL', poles
     - 81.8 and 107.4
     - MHz
   * - right-half-plane zero, gm / Cdg
     - 15100
     - MHz
   * - dominant-pole estimate 1 / b1 of the same response
     - 46.4
     - MHz
   * - tail node capacitance C_TAIL
     - 8.75
     - fF
   * - common-mode zero 1 / (ro C_TAIL)
     - 48.2
     - MHz
   * - CMRR at 100 MHz
     - 33.1
     - dB

3 Headroom
==========

The sizing step checks the margins at both ends of the supply range. I_T is
set to 0.4 V over R_L at each corner. The run fails below 0.15 V of tail margin
(VDS - VDSAT), with the conducting pair device out of saturation at full
steering, or with gm RL' under 2.0. The figures of the ``make size`` run are
given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - ss, -40 C, 1.62 V, low R and C
     - ff, 125 C, 1.98 V, high R and C
   * - I_T (uA)
     - 41.1
     - 29.9
   * - tail margin (V)
     - 0.30
     - 0.94
   * - on pair device margin, full steering (V)
     - 0.47
     - 0.49
   * - switch drop (mV)
     - 16.2
     - 12.7
   * - gm RL'
     - 3.14
     - 2.25

The gain is lowest at the hot fast corner. It stays above the 1.414 that four
stages need.

4 Load resistor temperature coefficient
=======================================

ngspice applies no model tc1 or tc2 to the res_xhigh_po body, whose resistance
is an equation of its terminal voltage, so that body is flat in simulation.
The kit states tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 for it. The share is
chosen so that the load's drift is small under both readings. The drift of R_L
from 27 C, from the linear resistor fits of the ``make size`` run, is given
below. The frequency moves roughly opposite to it.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - reading
     - -40 C
     - 125 C
   * - as ngspice simulates it
     - -1.8%
     - +3.9%
   * - with the stated coefficients
     - +3.9%
     - -3.0%

The study of the frequency drift with the stated coefficients applied stands
as an open item (lewtau:study:resistor_tc).

5 MiM set on the extracted ring4
================================

5.1 Method
----------

The sizing of section 2 gives the small-signal figure of the schematic stage.
It leaves out the wiring of the ring and the faster large-signal swing, and
the MiM is therefore set finally on a transient of the extracted ring4.
``lewtau size mim`` (``make mim``) runs the sign-off osc bench at tt, 27 C,
1.8 V on build/extracted/ring4_sim.spice, which is ring4 as ``signoff extract``
writes it with its supply pieces joined. The run uses the ngspice options of
the sign-off configuration and the ring4 nodesets renamed for the flat
netlist. Both runs below were made with gmin stepping turned off in the
sign-off configuration. The osc bench has since chosen its own way to the
operating point (*Sign-off benches*, section 3), and at tt it gives the same
100.76 MHz. The same step reads the extracted capacitance of each of the eight
ring nodes P1 to N4 and predicts the OCT stage pole at tt with the mean of
that wiring in C_N. Each run is appended to designs/ring4_mim.toml with its
side, the wiring of every node, both frequencies and whether it met the aim
of 100 MHz +/-3%. A run that misses exits with status 3.

The wiring of a ring node is counted by the rules below. Magic names the
pieces of a net split by its resistors NET__SUFFIX, and every piece counts
for its net.

1. A capacitor to any net other than a ring node counts once.
2. A capacitor between the two outputs of one stage counts twice, because
   the outputs move in opposite senses.
3. A capacitor to another ring node counts once.

``lewtau size delay-cell --extracted designs/ring4_mim.toml`` (``make size``)
takes the last run of the record that missed the aim. It adds that run's mean
wiring to C_N as C_wire and solves the MiM for a small-signal frequency of
100 MHz over the run's ratio of measured to predicted frequency. The ratio
absorbs the large-signal factor of the ring and the error of the wiring model
together, and the calibration does not separate them. A run that met the aim
was sized from the run before it. It never calibrates, and sizing again gives
back the side that was measured. After a missed run the cells are sized
again (``make size size-bias size-buffer netlists``), laid out and extracted
before the next run.

5.2 Runs
--------

The runs of designs/ring4_mim.toml are given below. The prediction is the OCT
stage pole with the run's own mean wiring, and the error is the measured
frequency against 100 MHz.

.. list-table::
   :header-rows: 1
   :widths: 8 12 14 14 14 14 14 10

   * - run
     - side (um)
     - C_wire mean (fF)
     - C_wire min (fF)
     - C_wire max (fF)
     - predicted (MHz)
     - measured (MHz)
     - error
   * - 1
     - 7.79
     - 29.6
     - 26.7
     - 38.6
     - 83.0
     - 90.9
     - -9.1%
   * - 2
     - 7.27
     - 28.5
     - 25.7
     - 37.5
     - 91.9
     - 100.8
     - +0.8%

Run 1 was made on the side that the sizing gave without wiring for 100 MHz.
Its ratio of 1.0956 set the aim to 91.3 MHz, and with its 29.6 fF of wiring
the MiM came to 7.27 um (110.1 fF, C_N 153.9 fF). Run 2 on that side measured
100.76 MHz at tt, inside 100 MHz +/-3%. The MiM was thus set in 2 transient
runs, against an aim of at most 3.

The smaller MiM took about 1 fF off each node, and run 2 predicts 91.9 MHz
against the aim of 91.3 MHz. Its own ratio is 1.0963, within 0.1% of that of
run 1. In both runs n1 carries about 9 fF more than the mean, because the hold
branch from N1 to the output buffer is routed on it (*Ring4*, section 7.2).
The stage model takes the mean, and the extra load of that one node is left
in the ratio.

The frequency at tt on the extracted ring4 is held by the own sign-off row
frequency_set, 97 MHz to 103 MHz at tt, 27 C, 1.8 V. The MiM is set at tt
only, and the other corners are held by the frequency rows of the
specification.

6 Layout
========

lewtau.layout.delay_cell writes a Magic script that draws every device with the
kit's generators, and Magic writes build/gds/delay_cell.gds. The cell is
28.5 um by 16.2 um (461.7 um2). The pair is a common-centroid group of A B over
B A with a dummy at both ends of each row, inside its own p+ guard ring tied to
VSS. The tail and switch sit beside the pair, the loads run in two rows under
VDD, and the two MiM capacitors sit over the devices with a shared bottom-plate
contact. A p+ ring tied to VSS encloses the cell. Routing below the MiMs uses
metal1 and metal2 only.

The pins keep fixed positions, so that cells abut in a row. They are listed in
the table below, in um from the cell's lower left corner.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - pin
     - layer
     - position
   * - VDD
     - metal1
     - rail, y 15.6 to 16.2, full width
   * - VSS
     - metal1
     - rail, y 0 to 0.6, full width
   * - EN
     - metal2
     - line, y 0.85 to 1.15, full width
   * - VBN
     - metal2
     - line, y 1.35 to 1.65, full width
   * - INP, INN
     - metal2
     - left edge, y 7.82 to 8.08 and 6.02 to 6.28
   * - OUTP, OUTN
     - metal2
     - right edge, y 7.82 to 8.08 and 6.02 to 6.28

``signoff run signoff/ring.toml --only drc,lvs,pex`` on 2026-12-26 passed the
cell in drc (the kit's KLayout deck and Magic's full rules), lvs (16 devices
and 8 ports) and pex, with 47.7 fF of extracted wiring capacitance in all. Of
that, about 14 fF sits on each output, and 8.2 fF of it lies between the piece
of the output at the MiM's top plate and VSS.

7 Ring study with an ideal tail reference
=========================================

benches/study/ring4_ideal_tail.sp connects four delay cells in a ring, the
first stage taking the last stage's outputs crossed. VBN comes from a
diode-connected copy of the tail and switch fed by an ideal current of 0.4 V
over the corner's R_L, which stands in for the replica loop. A short current
pulse on the first stage starts the ring. It is a study and is never signed
off. The frequency is taken over the last five periods of a 100 ns run.

The results of ``lewtau study ring4-ideal-tail --folder
build/study/ring4_ideal_tail`` (the ring step of ``make study``) on
2026-12-26, on the delay cell netlist that ``signoff extract`` writes, are
given below beside the prediction. The prediction is the OCT stage pole of the
schematic at each corner without C_wire, because the cells of the study carry
only their own extracted wiring and none of the ring4 routes. The current is
that of the four cells alone.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 16 16 12 12

   * - corner
     - I_T (uA)
     - gm RL'
     - predicted (MHz)
     - simulated (MHz)
     - swing (mV)
     - ring (uA)
   * - tt
     - 35.0
     - 3.00
     - 112.2
     - 109.9
     - 301
     - 131.8
   * - ss
     - 42.3
     - 3.14
     - 151.6
     - 148.4
     - 293
     - 154.2
   * - ff
     - 29.3
     - 2.25
     - 79.0
     - 81.5
     - 304
     - 112.9

The same study on the schematic netlist (``lewtau study ring4-ideal-tail
--extracted cells/delay_cell.spice``, 2026-12-26) gives 127.2 MHz at tt,
174.7 MHz at ss and 93.0 MHz at ff, 13% to 18% above the small-signal
prediction. The agreement within 3% on the extracted cells is therefore two
errors that cancel. The large-signal ring runs faster than the one-pole
small-signal figure, and the cell's own extracted wiring adds about 14 fF to
each node. The swing is near 300 mV, not 400 mV, because the node does not
settle within a half period. The ring predictor's declared figure, which adds
a large-signal factor of the gain margin, is 128.3 MHz for four stages on the
schematic (*Frequency predictor*, section 6.3, ``make predict`` on
2026-12-26). The full ring4 wiring of about 29 fF a node brings the extracted
ring4 to 100.8 MHz (section 5.2). The predictor table on the extracted rings
stands as an open item (lewtau:proof:predictor_table).

The ss and ff results bracket the process spread. The resistor and MiM corners
alone move it far outside +/-25%, as the design review expected for the
process_spread stretch row.

8 Notes
=======

The res_xhigh_po model has a second DC solution with tens of volts across its
body, where its voltage factor turns the body resistance negative. ngspice's
first Newton pass found it at ff with four cells, with every ring node near
-0.84 V. The study header therefore sets ``.option noopiter``, which sends the
operating point straight to gmin and source stepping. The sign-off benches of
ring4 must do the same or otherwise keep the operating point from that state.
