# ==============================================================================
# guard_ring_cases.py    generator of the guard-ring rule's case layouts
# ==============================================================================

# The tests call write_case() to draw each case as a small GDS into their own
# folder; no GDS is committed. The pair is the cells pair_low and pair_high,
# each a 4 um by 1 um diffusion, stacked 1 um apart, so that the group spans
# (0, 0) to (4, 3) um. The tail cell is a 1 um square of diffusion.

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "met1_label": (68, 5), "nsdm": (93, 44), "psdm": (94, 20),
}

TAP_WIDTH     = 0.17
IMPLANT_GROW  = 0.125
WELL_GROW     = 0.2
VSS_Y         = -6.0
VDD_Y         = 9.0
RAIL_HALF     = 0.3
RAIL_X        = (-6.0, 12.0)
GROUP_BOX     = (0.0, 0.0, 4.0, 3.0)
TAIL_AWAY     = (6.0, 0.0, 7.0, 1.0)
TAIL_INSIDE   = (4.3, 0.0, 4.8, 1.0)
OUTER_GAP     = 3.0
GAP_LENGTH    = 0.3


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("case")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, cell, layer, x0, y0, x1, y1):
        cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def device(self, name, box, polarity):
        cell = self.layout.create_cell(name)
        self.box(cell, "diff", *box)
        self.box(cell, "nsdm" if polarity == "n" else "psdm", box[0] - IMPLANT_GROW, box[1] - IMPLANT_GROW,
                 box[2] + IMPLANT_GROW, box[3] + IMPLANT_GROW)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))

    def rails(self):
        for name, y in (("VSS", VSS_Y), ("VDD", VDD_Y)):
            self.box(self.top, "met1", RAIL_X[0], y - RAIL_HALF, RAIL_X[1], y + RAIL_HALF)
            self.top.shapes(self.index["met1_label"]).insert(db.DText(name, db.DTrans(db.DVector(0.0, y))))

    def ring(self, inner, kind, tie, gap=False, li_gap=False, licons=True):
        """A tap ring whose inner edge is the box inner, of kind 'p' (p+ tap) or 'n' (n-tap in an n-well)."""
        x0, y0, x1, y1 = inner
        width = TAP_WIDTH
        sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
                 (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
        if gap:
            middle = (x0 + x1) / 2
            top = sides.pop(1)
            sides += [(top[0], top[1], middle - GAP_LENGTH / 2, top[3]),
                      (middle + GAP_LENGTH / 2, top[1], top[2], top[3])]
        for index, side in enumerate(sides):
            self.box(self.top, "tap", *side)
            if li_gap and index == 2:
                middle = (side[1] + side[3]) / 2
                self.box(self.top, "li", side[0], side[1], side[2], middle - GAP_LENGTH / 2)
                self.box(self.top, "li", side[0], middle + GAP_LENGTH / 2, side[2], side[3])
            else:
                self.box(self.top, "li", *side)
            self.box(self.top, "psdm" if kind == "p" else "nsdm", side[0] - IMPLANT_GROW, side[1] - IMPLANT_GROW,
                     side[2] + IMPLANT_GROW, side[3] + IMPLANT_GROW)
            if kind == "n":
                self.box(self.top, "nwell", side[0] - WELL_GROW, side[1] - WELL_GROW, side[2] + WELL_GROW,
                         side[3] + WELL_GROW)
        for x in (x0 + 0.5, (x0 + x1) / 2, x1 - 0.5) if licons else ():
            self.box(self.top, "licon", x - 0.085, y0 - width, x + 0.085, y0)

        # tie from the bottom side down to VSS, or from the top side up to VDD
        if tie == "VSS":
            self.box(self.top, "mcon", x1 - 0.6, y0 - width, x1 - 0.43, y0)
            self.box(self.top, "met1", x1 - 0.65, VSS_Y, x1 - 0.38, y0 + 0.03)
        elif tie == "VDD":
            self.box(self.top, "mcon", x1 - 0.6, y1, x1 - 0.43, y1 + width)
            self.box(self.top, "met1", x1 - 0.65, y1 - 0.03, x1 - 0.38, VDD_Y)

    def write(self, path):
        self.layout.write(str(path))
        return path


def write_case(path, polarity="n", gaps=(0.5, 0.5, 0.5, 0.5), kind=None, tie=None, gap=False, tail_inside=False,
               rings=1, outer=None, outer_tie=None, li_gap=False, licons=True):
    """One case layout. gaps are the left, bottom, right and top distances of the ring's inner edge from the
    group; kind and tie default to the right ones for the polarity. rings=0 draws no pair ring, and outer
    ('p' or 'n') adds a ring that encloses the tail too. li_gap opens the li of the left side, and licons
    false leaves the ring without contacts."""
    case = Case()
    case.rails()
    case.device("pair_low", (0.0, 0.0, 4.0, 1.0), polarity)
    case.device("pair_high", (0.0, 2.0, 4.0, 3.0), polarity)
    case.device("tail", TAIL_INSIDE if tail_inside else TAIL_AWAY, "n")
    if polarity == "p":
        x0, y0, x1, y1 = GROUP_BOX
        case.box(case.top, "nwell", x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)

    kind = kind or ("p" if polarity == "n" else "n")
    tie = tie or ("VSS" if kind == "p" else "VDD")
    x0, y0, x1, y1 = GROUP_BOX
    left, bottom, right, top = gaps
    if rings:
        case.ring((x0 - left, y0 - bottom, x1 + right, y1 + top), kind, None if tie == "none" else tie, gap,
                  li_gap, licons)
    if outer:
        span = (x0 - OUTER_GAP, y0 - OUTER_GAP, TAIL_AWAY[2] + OUTER_GAP, y1 + OUTER_GAP)
        case.ring(span, outer, outer_tie or ("VSS" if outer == "p" else "VDD"))
    return case.write(path)


def write_without(path, layer):
    """The clean case with every shape of one layer left out."""
    case = Case()
    case.rails()
    case.device("pair_low", (0.0, 0.0, 4.0, 1.0), "n")
    case.device("pair_high", (0.0, 2.0, 4.0, 3.0), "n")
    case.device("tail", TAIL_AWAY, "n")
    case.ring((-0.5, -0.5, 4.5, 3.5), "p", "VSS")
    case.layout.delete_layer(case.index[layer])
    return case.write(path)
