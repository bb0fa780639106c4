# ==============================================================================
# out_buffer.py    Magic script of the output buffer layout
# ==============================================================================

import argparse
import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from lewtau import LewtauError, files
from lewtau.layout.delay_cell import (CELL_HEIGHT, EN_Y, GATE_LINE, INN_HOP_X, INN_X, INP_X, LINE_WIDTH, OUTN_Y,
                                      OUTP_Y, PAIR_X, PIN_LENGTH, RAIL_WIDTH, RING_INSET, SIGNAL_WIDTH, TRACK_HALF,
                                      VBN_Y)
from lewtau.layout.groups import (MIN_FINGER_W, MIN_SHARED_L, MOS_KINDS, NWELL_GROW, SEGMENT_GAP, Finger, Group, MosRow,
                                  Segment, arrange_shared, fingers_of, skyline)
from lewtau.layout.magic import (BAR_HALF, M1_H, PREAMBLE, RING_GAP_X, RING_GAP_Y, TAP_HALF, Script,
                                 gate_pad_width, mos_origin_y, size, write_script)
from lewtau.layout.router import (GRID_X, GRID_Y, M1_STRIP, PITCH, SUPPLIES, TRACK, VSS_ROW, WIRE, Candidate, Router,
                                  Terminal, grid_up, row_terminal)
from lewtau.layout.subckt import check_schematic, number, parse_subckt
from lewtau.schematic import out_buffer as schematic

# ------------------------------------------------------------------------------
# Cell frame, um
# ------------------------------------------------------------------------------

# The height, rails, ring inset and the EN and VBN lines are the delay
# cell's, so that the buffer abuts a row of stages. INP and INN sit on the
# left edge at the heights of a stage's OUTP and OUTN, and the other signal
# pins on the right edge at fixed routing rows.
LINES         = {"EN": EN_Y, "VBN": VBN_Y}
LEFT_PINS     = {"INP": OUTP_Y, "INN": OUTN_Y}
RIGHT_ROWS    = {"BGOOD": 3, "HOLD": 8, "OUT": 11}
RIGHT_PIN     = 1.75
EDGE          = 1.2
GROUP_GAP     = 0.3
WELL_KEEP     = 0.5
BAND_ROW      = 3
TOP_ROW       = 21
VDD_RAIL_Y    = CELL_HEIGHT - RAIL_WIDTH / 2

# ------------------------------------------------------------------------------
# Input pair, um
# ------------------------------------------------------------------------------

# The source track and the shared drain track of the channel lie on routing
# rows, and the drain of the outer track pair comes out on the row above.
# Its joints keep clear of the end of the upper outer track, which lies
# 0.24 um below that row.
SOURCE_ROW    = 9
SHARED_ROW    = 10
OUTER_ROW     = 11
SOURCE_GAP    = 0.27
SHARED_GAP    = 0.31
OUTER_TRACK   = 0.15
JOIN_GAP      = 0.55
PORT_LENGTH   = 2 * PITCH
PORT_CLEAR    = 0.33
TIE_WIDTH     = 0.4
LINE_CLEAR    = 0.15

PAIR_ROLES    = {"A": r"MA\d+", "B": r"MB\d+", "DA": r"MDA\d+", "DB": r"MDB\d+"}

# Ports and title of each cell that the layout draws
CELLS = {
    "out_buffer":       (schematic.PORTS, "output buffer"),
    "out_buffer_dummy": (schematic.DUMMY_PORTS, "dummy pair"),
}

# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------

# Each row is one MOS kind in a tap ring of its own. The unit fingers of the
# tail row share their source strips, and every other device stands alone.
# A row whose patterns match no device is left out, and every device must
# match one pattern.
ROWS = (
    ("tail",   [r"MT\d+", r"MS", r"MCK", r"MHT\d+"]),
    ("mirror", [r"MPD\d+", r"MPO\d+"]),
    ("gain",   [r"MCP", r"MCQ"]),
    ("nand_n", [r"MNN\d+", r"MIN", r"MCW\d+", r"MCN\d+"]),
    ("nand_p", [r"MNP\d+", r"MIP", r"MHP\d+"]),
    ("hold_n", [r"MHN\d+", r"MH"]),
)
SHARED_ROWS   = {"tail"}

# A track ends this far past its last via, and holds two routing columns
TRACK_REACH   = 0.4
MIN_TRACK     = 2 * PITCH + 0.45

# n-well with its n-tap ring, drawn as in the bias cell
PROCS = """
proc nring {x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    sky130::nwell_draw
}
"""


class Row(MosRow):
    """A MOS row whose tracks reach only their own strips and gates, which keeps the signal nets light."""

    def spans(self):
        reach = {("strip", self.ring_net): [self.x]}
        for segment in self.segments:
            for x, net in segment.strips():
                reach.setdefault(("strip", net), []).append(self.x + x)
            for x, finger in segment.gates():
                if finger.device:
                    reach.setdefault(("gate", finger.gate), []).append(self.x + x)
        low, high = self.track_x
        result = []
        for kind, rows in (("strip", self.strip_rows), ("gate", self.gate_rows)):
            for net, row in rows.items():
                xs = reach[(kind, net)]
                x0, x1 = min(xs) - TRACK_REACH, max(xs) + TRACK_REACH
                grow = max(0.0, MIN_TRACK - (x1 - x0)) / 2
                x0, x1 = max(low, x0 - grow), min(high, x1 + grow)
                result.append((net, row, x0, max(x1, min(high, x0 + MIN_TRACK))))
        return result


def design_devices(design, name="out_buffer"):
    """The buffer subcircuit as the netlister writes it from the design, so with the design's sizes."""
    return parse_subckt(schematic.text(design), "the out_buffer design", name)


def matches(pattern, device):
    return re.fullmatch(pattern, device.name) is not None


def pair_pattern(fingers):
    """Letters of the lower row, ABBA repeated. The upper row swaps A and B."""
    return ["ABBA"[k % 4] for k in range(fingers)]


def matched_fingers(first, second, source):
    """Fingers of two device sets in ABBA order about shared source strips, with a dummy at each end.

    A dummy's gate joins its outer strip, so that it is shorted on every
    terminal and drops out of LVS.
    """
    devices = {"A": list(first), "B": list(second)}
    fingers = []
    for index, letter in enumerate(pair_pattern(len(first) + len(second))):
        device = devices[letter].pop(0)
        drain, gate = device.nets[0], device.nets[1]
        if index % 2:
            fingers.append(Finger(device.name, gate, source, drain))
        else:
            fingers.append(Finger(device.name, gate, drain, source))
    outer_left, outer_right = fingers[0].left, fingers[-1].right
    return ([Finger("", outer_left, outer_left, outer_left)] + fingers
            + [Finger("", outer_right, outer_right, outer_right)])


# ------------------------------------------------------------------------------
# Input pair block
# ------------------------------------------------------------------------------

@dataclass
class PairNets:
    drain_a: str
    drain_b: str
    source: str
    gate_a: str
    gate_b: str
    dummy_gate: str


class PairBlock(Group):
    """The converter pair, AB over BA with a dummy at each row end, in a p+ ring of its own tied to VSS.

    The block has a fixed place on the left edge. Its inputs are wired to
    the INP and INN pins on metal1 and metal2 as in the delay cell, its
    source, shared drain and outer drain come out on routing rows on its
    right. Below the kit's shortest length for shared gate contacts each
    finger is a device of its own, at the same columns in both rows.
    """

    def __init__(self, name, model, w, l, rows, nets):
        self.name = name
        self.model = model
        self.w, self.l = w, l
        self.rows = rows
        self.nets = nets
        self.shared = l >= MIN_SHARED_L
        self.place(0.0, 0.0)

    @property
    def gate_contact(self):
        return MOS_KINDS[self.model][2]

    def segments(self, fingers):
        if self.shared:
            return [Segment(self.w, self.l, fingers, x=PAIR_X)]
        segments, x = [], PAIR_X
        for finger in fingers:
            segments.append(Segment(self.w, self.l, [finger], x=x))
            x += segments[-1].width + SEGMENT_GAP
        return segments

    def place(self, x, y):
        # The pins fix the place of the block, whatever the anchor.
        self.x, self.y = 0.0, 0.0
        self.low = self.segments(self.rows[0])
        self.high = self.segments(self.rows[1])
        self.row_right = self.low[-1].x + self.low[-1].width

        self.source_y = Router.y(SOURCE_ROW)
        self.shared_y = Router.y(SHARED_ROW)
        self.outer_y = Router.y(OUTER_ROW)
        self.low_top = self.source_y - SOURCE_GAP
        self.low_bottom = self.low_top - self.w
        self.high_bottom = self.shared_y + SHARED_GAP
        self.high_top = self.high_bottom + self.w
        self.track_low = self.low_top - OUTER_TRACK
        self.track_high = self.high_bottom + OUTER_TRACK
        self.low_pad = self.low_bottom - self.gate_contact
        self.high_pad = self.high_top + self.gate_contact

        self.ring_left = PAIR_X - RING_GAP_X - TAP_HALF
        self.ring_right = self.row_right + RING_GAP_X + TAP_HALF
        self.ring_bottom = self.low_pad - (RING_GAP_Y + TAP_HALF)
        self.ring_top = self.high_pad + RING_GAP_Y + TAP_HALF
        self.join_x = self.ring_right + JOIN_GAP
        self.port_x1 = grid_up(self.join_x, GRID_X) + PORT_LENGTH + 0.2

        self.left = 0.0
        self.right = self.port_x1
        self.bottom = min(self.ring_bottom - TAP_HALF, self.low_pad - GATE_LINE - 0.115)
        self.top = max(self.ring_top + TAP_HALF, self.high_pad + GATE_LINE + 0.115)

    def check(self):
        floor = VBN_Y + LINE_WIDTH / 2 + LINE_CLEAR
        if self.low_pad - TRACK_HALF < floor:
            raise LewtauError(f"the pair width {self.w} um does not fit between the VBN line and the channel")
        if self.top > Router.y(TOP_ROW) + (PITCH - GROUP_GAP) / 2:
            raise LewtauError(f"the pair width {self.w} um does not fit the cell height")

    def title(self):
        devices = sorted(finger.device for row in self.rows for finger in row)
        return f"Input pair, AB over BA with a dummy at each row end: {' '.join(devices)}"

    def cells(self):
        mos = {"w": size(self.w), "l": size(self.l), "guard": 0, "viasrc": 100, "viadrn": 100, "viagate": 100}
        nf = len(self.rows[0]) if self.shared else 1
        return [(f"{self.name}_low", self.model, dict(mos, nf=nf, topc=0, botc=1)),
                (f"{self.name}_high", self.model, dict(mos, nf=nf, topc=1, botc=0))]

    def columns(self):
        """(x, lower role, upper role) of every strip column, a role being A, B or S."""
        low = [(x, net) for segment in self.low for x, net in segment.strips()]
        high = [net for segment in self.high for _, net in segment.strips()]
        return [(x, net_low, net_high) for (x, net_low), net_high in zip(low, high)]

    def gates(self, segments):
        return [(x, finger) for segment in segments for x, finger in segment.gates()]

    def draw(self, s):
        nets, w = self.nets, self.w
        for cell, segments, bottom, top_contact in ((f"{self.name}_low", self.low, self.low_bottom, False),
                                                    (f"{self.name}_high", self.high, self.high_bottom, True)):
            for index, segment in enumerate(segments):
                instance = f"{cell}_{index}" if len(segments) > 1 else cell
                s.place(cell, instance, "0", segment.x + segment.width / 2,
                        mos_origin_y(bottom + w / 2, top_contact))
        s.ring(self.ring_left, self.ring_bottom, self.ring_right, self.ring_top)

        s.add("# ring tie to the VSS rail")
        tie_x1 = self.ring_right - 0.1
        s.rect("mcon", tie_x1 - TIE_WIDTH, self.ring_bottom - TAP_HALF, tie_x1, self.ring_bottom + TAP_HALF)
        s.rect("m1", tie_x1 - TIE_WIDTH - 0.06, RING_INSET, tie_x1 + 0.06, self.ring_bottom + TAP_HALF + 0.03)

        s.add("# drains and source in the channel")
        first = {}
        for x, role, _ in self.columns():
            if role == "S":
                s.rect("m1", x - BAR_HALF, self.low_top, x + BAR_HALF, self.high_bottom)
                s.via("via1", x, self.source_y, M1_STRIP)
                first.setdefault("source", x)
                continue
            if role == "A":
                s.via("via1", x, self.track_low, M1_STRIP)
                first.setdefault("low", x)
                s.rect("m1", x - BAR_HALF, self.shared_y - TRACK_HALF, x + BAR_HALF, self.high_bottom)
                s.via("via1", x, self.shared_y, M1_STRIP)
                first.setdefault("shared", x)
            else:
                s.rect("m1", x - BAR_HALF, self.low_top, x + BAR_HALF, self.shared_y + TRACK_HALF)
                s.via("via1", x, self.shared_y, M1_STRIP)
                first.setdefault("shared", x)
                s.via("via1", x, self.track_high, M1_STRIP)
                first.setdefault("high", x)
        for key, y, end in (("low", self.track_low, self.join_x + 0.2),
                            ("high", self.track_high, self.join_x + 0.2),
                            ("source", self.source_y, self.port_x1),
                            ("shared", self.shared_y, self.port_x1)):
            s.rect("m2", first[key] - 0.2, y - TRACK_HALF, end, y + TRACK_HALF)

        s.add("# outer drain tracks joined and out on their row")
        s.rect("m1", self.join_x - 0.15, self.track_low - 0.16, self.join_x + 0.15, self.outer_y + 0.16)
        for y in (self.track_low, self.track_high, self.outer_y):
            s.via("via1", self.join_x, y)
        s.rect("m2", self.join_x - 0.2, self.outer_y - TRACK_HALF, self.port_x1, self.outer_y + TRACK_HALF)

        s.add("# gates, each input on metal2 over one row and on metal1 beyond the other")
        pad = gate_pad_width(self.l)
        rows = ((self.low, self.low_pad, -1, nets.gate_a, nets.gate_b),
                (self.high, self.high_pad, 1, nets.gate_b, nets.gate_a))
        for segments, pad_y, side, over, beyond in rows:
            gates = self.gates(segments)
            over_x = [x for x, finger in gates if finger.gate == over]
            beyond_x = [x for x, finger in gates if finger.gate == beyond]
            dummies = [x for x, finger in gates if finger.device and finger.gate == nets.dummy_gate]
            line_y = pad_y + side * GATE_LINE
            for x in over_x:
                s.via("via1", x, pad_y, ("m1", max(0.16, pad / 2), TRACK_HALF))
            start = INP_X if over == nets.gate_a else INN_X
            s.rect("m2", start - 0.16, pad_y - TRACK_HALF, max(over_x) + 0.2, pad_y + TRACK_HALF)
            for x in beyond_x:
                s.rect("m1", x - BAR_HALF, pad_y, x + BAR_HALF, line_y + side * 0.115)
            start = INP_X if beyond == nets.gate_a else INN_X
            s.rect("m1", start - 0.16, line_y - 0.115, max(beyond_x) + BAR_HALF, line_y + 0.115)
            ring_y = self.ring_top if side > 0 else self.ring_bottom
            for x in dummies:
                s.rect("li", x - TAP_HALF, min(pad_y, ring_y), x + TAP_HALF, max(pad_y, ring_y))
                s.rect("m1", x - 0.18, pad_y - 0.13, x + 0.18, pad_y + 0.13)

            # a dummy of the layout's own has its gate on its outer strip, so
            # that it is shorted on every terminal and drops out of LVS
            strips = [x for segment in segments for x, _ in segment.strips()]
            edge = self.low_bottom + 0.1 if side < 0 else self.high_top - 0.1
            for index in (0, len(gates) - 1):
                x, finger = gates[index]
                if finger.device:
                    continue
                outer = strips[0] if index == 0 else strips[-1]
                s.rect("m1", outer - BAR_HALF, pad_y - side * 0.115, outer + BAR_HALF, edge)
                s.rect("m1", min(outer, x) - BAR_HALF, pad_y - 0.115, max(outer, x) + BAR_HALF, pad_y + 0.115)

        s.add("# inputs from the left edge, INN hops under INP on metal1")
        top_line = self.high_pad + GATE_LINE
        s.rect("m2", INP_X - 0.15, self.low_pad - TRACK_HALF, INP_X + 0.15, top_line + 0.16)
        s.via("via1", INP_X, top_line, M1_H)
        s.rect("m1", INN_X - 0.15, self.low_pad - GATE_LINE - 0.115, INN_X + 0.15, self.high_pad + 0.16)
        s.via("via1", INN_X, self.high_pad)
        s.rect("m2", 0, OUTP_Y - SIGNAL_WIDTH / 2, INP_X, OUTP_Y + SIGNAL_WIDTH / 2)
        s.rect("m2", 0, OUTN_Y - SIGNAL_WIDTH / 2, INN_HOP_X + 0.2, OUTN_Y + SIGNAL_WIDTH / 2)
        s.via("via1", INN_HOP_X, OUTN_Y, M1_H)
        s.rect("m1", INN_HOP_X, OUTN_Y - TRACK_HALF, INN_X, OUTN_Y + TRACK_HALF)

    def terminals(self):
        nets = self.nets
        first = {}
        for x, role_low, role_high in self.columns():
            for role in (role_low, role_high):
                first.setdefault(role, x)
        return [row_terminal(nets.source, self.source_y, first["S"] - 0.2, self.port_x1),
                row_terminal(nets.drain_b, self.shared_y, first["B"] - 0.2, self.port_x1),
                row_terminal(nets.drain_a, self.outer_y, self.join_x + PORT_CLEAR, self.port_x1)]


# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------

def natural(device):
    """Instance order with the finger index taken as a number, so that XMT10 follows XMT9."""
    match = re.fullmatch(r"(\D*)(\d*)", device.name)
    return (match.group(1), int(match.group(2) or -1), device.name)


def sizes_of(device):
    nf = int(number(device, "nf", 1))
    if nf != 1 or int(number(device, "m", 1)) != 1:
        raise LewtauError(f"{device.name} must be drawn as repeated one-finger instances, not nf or m")
    w, l = size(number(device, "w")), size(number(device, "l"))
    if device.model not in MOS_KINDS:
        raise LewtauError(f"the out_buffer layout draws no {device.model} ({device.name})")
    if w < MIN_FINGER_W:
        raise LewtauError(f"{device.name} finger width {w} um is below the kit's {MIN_FINGER_W} um")
    if l < MOS_KINDS[device.model][3]:
        raise LewtauError(f"{device.name} length {l} um is below the kit's {MOS_KINDS[device.model][3]} um")
    return w, l


def build_pair(devices, prefix):
    """The pair block; without XMDA and XMDB dummies in the schematic, the row ends get dummies of the layout's own."""
    roles = {role: sorted((d for d in devices if matches(pattern, d)), key=natural)
             for role, pattern in PAIR_ROLES.items()}
    first, second, dummies_a, dummies_b = roles["A"], roles["B"], roles["DA"], roles["DB"]
    members = first + second + dummies_a + dummies_b
    if not first or len(first) != len(second) or len(first) % 2:
        raise LewtauError("the pair needs an even number of XMA fingers and as many XMB fingers, "
                          f"not {len(first)} and {len(second)}")
    if (len(dummies_a), len(dummies_b)) not in ((2, 2), (0, 0)):
        raise LewtauError("the pair needs two XMDA and two XMDB dummies, one at each row end, or none")
    kinds = {(device.model,) + sizes_of(device) for device in members}
    if len(kinds) != 1:
        raise LewtauError("every finger and dummy of the pair must have one model, width and length")
    model, w, l = kinds.pop()
    if MOS_KINDS[model][0] != "n":
        raise LewtauError(f"the pair is drawn in a p+ ring, so its {model} must be an NMOS")

    def single(group, index, what):
        values = {device.nets[index] for device in group}
        if len(values) != 1:
            raise LewtauError(f"the pair's {what} differ across {' '.join(d.name for d in group)}")
        return values.pop()

    dummy_gate = single(dummies_a + dummies_b, 1, "dummy gates") if dummies_a else "VSS"
    nets = PairNets(drain_a=single(first, 0, "drains"), drain_b=single(second, 0, "drains"),
                    source=single(first + second, 2, "sources"), gate_a=single(first, 1, "gates"),
                    gate_b=single(second, 1, "gates"), dummy_gate=dummy_gate)
    if single(members, 3, "bulks") != "VSS":
        raise LewtauError("the pair's bulk must be VSS, the net of its ring")
    if len({nets.gate_a, nets.gate_b, nets.dummy_gate}) != 3:
        raise LewtauError("the pair's two inputs and its dummy gates must be three nets")
    for group, drain in ((dummies_a, nets.drain_a), (dummies_b, nets.drain_b)):
        for device in group:
            if device.nets[0] != drain or device.nets[2] != drain:
                raise LewtauError(f"dummy {device.name} must have drain and source on {drain}")

    queues = {"A": list(first), "B": list(second), "DA": list(dummies_a), "DB": list(dummies_b)}
    rows = []
    for swap in (False, True):
        letters = pair_pattern(len(first))
        if swap:
            letters = ["B" if letter == "A" else "A" for letter in letters]
        fingers = []
        for index, letter in enumerate(letters):
            device = queues[letter].pop(0)
            if index % 2:
                fingers.append(Finger(device.name, device.nets[1], "S", letter))
            else:
                fingers.append(Finger(device.name, device.nets[1], letter, "S"))
        ends = []
        for letter in (letters[0], letters[-1]):
            if dummies_a:
                ends.append(Finger(queues["D" + letter].pop(0).name, nets.dummy_gate, letter, letter))
            else:
                ends.append(Finger("", "", letter, letter))
        rows.append([ends[0]] + fingers + [ends[1]])
    return PairBlock(f"{prefix}_pair", model, w, l, rows, nets)


def build_row(name, devices, prefix):
    models = {device.model for device in devices}
    if len(models) != 1:
        raise LewtauError(f"the {name} row mixes {', '.join(sorted(models))}")
    model = models.pop()
    polarity = MOS_KINDS[model][0]
    ring = "VSS" if polarity == "n" else "VDD"
    for device in devices:
        sizes_of(device)
        if device.nets[3] != ring:
            raise LewtauError(f"{device.name} bulk {device.nets[3]} is not the {ring} of its tap ring")

    if name == "mirror":
        diodes = [device for device in devices if device.nets[0] == device.nets[1]]
        outputs = [device for device in devices if device.nets[0] != device.nets[1]]
        sources = {device.nets[2] for device in devices}
        kinds = {sizes_of(device) for device in devices}
        if len(diodes) != len(outputs) or len(sources) != 1 or len(kinds) != 1:
            raise LewtauError("the mirror needs as many diode as output fingers, on one source, width and length")
        w, l = kinds.pop()
        fingers = matched_fingers(diodes, outputs, sources.pop())
        if l >= MIN_SHARED_L:
            return Row(f"{prefix}_{name}", model, [Segment(w, l, fingers)])
        return Row(f"{prefix}_{name}", model, [Segment(w, l, [finger]) for finger in fingers])

    keyed = {}
    for device in devices:
        keyed.setdefault(sizes_of(device) + (device.nets[2],), []).append(device)
    segments = []
    for (w, l, source), members in keyed.items():
        if name in SHARED_ROWS and l >= MIN_SHARED_L and sum(fingers_of(d) for d in members) > 1:
            segments += [Segment(w, l, fingers) for fingers in arrange_shared(members, source)]
        else:
            segments += [Segment(w, l, [Finger(device.name, device.nets[1], device.nets[0], source)])
                         for device in members]
    return Row(f"{prefix}_{name}", model, segments)


def bands(low, high):
    """First and last band of the grid that an extent about a grid node reaches, with half the gap added."""
    first = math.floor((low - GROUP_GAP / 2 + PITCH / 2) / PITCH - 1e-6)
    last = math.floor((high + GROUP_GAP / 2 + PITCH / 2) / PITCH + 1e-6)
    return first, last


def footprint(group):
    """Extent of a group about its anchor, with room round an n-well for the well spacing to another."""
    left, bottom, right, top = group.bounds()
    if isinstance(group, MosRow) and group.polarity == "p":
        reach = TAP_HALF + NWELL_GROW + WELL_KEEP
        left = min(left, -reach)
        right = max(right, group.ring_x1 + reach)
        bottom = min(bottom, group.ring_y0 - reach)
        top = max(top, group.ring_y1 + reach)
    return left, bottom, right, top


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

class OutBuffer:
    """The buffer, or its dummy pair, which has the same pair block, frame and left pins."""

    def __init__(self, name, ports, devices):
        self.name = name
        self.ports = list(ports)
        self.devices = devices
        if name not in CELLS:
            raise LewtauError(f"the out_buffer layout draws no cell {name}")
        if self.ports != list(CELLS[name][0]):
            raise LewtauError(f"the {name} subcircuit has the ports {' '.join(ports)}, "
                              f"the layout draws {' '.join(CELLS[name][0])}")
        self.right_rows = {port: row for port, row in RIGHT_ROWS.items() if port in self.ports}

        self.pair = build_pair(devices, name)
        claimed = {finger.device for row in self.pair.rows for finger in row}
        self.groups = []
        for row, patterns in ROWS:
            members = sorted((d for d in devices if d.name not in claimed
                              and any(matches(pattern, d) for pattern in patterns)),
                             key=lambda d: (next(k for k, p in enumerate(patterns) if matches(p, d)), natural(d)))
            if members:
                self.groups.append(build_row(row, members, name))
                claimed.update(device.name for device in members)
        left = sorted(device.name for device in devices if device.name not in claimed)
        if left:
            raise LewtauError(f"the {name} layout has no row for {' '.join(left)}")
        self.pair.check()

    def layout(self):
        self.floorplan()
        self.route()

    # --------------------------------------------------------------------------
    # Floor plan
    # --------------------------------------------------------------------------

    def floorplan(self):
        # Every group takes whole bands of the routing grid, a band being a
        # row or column with half a pitch on either side, and no two groups
        # share a band, so that any two keep GROUP_GAP apart. The rows are
        # packed between the lines and the VDD rail, column by column from
        # the left edge, where the pair is in place.
        origin_x = grid_up(EDGE + (PITCH - GROUP_GAP) / 2, GRID_X)
        origin_y = Router.y(BAND_ROW)
        band = TOP_ROW - BAND_ROW + 1
        pair = self.pair
        low, high = bands(pair.bottom - origin_y, pair.top - origin_y)
        start, end = max(0, low), min(band, high + 1)
        level = bands(0, pair.right - origin_x)[1] + 1
        floor = [(0, start, 0), (start, end - start, level), (end, band - end, 0)]
        floor = [segment for segment in floor if segment[1] > 0]

        slots = []
        for group in self.groups:
            left, bottom, right, top = footprint(group)
            column_low, column_high = bands(left, right)
            row_low, row_high = bands(bottom, top)
            if row_high - row_low + 1 > band:
                raise LewtauError(f"{group.title()} is {top - bottom:.2f} um tall and does not fit the cell height")
            slots.append((group, row_high - row_low + 1, column_high - column_low + 1, row_low, column_low))

        def place(slots, places):
            for (group, _, _, row_low, column_low), (row, column) in zip(slots, places):
                group.place(round(origin_x + (column - column_low) * PITCH, 3),
                            round(origin_y + (row - row_low) * PITCH, 3))

        # The packing is greedy, so every order of the few rows is tried. The
        # narrowest is kept, and of those the one with the shortest signal
        # nets, because the converter and gain nodes are slowed by every fF.
        best = None
        for order in itertools.permutations(range(len(slots))):
            ordered = [slots[k] for k in order]
            places, used = skyline(ordered, band, floor)
            if best is not None and used > best[0]:
                continue
            place(ordered, places)
            score = (used, self.wire_length(origin_x + used * PITCH))
            if best is None or score < best[:2]:
                best = score + (ordered, places)
        _, _, slots, places = best
        place(slots, places)
        right = max([pair.right] + [group.right for group in self.groups])
        self.width = math.ceil((right + 0.6 + RIGHT_PIN) / 0.05 - 1e-6) * 0.05
        self.height = CELL_HEIGHT
        self.vdd_row = Router.row_of(VDD_RAIL_Y)

    def wire_length(self, right):
        """Half-perimeter length of every signal net over the terminal centres, um."""
        points = {}
        for group in [self.pair] + self.groups:
            for terminal in group.terminals():
                xs = [Router.x(c.column) for c in terminal.candidates]
                ys = [Router.y(c.row) for c in terminal.candidates]
                points.setdefault(terminal.net, []).append((sum(xs) / len(xs), sum(ys) / len(ys)))
        for port, row in self.right_rows.items():
            points.setdefault(port, []).append((right, Router.y(row)))
        total = 0.0
        for net, centres in points.items():
            if net in SUPPLIES or net in LINES:
                continue
            xs, ys = [x for x, _ in centres], [y for _, y in centres]
            total += max(xs) - min(xs) + max(ys) - min(ys)
        return round(total, 3)

    # --------------------------------------------------------------------------
    # Routing
    # --------------------------------------------------------------------------

    def columns(self):
        return int((self.width - WIRE / 2 - 0.15 - GRID_X) / PITCH) + 1

    def frame_terminals(self):
        """Terminals of the groups, the rails, the lines and the pins on the right edge."""
        terminals = []
        for group in [self.pair] + self.groups:
            terminals += group.terminals()
        every = range(self.columns())
        terminals.append(Terminal("VSS", [Candidate(c, VSS_ROW, joint="rail") for c in every]))
        terminals.append(Terminal("VDD", [Candidate(c, self.vdd_row, joint="rail", y=VDD_RAIL_Y) for c in every]))
        for port, y in LINES.items():
            if port not in self.ports:
                continue
            # a line off the grid is reached by a metal3 stub from the row above,
            # which keeps the node below it for the same net
            row = Router.row_of(grid_up(y, GRID_Y))
            off_grid = abs(Router.y(row) - y) > 1e-6
            terminals.append(Terminal(port, [Candidate(c, row, y=y if off_grid else None,
                                                       reserve=((c, row - 1),) if off_grid else ())
                                             for c in every]))
        for port, row in self.right_rows.items():
            terminals.append(row_terminal(port, Router.y(row), self.width - RIGHT_PIN, self.width))
        return terminals

    def route(self):
        self.router = Router(self.columns(), self.vdd_row + 1)
        terminals = self.frame_terminals()
        nets = {}
        for terminal in terminals:
            nets.setdefault(terminal.net, []).append(terminal)
        for port in self.ports:
            if port in LEFT_PINS:
                continue
            if len(nets.get(port, [])) < 2:
                raise LewtauError(f"port {port} reaches no device")
        self.terminals = terminals
        self.router.route(terminals)

    # --------------------------------------------------------------------------
    # Script
    # --------------------------------------------------------------------------

    def write(self, sources, gds):
        s = Script()
        s.add("# " + "=" * 78)
        s.add(f"# {self.name}.tcl    Magic script of the {CELLS[self.name][1]} layout")
        s.add("# " + "=" * 78)
        s.add(f"# Generated by lewtau.layout.out_buffer from {sources}; do not edit.")
        s.add()
        s.add(PREAMBLE.rstrip())
        s.add(PROCS.rstrip())

        s.section("Devices")
        for group in [self.pair] + self.groups:
            for cell, kind, parameters in group.cells():
                s.device(cell, kind, parameters)

        s.section("Top cell")
        s.add(f"load {self.name} -silent")
        self.frame(s)
        for group in [self.pair] + self.groups:
            s.section(group.title())
            group.draw(s)
        s.section("Routing on metal3 and metal4")
        self.router.draw(s, self.terminals)
        self.pins(s)
        s.section("Output")
        s.add(f"gds write [file join [file dirname [file normalize [info script]]] {gds}]")
        s.add("quit -noprompt")
        return s.text()

    def frame(self, s):
        width, height = self.width, self.height
        s.section("Rails, cell ring, lines and right pins")
        s.rect("m1", 0, 0, width, RAIL_WIDTH)
        s.rect("m1", 0, height - RAIL_WIDTH, width, height)
        s.ring(RING_INSET, RING_INSET, width - RING_INSET, height - RING_INSET)
        s.rect("mcon", 1.0, RING_INSET - TAP_HALF, width - 1.0, RING_INSET + TAP_HALF)
        for y in LINES.values():
            s.rect("m2", 0, y - LINE_WIDTH / 2, width, y + LINE_WIDTH / 2)
        for row in self.right_rows.values():
            y = Router.y(row)
            s.rect("m2", width - RIGHT_PIN, y - TRACK / 2, width, y + TRACK / 2)

    def pins(self, s):
        s.section("Pins")
        width, height = self.width, self.height
        for index, port in enumerate(self.ports, start=1):
            if port == "VDD":
                s.pin(port, "metal1", index, "power", 0, height - RAIL_WIDTH, width, height)
            elif port == "VSS":
                s.pin(port, "metal1", index, "ground", 0, 0, width, RAIL_WIDTH)
            elif port in LINES:
                y = LINES[port]
                s.pin(port, "metal2", index, "signal", 0, y - LINE_WIDTH / 2, width, y + LINE_WIDTH / 2)
            elif port in LEFT_PINS:
                y = LEFT_PINS[port]
                s.pin(port, "metal2", index, "signal", 0, y - SIGNAL_WIDTH / 2, PIN_LENGTH, y + SIGNAL_WIDTH / 2)
            else:
                y = Router.y(RIGHT_ROWS[port])
                s.pin(port, "metal2", index, "signal", width - RIGHT_PIN, y - TRACK / 2, width, y + TRACK / 2)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def write_out_buffer(design_path, schematic_path, script_path, gds_path, name="out_buffer"):
    _, ports, devices = design_devices(files.read_design(design_path), name)
    cell = OutBuffer(name, ports, devices)
    check_schematic(ports, devices, schematic_path, name, "out-buffer")
    cell.layout()
    sources = f"{Path(design_path).as_posix()} and {Path(schematic_path).as_posix()}"
    write_script(script_path, gds_path, lambda gds: cell.write(sources, gds))
    return cell


def command(argv, name):
    title = CELLS[name][1]
    parser = argparse.ArgumentParser(prog=f"lewtau layout {name.replace('_', '-')}",
                                     formatter_class=argparse.ArgumentDefaultsHelpFormatter,
                                     description=f"Write the Magic script that draws the {title} and writes "
                                                 "its GDS; run the script with Magic and the kit's magicrc.")
    parser.add_argument("design", help="sized buffer design file, such as designs/out_buffer.toml")
    parser.add_argument("script", help=f"Magic Tcl script to write, such as build/mag/{name}.tcl")
    parser.add_argument("--gds", required=True, help="GDS file that the script makes Magic write")
    parser.add_argument("--schematic", default="cells/out_buffer.spice",
                        help=f"committed subcircuit file, whose {name} must match the design")
    arguments = parser.parse_args(argv)
    write_out_buffer(arguments.design, arguments.schematic, arguments.script, arguments.gds, name)
    return 0


def main(argv):
    return command(argv, "out_buffer")


def main_dummy(argv):
    return command(argv, "out_buffer_dummy")
