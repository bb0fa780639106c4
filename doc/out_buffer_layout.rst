====================
Output buffer layout
====================

1 Layout
========

lewtau.layout.out_buffer writes a Magic script from the buffer's devices as
the netlister renders them from designs/out_buffer.toml, after checking that
cells/out_buffer.spice holds the same ports and devices. Magic writes
build/gds/out_buffer.gds. Every device is drawn by the kit's generators, and
no size is written into the layout code, so a new sizing needs no edit.

The cell has the delay cell's frame: 16.2 um tall, with the VSS and VDD rails,
the p+ ring 0.3 um in from the edge and the EN and VBN lines at the same
heights. It abuts a row of stages, and its INP and INN pins meet a stage's
OUTP and OUTN when it is placed on the stage's right.

The converter pair sits at a fixed place on the left edge. It is two rows,
A B over B A with the ABBA order repeated for more fingers, and an XMDA or
XMDB dummy at each row end, inside its own p+ ring tied to VSS. The A and B
fingers have one centroid. From a length of 0.26 um each row is one device
with shared diffusion. Below that length the kit's generator would interleave
the gate contacts, so each finger is a device of its own, at the same columns
in both rows. The inputs are wired to the gates as in the delay cell, on
metal2 over one row and on metal1 beyond the other. The source, the B drain
(X) and the A drain (D) leave the pair on routing rows at y 6.6, 7.3 and
8.0 um.

The other devices form the rows of the table below. Each row is one MOS kind
in a tap ring of its own (p+ to VSS for NMOS, an n-well with its n-tap ring
to VDD for PMOS).

.. list-table::
   :header-rows: 1
   :widths: 16 22 62

   * - row
     - devices
     - arrangement
   * - tail
     - XMT, XMS, XMCK, XMHT
     - the unit sinks on VBN share their source strips, with a dummy at each
       end of each shared run, and XMS stands beside XMT
   * - mirror
     - XMPD, XMPO
     - pfet_01v8_lvt, one row in ABBA order about shared VDD strips, a dummy
       at each end shorted on its outer strip, alone in its n-well
   * - gain
     - XMCP, XMCQ
     - pfet_01v8_lvt, one device a segment
   * - nand_n, nand_p
     - XMNN, XMIN, XMCW, XMCN; XMNP, XMIP, XMHP
     - one device a segment
   * - hold_n
     - XMHN, XMH
     - one device a segment

Each row's metal2 tracks reach only its own strips and gates. The rows are
packed between the lines and the VDD rail in whole bands of the 0.7 um
routing grid, every order of the rows is tried, and the narrowest packing
with the shortest signal nets is kept. The wiring between the groups runs on
metal3 and metal4. The rings meet the guard-ring rule (*lewtau architecture*,
section 4.5) by construction only, because the rule itself is not built.

2 Pins
======

The pins are listed below, in um from the cell's lower left corner. W is the
cell's width, which follows the sizing.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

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
   * - INP
     - metal2
     - left edge, x 0 to 0.4, y 7.82 to 8.08 (a stage's OUTP)
   * - INN
     - metal2
     - left edge, x 0 to 0.4, y 6.02 to 6.28 (a stage's OUTN)
   * - BGOOD
     - metal2
     - right edge, x W - 1.75 to W, y 2.25 to 2.55
   * - HOLD
     - metal2
     - right edge, x W - 1.75 to W, y 5.75 to 6.05
   * - OUT
     - metal2
     - right edge, x W - 1.75 to W, y 7.85 to 8.15

3 Dummy pair
============

``lewtau layout out-buffer-dummy`` draws out_buffer_dummy from the same design
and subcircuit file into build/gds/out_buffer_dummy.gds. It has the buffer's
pair block, with the same placements, channel and input wiring, and its
unbiased tail XMT in a row of its own. Its schematic has no XMDA or XMDB, so
each row end holds a dummy of the layout's own whose gate sits on its outer
strip. The frame, the lines and the INP and INN pins are the buffer's, and
only VDD, VSS, INP and INN are labelled. At the present sizes the cell is
11.5 um by 16.2 um (186.3 um2).

4 Results
=========

At the sizes of designs/out_buffer.toml the buffer is 41.65 um by 16.2 um
(674.73 um2). ``signoff run signoff/ring.toml --only drc,lvs,pex --out
build/signoff/layout_mim -j 3`` on 2026-12-26, at the layouts of commit
4da9ed4, passed both cells in drc (the kit's KLayout deck and Magic's full
rules), lvs (44 devices and 9 ports, and 10 devices and 4 ports) and pex with
parasitics "rc", together with the delay cell, the bias and ring4. The
extracted wiring is 114.3 fF in the buffer and 17.25 fF in the dummy pair.

The wiring capacitance of the main nets was read at the buffer's earlier
sizing (a sink on VBN in place of the push-pull gain stage, 527.3 um2), each
net summed over its extracted capacitors. It is given below and has not been
read again at the present sizing.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - net
     - out_buffer (fF)
     - out_buffer_dummy (fF)
   * - INP
     - 2.37
     - 2.46
   * - INN
     - 2.60
     - 2.66
   * - X, Y, Z, D
     - 7.5, 7.5, 6.9, 7.2
     -
   * - OUT
     - 5.0
     -
   * - EN, VBN
     - 14.7, 13.1
     -

At the earlier sizing both cells also passed drc and lvs at sixteen other
sizings of the design file, with sign-off configurations of their own under build/. The sizes
covered are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - entry
     - values
   * - [converter] tail_fingers
     - 1 to 4
   * - [gain] sink_fingers
     - 1 to 6
   * - [hold] tail_fingers
     - 1 to 6
   * - [pair] w, l, fingers
     - 0.42 to 4.12 um, 0.15 to 0.5 um, 2 to 8
   * - [mirror] w, l, fingers
     - 0.42 to 2 um, 0.35 to 1 um, 1 to 3
   * - [unit] w, l
     - 0.42 to 2 um, 0.2 to 2 um
   * - [logic], [driver], [gain] sizes
     - l to 0.5 um, widths to 4 um

The script is refused with a message for a pair wider than 4.12 um, which
would bring its gate line within 0.15 um of the VBN line, for a row taller
than the band between the lines and the VDD rail, for a finger below the
kit's width or length, and for a schematic that differs from the design.
