# ==============================================================================
# delay_cell.py    Magic script of the delay cell layout
# ==============================================================================

import argparse
import math
from pathlib import Path

from lewtau import LewtauError, files
from lewtau.layout.magic import (BAR_HALF, CAP_PLATE, CAP_STRIP, CAP_TOP_EDGE, DIFF_END, GATE_CONTACT, M1_H,
                                 M2_V, M2_VIA2, M3_VIA2, PREAMBLE, RES_END, RES_HEAD_IN, RES_WIDTHS, RING_GAP_X,
                                 RING_GAP_Y, STRIP_OFFSET, STRIP_PITCH, TAP_HALF, Script,
                                 gate_pad_width, mos_origin_y, size, write_script)
from lewtau.schematic.delay_cell import context as delay_cell_context

# ------------------------------------------------------------------------------
# Cell frame, um
# ------------------------------------------------------------------------------

# The height and the pin heights are fixed so that stages abut in a folded
# row. The width follows the resistor lengths and the capacitor size.
CELL_HEIGHT   = 16.2
RAIL_WIDTH    = 0.6
RING_INSET    = 0.3
EN_Y          = 1.0
VBN_Y         = 1.5
LINE_WIDTH    = 0.3
SIGNAL_WIDTH  = 0.26
OUTN_Y        = 6.15
OUTP_Y        = 7.95
PIN_LENGTH    = 0.4

# ------------------------------------------------------------------------------
# Placement, um
# ------------------------------------------------------------------------------

INN_HOP_X     = 0.45
INP_X         = 0.95
INN_X         = 1.55
PAIR_X        = 2.2
CHANNEL       = 1.0
TRACK_HALF    = 0.13
OUTN_TRACK    = 0.15
TAIL_TRACK    = 0.27
OUTP_TRACK    = 0.69
GATE_LINE     = 0.42
ROW_PITCH     = OUTP_Y - OUTN_Y
RES_MARGIN    = 1.0
RES_SPACE     = 0.53
RES_GAP       = 1.0
DROP_P        = 0.5
DROP_N        = 1.5
DEVICE_Y      = 2.3
ISLAND        = 0.5
CAP_SHARE     = 2.8
CAP_BOTTOM    = 0.1
CAP_TOP_GAP   = 1.35
CAP_VIA_Y     = 0.35

# Below this length the generator's gate contacts of adjacent fingers collide
MIN_PAIR_L    = 0.26


# ------------------------------------------------------------------------------
# Pair pattern
# ------------------------------------------------------------------------------

def pair_pattern(fingers):
    """Fingers of the lower row in ABBA order. The upper row swaps A and B."""
    return ["ABBA"[k % 4] for k in range(fingers)]


def row_nets(pattern):
    """Strip and gate nets of one row of the pair, dummies included."""
    drain = {"A": "OUTN", "B": "OUTP"}
    gate = {"A": "INP", "B": "INN"}
    fingers = len(pattern)
    strips = [drain[pattern[0]]]
    for index in range(fingers + 1):
        if index % 2:
            strips.append("TAIL")
        else:
            strips.append(drain[pattern[min(index, fingers - 1)]])
    strips.append(drain[pattern[-1]])
    gates = ["VSS"] + [gate[letter] for letter in pattern] + ["VSS"]
    return strips, gates


class DelayCell:
    def __init__(self, design):
        context = delay_cell_context(design)
        pair, tail, switch = context["pair"], context["tail"], context["switch"]
        load, cap = context["load"], context["cap"]

        self.fingers = pair["fingers"]
        self.pair_w = size(pair["finger_w"])
        self.pair_l = size(pair["l"])
        self.tail_w = size(tail["w"])
        self.tail_l = size(tail["l"])
        self.switch_w = size(switch["w"])
        self.switch_l = size(switch["l"])
        self.xhigh_w = size(load["xhigh_w"])
        self.xhigh_l = size(load["xhigh_l"])
        self.high_w = size(load["high_w"])
        self.high_l = size(load["high_l"])
        self.cap_w = size(cap["w"])
        self.cap_l = size(cap["l"])

        if self.pair_l < MIN_PAIR_L:
            raise LewtauError(f"[pair] l below {MIN_PAIR_L} um needs staggered gate contacts, "
                              "which the leaf layout does not draw")
        for name, width in (("xhigh_w", self.xhigh_w), ("high_w", self.high_w)):
            if width not in RES_WIDTHS:
                raise LewtauError(f"[load] {name} must be one of the kit widths "
                                  f"{', '.join(str(w) for w in RES_WIDTHS)} that fit the row pitch, "
                                  f"not {width}")

        self.script = Script()
        self.plan()

    # --------------------------------------------------------------------------
    # Floor plan
    # --------------------------------------------------------------------------

    def plan(self):
        w, l = self.pair_w, self.pair_l
        self.nf = self.fingers + 2
        self.pitch = l + STRIP_PITCH
        self.row_width = (self.nf - 1) * self.pitch + l + 2 * DIFF_END

        # resistor rows under the VDD rail
        res_half = max(self.xhigh_w, self.high_w) / 2
        self.row_p = CELL_HEIGHT - RING_INSET - TAP_HALF - RES_SPACE - res_half
        self.row_n = self.row_p - ROW_PITCH
        ceiling = self.row_n - res_half - RES_SPACE + 1e-6

        # pair rows and channel tracks, the lower OUTN track on the OUTN line
        self.low_top = OUTN_Y + OUTN_TRACK
        self.low_bottom = self.low_top - w
        self.high_bottom = self.low_top + CHANNEL
        self.high_top = self.high_bottom + w
        self.low_pad = self.low_bottom - GATE_CONTACT
        self.high_pad = self.high_top + GATE_CONTACT
        self.track_outn_low = self.low_top - OUTN_TRACK
        self.track_tail = self.low_top + TAIL_TRACK
        self.track_outp = self.low_top + OUTP_TRACK
        self.track_outn_high = self.high_bottom + OUTN_TRACK

        # pair ring centrelines
        self.ring_left = PAIR_X - RING_GAP_X - TAP_HALF
        self.ring_right = PAIR_X + self.row_width + RING_GAP_X + TAP_HALF
        self.ring_bottom = self.low_pad - (RING_GAP_Y + TAP_HALF)
        self.ring_top = self.high_pad + RING_GAP_Y + TAP_HALF

        if self.low_pad - TRACK_HALF < VBN_Y + LINE_WIDTH / 2 + 0.14 or self.ring_top + TAP_HALF > ceiling:
            raise LewtauError(f"[pair] finger_w {w} um does not fit the cell height")
        if DEVICE_Y + max(self.tail_w, self.switch_w) > ceiling:
            raise LewtauError("[tail] or [switch] w does not fit the cell height")
        if self.cap_l + 2 * CAP_PLATE > CELL_HEIGHT - 2 * CAP_BOTTOM:
            raise LewtauError(f"[cap] l {self.cap_l} um does not fit the cell height")

        # output jogs, tail and switch
        self.join_x = self.ring_right + 0.55
        self.jog_x = self.join_x + 0.6
        self.tail_x = self.jog_x + 0.55
        self.tail_width = self.tail_l + 2 * DIFF_END
        self.switch_x = self.tail_x + self.tail_width + 0.3
        self.switch_width = self.switch_l + 2 * DIFF_END
        self.vss_x = self.switch_x + self.switch_width + 0.4

        # width from the resistor rows, the devices and the capacitors
        self.xhigh_length = self.xhigh_l + 2 * RES_END
        self.high_length = self.high_l + 2 * RES_END
        row = self.xhigh_length + RES_GAP + self.high_length
        zone = 2 * (ISLAND + CAP_TOP_GAP) + 2 * self.cap_w + CAP_SHARE
        width = max(row + 2 * RES_MARGIN,
                    self.vss_x + 0.6 + DROP_N + RES_MARGIN,
                    self.jog_x + 0.4 + zone + 0.6)
        self.width = math.ceil(width / 0.05 - 1e-6) * 0.05

        # resistor rows and capacitors, right aligned
        self.res_right = self.width - RES_MARGIN
        self.res_left = self.res_right - row
        self.drop_p = self.res_right - DROP_P
        self.drop_n = self.res_right - DROP_N
        self.island_n = self.width - 0.6 - ISLAND / 2
        self.cap_n = self.island_n - ISLAND / 2 - CAP_TOP_GAP - self.cap_w / 2
        self.cap_p = self.cap_n - self.cap_w - CAP_SHARE
        self.island_p = self.cap_p - self.cap_w / 2 - CAP_TOP_GAP - ISLAND / 2
        self.cap_y = (OUTP_Y + OUTN_Y) / 2

    # --------------------------------------------------------------------------
    # Script
    # --------------------------------------------------------------------------

    def write(self, source, gds):
        s = self.script
        s.add("# " + "=" * 78)
        s.add("# delay_cell.tcl    Magic script of the delay cell layout")
        s.add("# " + "=" * 78)
        s.add(f"# Generated by lewtau.layout.leaf from {source}; do not edit.")
        s.add()
        s.add(PREAMBLE.rstrip())
        self.devices()
        s.section("Top cell")
        s.add("load delay_cell -silent")
        self.frame()
        self.pair()
        self.tail()
        self.loads()
        self.capacitors()
        self.pins()
        s.section("Output")
        s.add(f"gds write [file join [file dirname [file normalize [info script]]] {gds}]")
        s.add("quit -noprompt")
        return s.text()

    def devices(self):
        s = self.script
        s.section("Devices")
        mos = {"nf": 1, "guard": 0, "viasrc": 100, "viadrn": 100, "viagate": 100}
        pair = dict(mos, w=self.pair_w, l=self.pair_l, nf=self.nf)
        s.device("delay_cell_pair_low", "sky130_fd_pr__nfet_01v8", dict(pair, topc=0, botc=1))
        s.device("delay_cell_pair_high", "sky130_fd_pr__nfet_01v8", dict(pair, topc=1, botc=0))
        s.device("delay_cell_tail", "sky130_fd_pr__nfet_01v8",
                 dict(mos, w=self.tail_w, l=self.tail_l, topc=0, botc=1))
        s.device("delay_cell_switch", "sky130_fd_pr__nfet_01v8",
                 dict(mos, w=self.switch_w, l=self.switch_l, topc=0, botc=1))
        res = {"guard": 0}
        s.device("delay_cell_xhigh", f"sky130_fd_pr__res_xhigh_po_{RES_WIDTHS[self.xhigh_w]}",
                 dict(res, w=self.xhigh_w, l=self.xhigh_l))
        s.device("delay_cell_high", f"sky130_fd_pr__res_high_po_{RES_WIDTHS[self.high_w]}",
                 dict(res, w=self.high_w, l=self.high_l))
        s.device("delay_cell_cap", "sky130_fd_pr__cap_mim_m3_1", {"w": self.cap_w, "l": self.cap_l})

    def frame(self):
        s, width = self.script, self.width
        s.section("Rails, cell ring and lines")
        s.rect("m1", 0, 0, width, RAIL_WIDTH)
        s.rect("m1", 0, CELL_HEIGHT - RAIL_WIDTH, width, CELL_HEIGHT)
        s.ring(RING_INSET, RING_INSET, width - RING_INSET, CELL_HEIGHT - RING_INSET)
        s.rect("mcon", 1.0, RING_INSET - TAP_HALF, width - 1.0, RING_INSET + TAP_HALF)
        for y in (EN_Y, VBN_Y):
            s.rect("m2", 0, y - LINE_WIDTH / 2, width, y + LINE_WIDTH / 2)

    # --------------------------------------------------------------------------
    # Input pair
    # --------------------------------------------------------------------------

    def strip_x(self, index):
        return PAIR_X + STRIP_OFFSET + index * self.pitch

    def gate_x(self, index):
        return PAIR_X + DIFF_END + self.pair_l / 2 + index * self.pitch

    def pair(self):
        s, w = self.script, self.pair_w
        low = pair_pattern(self.fingers)
        high = ["B" if letter == "A" else "A" for letter in low]
        low_strips, low_gates = row_nets(low)
        high_strips, high_gates = row_nets(high)

        s.section("Input pair, AB over BA with a dummy at each row end")
        centre_x = PAIR_X + self.row_width / 2
        s.place("delay_cell_pair_low", "pair_low", "0", centre_x,
                mos_origin_y(self.low_bottom + w / 2, top_contact=False))
        s.place("delay_cell_pair_high", "pair_high", "0", centre_x,
                mos_origin_y(self.high_bottom + w / 2, top_contact=True))
        s.ring(self.ring_left, self.ring_bottom, self.ring_right, self.ring_top)

        s.add("# ring tie to VSS")
        tie_x0, tie_x1 = self.ring_right - 0.5, self.ring_right - 0.1
        s.rect("mcon", tie_x0, self.ring_bottom - TAP_HALF, tie_x1, self.ring_bottom + TAP_HALF)
        s.rect("m1", tie_x0 - 0.06, RING_INSET, tie_x1 + 0.06, self.ring_bottom + TAP_HALF + 0.03)

        s.add("# drains and tail in the channel")
        ends = {}
        for index, (net_low, net_high) in enumerate(zip(low_strips, high_strips)):
            x = self.strip_x(index)
            if net_low == "TAIL":
                s.rect("m1", x - BAR_HALF, self.low_top, x + BAR_HALF, self.high_bottom)
                s.via("via1", x, self.track_tail, M1_H)
                ends.setdefault("tail", x)
                continue
            if net_low == "OUTN":
                s.via("via1", x, self.track_outn_low, M1_H)
                ends.setdefault("outn_low", x)
                s.rect("m1", x - BAR_HALF, self.track_outp - TRACK_HALF, x + BAR_HALF, self.high_bottom)
                s.via("via1", x, self.track_outp, M1_H)
                ends.setdefault("outp", x)
            else:
                s.rect("m1", x - BAR_HALF, self.low_top, x + BAR_HALF, self.track_outp + TRACK_HALF)
                s.via("via1", x, self.track_outp, M1_H)
                ends.setdefault("outp", x)
                s.via("via1", x, self.track_outn_high, M1_H)
                ends.setdefault("outn_high", x)
        for key, y, end in (("outn_low", self.track_outn_low, self.join_x),
                            ("outn_high", self.track_outn_high, self.join_x),
                            ("outp", self.track_outp, self.jog_x),
                            ("tail", self.track_tail, self.tail_x + STRIP_OFFSET)):
            s.rect("m2", ends[key] - 0.2, y - TRACK_HALF, end + 0.2, y + TRACK_HALF)

        s.add("# gates, each input on metal2 over one row and on metal1 beyond the other")
        pad = gate_pad_width(self.pair_l)
        rows = ((low_gates, self.low_pad, -1, "INP", "INN"), (high_gates, self.high_pad, 1, "INN", "INP"))
        for nets, pad_y, side, over, beyond in rows:
            over_x = [self.gate_x(k) for k, net in enumerate(nets) if net == over]
            beyond_x = [self.gate_x(k) for k, net in enumerate(nets) if net == beyond]
            dummies = [self.gate_x(k) for k, net in enumerate(nets) if net == "VSS"]
            line_y = pad_y + side * GATE_LINE
            for x in over_x:
                s.via("via1", x, pad_y, ("m1", max(0.16, pad / 2), TRACK_HALF))
            start = INP_X if over == "INP" else INN_X
            s.rect("m2", start - 0.16, pad_y - TRACK_HALF, max(over_x) + 0.2, pad_y + TRACK_HALF)
            for x in beyond_x:
                s.rect("m1", x - BAR_HALF, pad_y, x + BAR_HALF, line_y + side * 0.115)
            start = INP_X if beyond == "INP" else INN_X
            s.rect("m1", start - 0.16, line_y - 0.115, max(beyond_x) + BAR_HALF, line_y + 0.115)
            for x in dummies:
                ring_y = self.ring_top if side > 0 else self.ring_bottom
                s.rect("li", x - TAP_HALF, pad_y, x + TAP_HALF, ring_y)
                s.rect("m1", x - 0.18, pad_y - 0.13, x + 0.18, pad_y + 0.13)

        s.add("# input lines on the left, INN hops under INP on metal1")
        top_line = self.high_pad + GATE_LINE
        s.rect("m2", INP_X - 0.15, self.low_pad - TRACK_HALF, INP_X + 0.15, top_line + 0.16)
        s.via("via1", INP_X, top_line, M1_H)
        s.rect("m1", INN_X - 0.15, self.low_pad - GATE_LINE - 0.115, INN_X + 0.15, self.high_pad + 0.16)
        s.via("via1", INN_X, self.high_pad)
        s.rect("m2", 0, OUTP_Y - SIGNAL_WIDTH / 2, INP_X, OUTP_Y + SIGNAL_WIDTH / 2)
        s.rect("m2", 0, OUTN_Y - SIGNAL_WIDTH / 2, INN_HOP_X + 0.2, OUTN_Y + SIGNAL_WIDTH / 2)
        s.via("via1", INN_HOP_X, OUTN_Y, M1_H)
        s.rect("m1", INN_HOP_X, OUTN_Y - TRACK_HALF, INN_X, OUTN_Y + TRACK_HALF)

        s.add("# outputs to their lines")
        s.rect("m1", self.join_x - 0.15, OUTN_Y - 0.16, self.join_x + 0.15, self.track_outn_high + 0.16)
        for y in (self.track_outn_low, self.track_outn_high):
            s.via("via1", self.join_x, y)
        s.rect("m1", self.jog_x - 0.15, self.track_outp - 0.16, self.jog_x + 0.15, OUTP_Y + 0.16)
        s.via("via1", self.jog_x, self.track_outp)
        s.via("via1", self.jog_x, OUTP_Y)
        s.rect("m2", self.join_x - 0.2, OUTN_Y - SIGNAL_WIDTH / 2, self.width, OUTN_Y + SIGNAL_WIDTH / 2)
        s.rect("m2", self.jog_x - 0.2, OUTP_Y - SIGNAL_WIDTH / 2, self.width, OUTP_Y + SIGNAL_WIDTH / 2)

    # --------------------------------------------------------------------------
    # Tail and enable switch
    # --------------------------------------------------------------------------

    def tail(self):
        s = self.script
        s.section("Tail and enable switch")
        tail_gate = self.tail_x + DIFF_END + self.tail_l / 2
        switch_gate = self.switch_x + DIFF_END + self.switch_l / 2
        s.place("delay_cell_tail", "tail", "0", self.tail_x + self.tail_width / 2,
                mos_origin_y(DEVICE_Y + self.tail_w / 2, top_contact=False))
        s.place("delay_cell_switch", "switch", "0", self.switch_x + self.switch_width / 2,
                mos_origin_y(DEVICE_Y + self.switch_w / 2, top_contact=False))
        pad_y = DEVICE_Y - GATE_CONTACT

        s.add("# gates to VBN and EN")
        for x, y in ((tail_gate, VBN_Y), (switch_gate, EN_Y)):
            s.rect("m1", x - 0.15, y - 0.16, x + 0.15, pad_y)
            s.via("via1", x, y)

        s.add("# tail drain to the pair")
        drain_x = self.tail_x + STRIP_OFFSET
        top = DEVICE_Y + self.tail_w
        if top < self.track_tail + TRACK_HALF:
            s.rect("m1", drain_x - BAR_HALF, top - 0.1, drain_x + BAR_HALF, self.track_tail + TRACK_HALF)
        s.via("via1", drain_x, self.track_tail, M1_H)

        s.add("# SRC between tail and switch, switch source to VSS")
        middle = DEVICE_Y + min(self.tail_w, self.switch_w) / 2
        s.rect("m1", self.tail_x + self.tail_width - STRIP_OFFSET - BAR_HALF, middle - 0.15,
               self.switch_x + STRIP_OFFSET + BAR_HALF, middle + 0.15)
        source_x = self.switch_x + self.switch_width - STRIP_OFFSET
        s.rect("m1", source_x - BAR_HALF, middle - 0.15, self.vss_x + 0.15, middle + 0.15)
        s.rect("m1", self.vss_x - 0.15, RING_INSET, self.vss_x + 0.15, middle + 0.15)

    # --------------------------------------------------------------------------
    # Load resistors
    # --------------------------------------------------------------------------

    def loads(self):
        s = self.script
        s.section("Load resistors, VDD to MID to the output")
        xhigh_centre = self.res_left + self.xhigh_length / 2
        high_centre = self.res_right - self.high_length / 2
        xhigh_end = self.res_left + self.xhigh_length
        high_start = self.res_right - self.high_length
        for side, y in (("p", self.row_p), ("n", self.row_n)):
            s.place("delay_cell_xhigh", f"rx{side}", "90", xhigh_centre, y)
            s.place("delay_cell_high", f"rh{side}", "90", high_centre, y)
            half = min(self.xhigh_w, self.high_w) / 2 - 0.05
            s.rect("m1", xhigh_end - RES_HEAD_IN, y - half, high_start + RES_HEAD_IN, y + half)

        s.add("# VDD ends")
        s.rect("m1", self.res_left + 0.3, self.row_n - 0.12, self.res_left + 1.0, CELL_HEIGHT - 0.3)

        s.add("# output ends, equal drops on both sides")
        s.via("via1", self.drop_p, self.row_p, M1_H, M2_V)
        s.rect("m2", self.drop_p - 0.15, OUTP_Y, self.drop_p + 0.15, self.row_p + 0.16)
        s.rect("m1", self.drop_n - 0.15, OUTN_Y - 0.16, self.drop_n + 0.15, self.row_n)
        s.via("via1", self.drop_n, OUTN_Y)

    # --------------------------------------------------------------------------
    # Node capacitors
    # --------------------------------------------------------------------------

    def capacitors(self):
        s = self.script
        s.section("Node capacitors, mirrored about their shared bottom contact")
        offset = (CAP_STRIP - CAP_PLATE) / 2
        s.place("delay_cell_cap", "cap_p", "0", self.cap_p + offset, self.cap_y)
        s.place("delay_cell_cap", "cap_n", "h", self.cap_n - offset, self.cap_y)

        s.add("# top plates to the output lines")
        half = self.cap_w / 2
        bridges = ((self.island_p, OUTP_Y, -1, self.cap_p - half + CAP_TOP_EDGE + 0.5),
                   (self.island_n, OUTN_Y, 1, self.cap_n + half - CAP_TOP_EDGE - 0.5))
        for island, y, side, plate in bridges:
            s.rect("m4", island + side * ISLAND / 2, y - ISLAND / 2, plate, y + ISLAND / 2)
            s.rect("m3", island - ISLAND / 2, y - ISLAND / 2, island + ISLAND / 2, y + ISLAND / 2)
            s.via("via3", island, y)
            s.via("via2", island, y, M2_VIA2)

        s.add("# bottom plates to VSS")
        strip = self.cap_p + half + CAP_SHARE / 2
        plate_bottom = self.cap_y - self.cap_l / 2 - CAP_PLATE
        s.rect("m3", strip - 1.0, CAP_BOTTOM, strip + 1.0, plate_bottom + 0.1)
        for x in (strip - 0.6, strip + 0.6):
            s.via("via2", x, CAP_VIA_Y, M2_VIA2, M3_VIA2)
            s.via("via1", x, CAP_VIA_Y)

    # --------------------------------------------------------------------------
    # Pins
    # --------------------------------------------------------------------------

    def pins(self):
        s, width = self.script, self.width
        s.section("Pins")
        half = LINE_WIDTH / 2
        signal = SIGNAL_WIDTH / 2
        s.pin("VDD", "metal1", 1, "power", 0, CELL_HEIGHT - RAIL_WIDTH, width, CELL_HEIGHT)
        s.pin("VSS", "metal1", 2, "ground", 0, 0, width, RAIL_WIDTH)
        s.pin("EN", "metal2", 3, "signal", 0, EN_Y - half, width, EN_Y + half)
        s.pin("VBN", "metal2", 4, "signal", 0, VBN_Y - half, width, VBN_Y + half)
        s.pin("INP", "metal2", 5, "signal", 0, OUTP_Y - signal, PIN_LENGTH, OUTP_Y + signal)
        s.pin("INN", "metal2", 6, "signal", 0, OUTN_Y - signal, PIN_LENGTH, OUTN_Y + signal)
        s.pin("OUTP", "metal2", 7, "signal", width - PIN_LENGTH, OUTP_Y - signal, width, OUTP_Y + signal)
        s.pin("OUTN", "metal2", 8, "signal", width - PIN_LENGTH, OUTN_Y - signal, width, OUTN_Y + signal)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def write_delay_cell(design_path, script_path, gds_path):
    cell = DelayCell(files.read_design(design_path))
    write_script(script_path, gds_path, lambda gds: cell.write(Path(design_path).as_posix(), gds))
    return cell


def main(argv):
    parser = argparse.ArgumentParser(prog="lewtau layout delay-cell",
                                     description="Write the Magic script that draws the delay cell and writes "
                                                 "its GDS; run the script with Magic and the kit's magicrc.")
    parser.add_argument("design", help="sized delay cell design file, such as designs/delay_cell.toml")
    parser.add_argument("script", help="Magic Tcl script to write, such as build/mag/delay_cell.tcl")
    parser.add_argument("--gds", required=True, help="GDS file that the script makes Magic write")
    arguments = parser.parse_args(argv)
    write_delay_cell(arguments.design, arguments.script, arguments.gds)
    return 0
