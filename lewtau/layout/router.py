# ==============================================================================
# router.py    grid router on metal3 and metal4
# ==============================================================================

import heapq
import math
from dataclasses import dataclass

from lewtau import LewtauError

SUPPLIES      = ("VDD", "VSS")

# ------------------------------------------------------------------------------
# Routing grid, um
# ------------------------------------------------------------------------------

# Metal3 runs vertically and metal4 horizontally on one grid. Every metal2
# track of a group lies on a grid row or column, so that a via2 lands on it
# at a grid node. Row 0 is the VSS rail and row 1 the EN line.
PITCH         = 0.7
GRID_X        = 0.35
GRID_Y        = 0.3
WIRE          = 0.38
TRACK         = 0.3
VIA_COST      = 3
CLAIM_COST    = 4
VSS_ROW       = 0
LANE_ROW      = 3

# Via landing pads, (layer, half width, half height)
M1_STRIP      = ("m1", 0.13, 0.16)
M1_ROW        = ("m1", 0.16, 0.13)
M2_VIA2_H     = ("m2", 0.185, 0.14)
M2_VIA2_V     = ("m2", 0.14, 0.185)
M2_RAIL       = ("m2", 0.13, 0.185)
M3_PAD        = ("m3", WIRE / 2, WIRE / 2)
M4_PAD        = ("m4", WIRE / 2, WIRE / 2)


def grid_up(value, origin):
    return round(origin + math.ceil((value - origin) / PITCH - 1e-6) * PITCH, 3)


def grid_down(value, origin):
    return round(origin + math.floor((value - origin) / PITCH + 1e-6) * PITCH, 3)


def grid_span(low, high, origin):
    """Grid lines from low to high inclusive."""
    first = math.ceil((low - origin) / PITCH - 1e-6)
    last = math.floor((high - origin) / PITCH + 1e-6)
    return [round(origin + k * PITCH, 3) for k in range(first, last + 1)]


# ------------------------------------------------------------------------------
# Router
# ------------------------------------------------------------------------------

M3, M4 = 0, 1


@dataclass
class Candidate:
    """A grid node at which a net can be joined, and the joint drawn there."""
    column: int
    row: int
    layer: int = M3
    joint: str = "track"
    y: float = None
    reserve: tuple = ()
    stub: tuple = None


@dataclass
class Terminal:
    net: str
    candidates: list
    chosen: Candidate = None


class Router:
    def __init__(self, columns, rows):
        self.columns = columns
        self.rows = rows
        self.owner = {}
        self.claims = {}
        self.paths = {}

    @staticmethod
    def x(column):
        return round(GRID_X + column * PITCH, 3)

    @staticmethod
    def y(row):
        return round(GRID_Y + row * PITCH, 3)

    @staticmethod
    def column_of(x):
        return round((x - GRID_X) / PITCH)

    @staticmethod
    def row_of(y):
        return round((y - GRID_Y) / PITCH)

    def inside(self, column, row):
        return 0 <= column < self.columns and 0 <= row < self.rows

    def block(self, layer, x0, y0, x1, y1, net="", spacing=0.3):
        """Give every node whose wire would come within spacing of the box to net; nobody where nets meet."""
        reach = spacing + WIRE / 2
        for column in range(self.columns):
            if not x0 - reach < self.x(column) < x1 + reach:
                continue
            for row in range(self.rows):
                if y0 - reach < self.y(row) < y1 + reach:
                    key = (layer, column, row)
                    if key in self.owner and self.owner[key] != net:
                        self.owner[key] = ""
                    else:
                        self.owner[key] = net

    def free(self, net, layer, column, row):
        owner = self.owner.get((layer, column, row))
        return owner is None or owner == net

    def route(self, terminals):
        nets = {}
        for terminal in terminals:
            terminal.candidates = [c for c in terminal.candidates if self.inside(c.column, c.row)]
            if not terminal.candidates:
                raise LewtauError(f"a terminal of {terminal.net} lies off the routing grid")
            nets.setdefault(terminal.net, []).append(terminal)
            for candidate in terminal.candidates:
                self.claims.setdefault((candidate.layer, candidate.column, candidate.row), set()).add(terminal.net)

        def order(net):
            points = [(c.column, c.row) for t in nets[net] for c in t.candidates]
            reach = (max(p[0] for p in points) - min(p[0] for p in points)
                     + max(p[1] for p in points) - min(p[1] for p in points))
            fewest = min(len(t.candidates) for t in nets[net])
            return (net in SUPPLIES, fewest > 4, reach)

        # a net that finds no path goes first on the next attempt
        order = sorted((net for net in nets if len(nets[net]) > 1), key=order)
        blocked = dict(self.owner)
        for _ in range(12):
            self.owner, self.paths = dict(blocked), {}
            for terminal in terminals:
                terminal.chosen = None
            failed = [net for net in order if not self.route_net(net, nets[net])]
            if not failed:
                return
            order = failed + [net for net in order if net not in failed]
        raise LewtauError(f"no route found for {', '.join(sorted(failed))}")

    def usable(self, net, candidate):
        if not self.free(net, candidate.layer, candidate.column, candidate.row):
            return False
        return all(self.free(net, M3, column, row) for column, row in candidate.reserve)

    def take(self, net, terminal, node):
        for candidate in terminal.candidates:
            if (candidate.layer, candidate.column, candidate.row) == node and self.usable(net, candidate):
                terminal.chosen = candidate
                for column, row in candidate.reserve:
                    self.owner[(M3, column, row)] = net
                return
        raise LewtauError(f"router lost the terminal of {net} at {node}")

    def route_net(self, net, terminals):
        pending = sorted(terminals, key=lambda t: len(t.candidates))
        first = pending.pop(0)
        joints = {(c.layer, c.column, c.row) for t in terminals for c in t.candidates}
        tree = {(c.layer, c.column, c.row) for c in first.candidates if self.usable(net, c)}
        if not tree:
            return False
        paths = []
        started = False
        while pending:
            goals_of = []
            for terminal in pending:
                goals = {(c.layer, c.column, c.row) for c in terminal.candidates if self.usable(net, c)}
                if not goals:
                    return False
                goals_of.append((terminal, goals))
            sample = list(tree)[:: max(1, len(tree) // 200)]
            terminal, goals = min(goals_of, key=lambda item: min(
                abs(g[1] - s[1]) + abs(g[2] - s[2]) for g in list(item[1])[:: max(1, len(item[1]) // 50)]
                for s in sample))
            path = self.search(net, tree, goals, joints)
            if path is None:
                return False
            if not started:
                self.take(net, first, path[0])
                tree = {path[0]}
                started = True
            self.take(net, terminal, path[-1])
            for node in path:
                self.owner[node] = net
                tree.add(node)
            paths.append(path)
            pending.remove(terminal)
        self.paths[net] = paths
        return True

    def search(self, net, sources, goals, joints):
        goal_list = list(goals)
        span_c = (min(g[1] for g in goal_list), max(g[1] for g in goal_list))
        span_r = (min(g[2] for g in goal_list), max(g[2] for g in goal_list))

        def estimate(node):
            dc = max(span_c[0] - node[1], 0, node[1] - span_c[1])
            dr = max(span_r[0] - node[2], 0, node[2] - span_r[1])
            return dc + dr

        queue, cost, parent = [], {}, {}
        for node in sources:
            cost[node] = 0
            parent[node] = None
            heapq.heappush(queue, (estimate(node), 0, node))
        while queue:
            _, spent, node = heapq.heappop(queue)
            if spent > cost.get(node, math.inf):
                continue
            if node in goals:
                path = [node]
                while parent[path[-1]] is not None:
                    path.append(parent[path[-1]])
                return path[::-1]
            layer, column, row = node
            if layer == M3:
                steps = [(M3, column, row - 1), (M3, column, row + 1)]
            else:
                steps = [(M4, column - 1, row), (M4, column + 1, row)]
            # no layer change on a joint node, so that every joint keeps a metal3 run
            if node not in joints:
                steps.append((1 - layer, column, row))
            for step in steps:
                if not self.inside(step[1], step[2]) or not self.free(net, *step):
                    continue
                if step[0] != layer and step in joints:
                    continue
                price = VIA_COST if step[0] != layer else 1
                if self.claims.get(step, set()) - {net}:
                    price += CLAIM_COST
                total = spent + price
                if total < cost.get(step, math.inf):
                    cost[step] = total
                    parent[step] = node
                    heapq.heappush(queue, (total + estimate(step), total, step))
        return None

    def draw(self, s, terminals):
        for net in sorted(self.paths):
            s.add(f"# {net}")
            for path in self.paths[net]:
                for a, b in zip(path, path[1:]):
                    if a[0] != b[0]:
                        s.via("via3", self.x(a[1]), self.y(a[2]), M3_PAD, M4_PAD)
                        continue
                    layer = "m3" if a[0] == M3 else "m4"
                    s.rect(layer, self.x(min(a[1], b[1])) - WIRE / 2, self.y(min(a[2], b[2])) - WIRE / 2,
                           self.x(max(a[1], b[1])) + WIRE / 2, self.y(max(a[2], b[2])) + WIRE / 2)
        s.add("# joints")
        for terminal in terminals:
            candidate = terminal.chosen
            if candidate is None:
                continue
            if candidate.joint == "stub":
                s.rect(*candidate.stub)
                continue
            x, y = self.x(candidate.column), self.y(candidate.row)
            joint_y = y if candidate.y is None else candidate.y
            if candidate.joint == "rail":
                s.via("via1", x, joint_y, None, M2_RAIL)
            pad = M2_VIA2_V if candidate.joint == "column" else M2_VIA2_H
            s.via("via2", x, joint_y, pad, M3_PAD)
            if abs(joint_y - y) > 1e-6:
                s.rect("m3", x - WIRE / 2, min(y, joint_y) - WIRE / 2, x + WIRE / 2, max(y, joint_y) + WIRE / 2)


def row_terminal(net, y, x0, x1):
    """Candidates along a horizontal metal2 track on a grid row."""
    row = Router.row_of(y)
    return Terminal(net, [Candidate(Router.column_of(x), row) for x in grid_span(x0 + 0.2, x1 - 0.2, GRID_X)])


def column_terminal(net, x, y0, y1):
    """Candidates along a vertical metal2 track on a grid column."""
    column = Router.column_of(x)
    return Terminal(net, [Candidate(column, Router.row_of(y), joint="column")
                          for y in grid_span(y0 + 0.2, y1 - 0.2, GRID_Y)])
