# ==============================================================================
# tiler.py    ring block placed and wired from the leaf layouts
# ==============================================================================

import argparse
from dataclasses import dataclass, field
from pathlib import Path

from lewtau import LewtauError
from lewtau.layout import floorplan

# ------------------------------------------------------------------------------
# Kit layers, GDS layer and datatype
# ------------------------------------------------------------------------------

DRAWN         = {"m1": (68, 20), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
                 "m4": (71, 20), "m5": (72, 20), "psdm": (94, 20)}
PIN           = {"m1": (68, 16), "m2": (69, 16), "m3": (70, 16)}
LABEL         = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5)}
CAPM          = (89, 44)
LEAF_LABELS   = (LABEL["m1"], LABEL["m2"])
OVER_MIM      = ("m3", "m4", "m5")

# ------------------------------------------------------------------------------
# Wires, um
# ------------------------------------------------------------------------------

WIDTH         = {"m1": 1.2, "m2": 0.3, "m3": 0.3, "m4": 0.3}
PAD           = 0.38
CUT           = 0.2
OVERLAP       = 0.2
SNAP          = 0.001
TOLERANCE     = 2.0
TOP           = "ring4"

# Every leaf has its p+ implant ring this far inside its outline, so that two
# abutted leaves leave twice the inset between rings, under the implant spacing.
IMPLANT_INSET = 0.09

# Offsets of the link legs from the edge that they leave, chosen so that the
# two nets of a turn clear each other by the metal3 spacing and the leaves'
# own metal2 beside the pins.
TURN_INNER    = 0.3
RIGHT_P       = 2.9
RIGHT_N       = 1.1
LEFT_N        = 1.7
LEFT_P        = 2.4
ROW_VIA       = 0.3
ROW_TARGET    = 22.4

# Tracks in the left channel and column, from the block edge
VBN_X         = 0.5
BGOOD_X       = 1.3
HOLD_X        = 2.1
VSS_X         = (2.7, 3.7)
VREF_STUB     = 1.2

# Tracks in the right channel, from the block edge
EN_X          = 3.2
VDD_X         = (1.5, 0.3)


@dataclass
class Leaf:
    name: str
    width: float
    height: float
    pins: dict
    mims: list


@dataclass
class Shape:
    net: str
    layer: str
    box: tuple


@dataclass
class Drawing:
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    lengths: dict = field(default_factory=dict)

    def box(self, net, layer, x1, y1, x2, y2):
        self.shapes.append(Shape(net, layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))

    def segment(self, net, layer, start, end):
        half = WIDTH[layer] / 2
        (x1, y1), (x2, y2) = start, end
        if abs(x1 - x2) > SNAP and abs(y1 - y2) > SNAP:
            raise LewtauError(f"net {net} has a slanted {layer} segment from {start} to {end}")
        self.box(net, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, net, lower, upper, point):
        cuts = {("m2", "m3"): ("via2",), ("m3", "m4"): ("via3",)}
        if (lower, upper) not in cuts:
            raise LewtauError(f"net {net} changes from {lower} to {upper}, which this tiler does not stack")
        x, y = point
        for layer in (lower, upper):
            self.box(net, layer, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        for cut in cuts[(lower, upper)]:
            self.box(net, cut, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def route(self, net, legs, name=None):
        """Legs of (layer, points) joined end to start, with a via at each change of layer."""
        length = 0.0
        for index, (layer, points) in enumerate(legs):
            for start, end in zip(points, points[1:]):
                self.segment(net, layer, start, end)
                length += abs(end[0] - start[0]) + abs(end[1] - start[1])
            if index:
                previous, _ = legs[index - 1]
                if legs[index - 1][1][-1] != points[0]:
                    raise LewtauError(f"net {net} has legs that do not meet at {points[0]}")
                order = sorted((previous, layer), key=lambda item: DRAWN[item][0])
                self.via(net, order[0], order[1], points[0])
        if name:
            self.lengths[name] = round(length, 3)
        return length

    def pin(self, net, layer, x1, y1, x2, y2):
        self.box(net, layer, x1, y1, x2, y2)
        self.labels.append((net, layer, (x1 + x2) / 2, (y1 + y2) / 2, (x1, y1, x2, y2)))

    def label(self, net, layer, x, y):
        self.labels.append((net, layer, x, y, None))


# ------------------------------------------------------------------------------
# Leaves
# ------------------------------------------------------------------------------

def leaf_of(path):
    """Name, outline, pin labels and MiM boxes of one leaf GDS in its own um."""
    import klayout.db as db

    path = Path(path)
    layout, top = floorplan.read_top(path)
    box = top.dbbox()
    if box.left != 0 or box.bottom != 0:
        raise LewtauError(f"leaf layout {path} has its outline at ({box.left}, {box.bottom}), not at the origin")

    pins = {}
    for layer, datatype in LEAF_LABELS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                pins[text.string] = (round(text.x, 3), round(text.y, 3))
    mims = []
    index = layout.find_layer(*CAPM)
    if index is not None:
        region = db.Region(top.begin_shapes_rec(index)).merged()
        mims = [tuple(round(value * layout.dbu, 3) for value in (p.bbox().left, p.bbox().bottom, p.bbox().right,
                                                                   p.bbox().top)) for p in region.each()]
    return Leaf(top.name, round(box.width(), 3), round(box.height(), 3), pins, mims)


NEEDED_PINS = {
    floorplan.DELAY_CELL: ("VDD", "VSS", "EN", "VBN", "INP", "INN", "OUTP", "OUTN"),
    floorplan.BUFFER:     ("VDD", "VSS", "EN", "VBN", "INP", "INN", "BGOOD", "HOLD", "OUT"),
    floorplan.DUMMY:      ("VDD", "VSS", "INP", "INN"),
    floorplan.BIAS:       ("VDD", "VSS", "VBN", "BGOOD", "VREF"),
}


def leaves_of(paths):
    """Leaves by name, every one of the floor plan exactly once, each with the pins that the tiler wires."""
    found = {}
    for path in paths:
        leaf = leaf_of(path)
        if leaf.name in found:
            raise LewtauError(f"leaf {leaf.name} is given twice")
        found[leaf.name] = (leaf, Path(path))
    missing = [name for name in floorplan.LEAVES if name not in found]
    if missing:
        raise LewtauError(f"the tiler needs the leaf layouts of {', '.join(missing)}")
    extra = [name for name in found if name not in floorplan.LEAVES]
    if extra:
        raise LewtauError(f"the tiler has no place for the leaves {', '.join(extra)}")
    for name, needed in NEEDED_PINS.items():
        absent = [pin for pin in needed if pin not in found[name][0].pins]
        if absent:
            raise LewtauError(f"leaf {name} has no label of the pins {', '.join(absent)}")
    return found


# ------------------------------------------------------------------------------
# Frames of placed leaves
# ------------------------------------------------------------------------------

def to_global(place, point):
    """A point in the leaf's own um as placed, flipped about the leaf's own axes."""
    x, y = point
    if place.flip_x:
        x = place.width - x
    if place.flip_y:
        y = place.height - y
    return round(place.x + x, 3), round(place.y + y, 3)


def in_frame(place, points, mirror_x=False, mirror_y=False):
    """Points given in the frame of a place, whose flips carry over, in block um."""
    flip_x = place.flip_x != mirror_x
    flip_y = place.flip_y != mirror_y
    result = []
    for x, y in points:
        gx = place.x + (place.width - x if flip_x else x)
        gy = place.y + (place.height - y if flip_y else y)
        result.append((round(gx, 3), round(gy, 3)))
    return result


def pin_at(block, leaves, instance, pin):
    place = block.place(instance)
    return to_global(place, leaves[place.leaf].pins[pin])


# ------------------------------------------------------------------------------
# Placement rules
# ------------------------------------------------------------------------------

def rows_of(block):
    rows = {}
    for place in block.places:
        if place.leaf != floorplan.BIAS:
            rows.setdefault(place.y, []).append(place)
    return [sorted(row, key=lambda place: place.x) for _, row in sorted(rows.items())]


def check_abutment(block, leaves, drives, tolerance=SNAP):
    """Row leaves edge to edge, rows on the shared rails, and every pin pair joined by abutment face to face."""
    rows = rows_of(block)
    bias = block.place("XB")
    if len(rows) != 2:
        raise LewtauError(f"the block has {len(rows)} rows of leaves, not two")
    if abs(rows[1][0].y - (rows[0][0].y + rows[0][0].height)) > tolerance:
        raise LewtauError(f"the far row at y = {rows[1][0].y} um does not share the near row's VDD rail")
    if abs(bias.y - (rows[1][0].y + rows[1][0].height)) > tolerance:
        raise LewtauError(f"the bias at y = {bias.y} um does not sit on the far row's VSS rail at "
                          f"{rows[1][0].y + rows[1][0].height} um")
    for row in rows:
        for left, right in zip(row, row[1:]):
            gap = right.x - (left.x + left.width)
            if abs(gap) > tolerance:
                raise LewtauError(f"{left.instance} and {right.instance} do not abut: {gap:+.3f} um between them")
    for driver, load, pairs in drives:
        for driven, taken in pairs:
            (dx, dy), (lx, ly) = pin_at(block, leaves, driver, driven), pin_at(block, leaves, load, taken)
            if abs(dy - ly) > tolerance or abs(dx - lx) > 2 * OVERLAP + tolerance:
                raise LewtauError(f"{driver}.{driven} at ({dx}, {dy}) does not meet {load}.{taken} at ({lx}, {ly})")


def check_lengths(lengths, tolerance=TOLERANCE):
    """Every stage-to-stage wire within the tolerance of the longest; returns the spread."""
    if not lengths:
        raise LewtauError("the block has no stage-to-stage wires to compare")
    longest = max(lengths, key=lengths.get)
    shortest = min(lengths, key=lengths.get)
    spread = lengths[longest] - lengths[shortest]
    if spread > tolerance + 1e-9:
        raise LewtauError(f"stage wire {shortest} is {lengths[shortest]:.2f} um against {lengths[longest]:.2f} um "
                          f"of {longest}, {spread:.2f} um apart, over the {tolerance} um allowed")
    return spread


def check_mims(drawing, mims):
    """No block wire or strap on metal3, metal4 or metal5 over a MiM capacitor of a leaf."""
    for shape in drawing.shapes:
        if shape.layer not in OVER_MIM:
            continue
        x1, y1, x2, y2 = shape.box
        for mx1, my1, mx2, my2 in mims:
            if x1 < mx2 - SNAP and mx1 < x2 - SNAP and y1 < my2 - SNAP and my1 < y2 - SNAP:
                raise LewtauError(f"{shape.layer} of net {shape.net} at ({x1:.3f}, {y1:.3f}, {x2:.3f}, {y2:.3f}) "
                                  f"lies over a MiM capacitor at ({mx1}, {my1}, {mx2}, {my2})")


def placed_mims(block, leaves):
    boxes = []
    for place in block.places:
        for x1, y1, x2, y2 in leaves[place.leaf].mims:
            (ax, ay), (bx, by) = to_global(place, (x1, y1)), to_global(place, (x2, y2))
            boxes.append((min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)))
    return boxes


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

def stage_links(stages):
    """Driver, receiver and the dummy or buffer between them, first the links inside a row."""
    half = (stages + 1) // 2
    links = []
    for stage in range(1, stages + 1):
        following = stage % stages + 1
        kind = "row" if stage not in (half, stages) else ("right" if stage == half else "left")
        links.append((stage, following, kind))
    return links


def wire_row_link(drawing, block, stage, pins, width, target=ROW_TARGET):
    """Over the stage's own dummy pair on metal4, with metal3 risers that pad the wire to the target length."""
    frame = block.place(f"D{stage}")
    rise = (target - width) / 2
    if rise < 0:
        raise LewtauError(f"the dummy pair is {width} um wide, so no link across it is as short as {target} um")
    for net, y, sign in ((f"P{stage}", pins["OUTP"][1], 1), (f"N{stage}", pins["OUTN"][1], -1)):
        level = round(y + sign * rise, 3)
        if not PAD / 2 <= level <= frame.height - PAD / 2:
            raise LewtauError(f"the {target} um link of {net} needs metal4 at {level} um, outside its row")
        near, far = ROW_VIA, width - ROW_VIA
        legs = [("m2", [(0.0, y), (near, y)]), ("m3", [(near, y), (near, level)]),
                ("m4", [(near, level), (far, level)]), ("m3", [(far, level), (far, y)]),
                ("m2", [(far, y), (width, y)])]
        drawing.route(net, [(layer, in_frame(frame, points)) for layer, points in legs], net)
        for edge, direction in ((0.0, -1), (width, 1)):
            drawing.segment(net, "m2", *in_frame(frame, [(edge, y), (edge + direction * OVERLAP, y)]))
    return frame


def wire_right_turn(drawing, block, stage, pins, height):
    """From the near row's last stage straight up to the far row's first stage, beside the abutted dummy."""
    frame = block.place(f"D{stage}")
    top = 2 * height
    p_near, n_near = pins["OUTP"][1], pins["OUTN"][1]
    p_far, n_far = top - pins["INP"][1], top - pins["INN"][1]
    legs_p = [("m2", [(0.0, p_near), (RIGHT_P, p_near)]), ("m3", [(RIGHT_P, p_near), (RIGHT_P, p_far)]),
              ("m2", [(RIGHT_P, p_far), (0.0, p_far)])]
    legs_n = [("m2", [(0.0, n_near), (TURN_INNER, n_near)]),
              ("m3", [(TURN_INNER, n_near), (RIGHT_N, n_near), (RIGHT_N, n_far)]),
              ("m2", [(RIGHT_N, n_far), (0.0, n_far)])]
    for net, legs, ends in ((f"P{stage}", legs_p, (p_near, p_far)), (f"N{stage}", legs_n, (n_near, n_far))):
        drawing.route(net, [(layer, in_frame(frame, points)) for layer, points in legs], net)
        for y in ends:
            drawing.segment(net, "m2", *in_frame(frame, [(0.0, y), (-OVERLAP, y)]))


def wire_left_turn(drawing, block, stages, pins, height):
    """Crossed from the last stage down to the first, left of the first stage's input edge."""
    frame = block.place("X1")
    top = 2 * height
    n_far, p_far = top - pins["OUTN"][1], top - pins["OUTP"][1]
    p_near, n_near = pins["INP"][1], pins["INN"][1]
    net_n, net_p = f"N{stages}", f"P{stages}"
    legs_n = [("m2", [(0.0, n_far), (-TURN_INNER, n_far)]),
              ("m3", [(-TURN_INNER, n_far), (-LEFT_N, n_far), (-LEFT_N, p_near)]),
              ("m2", [(-LEFT_N, p_near), (0.0, p_near)])]
    legs_p = [("m2", [(0.0, p_far), (-LEFT_P, p_far)]), ("m3", [(-LEFT_P, p_far), (-LEFT_P, n_near)]),
              ("m2", [(-LEFT_P, n_near), (0.0, n_near)])]
    for net, legs, ends in ((net_n, legs_n, (n_far, p_near)), (net_p, legs_p, (p_far, n_near))):
        drawing.route(net, [(layer, in_frame(frame, points)) for layer, points in legs], net)
        for y in ends:
            drawing.segment(net, "m2", *in_frame(frame, [(0.0, y), (OVERLAP, y)]))


def fill_implant(drawing, block, height):
    """Join the p+ implant rings of abutted leaves across every shared edge."""
    inset = IMPLANT_INSET
    near_row, far_row = rows_of(block)
    for row in (near_row, far_row):
        for left, right in zip(row, row[1:]):
            edge = right.x
            drawing.box("VSS", "psdm", edge - inset, left.y + inset, edge + inset, left.y + height - inset)
    bias = block.place("XB")
    spans = [(near_row[0].y + height, far_row, near_row), (bias.y, [bias], far_row)]
    for boundary, upper, lower in spans:
        low = max(min(place.x for place in upper), min(place.x for place in lower))
        high = min(max(place.x + place.width for place in upper), max(place.x + place.width for place in lower))
        drawing.box("VSS", "psdm", low + inset, boundary - inset, high - inset, boundary + inset)


def wire_block(block, leaves):
    """Stage links, hold, bias lines, enable, supply straps and labels of the block."""
    stages = block.stages
    if stages != 4:
        raise LewtauError(f"the tiler wires ring4 only, not ring{stages}")
    drawing = Drawing()
    cell = leaves[floorplan.DELAY_CELL]
    dummy = leaves[floorplan.DUMMY]
    height = cell.height
    width = block.width
    bias = block.place("XB")
    near_y = block.place("X1").y

    # stage links
    for stage, _, kind in stage_links(stages):
        if kind == "row":
            wire_row_link(drawing, block, stage, cell.pins, dummy.width)
        elif kind == "right":
            wire_right_turn(drawing, block, stage, cell.pins, height)
        else:
            wire_left_turn(drawing, block, stages, cell.pins, height)
    links = dict(drawing.lengths)

    # hold, from the first link's metal4 to the buffer
    first = block.place("D1")
    rise = (ROW_TARGET - dummy.width) / 2
    hold_start = in_frame(first, [(ROW_VIA, cell.pins["OUTN"][1] - rise)])[0]
    hold_pin = pin_at(block, leaves, "XO", "HOLD")
    buffer = block.place("XO")
    drawing.route("N1", [("m4", [hold_start, (HOLD_X, hold_start[1])]),
                         ("m3", [(HOLD_X, hold_start[1]), (HOLD_X, hold_pin[1])]),
                         ("m2", [(HOLD_X, hold_pin[1]), (buffer.x + OVERLAP, hold_pin[1])])], "hold")

    # bias lines to the rows
    bias_vbn = pin_at(block, leaves, "XB", "VBN")
    bias_bgood = pin_at(block, leaves, "XB", "BGOOD")
    bias_vref = pin_at(block, leaves, "XB", "VREF")
    near_vbn = pin_at(block, leaves, "X1", "VBN")
    far_vbn = pin_at(block, leaves, "XO", "VBN")
    buffer_bgood = pin_at(block, leaves, "XO", "BGOOD")
    first_stage = block.place("X1")
    drawing.route("VBN", [("m2", [(bias.x + OVERLAP, bias_vbn[1]), (VBN_X, bias_vbn[1])]),
                          ("m3", [(VBN_X, bias_vbn[1]), (VBN_X, near_vbn[1])]),
                          ("m2", [(VBN_X, near_vbn[1]), (first_stage.x + OVERLAP, near_vbn[1])])])
    drawing.route("VBN", [("m2", [(buffer.x + OVERLAP, far_vbn[1]), (VBN_X, far_vbn[1])]),
                          ("m3", [(VBN_X, far_vbn[1]), (VBN_X, far_vbn[1] - PAD)])])
    drawing.route("BGOOD", [("m2", [(bias.x + OVERLAP, bias_bgood[1]), (BGOOD_X, bias_bgood[1])]),
                            ("m3", [(BGOOD_X, bias_bgood[1]), (BGOOD_X, buffer_bgood[1])]),
                            ("m2", [(BGOOD_X, buffer_bgood[1]), (buffer.x + OVERLAP, buffer_bgood[1])])])
    drawing.segment("VREF", "m2", (bias.x + OVERLAP, bias_vref[1]), (VREF_STUB, bias_vref[1]))

    # output
    out = pin_at(block, leaves, "XO", "OUT")
    half = WIDTH["m2"] / 2
    drawing.segment("OUT", "m2", (buffer.x + OVERLAP, out[1]), (half, out[1]))
    drawing.pin("OUT", "m2", 0.0, out[1] - half, 0.6, out[1] + half)

    # enable, from the near row's right end up to the far row's
    near_row, far_row = rows_of(block)
    near_end = near_row[-1].x + near_row[-1].width
    far_end = far_row[-1].x + far_row[-1].width
    near_stage = [place for place in near_row if place.leaf == floorplan.DELAY_CELL][-1]
    near_en = pin_at(block, leaves, near_stage.instance, "EN")
    far_en = pin_at(block, leaves, far_row[-1].instance, "EN")
    riser = width - EN_X
    drawing.route("EN", [("m2", [(near_end - OVERLAP, near_en[1]), (riser, near_en[1])]),
                         ("m3", [(riser, near_en[1]), (riser, far_en[1])]),
                         ("m2", [(riser, far_en[1]), (far_end - OVERLAP, far_en[1])])])
    drawing.pin("EN", "m2", near_end + 0.1, near_en[1] - half, riser - PAD / 2 - 0.1, near_en[1] + half)

    # supplies, VDD up the right column to the bias top rail, VSS up the left channel
    rail = WIDTH["m1"]
    shared = near_y + height
    top = bias.y + bias.height
    left, right = width - VDD_X[0], width - VDD_X[1]
    drawing.box("VDD", "m1", left, shared - rail / 2, right, top)
    drawing.box("VDD", "m1", bias.x + bias.width - 0.5, top - 0.6, right, top)
    drawing.box("VDD", "m1", near_end - OVERLAP, shared - rail / 2, right, shared + rail / 2)
    drawing.pin("VDD", "m1", left, shared + 2.0, right, shared + 3.2)
    joint = bias.y
    drawing.box("VSS", "m1", VSS_X[0], near_y, VSS_X[1], joint + 0.6)
    drawing.box("VSS", "m1", VSS_X[0], near_y, first_stage.x + OVERLAP, near_y + 0.6)
    drawing.box("VSS", "m1", VSS_X[0], joint - 0.6, buffer.x + OVERLAP, joint)
    drawing.pin("VSS", "m1", VSS_X[0], near_y + 2.0, VSS_X[1], near_y + 3.2)

    fill_implant(drawing, block, height)

    # probe labels
    drawing.label("VBN", "m2", (VBN_X + buffer.x) / 2, far_vbn[1])
    drawing.label("BGOOD", "m2", (BGOOD_X + buffer.x) / 2, buffer_bgood[1])
    drawing.label("VREF", "m2", (VREF_STUB + bias.x) / 2, bias_vref[1])
    return drawing, links


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

def abutted_pairs(stages):
    pairs = (("OUTP", "INP"), ("OUTN", "INN"))
    drives = [(f"X{stage}", f"D{stage}", pairs) for stage in range(1, stages)]
    drives.append((f"X{stages}", "XO", pairs))
    return drives


def outlines_from(leaves):
    return {name: floorplan.Outline(name, leaf.width, leaf.height) for name, (leaf, _) in leaves.items()}


def build(paths, stages=4):
    """Block plan, drawing and the link lengths, every placement rule checked."""
    found = leaves_of(paths)
    leaves = {name: leaf for name, (leaf, _) in found.items()}
    block = floorplan.plan(stages, outlines_from(found))
    check_abutment(block, leaves, abutted_pairs(stages))
    drawing, links = wire_block(block, leaves)
    check_lengths(links)
    check_mims(drawing, placed_mims(block, leaves))
    return block, drawing, links, found


def write_gds(block, drawing, found, output):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = SNAP
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    cells = {}
    for name, (_, path) in found.items():
        before = {cell.cell_index() for cell in layout.top_cells()}
        layout.read(str(path), options)
        added = [cell for cell in layout.top_cells() if cell.cell_index() not in before]
        if len(added) != 1:
            raise LewtauError(f"leaf layout {path} added {len(added)} top cells to the block, not one")
        cells[name] = added[0]
    if layout.has_cell(TOP):
        raise LewtauError(f"a leaf already holds a cell named {TOP}")
    top = layout.create_cell(TOP)

    for place in block.places:
        if place.flip_x and place.flip_y:
            trans = db.DTrans(db.DTrans.R180, db.DVector(place.x + place.width, place.y + place.height))
        elif place.flip_y:
            trans = db.DTrans(db.DTrans.M0, db.DVector(place.x, place.y + place.height))
        elif place.flip_x:
            trans = db.DTrans(db.DTrans.M90, db.DVector(place.x + place.width, place.y))
        else:
            trans = db.DTrans(db.DVector(place.x, place.y))
        top.insert(db.DCellInstArray(cells[place.leaf].cell_index(), trans))

    for shape in drawing.shapes:
        layer = layout.layer(*DRAWN[shape.layer])
        top.shapes(layer).insert(db.DBox(*shape.box))
    for net, layer, x, y, pin in drawing.labels:
        top.shapes(layout.layer(*LABEL[layer])).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
        if pin:
            top.shapes(layout.layer(*PIN[layer])).insert(db.DBox(*pin))

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    return output


def report(block, drawing, links, limit):
    lines = [f"{'wire':8s} {'length (um)':>12s}"]
    for name, length in links.items():
        lines.append(f"{name:8s} {length:12.2f}")
    spread = max(links.values()) - min(links.values())
    lines.append(f"stage wires {min(links.values()):.2f} um to {max(links.values()):.2f} um, "
                 f"{spread:.2f} um apart within {TOLERANCE} um")
    lines.append(f"hold branch of N1 to XO.HOLD {drawing.lengths['hold']:.2f} um")
    verdict = "within" if block.area <= limit else "over"
    lines.append(f"outline {block.width:.2f} um by {block.height:.2f} um = {block.area:.0f} um2, "
                 f"area row {limit:.0f} um2: {verdict}")
    return lines


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="lewtau layout ring", formatter_class=argparse.ArgumentDefaultsHelpFormatter,
                                     description="Place and wire ringN from the leaf GDS with klayout.db and write "
                                                 "its GDS; exit 1 when a placement rule fails.")
    parser.add_argument("leaves", nargs="+", help="leaf GDS files: delay_cell, out_buffer, out_buffer_dummy, bias")
    parser.add_argument("--gds", required=True, help="ring GDS to write, such as build/gds/ring4.gds")
    parser.add_argument("--stages", type=int, default=4, help="stages of the ring")
    parser.add_argument("--limits", default=floorplan.kit.LIMITS, help="limits file that holds the area row")
    arguments = parser.parse_args(argv)
    block, drawing, links, found = build(arguments.leaves, arguments.stages)
    write_gds(block, drawing, found, arguments.gds)
    print(f"ring{arguments.stages} tiled into {arguments.gds}")
    print("\n".join(report(block, drawing, links, floorplan.area_limit(arguments.limits))))
    return 0
