"""Precision poly resistors of 0.35 um width, series chains of them, and the comparator's two resistor cells."""

from __future__ import annotations

from dataclasses import dataclass

import gdstk

from sizer import netlist
from sizer.circuit import (MIN_RESISTOR_LENGTH_UM, RES_HIGH, RES_XHIGH, RESISTOR_WIDTH_UM, Capacitor, Resistor,
                           SizeError)
from sizer.layout.capacitors import capacitor_item, mim_capacitor
from sizer.layout.geometry import Box, LayoutError, Shapes, cut, cuts_along, grid_down, library, nm
from sizer.layout.layers import CAPM, LI, LICON, MCON, MET1, MET2, MET3, MET4, NPC, POLY, PSDM, VIA, VIA2, VIA3, Layer
from sizer.layout.primitives import SUBSTRATE_TAP, R, tap_ring
from sizer.layout.routing import HALF_WIRE, PITCH
from sizer.layout.rows import LANDING

# resistor layers of sky130A.map
POLY_RES = Layer("poly.res", 66, 13)
RPM = Layer("rpm", 86, 20)
URPM = Layer("urpm", 79, 20)

# resistor rules, in nm
RESISTOR_WIDTH = nm(RESISTOR_WIDTH_UM)
HEAD_CUT_WIDTH = 190  # licon.1b
HEAD_CUT_LENGTH = 2000  # licon.1c
HEAD_ENCLOSE = 80  # licon.8a, li.5
RESISTOR_SPACE = 480  # poly.9
RESISTOR_IMPLANT_ENCLOSE = 200  # rpm.3
RESISTOR_IMPLANT_WIDTH = 1270  # rpm.1a
PSDM_ENCLOSE_RESISTOR = 110  # rpm.4
NPC_ENCLOSE_RESISTOR = 95  # rpm.5

# Magic takes 0.08 um off each end of the marker for the heads and holds what is left to the
# 0.35 um width rule, so the shortest body it passes is 0.51 um, above the kit's 0.5 um.
MIN_LENGTH_UM = max(MIN_RESISTOR_LENGTH_UM, round(RESISTOR_WIDTH_UM + 2 * HEAD_ENCLOSE / 1000, 6))

PITCH = RESISTOR_WIDTH + RESISTOR_SPACE
TRACK = RESISTOR_WIDTH
PIN = 200


@dataclass(frozen=True)
class ResistorKind:
    model: str
    implant: Layer


HIGH_PO_0P35 = ResistorKind(RES_HIGH, RPM)
XHIGH_PO_0P35 = ResistorKind(RES_XHIGH, URPM)
KINDS = {kind.model: kind for kind in (HIGH_PO_0P35, XHIGH_PO_0P35)}


def kind_of(model: str) -> ResistorKind:
    if model not in KINDS:
        raise SizeError(f"{model} is not a poly resistor this layout draws")
    return KINDS[model]


def check_resistor_length(kind: ResistorKind, length_um: float) -> int:
    """The body length in nm, once it is known to be on the grid and no shorter than the kit's decks pass."""
    if length_um < MIN_LENGTH_UM - 1e-9:
        raise SizeError(f"{kind.model}: L = {length_um} um is below the minimum of {MIN_LENGTH_UM} um")
    try:
        return nm(length_um)
    except LayoutError as error:
        raise SizeError(f"{kind.model}: L = {length_um} um is off the grid") from error


# one body

@dataclass
class PolyResistor:
    """A vertical body in its own frame: the resistor marker from (0, 0) to (0.35 um, L).

    ends holds the met1 pads of the bottom and top heads, heads their li pads.
    """

    shapes: Shapes
    poly: Box
    body: Box
    heads: tuple[Box, Box]
    ends: tuple[Box, Box]

    def moved(self, dx: int, dy: int = 0) -> PolyResistor:
        return PolyResistor(self.shapes.moved(dx, dy), self.poly.moved(dx, dy), self.body.moved(dx, dy),
                            tuple(box.moved(dx, dy) for box in self.heads),
                            tuple(box.moved(dx, dy) for box in self.ends))


def resistor_implants(kind: ResistorKind, poly: Box) -> Shapes:
    """Resistor implant, P+ and nitride cut over every body and head within poly."""
    shapes = Shapes()
    implant = poly.grow(RESISTOR_IMPLANT_ENCLOSE)
    extra = max(0, RESISTOR_IMPLANT_WIDTH - implant.width)
    shapes.add(kind.implant, Box(implant.x0 - grid_down(extra // 2), implant.y0,
                                 implant.x1 + extra - grid_down(extra // 2), implant.y1))
    shapes.add(PSDM, poly.grow(PSDM_ENCLOSE_RESISTOR))
    shapes.add(NPC, poly.grow(NPC_ENCLOSE_RESISTOR))
    return shapes


def _head(shapes: Shapes, cut_y0: int) -> tuple[Box, Box]:
    shapes.add(LICON, Box(HEAD_ENCLOSE, cut_y0, HEAD_ENCLOSE + HEAD_CUT_WIDTH, cut_y0 + HEAD_CUT_LENGTH))
    pad = Box(0, cut_y0 - HEAD_ENCLOSE, RESISTOR_WIDTH, cut_y0 + HEAD_CUT_LENGTH + HEAD_ENCLOSE)
    li = shapes.add(LI, pad)
    center = RESISTOR_WIDTH // 2
    for y in cuts_along(pad.y0 + R.M1_ENCLOSE_MCON_END, pad.y1 - R.M1_ENCLOSE_MCON_END, R.MCON_SIZE, R.MCON_SPACE):
        shapes.add(MCON, Box(center - R.MCON_SIZE // 2, y, center + R.MCON_SIZE // 2, y + R.MCON_SIZE))
    metal = shapes.add(MET1, pad)
    return li, metal


def poly_resistor(kind: ResistorKind, length_um: float, implants: bool = True) -> PolyResistor:
    """One straight body of length L between two contact heads, each up to li and met1.

    The marker runs from cut to cut, which is the L that Magic extracts. A body placed
    among others leaves out its implants, and the group draws one set over all.
    """
    length = check_resistor_length(kind, length_um)
    shapes = Shapes()
    body = shapes.add(POLY_RES, Box(0, 0, RESISTOR_WIDTH, length))
    poly = shapes.add(POLY, Box(0, -HEAD_CUT_LENGTH - HEAD_ENCLOSE, RESISTOR_WIDTH, length + HEAD_CUT_LENGTH + HEAD_ENCLOSE))
    bottom_li, bottom = _head(shapes, -HEAD_CUT_LENGTH)
    top_li, top = _head(shapes, length)
    if implants:
        shapes.extend(resistor_implants(kind, poly))
    return PolyResistor(shapes, poly, body, (bottom_li, top_li), (bottom, top))


# chains

@dataclass
class Chain:
    """Bodies of one or more series chains, left to right, with their joins.

    terminals[chain][k] is the (plus, minus) met1 pad pair of segment k + 1, and
    joins[chain][k] the boxes that join segment k + 1 to the next.
    """

    shapes: Shapes
    bodies: list[PolyResistor]
    terminals: dict[str, list[tuple[Box, Box]]]
    joins: dict[str, list[list[Box]]]
    poly: Box


def _bridge(left: Box, right: Box) -> Box:
    return Box(min(left.x0, right.x0), min(left.y0, right.y0), max(left.x1, right.x1), max(left.y1, right.y1))


def _track(shapes: Shapes, left: Box, right: Box, side: str) -> list[Box]:
    """An li jump between two heads that are not neighbours, run past the heads' outer ends."""
    if side == "top":
        y0 = left.y1 + R.LI_SPACE
        track = Box(left.x0, y0, right.x1, y0 + TRACK)
        stubs = [Box(head.x0, head.y1 - R.GRID, head.x1, track.y1) for head in (left, right)]
    else:
        y1 = left.y0 - R.LI_SPACE
        track = Box(left.x0, y1 - TRACK, right.x1, y1)
        stubs = [Box(head.x0, track.y0, head.x1, head.y0 + R.GRID) for head in (left, right)]
    return [shapes.add(LI, box) for box in (stubs[0], track, stubs[1])]


def chains(kind: ResistorKind, length_um: float, order: str) -> Chain:
    """Bodies in a row, one for each letter of order; each letter names a chain, in series left to right.

    A chain's first segment runs from its top head down, the next back up and so on, so
    each join sits at one end. Neighbours join in met1 over their heads, others by an li
    track past the heads.
    """
    if not order:
        raise LayoutError(f"{kind.model}: a chain of no segments")
    bodies = [poly_resistor(kind, length_um, implants=False).moved(index * PITCH) for index in range(len(order))]
    shapes = Shapes()
    for body in bodies:
        shapes.extend(body.shapes)
    poly = bodies[0].poly.join(bodies[-1].poly)
    shapes.extend(resistor_implants(kind, poly))

    terminals, joins = {}, {}
    for name in dict.fromkeys(order):
        places = [index for index, letter in enumerate(order) if letter == name]
        terminals[name] = []
        joins[name] = []
        for segment, place in enumerate(places):
            bottom, top = bodies[place].ends
            terminals[name].append((top, bottom) if segment % 2 == 0 else (bottom, top))
        for segment in range(len(places) - 1):
            here, there = sorted((places[segment], places[segment + 1]))
            side = 1 if segment % 2 else 0
            if there - here == 1:
                joins[name].append([shapes.add(MET1, _bridge(bodies[here].ends[side], bodies[there].ends[side]))])
            else:
                joins[name].append(_track(shapes, bodies[here].heads[side], bodies[there].heads[side],
                                          "top" if side else "bottom"))
    chain = Chain(shapes, bodies, terminals, joins, poly)
    _check_tracks(chain)
    return chain


def _check_tracks(chain: Chain) -> None:
    """li tracks on one side must not overlap."""
    tracks = [join[1] for joins in chain.joins.values() for join in joins if len(join) == 3]
    for side in ("top", "bottom"):
        spans = sorted((box.x0, box.x1) for box in tracks if (box.y0 > chain.poly.y1) == (side == "top"))
        for (_, right), (left, _) in zip(spans, spans[1:]):
            if left - right < R.LI_SPACE:
                raise LayoutError(f"li jumps on the {side} of the resistors overlap")


# cells

def _port(shapes: Shapes, name: str, metal: Box) -> None:
    x = grid_down((metal.x0 + metal.x1) // 2)
    y = grid_down((metal.y0 + metal.y1) // 2)
    half_x = min(PIN, metal.width) // 2
    half_y = min(PIN, metal.height) // 2
    shapes.label(name, MET1, Box(grid_down(x - half_x), grid_down(y - half_y),
                                 grid_down(x - half_x) + 2 * half_x, grid_down(y - half_y) + 2 * half_y))


def _ring(shapes: Shapes, poly: Box):
    """A substrate ring on vss clear of the resistors, with P+ over the space between."""
    inner = poly.grow(RESISTOR_SPACE)
    inner = inner.join(shapes.bounds(LI).grow(R.LI_SPACE))
    inner = inner.join(shapes.bounds(MET1).grow(R.M1_SPACE))
    for layer in (RPM, URPM, MET2, MET3, MET4, CAPM):
        if shapes.bounds(layer) is not None:
            inner = inner.join(shapes.bounds(layer))
    # The resistor's P+ would sit closer than psdm.2 to the ring's, so P+ fills the ring.
    shapes.add(PSDM, inner)
    ring = tap_ring(SUBSTRATE_TAP, inner)
    shapes.extend(ring.shapes)
    return ring


def _chain_items(comparator, name: str) -> list[Resistor]:
    """The comparator's resistors of one chain, in series order."""
    items = [item for item in comparator.items() if isinstance(item, Resistor)
             and (item.name == name or item.name.startswith(f"{name}_"))]
    if not items:
        raise LayoutError(f"the comparator has no resistor chain {name}")
    for first, second in zip(items, items[1:]):
        if first.minus != second.plus:
            raise LayoutError(f"{first.name} and {second.name} are not in series")
    if len({(item.model, item.length_um, item.body) for item in items}) != 1:
        raise LayoutError(f"the segments of {name} differ")
    if items[0].body != "vss":
        raise LayoutError(f"{name}: body on {items[0].body}, not vss")
    return items


REFERENCE_PORTS = ("nr", "vss")
LOAD_PORTS = ("vdd", "dp", "dn", "vss")


def reference_resistor_layout(comparator) -> Shapes:
    items = _chain_items(comparator, "RR")
    if (items[0].plus, items[-1].minus) != REFERENCE_PORTS:
        raise LayoutError(f"RR runs from {items[0].plus} to {items[-1].minus}, not from nr to vss")
    chain = chains(kind_of(items[0].model), items[0].length_um, "R" * len(items))
    shapes = chain.shapes
    ring = _ring(shapes, chain.poly)

    # the last segment's far end straight out to the ring
    end = chain.terminals["R"][-1][1]
    right = ring.metal[3]
    shapes.add(MET1, Box(end.x0, end.y0, right.x1, end.y1))

    _port(shapes, "nr", chain.terminals["R"][0][0])
    _port(shapes, "vss", ring.metal[2])
    return shapes


def interleaved(segments: int) -> str:
    """Two chains A and B side by side, swapping order every segment: ABBAABBA for four."""
    if segments < 1:
        raise LayoutError(f"{segments} segments")
    return "".join("AB" if index % 2 == 0 else "BA" for index in range(segments))


def load_resistors_layout(comparator) -> Shapes:
    first, second = _chain_items(comparator, "RL1"), _chain_items(comparator, "RL2")
    if len(first) != len(second) or first[0].length_um != second[0].length_um or first[0].model != second[0].model:
        raise LayoutError("RL1 and RL2 differ, so they cannot be interleaved")
    if (first[0].plus, second[0].plus) != ("vdd", "vdd"):
        raise LayoutError("RL1 and RL2 do not both start on vdd")
    chain = chains(kind_of(first[0].model), first[0].length_um, interleaved(len(first)))
    shapes = chain.shapes

    # both chains start at the first two bodies' tops
    supply = shapes.add(MET1, _bridge(chain.terminals["A"][0][0], chain.terminals["B"][0][0]))
    ring = _ring(shapes, chain.poly)

    _port(shapes, "vdd", supply)
    _port(shapes, first[-1].minus, chain.terminals["A"][-1][1])
    _port(shapes, second[-1].minus, chain.terminals["B"][-1][1])
    _port(shapes, "vss", ring.metal[2])
    if [label.text for label in shapes.labels] != list(LOAD_PORTS):
        raise LayoutError(f"load resistors end on {first[-1].minus} and {second[-1].minus}, not dp and dn")
    return shapes


FEEDBACK_PORTS = ("inp", "inn", "out", "g", "gn", "vss")

# least x between two port labels, so that the met3 verticals the level above drops on them stay apart
LABEL_PITCH = 750
LANDING_X, LANDING_Y = LANDING[MET1]


def _speedup_item(comparator) -> Capacitor:
    return capacitor_item(comparator, "CF", ("g", "out"))


def feedback_resistors_items(comparator) -> list[Resistor | Capacitor]:
    feedback = _chain_items(comparator, "RF")
    (positive,), (negative,) = _chain_items(comparator, "RS"), _chain_items(comparator, "RSN")
    if (feedback[0].plus, feedback[-1].minus) != ("out", "g"):
        raise LayoutError(f"RF runs from {feedback[0].plus} to {feedback[-1].minus}, not from out to g")
    if (positive.plus, positive.minus, negative.plus, negative.minus) != ("inp", "g", "inn", "gn"):
        raise LayoutError("RS and RSN do not run from inp to g and from inn to gn")
    if (positive.model, positive.length_um) != (negative.model, negative.length_um):
        raise LayoutError("RS and RSN differ, so they cannot be drawn as a pair")
    if positive.model != feedback[0].model:
        raise LayoutError("RS and RF are of different models, so one implant cannot cover them")
    return feedback + [positive, negative, _speedup_item(comparator)]


def _speedup(shapes: Shapes, capacitor: Capacitor, chain: Chain, pair: Box, lane: int, out: Box, g: Box) -> None:
    """CF under the bottom heads of RF's last bodies, its met3 plate on out and its capm plate on g.

    All of CF's met3, and the 1.34 um around the capm that capm.11 keeps from other met3, stays
    left of lane, so that inp and inn still run straight down from their heads on the level above.
    The capm plate rises to met4, which runs right to a met3 pad beside the capm, and met2 climbs
    from there up the gap left of RS to g. Out's met2 runs left under the bottom heads and up the
    gap between the first two bodies. Nothing above met1 crosses a resistor body.
    """
    if len(chain.bodies) < 2:
        raise LayoutError("RF is a single body, so CF's met2 to out has no gap to climb")
    bodies = chain.bodies[0].body.y0
    strap = max(R.M4_WIDTH, R.VIA3_SIZE + 2 * R.M4_ENCLOSE_VIA3)
    across = max(R.VIA2_SIZE + 2 * R.M3_ENCLOSE_VIA2, R.VIA3_SIZE + 2 * R.M3_ENCLOSE_VIA3)

    # g's met3 pad next to the lane, below the bodies, and the capm 1.34 um left of it
    pad_x1 = grid_down(lane - R.M3_SPACE - R.GRID)
    pad_y1 = bodies - R.M3_SPACE
    right_cut = cut(pad_x1 - R.M3_ENCLOSE_VIA3_END - R.VIA3_SIZE // 2, pad_y1 - across // 2, R.VIA3_SIZE)
    left_cut = cut(right_cut.x0 - R.VIA3_SPACE - R.VIA2_SIZE // 2, pad_y1 - across // 2, R.VIA2_SIZE)
    pad = Box(left_cut.x0 - R.M3_ENCLOSE_VIA2, pad_y1 - across, pad_x1, pad_y1)
    cap = mim_capacitor(capacitor.width_um, capacitor.length_um)
    cap = cap.moved(pad.x0 - R.CAPM_SPACE_M3 - cap.capm.x1, pad.y1 - cap.plate.y1)
    if cap.plate.x0 < chain.poly.x0:
        raise LayoutError(f"CF of {capacitor.width_um} by {capacitor.length_um} um is wider than the room "
                          "under RF's bottom heads")
    shapes.extend(cap.shapes)
    shapes.add(MET3, pad)
    shapes.add(VIA3, right_cut)
    shapes.add(VIA2, left_cut)
    shapes.add(MET4, Box(cap.top.x1 - strap, right_cut.y0 - R.M4_ENCLOSE_VIA3, right_cut.x1 + R.M4_ENCLOSE_VIA3,
                         right_cut.y1 + R.M4_ENCLOSE_VIA3))

    # g: met2 from the pad right to the gap left of RS, then up to the head
    gap = grid_down((chain.poly.x1 + pair.x0) // 2)
    riser = R.VIA_SIZE + 2 * R.M2_ENCLOSE_VIA
    shapes.add(MET2, Box(left_cut.x0 - R.M2_ENCLOSE_VIA2_END, left_cut.y0 - R.M2_ENCLOSE_VIA2,
                         gap + riser // 2, left_cut.y1 + R.M2_ENCLOSE_VIA2))
    _climb(shapes, gap, left_cut.y0 - R.M2_ENCLOSE_VIA2, g, chain.bodies[-1].body.y1)

    # out: met2 left along the bottom, then up between the first two bodies
    first, second = chain.bodies[0].poly, chain.bodies[1].poly
    column = grid_down((first.x1 + second.x0) // 2)
    shapes.add(MET2, Box(column - riser // 2, cap.bottom.y0, cap.bottom.x0, cap.bottom.y1))
    _climb(shapes, column, cap.bottom.y0, out, chain.bodies[0].body.y1)


def _climb(shapes: Shapes, x: int, y0: int, head: Box, body_top: int) -> None:
    """A met2 riser at x from y0 up to a via onto the met1 of a head, just clear of the body below it."""
    riser = R.VIA_SIZE + 2 * R.M2_ENCLOSE_VIA
    half = R.VIA_SIZE // 2 + R.M1_ENCLOSE_VIA
    center_x = x if head.x0 + half <= x <= head.x1 - half else grid_down((head.x0 + head.x1) // 2)
    via = Box(center_x - R.VIA_SIZE // 2, body_top + R.M2_ENCLOSE_VIA, center_x + R.VIA_SIZE // 2,
              body_top + R.M2_ENCLOSE_VIA + R.VIA_SIZE)
    if via.y0 - R.M1_ENCLOSE_VIA_END < head.y0 or via.y1 + R.M1_ENCLOSE_VIA_END > head.y1:
        raise LayoutError("a head's met1 is too short for the via of CF's met2")
    shapes.add(VIA, via)
    shapes.add(MET2, Box(x - riser // 2, y0, x + riser // 2, via.y1 + R.M2_ENCLOSE_VIA))
    shapes.add(MET2, Box(min(x - riser // 2, via.x0 - R.M2_ENCLOSE_VIA_END), via.y0 - R.M2_ENCLOSE_VIA,
                         max(x + riser // 2, via.x1 + R.M2_ENCLOSE_VIA_END), via.y1 + R.M2_ENCLOSE_VIA))


def feedback_resistors_layout(comparator) -> Shapes:
    *feedback, positive, _, capacitor = feedback_resistors_items(comparator)
    kind = kind_of(positive.model)
    chain = chains(kind, feedback[0].length_um, "F" * len(feedback))
    pair = chains(kind, positive.length_um, "PN")

    # RS and RSN to the right of the chain, their heads level with the chain's g end
    last = chain.terminals["F"][-1][1]
    on_top = last == chain.bodies[-1].ends[1]
    dx = chain.poly.x1 + RESISTOR_SPACE - pair.poly.x0
    dy = chain.poly.y1 - pair.poly.y1 if on_top else chain.poly.y0 - pair.poly.y0
    shapes = chain.shapes
    shapes.extend(pair.shapes.moved(dx, dy))
    poly = chain.poly.join(pair.poly.moved(dx, dy))
    shapes.extend(resistor_implants(kind, poly))
    near, far = (1, 0) if on_top else (0, 1)
    positive_ends = [end.moved(dx, dy) for end in pair.bodies[0].ends]
    negative_ends = [end.moved(dx, dy) for end in pair.bodies[1].ends]

    # g joined over the two neighbouring heads; inn out to the right on a pad of its own
    g = shapes.add(MET1, _bridge(last, positive_ends[near]))
    head = negative_ends[far]
    x = grid_down((head.x0 + head.x1) // 2) + LABEL_PITCH
    y = grid_down((head.y0 + head.y1) // 2)
    inn = shapes.add(MET1, Box(x - LANDING_X, y - LANDING_Y, x + LANDING_X, y + LANDING_Y))
    shapes.add(MET1, Box(head.x0, inn.y0, inn.x1, inn.y1))

    # CF, left of any met3 wire that the level above may drop on inp's head
    lane = positive_ends[far].x0 - PITCH // 2 - HALF_WIRE
    _speedup(shapes, capacitor, chain, pair.poly.moved(dx, dy), lane, chain.terminals["F"][0][0], g)
    ring = _ring(shapes, poly)

    # the ring's side is narrower than a via stack's pad, so the vss label gets one
    side = ring.metal[2]
    x = grid_down((side.x0 + side.x1) // 2)
    y = grid_down((side.y0 + side.y1) // 2)
    vss = shapes.add(MET1, Box(x - LANDING_X, y - LANDING_Y, x + LANDING_X, y + LANDING_Y))

    _port(shapes, "inp", positive_ends[far])
    _port(shapes, "inn", inn)
    _port(shapes, "out", chain.terminals["F"][0][0])
    _port(shapes, "g", last)
    _port(shapes, "gn", negative_ends[near])
    _port(shapes, "vss", vss)
    return shapes


def draw_reference_resistor(comparator) -> gdstk.Library:
    return library("reference_resistor", reference_resistor_layout(comparator))


def draw_load_resistors(comparator) -> gdstk.Library:
    return library("load_resistors", load_resistors_layout(comparator))


# schematics

def _schematic(name: str, ports: tuple[str, ...], items: list[Resistor], source: str) -> str:
    header = f"* {name}: generated by sizer/layout/resistors.py from {source}, do not edit"
    return "\n".join([header, *netlist.subcircuit(name, ports, items), ""])


def reference_resistor_netlist(comparator, source: str = "designs/comparator.py") -> str:
    return _schematic("reference_resistor", REFERENCE_PORTS, _chain_items(comparator, "RR"), source)


def load_resistors_netlist(comparator, source: str = "designs/comparator.py") -> str:
    items = _chain_items(comparator, "RL1") + _chain_items(comparator, "RL2")
    return _schematic("load_resistors", LOAD_PORTS, items, source)


def feedback_resistors_netlist(comparator, source: str = "designs/comparator.py") -> str:
    return _schematic("feedback_resistors", FEEDBACK_PORTS, feedback_resistors_items(comparator), source)
