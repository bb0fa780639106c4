======================
Design review findings
======================

1 Review
========

*lewtau design review* records one review of the plan of ring4 and its tool
(*lewtau architecture*), made before any design work in three independent
passes. One pass looked at ordinary
operation (O), one at limits, errors and mode changes (L), and one at the
budgets (B). The passes worked concrete cases by hand and with short
single-thread ngspice runs on the kit models, with ideal tails and ideal R and C
where a part was not yet designed. Every finding was either fixed in the plan or
recorded there as an expected miss, and no requirement was eased. The figures
below are those of *lewtau design review*, sections 1 and 2.

An entry under "covered by" names either a test or bench of the landing "Delay
cell through layout and sign-off in CI", or, marked pending, the row of the
open-item list (*lewtau architecture*, section 4.7) that holds the item until it
is built. A pending entry covers nothing yet.

2 Serious findings
==================

The serious findings are listed in the table below, with the plan section that
carries each fix.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 32 18

   * - id
     - severity
     - failing case
     - fix or reason
     - covered by
   * - R1
     - serious
     - The core amplifier's inputs sat at VEB (0.82 V at -40 C). A pfet_01v8
       pair needs a VSG of 1.1 V to 1.2 V there, so it needed about 2.0 V of
       supply at ss, -40 C, 1.62 V and was cut off. At tt, 27 C, 1.62 V its
       tail kept only 16 mV, and in one run the core current ran away to 42 uA
       to 47 uA.
     - Each R2 is split and the amplifier reads the taps (0.25 V to 0.41 V)
       with a pfet_01v8_lvt pair. Every bias device keeps its VDS 0.15 V above
       saturation at every corner, temperature and supply (*lewtau
       architecture*, section 2.5).
     - benches/study/bias_op.sp (lewtau study bias, every corner at -40,
       27 and 125 C and 1.62 and 1.98 V, with the VDS margin of every device
       and the core current held by both bounds); tests/test_bias_study.py
   * - R2
     - serious
     - Below PNP turn-on both core branches are plain R2 and the amplifier
       inputs are equal, which is a second DC state at cold. A start-up that
       senses the mirror turns off there. At tt, -40 C, 1.8 V an .op from
       either nodeset settled at 1.01 uA instead of 4.71 uA, and a ring biased
       from that state had a swing near 80 mV and did not oscillate.
     - The start-up senses the delta-VBE branch and stays on until that branch
       carries half its nominal current. The same sense gives the bias-good
       flag. After the release the injection fades over about a
       microsecond, so the kick does not throw the core back into that
       state. The osc bench prints the swing and the bias current, which own
       rows hold with both bounds (*lewtau architecture*, sections 2.5
       and 4.2).
     - benches/study/bias_op.sp (a supply ramp from 0 V against a plain .op
       from the working point, which must agree); benches/study/power_up.sp
       (5 seeds at -40 and 125 C in CI; make power-up runs 30 seeds, and all
       120 runs reached the working point with one BGOOD rise);
       benches/osc.sp with the own rows bias_swing (320 mV to 480 mV) and
       standby_current (55 uA to 130 uA) at every corner and over 30
       mismatch samples; benches/power_up.sp (rows power_up_*, extracted
       ring4, 1 us ramp, every corner, -40 and 125 C, 1.62 and 1.98 V),
       met at all 20 points (*Bias*, section 5.3)
   * - R3
     - serious
     - EN pulled VBN, the output and dominant pole of the replica loop, to VSS.
       At EN rise the amplifier had to slew 0.1 pF or more back to 0.87 V to
       0.91 V. With 0.3 pF the tails reached full swing 58 ns after EN. The
       held output had decayed to microvolts by then, and the ring started from
       integration error.
     - A series NMOS in every tail source gates the ring, VBN stays driven in
       standby, and the hold is released only once the tails conduct (*lewtau
       architecture*, sections 2.2 and 2.7).
     - benches/osc.sp (osc.t_start_ns at every corner, -40 and 125 C, 1.62 and
       1.98 V, held by the start-up row on the schematic); benches/study/enable.sp
       (lewtau study enable: EN high, low for 1 us and high, with the VBN droop,
       the tail current 10 ns after each EN rise and both start-up times, and
       its reltol check at 1e-4); tests/test_ring_studies.py
   * - R4
     - serious
     - The pfet_01v8 mirror of the buffer and of the replica amplifier (VSG
       1.1 V to 1.4 V) pushed the NMOS input pair into triode. At ss, -40 C,
       1.62 V the converter output moved only between 0.354 V and 0.428 V and
       OUT never toggled. The replica amplifier's offset was -134 mV there, a
       33% error in the 0.4 V swing.
     - Both mirrors use pfet_01v8_lvt, and the input pair keeps its VDS 0.15 V
       above saturation at every corner (*lewtau architecture*, sections 2.5
       and 2.8).
     - replica half: benches/study/replica_offset.sp (swing error within 5%
       at every corner); buffer half: benches/study/buffer.sp (lewtau study
       buffer, every corner at both supplies, failing if OUT does not toggle,
       with the margin of every converter device) and the margin points of
       lewtau size out-buffer; tests/test_ring_studies.py,
       tests/test_out_buffer.py and tests/test_out_buffer_sizing.py; the
       pfet_01v8_lvt mirror at ff, 125 C is a listed miss
       (lewtau:miss:buffer_ff_p125_*), the input pair keeps at least 0.28 V
   * - R5
     - serious
     - The first OCT sum counted Cgs twice (as RL' Cgs and inside C_N), used a
       Miller factor of 1 + gm RL' inside the ring, and left the large-signal
       correction undefined. With ideal parts the one-pole prediction was low
       by 7%, 15%, 18% and 20% at N = 3, 4, 5 and 6, and the two-pole solve was
       further off. Choosing whichever prediction meets 20% checks nothing.
     - Each ring node carries Cgs once, and the Miller factor inside the ring
       is 2 cos(pi / 2N), because 1 + gm RL' (*Lecture 17: Frequency Response
       of Amplifiers*, G.-Y. Wei, section "Miller's Theorem") holds only for a
       stage driven from a resistive source. One prediction is declared, with a
       large-signal factor of the gain margin alone, derived or calibrated on
       cases that the proof never uses (*lewtau architecture*, section 2.4).
     - tests/test_ring.py; tests/test_predictor_table.py; the schematic
       table of make predict; the tan_replaced fault; pending for the
       extracted rings: lewtau:proof:predictor_table
   * - R6
     - serious
     - ngspice reports the BSIM4 cgs and cgd as intrinsic values only. At the
       pair's bias cgd read 0.025 fF against 0.96 fF from the Y parameters, and
       cgg 6.0 fF against 8.0 fF. With a sign flip alone the Miller term
       vanishes, so the common-source comparison fails and dropping the Miller
       factor changes nothing.
     - The reader adds the overlap terms (cgso, cgdo and cgbo times the
       effective width) and the junction terms (capbd, capbs) to the intrinsic
       values, and reports Cdg from Y21 for the zero (*lewtau architecture*,
       section 3.2). The capacitance test holds the reader within 10% of the
       Y parameters of an ngspice .ac run at two bias points of the pair
       device, and an intrinsic-only case must fail it.
     - tests/test_capacitance.py; benches/study/capacitance_y.sp; the
       miller_factor_dropped fault against tests/test_cs_stage.py
   * - R7
     - serious
     - With a PNP area ratio of 1 the PTAT half of the reference current
       vanishes. The current falls (from about 240 uA to 140 uA), so the
       max-only current row passes. The frequency does not depend on the bias,
       so the drift row catches the fault only if the ring stops, which voids
       the run instead of failing a bound.
     - The design is not weakened to catch the fault. Both required entries
       are kept, and each one that is not caught stands as a miss with this
       reason. A third entry holds the fault against the own swing and
       bias-current rows, and a catch must come from a failed bound (*lewtau
       architecture*, section 4.4).
     - the faults pnp_ratio_drift, pnp_ratio_current and pnp_ratio_swing
       (tests/faults/pnp_ratio_one.patch, tests/test_faults.py, *Sign-off
       benches*, section 5), none of them caught by a failed bound on the
       schematic, and out of the sign-off configuration since ring4 is
       extracted; pending: lewtau:fault:pnp_ratio_drift,
       lewtau:fault:pnp_ratio_current and lewtau:fault:pnp_ratio_swing
   * - R8
     - serious
     - The guard-ring rule as first written passed with the pair's ring
       deleted, because the cell's outer VSS ring still enclosed the pair.
     - The rule takes the innermost ring around each protected group. That
       ring must enclose no other device, lie within 1 um of the group's
       diffusion and reach the right supply by metal. Cases with a gap, an
       n-tap ring on VDD, the pair and tail in one ring, and a ring too far
       away must fail (*lewtau architecture*, section 4.5).
     - met: rules/guard_ring.py runs in make check and passes every leaf,
       its cases fail as required, and the planted fault guard_ring_deleted
       is caught (*Sign-off benches*, section 6)
   * - R9
     - serious
     - The plan counted runs, not transients. With two transients per drift
       run, three per supply run, jitter over 200 periods at five corners
       (trnoise ran 4.8 times slower than a plain run) and faults that re-ran
       whole rows, the sign-off came to about 17000 core seconds. That is over
       2 hours on 2 cores against a 60-minute limit.
     - Transients are shorter, drift runs at 1.62 V and 1.98 V, supply at
       -40 C and 125 C, and jitter over 100 periods at tt, ss and ff. The
       check target (make check) prints the core time of every bench and
       check (*lewtau
       architecture*, sections 1 and 6).
     - benches/osc.sp, drift.sp and supply.sp with transients counted in
       periods (the spec check took about 9 core minutes on the schematic);
       the jitter bench is pending: lewtau:build:benches

3 Moderate findings
===================

The moderate findings are listed in the next table. Where no fix is made (M1,
M2, M11 and M12), the reason is given instead.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 32 18

   * - id
     - severity
     - failing case
     - fix or reason
     - covered by
   * - M1
     - moderate
     - Three 4kT/R_L sources per node gave 5.3 ps rms period jitter at 27 C
       and about 6.3 ps at 125 C, before the buffer, against the 5 ps row.
     - No fix. The row is a stretch row and is expected to be missed unless
       the swing is raised toward 0.55 V (*lewtau architecture*, section 6).
     - pending: period_jitter stretch row (no jitter bench yet); pending:
       lewtau:proof:jitter_noise_check
   * - M2
     - moderate
     - The resistor and MiM corners alone scale R C by 0.75 and 1.28, so a
       +/-25% process spread cannot hold around any centre frequency.
     - No fix in this phase. The row is a stretch row and an expected miss,
       and the load trim of phase 2 answers it (*lewtau architecture*,
       section 6).
     - pending: process_spread stretch row (no osc bench yet); pending:
       lewtau:phase2:load_trim
   * - M3
     - moderate
     - At ss with low resistance and 1.98 V every current that the reference
       sets rises by 1 / 0.85. The first budget came to 285 uA to 295 uA
       there, close to the 300 uA row.
     - I_T is lowered to 35 uA, the budget carries a worst-corner column
       (262 uA), and every stage that does not drive the buffer carries an
       unbiased dummy input pair (*lewtau architecture*, sections 2.3, 2.8
       and 6). The sizing step sets I_T to 35 uA. The budget itself is held
       by the supply_current row.
     - lewtau.sizing; pending: ring:spec:supply_current
   * - M4
     - moderate
     - At ss and -40 C the pair needs 0.91 V of VGS with body effect, not
       0.75 V, so the tail node sits at 0.51 V.
     - The headroom figures are corrected and still leave 0.3 V over the tail
       saturation voltage (*lewtau architecture*, section 2.3). The sizing step
       checks the pair and tail headroom at ss, -40 C, 1.62 V with low
       resistance.
     - lewtau.sizing; tests/test_sizing.py
   * - M5
     - moderate
     - The OCT start values predicted 100 MHz for a ring that ran at 114 MHz
       before wiring, which uses most of the +/-15% window.
     - C_MiM is set finally on a transient of the extracted netlist (*lewtau
       architecture*, section 2.3). ``lewtau size mim`` runs the osc bench at
       tt on the extracted ring4 and records the wiring of each ring node, and
       the sizing adds that wiring to C_N and scales its aim by the measured
       to predicted ratio. The first run gave 90.9 MHz at a 7.79 um MiM, and
       the second 100.76 MHz at 7.27 um, within 100 MHz +/-3% (*Delay cell*).
       The own sign-off row frequency_set holds 97 MHz to 103 MHz at tt on the
       extracted ring4.
     - lewtau/sizing/mim.py, designs/ring4_mim.toml, tests/test_mim.py;
       benches/study/ring4_ideal_tail.sp
   * - M6
     - moderate
     - At gm RL' = 5 and a source resistance of 20 kOhm, dropping the Miller
       factor moved the common-source prediction by only 1.5 to 1.8 times.
     - The proof stage has a source resistance of at least 100 kOhm and
       gm RL' of at least 10, and the prediction must move by more than two
       times without the Miller factor (*lewtau architecture*, section 4.3).
     - tests/test_cs_stage.py; benches/study/cs_stage_ac.sp (make predict)
   * - M7
     - moderate
     - A straight row puts about 90 um of feedback wire (about 9 fF) on the
       last stage alone.
     - The stages are placed in a folded row with equal stage-to-stage wires
       (*lewtau architecture*, section 3.6).
     - lewtau layout ring (the tiler refuses a block whose stage wires differ
       by more than 2.0 um; 21.7 um to 23.1 um on ring4, *Ring4*, section
       7.2); tests/test_tiler.py
   * - M8
     - moderate
     - With EN low the hold NMOS would sink (VDD - V) / R_L, 150 uA to 230 uA.
     - The hold current is limited to about I_T (*lewtau architecture*,
       section 2.7).
     - lewtau study budget (the hold current with EN low against one tail,
       34.3 uA against 34.2 uA at tt); the own standby_current row of the osc
       bench; tests/test_budget.py
   * - M9
     - moderate
     - At power-up with EN already high nothing launches the ring, and a
       noiseless run never starts.
     - The hold is driven by NOT(EN and bias-good) (*lewtau architecture*,
       section 2.7).
     - benches/study/ring_power_up.sp (lewtau study enable --only power-up, EN
       high from a 1 us ramp at -40 and 125 C and both supplies, and make
       power-up-slow for a 100 us ramp); tests/test_ring_studies.py. The
       first bias raised BGOOD about 0.4 us before VBN, so the hold held
       nothing; BGOOD now also waits for VBN and for the fade of the
       start-up's injection, and the ring settles 0.8 ns to 3.7 ns after
       BGOOD, and 2.0 ns and 1.2 ns in the 100 us ramp (*Ring4*,
       section 6.3)
   * - M10
     - moderate
     - The proof table could not tell a run that shows no oscillation from a
       failed run, so ring2 could pass on a broken netlist.
     - A failed or incomplete run is an error and never counts as "does not
       oscillate" (*lewtau architecture*, sections 2.4 and 4.3).
     - tests/test_predictor_table.py (a completed run at rest against a
       failed run); the schematic table of make predict
   * - M11
     - moderate
     - The pairing of ff transistors with low resistance, which draws the
       highest current, is not a sign-off corner.
     - No sign-off corner is added. The pairing is run once outside CI in the
       crossings study (*lewtau architecture*, section 4.2).
     - pending: lewtau:study:crossings
   * - M12
     - moderate
     - In this kit the sf corner makes the nfet fast and the pfet slow, the
       opposite of the header comment in the kit's sky130.lib.spice.
     - No design change. The corner table of the datasheet states the kit's
       actual pairing.
     - pending: lewtau:view:datasheet (corner table)

4 Findings that held
====================

The review also found the parts of the plan below sound, with ideal tails and
ideal R and C (*lewtau design review*, section 3).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - item
     - figure from the review
   * - ring core drift
     - +3.1% / -3.5%
   * - ring core supply sensitivity
     - about 0.5 %/V to 2 %/V
   * - gain margin at N = 4
     - gm RL' 2.5 to 3.1 against 1.414
   * - ngspice reading of the resistors
     - res_xhigh_po flat, res_high_po +5.7% / -2.6%
   * - composite load drift
     - within +/-4% under both readings
   * - Monte Carlo sigma(f)/f
     - near 1%
   * - area
     - about 8000 um2 to 8500 um2
   * - ring2 with this cell
     - does not oscillate

The area figure held for the devices, not for the floor plan. The bias grew
to 11565 um2 in its start-up repair, so the area row's budget is now the
floor plan of *Ring4*, section 7. ``make floorplan`` judges the ring4 outline
against the area row in every ``make check``, and tests/test_floorplan.py holds
the outline just over the row, the bias within 8500 um2 and the outline
within 12000 um2. The last two are strict expected failures, listed as
lewtau:miss:bias_area_budget and lewtau:miss:ring4_floorplan_budget, because
the bias packs to 9712 um2 and the outline to 14306 um2 (``make
floorplan`` after the CGOOD capacitor was added to the bias start-up,
2026-12-26).

5 Second review of the plan
===========================

A later reading of the plan, with nothing simulated, found one more case.

At ff, 125 C, 1.98 V the replica amplifier cannot pull VBN low enough. V_REF is
1.58 V there, which puts the sources of the amplifier's input pair near 0.83 V.
VBN, near 0.75 V, is the drain of that pair, so the output device is in triode.
The loop then settles near 0.5 V of swing with excess tail current. The plan's
headroom check covered only the 1.62 V supply.

The case held for the plan. The bias schematic now uses a current-mirror
replica amplifier (NMOS pair with pfet_01v8_lvt diode loads, mirrored into a
separate output branch that drives VBN), as the bias document describes. The
rule and its check are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 8 54 38

   * - case
     - rule for the bias
     - covered by
   * - 1
     - The replica amplifier is either a current-mirror amplifier (PMOS diode
       loads mirrored to a separate output branch that drives VBN) or any
       amplifier whose output device keeps 0.15 V over saturation at ff,
       125 C, 1.98 V as well as at ss, -40 C, 1.62 V. The buffer's converter
       is held to the same two-corner headroom check.
     - benches/study/bias_op.sp (the replica amplifier's output devices
       keep at least 0.3 V over saturation at every point, ff, 125 C,
       1.98 V and ss, -40 C, 1.62 V included); the buffer: lewtau size
       out-buffer and benches/study/buffer.sp (the input pair keeps at least
       0.31 V at ss, -40 C, 1.62 V and 0.55 V at ff, 125 C, 1.98 V; its
       pfet_01v8_lvt mirror at ff, 125 C is a listed miss,
       lewtau:miss:buffer_ff_p125_*)

The delay cell takes the same two-corner check now. The sizing step reports the
tail and pair margins at ss, -40 C, 1.62 V with low resistance and at ff,
125 C, 1.98 V with high resistance, and fails below 0.15 V of tail margin or
with the on pair device out of saturation. The figures are in the delay cell
document, section 3.

6 Review of the repaired bias
=============================

The bias of *Bias*, section 5, was reviewed once more after its repair, in a
review that had no part in the design and was given only the specification
and the new subcircuit with its design file. The cases were worked with the
review's own ngspice decks: the 30 corner points from a 5 us ramp, mismatch seeds 31 to
50 (which the sizing never used) at -40 C and 125 C and 1.62 V, supply ramps
of 10 ns and 100 us, supply steps of 10 ns, brown-outs to 0 V, 0.6 V, 0.9 V and
1.2 V for 2 us, and the return ratio of both loops at every corner point. It
did not run the ring with this bias, the extracted netlist, mismatch at other
corners or at 1.98 V, noise, or any of the fixes it proposes. The findings are
given below, each with the case that shows it, the figure and the proposed fix.

.. list-table::
   :header-rows: 1
   :widths: 6 22 36 36

   * - no.
     - finding
     - case and figure
     - fix proposed, not simulated
   * - 1
     - swing spread at -40 C over the 4% aim
     - seeds 31 to 50, -40 C, 1.62 V: sigma 17.0 mV of 402.9 mV (4.22%);
       125 C: 3.56%; the swing follows the delta-VBE current (correlation
       0.90), whose spread comes from the core offset (sigma of V(A) - V(B)
       3.14 mV)
     - core pair 48 / 8 and 52.8 / 8, loads 32 / 8 (about 990 um2 more gate),
       then the core loop measured again
   * - 2
     - BGOOD rises before VBN and V_REF settle
     - every 1 us and 10 ns ramp: VBN at most 9.5 mV when BGOOD rises, 0.70 V
       292 ns to 388 ns later; with EN high the ring hold would be released
       before the tails conduct
     - qualify BGOOD with VBN: an NMOS copy of XMRT0 against one mirror
       finger, and a NOR of ST and that node in place of the flag inverter
   * - 3
     - early release in a slow ramp at 125 C
     - 100 us ramp, 125 C, 1.62 V, seeds 33, 41 and 47: ST falls at VDD near
       0.96 V with the delta-VBE branch at 1.3% to 2.9% of its final current
       (TS 0.100 V against SB 0.105 V, the comparator tail starved and KX near
       0.45 V); the core still finishes on its own and BGOOD rises once
     - sense resistor at 0.8 of the part of R2 below SB instead of 0.9, and
       XMGD 4 um long
   * - 4
     - brown-out does not lower BGOOD, and the re-arm is late or missing
     - 1.8 V dipped to 0.9 V for 2 us at tt, -40 C: BGOOD follows the dipped
       supply, high for 1.98 us with the core below half its current; at 125 C
       after a dip to 0.9 V and at -40 C after a dip to 1.2 V the start-up
       never re-arms (ST at most 0.49 V, driven to -0.48 V by XMCS on the
       falling edge) and the core overshoots to 2.4 times its current
     - a brown-out path that pulls ST up when the mirror current collapses,
       for example XMLK 2 um long, at a static current to be measured
   * - 5
     - thin margin on the replica amplifier diodes
     - XMRPB 0.153 V at fs, 125 C, 1.62 V, 3 mV over the bound; mismatch not
       run at fs
     - none; the devices are diode-connected
   * - 6
     - start-up under mismatch holds (confirmed)
     - all 40 runs of seeds 31 to 50 rise once and end at the working point;
       BGOOD rises 1.58 us to 1.64 us (-40 C) and 1.40 us to 1.43 us (125 C)
       after the ramp starts
     - none
   * - 7
     - supply steps, ramp extremes and loops hold (confirmed)
     - 10 ns steps 1.8 V to 1.62 V and 1.62 V to 1.98 V: BGOOD stays high,
       settled within 0.40 us; 20 ramp runs rise once; the core loop keeps
       63.0 degrees (sf, -40 C, 1.98 V) and the replica loop 64.1 degrees
       (fs, -40 C, 1.98 V) at worst, without the ring tails on VBN
     - none
   * - 8
     - an .op or ramp without nodesets at ss lands in a non-physical state
     - ss, 27 C from a ramp and ss, -40 C, 1.62 V from .op: V(E2) near
       -5.5e8 V; with every node set to 0 V the normal state is found
     - none; the benches keep their nodesets at 0 V

Findings 1, 3 and 4 stand open. Finding 1 is the listed miss of *Bias*,
section 5.2, and findings 3 and 4 break no bound that the bias studies check
today, because the power-up bench ramps once in 1 us and ends with the supply
high. They are carried into the enable and hold work, where BGOOD releases
the ring. Finding 2 is repaired as *Bias*, section 1 describes. The mirror
finger works against a sink 2 um by 16 um on VBN in place of the copy of
XMRT0, and a NAND of the core flag and the inverted detector node, with an
inverter, takes the place of the NOR of ST. In ``lewtau study enable`` the
ring with EN high then settled 2.3 ns to 4.3 ns after BGOOD rose at tt,
-40 C and 125 C, 1.62 V and 1.98 V, and 0.5 ns to 3.9 ns with the MiM set on
the extracted ring4 (*Ring4*, section 6.3).
