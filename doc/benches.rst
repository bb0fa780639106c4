=================
Sign-off benches
=================

1 Benches
=========

Four ngspice decks in benches/ hold ring4 to its specification rows. Each
instantiates the ring as ``XDUT VDD 0 EN OUT ring4``, feeds it from {vdd},
loads OUT with 20 fF and drives EN from an ideal source. The decks write
their waveforms into the run folder, and ``python -m lewtau.measure.osc BENCH``
prints the figures from them after each run. The temperature and the supply
are the run's, except where the bench sets its own as listed below.

.. list-table:: Benches
   :header-rows: 1

   * - bench
     - deck
     - transients
     - figures
   * - osc
     - benches/osc.sp
     - one, EN rising at 5 ns, 100 ns
     - t_start_ns, freq_mhz, duty_pct, idd_ua, swing_mv, bias_ua
   * - drift
     - benches/drift.sp
     - two, at the run's temperature and then at 27 C after ``option temp``
     - drift_pct, and the two frequencies f_run_mhz and f_27_mhz
   * - supply
     - benches/supply.sp
     - three, at 1.62, 1.80 and 1.98 V by ``alterparam`` and ``reset``
     - kvdd_pct_per_v, the two half-range slopes and the three frequencies
   * - power_up
     - benches/power_up.sp
     - one, VDD from 0 V in 1 us with EN low, from every node at 0 V (uic),
       8 us at a 1 ns step
     - bgood_falls, vbn_wander_mv, swing_end_mv and bgood_rise_us

Every transient of the drift and supply benches starts EN at 1 ns and lasts
seven periods of 14 ns: one period of start-up, the five measured periods and
one spare. 14 ns is the longest period expected, at ff and 125 C on the
extracted netlist (12.4 ns on the schematic). Every run uses a 50 ps time step,
which holds the frequency within 0.01% and the duty within 0.04 points of a
20 ps run at tt. With reltol tightened to 1e-4 the start-up time moved by less
than 0.01 ns at tt, at ff (125 C, 1.62 V) and at ss (-40 C, 1.62 V).

2 Figures
=========

Edges are the crossings of VDD/2 by linear interpolation between time points,
and a period runs from an edge to the next edge of the same sense. The
measured periods are the last five whole periods between rising edges of OUT.
They must each lie within 10% of their mean, and OUT must still toggle within
one period of the end of the run. The figures are defined in the table below.

.. list-table:: Figures
   :header-rows: 1

   * - figure
     - definition
   * - osc.t_start_ns
     - from EN crossing VDD/2 to the first OUT edge after which every period,
       rising and falling, lies within 10% of the steady period (the mean of
       the measured periods)
   * - osc.freq_mhz
     - 1 / mean of the measured periods
   * - osc.duty_pct
     - high time over period, summed over the measured periods
   * - osc.idd_ua
     - mean VDD current over the measured periods
   * - osc.swing_mv
     - 1000 (VDD - V(VREF)) averaged from the start of the run until EN
       reaches 10% of VDD
   * - osc.bias_ua
     - mean VDD current over the same span, the standby current of the
       bias, the hold and the buffer leakage
   * - drift.drift_pct
     - 100 (f(T) / f(27 C) - 1), each frequency as osc.freq_mhz
   * - supply.kvdd_pct_per_v
     - of the slopes 100 (f(V2) - f(V1)) / (f(1.80) (V2 - V1)) over 1.62 to
       1.80 V and 1.80 to 1.98 V, the one of larger magnitude, with its sign
   * - power_up.bgood_rise_us
     - time from the start of the ramp at which BGOOD first exceeds 0.9 VDD
       once VDD has settled within 0.1% of its final value
   * - power_up.bgood_falls
     - crossings of VDD/2 downwards by BGOOD after that rise
   * - power_up.vbn_wander_mv
     - peak-to-peak V(VBN) over the last 3 us of the run
   * - power_up.swing_end_mv
     - 1000 (VDD - V(VREF)) at the end of the run

The start-up is decided only when the five measured periods follow the
settling edge, and an OUT edge before EN rises fails it. The drift and supply
benches measure a frequency only where the start-up is decided. The drift
bench reads the temperatures of its two analyses from the deck's log and fails
unless they are the run's and then 27 C. The supply bench fails a transient
whose VDD is more than 1 mV off its supply. Currents keep their sign.

The power-up bench counts BGOOD from the end of the ramp, since BGOOD can
follow VDD early in the ramp before any device holds it low. A wobble on the
rising edge that stays above VDD/2 after BGOOD first exceeds 0.9 VDD is not a
fall, and a dip below VDD/2 before BGOOD first exceeds 0.9 VDD is part of
the rise, so a ringing edge counts as one rise. The bench fails a run whose VDD does not start below 5% of its
final value or ends more than 1 mV off the run's supply, and a BGOOD that
never exceeds 0.9 VDD after the ramp leaves bgood_falls not measured.

A figure that cannot be measured is left out of the printed lines, with its
reason on stderr (post.log in the run folder), so that signoff fails its row as
not measured. The standby figures come from the span before EN and are printed
even when the ring never runs. The command exits with 1, which voids the run,
when it measures nothing, for example when a waveform file is missing, empty or
garbled.

3 Operating point
=================

The bias has two false states. In the zero-current state at cold both PNPs are
off, the swing reference is near 80 mV and the ring does not run. In the
res_xhigh_po spurious state, which gmin stepping finds, resistor bodies reach
megavolts. Every deck includes benches/ring4_nodeset.spice, which sets each net
of the bias to its stored tt working point, linear in vdd between the points
at 1.62 V and 1.98 V. ``lewtau netlist nodeset`` writes the file from
designs/bias.toml and the ring and bias netlists, and ``make rebuilt`` builds it
again for comparison.

Without the nodesets the osc deck at fs, -40 C, 1.98 V settled in the
spurious state. VBN was 0.1 uV, VDD took 5.35 mA back, OUT rose once and
never toggled, and the swing reference still read 411.7 mV. With the nodesets
every corner reached its working point. The standby current therefore carries
its sign, and the own rows below hold both standby figures from both sides.

.. list-table:: Own rows
   :header-rows: 1

   * - row
     - figure
     - bounds
     - held at
     - reason
   * - bias_swing
     - osc.swing_mv
     - 320 to 480 mV
     - every corner, -40 and 125 C, 1.62 and 1.98 V
     - 400 mV target +/-20%, about 4.5 sigma of the mismatch spread
   * - standby_current
     - osc.bias_ua
     - 55 to 130 uA
     - as bias_swing
     - the corner spread of the first run (72 to 101 uA) widened by 30% each way
   * - bias_swing_mismatch
     - osc.swing_mv
     - 320 to 480 mV
     - 30 mismatch samples at tt
     - as bias_swing
   * - standby_current_mismatch
     - osc.bias_ua
     - 55 to 130 uA
     - 30 mismatch samples at tt
     - as standby_current

The first operating point of ring4 often does not converge by plain Newton
iteration, even from nodesets at the exact solution of a converged run, so
ngspice needs one of its fallbacks. On the extracted ring4 each fallback
alone left a res_xhigh_po body in the spurious state of the kit's equation
at one corner or two, with the supply taking 0.9 mA to 9 mA back. The body's
resistance in that equation falls with the voltage across it and turns
negative past about 12 V across the 1.16 um load piece, so such a state
solves the equations but is no state of the circuit. The runs below were
made on 2026-12-26 with ``signoff run signoff/ring.toml --only spec``, each
with one way to the operating point for every deck.

.. list-table:: Ways to the operating point on the extracted ring4
   :header-rows: 1

   * - way
     - run (build/signoff/)
     - where it failed
   * - source stepping (gmin stepping off)
     - spec_mim
     - osc at ff and sf, -40 C, 1.62 V, spurious state
   * - gmin stepping, then source stepping
     - spec_mim2
     - every bench at tt, -40 C, 1.62 V, spurious state
   * - transient from zero, 100 ns steps over 10 us
     - spec_mim3
     - tt and ss, -40 C, 1.98 V, stopped on a PNP (timestep too small)
   * - the same with the sources ramped over 2 us
     - spec_mim4
     - tt and ss, -40 C, 1.98 V, spurious state
   * - transient from zero, 10 ns steps over 10 us
     - spec_mim5
     - fs, -40 C, 1.98 V, the bias not settled (VDD - V(VREF) 263 mV) and
       the ring at rest

The benches therefore choose the way in their control blocks. Before each
transient they take the operating point by gmin stepping, check that the
supply draws 20 uA to 130 uA with EN low (73 uA to 102 uA is expected, and
130 uA is the standby row's maximum) and that VDD - V(VREF) lies between
0.3 V and 0.5 V, and, where it does not, take it again by a transient from
zero in 10 ns steps over 10 us and then by source stepping. The draw is
bounded from above because gmin stepping finds spurious states that leave
VREF at its working value: on the ring4 schematic at sf, -40 C, 1.98 V one
drew 3.3 mA, with the load resistor chain of the bias's replica stage at
157 kV, and on the extracted ring4 at tt, -40 C, 1.98 V one drew 160 uA,
with the load pieces of the second stage at +41 V and -36 V, so that the
ring did not start (``.ci/run`` at commit e9c1da0, 2026-12-26). The same
deck with the bound at 130 uA took the transient from zero and gave 84.6 uA
and a start-up of 7.3 ns, and the drift and supply decks of that point gave
their figures (ngspice alone, 2026-12-26). Source stepping comes last because on the
schematic at ss, -40 C, 1.62 V it printed an overflow of the resistor
equation on its way, an ngspice error that voids the run even though the
stepping then completed. The transient's own operating
point then follows the last way set. The decks of every failing point above
gave the working point and the expected figures this way (run by ngspice
alone in /tmp, not committed), and the bounds of the swing and the standby
current still fail a run in which all three ways go wrong. The drift bench's
log then holds an operating point before each transient, so
lewtau.measure.osc accepts repeated analysis temperatures as long as the
temperature changes once, from the run's to 27 C.

With the operating points chosen this way, the whole spec group
(``--out build/signoff/spec_mim6``) failed in one transient only, the supply
bench at ff, -40 C, 1.80 V, which stopped 0.2 ns after the EN edge with a
timestep too small on a body node. The same deck ran through with reltol at
1e-4, about 40% slower, and the [spice] options of signoff/ring.toml set it.

The zero-current state fails the swing's minimum, and the spurious state
fails the standby current's minimum. In the extracted netlist the ring is
flat, so the bias nets become xdut.xb_NET (x1/n becomes x1_n). The nodeset
include names the schematic's hierarchy, and signoff renames its nets for the
extracted ring4 in the same way (``lewtau size mim`` does so for its own
osc run).

4 Results
=========

The figures of every row at every corner, with the run that made them, are
given in *Ring4*, section 5.

5 Planted faults
================

Each fault is a patch in tests/faults that the faults check of signoff applies
to a copy of the project. The entry's build command remakes what the patch
touches in that copy, and the named check is run there. An entry is caught
when an item of that check passes on the clean project and fails on the copy.
*lewtau architecture*, section 4.4, counts a catch only when a bound fails. A row that fails because a
run gave no value (a ring that stops, an operating point that ngspice cannot
find) is a void run, and it catches nothing even where signoff reports the
entry as caught.

The layout and bias entries are listed in the table below.

.. list-table:: Layout and bias faults
   :header-rows: 1
   :widths: 20 26 16 38

   * - entry
     - patch and build
     - must fail
     - result
   * - resistor_half_length_lvs
     - res_high_po piece of each load drawn at 7.69 um instead of 15.38 um
       (lewtau.layout.delay_cell), delay cell GDS remade
     - lvs:delay_cell
     - caught, XRHP and XRHN are L=7.69 in the layout against L=15.38 in
       the schematic
   * - mim_plate_open_lvs
     - metal4 bridge from the top plate of cap_p to the OUTP line left out
       (lewtau.layout.delay_cell), delay cell GDS remade
     - lvs:delay_cell
     - caught, OUTP lacks one cap_mim_m3_1 top plate and the plate is a net
       of its own
   * - pair_poly_spacing
     - gates of the lower pair row extended into the channel to 0.15 um from
       the end caps of the upper row (lewtau.layout.delay_cell), delay cell
       GDS remade
     - drc:delay_cell
     - caught by poly.2 (0.21 um poly spacing), four violations
   * - pnp_ratio_drift
     - one of the eight outer PNP units left on E2 and seven with the
       emitter on VSS, in the bias netlist and the bias layout; bias netlist,
       nodesets and bias GDS remade
     - spec:temperature_drift
     - missed; signoff reports a catch, but 11 of 20 runs give no value and
       the other 9 keep the drift within -6.4% to +6.9%
   * - pnp_ratio_current
     - as pnp_ratio_drift
     - spec:supply_current
     - missed; signoff reports a catch, but 11 of 20 runs give no value and
       the other 9 draw 103 to 180 uA, under 300 uA
   * - pnp_ratio_swing
     - as pnp_ratio_drift
     - spec:bias_swing
     - missed; 15 of the 18 runs that give a value are under 320 mV, but
       two runs give none, so the row is an error and not a failed bound

The three delay cell faults leave the cell buildable in Magic and each is
caught by the item that it names. The half-length resistor and the opened
plate also move the frequency, but their entries against spec:frequency are
not built. ring4 is simulated on the netlist that ``signoff extract`` writes
(*Ring4*, section 5.2), and that command refuses a layout that does not match
its schematic, so a fault build cannot make it.

The PNP entries were run on the ring4 schematic with the patched bias netlist,
before ring4 was laid out. They now stand out of signoff/ring.toml, because
before a spec entry the faults check reruns the whole spec group of a clean
copy one run at a time. On the extracted ring4 that is about 70 minutes,
over CI's 60 (seen on 2026-12-26 with -j 7). The patch and its tests stay, and
the three entries stand on tool rows of signoff/pending. At an area ratio of 1 the PTAT half of the
reference current is gone. In the 14 osc runs at tt, ss, sf and ff that settle
with a positive standby current, the swing reference lies at 188 mV to 288 mV
and the standby current at 39 uA to 66 uA. The other runs that give a value
settle in false states or run at fs. The ring frequency is set by R_L C_N and
moves by -6.4% to +6.9% from its 27 C value wherever the ring runs, and the
supply current falls, so neither required row can fail a bound, as the design
review expected (*Design review findings*, R7).

In 11 of the 20 drift runs, and for the frequency and the current in 11 of the
20 osc runs, the ring does not run (at 125 C everywhere but ff at 1.62 V, and
at fs, -40 C) or ngspice finds no operating point. Those runs give no value, and signoff reports the drift and current entries as
caught for that reason alone. The swing entry fails in signoff because two of
its runs give no value, which makes the row an error. Each of the three PNP
entries stands as a miss in the open-item list.

The figures of this section come from ``signoff run signoff/ring.toml --only
faults --out build/signoff/faults -j 3`` on commit df0409b. The faults check
also runs the whole spec check once on the clean copy. The run took 594 s of
wall time and 934 s of core time (user and system, measured with
/usr/bin/time), and the clean spec check took 459 s of that wall time.

6 Guard-ring rule
=================

Extraction does not see a missing guard ring, so rules/guard_ring.py checks
every protected group of a leaf layout in its GDS with klayout.db. A
protected group is a MOS group that the layout generator draws in a tap ring
of its own: the input pair of the delay cell with its dummies, every MOS row
of the bias, and the pair and every MOS row of the buffer and of its dummy
pair. The rule takes the groups from the leaf's design file through the
generator's own grouping, each group as the names of its device cells, and
finds the group's diffusion in the instances of those cells in the top cell.
A group whose diffusion lies in an n-well is a PMOS group, and a group with
diffusion in and out of a well is undecided and fails.

For each group the rule takes the innermost closed ring, which is the tap
polygon with the smallest hole that holds all of the group's diffusion. The
group passes when that ring meets every check in the table below.

.. list-table:: Checks of the innermost ring
   :header-rows: 1
   :widths: 22 78

   * - check
     - requirement
   * - closed
     - the tap closes round the group, with licon on it and a closed li
       loop over it round the group
   * - alone
     - its hole holds no diffusion of any other cell or of the top cell
   * - near
     - its inner edge lies within 1 um of the bounding box of the group's
       diffusion on each of the four sides
   * - kind
     - p+ tap (psdm, outside any n-well) round an NMOS group, n-tap (nsdm,
       inside an n-well) round a PMOS group
   * - supply
     - reaches the VSS label (NMOS) or the VDD label (PMOS) through licon,
       li and the metal and via layers up to metal5, and not the other
       supply

Wells, diffusion and poly are left out of the connection, so a ring tied to
its supply only through the substrate or a well fails. The cell's outer ring
never stands in for a deleted group ring, because it is not the innermost
ring once the group ring is there, and when it is, it holds the other
devices of the cell. The rule prints one line for each group and exits 1
when a group fails. A missing or unreadable file, a missing diffusion, tap,
licon or li layer, a missing VSS or VDD label, a group cell absent from the
layout and a top cell with no known groups each fail as well.

``make guard`` runs the rule on the four leaf layouts, and ``make check``
runs it after the layouts. On commit e038d66 every group passed, as listed
in the table below with the largest gap of the inner edge.

.. list-table:: Guard rings of the leaves
   :header-rows: 1

   * - leaf
     - groups
     - result
   * - delay_cell
     - delay_cell_pair
     - pass, p+ tap on VSS, 0.705 um
   * - bias
     - bias_m0 to bias_m14 (9 NMOS, 6 PMOS rows)
     - pass, p+ tap on VSS at 0.705 um, n-tap on VDD at 0.750 um
   * - out_buffer
     - pair, tail, mirror, gain, nand_n, nand_p, hold_n
     - pass, p+ tap on VSS at 0.705 um, n-tap on VDD at 0.750 um
   * - out_buffer_dummy
     - pair, tail
     - pass, p+ tap on VSS, 0.705 um

Each largest gap lies below the pair's gate contacts, at the bottom side.
The rule's cases are small layouts that tests/cases/guard_ring_cases.py
draws into the test's own folder, a pair of two 4 um by 1 um diffusions with
a tail cell beside it, and tests/test_guard_ring.py runs the rule on them.
The cases are listed in the table below.

.. list-table:: Cases of the rule
   :header-rows: 1
   :widths: 50 14 36

   * - case
     - result
     - reason given
   * - p+ ring on VSS round an NMOS pair at 0.5 um, n-tap ring on VDD round a
       PMOS pair, p+ ring at exactly 1 um
     - pass
     -
   * - good inner ring inside an n-tap ring on VDD
     - pass
     -
   * - gap of 0.3 um in the ring, alone and inside an outer p+ ring
     - fail
     - no closed ring, the outer ring encloses the tail
   * - pair ring deleted, outer p+ ring on VSS round pair and tail
     - fail
     - encloses the tail
   * - n-tap ring on VDD round an NMOS pair, alone and inside a p+ ring on VSS
     - fail
     - ring is n-tap, reaches no VSS
   * - pair and tail in one ring
     - fail
     - encloses the tail
   * - ring 1.1 um away at the bottom, at the left with 0.3 um at the right,
       and the reverse
     - fail
     - 1.100 um on the side named
   * - gap in the li, no licon, p+ ring tied to VDD, p+ ring left floating,
       p+ ring round a PMOS pair
     - fail
     - the check named
   * - missing file, garbled file, no tap layer, no supply label, unknown
       group cell, malformed group, unknown top cell
     - fail
     - cannot decide, or the input named

The planted fault guard_ring_deleted leaves the pair's ring out of the delay
cell generator and remakes the delay cell GDS. Its entry in
signoff/ring.toml runs the rule on that GDS and must see the outer ring
enclose the tail and the switch. In ``signoff run signoff/ring.toml --only
faults -j 2 --out build/signoff/faults_guard`` on commit 571fb26 the entry
was caught. The rule passed the pair on the clean copy and failed it on the
patched one, where the cell ring also enclosed delay_cell_switch and
delay_cell_tail and lay 23.265 um from the pair on its right side. Every one
of the six fault entries passed, in 75 s of wall time.
