# ==============================================================================
# bias.py    Magic script of the bias cell layout
# ==============================================================================

import argparse
import math
import random
from pathlib import Path

import numpy as np

from lewtau import LewtauError, files
from lewtau.layout import floorplan
from lewtau.layout.groups import (MIM, MIM_M3_SPACE, MIM_SIDE, MIN_FINGER_W, MIN_SHARED_L, MOS_KINDS, PNP,
                                  RES_KINDS, RES_MARGIN, RES_WIDEN, Capacitor, Finger, MosRow, Piece, PnpArray,
                                  ResistorBlock, Segment, Strip, arrange_shared, chains_of, fingers_of, runs_of,
                                  skyline)
from lewtau.layout.magic import PREAMBLE, RES_END, RES_WIDTHS, TAP_HALF, Script, size, write_script
from lewtau.layout.router import (GRID_X, GRID_Y, LANE_ROW, PITCH, SUPPLIES, TRACK, VSS_ROW, WIRE, Candidate, Router,
                                  Terminal, grid_span, grid_up, row_terminal)
from lewtau.layout.subckt import check_schematic, number, parse_subckt
from lewtau.schematic import bias as schematic

# ------------------------------------------------------------------------------
# Cell frame, um
# ------------------------------------------------------------------------------

# The rails, the ring inset and the EN and VBN lines match the delay cell,
# so that the bias abuts a row of stages. The pins of the other ports sit in
# lanes on the left edge just above the lines.
RAIL_WIDTH    = 0.6
RING_INSET    = 0.3
LINES         = {"EN": 1.0, "VBN": 1.5}
LINE_WIDTH    = 0.3
PIN_LENGTH    = 1.6
EDGE          = 1.2
GROUP_GAP     = 0.35
WELL_GAP      = 1.4
ASPECT        = 2.0
PACK_TRIES    = 2000
PACK_SEED     = 20
CLIMBS        = 8
SWAPS         = 4000


def design_devices(design):
    """The bias subcircuit as the netlister writes it from the design, so with the design's sizes."""
    return parse_subckt(schematic.render(design), "the bias design")


# ------------------------------------------------------------------------------
# Packing
# ------------------------------------------------------------------------------

def free_packing(slots, floor):
    """Slots packed at the strip width that gives the least area within the aspect limit.

    floor(columns) gives the skyline's starting line for a strip width.
    """
    slots = sorted(slots, key=lambda slot: (-slot[2], -slot[1]))
    widest = max(slot[1] for slot in slots)
    area = sum(slot[1] * slot[2] for slot in slots)
    best = None
    for width in range(widest, max(widest, int(2.5 * math.sqrt(area))) + 1):
        places, height = skyline(slots, width, floor(width))
        used = max(x + slot[1] for slot, (x, _) in zip(slots, places))
        score = (max(used, height) > ASPECT * min(used, height), used * height, abs(used - height))
        if best is None or score < best[0]:
            best = (score, places)
    return slots, best[1]


def width_packing(slots, columns, floor=None, tries=PACK_TRIES):
    """Slots packed into a strip of the given columns at the least height.

    The orders tried are the slots by height, width, area and longest side,
    then a fixed number of seeded shuffles. The lowest few are then improved
    by seeded swaps of two slots, and the lowest result is kept. Returns the
    ordered slots and their places, or None for places when a slot is wider
    than the strip.
    """
    if max(slot[1] for slot in slots) > columns:
        return slots, None
    keys = (lambda slot: (-slot[2], -slot[1]), lambda slot: (-slot[1], -slot[2]),
            lambda slot: -slot[1] * slot[2], lambda slot: -max(slot[1], slot[2]))
    orders = [sorted(slots, key=key) for key in keys]
    shuffler = random.Random(PACK_SEED)
    for _ in range(tries):
        order = list(slots)
        shuffler.shuffle(order)
        orders.append(order)
    ranked = sorted((skyline(order, columns, floor)[1], index) for index, order in enumerate(orders))

    # swaps of two slots from each of the best starts, each kept where the height does not grow
    best = None
    for _, index in ranked[:CLIMBS]:
        order = list(orders[index])
        places, current = skyline(order, columns, floor)
        for _ in range(SWAPS):
            first, second = shuffler.randrange(len(order)), shuffler.randrange(len(order))
            order[first], order[second] = order[second], order[first]
            trial_places, trial = skyline(order, columns, floor)
            if trial <= current:
                current, places = trial, trial_places
            else:
                order[first], order[second] = order[second], order[first]
        if best is None or current < best[0]:
            best = (current, list(order), places)
    return best[1], best[2]


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

# The fixed-layout generators place their kit cell at the box, which a cell
# just loaded has not got, so the box is set first.
PROCS = """
proc nring {x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    sky130::nwell_draw
}

proc fixed {cell kind} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${kind}_draw [sky130::${kind}_defaults]
}
"""


class BiasCell:
    def __init__(self, name, ports, devices, width=None):
        self.name = name
        self.target_width = width
        self.ports = ports
        self.devices = devices
        known = set(MOS_KINDS) | set(RES_KINDS) | {PNP, MIM}
        unknown = sorted({device.model for device in devices} - known)
        if unknown:
            raise LewtauError(f"the bias layout draws no {', '.join(unknown)}")
        for port in SUPPLIES:
            if port not in ports:
                raise LewtauError(f"the bias subcircuit has no {port} port")

        self.groups = []
        self.build_pnp()
        self.build_resistors()
        self.build_mos()

    def layout(self):
        # Capacitors go over the other groups where they leave every terminal
        # reachable, and take a place of their own otherwise. A capacitor
        # over the groups also walls off metal3 and metal4, so where the
        # router finds no path the largest one left moves out of the way.
        widened = set()
        while True:
            self.floorplan()
            self.overlays = []
            for capacitor in self.capacitors:
                if capacitor in self.groups:
                    continue
                if not self.overlay(capacitor):
                    if capacitor.name not in widened and self.widen(capacitor):
                        widened.add(capacitor.name)
                    else:
                        self.groups.append(capacitor)
                    break
                self.overlays.append(capacitor)
            else:
                try:
                    self.route()
                    break
                except LewtauError:
                    if not self.overlays:
                        raise
                    self.groups.append(self.overlays[0])

    # --------------------------------------------------------------------------
    # Groups
    # --------------------------------------------------------------------------

    def build_pnp(self):
        units = [device for device in self.devices if device.model == PNP]
        capacitors = [device for device in self.devices if device.model == MIM]
        self.pnp = None
        if units:
            grounds = {net for device in units for net in device.nets[:2]}
            emitters = {}
            for device in units:
                emitters.setdefault(device.nets[2], []).append(device.name)
            counts = sorted(len(names) for names in emitters.values())
            if counts != [1, 8] or grounds != {"VSS"}:
                raise LewtauError("the PNP array needs one unit and eight units on two emitters, "
                                  "with every collector and base on VSS")
            unit_net = next(net for net, names in emitters.items() if len(names) == 1)
            outer_net = next(net for net, names in emitters.items() if len(names) == 8)
            self.pnp = PnpArray(emitters[unit_net][0], emitters[outer_net], unit_net, outer_net, grounds.pop())
            self.groups.append(self.pnp)

        self.capacitors = []
        for device in sorted(capacitors, key=lambda d: -number(d, "w") * number(d, "l")):
            w, l = number(device, "w"), number(device, "l")
            if min(w, l) < MIM_SIDE:
                raise LewtauError(f"{device.name} side {min(w, l)} um is below the kit's {MIM_SIDE} um")
            capacitor = Capacitor(device.name, w, l, device.nets[0], device.nets[1])
            self.capacitors.append(capacitor)

    def build_resistors(self):
        resistors = [device for device in self.devices if device.model in RES_KINDS]
        if not resistors:
            return
        external = set(self.ports)
        for device in self.devices:
            if device.model not in RES_KINDS:
                external.update(device.nets)
        for device in resistors:
            if size(number(device, "w")) not in RES_WIDTHS:
                raise LewtauError(f"resistor {device.name} width {number(device, 'w')} um is not one of the "
                                  f"kit widths {', '.join(str(k) for k in RES_WIDTHS)}")
        chains = chains_of(resistors, external)

        # one block for each width and implant, since rpm and urpm regions of
        # neighbouring strips must either overlap widely or stay 0.84 um apart
        widths = {device.name: size(number(device, "w")) for device in resistors}
        blocks = {}
        for chain in chains:
            for run in runs_of(chain):
                key = (widths[run[0].piece.device], run[0].piece.model)
                blocks.setdefault(key, []).append(run)
        heads = {}
        for device in resistors:
            for net in device.nets[:2]:
                heads[net] = heads.get(net, 0) + 1

        for index, ((w, model), runs) in enumerate(sorted(blocks.items())):
            longest = max(strip.piece.length for run in runs for strip in run)
            signatures = {}
            for run in runs:
                signatures.setdefault(tuple(size(strip.piece.l) for strip in run), []).append(run)

            # matched runs interleaved strip by strip, the largest set in the middle
            order = []
            ranked = sorted(signatures.items(), key=lambda item: (-len(item[1]) * len(item[0]), item[0]))
            for rank, (_, members) in enumerate(ranked):
                members.sort(key=lambda run: run[0].piece.device)
                woven = [strip for level in zip(*members) for strip in level]
                order = order + woven if rank % 2 else woven + order
            dummy = Piece("", model, size(longest - 2 * RES_END), "VSS", "VSS")
            strips = [Strip(dummy)] + order + [Strip(dummy)]
            self.groups.append(ResistorBlock(f"bias_r{index}", w, strips, heads, external))

    def build_mos(self):
        transistors = [device for device in self.devices if device.model in MOS_KINDS]
        keyed = {}
        for device in transistors:
            nf = int(number(device, "nf", 1))
            w, l = size(number(device, "w") / nf), size(number(device, "l"))
            if w < MIN_FINGER_W:
                raise LewtauError(f"{device.name} finger width {w} um is below the kit's {MIN_FINGER_W} um")
            if l < MOS_KINDS[device.model][3]:
                raise LewtauError(f"{device.name} length {l} um is below the kit's {MOS_KINDS[device.model][3]} um")
            key = (device.model, w, l, device.nets[2], device.nets[3])
            # MOS capacitors of each gate net get a row of their own, with no
            # end dummies, since a capacitor needs no matched edge
            if device.nets[0] == device.nets[2]:
                key += (device.nets[1],)
            keyed.setdefault(key, []).append(device)

        rows = {}
        singles = {}
        for key, members in keyed.items():
            model, w, l, source, bulk = key[:5]
            polarity = MOS_KINDS[model][0]
            ring = "VSS" if polarity == "n" else "VDD"
            if bulk != ring:
                raise LewtauError(f"{members[0].name} bulk {bulk} is not the {ring} of its tap ring")
            fingers = sum(fingers_of(device) for device in members)
            if fingers < 2:
                singles.setdefault(model, []).append(members[0])
                continue
            if l < MIN_SHARED_L:
                segments = [Segment(w, l, [Finger(device.name, device.nets[1], device.nets[0], source)])
                            for device in members for _ in range(fingers_of(device))]
            else:
                capacitor = all(device.nets[0] == device.nets[2] for device in members)
                segments = [Segment(w, l, fingers) for fingers in arrange_shared(members, source, not capacitor)]
            rows.setdefault(model, []).append(segments)

        index = 0
        for model in sorted(rows, key=lambda m: (MOS_KINDS[m][0], m)):
            for segments in rows[model]:
                self.groups.append(MosRow(f"bias_m{index}", model, segments))
                index += 1
        for model in sorted(singles, key=lambda m: (MOS_KINDS[m][0], m)):
            segments = []
            for device in sorted(singles[model], key=lambda d: d.name):
                nf = int(number(device, "nf", 1))
                w, l = size(number(device, "w") / nf), size(number(device, "l"))
                segments.append(Segment(w, l, [Finger(device.name, device.nets[1], device.nets[0], device.nets[2])]))
            self.groups.append(MosRow(f"bias_m{index}", model, segments))
            index += 1

    # --------------------------------------------------------------------------
    # Floor plan
    # --------------------------------------------------------------------------

    def floorplan(self):
        self.lines = [port for port in self.ports if port in LINES]
        self.lanes = [port for port in self.ports if port not in SUPPLIES and port not in LINES]
        # groups start above the lines, and above the pin lanes only at the left edge
        lane_top = Router.y(LANE_ROW + len(self.lanes) - 1) + TRACK / 2 + GROUP_GAP
        line_top = max([LINES[port] + LINE_WIDTH / 2 for port in self.lines] + [RAIL_WIDTH]) + GROUP_GAP

        # slots on the grid: each anchor sits on a node, the slot takes the gap on its right and top
        slots = []
        for group in self.groups:
            left, bottom, right, top = group.bounds()
            gap = WELL_GAP if group.well else GROUP_GAP
            shift_x = math.ceil(-left / PITCH - 1e-6)
            shift_y = math.ceil(-bottom / PITCH - 1e-6)
            width = math.ceil((shift_x * PITCH + right + gap) / PITCH - 1e-6)
            height = math.ceil((shift_y * PITCH + top + gap) / PITCH - 1e-6)
            slots.append((group, width, height, shift_x, shift_y))

        origin_x = grid_up(EDGE, GRID_X) - GRID_X
        origin_y = grid_up(line_top, GRID_Y) - GRID_Y
        lane_columns = math.ceil((PIN_LENGTH + GROUP_GAP - GRID_X - origin_x) / PITCH - 1e-6)
        lane_rows = math.ceil((lane_top - GRID_Y - origin_y) / PITCH - 1e-6) if self.lanes else 0

        def floor(columns):
            return [(0, lane_columns, lane_rows), (lane_columns, columns - lane_columns, 0)]

        if self.target_width is None:
            slots, places = free_packing(slots, floor)
        else:
            columns = math.floor((self.target_width - EDGE - GRID_X - origin_x) / PITCH + 1e-6)
            slots, places = width_packing(slots, columns, floor(columns))
            if places is None:
                widest = max(slot[1] for slot in slots) * PITCH + GRID_X + origin_x + EDGE
                raise LewtauError(f"the bias outline {self.target_width} um wide is narrower than its widest "
                                  f"group, which needs {widest:.2f} um")

        right = top = 0.0
        for (group, width, height, shift_x, shift_y), (x, y) in zip(slots, places):
            group.place(round(GRID_X + origin_x + (x + shift_x) * PITCH, 3),
                        round(GRID_Y + origin_y + (y + shift_y) * PITCH, 3))
            right, top = max(right, group.right), max(top, group.top)

        self.width = math.ceil((right + EDGE) / 0.05 - 1e-6) * 0.05
        if self.target_width is not None:
            self.width = self.target_width
        self.height = grid_up(top + EDGE, GRID_Y) + RAIL_WIDTH / 2
        self.vdd_row = Router.row_of(self.height - RAIL_WIDTH / 2)

    # --------------------------------------------------------------------------
    # Routing
    # --------------------------------------------------------------------------

    def overlay(self, capacitor):
        """Place a capacitor over the groups where it removes the fewest terminal candidates."""
        points = [(c.column, c.row, index) for index, terminal in enumerate(self.frame_terminals())
                  for c in terminal.candidates]
        xs = np.array([Router.x(p[0]) for p in points])
        ys = np.array([Router.y(p[1]) for p in points])
        owners = np.array([p[2] for p in points])
        totals = np.bincount(owners)
        reach = MIM_M3_SPACE + WIRE / 2
        placed = [other for other in self.capacitors if other in self.groups or other in self.overlays]
        others = [(o.left - reach, o.bottom - reach, o.right + reach, o.top + reach) for o in placed]

        capacitor.place(GRID_X, GRID_Y)
        left, bottom = capacitor.left - GRID_X, capacitor.bottom - GRID_Y
        right, top = capacitor.right - GRID_X, capacitor.top - GRID_Y
        floor = Router.y(LANE_ROW + len(self.lanes)) + reach
        best = None
        for x in grid_span(EDGE - left + reach, self.width - EDGE - right - reach, GRID_X):
            for y in grid_span(floor - bottom, self.height - EDGE - top - reach, GRID_Y):
                box = (x + left - reach, y + bottom - reach, x + right + reach, y + top + reach)
                if any(box[0] < o[2] + reach and o[0] - reach < box[2] and box[1] < o[3] + reach
                       and o[1] - reach < box[3] for o in others):
                    continue
                inside = (xs > box[0]) & (xs < box[2]) & (ys > box[1]) & (ys < box[3])
                removed = np.bincount(owners[inside], minlength=len(totals))
                if np.any(removed >= totals):
                    continue
                # fewest candidates lost, then nearest a corner, to leave routes round it
                corner = min(box[0], self.width - box[2]) + min(box[1] - floor, self.height - box[3])
                score = (int(removed.sum()), corner)
                if best is None or score < best[0]:
                    best = (score, x, y)
        if best is None:
            return False
        capacitor.place(best[1], best[2])
        return True

    def widen(self, capacitor):
        """Move the side tracks of the longest free resistor block clear of the capacitor's metal3 keep-out."""
        keep_out = capacitor.right - capacitor.left + 2 * (MIM_M3_SPACE + WIRE / 2)
        blocks = [group for group in self.groups if isinstance(group, ResistorBlock) and group.margin == RES_MARGIN
                  and group.length + 2 * RES_WIDEN >= keep_out]
        if not blocks:
            return False
        block = max(blocks, key=lambda group: group.length * len(group.strips))
        block.margin = max(RES_MARGIN, (keep_out - block.length) / 2 + 0.3)
        return True

    def frame_terminals(self):
        """Terminals of the placed groups and overlays, the rails, the lines and the pin lanes."""
        columns = self.columns()
        terminals = []
        for group in self.groups + self.overlays:
            terminals += group.terminals()
        every = range(columns)
        terminals.append(Terminal("VSS", [Candidate(c, VSS_ROW, joint="rail") for c in every]))
        terminals.append(Terminal("VDD", [Candidate(c, self.vdd_row, joint="rail") for c in every]))
        for port in self.lines:
            # a line off the grid is reached by a metal3 stub from the row above,
            # which keeps the node below it for the same net
            row = Router.row_of(grid_up(LINES[port], GRID_Y))
            off_grid = abs(Router.y(row) - LINES[port]) > 1e-6
            terminals.append(Terminal(port, [Candidate(c, row, y=LINES[port] if off_grid else None,
                                                       reserve=((c, row - 1),) if off_grid else ())
                                             for c in every]))
        for index, port in enumerate(self.lanes):
            terminals.append(row_terminal(port, Router.y(LANE_ROW + index), 0.0, PIN_LENGTH))
        return terminals

    def columns(self):
        return int((self.width - WIRE / 2 - 0.15 - GRID_X) / PITCH) + 1

    def route(self):
        self.router = Router(self.columns(), self.vdd_row + 1)
        for group in self.groups + self.overlays:
            group.block(self.router)
        terminals = self.frame_terminals()
        nets = {}
        for terminal in terminals:
            nets.setdefault(terminal.net, []).append(terminal)
        for net in self.ports:
            if net not in nets:
                raise LewtauError(f"port {net} reaches no device")
        self.terminals = terminals
        self.router.route(terminals)

    # --------------------------------------------------------------------------
    # Script
    # --------------------------------------------------------------------------

    def write(self, sources, gds):
        s = Script()
        s.add("# " + "=" * 78)
        s.add(f"# {self.name}.tcl    Magic script of the bias cell layout")
        s.add("# " + "=" * 78)
        s.add(f"# Generated by lewtau.layout.bias from {sources}; do not edit.")
        s.add()
        s.add(PREAMBLE.rstrip())
        s.add(PROCS.rstrip())

        s.section("Devices")
        for group in self.groups + self.overlays:
            for cell, kind, parameters in group.cells():
                if parameters is None:
                    s.add(f"fixed {cell} {kind}")
                else:
                    s.device(cell, kind, parameters)

        s.section("Top cell")
        s.add(f"load {self.name} -silent")
        self.frame(s)
        for group in self.groups + self.overlays:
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
        s.section("Rails, cell ring, lines and pin lanes")
        s.rect("m1", 0, 0, width, RAIL_WIDTH)
        s.rect("m1", 0, height - RAIL_WIDTH, width, height)
        s.ring(RING_INSET, RING_INSET, width - RING_INSET, height - RING_INSET)
        s.rect("mcon", 1.0, RING_INSET - TAP_HALF, width - 1.0, RING_INSET + TAP_HALF)
        for port in self.lines:
            s.rect("m2", 0, LINES[port] - LINE_WIDTH / 2, width, LINES[port] + LINE_WIDTH / 2)
        for index, port in enumerate(self.lanes):
            y = Router.y(LANE_ROW + index)
            s.rect("m2", 0, y - TRACK / 2, PIN_LENGTH, y + TRACK / 2)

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
            else:
                y = Router.y(LANE_ROW + self.lanes.index(port))
                s.pin(port, "metal2", index, "signal", 0, y - TRACK / 2, PIN_LENGTH, y + TRACK / 2)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def write_bias(design_path, schematic_path, script_path, gds_path, width=None):
    name, ports, devices = design_devices(files.read_design(design_path))
    cell = BiasCell(name, ports, devices, width)
    check_schematic(ports, devices, schematic_path)
    cell.layout()
    sources = f"{Path(design_path).as_posix()} and {Path(schematic_path).as_posix()}"
    write_script(script_path, gds_path, lambda gds: cell.write(sources, gds))
    return cell


def main(argv):
    parser = argparse.ArgumentParser(prog="lewtau layout bias",
                                     formatter_class=argparse.ArgumentDefaultsHelpFormatter,
                                     description="Write the Magic script that draws the bias cell and writes "
                                                 "its GDS; run the script with Magic and the kit's magicrc.")
    parser.add_argument("design", help="sized bias design file, such as designs/bias.toml")
    parser.add_argument("script", help="Magic Tcl script to write, such as build/mag/bias.tcl")
    parser.add_argument("--gds", required=True, help="GDS file that the script makes Magic write")
    parser.add_argument("--schematic", default="cells/bias.spice",
                        help="committed bias subcircuit, which must match the design")
    parser.add_argument("--rows", nargs="+", metavar="GDS",
                        help="GDS of the row leaves (delay_cell, out_buffer, out_buffer_dummy); the bias then "
                             "takes the width of the block floor plan, else it packs to its own aspect")
    parser.add_argument("--stages", type=int, default=4, help="stages of the ring whose floor plan sets the width")
    arguments = parser.parse_args(argv)
    width = None
    if arguments.rows:
        width = floorplan.bias_width(arguments.stages, floorplan.outlines_of(arguments.rows, floorplan.ROW_LEAVES))
    write_bias(arguments.design, arguments.schematic, arguments.script, arguments.gds, width)
    return 0
