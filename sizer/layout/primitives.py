"""SKY130 layout primitives: MOS devices, taps and rings, contact and via stacks.

Sizes come in um and are checked against the grid and the kit's minimums.
Shapes and the records that describe them hold integer nm (see geometry.Box).
"""

from __future__ import annotations

from dataclasses import dataclass
from typing import Sequence

from sizer.circuit import MIN_LENGTH_UM, MIN_WIDTH_UM, NFET, PFET, SizeError, check_size, strip_widths_um
from sizer.layout import rules
from sizer.layout.geometry import Box, LayoutError, Shapes, cut, cuts_along, grid_down, nm
from sizer.layout.layers import (DIFF, LI, LICON, MCON, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM, TAP, VIA,
                                 Layer)


class _Rules:
    """Every rule of rules.py in nm, areas in nm²."""

    def __init__(self):
        for name, value in vars(rules).items():
            if name.isupper():
                setattr(self, name, round(value * 1e6) if name.endswith("_AREA") else nm(value))


R = _Rules()


# device kinds

@dataclass(frozen=True)
class MosKind:
    model: str
    implant: Layer
    well: Layer | None
    min_width_um: float
    min_length_um: float
    poly_contact_space_um: float


NFET_01V8 = MosKind(NFET, NSDM, None, MIN_WIDTH_UM, MIN_LENGTH_UM, rules.POLY_LICON_DIFF_SPACE)

# The P+ implant around a pfet's diffusion must also clear its poly contacts (licon.9).
PFET_01V8 = MosKind(PFET, PSDM, NWELL, MIN_WIDTH_UM, MIN_LENGTH_UM,
                    max(rules.POLY_LICON_DIFF_SPACE, rules.POLY_LICON_PSDM_SPACE + rules.IMPLANT_ENCLOSE_DIFF))


@dataclass(frozen=True)
class TapKind:
    name: str
    implant: Layer
    well: Layer | None


SUBSTRATE_TAP = TapKind("substrate", PSDM, None)
WELL_TAP = TapKind("well", NSDM, NWELL)


def check_mos_size(kind: MosKind, width_um: float, length_um: float) -> None:
    check_size(kind.model, width_um, length_um)
    if width_um < kind.min_width_um - 1e-9 or length_um < kind.min_length_um - 1e-9:
        raise SizeError(f"{kind.model}: W = {width_um} um, L = {length_um} um is below the minimum of "
                        f"W = {kind.min_width_um} um, L = {kind.min_length_um} um")


# contacts

def _with_area(box: Box, area: int, along_x: bool) -> Box:
    """box, lengthened evenly along one axis until it has at least area."""
    while box.width * box.height < area:
        box = box.grow(R.GRID, 0) if along_x else box.grow(0, R.GRID)
    return box


def _well_around(box: Box, enclosure: int) -> Box:
    """A well rectangle around box, widened to the minimum well width."""
    well = box.grow(enclosure)
    extra_x = max(0, R.NWELL_WIDTH - well.width)
    extra_y = max(0, R.NWELL_WIDTH - well.height)
    return Box(well.x0 - grid_down(extra_x // 2), well.y0 - grid_down(extra_y // 2),
               well.x1 + extra_x - grid_down(extra_x // 2), well.y1 + extra_y - grid_down(extra_y // 2))


LEVELS = ("poly", "li", "met1", "met2")


def stack(center_x: int, center_y: int, bottom: str, top: str, vertical: bool = True) -> Shapes:
    """One cut on each level from bottom to top at a point, each with a pad that meets enclosure and area.

    bottom and top are among poly, li, met1 and met2; a poly bottom also gets its nitride cut.
    The pads' long sides run along y when vertical, along x otherwise.
    """
    low, high = LEVELS.index(bottom), LEVELS.index(top)
    if low >= high:
        raise LayoutError(f"a stack from {bottom} to {top} is empty")
    shapes = Shapes()

    def pad(layer: Layer, across: int, along: int, area: int = 0) -> None:
        size_x, size_y = (across, along) if vertical else (along, across)
        box = Box(center_x - grid_down(size_x // 2), center_y - grid_down(size_y // 2),
                  center_x - grid_down(size_x // 2) + size_x, center_y - grid_down(size_y // 2) + size_y)
        shapes.add(layer, _with_area(box, area, along_x=not vertical))

    levels = LEVELS[low:high + 1]
    if "poly" in levels:
        shapes.add(LICON, cut(center_x, center_y, R.LICON_SIZE))
        pad(POLY, R.LICON_SIZE + 2 * R.LICON_POLY_ENCLOSE, R.LICON_SIZE + 2 * R.LICON_POLY_ENCLOSE_END)
        pad(NPC, R.LICON_SIZE + 2 * R.NPC_ENCLOSE_POLY_LICON, R.LICON_SIZE + 2 * R.NPC_ENCLOSE_POLY_LICON)
    if "li" in levels:
        pad(LI, R.LICON_SIZE, R.LICON_SIZE + 2 * R.LI_ENCLOSE_LICON_END, R.LI_AREA * 11 // 10)
    if "li" in levels and "met1" in levels:
        shapes.add(MCON, cut(center_x, center_y, R.MCON_SIZE))
    if "met1" in levels:
        across = R.MCON_SIZE + 2 * R.M1_ENCLOSE_MCON if "li" in levels else 0
        along = R.MCON_SIZE + 2 * R.M1_ENCLOSE_MCON_END if "li" in levels else 0
        if "met2" in levels:
            across = max(across, R.VIA_SIZE + 2 * R.M1_ENCLOSE_VIA)
            along = max(along, R.VIA_SIZE + 2 * R.M1_ENCLOSE_VIA_END)
        pad(MET1, across, along, R.M1_AREA)
    if "met2" in levels:
        shapes.add(VIA, cut(center_x, center_y, R.VIA_SIZE))
        pad(MET2, R.VIA_SIZE + 2 * R.M2_ENCLOSE_VIA, R.VIA_SIZE + 2 * R.M2_ENCLOSE_VIA_END, R.M2_AREA)
    return shapes


# MOS devices

@dataclass
class Mos:
    """A drawn MOS in its own frame: diffusion from (0, 0) to (length of the strip, W)."""

    shapes: Shapes
    diffusion: Box
    gates: list[Box]
    poly: list[list[Box]]
    heads: list[Box | None]
    head_cuts: list[list[Box]]
    columns: list[Box]
    metal: list[Box | None]

    def moved(self, dx: int, dy: int = 0) -> Mos:
        def move(boxes):
            return [box.moved(dx, dy) if box is not None else None for box in boxes]
        return Mos(self.shapes.moved(dx, dy), self.diffusion.moved(dx, dy), move(self.gates),
                   [move(parts) for parts in self.poly], move(self.heads), [move(cuts) for cuts in self.head_cuts],
                   move(self.columns), move(self.metal))


def mos_pitch(length_um: float) -> tuple[int, int]:
    """Widths of an end source/drain strip and of a shared one, in nm, for gates of this length."""
    end, shared = strip_widths_um(length_um)
    return nm(end), nm(shared)


def mos(kind: MosKind, width_um: float, length_um: float, fingers: int = 1, *,
        contacts: str | None | Sequence[str | None] = "top", head_gap_um: float | None = None,
        metal: Sequence[int] | None = None, metal_span_um: tuple[float, float] | None = None) -> Mos:
    """A MOS of one or more fingers on one diffusion strip, drain and source alternating.

    contacts puts each finger's poly contact on the "top" or "bottom" of the strip, or leaves it out
    (None); one value applies to every finger. head_gap_um moves the poly contacts further from the
    diffusion than the kit requires. metal lists the source/drain strips that get mcon and met1
    (default every one), and metal_span_um stretches their met1 over at least that range of y.
    """
    check_mos_size(kind, width_um, length_um)
    if fingers < 1:
        raise LayoutError(f"{kind.model}: {fingers} fingers")
    width, length = nm(width_um), nm(length_um)
    sides = [contacts] * fingers if contacts is None or isinstance(contacts, str) else list(contacts)
    if len(sides) != fingers or set(sides) - {"top", "bottom", None}:
        raise LayoutError(f"{kind.model}: contacts {contacts!r} do not fit {fingers} fingers")
    end, shared = mos_pitch(length_um)
    shapes = Shapes()

    total = 2 * end + fingers * length + (fingers - 1) * shared
    diffusion = shapes.add(DIFF, Box(0, 0, total, width))
    shapes.add(kind.implant, diffusion.grow(R.IMPLANT_ENCLOSE_DIFF))
    if kind.well is not None:
        shapes.add(kind.well, _well_around(diffusion, R.NWELL_ENCLOSE_PDIFF))
    gates = [Box(end + index * (length + shared), 0, end + index * (length + shared) + length, width)
             for index in range(fingers)]

    # source and drain strips
    rows = cuts_along(R.LICON_DIFF_ENCLOSE_END, width - R.LICON_DIFF_ENCLOSE_END, R.LICON_SIZE, R.LICON_SPACE)
    columns, metals = [], []
    span = None if metal_span_um is None else (nm(metal_span_um[0]), nm(metal_span_um[1]))
    for index in range(fingers + 1):
        if index == 0:
            left = gates[0].x0 - R.LICON_GATE_SPACE - R.LICON_SIZE
        elif index == fingers:
            left = gates[-1].x1 + R.LICON_GATE_SPACE
        else:
            left = gates[index - 1].x1 + grid_down((shared - R.LICON_SIZE) // 2)
        for row in rows:
            shapes.add(LICON, Box(left, row, left + R.LICON_SIZE, row + R.LICON_SIZE))
        column = shapes.add(LI, Box(left, rows[0] - R.LI_ENCLOSE_LICON_END,
                                    left + R.LICON_SIZE, rows[-1] + R.LICON_SIZE + R.LI_ENCLOSE_LICON_END))
        columns.append(column)
        if metal is not None and index not in metal:
            metals.append(None)
            continue
        low, high = span if span else (column.y0, column.y1)
        places = cuts_along(max(column.y0, low + R.M1_ENCLOSE_MCON_END), min(column.y1, high - R.M1_ENCLOSE_MCON_END),
                            R.MCON_SIZE, R.MCON_SPACE)
        if not places:
            raise LayoutError(f"{kind.model}: no mcon fits on a strip {width_um} um wide")
        center = left + R.LICON_SIZE // 2
        half = max(R.MCON_SIZE + 2 * R.M1_ENCLOSE_MCON, R.VIA_SIZE + 2 * R.M1_ENCLOSE_VIA) // 2
        for place in places:
            shapes.add(MCON, Box(center - R.MCON_SIZE // 2, place, center + R.MCON_SIZE // 2, place + R.MCON_SIZE))
        column_metal = Box(center - half, min(low, places[0] - R.M1_ENCLOSE_MCON_END), center + half,
                           max(high, places[-1] + R.MCON_SIZE + R.M1_ENCLOSE_MCON_END))
        metals.append(shapes.add(MET1, _with_area(column_metal, R.M1_AREA, along_x=False)))

    # gates and their contact heads
    overhang = columns[0].y1 - width
    minimum = max(nm(kind.poly_contact_space_um), overhang + R.LI_SPACE + R.LI_ENCLOSE_LICON_END)
    gap = max(minimum, nm(head_gap_um)) if head_gap_um is not None else minimum
    poly, heads, head_cuts = [], [], []
    head_width = max(length, R.LICON_SIZE + 2 * R.LICON_POLY_ENCLOSE)
    for gate, side in zip(gates, sides):
        if side is None:
            poly.append([shapes.add(POLY, Box(gate.x0, -R.POLY_ENDCAP, gate.x1, width + R.POLY_ENDCAP))])
            heads.append(None)
            head_cuts.append([])
            continue
        # Magic wants the 0.08 um poly surround (licon.8a) on two opposite sides, so a head takes it above and below.
        head_x0 = gate.x0 - grid_down((head_width - length) // 2)
        head_x1 = head_x0 + head_width
        if side == "top":
            cut_y0 = width + gap
            head = Box(head_x0, cut_y0 - R.LICON_POLY_ENCLOSE_END, head_x1, cut_y0 + R.LICON_SIZE + R.LICON_POLY_ENCLOSE_END)
            strip = Box(gate.x0, -R.POLY_ENDCAP, gate.x1, head.y1 if head_width == length else head.y0)
        else:
            cut_y0 = -gap - R.LICON_SIZE
            head = Box(head_x0, cut_y0 - R.LICON_POLY_ENCLOSE_END, head_x1, cut_y0 + R.LICON_SIZE + R.LICON_POLY_ENCLOSE_END)
            strip = Box(gate.x0, head.y0 if head_width == length else head.y1, gate.x1, width + R.POLY_ENDCAP)
        parts = [shapes.add(POLY, strip)]
        if head_width != length:
            parts.append(shapes.add(POLY, head))
        poly.append(parts)
        places = cuts_along(head_x0 + R.LICON_POLY_ENCLOSE, head_x1 - R.LICON_POLY_ENCLOSE, R.LICON_SIZE, R.LICON_SPACE)
        cuts = [shapes.add(LICON, Box(place, cut_y0, place + R.LICON_SIZE, cut_y0 + R.LICON_SIZE)) for place in places]
        head_cuts.append(cuts)
        pad = Box(cuts[0].x0, cut_y0 - R.LI_ENCLOSE_LICON_END, cuts[-1].x1, cut_y0 + R.LICON_SIZE + R.LI_ENCLOSE_LICON_END)
        # A lone licon's pad would sit exactly at the li area limit, so it is widened by a grid step or two.
        heads.append(shapes.add(LI, _with_area(pad, R.LI_AREA * 11 // 10, along_x=True)))

    for side in ("top", "bottom"):
        cuts = [cut for place, cuts in zip(sides, head_cuts) if place == side for cut in cuts]
        if cuts:
            covered = cuts[0]
            for each in cuts[1:]:
                covered = covered.join(each)
            shapes.add(NPC, covered.grow(R.NPC_ENCLOSE_POLY_LICON))

    return Mos(shapes, diffusion, gates, poly, heads, head_cuts, columns, metals)


# taps

@dataclass
class Ring:
    shapes: Shapes
    outer: Box
    inner: Box
    li: list[Box]
    metal: list[Box]


def tap(kind: TapKind, box: Box, metal: bool = True) -> Shapes:
    """A contacted tap over box, with its implant, and its well for a well tap."""
    shapes = Shapes()
    shapes.add(TAP, box)
    shapes.add(kind.implant, box.grow(R.IMPLANT_ENCLOSE_TAP))
    if kind.well is not None:
        shapes.add(kind.well, _well_around(box, R.NWELL_ENCLOSE_NTAP))
    along_x = box.width >= box.height
    end_x = R.LICON_TAP_ENCLOSE_END if along_x else R.LICON_DIFF_ENCLOSE_END
    end_y = R.LICON_DIFF_ENCLOSE_END if along_x else R.LICON_TAP_ENCLOSE_END
    xs = cuts_along(box.x0 + end_x, box.x1 - end_x, R.LICON_SIZE, R.LICON_SPACE)
    ys = cuts_along(box.y0 + end_y, box.y1 - end_y, R.LICON_SIZE, R.LICON_SPACE)
    if not xs or not ys:
        raise LayoutError(f"a tap of {box.width} by {box.height} nm holds no licon")
    for x in xs:
        for y in ys:
            shapes.add(LICON, Box(x, y, x + R.LICON_SIZE, y + R.LICON_SIZE))
    grow_x, grow_y = (R.LI_ENCLOSE_LICON_END, 0) if along_x else (0, R.LI_ENCLOSE_LICON_END)
    li = shapes.add(LI, _with_area(Box(xs[0] - grow_x, ys[0] - grow_y, xs[-1] + R.LICON_SIZE + grow_x,
                                       ys[-1] + R.LICON_SIZE + grow_y), R.LI_AREA * 11 // 10, along_x))
    if metal:
        mx = cuts_along(li.x0 + (R.M1_ENCLOSE_MCON_END if along_x else 0), li.x1 - (R.M1_ENCLOSE_MCON_END if along_x else 0),
                        R.MCON_SIZE, R.MCON_SPACE)
        my = cuts_along(li.y0 + (0 if along_x else R.M1_ENCLOSE_MCON_END), li.y1 - (0 if along_x else R.M1_ENCLOSE_MCON_END),
                        R.MCON_SIZE, R.MCON_SPACE)
        for x in mx:
            for y in my:
                shapes.add(MCON, Box(x, y, x + R.MCON_SIZE, y + R.MCON_SIZE))
        covered = Box(mx[0], my[0], mx[-1] + R.MCON_SIZE, my[-1] + R.MCON_SIZE)
        grow = (R.M1_ENCLOSE_MCON_END, R.M1_ENCLOSE_MCON) if along_x else (R.M1_ENCLOSE_MCON, R.M1_ENCLOSE_MCON_END)
        shapes.add(MET1, _with_area(covered.grow(*grow), R.M1_AREA, along_x))
    return shapes


def _band(outer: Box, inner: Box) -> list[Box]:
    """A closed ring between two boxes as four rectangles: full top and bottom, sides between."""
    return [Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
            Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)]


def _ring_cuts(shapes: Shapes, layer: Layer, outer: Box, inner: Box, size: int, space: int) -> None:
    """Cuts along the middle of a ring band; the corners stay empty to keep the sides' cuts apart."""
    width = inner.x0 - outer.x0
    offset = grid_down((width - size) // 2)
    margin = grid_down(space // 2)
    for x in cuts_along(inner.x0 + margin, inner.x1 - margin, size, space):
        for y in (outer.y0 + offset, inner.y1 + offset):
            shapes.add(layer, Box(x, y, x + size, y + size))
    for y in cuts_along(inner.y0 + margin, inner.y1 - margin, size, space):
        for x in (outer.x0 + offset, inner.x1 + offset):
            shapes.add(layer, Box(x, y, x + size, y + size))


def tap_ring(kind: TapKind, inner: Box, width_um: float | None = None) -> Ring:
    """A closed, contacted tap ring whose tap starts at inner, with li, mcon and met1 all round.

    The default width is the least that holds a licon, or for a well tap the least that gives
    the minimum well width around it.
    """
    if width_um is None:
        width = R.LICON_SIZE + 2 * R.LICON_DIFF_ENCLOSE_END
        if kind.well is not None:
            width = max(width, R.NWELL_WIDTH - 2 * R.NWELL_ENCLOSE_NTAP)
    else:
        width = nm(width_um)
    if width < R.LICON_SIZE + 2 * R.LICON_DIFF_ENCLOSE:
        raise LayoutError(f"a tap ring {width} nm wide holds no licon")
    outer = inner.grow(width)
    shapes = Shapes()
    for piece in _band(outer, inner):
        shapes.add(TAP, piece)
    for piece in _band(outer.grow(R.IMPLANT_ENCLOSE_TAP), inner.grow(-R.IMPLANT_ENCLOSE_TAP)):
        shapes.add(kind.implant, piece)
    if kind.well is not None:
        well_inner = inner.grow(-R.NWELL_ENCLOSE_NTAP)
        well_outer = outer.grow(max(R.NWELL_ENCLOSE_NTAP, R.NWELL_WIDTH - width - R.NWELL_ENCLOSE_NTAP))
        for piece in _band(well_outer, well_inner):
            shapes.add(kind.well, piece)
    _ring_cuts(shapes, LICON, outer, inner, R.LICON_SIZE, R.LICON_SPACE)
    _ring_cuts(shapes, MCON, outer, inner, R.MCON_SIZE, R.MCON_SPACE)

    inset = grid_down((width - R.LICON_SIZE) // 2)
    li = [shapes.add(LI, piece) for piece in _band(outer.grow(-inset), inner.grow(width - inset - R.LICON_SIZE))]
    metal_inset = inset - R.M1_ENCLOSE_MCON
    metal = [shapes.add(MET1, piece)
             for piece in _band(outer.grow(-metal_inset), inner.grow(width - metal_inset - R.MCON_SIZE - 2 * R.M1_ENCLOSE_MCON))]
    return Ring(shapes, outer, inner, li, metal)
