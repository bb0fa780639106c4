# ==============================================================================
# groups.py    device groups of the bias layout
# ==============================================================================

import math
from dataclasses import dataclass

from lewtau.layout.magic import (DIFF_END, RES_END, RES_WIDTHS, RING_GAP_X, RING_GAP_Y, STRIP_OFFSET, STRIP_PITCH,
                                 TAP_HALF, gate_pad_width, size, snap)
from lewtau.layout.router import (GRID_X, GRID_Y, M1_ROW, M1_STRIP, M3, M4, PITCH, TRACK, WIRE, Candidate, Router,
                                  Terminal, column_terminal, grid_down, grid_span, grid_up, row_terminal)
from lewtau.layout.subckt import number

# ------------------------------------------------------------------------------
# Kit generator geometry, um
# ------------------------------------------------------------------------------

# These restate what the sky130A.tcl generators draw, so that the wiring
# lands on their contacts. MOS kinds give the diffusion centre above the
# cell origin, the gate contact centre below the diffusion (contacts at the
# bottom) and the kit's shortest gate.
MOS_KINDS = {
    "sky130_fd_pr__nfet_01v8":     ("n", 0.155, 0.275, 0.15),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", 0.155, 0.275, 0.15),
    "sky130_fd_pr__pfet_01v8":     ("p", 0.18, 0.32, 0.15),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", 0.18, 0.32, 0.35),
}
MIN_FINGER_W  = 0.42
MIM_SIDE      = 2.0
RES_KINDS     = ("sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_high_po")
PNP           = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
MIM           = "sky130_fd_pr__cap_mim_m3_1"

PAD_HALF      = 0.115
PAD_TO_RING   = 0.315
NWELL_GROW    = 0.265
SEGMENT_GAP   = 0.6
TRACK_OVER    = 0.4
MIN_SHARED_L  = 0.26

RES_PITCH     = 0.9
RES_SPACE     = 0.21
RES_STUB      = 0.3
RES_MARGIN    = 0.35
RES_WIDEN     = 4.0

PNP_UNIT      = 6.7
PNP_PITCH     = 6.44
PNP_PLATE     = (1.825, 4.875)
PNP_COLLECTOR = (0.13, 0.625)
PNP_BASE      = (0.945, 1.305)

MIM_PLATE     = 0.2
MIM_STRIP     = 1.66
MIM_TOP_EDGE  = 0.195
MIM_STRIP_M4  = (0.5, 0.02, 0.14)
MIM_M3_SPACE  = 1.2
MIM_M4_SPACE  = 0.5


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

class Group:
    """A block laid out about an anchor that sits on a grid node."""

    well = False

    def bounds(self):
        """Extent about the anchor, measured with the anchor on a grid node."""
        self.place(GRID_X, GRID_Y)
        return (self.left - GRID_X, self.bottom - GRID_Y, self.right - GRID_X, self.top - GRID_Y)

    def cells(self):
        return []

    def terminals(self):
        return []

    def block(self, router):
        pass

    def title(self):
        return type(self).__name__


# ------------------------------------------------------------------------------
# MOS rows
# ------------------------------------------------------------------------------

@dataclass
class Finger:
    device: str
    gate: str
    left: str
    right: str


@dataclass
class Segment:
    w: float
    l: float
    fingers: list
    x: float = 0.0
    cell: str = ""

    @property
    def pitch(self):
        return self.l + STRIP_PITCH

    @property
    def width(self):
        return (len(self.fingers) - 1) * self.pitch + self.l + 2 * DIFF_END

    def strips(self):
        nets = [self.fingers[0].left] + [finger.right for finger in self.fingers]
        return [(self.x + STRIP_OFFSET + k * self.pitch, net) for k, net in enumerate(nets)]

    def gates(self):
        return [(self.x + DIFF_END + self.l / 2 + k * self.pitch, finger)
                for k, finger in enumerate(self.fingers)]


def fingers_of(device):
    return int(number(device, "nf", 1)) * int(number(device, "m", 1))


def arrange_shared(devices, source, dummies=True):
    """Fingers sharing their source strips, two fingers about each drain strip, mirrored about the centre.

    A drain with an odd finger count takes one end of a row; past two such
    drains a further row of diffusion is started. Each row ends in a dummy
    finger at both sides unless dummies is false.
    """
    drains = {}
    for device in devices:
        drains.setdefault(device.nets[0], []).extend([device] * fingers_of(device))

    half, middle, singles = [], [], []
    for drain in sorted(drains):
        count = len(drains[drain])
        pairs = count // 2
        half += [(k, drain) for k in range(pairs // 2)]
        if pairs % 2:
            middle.append(drain)
        if count % 2:
            singles.append(drain)
    spread = [drain for _, drain in sorted(half)]
    order = spread + middle + spread[::-1]

    queues = {drain: list(drains[drain]) for drain in drains}

    def finger(drain, drain_on_left):
        device = queues[drain].pop(0)
        if drain_on_left:
            return Finger(device.name, device.nets[1], drain, source)
        return Finger(device.name, device.nets[1], source, drain)

    rows = []
    fingers = []
    if singles:
        fingers.append(finger(singles.pop(0), True))
    for drain in order:
        fingers += [finger(drain, False), finger(drain, True)]
    if singles:
        fingers.append(finger(singles.pop(0), False))
    rows.append(fingers)
    while singles:
        extra = [finger(singles.pop(0), True)]
        if singles:
            extra.append(finger(singles.pop(0), False))
        rows.append(extra)
    if not dummies:
        return [row for row in rows if row]
    for fingers in rows:
        fingers.insert(0, Finger("", fingers[0].left, fingers[0].left, fingers[0].left))
        fingers.append(Finger("", fingers[-1].right, fingers[-1].right, fingers[-1].right))
    return [row for row in rows if len(row) > 2]


class MosRow(Group):
    """Segments of one MOS kind side by side, inside a tap ring of their own.

    The anchor is the ring's left centreline and the diffusion bottom.
    """

    def __init__(self, name, model, segments):
        self.name = name
        self.model = model
        self.polarity, self.shift, self.contact, _ = MOS_KINDS[model]
        self.ring_net = "VSS" if self.polarity == "n" else "VDD"
        self.well = self.polarity == "p"
        self.segments = segments

        x = TAP_HALF + RING_GAP_X
        for segment in segments:
            segment.x = x
            x += segment.width + SEGMENT_GAP
        self.ring_x1 = x - SEGMENT_GAP + RING_GAP_X + TAP_HALF
        self.pad_y = -self.contact
        self.ring_y0 = self.pad_y - PAD_HALF - PAD_TO_RING - TAP_HALF
        self.ring_y1 = max(segment.w for segment in segments) + RING_GAP_Y + TAP_HALF

        self.strip_nets, self.gate_nets = [], []
        for segment in segments:
            for _, net in segment.strips():
                if net not in self.strip_nets:
                    self.strip_nets.append(net)
            for _, finger in segment.gates():
                if finger.device and finger.gate not in self.gate_nets:
                    self.gate_nets.append(finger.gate)
        # the supply goes on the lowest strip row, next to the ring tie
        if self.ring_net in self.strip_nets:
            self.strip_nets.remove(self.ring_net)
        self.strip_nets.insert(0, self.ring_net)

    def place(self, x, y):
        self.x, self.y = x, y
        first = grid_up(y + 0.3, GRID_Y)
        self.strip_rows = {net: round(first + k * PITCH, 3) for k, net in enumerate(self.strip_nets)}
        last = grid_down(y + self.pad_y, GRID_Y)
        self.gate_rows = {net: round(last - k * PITCH, 3) for k, net in enumerate(self.gate_nets)}

        well = NWELL_GROW if self.polarity == "p" else 0.0
        self.track_x = (x - TRACK_OVER, x + self.ring_x1 + TRACK_OVER)
        self.left = min(x - TAP_HALF - well, self.track_x[0])
        self.right = max(x + self.ring_x1 + TAP_HALF + well, self.track_x[1])
        self.top = max(max(self.strip_rows.values()) + TRACK / 2, y + self.ring_y1 + TAP_HALF + well)
        self.bottom = min(min(self.gate_rows.values(), default=math.inf) - TRACK / 2,
                          y + self.ring_y0 - TAP_HALF - well)

    def title(self):
        devices = sorted({finger.device for segment in self.segments for finger in segment.fingers if finger.device})
        return f"{self.name}, {self.model.split('__')[1]}: {' '.join(devices)}"

    def cells(self):
        result = []
        for index, segment in enumerate(self.segments):
            segment.cell = f"{self.name}_{index}"
            result.append((segment.cell, self.model,
                           {"w": size(segment.w), "l": size(segment.l), "nf": len(segment.fingers), "guard": 0,
                            "topc": 0, "botc": 1, "viasrc": 100, "viadrn": 100, "viagate": 100}))
        return result

    def draw(self, s):
        for segment in self.segments:
            s.place(segment.cell, segment.cell, "0", self.x + segment.x + segment.width / 2,
                    self.y + segment.w / 2 - self.shift)

        x0, y0 = self.x, self.y + self.ring_y0
        x1, y1 = self.x + self.ring_x1, self.y + self.ring_y1
        if self.polarity == "n":
            s.ring(x0, y0, x1, y1)
        else:
            s.add(f"nring {snap(x0):.3f} {snap(y0):.3f} {snap(x1):.3f} {snap(y1):.3f}")

        # ring tie along the left side
        tie_row = self.strip_rows[self.ring_net]
        s.rect("mcon", x0 - TAP_HALF, y0 + 0.3, x0 + TAP_HALF, y1 - 0.3)
        s.rect("m1", x0 - 0.115, y0 + 0.2, x0 + 0.115, max(y1 - 0.2, tie_row + 0.16))
        s.via("via1", x0, tie_row, M1_STRIP)

        # strips up to their rows
        for segment in self.segments:
            top = self.y + segment.w
            for x, net in segment.strips():
                x += self.x
                row = self.strip_rows[net]
                if row + 0.16 > top:
                    s.rect("m1", x - 0.115, top - 0.1, x + 0.115, row + 0.16)
                s.via("via1", x, row, M1_STRIP)

        # gates down to their rows; a dummy gate joins its outer strip, so that
        # the dummy is shorted on every terminal and drops out of LVS
        pad = self.y + self.pad_y
        for segment in self.segments:
            half = max(0.13, min(gate_pad_width(segment.l) / 2, 0.16))
            strips = segment.strips()
            for index, (x, finger) in enumerate(segment.gates()):
                x += self.x
                if not finger.device:
                    outer = self.x + (strips[0][0] if index == 0 else strips[-1][0])
                    s.rect("m1", outer - 0.115, pad - PAD_HALF, outer + 0.115, self.y + 0.1)
                    s.rect("m1", min(outer, x) - 0.115, pad - PAD_HALF, max(outer, x), pad + PAD_HALF)
                    continue
                row = self.gate_rows[finger.gate]
                if row < pad - 1e-6:
                    s.rect("m1", x - half, row - 0.16, x + half, pad)
                s.via("via1", x, row, ("m1", half, 0.16))

        for _, row, x0, x1 in self.spans():
            s.rect("m2", x0, row - TRACK / 2, x1, row + TRACK / 2)

    def spans(self):
        """(net, row, x0, x1) of every metal2 track, each across the whole row."""
        return [(net, row) + tuple(self.track_x)
                for net, row in list(self.strip_rows.items()) + list(self.gate_rows.items())]

    def terminals(self):
        return [row_terminal(net, row, x0, x1) for net, row, x0, x1 in self.spans()]


# ------------------------------------------------------------------------------
# Resistor blocks
# ------------------------------------------------------------------------------

@dataclass
class Piece:
    device: str
    model: str
    l: float
    start: str
    end: str
    cell: str = ""

    @property
    def length(self):
        return self.l + 2 * RES_END


@dataclass
class Strip:
    piece: Piece
    flipped: bool = False

    def ends(self):
        piece = self.piece
        return (piece.end, piece.start) if self.flipped else (piece.start, piece.end)


def chains_of(resistors, external):
    """Series chains of resistors, each as (device, net in, net out), broken at every net that
    is external or meets more than two resistor ends."""
    heads = {}
    for device in resistors:
        for net in device.nets[:2]:
            heads.setdefault(net, []).append(device)
    inner = {net for net, devices in heads.items() if len(devices) == 2 and net not in external}
    used = set()

    def walk(device, net_in):
        chain = []
        while device is not None and device.name not in used:
            a, b = device.nets[:2]
            net_out = b if a == net_in else a
            chain.append((device, net_in, net_out))
            used.add(device.name)
            following = [d for d in heads[net_out] if d is not device] if net_out in inner else []
            device, net_in = (following[0], net_out) if following else (None, None)
        return chain

    chains = []
    for device in resistors:
        if device.name not in used:
            ends = [net for net in device.nets[:2] if net not in inner]
            if ends:
                chains.append(walk(device, ends[0]))
    for device in resistors:
        if device.name not in used:
            chains.append(walk(device, device.nets[0]))
    return chains


def runs_of(chain):
    """Runs of consecutive pieces of one implant in a chain, each piece a strip.

    The strips of a run alternate in direction, so that the ends they share
    fall on one side of the block.
    """
    runs, current = [], []
    for device, net_in, net_out in chain:
        piece = Piece(device.name, device.model, number(device, "l"), net_in, net_out)
        if current and current[-1].piece.model != piece.model:
            runs.append(current)
            current = []
        current.append(Strip(piece, flipped=bool(len(current) % 2)))
    runs.append(current)
    return runs


class ResistorBlock(Group):
    """Strips of one width stacked at one pitch, the ends on vertical metal2 tracks.

    The anchor is the first strip's centreline and the left end of the bodies.
    """

    def __init__(self, name, width, strips, heads, external):
        self.name = name
        self.w = width
        # A short strip between two longer ones leaves a notch in the implant
        # layer, which must stay 0.84 um wide.
        self.pitch = max(RES_PITCH, width + RES_SPACE)
        self.margin = RES_MARGIN
        self.strips = strips
        self.length = max(strip.piece.length for strip in strips)
        self.sides = {"left": {}, "right": {}}
        for index, strip in enumerate(strips):
            left, right = strip.ends()
            self.sides["left"].setdefault(left, []).append(index)
            self.sides["right"].setdefault(right, []).append(index)
        # a net whose every end lies on one side of this block needs no route
        self.inner = {net for side in self.sides.values() for net, indexes in side.items()
                      if net not in external and len(indexes) == heads[net]}
        self.tracks = {side: self.assign(nets) for side, nets in self.sides.items()}

    def assign(self, nets):
        """Column index and strip span of each track on one side; tracks that overlap take different columns."""
        spans = []
        for net, indexes in nets.items():
            low, high = min(indexes), max(indexes)
            if net not in self.inner:
                high = max(high, low + 2)
            spans.append((low, high, net))
        spans.sort()
        ends, result = [], {}
        for low, high, net in spans:
            for column, end in enumerate(ends):
                if low > end:
                    ends[column] = high
                    result[net] = (column, low, high)
                    break
            else:
                ends.append(high)
                result[net] = (len(ends) - 1, low, high)
        return result

    def place(self, x, y):
        self.x, self.y = x, y
        count = {side: 1 + max(column for column, _, _ in tracks.values()) for side, tracks in self.tracks.items()}
        self.body_x = x + PITCH * count["left"] + self.margin
        self.column_x = {
            "left": [round(x + PITCH * (count["left"] - 1 - k), 3) for k in range(count["left"])],
            "right": [grid_up(self.body_x + self.length + self.margin, GRID_X) + k * PITCH
                      for k in range(count["right"])],
        }
        self.left = x - TRACK / 2
        self.right = self.column_x["right"][-1] + TRACK / 2
        self.bottom = y - self.w / 2 - 0.3
        self.top = y + (len(self.strips) - 1) * self.pitch + self.w / 2 + 0.3
        for side in self.tracks:
            for net, (column, low, high) in self.tracks[side].items():
                self.bottom = min(self.bottom, self.strip_y(low) - 0.3)
                self.top = max(self.top, self.strip_y(high) + 0.3)

    def title(self):
        devices = sorted({strip.piece.device for strip in self.strips if strip.piece.device})
        kind = self.strips[0].piece.model.split("__")[1]
        return f"{self.name}, {kind} {self.w} um wide: {' '.join(devices)}"

    def strip_y(self, index):
        return self.y + index * self.pitch

    def cells(self):
        cells = {}
        for strip in self.strips:
            piece = strip.piece
            key = (piece.model, size(piece.l))
            cells.setdefault(key, f"{self.name}_{len(cells)}")
            piece.cell = cells[key]
        tag = RES_WIDTHS[self.w]
        return [(cell, f"{model}_{tag}", {"guard": 0, "w": self.w, "l": l}) for (model, l), cell in cells.items()]

    def draw(self, s):
        for index, strip in enumerate(self.strips):
            y = self.strip_y(index)
            piece = strip.piece
            s.place(piece.cell, f"{self.name}_{index}", "90", self.body_x + piece.length / 2, y)
            left, right = strip.ends()
            heads = ((left, "left", self.body_x + 0.3), (right, "right", self.body_x + piece.length - 0.3))
            for net, side, head in heads:
                column = self.column_x[side][self.tracks[side][net][0]]
                s.rect("m1", min(head, column), y - RES_STUB / 2, max(head, column), y + RES_STUB / 2)
                s.via("via1", column, y, M1_STRIP)
        for side in self.tracks:
            for net, (column, low, high) in self.tracks[side].items():
                x = self.column_x[side][column]
                s.rect("m2", x - TRACK / 2, self.strip_y(low) - 0.16, x + TRACK / 2, self.strip_y(high) + 0.16)

    def terminals(self):
        result = []
        for side in self.tracks:
            for net, (column, low, high) in self.tracks[side].items():
                if net in self.inner:
                    continue
                result.append(column_terminal(net, self.column_x[side][column],
                                              self.strip_y(low) - 0.16, self.strip_y(high) + 0.16))
        return result


# ------------------------------------------------------------------------------
# PNP array and MiM capacitor
# ------------------------------------------------------------------------------

class PnpArray(Group):
    """Nine PNP units, the single one in the centre, collectors and bases on the substrate net.

    The anchor is the lower left corner of the array.
    """

    def __init__(self, unit, outer, unit_net, outer_net, ground):
        self.unit = unit
        self.outer = outer
        self.unit_net = unit_net
        self.outer_net = outer_net
        self.ground = ground
        self.span = 2 * PNP_PITCH + PNP_UNIT
        self.cell = "bias_pnp"
        self.well = True

    def place(self, x, y):
        self.x, self.y = x, y
        self.ground_row = y
        self.outer_row = grid_up(y + self.span + 0.45, GRID_Y)
        self.unit_row = round(self.outer_row + PITCH, 3)
        self.left, self.right = x - 0.6, x + self.span + 0.6
        self.bottom = y - TRACK / 2
        self.top = self.unit_row + TRACK / 2

    def title(self):
        return "PNP array, 3 by 3 with the single unit in the centre"

    def placements(self):
        """(device, row, column) of the nine units."""
        outer = iter(self.outer)
        return [(self.unit if (row, column) == (1, 1) else next(outer), row, column)
                for row in range(3) for column in range(3)]

    def cells(self):
        return [(self.cell, PNP, None)]

    def draw(self, s):
        for device, row, column in self.placements():
            s.place(self.cell, f"q_{device.lower()}", "0", self.x + column * PNP_PITCH, self.y + row * PNP_PITCH)
        centre_x = [self.x + PNP_UNIT / 2 + k * PNP_PITCH for k in range(3)]
        centre_y = [self.y + PNP_UNIT / 2 + k * PNP_PITCH for k in range(3)]

        s.add("# bases to collectors on li")
        for row in range(3):
            for column in range(3):
                x = self.x + column * PNP_PITCH
                y = self.y + row * PNP_PITCH
                for bridge in (x + 2.0, x + PNP_UNIT - 2.5):
                    s.rect("li", bridge, y + PNP_COLLECTOR[0] + 0.1, bridge + 0.5, y + PNP_BASE[1] - 0.1)
                    s.rect("li", bridge, y + PNP_UNIT - PNP_BASE[1] + 0.1,
                           bridge + 0.5, y + PNP_UNIT - PNP_COLLECTOR[0] - 0.1)

        s.add("# collector ring down to its track")
        ring_y = self.y + sum(PNP_COLLECTOR) / 2
        s.rect("mcon", self.x + 0.6, ring_y - 0.085, self.x + self.span - 0.6, ring_y + 0.085)
        s.rect("m1", self.x + 0.5, self.ground_row - 0.13, self.x + self.span - 0.5, ring_y + 0.2)
        for x in grid_span(self.x + 0.7, self.x + self.span - 0.7, GRID_X)[::3]:
            s.via("via1", x, self.ground_row, M1_ROW)
        s.rect("m2", self.left, self.ground_row - TRACK / 2, self.right, self.ground_row + TRACK / 2)

        s.add("# outer emitters on a metal2 loop, up to their track")
        for device, row, column in self.placements():
            if (row, column) != (1, 1):
                s.via("via1", centre_x[column], centre_y[row])
        for k in (0, 2):
            s.rect("m2", centre_x[0] - 0.3, centre_y[k] - 0.3, centre_x[2] + 0.3, centre_y[k] + 0.3)
            s.rect("m2", centre_x[k] - 0.3, centre_y[0] - 0.3, centre_x[k] + 0.3, centre_y[2] + 0.3)
        s.rect("m2", centre_x[0] - 0.3, centre_y[2], centre_x[0] + 0.3, self.outer_row)

        s.add("# centre emitter out between the units on metal1")
        gap = PNP_PITCH - (PNP_PLATE[1] - PNP_PLATE[0])
        gap_y = self.y + PNP_PITCH + PNP_PLATE[1] + gap / 2
        gap_x = grid_down(self.x + PNP_PITCH + PNP_PLATE[1] + gap / 2, GRID_X)
        s.rect("m1", centre_x[1] - 0.2, centre_y[1], centre_x[1] + 0.2, gap_y + 0.2)
        s.rect("m1", centre_x[1] - 0.2, gap_y - 0.2, gap_x + 0.2, gap_y + 0.2)
        s.rect("m1", gap_x - 0.2, gap_y - 0.2, gap_x + 0.2, self.unit_row + 0.13)
        s.via("via1", gap_x, self.unit_row, M1_ROW)

        for row in (self.outer_row, self.unit_row):
            s.rect("m2", self.left, row - TRACK / 2, self.right, row + TRACK / 2)

    def terminals(self):
        return [row_terminal(self.ground, self.ground_row, self.left, self.right),
                row_terminal(self.outer_net, self.outer_row, self.left, self.right),
                row_terminal(self.unit_net, self.unit_row, self.left, self.right)]


class Capacitor(Group):
    """A MiM capacitor, reached on metal4 stubs from the top plate and metal3 stubs from the bottom plate.

    The anchor is the centre of the generator cell. Other metal3 keeps 1.2 um
    from the bottom plate, and 1.34 um from the capacitor, as Magic's rule
    asks. Every stub leaves a plate square to its edge.
    """

    def __init__(self, name, w, l, top_net, bottom_net):
        self.name = name
        self.w, self.l = w, l
        self.top_net, self.bottom_net = top_net, bottom_net
        self.cell = f"bias_{name.lower()}"

    def place(self, x, y):
        self.x, self.y = x, y
        width = self.w + MIM_PLATE + MIM_STRIP
        self.left, self.right = x - width / 2, x + width / 2
        self.bottom, self.top = y - self.l / 2 - MIM_PLATE, y + self.l / 2 + MIM_PLATE
        cap_left = self.left + MIM_PLATE
        self.capm = (cap_left, y - self.l / 2, cap_left + self.w, y + self.l / 2)
        self.plate = (cap_left + MIM_TOP_EDGE, y - self.l / 2 + MIM_TOP_EDGE,
                      cap_left + self.w - MIM_TOP_EDGE, y + self.l / 2 - MIM_TOP_EDGE)
        inset, outset, over = MIM_STRIP_M4
        self.strip = (self.right - inset, y - self.l / 2 - over, self.right - outset, y + self.l / 2 + over)

    def title(self):
        return f"MiM capacitor {self.name}"

    def cells(self):
        return [(self.cell, MIM, {"w": size(self.w), "l": size(self.l)})]

    def draw(self, s):
        s.place(self.cell, self.name.lower(), "0", self.x, self.y)

    def block(self, router):
        router.block(M3, self.left, self.bottom, self.right, self.top, spacing=MIM_M3_SPACE)
        x0, y0, x1, y1 = self.capm
        router.block(M4, x0, min(y0, self.strip[1]), self.strip[2], max(y1, self.strip[3]), spacing=MIM_M4_SPACE)

    def terminals(self):
        half = WIRE / 2
        x0, y0, x1, y1 = self.plate
        m4_left = grid_down(self.capm[0] - MIM_M4_SPACE - half, GRID_X)
        m4_low = grid_down(min(self.capm[1], self.strip[1]) - MIM_M4_SPACE - half, GRID_Y)
        m4_high = grid_up(max(self.capm[3], self.strip[3]) + MIM_M4_SPACE + half, GRID_Y)
        top = []
        for y in grid_span(y0 + half, y1 - half, GRID_Y):
            top.append(Candidate(Router.column_of(m4_left), Router.row_of(y), M4, "stub",
                                 stub=("m4", m4_left, y - half, x0 + 0.3, y + half)))
        for x in grid_span(x0 + half, x1 - half, GRID_X):
            top.append(Candidate(Router.column_of(x), Router.row_of(m4_low), M4, "stub",
                                 stub=("m4", x - half, m4_low, x + half, y0 + 0.3)))
            top.append(Candidate(Router.column_of(x), Router.row_of(m4_high), M4, "stub",
                                 stub=("m4", x - half, y1 - 0.3, x + half, m4_high)))

        m3_low = grid_down(self.bottom - MIM_M3_SPACE - half, GRID_Y)
        m3_high = grid_up(self.top + MIM_M3_SPACE + half, GRID_Y)
        bottom = []
        for x in grid_span(self.left + half, self.right - half, GRID_X):
            bottom.append(Candidate(Router.column_of(x), Router.row_of(m3_low), M3, "stub",
                                    stub=("m3", x - half, m3_low, x + half, self.bottom + 0.3)))
            bottom.append(Candidate(Router.column_of(x), Router.row_of(m3_high), M3, "stub",
                                    stub=("m3", x - half, self.top - 0.3, x + half, m3_high)))
        return [Terminal(self.top_net, top), Terminal(self.bottom_net, bottom)]


# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

def skyline(slots, width, floor=None):
    """Bottom-left packing of (width, height) slots in grid units into a strip of the given width.

    floor, a list of (start, span, level), raises the strip's bottom where
    something is placed already.
    """
    line = list(floor) if floor else [(0, width, 0)]
    places = []
    for _, slot_width, slot_height, _, _ in slots:
        best = None
        for x, _, _ in line:
            if x + slot_width > width:
                break
            y = max(level for start, span, level in line if start < x + slot_width and start + span > x)
            if best is None or (y + slot_height, x) < (best[1] + slot_height, best[0]):
                best = (x, y)
        x, y = best
        places.append(best)
        raised = []
        for start, span, level in line:
            end = start + span
            if end <= x or start >= x + slot_width:
                raised.append((start, span, level))
                continue
            if start < x:
                raised.append((start, x - start, level))
            if end > x + slot_width:
                raised.append((x + slot_width, end - x - slot_width, level))
        raised.append((x, slot_width, y + slot_height))
        raised.sort()
        line = []
        for segment in raised:
            if line and line[-1][2] == segment[2] and line[-1][0] + line[-1][1] == segment[0]:
                line[-1] = (line[-1][0], line[-1][1] + segment[1], segment[2])
            else:
                line.append(segment)
    return places, max(level for _, _, level in line)
