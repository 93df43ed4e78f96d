"""Routing of a top cell above its blocks: met3 runs along y and met4 along x on one grid."""

from __future__ import annotations

import heapq
from dataclasses import dataclass, field, replace

import klayout.db as db

from sizer.layout.geometry import Box, LayoutError, Shapes, cut, grid_down
from sizer.layout.layers import CAPM, MET1, MET2, MET3, MET4, VIA, VIA2, VIA3, Layer
from sizer.layout.primitives import R

# met1 and met2 pads of a via1 and via2 stack, long side along the pin's metal
M1_PAD = (R.VIA_SIZE + 2 * R.M1_ENCLOSE_VIA, R.VIA_SIZE + 2 * R.M1_ENCLOSE_VIA_END)
M2_PAD = (max(R.VIA_SIZE + 2 * R.M2_ENCLOSE_VIA, R.VIA2_SIZE + 2 * R.M2_ENCLOSE_VIA2),
          max(R.VIA_SIZE + 2 * R.M2_ENCLOSE_VIA_END, R.VIA2_SIZE + 2 * R.M2_ENCLOSE_VIA2_END))

# met3 verticals and met4 tracks
WIRE = max(R.VIA2_SIZE + 2 * R.M3_ENCLOSE_VIA2, R.VIA3_SIZE + 2 * R.M3_ENCLOSE_VIA3)
TRACK = max(R.M4_WIDTH, R.VIA3_SIZE + 2 * R.M4_ENCLOSE_VIA3)
HALF_WIRE = WIRE // 2
HALF_TRACK = TRACK // 2
END = max(R.VIA2_SIZE // 2 + R.M3_ENCLOSE_VIA2, R.VIA3_SIZE // 2 + R.M3_ENCLOSE_VIA3_END)

# how far a stack may move along its pin's metal
REACH = 2000

# The grid keeps two wires' ends on neighbouring nodes of one column 0.32 um apart (m3.2).
PITCH = 700
VIA_COST = 2
BESIDE_COST = 4

# A node over a resistor body costs as much as a detour of this many nodes.
KEEP_OFF_COST = 40

# where a met2 jog may take a stack: grid columns either side, and steps up or down
JOG_COLUMNS = 5
JOG_ROWS = (0, 200, -200, 400, -400, 700, -700, 1050, -1050)

SPACE = {MET1: R.M1_SPACE, MET2: R.M2_SPACE}

# owner of the grid nodes that a block's own met3 and met4 take
BLOCK = "(block)"


@dataclass
class Pin:
    """Where a net's via stack lands: a point on met1 or met2 of that net, and other such points to try after it."""

    net: str
    x: int
    y: int
    level: Layer
    owner: str = ""
    fallbacks: tuple[tuple[int, int, Layer], ...] = ()


@dataclass
class Route:
    shapes: Shapes = field(default_factory=Shapes)
    length: dict[str, int] = field(default_factory=dict)
    wires: list[tuple[str, Layer, Box]] = field(default_factory=list)
    ports: dict[str, tuple[Layer, Box]] = field(default_factory=dict)

    def add(self, net: str, layer: Layer, box: Box) -> None:
        self.shapes.add(layer, box)
        self.wires.append((net, layer, box))


def _region(boxes: list[Box]) -> db.Region:
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    return region.merged()


def _spaced(box: Box, others: list[tuple[str, Box]], net: str, space: int) -> bool:
    for other_net, other in others:
        if other_net == net:
            continue
        if box.x0 < other.x1 + space and other.x0 < box.x1 + space and \
                box.y0 < other.y1 + space and other.y0 < box.y1 + space:
            return False
    return True


class Router:
    """Drops a via stack on every pin and joins each net's stacks through met3 and met4.

    The cell below wires on met1 and met2. Its own met3 and met4, such as a MIM capacitor's,
    hold the nodes near them for no net, and so does the met3 keep-out around capm. A stack
    that would come closer than the spacing rule to metal of another net moves along its own
    metal, and rises to the grid at the end of a met2 jog. Nets are then joined one by one,
    shortest first, by a cheapest-path search over grid nodes that no other net holds; a net
    that finds no way raises LayoutError. Nodes over the boxes in keep_off are taken only where
    no way around is cheaper, and a port named in edges is carried on to the nearest free edge
    of the area.
    """

    def __init__(self, below: Shapes, area: Box, quiet: tuple[str, ...] = (), keep_off: list[Box] = (),
                 edges: tuple[str, ...] = ()):
        self.quiet = set(quiet)
        self.edges = tuple(edges)
        self.area = area
        self.below = {layer: _region(below.on(layer)) for layer in (MET1, MET2)}
        self.x0, self.y0 = area.x0 + PITCH // 2, area.y0 + PITCH // 2
        self.columns = (area.x1 - self.x0 - PITCH // 2) // PITCH + 1
        self.rows = (area.y1 - self.y0 - PITCH // 2) // PITCH + 1
        self.owner: dict[tuple, str] = {}
        self.placed: dict[Layer, list[tuple[str, Box]]] = {MET1: [], MET2: []}
        self.kept_off = self._over(keep_off)

        # the blocks' met3 and met4, each with the space around it that a wire of another net must keep
        taken = {MET3: [box.grow(R.M3_SPACE) for box in below.on(MET3)]
                 + [box.grow(R.CAPM_SPACE_M3) for box in below.on(CAPM)],
                 MET4: [box.grow(R.M4_SPACE) for box in below.on(MET4)]}
        for layer, boxes in taken.items():
            for node in self._over(boxes, (layer,)):
                self.owner[node] = BLOCK

    def _over(self, boxes: list[Box], layers: tuple[Layer, ...] = (MET3, MET4)) -> set[tuple]:
        """Nodes whose share of a wire on one of the layers would overlap one of the boxes."""
        region = _region(list(boxes))
        nodes = set()
        for box in boxes:
            first = max(0, self._column(box.x0) - 1), max(0, (box.y0 - self.y0) // PITCH - 1)
            last = min(self.columns - 1, self._column(box.x1) + 1), min(self.rows - 1, (box.y1 - self.y0) // PITCH + 2)
            for column in range(first[0], last[0] + 1):
                for row in range(first[1], last[1] + 1):
                    x, y = self._point(column, row)
                    shares = {MET3: Box(x - HALF_WIRE, y - PITCH // 2, x + HALF_WIRE, y + PITCH // 2),
                              MET4: Box(x - PITCH // 2, y - HALF_TRACK, x + PITCH // 2, y + HALF_TRACK)}
                    for layer, share in shares.items():
                        if layer in layers and not region.interacting(_region([share])).is_empty():
                            nodes.add((layer, column, row))
        return nodes

    # pin access

    def _own(self, pin: Pin) -> db.Region:
        probe = db.Region(db.Box(pin.x, pin.y, pin.x + 1, pin.y + 1))
        own = self.below[pin.level].interacting(probe)
        if own.is_empty():
            raise LayoutError(f"{pin.owner} pin {pin.net} at ({pin.x / 1000}, {pin.y / 1000}) um is on no {pin.level.name}")
        return own

    def _clear(self, layer: Layer, pad: Box, own: db.Region | None, net: str) -> bool:
        if not _spaced(pad, self.placed[layer], net, SPACE[layer]):
            return False
        others = self.below[layer] - own if own is not None else self.below[layer]
        grown = db.Region(db.Box(pad.x0, pad.y0, pad.x1, pad.y1)).sized(SPACE[layer] - 1)
        return others.interacting(grown).is_empty()

    def _landing(self, pin: Pin, own: db.Region, x: int, y: int) -> list[tuple[Layer, Box]] | None:
        """The pads of a via onto the pin's own metal at (x, y), if they keep clear of other nets."""
        if own.interacting(db.Region(db.Box(x, y, x + 1, y + 1))).is_empty():
            return None
        for vertical in (True, False):
            pads = [(MET2, _pad(x, y, *M2_PAD, vertical))]
            if pin.level == MET1:
                pads.insert(0, (MET1, _pad(x, y, *M1_PAD, vertical)))
            if all(self._clear(layer, box, own if layer == pin.level else None, pin.net) for layer, box in pads):
                return pads
        return None

    # the grid above the blocks

    def _column(self, x: int) -> int:
        return round((x - self.x0) / PITCH)

    def _stub(self, net: str, x: int, y: int) -> tuple[int, int, int] | None:
        """The column and the two rows that a rise at (x, y) takes on met3, if they are free."""
        column = self._column(x)
        if self.x0 + column * PITCH != x:
            return None
        row = (y - self.y0) // PITCH
        if row < 0 or row + 1 >= self.rows or not 0 <= column < self.columns:
            return None
        for node in ((MET3, column, row), (MET3, column, row + 1)):
            if self.owner.get(node, net) != net:
                return None
        return column, row, row + 1

    def _kept_off(self, net: str, x: int, y: int) -> bool:
        stub = self._stub(net, x, y)
        return stub is not None and any((MET3, stub[0], row) in self.kept_off for row in stub[1:])

    def _rise(self, pin: Pin, own: db.Region, x: int, y: int, landing: list[tuple[Layer, Box]]):
        """Where via2 goes: on the grid column nearest the landing, at the end of a met2 jog."""
        start = next(box for layer, box in landing if layer == MET2)
        nearest = self._column(x)
        columns = range(max(0, nearest - JOG_COLUMNS), min(self.columns, nearest + JOG_COLUMNS + 1))
        rises = sorted(((column, dy) for column in columns for dy in JOG_ROWS),
                       key=lambda rise: (self._kept_off(pin.net, self.x0 + rise[0] * PITCH, y + rise[1]),
                                         abs(self.x0 + rise[0] * PITCH - x) + abs(rise[1])))
        for column, dy in rises:
            end_x, end_y = self.x0 + column * PITCH, y + dy
            stub = self._stub(pin.net, end_x, end_y)
            if stub is None:
                continue
            end = _pad(end_x, end_y, *M2_PAD, True)
            corners = (_pad(end_x, y, *M2_PAD, True), _pad(x, end_y, *M2_PAD, True))
            for corner in corners:
                jog = [start.join(corner), corner.join(end)]
                if all(self._clear(MET2, piece, own if pin.level == MET2 else None, pin.net) for piece in jog):
                    return end_x, end_y, stub, [(layer, box) for layer, box in landing if layer != MET2] + \
                        [(MET2, piece) for piece in jog]
        return None

    def access(self, pin: Pin):
        """The spot taken, a via onto its metal near it, and the grid point near that where the stack rises to met3."""
        for spot in [pin] + [replace(pin, x=x, y=y, level=level, fallbacks=()) for x, y, level in pin.fallbacks]:
            own = self._own(spot)
            for distance in range(0, REACH + 1, 5 * R.GRID):
                steps = ((0, 0),) if distance == 0 else ((distance, 0), (-distance, 0), (0, distance), (0, -distance))
                for dx, dy in steps:
                    landing = self._landing(spot, own, spot.x + dx, spot.y + dy)
                    if landing is None:
                        continue
                    rise = self._rise(spot, own, spot.x + dx, spot.y + dy, landing)
                    if rise is not None:
                        return spot, spot.x + dx, spot.y + dy, *rise
        raise LayoutError(f"{pin.owner} pin {pin.net} at ({pin.x / 1000}, {pin.y / 1000}) um: no room for a via stack")

    def _search(self, net: str, tree: set, targets: set) -> list:
        """The cheapest path on free nodes from the tree to any target: met3 runs along y, met4 along x."""
        costs = {node: 0 for node in tree}
        before = {}
        heap = [(0, node) for node in tree]
        heapq.heapify(heap)
        while heap:
            cost, node = heapq.heappop(heap)
            if cost > costs.get(node, cost):
                continue
            if node in targets:
                path = [node]
                while path[-1] in before:
                    path.append(before[path[-1]])
                return path[::-1]
            layer, column, row = node
            steps = [((MET3 if layer == MET4 else MET4, column, row), VIA_COST)]
            if layer == MET3:
                steps += [((MET3, column, row + 1), 1), ((MET3, column, row - 1), 1)]
            else:
                steps += [((MET4, column + 1, row), 1), ((MET4, column - 1, row), 1)]
            for step, price in steps:
                _, i, j = step
                if not (0 <= i < self.columns and 0 <= j < self.rows):
                    continue
                if self.owner.get(step, net) != net:
                    continue
                total = cost + price + self._beside(net, step) + (KEEP_OFF_COST if step in self.kept_off else 0)
                if total < costs.get(step, total + 1):
                    costs[step] = total
                    before[step] = node
                    heapq.heappush(heap, (total, step))
        return []

    def _beside(self, net: str, node) -> int:
        """The price of running next to another net, where either of the two is a quiet one."""
        layer, column, row = node
        for other in ((layer, column - 1, row), (layer, column + 1, row), (layer, column, row - 1), (layer, column, row + 1)):
            held = self.owner.get(other, net)
            if held != net and (net in self.quiet or held in self.quiet):
                return BESIDE_COST
        return 0

    def _point(self, column: int, row: int) -> tuple[int, int]:
        return self.x0 + column * PITCH, self.y0 + row * PITCH

    def _edge(self, route: Route, net: str, first, second) -> None:
        (layer, i, j), (other, k, l) = first, second
        x, y = self._point(i, j)
        if layer != other:
            route.add(net, VIA3, cut(x, y, R.VIA3_SIZE))
            return
        x1, y1 = self._point(k, l)
        if layer == MET3:
            route.add(net, MET3, Box(x - HALF_WIRE, min(y, y1) - END, x + HALF_WIRE, max(y, y1) + END))
        else:
            route.add(net, MET4, Box(min(x, x1) - HALF_TRACK, y - HALF_TRACK, max(x, x1) + HALF_TRACK, y + HALF_TRACK))

    def route(self, pins: list[Pin]) -> Route:
        route = Route()
        terminals: dict[str, list[set]] = {}

        # Every pin's spot is held for its net first, so that no other net's jog runs over it.
        for pin in pins:
            self.placed[MET2].append((pin.net, _pad(pin.x, pin.y, *M2_PAD, True)))

        # stacks first, so that every wire sees every pad
        for pin in pins:
            spot, via_x, via_y, x, y, (column, low, high), pads = self.access(pin)
            for layer, box in pads:
                self.placed[layer].append((pin.net, box))
                route.add(pin.net, layer, box)
            if spot.level == MET1:
                route.add(pin.net, VIA, cut(via_x, via_y, R.VIA_SIZE))
            route.add(pin.net, VIA2, cut(x, y, R.VIA2_SIZE))
            self._edge(route, pin.net, (MET3, column, low), (MET3, column, high))
            nodes = {(MET3, column, low), (MET3, column, high)}
            for node in nodes:
                self.owner[node] = pin.net
            terminals.setdefault(pin.net, []).append(nodes)

        # a port's way out: any node of the outer columns and rows
        border = {(layer, column, row) for layer in (MET3, MET4) for column in (0, self.columns - 1)
                  for row in range(self.rows)} | \
                 {(layer, column, row) for layer in (MET3, MET4) for column in range(self.columns)
                  for row in (0, self.rows - 1)}
        for net in self.edges:
            if net not in terminals:
                raise LayoutError(f"port {net}: no pin to carry to the edge")

        # quiet nets first, then short ones
        def spread(net: str) -> int:
            nodes = [node for group in terminals[net] for node in group]
            return max(n[1] for n in nodes) - min(n[1] for n in nodes) + max(n[2] for n in nodes) - min(n[2] for n in nodes)

        for net in sorted(terminals, key=lambda net: (net not in self.quiet, spread(net))):
            groups = terminals[net]
            tree = set(groups[0])
            left = [group for group in groups[1:] if not group & tree]
            length = 0
            while left:
                targets = set().union(*left)
                path = self._search(net, tree, targets)
                if not path:
                    raise LayoutError(f"net {net}: no free way on met3 and met4 to its pins at "
                                      + ", ".join(f"{self._point(*sorted(group)[0][1:])}" for group in left))
                length += self._lay(route, net, path)
                tree |= set(path)
                reached = [group for group in left if group & tree]
                tree |= set().union(*reached) if reached else set()
                left = [group for group in left if not group & tree]

            # A port leaves from its joined pins, by a node whose own layer carries on inside, so
            # that the wire out to the edge never stands alone under the minimum area.
            if net in self.edges:
                if not [node for node in tree & border if self._wired(node, tree)]:
                    path = self._search(net, tree, border)
                    if not path:
                        raise LayoutError(f"port {net}: no free way to the edge")
                    length += self._lay(route, net, path)
                    tree |= set(path)
                ways = [node for node in tree & border if self._wired(node, tree)]
                if not ways:
                    raise LayoutError(f"port {net}: no wire reaches the edge on its own layer")
                route.ports[net] = self._exit(route, net, min(ways))
            route.length[net] = length
        return route

    def _lay(self, route: Route, net: str, path: list) -> int:
        """Draws a path, takes its nodes for the net, and gives its length on the grid."""
        length = 0
        for first, second in zip(path, path[1:]):
            self._edge(route, net, first, second)
            length += PITCH if first[0] == second[0] else 0
        for node in path:
            self.owner[node] = net
        return length

    @staticmethod
    def _wired(node, tree: set) -> bool:
        """Whether a node's own layer runs on from it to another node of the tree."""
        layer, column, row = node
        steps = ((0, 1), (0, -1)) if layer == MET3 else ((1, 0), (-1, 0))
        return any((layer, column + dx, row + dy) in tree for dx, dy in steps)

    def _exit(self, route: Route, net: str, node) -> tuple[Layer, Box]:
        """The wire from a border node on to the area's edge, which is the port's pin."""
        layer, column, row = node
        x, y = self._point(column, row)
        half, end = (HALF_WIRE, END) if layer == MET3 else (HALF_TRACK, HALF_TRACK)
        area = self.area
        sideways = column in (0, self.columns - 1) and (layer == MET4 or row not in (0, self.rows - 1))
        if sideways:
            box = Box(area.x0, y - half, x + half, y + half) if column == 0 else \
                Box(x - half, y - half, area.x1, y + half)
        else:
            box = Box(x - half, area.y0, x + half, y + end) if row == 0 else \
                Box(x - half, y - end, x + half, area.y1)
        route.add(net, layer, box)
        return layer, box


def _pad(x: int, y: int, across: int, along: int, vertical: bool) -> Box:
    width, height = (across, along) if vertical else (along, across)
    return Box(x - grid_down(width // 2), y - grid_down(height // 2),
               x - grid_down(width // 2) + width, y - grid_down(height // 2) + height)
