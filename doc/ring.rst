=====
Ring4
=====

1 Design
========

ring4 is a four-stage differential ring with its own bias, an enable and a
CMOS output buffer. The bias cell (XB) drives the shared tail gate line VBN
and raises the bias-good flag BGOOD. Four delay cells (X1 to X4) form the
ring, the first one fed crossed from the last. The output buffer (XO) takes
the last stage's outputs P4 and N4, converts them to a CMOS clock on OUT, and
also holds the enable logic and the first-stage hold. Every other stage
carries an unbiased dummy pair (XD1 to XD3) of the buffer's input pair, so
that all four stages see the same gate load. The same netlister writes ring2,
ring3, ring5 and ring6 from the same cells, with the buffer on the last stage
and a dummy pair on each other stage.

The netlists are cells/ring2.spice to cells/ring6.spice, written by
``lewtau netlist ring`` from designs/delay_cell.toml and
designs/out_buffer.toml. They hold only instances. The subcircuits they use are
in cells/delay_cell.spice, cells/bias.spice and cells/out_buffer.spice, which
holds out_buffer and out_buffer_dummy. Every file is generated, rebuilt by
``make rebuilt`` and compared with the committed one by a [[rebuilt]] entry of
signoff/ring.toml.

2 Ports
=======

ring4 has the ports below. The order is that of the subcircuit.

.. list-table:: Ports
   :header-rows: 1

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
     - CMOS level, high runs the ring
   * - OUT
     - output
     - CMOS clock, drives 20 fF, held low while EN is low

Three inner nets are reachable as probes. They are labelled on metal in the
top cell once ring4 is laid out.

.. list-table:: Probe nets
   :header-rows: 1

   * - net
     - description
   * - VBN
     - tail gate line, driven by the replica loop, also in standby
   * - BGOOD
     - bias-good flag of the start-up, high once the delta-VBE branch carries
       its current; valid once VDD has settled
   * - VREF
     - swing reference, VDD - V(VREF) = I_T R_L

3 Output buffer
===============

3.1 Circuit
-----------

The converter is an nfet_01v8 pair (XMA, XMB, four fingers each of 1 um by
0.3 um, AB over BA with end dummies) on a tail of unit fingers (XMT, 1 um by
1 um, the delay cell's tail length on VBN) over the enable switch XMS. Its load
is a pfet_01v8_lvt mirror with the diode XMPD on the A side (node D) and the
output XMPO on the B side (node X). The pfet_01v8_lvt mirror keeps the input
pair out of triode, which a pfet_01v8 mirror (VSG 1.1 V to 1.4 V) does not.

X falls only to the pair's common source, about one VGS below VDD, which at
ff and 1.98 V lies above VDD/2. A CMOS gate on X would therefore never turn
its NMOS off, so a push-pull gain stage follows. XMCP (pfet_01v8_lvt, gate X) pulls Y up when X
falls. XMCQ copies the diode current from D into an NMOS diode XMCW, and XMCN
mirrors it onto Y, so Y is pulled down when D falls. Each edge of Y is driven
from a node that the input pair drives directly, so neither edge waits for
the mirror. The keeper XMCK (a unit finger on VBN) holds Y
low when the converter is off. Y and EN go into a NAND (XMNP, XMNN) and the
output inverter (XMIP, XMIN) drives OUT, so OUT is held low while EN is low.

3.2 Sizing
----------

``lewtau size out-buffer`` (make size-buffer) sizes the buffer from
designs/out_buffer.start.toml into designs/out_buffer.toml. It first
declares the four-stage ring frequency at every corner with the predictor,
from the delay cell's operating point. The declared frequencies are given
below.

.. list-table:: Declared ring4 frequency by corner (designs/out_buffer.toml)
   :header-rows: 1

   * - corner
     - tt
     - ss
     - ff
     - sf
     - fs
   * - frequency (MHz)
     - 128.3
     - 175.3
     - 85.1
     - 110.6
     - 133.6

The converter is sized at the fastest corner, ss at 175.3 MHz, with the
ring's differential amplitude from the describing function of the limiting
pair (335 mV). From the operating point with both inputs at the ring's
common mode, the open-circuit time constants of node D (R_D = 1 / gm of the
diode), node X (ro of XMPO and XMB in parallel), and the Cgd of XMPO and of
XMCP (each through its gate-drain resistance, as Miller's theorem gives it)
give the converter's pole and its gain-bandwidth. The tail fingers are added
until the mirror pole is at least 4 times the ring frequency, the
gain-bandwidth at least 5 times, and X slews 0.4 V within 10% of the
period. One finger gives a mirror pole of 596 MHz, under 4 times the ring, so
the sizer takes two. The next table gives the figures of the sized
converter.

.. list-table:: Converter at ss, -40 C, 1.62 V (designs/out_buffer.toml)
   :header-rows: 1

   * - figure
     - value
   * - converter current
     - 16.4 uA
   * - gain gm ro
     - 20.3
   * - OCT terms D, X, Cgd of XMPO, Cgd of XMCP
     - 202, 1293, 10, 32 ps
   * - OCT pole
     - 104 MHz
   * - gain-bandwidth
     - 2106 MHz (12.0 times the ring)
   * - mirror pole
     - 790 MHz (4.5 times the ring)
   * - slew time for 0.4 V on X
     - 253 ps (4.4% of the period)
   * - switch drop
     - 13.8 mV

An .ac run of the same bench, with the inputs driven in antiphase, gives a
low-frequency gain of 19.8 at X and a -3 dB frequency of 121 MHz, against 20.3
and the OCT pole of 104 MHz, which is a lower bound of the dominant pole
(tests/test_out_buffer.py).

The ratio of the pull-down mirror XMCN to XMCW is then chosen for the duty
cycle. A sine pair of the ring's amplitude drives the buffer alone at the
fastest and the slowest corner (ff, 85.1 MHz), and of every ratio from 1:4 to
4:1 fingers the one with the smaller worst distance from 50% is kept. Four
XMCN over three XMCW give 48.5% at ss and 51.1% at ff. A static balance of
the two drive currents, tried first, chose seven XMCN over one XMCW and gave
35% to 42% in the ring, because the W node keeps XMCN on after D has risen.

The sizing also runs the balanced operating point at every corner and both
supplies, and at ss, -40 C, 1.62 V and ff, 125 C, 1.98 V with the corner
passives. The input pair and the tail must keep VDS 0.15 V over VDSAT. The
least is 0.295 V (XMA0, ss, -40 C, 1.62 V), and at ff, 125 C, 1.98 V the pair
keeps 0.60 V.

At the balanced point X sits at D's level, so the margin of XMPO equals that of
the diode, which is about the pfet_01v8_lvt threshold. At ff and 125 C that
threshold is near zero, and the margin is -0.037 V at both supplies. The sizer
prints it and does not hold it, because X is the high-gain node and leaves
that point once the input is steered. The buffer study holds every converter
device, so these two points stand as listed misses
(lewtau:miss:buffer_ff_p125_162 and _198). No sizing of a diode-connected
pfet_01v8_lvt reaches 0.15 V there.

3.3 Duty cycle under mismatch
-----------------------------

The first sizing had a pair of two 1 um by 0.15 um fingers a side, one mirror
finger and a 0.5 um by 0.15 um pull-down mirror. It met the duty row at every
corner, but over the 30 mismatch samples at tt the duty cycle spread from
41.3% to 56.3% (sigma 3.72%), and 5 samples fell outside 45% to 55%. The
stretch row duty_cycle_mismatch of signoff/ring.toml holds this. The
converter's offset moves the edges, at about 0.1% of duty per millivolt at the
ring's crossing slope, so the matched devices were made larger, one step at a
time. Each step was sized by ``lewtau size out-buffer`` and run with
``signoff sim signoff/ring.toml osc --corner tt --schematic --samples 30`` on a
copy of the project on 2026-12-25, with the results below.

.. list-table:: Duty cycle over 30 mismatch samples at tt, by sizing step
   :header-rows: 1

   * - step
     - duty sigma (%)
     - least and greatest (%)
   * - first sizing
     - 3.72
     - 41.3, 56.3
   * - pull-down mirror 1 um by 0.5 um
     - 2.90
     - 43.6, 55.0
   * - and two mirror fingers
     - 2.71
     - 46.0, 56.5
   * - and four pair fingers
     - 2.35
     - 47.1, 55.3
   * - and a pair length of 0.3 um (this sizing)
     - 1.77
     - 47.6, 54.8

Two other steps failed the sizer's margin check: a pair of two 2 um by
0.3 um fingers and one of four 2 um by 0.15 um fingers, with one mirror
finger, left XMA0 0.127 V and 0.093 V over saturation at sf, 125 C, 1.62 V.
The wider pair loads D, the sizer then needs three tail fingers for the mirror
pole, and the larger mirror VSG lowers D. The present sizing costs about
7 uA more than the first, most of it in the second tail finger, and the ring
runs 2.6 MHz slower at tt from the larger gate load (108.6 MHz against
111.2 MHz in the same runs, with the earlier MiM of 7.79 um).

3.4 Layout
----------

The layout is described in *Output buffer layout*. The cell is 674.73 um2 in
the delay cell's frame, 16.2 um tall, and it passes drc, lvs and pex in
``signoff run signoff/ring.toml --only drc,lvs,pex`` on this sizing. The dummy
pair cell out_buffer_dummy is 186.3 um2 and passes the same checks.

4 Enable and hold
=================

EN drives the series switch XMS in the source of every tail and of the
converter tail. VBN stays driven by the replica loop in standby, so the tails
conduct within a nanosecond of EN. While EN is low every output rests at VDD,
and the hold pulls the first stage's N1 low. The hold is the switch XMH over
four unit fingers on VBN (XMHT), the width of one tail, so it sinks about I_T
and N1 sits one swing below VDD. The hold gate HG is NOT(EN and BGOOD) from a
NAND (XMHP, XMHN). The held output gives the first stage a full differential
state, and the hold is released as the tails switch on, so the first edge is
launched by EN.

With EN low the supply current is the bias, the hold and the leakage of the
rest. It is the osc bench's osc.bias_ua, 73 uA to 102 uA over the corners
(section 5).

5 Results
=========

5.1 Schematic
-------------

Every binding row of the specification and the own rows were held on the
ring4 schematic at every corner where the row applies. The tables of this
section are written by doc/figures/spec_tables.py from signoff's
spec/values.csv. The benches, their figures and the own rows are described in
*Sign-off benches*.

The schematic run uses the delay cell with the MiM set on the extracted
ring4 (*Delay cell*, section 5), so it runs faster than the extracted ring by
the wiring that it lacks. The frequency at tt is 121.8 MHz, over the 85 MHz
to 115 MHz window and the 97 MHz to 103 MHz of frequency_set, which both hold
the extracted ring4 only. The other binding rows are met on the schematic.
The start-up time is 4.3 ns to 7.8 ns against 50 ns, the drift is -6.6% to
+4.3% against +/-12%, the supply sensitivity is 2.87 %/V to 3.39 %/V against
10 %/V, and the supply current is 186.3 uA to 273.2 uA against 300 uA. The
own rows are met, the swing at 403 mV to 413 mV and the standby current at
73 uA to 102 uA over the corners, and 357 mV to 433 mV and 74 uA to 90 uA
over the mismatch samples. Of the stretch rows, the process spread is missed
at ss (160.6 MHz against 125 MHz), the Monte Carlo sigma(f)/f is 1.02%
against 2%, and the duty cycle is 47.9% to 52.5% over the corners and 47.3%
to 54.2% over the mismatch samples against 45% to 55%. The jitter row has no
bench yet.

.. include:: ring_schematic.rst

5.2 Extracted ring4
-------------------

The same rows were held on the extracted ring4 of section 7, which signoff
extracts with "rc" (1850 fF of wiring), with the MiM set on it as *Delay
cell*, section 5 describes. The benches simulate it with its VDD and VSS
pieces joined into the ports (``lewtau layout ideal-supplies``), because the
tap rings leave about 35,000 resistors in the supply nets. The signal nets
keep their resistance and every capacitance is kept. The two netlists were
compared on the osc deck at tt, each run by ngspice alone with the sign-off
options and measured by lewtau.measure.osc. The table gives the figures,
from the layouts of commit 4da9ed4 and the benches of commit ae5380b, with
the first comparison, on the first layout, beside them.

.. list-table:: osc bench at tt on the two extracted netlists
   :header-rows: 1

   * - figure
     - full rc network
     - supplies joined
     - full, first layout
     - joined, first layout
   * - frequency (MHz)
     - 100.49
     - 100.76
     - 90.67
     - 90.91
   * - start-up (ns)
     - 7.88
     - 7.82
     - 8.48
     - 8.41
   * - duty cycle (%)
     - 51.9
     - 52.2
     - 51.8
     - 52.0
   * - swing reference (mV)
     - 411.9
     - 410.3
     - 411.5
     - 410.2
   * - supply current (uA)
     - 228.3
     - 229.3
     - 227.5
     - 228.4
   * - run time (s, one core)
     - 1274
     - 39
     - 3030
     - 27

At tt the supply resistance that the joined netlist leaves out lowers the
frequency by 0.27%, as it did by 0.26% on the first layout, and moves the
other figures by under 1%. The other corners were not compared. The runs of
the layouts of commit 4da9ed4 used the deck of ``lewtau.sizing.mim.osc_deck`` with
reltol at 1e-4, and the full run shared its core with other runs, so its
time is an upper figure.

Every binding row is met after extraction, in the sign-off run of
``.ci/run`` on a clean clone of commit d4883c7 (2026-12-26), whose figures
the tables below give. The start-up time is 6.2 ns to 10.1 ns against 50 ns,
the frequency at tt is 100.75 MHz in the 85 MHz to 115 MHz window and within
the 97 MHz to 103 MHz of the own row frequency_set, the drift is -6.4% to
+4.1% against +/-12%, the supply sensitivity is 2.43 %/V to 2.90 %/V against
10 %/V, the supply current is 189.1 uA to 278.6 uA against 300 uA, and the
area is 14272 um2 against 15000 um2. The own rows are met, the swing at
404 mV to 414 mV and the standby current at 73 uA to 102 uA over the
corners, 373 mV to 448 mV and 78 uA to 94 uA over the 30 mismatch samples,
and the power-up rows at every corner (*Bias*, section 5.3). Of the stretch
rows, the process spread is missed at ss (130.2 MHz against 125 MHz, with ff
at 80.0 MHz), the duty cycle is missed at fs, -40 C, 1.62 V and 1.98 V
(55.9% and 56.0% against 55%) and, over the mismatch samples, in 4 of 30 (up
to 55.7%), and the Monte Carlo sigma(f)/f is 0.73% against 2%. Setting the
MiM raised the frequency at every corner by about 11%, which moved the
process spread's miss from ff (72.1 MHz before) to ss. The operating points
were reached as *Sign-off benches*, section 3 describes, and signoff notes
that each of the osc, drift and supply benches reached an operating point
only by the transient from zero.

.. include:: ring_extracted.rst

5.3 Budgets
-----------

The budgets of *lewtau architecture*, section 6, are set against the measured
figures in the table below. The current at the worst corner, the area and
the CI time come from the run of section 5.2 on this 8-core machine, and
the current at tt, 27 C, 1.8 V from its comparison table.

.. list-table:: Budgets against the extracted ring4
   :header-rows: 1

   * - budget
     - plan
     - measured
   * - supply current at tt, 27 C, 1.8 V
     - 217 uA
     - 229.3 uA
   * - supply current at the worst corner
     - 262 uA
     - 278.6 uA (ss, 125 C, 1.98 V), under the 300 uA row
   * - block area
     - 12000 um2
     - 14272 um2 laid out, under the 15000 um2 row
   * - CI core time
     - 60 minutes on two cores
     - 9015 s of user and system time in make check, about 75 minutes on
       two cores if every step ran on both; the wall time here was 2030 s

The current is over the budget by about 6%, which section 6.4 traces
to the buffer and the bias. The area is over by the bias and the overhangs of
the fold (section 7.1). The CI time is over the budget on two cores. The
spec check on the extracted ring4, at reltol 1e-4 and with the 20 power-up
runs of 8 us, is most of it (893 s of the 2030 s here).

6 Studies
=========

6.1 Buffer
----------

``lewtau study buffer`` drives the buffer alone at every corner and at both
supplies, its inputs as sines of 0.2 V amplitude each about VDD - 0.2 V at the
declared ring period, with VBN from the real bias cell at its working point.
OUT must toggle full swing 7 to 9 times in 8 periods, and the duty cycle must
lie within the duty row. The run of 2026-12-26 on this sizing gave the figures
below.

.. list-table:: Buffer alone (lewtau study buffer --folder build/study/buffer --jobs 2 at commit 4da9ed4, 2026-12-26)
   :header-rows: 1

   * - corner
     - temp (C)
     - vdd (V)
     - period (ns)
     - toggles
     - duty (%)
     - least margin (V)
   * - tt
     - 27
     - 1.62 / 1.80 / 1.98
     - 7.795
     - 8 / 8 / 8
     - 50.10 / 50.38 / 50.63
     - 0.281 (XMPD0)
   * - ss
     - -40
     - 1.62 / 1.98
     - 5.704
     - 8 / 8
     - 48.20 / 49.23
     - 0.296 / 0.341 (XMA0)
   * - ff
     - 125
     - 1.62 / 1.98
     - 11.753
     - 8 / 8
     - 50.59 / 51.01
     - -0.037 / -0.036 (XMPD0), listed
   * - sf
     - 125
     - 1.62 / 1.98
     - 9.039
     - 8 / 8
     - 48.33 / 49.08
     - 0.263 (XMPD0)
   * - fs
     - -40
     - 1.62 / 1.98
     - 7.486
     - 8 / 8
     - 52.31 / 52.59
     - 0.230 (XMPD0)

The input pair keeps at least 0.296 V (ss, -40 C, 1.62 V and sf, 125 C,
1.62 V) in this study, against the sizer's 0.295 V at ss with the corner's
own tail current.

The buffer-alone duty is compared below with that of OUT of the whole ring,
read with lewtau.measure.osc over the last five periods of the enable runs of
section 6.2, at each corner's own temperature and supply. The two agree within
0.3 points, and a test holds them within 1.5 points at ss.

.. list-table:: Duty cycle of the buffer alone and of the whole ring (the runs of sections 6.1 and 6.2)
   :header-rows: 1

   * - corner
     - temp (C)
     - vdd (V)
     - buffer alone (%)
     - whole ring (%)
   * - tt
     - 27
     - 1.80
     - 50.38
     - 50.21
   * - ss
     - -40
     - 1.62
     - 48.20
     - 48.29
   * - ff
     - 125
     - 1.98
     - 51.01
     - 51.06
   * - sf
     - 125
     - 1.62
     - 48.33
     - 48.22
   * - fs
     - -40
     - 1.98
     - 52.59
     - 52.30

6.2 Enable
----------

``lewtau study enable`` runs ring4 with EN low, high at 5 ns, low for 1 us and
high again, at each corner's own temperature and supply. The VBN droop is the
largest deviation of VBN from its value before the first EN edge, the tail
current is that of X1's tail 10 ns after each EN rise against its settled
value, and the start-up time is osc.t_start_ns. The bounds are a droop of
15 mV (9% to 13% of the tail current over the corners' gm/Id), a tail current
within 10% of its settled value, OUT under 0.1 VDD while EN is low, and the
start-up row's 50 ns.

.. list-table:: EN high, low for 1 us, high (lewtau study enable --folder build/study/enable --jobs 2 at commit 4da9ed4, 2026-12-26)
   :header-rows: 1

   * - corner
     - VBN (V)
     - droop (mV)
     - start-up, 1st / 2nd (ns)
     - period (ns)
     - tail at 10 ns, 1st / 2nd (% of settled)
   * - tt
     - 0.865
     - -10.94
     - 5.76 / 5.73
     - 8.192
     - -6.4 / -6.1
   * - ss
     - 0.920
     - -10.19
     - 4.49 / 4.48
     - 5.999
     - -6.2 / -5.9
   * - ff
     - 0.805
     - -11.69
     - 7.59 / 7.59
     - 11.148
     - -6.4 / -6.3
   * - sf
     - 0.827
     - -12.21
     - 6.28 / 6.28
     - 8.734
     - -5.8 / -5.8
   * - fs
     - 0.899
     - -9.62
     - 5.45 / 5.42
     - 7.880
     - -6.9 / -6.5

Every bound is met. The second start-up is within 0.03 ns of the first, so
the held state is restored after 1 us of standby. With reltol tightened from
the default to 1e-4 the start-up time at tt moves from 5.762 ns to 5.742 ns,
0.019 ns against a period of 8.215 ns, so the launch does not rest on
numerical noise.

6.3 Power-up with EN high
-------------------------

The same study ramps VDD from 0 V in 1 us with EN high, at tt, -40 C and
125 C, 1.62 V and 1.98 V. The ring must be settled within 50 ns of BGOOD
rising. In the first bias, BGOOD rose while VBN was still about 12 mV,
because the start-up senses the delta-VBE branch and the replica loop, with
its dominant pole on VBN, needed about 0.4 us more. The hold's sink is biased
by VBN, so it held nothing, and the ring settled 421 ns to 531 ns after BGOOD.
The bias now raises BGOOD only once VBN sets about 80% of the working tail
current as well (see *Bias*), so the hold is effective when it is released
after the ramp. With EN high, BGOOD can also release the hold early in the
ramp, before VBN rises, since BGOOD can follow VDD there (*Bias*, section
5.2).
The ring now settles 0.8 ns to 3.7 ns after BGOOD, as the table shows.

.. list-table:: Power-up with EN high (lewtau study enable --only power-up --jobs 4 on the bias with the CGOOD capacitor, 2026-12-26)
   :header-rows: 1

   * - temp (C)
     - vdd (V)
     - BGOOD rises (us)
     - first OUT rise after BGOOD (ns)
     - settled after BGOOD (ns)
     - VBN at 90%, before BGOOD (ns)
   * - -40
     - 1.62
     - 2.973
     - 0.5
     - 0.8
     - 1032.9
   * - -40
     - 1.98
     - 1.903
     - 3.7
     - 3.7
     - 525.3
   * - 125
     - 1.62
     - 3.145
     - 3.3
     - 3.3
     - 1416.3
   * - 125
     - 1.98
     - 2.226
     - 2.5
     - 2.5
     - 865.3

BGOOD waits for the fade of the bias start-up's injection, so each run lasts
3 us after the ramp before its 100 launch periods.

A 100 us ramp at 125 C and 1.62 V is run outside CI, nominal and with
mismatch seed 33 of the bias review (make power-up-slow, with the step held
under 0.2 ns). BGOOD rises at 69.27 us with VDD at 1.12 V (69.05 us and
1.12 V with seed 33), when VBN has passed 90% of its final value 8.8 us
earlier, and the ring settles 2.0 ns after BGOOD (1.2 ns), as the table
shows. Both runs are ``lewtau study enable --only power-up --temp 125 --vdd
1.62 --ramp-us 100 --largest-ns 0.2``, the second with ``--seed 33``, on the
bias with the CGOOD capacitor, 2026-12-26.

.. list-table:: Power-up in a 100 us ramp at 125 C, 1.62 V (make power-up-slow, 2026-12-26)
   :header-rows: 1

   * - seed
     - BGOOD rises (us)
     - first OUT rise after BGOOD (ns)
     - settled after BGOOD (ns)
     - steady period (ns)
   * - none
     - 69.265
     - 2.0
     - 2.0
     - 8.810
   * - 33
     - 69.052
     - 6.2
     - 1.2
     - 8.652

With EN high, OUT also follows VDD from about 0.8 V until VBN rises, because Y
is undriven while the converter has no current. No row bounds that.

6.4 Supply current budget
-------------------------

``lewtau study budget`` feeds the bias and the buffer from supplies of their
own and measures the mean current of each block over the last five periods.
The figures are given below against the budget of *lewtau architecture*,
section 6.

.. list-table:: Supply current by block (lewtau study budget --folder build/study/budget at commit 4da9ed4, 2026-12-26)
   :header-rows: 1

   * - block
     - tt (uA)
     - budget tt (uA)
     - ss, -40 C, 1.98 V (uA)
     - budget worst (uA)
   * - four tails
     - 136.8
     - 140
     - 166.4
     - 165
   * - bias
     - 51.8
     - 47
     - 62.4
     - 57
   * - buffer, with the hold off
     - 37.4
     - 30
     - 43.0
     - 40
   * - total
     - 225.9
     - 217
     - 271.9
     - 262

The total is 8.9 uA over the budget at tt and 9.9 uA over at the worst point,
still 28.1 uA under the 300 uA row there. The bias is 4.8 uA and 5.4 uA over
its part, from the start-up's sense branch and the VBN detector of the
bias-good flag (see *Bias*). The buffer is 7.4 uA over at tt and 3.0 uA at the
worst point, most of it from its second tail finger, which the resizing for
the duty cycle under mismatch brought (section 3.3). The four tails are 1.4 uA
over their part at the worst point. The osc bench gives 271.9 uA on the
schematic at ss, -40 C, 1.98 V (``signoff sim signoff/ring.toml osc --corner ss
--schematic --at temp=-40 --at vdd=1.98 --samples 0 -j 1`` at commit 4da9ed4,
2026-12-26), which agrees with the study's total.

With EN low the tails are open, so the stages' supply carries only the hold
current. It is 34.3 uA at tt against one tail of 34.2 uA, and 36.8 uA at ss,
-40 C, 1.98 V against 41.6 uA. The study fails a hold current outside 0.7 to
1.3 times one tail.

6.5 Resistor coefficients
-------------------------

The kit's res_xhigh_po model states a body coefficient (tc1 = -1.47e-3 -
5e-7 rs, which is -2.47e-3 /K at the nominal 2000 ohm/sq, tc2 = 2.7e-6 /K2 and
tnom = 25 C), but the body's resistance is an equation of the voltage across
it, and ngspice applies no tc1 or tc2 to such a resistor. The body is
therefore flat over temperature in every signed-off run. ``lewtau study
resistor-tc`` gives the drift of the extracted ring4 at tt under the stated
coefficients as well. It copies the kit's res_xhigh_po subcircuit with its
heads and parasitic capacitors, swaps the body for a linear resistor whose
own model card carries the stated tc1, tc2 and tnom = 25 C, and moves each of
the 25 res_xhigh_po instances of build/extracted/ring4_sim.spice to the copy.
The linear body is given the value rbody / 0.995071, the card's factor
1 + 2 tc1 + 4 tc2 at 27 C, so it equals the kit's body at 27 C and zero bias
and moves by +17.8% at -40 C and -21.6% at 125 C. The voltage and substrate
terms of the kit's body equation are left out. The copy exists only in the
study's run folder and is never signed off.

Both readings run the drift bench's control block with reltol at 1e-4, and
lewtau.measure.osc measures the frequencies and the drift. A transient whose
standby draw or VDD - V(VREF) fails the deck's own test of the operating
point voids its run. The run gave the figures below.

.. list-table:: Drift of the extracted ring4 at tt (make resistor-tc, that is lewtau study resistor-tc --extracted build/extracted/ring4_sim.spice --folder build/study/resistor_tc --jobs 2, at commit 0180823, 2026-12-26)
   :header-rows: 1

   * - reading
     - temp (C)
     - vdd (V)
     - f(T) (MHz)
     - f(27 C) (MHz)
     - drift (%)
     - standby, T / 27 C (uA)
   * - kit
     - -40
     - 1.62
     - 104.17
     - 100.27
     - +3.90
     - 82.4 / 84.7
   * - kit
     - -40
     - 1.98
     - 105.16
     - 101.21
     - +3.90
     - 83.6 / 85.8
   * - kit
     - 125
     - 1.62
     - 93.93
     - 100.27
     - -6.32
     - 85.1 / 84.7
   * - kit
     - 125
     - 1.98
     - 94.86
     - 101.21
     - -6.27
     - 86.6 / 85.8
   * - stated
     - -40
     - 1.62
     - 98.86
     - 100.23
     - -1.37
     - 77.5 / 84.6
   * - stated
     - -40
     - 1.98
     - 99.77
     - 101.17
     - -1.39
     - 78.6 / 85.8
   * - stated
     - 125
     - 1.62
     - 100.03
     - 100.23
     - -0.20
     - 91.5 / 84.6
   * - stated
     - 125
     - 1.98
     - 101.01
     - 101.17
     - -0.16
     - 93.2 / 85.8

The kit reading gives the drift of the sign-off run at tt in section 5.2
(+3.90%, -6.32% and -6.27%). With the stated coefficients the falling
res_xhigh_po body offsets most of that drift, which stays within -1.39% to
-0.16%, so the drift row of +/-12% holds at tt under both readings. At 27 C
the two netlists differ by 0.04% in frequency, the share of the voltage and
substrate terms that the linear body leaves out. The standby current also
follows the stated body, from 77.5 uA at -40 C to 93.2 uA at 125 C, inside
the 55 uA to 130 uA of the own row standby_current. The first operating
point passed the deck's test in every run except the kit reading at -40 C,
1.62 V, where the point of gmin stepping failed it and the transient from
zero gave the working point. The other corners were not run.

7 Floor plan and tiler
======================

7.1 Placement
-------------

ring4 is placed as two facing rows of stages under the bias. Stages 1 and 2
run left to right in the near row at the bottom, and stages 3 and 4 right to
left in the far row, which is flipped about both axes so that the two rows
share the VDD rail. Each stage but the last is followed by its dummy pair,
whose inputs abut the stage's outputs, and the buffer's inputs abut the
outputs of stage 4 at the far row's left end. The far row ends above the
output edge of stage 2, so that stage 4 sits above stage 1, stage 3 above
stage 2, and both turn-around links run straight up. The buffer then
overhangs the near row by its own width at the left, and D2 overhangs the far
row at the right. A side channel of 4.2 um at each end holds the risers and
the supply straps.

The bias sits on the far row's VSS rail in its own orientation. It is
narrower than the block by a column of 2.45 um at each side, where its pin
lanes and its VDD rail are reached outside its own metal3 and metal4, and it
is packed to the resulting 125.15 um. Magic's resistance extraction of the
bias flipped about its horizontal axis, and of the bias packed 127.95 um,
127.6 um or 129.0 um wide, splits the VSS connection of two PNPs of its
array off the rest of the net, so those outlines are avoided. The extraction
matches at 127.25 um, the width of the first sizing, and at 125.15 um.

``lewtau floorplan ring`` reads the outlines of the leaf layouts from their
GDS and places them. The placement below was printed by ``make floorplan`` on
2026-12-26 from the leaves that ``make`` built at commit 4da9ed4. Positions
are the lower left corners of the placed outlines in um.

.. list-table::
   :header-rows: 1
   :widths: 14 24 12 12 12 12 14

   * - instance
     - leaf
     - x
     - y
     - width
     - height
     - flipped
   * - X1
     - delay_cell
     - 45.85
     - 0
     - 28.5
     - 16.2
     - no
   * - D1
     - out_buffer_dummy
     - 74.35
     - 0
     - 11.5
     - 16.2
     - no
   * - X2
     - delay_cell
     - 85.85
     - 0
     - 28.5
     - 16.2
     - no
   * - D2
     - out_buffer_dummy
     - 114.35
     - 0
     - 11.5
     - 16.2
     - no
   * - XO
     - out_buffer
     - 4.2
     - 16.2
     - 41.65
     - 16.2
     - x and y
   * - X4
     - delay_cell
     - 45.85
     - 16.2
     - 28.5
     - 16.2
     - x and y
   * - D3
     - out_buffer_dummy
     - 74.35
     - 16.2
     - 11.5
     - 16.2
     - x and y
   * - X3
     - delay_cell
     - 85.85
     - 16.2
     - 28.5
     - 16.2
     - x and y
   * - XB
     - bias
     - 2.45
     - 32.4
     - 125.15
     - 77.6
     - no

The outline is 130.05 um by 110.0 um, 14306 um2, within the 15000 um2 area
row by 694 um2. The budget of 12000 um2 (*lewtau architecture*, section 6)
is missed by 2306 um2 (lewtau:miss:ring4_floorplan_budget). The bias is
9712 um2 against its 8500 um2, and the free corners left by the two overhangs
hold about 860 um2. With the MiM set on the extracted ring4 the delay cell is
1.05 um narrower than at the first sizing, and the bias, packed 2.1 um
narrower, grew by 110 um2. The CGOOD capacitor of the bias start-up (*Bias*,
section 1) then added 351 um2.
The earlier fold, with the buffer and both far stages abutted in one row,
gave 12923 um2, but its links ran from 0 um (X3 abutted to X4) to about
60 um.

The plan view below was drawn from the GDS that ``make`` built on 2026-12-26,
with ``doc/figures/plan_view.py build/gds/ring4.gds doc/ring4_plan.png``. The
bias fills the upper part, the far row with the buffer at its left end lies
under it, and the near row is at the bottom.

.. image:: ring4_plan.png
   :width: 100%

7.2 Wiring
----------

``lewtau layout ring`` (the tiler) reads the leaf GDS with klayout.db into
one layout, where a subcell name that two leaves share is renamed so that
each keeps its own content, and places each leaf as a cell instance in the
top cell ring4. It checks the placement rules below, draws the top-level
wiring and labels, and writes build/gds/ring4.gds. It refuses to write a
block that breaks a rule.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - rule
     - limit
   * - abutment
     - every row leaf within 1 nm of its neighbour, the far row on the near
       row's top, the bias on the far row's top, and each driven pin pair
       (stage outputs to dummy or buffer inputs) at the same height and within
       0.4 um across the shared edge
   * - equal stage wires
     - the centreline length of each stage net from the driving pin edge to
       the receiving pin edge within 2.0 um of the longest
   * - no wire over a MiM
     - no block shape on metal3, metal4 or metal5 overlaps a MiM (capm) of
       any leaf

The dummy pairs and the buffer's inputs take their stage nets by abutment.
The nets that the tiler draws are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - net
     - route
   * - P1, N1, P3, N3
     - over the stage's dummy pair on metal4, with metal3 risers whose height
       pads the link to 22.4 um
   * - P2, N2
     - straight up beside D2 on metal3, with metal2 legs to the pins
   * - P4, N4
     - crossed, straight down left of X1 on metal3, with metal2 legs that
       cross the other net's riser
   * - N1 to XO.HOLD
     - from the N1 link over the bottom of X1 on metal4, up the left
       channel on metal3
   * - VBN
     - from the bias line through the left column and channel on metal3 to
       the VBN lines of both rows
   * - BGOOD
     - from the bias lane up the left column on metal3 to XO.BGOOD
   * - EN
     - from the near row's EN line up the right channel on metal3 to the far
       row's EN line
   * - VDD
     - metal1 strap in the right channel and column, from the shared rail of
       the rows to the bias's top rail
   * - VSS
     - metal1 strap in the left channel, from the near row's rail to the far
       row's and the bias's shared rail

The p+ implant rings of the leaves lie 0.09 um inside their outlines, so two
abutted leaves leave 0.18 um between rings, under the kit's 0.38 um implant
spacing. The tiler joins the rings with p+ implant across every shared edge.

The stage wires below were printed by ``make build/gds/ring4.gds`` on
2026-12-26 at commit 4da9ed4, and the wiring capacitance of each net, leaf
wiring included and every coupling counted once, was summed from the netlist
of ``signoff run signoff/ring.toml --only drc,lvs,pex --out
build/signoff/layout_mim`` on the same build.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - link
     - net
     - length (um)
     - wiring (fF)
   * - X1 to X2
     - P1, N1
     - 22.4, 22.4
     - 22.1, 33.7
   * - X2 to X3
     - P2, N2
     - 22.3, 22.3
     - 22.6, 23.0
   * - X3 to X4
     - P3, N3
     - 22.4, 22.4
     - 22.1, 23.0
   * - X4 to X1
     - P4, N4
     - 23.1, 21.7
     - 23.6, 23.3

The stage wires lie 1.4 um apart. N1 carries 11.6 fF more than P1, because
its branch to the buffer's hold input is 100.65 um long. The hold pin sits at
the buffer's output edge, at the block's left end, and N1 leaves stage 1 at
its right edge, so the branch cannot be short in this fold.

The ports and probe nets are labelled on metal in the top cell as listed
below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - label
     - layer
     - place
   * - VDD
     - metal1 pin
     - right channel strap
   * - VSS
     - metal1 pin
     - left channel strap
   * - EN
     - metal2 pin
     - right end of the near row's EN line
   * - OUT
     - metal2 pin
     - left edge of the block, at the buffer's OUT
   * - VBN, BGOOD
     - metal2 label
     - their wires to the buffer in the left channel
   * - VREF
     - metal2 label
     - stub on the bias lane in the left column

7.3 Sign-off
------------

``signoff run signoff/ring.toml --only drc,lvs,pex --out
build/signoff/layout_fade`` on 2026-12-26, at the layouts with the CGOOD
capacitor of the bias start-up (*Bias*, section 1), passed every cell, ring4
among them, in drc (the kit's KLayout deck and Magic's full rules), ring4 in
lvs with 292 devices and 4 ports matched, and in pex with parasitics "rc" at
1850 fF of wiring. Its area figure
(ring4.area_um2) is 14272 um2. The spec rows on the extracted ring4 are given
in section 5.2, from the run named there.

8 Open items
============

The items below stay in signoff/pending.

.. list-table:: Open items of ring4 after extraction
   :header-rows: 1

   * - item
     - state
   * - hold branch on N1
     - 100.65 um, 11.6 fF more wiring on N1 than on P1 (section 7.2)
   * - stretch rows after extraction
     - missed: process spread at ss (130.2 MHz), duty cycle at fs, -40 C,
       1.62 V and 1.98 V (55.9% and 56.0%) and in 4 of 30 mismatch samples
       (section 5.2)
   * - buffer mirror margin at ff, 125 C
     - -0.035 V at the balanced point (lewtau:miss:buffer_ff_p125_*)
   * - jitter bench
     - not built (lewtau:build:benches)
   * - bias PNP ratio fault
     - no row failed a bound at an area ratio of 1 on the schematic, and the
       entries stand out of the sign-off configuration for CI's time
       (*Sign-off benches*, section 5; lewtau:fault:pnp_ratio_*)
   * - layout faults against the frequency
     - not built, because the simulated netlist cannot be extracted from a
       mismatching layout (``lewtau:fault:*_freq``); the lvs entries of the
       same patches are caught
   * - operating point
     - the benches choose among three ways to it, because each alone found
       a spurious state of the res_xhigh_po equation at some corner
       (*Sign-off benches*, section 3)
