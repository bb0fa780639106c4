# ==============================================================================
# guard_ring.py    guard-ring rule of the protected device groups
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and limits
# ------------------------------------------------------------------------------

# sky130 GDS layer and datatype of each drawn layer
LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "licon":  (66, 44),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "via4":   (71, 44),
    "met5":   (72, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
}
REQUIRED  = ("diff", "tap", "licon", "li")

# From the tap up to metal5, each layer touching the next. Wells and
# diffusion are left out, so that only metal ties a ring to its supply.
STACK     = ("tap", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")

# Label and pin texts on each conductor
TEXTS     = {"li": (67, (5, 16)), "met1": (68, (5, 16)), "met2": (69, (5, 16)), "met3": (70, (5, 16)),
             "met4": (71, (5, 16)), "met5": (72, (5, 16))}

LIMIT_UM  = 1.0


class RuleError(Exception):
    pass


@dataclass
class Group:
    name: str
    cells: list


# ------------------------------------------------------------------------------
# Groups from the design
# ------------------------------------------------------------------------------

def design_groups(top, design_path, schematic_path=None):
    """Protected groups of a leaf as its layout generator draws them, each as the names of its device cells.

    Every MOS group that the generator draws in a tap ring of its own is
    protected: the pair of the delay cell, every MOS row of the bias, and
    the pair and every MOS row of the buffer and of its dummy pair.
    """
    from lewtau import files
    from lewtau.layout.groups import MosRow

    design = files.read_design(design_path)
    if top == "delay_cell":
        from lewtau.layout.delay_cell import DelayCell
        cell = DelayCell(design)
        cell.devices()
        names = [line.split()[1] for line in cell.script.lines if line.startswith("device delay_cell_pair_")]
        return [Group("delay_cell_pair", names)]
    if top == "bias":
        from lewtau.layout.bias import BiasCell, design_devices
        name, ports, devices = design_devices(design)
        groups = [group for group in BiasCell(name, ports, devices).groups if isinstance(group, MosRow)]
        return [Group(group.name, [cell for cell, _, _ in group.cells()]) for group in groups]
    if top in ("out_buffer", "out_buffer_dummy"):
        from lewtau.layout.out_buffer import OutBuffer, design_devices
        _, ports, devices = design_devices(design, top)
        buffer = OutBuffer(top, ports, devices)
        return [Group(group.name, [cell for cell, _, _ in group.cells()]) for group in [buffer.pair] + buffer.groups]
    raise RuleError(f"no protected groups are known for the top cell {top}")


def named_groups(texts):
    """Groups given as NAME=CELL,CELL on the command line."""
    groups = []
    for text in texts:
        name, _, cells = text.partition("=")
        cells = [cell for cell in cells.split(",") if cell]
        if not name or not cells:
            raise RuleError(f"group '{text}' must read NAME=CELL[,CELL...]")
        groups.append(Group(name, cells))
    return groups


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

class Layout:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"{path} does not exist")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"{path} is not a readable layout: {str(error).splitlines()[0]}")
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, not one")
        self.top = tops[0]
        self.present = {(info.layer, info.datatype) for info in self.layout.layer_infos()}
        missing = [name for name in REQUIRED if LAYERS[name] not in self.present]
        if missing:
            raise RuleError(f"{path} has no {', '.join(missing)} layer")
        self.regions = {name: self.region(name) for name in LAYERS}
        self.texts = self.read_texts()

    def index(self, name):
        return self.layout.find_layer(*LAYERS[name])

    def region(self, name):
        index = self.index(name)
        if index is None:
            return db.Region()
        region = db.Region(db.RecursiveShapeIterator(self.layout, self.top, index))
        region.merge()
        return region

    def read_texts(self):
        """(conductor, text, point) of every label on a conductor."""
        result = []
        for conductor, (layer, datatypes) in TEXTS.items():
            for datatype in datatypes:
                index = self.layout.find_layer(layer, datatype)
                if index is None:
                    continue
                shapes = db.RecursiveShapeIterator(self.layout, self.top, index)
                while not shapes.at_end():
                    shape = shapes.shape()
                    if shape.is_text():
                        text = shape.text.transformed(shapes.trans())
                        result.append((conductor, text.string, text.trans.disp))
                    shapes.next()
        return result

    def diffusion_by_cell(self):
        """Diffusion of each cell placed in the top cell; diffusion of the top cell itself goes under ''."""
        result = {}
        shapes = db.RecursiveShapeIterator(self.layout, self.top, self.index("diff"))
        while not shapes.at_end():
            path = shapes.path()
            owner = self.layout.cell(path[0].inst().cell_index).name if path else ""
            shape = shapes.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                result.setdefault(owner, db.Region()).insert(shape.polygon.transformed(shapes.trans()))
            shapes.next()
        return result

    def net_names(self, seed):
        """Names of the labels on the conductors that metal joins to the seed region on tap."""
        reached = {name: db.Region() for name in STACK}
        reached["tap"] = self.regions["tap"].interacting(seed)
        grown = True
        while grown:
            grown = False
            for lower, upper in zip(STACK, STACK[1:]):
                for source, target in ((lower, upper), (upper, lower)):
                    if reached[source].is_empty():
                        continue
                    found = reached[target] + self.regions[target].interacting(reached[source])
                    found.merge()
                    if found.count() > reached[target].count():
                        reached[target] = found
                        grown = True
        names = set()
        for conductor, string, point in self.texts:
            if reached[conductor].interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count():
                names.add(string)
        return names


# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------

def hole_regions(polygon):
    for index in range(polygon.holes()):
        yield db.Region(db.Polygon(list(polygon.each_point_hole(index))))


def check_group(layout, group, diffusion):
    """Reasons why the group fails, empty when it passes, and a note on the ring for a pass."""
    if not group.cells:
        return ["the group names no device cells"], ""
    owned = db.Region()
    for cell in group.cells:
        if cell not in diffusion:
            return [f"no diffusion of cell {cell} in the layout"], ""
        owned += diffusion[cell]
    owned.merge()
    if owned.is_empty():
        return ["the group's cells hold no diffusion"], ""
    others = db.Region()
    for cell, region in diffusion.items():
        if cell not in group.cells:
            others += region
    others.merge()

    # polarity from the well
    nwell = layout.regions["nwell"]
    inside = (owned - nwell).is_empty()
    outside = (owned & nwell).is_empty()
    if inside == outside:
        return ["the group's diffusion lies partly in an n-well, so its polarity is undecided"], ""
    polarity, implant, supply, wrong = ("p", "nsdm", "VDD", "VSS") if inside else ("n", "psdm", "VSS", "VDD")
    needed = f"{'n-tap' if polarity == 'p' else 'p+ tap'} ring on {supply}"

    # innermost closed ring: the tap polygon whose smallest hole holds the group
    best = None
    for polygon in layout.regions["tap"].each():
        for hole in hole_regions(polygon):
            if (owned - hole).is_empty():
                area = hole.area()
                if best is None or area < best[0]:
                    best = (area, polygon, hole)
    if best is None:
        reasons = ["no closed tap ring around the group"]
        near = db.Region(owned.bbox().enlarged(round(LIMIT_UM / layout.layout.dbu)))
        if not layout.regions["tap"].interacting(near).is_empty():
            reasons.append("the tap within 1 um of the group is open, as a ring with a gap")
        return reasons, ""
    _, polygon, hole = best
    ring = db.Region(polygon)
    reasons = []

    # licon and li along the ring
    if (layout.regions["licon"] & ring).is_empty():
        reasons.append("the ring has no licon")
    li_closed = any((owned - li_hole).is_empty()
                    for li in layout.regions["li"].interacting(ring).each() for li_hole in hole_regions(li))
    if not li_closed:
        reasons.append("the ring's li does not close around the group")

    # no other device inside
    foreign = others & hole
    if not foreign.is_empty():
        owners = sorted(cell or "the top cell" for cell, region in diffusion.items()
                        if cell not in group.cells and not (region & hole).is_empty())
        reasons.append(f"the ring also encloses diffusion of {', '.join(owners)}")

    # distance of the inner edge to the group
    inner, body = hole.bbox(), owned.bbox()
    gaps = {"left": body.left - inner.left, "bottom": body.bottom - inner.bottom,
            "right": inner.right - body.right, "top": inner.top - body.top}
    side = max(gaps, key=gaps.get)
    gap = gaps[side] * layout.layout.dbu
    if gap > LIMIT_UM + 1e-9:
        reasons.append(f"the ring lies {gap:.3f} um from the group on its {side} side, over {LIMIT_UM} um")

    # tap kind and supply
    kind, other_kind = ("n-tap", "p+ tap") if polarity == "p" else ("p+ tap", "n-tap")
    other_implant = "psdm" if implant == "nsdm" else "nsdm"
    if not (ring & layout.regions[other_implant]).is_empty():
        whole = "" if (ring - layout.regions[other_implant]).is_empty() else "partly "
        reasons.append(f"the ring is {whole}{other_kind}, and {'a PMOS' if polarity == 'p' else 'an NMOS'} group "
                       f"needs {'an' if polarity == 'p' else 'a'} {needed}")
    elif not (ring - layout.regions[implant]).is_empty():
        reasons.append(f"the ring is not all {kind}")
    elif polarity == "p" and not (ring - nwell).is_empty():
        reasons.append("the n-tap ring is not inside an n-well")
    elif polarity == "n" and not (ring & nwell).is_empty():
        reasons.append("the p+ tap ring lies in an n-well")
    names = layout.net_names(ring)
    if supply not in names:
        reasons.append(f"the ring reaches no {supply} by metal" + (f" (it reaches {', '.join(sorted(names))})"
                                                                  if names else ""))
    if wrong in names:
        reasons.append(f"the ring reaches {wrong} by metal")
    note = f"{kind} ring on {supply}, {gap:.3f} um out at most ({side})"
    return reasons, note


def run(gds, groups_of, out=sys.stdout):
    """Check every group; returns the number of failures, a failure to decide counting as one."""
    name = Path(gds).stem
    try:
        layout = Layout(gds)
        name = layout.top.name
        groups = groups_of(layout.top.name)
        if not groups:
            raise RuleError("no protected groups to check")
        for label in ("VSS", "VDD"):
            if not any(string == label for _, string, _ in layout.texts):
                raise RuleError(f"{gds} has no {label} label")
        diffusion = layout.diffusion_by_cell()
    except Exception as error:
        print(f"{name:<18} FAIL  cannot decide: {error}", file=out)
        return 1
    failures = 0
    for group in groups:
        try:
            reasons, note = check_group(layout, group, diffusion)
        except Exception as error:
            reasons, note = [f"cannot decide: {error}"], ""
        if reasons:
            failures += 1
            print(f"{name:<18} {group.name:<22} FAIL  {'; '.join(reasons)}", file=out)
        else:
            print(f"{name:<18} {group.name:<22} pass  {note}", file=out)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="guard_ring.py",
                                     description="Check that every protected group of a leaf layout sits in a "
                                                 "closed tap ring of its own, within 1 um, tied to its supply.")
    parser.add_argument("gds", help="leaf layout, such as build/gds/delay_cell.gds")
    parser.add_argument("--design", help="design file of the leaf, which names its protected groups")
    parser.add_argument("--group", action="append", default=[], metavar="NAME=CELL,CELL",
                        help="a protected group given by the device cells placed in the top cell")
    arguments = parser.parse_args(argv)
    if bool(arguments.design) == bool(arguments.group):
        parser.error("give either --design or --group")

    def groups_of(top):
        if arguments.design:
            return design_groups(top, arguments.design)
        return named_groups(arguments.group)

    failures = run(arguments.gds, groups_of)
    print(f"guard ring: {'FAIL' if failures else 'PASS'}, {failures} group(s) failed in {arguments.gds}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
