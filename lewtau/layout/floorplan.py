# ==============================================================================
# floorplan.py    block floor plan of a ring from its leaf outlines
# ==============================================================================

import argparse
import math
from dataclasses import dataclass
from pathlib import Path

from lewtau import LewtauError, kit

# ------------------------------------------------------------------------------
# Block frame, um
# ------------------------------------------------------------------------------

# A side channel holds the turn-around links of the fold, the VBN, EN, BGOOD
# and hold risers, and the supply straps. The bias is narrower than the block
# by a column at each side, where its lanes and its VDD rail are reached
# without crossing its own metal3 and metal4. The column is 2.45 um, not the
# 2.1 um that the wiring needs, because Magic's resistance extraction of the
# bias packed 127.95, 127.6 or 129.0 um wide, or flipped about its horizontal
# axis, leaves the VSS node of two PNPs of its array unconnected. At 127.25 um
# and at 125.15 um in its own orientation the extraction matches.
CHANNEL       = 4.2
COLUMN        = 2.45
GRID          = 0.05
BUDGET_UM2    = 12000.0
BIAS_BUDGET   = 8500.0
AREA_ROW      = "area"

DELAY_CELL    = "delay_cell"
BUFFER        = "out_buffer"
DUMMY         = "out_buffer_dummy"
BIAS          = "bias"
ROW_LEAVES    = (DELAY_CELL, BUFFER, DUMMY)
LEAVES        = ROW_LEAVES + (BIAS,)


@dataclass(frozen=True)
class Outline:
    name: str
    width: float
    height: float


@dataclass
class Place:
    instance: str
    leaf: str
    x: float
    y: float
    width: float
    height: float
    flip_x: bool = False
    flip_y: bool = False

    @property
    def area(self):
        return self.width * self.height


@dataclass
class Plan:
    stages: int
    places: list
    width: float
    height: float

    @property
    def area(self):
        return self.width * self.height

    @property
    def leaf_area(self):
        return sum(place.area for place in self.places)

    @property
    def channel_share(self):
        return 1.0 - self.leaf_area / self.area

    def place(self, instance):
        for place in self.places:
            if place.instance == instance:
                return place
        raise LewtauError(f"the floor plan has no instance {instance}")


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


# ------------------------------------------------------------------------------
# Leaf outlines
# ------------------------------------------------------------------------------

def read_top(path):
    """Layout and the one top cell of a leaf GDS file, which must not be empty."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise LewtauError(f"leaf layout {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LewtauError(f"leaf layout {path} cannot be read: {str(error).splitlines()[0]}") from error
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise LewtauError(f"leaf layout {path} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise LewtauError(f"leaf layout {path} has an empty top cell {tops[0].name}")
    return layout, tops[0]


def read_outline(path):
    """Name and size of the one top cell of a GDS file."""
    _, top = read_top(path)
    box = top.dbbox()
    return Outline(top.name, round(box.width(), 3), round(box.height(), 3))


def outlines_of(paths, needed=LEAVES):
    """Outlines by leaf name; every needed leaf exactly once."""
    found = {}
    for path in paths:
        outline = read_outline(path)
        if outline.name in found:
            raise LewtauError(f"leaf {outline.name} is given twice")
        found[outline.name] = outline
    missing = [name for name in needed if name not in found]
    if missing:
        raise LewtauError(f"the floor plan needs the leaf layouts of {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Folded rows
# ------------------------------------------------------------------------------

def fold(stages, outlines):
    """Instances of the two facing rows, each listed left to right.

    Stages 1 to ceil(N / 2) run left to right in the near row and the rest
    right to left in the far row, each followed by its dummy pair, so that
    every link between stages in a row crosses one dummy. The last stage
    drives the buffer at the far row's left end.
    """
    if stages < 2:
        raise LewtauError(f"a ring needs at least two stages, not {stages}")
    heights = {outlines[name].height for name in ROW_LEAVES}
    if len(heights) != 1:
        raise LewtauError("the row leaves " + ", ".join(f"{name} {outlines[name].height} um" for name in ROW_LEAVES)
                          + " differ in height, so their rails cannot abut")
    near_count = math.ceil(stages / 2)
    near, far = [], []
    for stage in range(1, stages + 1):
        row = near if stage <= near_count else far
        row.append((f"X{stage}", DELAY_CELL))
        row.append((f"D{stage}", DUMMY) if stage < stages else ("XO", BUFFER))
    far.reverse()
    return near, far


def row_width(row, outlines):
    return sum(outlines[leaf].width for _, leaf in row)


def row_spans(stages, outlines):
    """Left ends of the near and far rows and the width that they span.

    The far row ends above the output edge of the last near stage, so that
    both turn-around links run straight up, and the buffer overhangs the
    near row at the left.
    """
    near, far = fold(stages, outlines)
    turn = sum(outlines[leaf].width for _, leaf in near[:-1])
    far_left = turn - row_width(far, outlines)
    left = min(0.0, far_left)
    right = max(row_width(near, outlines), turn)
    return round(-left, 3), round(far_left - left, 3), round(right - left, 3)


def bias_width(stages, outlines):
    """Width that the bias takes so that it spans the rows and channels less a column at each side."""
    return snap_up(row_spans(stages, outlines)[2] + 2 * CHANNEL - 2 * COLUMN)


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

def plan(stages, outlines):
    """Near row at the bottom, the far row flipped onto the shared VDD rail, and the bias on top of
    the far row's VSS rail in its own orientation."""
    near, far = fold(stages, outlines)
    bias = outlines[BIAS]
    near_left, far_left, span = row_spans(stages, outlines)
    width = snap_up(max(span + 2 * CHANNEL, bias.width + 2 * COLUMN))
    row_height = outlines[DELAY_CELL].height

    places = []
    for index, (row, left) in enumerate(((near, near_left), (far, far_left))):
        x = CHANNEL + left
        y = index * row_height
        for instance, leaf in row:
            outline = outlines[leaf]
            places.append(Place(instance, leaf, round(x, 3), round(y, 3), outline.width, outline.height,
                                flip_x=index == 1, flip_y=index == 1))
            x += outline.width
    places.append(Place("XB", BIAS, COLUMN, round(2 * row_height, 3), bias.width, bias.height))
    return Plan(stages, places, width, round(bias.height + 2 * row_height, 3))


def area_limit(limits=kit.LIMITS):
    low, high = kit.spec_bounds(AREA_ROW, limits)
    if high is None:
        raise LewtauError(f"the {AREA_ROW} row of {limits} has no maximum")
    return high


def report(block, limit):
    """Lines of the floor plan table and the verdict against the area row."""
    lines = [f"{'instance':10s} {'leaf':18s} {'x (um)':>8s} {'y (um)':>8s} {'w (um)':>8s} {'h (um)':>8s}  flip"]
    for place in block.places:
        flips = "".join(axis for axis, flipped in (("x", place.flip_x), ("y", place.flip_y)) if flipped) or "-"
        lines.append(f"{place.instance:10s} {place.leaf:18s} {place.x:8.2f} {place.y:8.2f} {place.width:8.2f} "
                     f"{place.height:8.2f}  {flips}")
    lines.append(f"outline {block.width:.2f} um by {block.height:.2f} um = {block.area:.0f} um2, "
                 f"leaves {block.leaf_area:.0f} um2, channels {100 * block.channel_share:.1f}%")
    bias = block.place("XB")
    for label, area, budget in (("bias budget", bias.area, BIAS_BUDGET), ("block budget", block.area, BUDGET_UM2)):
        lines.append(f"{label} {budget:.0f} um2: {'within' if area <= budget else 'over'} "
                     f"by {abs(budget - area):.0f} um2")
    verdict = "within" if block.area <= limit else "over"
    lines.append(f"area row {limit:.0f} um2: {verdict} by {abs(limit - block.area):.0f} um2")
    return lines, verdict == "within"


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="lewtau floorplan ring",
                                     formatter_class=argparse.ArgumentDefaultsHelpFormatter,
                                     description="Print the block floor plan of ringN from the leaf layouts and "
                                                 "judge its outline against the area row; exit 1 when over it.")
    parser.add_argument("leaves", nargs="+", help="leaf GDS files: delay_cell, out_buffer, out_buffer_dummy, bias")
    parser.add_argument("--stages", type=int, default=4, help="stages of the ring")
    parser.add_argument("--limits", default=kit.LIMITS, help="limits file that holds the area row")
    arguments = parser.parse_args(argv)
    block = plan(arguments.stages, outlines_of(arguments.leaves))
    lines, within = report(block, area_limit(arguments.limits))
    print(f"ring{arguments.stages} floor plan")
    print("\n".join(lines))
    return 0 if within else 1
