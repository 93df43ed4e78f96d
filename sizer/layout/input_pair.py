"""Layout of the NMOS input pair: two common-centroid rows inside a substrate ring and an N-well guard ring."""

from __future__ import annotations

from dataclasses import dataclass

import gdstk

from sizer.circuit import InputPair
from sizer.layout.geometry import Box, LayoutError, Shapes, cut, cuts_along, grid_down
from sizer.layout.layers import DIFF, LI, MCON, MET1, MET2, NPC, NSDM, POLY, VIA
from sizer.layout.primitives import (NFET_01V8, SUBSTRATE_TAP, WELL_TAP, R, mos, mos_pitch, tap_ring)

# The rows' open poly ends face each other exactly at the poly spacing rule.
ROW_GAP = 2 * R.POLY_ENDCAP + R.POLY_SPACE
HALF_GAP = ROW_GAP // 2

STRAP = R.VIA_SIZE + 2 * R.M2_ENCLOSE_VIA
LINK = R.VIA_SIZE + 2 * R.M1_ENCLOSE_VIA
VIA_REACH = R.VIA_SIZE // 2 + R.M1_ENCLOSE_VIA_END
PIN = 200


@dataclass
class Row:
    """One row in its own frame: diffusion from y = 0 on the side of the other row to y = W."""

    shapes: Shapes
    gate_straps: dict[str, Box]
    tracks: dict[str, int]
    dummy_bars: list[Box]
    tail_columns: list[Box]

    def flipped(self) -> Row:
        return Row(self.shapes.flipped(), {letter: strap.flipped() for letter, strap in self.gate_straps.items()},
                   {net: -y for net, y in self.tracks.items()},
                   [bar.flipped() for bar in self.dummy_bars], [column.flipped() for column in self.tail_columns])

    def moved(self, dy: int) -> Row:
        return Row(self.shapes.moved(0, dy), {letter: strap.moved(0, dy) for letter, strap in self.gate_straps.items()},
                   {net: y + dy for net, y in self.tracks.items()},
                   [bar.moved(0, dy) for bar in self.dummy_bars], [column.moved(0, dy) for column in self.tail_columns])


@dataclass
class Links:
    """x extents of the four vertical met1 links beside the rows."""

    left_gate: tuple[int, int]
    left_drain: tuple[int, int]
    right_drain: tuple[int, int]
    right_gate: tuple[int, int]


def _center(span: tuple[int, int]) -> int:
    return grid_down((span[0] + span[1]) // 2)


def _row(pair: InputPair, pattern: str, inner_letter: str, links: Links | None = None) -> tuple[Row, Links]:
    width_um, length_um = pair.finger_width_um, pair.length_um
    fingers = len(pattern)
    end, shared = mos_pitch(length_um)
    shapes = Shapes()

    # two met2 tracks, one for each drain net, inside the row where it is wide enough
    probe = mos(NFET_01V8, width_um, length_um, fingers)
    width = probe.diffusion.height
    track_pitch = STRAP + R.M2_SPACE
    inner_track = max(VIA_REACH, grid_down(width // 2 - track_pitch // 2))
    outer_track = inner_track + track_pitch
    metal_top = max(outer_track + VIA_REACH, probe.columns[0].y1 + R.M1_ENCLOSE_MCON_END)
    head_gap = metal_top + R.M1_SPACE + R.M1_ENCLOSE_MCON - width

    main = mos(NFET_01V8, width_um, length_um, fingers, contacts="top", head_gap_um=head_gap / 1000,
               metal_span_um=(0, metal_top / 1000))
    dummy_width = 2 * end + probe.gates[0].width
    dummies = [mos(NFET_01V8, width_um, length_um, 1, contacts="top", head_gap_um=head_gap / 1000, metal=())
               .moved(offset) for offset in (-R.DIFF_SPACE - dummy_width, main.diffusion.x1 + R.DIFF_SPACE)]
    for device in (main, *dummies):
        shapes.extend(device.shapes)
    heads = [cut for device in (main, *dummies) for cuts in device.head_cuts for cut in cuts]
    covered = heads[0]
    for each in heads[1:]:
        covered = covered.join(each)
    shapes.add(NPC, covered.grow(R.NPC_ENCLOSE_POLY_LICON))

    if links is None:
        first, last = main.metal[0], main.metal[-1]
        left_drain = (first.x0 - R.M1_SPACE - LINK, first.x0 - R.M1_SPACE)
        left_gate = (left_drain[0] - R.M1_SPACE - LINK, left_drain[0] - R.M1_SPACE)
        right_drain = (last.x1 + R.M1_SPACE, last.x1 + R.M1_SPACE + LINK)
        right_gate = (right_drain[1] + R.M1_SPACE, right_drain[1] + R.M1_SPACE + LINK)
        links = Links(left_gate, left_drain, right_drain, right_gate)

    # dummies: every terminal on li, later joined to the substrate ring
    bars = []
    for dummy in dummies:
        head = dummy.heads[0]
        for column in dummy.columns:
            shapes.add(LI, Box(column.x0, column.y0, column.x1, head.y1))
        bars.append(shapes.add(LI, Box(dummy.columns[0].x0, head.y0, dummy.columns[-1].x1, head.y1)))

    # drains on two met2 tracks, tail columns reaching to the middle of the gap
    nets = pair.diffusion_nets(pattern)
    left_net, right_net = pair.drains["A"], pair.drains["B"]
    tracks = {nets[0]: outer_track}
    tracks.update({net: inner_track for net in nets if net not in tracks and net != "tail"})
    tails = []
    for net in (left_net, right_net):
        columns = [main.metal[index] for index, each in enumerate(nets) if each == net]
        link = links.left_drain if net == left_net else links.right_drain
        places = [_center((column.x0, column.x1)) for column in columns] + [_center(link)]
        for x in places:
            shapes.add(VIA, cut(x, tracks[net], R.VIA_SIZE))
        shapes.add(MET2, Box(min(places) - VIA_REACH, tracks[net] - STRAP // 2,
                             max(places) + VIA_REACH, tracks[net] + STRAP // 2))
    for index, net in enumerate(nets):
        if net == "tail":
            column = main.metal[index]
            tails.append(shapes.add(MET1, Box(column.x0, -HALF_GAP, column.x1, column.y1)))

    # gates: the inner net on met1 over its contacts, the outer net carried on li past it.
    # The two rows swap inner and outer, so inp and inn see the same wiring.
    inner_cut = main.head_cuts[0][0].y0
    outer_cut = inner_cut + R.MCON_SIZE + 2 * R.M1_ENCLOSE_MCON + R.M1_SPACE
    cuts = {"A": [], "B": []}
    for letter, head in zip(pattern, main.heads):
        places = cuts_along(head.x0, head.x1, R.MCON_SIZE, R.MCON_SPACE)
        y = inner_cut if letter == inner_letter else outer_cut
        if letter != inner_letter:
            shapes.add(LI, Box(head.x0, head.y0, head.x1, outer_cut + R.MCON_SIZE))
        cuts[letter] += [shapes.add(MCON, Box(x, y, x + R.MCON_SIZE, y + R.MCON_SIZE)) for x in places]

    # inp straps run out to the left link, inn straps to the right one
    straps = {}
    for letter, placed in cuts.items():
        y0, y1 = placed[0].y0 - R.M1_ENCLOSE_MCON, placed[0].y1 + R.M1_ENCLOSE_MCON
        if letter == "A":
            box = Box(links.left_gate[0], y0, max(c.x1 for c in placed) + R.M1_ENCLOSE_MCON_END, y1)
        else:
            box = Box(min(c.x0 for c in placed) - R.M1_ENCLOSE_MCON_END, y0, links.right_gate[1], y1)
        straps[letter] = shapes.add(MET1, box)

    return Row(shapes, straps, tracks, bars, tails), links


def layout(pair: InputPair) -> Shapes:
    """Every shape and label of the input pair, lower left corner at the origin."""
    if len(pair.rows) != 2 or len(pair.rows[0]) != len(pair.rows[1]):
        raise LayoutError(f"input_pair: rows {pair.rows} are not two rows of equal length")
    upper, links = _row(pair, pair.rows[0], "A")
    lower, _ = _row(pair, pair.rows[1], "B", links)
    upper = upper.moved(HALF_GAP)
    lower = lower.flipped().moved(-HALF_GAP)
    shapes = Shapes()
    shapes.extend(upper.shapes)
    shapes.extend(lower.shapes)

    # vertical links beside the rows, and the tail bar across the gap
    left_net, right_net = pair.drains["A"], pair.drains["B"]
    gates = {}
    for letter, span in (("A", links.left_gate), ("B", links.right_gate)):
        gates[letter] = shapes.add(MET1, Box(span[0], lower.gate_straps[letter].y0,
                                             span[1], upper.gate_straps[letter].y1))
    drains = {}
    for net, span in ((left_net, links.left_drain), (right_net, links.right_drain)):
        drains[net] = shapes.add(MET1, Box(span[0], lower.tracks[net] - VIA_REACH, span[1], upper.tracks[net] + VIA_REACH))
    tail_half = (ROW_GAP - 2 * R.M1_SPACE) // 2
    tail = shapes.add(MET1, Box(min(c.x0 for c in upper.tail_columns), -tail_half,
                                max(c.x1 for c in upper.tail_columns), tail_half))

    # one N+ implant over every transistor
    diffusion = shapes.bounds(DIFF)
    shapes.add(NSDM, diffusion.grow(R.IMPLANT_ENCLOSE_DIFF))

    # substrate ring clear of everything inside, then the guard ring around it
    inner = diffusion.grow(R.DIFF_SPACE)
    inner = inner.join(shapes.bounds(POLY).grow(R.POLY_TAP_SPACE))
    inner = inner.join(shapes.bounds(MET1).grow(R.M1_SPACE))
    inner = inner.join(shapes.bounds(LI).grow(R.LI_SPACE))
    substrate = tap_ring(SUBSTRATE_TAP, inner)
    shapes.extend(substrate.shapes)
    well = tap_ring(WELL_TAP, substrate.outer.grow(R.NWELL_SPACE_PTAP + R.NWELL_ENCLOSE_NTAP))
    shapes.extend(well.shapes)

    left_li, right_li = substrate.li[2], substrate.li[3]
    for bar in upper.dummy_bars + lower.dummy_bars:
        if bar.x1 < 0:
            shapes.add(LI, Box(left_li.x0, bar.y0, bar.x0 + R.GRID, bar.y1))
        else:
            shapes.add(LI, Box(bar.x1 - R.GRID, bar.y0, right_li.x1, bar.y1))

    # ports

    def port(name: str, metal: Box) -> None:
        x = _center((metal.x0, metal.x1))
        y = 0 if metal.y0 < 0 < metal.y1 else _center((metal.y0, metal.y1))
        half_x = min(PIN, metal.width) // 2
        half_y = min(PIN, metal.height) // 2
        shapes.label(name, MET1, Box(grid_down(x - half_x), grid_down(y - half_y),
                                     grid_down(x - half_x) + 2 * half_x, grid_down(y - half_y) + 2 * half_y))

    port(pair.gates["A"], gates["A"])
    port(pair.gates["B"], gates["B"])
    port(left_net, drains[left_net])
    port(right_net, drains[right_net])
    port("tail", tail)
    port("vdd", well.metal[2])
    port("vss", substrate.metal[2])

    corner = shapes.bounds()
    return shapes.moved(-corner.x0, -corner.y0)


def draw(pair: InputPair) -> gdstk.Library:
    library = gdstk.Library("input_pair", unit=1e-6, precision=1e-9)
    library.add(layout(pair).cell("input_pair"))
    return library
