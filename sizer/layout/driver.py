"""Layout and schematic of the comparator's driver: a first inverter with a limited pull-down, the output inverter."""

from __future__ import annotations

from sizer.circuit import NFET, PFET, Capacitor, Finger
from sizer.layout.capacitors import capacitor_item, mim_capacitor
from sizer.layout.geometry import Box, LayoutError, Shapes, cut, grid_down
from sizer.layout.layers import DIFF, MET1, MET2, MET3, MET4, NWELL, VIA, VIA2, VIA3, Layer
from sizer.layout.primitives import NFET_01V8, PFET_01V8, SUBSTRATE_TAP, WELL_TAP, MosKind, R, stack, tap
from sizer.layout.routing import PITCH
from sizer.layout.rows import LANDING, SOURCE, Diffusion, Strip, _rail_below, _schematic, diffusion

DRIVER_PORTS = ("nb", "o1", "out", "vdd", "vss")
MAX_WIDTH_UM = 9.0

# drain, gate, source and body of each group
GROUPS = {"MPI": ("o2", "o1", "vdd", "vdd"), "MNI": ("o2", "o1", "t1", "vss"), "MNS": ("t1", "nb", "vss", "vss"),
          "MPO": ("out", "o2", "vdd", "vdd"), "MNO": ("out", "o2", "vss", "vss")}

# the one group drawn with as many fingers as the comparator gives it
LIMIT = "MNS"

# the MIM capacitor from out back to o1, and the nets of its capm and met3 plates
HOLD = "CP"
HOLD_PLATES = ("o1", "out")

PIN = 100
WIRE = 170


def driver_fingers(comparator) -> list[Finger]:
    fingers = [item for item in comparator.items()
               if isinstance(item, Finger) and item.name.rsplit("_", 1)[0] in GROUPS]
    names = sorted(finger.name for finger in fingers)
    counts = {group: 1 for group in GROUPS}
    counts[LIMIT] = max(1, sum(1 for finger in fingers if finger.name.rsplit("_", 1)[0] == LIMIT))
    expected = sorted(f"{group}_{index}" for group, count in counts.items() for index in range(1, count + 1))
    if names != expected:
        raise LayoutError(f"driver: devices {', '.join(names)} are not {', '.join(expected)}")
    for finger in fingers:
        group = finger.name.rsplit("_", 1)[0]
        nets = GROUPS[group]
        if (finger.drain, finger.gate, finger.source, finger.body) != nets:
            raise LayoutError(f"driver: {finger.name} is wired {finger.drain}/{finger.gate}/{finger.source}, "
                              f"not {'/'.join(nets[:3])}")
        if finger.model != (PFET if group.startswith("MP") else NFET):
            raise LayoutError(f"driver: {finger.name} is a {finger.model}")
    if len({(finger.width_um, finger.length_um) for finger in fingers if finger.name.startswith(LIMIT + "_")}) != 1:
        raise LayoutError(f"driver: the {LIMIT} fingers differ in size")
    return fingers


def _hold_item(comparator) -> Capacitor:
    return capacitor_item(comparator, HOLD, HOLD_PLATES)


def driver_items(comparator) -> list[Finger | Capacitor]:
    return driver_fingers(comparator) + [_hold_item(comparator)]


def _landing(shapes: Shapes, net: str, x: int, y: int, layer: Layer = MET1) -> None:
    half_x, half_y = LANDING[layer]
    shapes.add(layer, Box(x - half_x, y - half_y, x + half_x, y + half_y))
    shapes.label(net, layer, Box(x - PIN, y - PIN, x + PIN, y + PIN))


def _center(box: Box) -> int:
    return grid_down((box.x0 + box.x1) // 2)


def _middle(box: Box) -> int:
    return grid_down((box.y0 + box.y1) // 2)


def _moved(part: Diffusion, dx: int, dy: int = 0) -> Diffusion:
    return Diffusion(part.shapes.moved(dx, dy), [Strip(strip.net, strip.metal.moved(dx, dy)) for strip in part.strips],
                     [Strip(bar.net, bar.metal.moved(dx, dy)) for bar in part.bars])


def _flipped(part: Diffusion) -> Diffusion:
    """The diffusion mirrored about y = 0."""
    return Diffusion(part.shapes.flipped(), [Strip(strip.net, strip.metal.flipped()) for strip in part.strips],
                     [Strip(bar.net, bar.metal.flipped()) for bar in part.bars])


def _row(kind: MosKind, parts: list[Diffusion]) -> Diffusion:
    """Diffusions already in place as one row."""
    shapes, strips, bars = Shapes(), [], []
    for part in parts:
        shapes.extend(part.shapes)
        strips += part.strips
        bars += part.bars

    # implant between neighbours up to the lower one, to keep the gate contacts of short devices out of it
    boxes = sorted(shapes.on(DIFF), key=lambda box: box.x0)
    for left, right in zip(boxes, boxes[1:]):
        shapes.add(kind.implant, Box(left.x0, max(left.y0, right.y0) - R.IMPLANT_ENCLOSE_DIFF, right.x0,
                                     min(left.y1, right.y1) + R.IMPLANT_ENCLOSE_DIFF))
    return Diffusion(shapes, strips, bars)


def _inverters(fingers: dict[str, Finger]) -> tuple[Diffusion, Diffusion]:
    """The NMOS and the PMOS row of both inverters, output device left, input device right, gates up."""
    rows = []
    for kind, letter, supply in ((NFET_01V8, "N", "vss"), (PFET_01V8, "P", "vdd")):
        output, inner = fingers[f"M{letter}O_1"], fingers[f"M{letter}I_1"]
        rows.append((kind, diffusion(kind, output.width_um, output.length_um, ["out", supply], ["o2"]),
                     diffusion(kind, inner.width_um, inner.length_um, [inner.source, "o2"], ["o1"])))

    # One centre for both o1 bars, clear of both output devices, and two label pitches right of out's
    # strip so that vdd's label fits between them.
    gate_x = _center(rows[0][1].strips[0].metal) + 2 * PITCH
    for _, output, inner in rows:
        offset = _center(inner.bars[0].metal) - inner.shapes.bounds(DIFF).x0
        gate_x = max(gate_x, output.shapes.bounds(DIFF).x1 + R.DIFF_SPACE + offset)
    nmos, pmos = (_row(kind, [output, _moved(inner, gate_x - _center(inner.bars[0].metal))])
                  for kind, output, inner in rows)
    return nmos, pmos


def _rail_clearance(row: Diffusion) -> int:
    """How far below a row's diffusion its rail's tap must end, as rows._rail_below keeps it."""
    bottom = row.shapes.bounds(DIFF).y0
    low = min(strip.metal.y0 for strip in row.strips)
    return max(R.DIFF_SPACE + R.IMPLANT_ENCLOSE_TAP, bottom - low + R.M1_SPACE + R.LI_SPACE)


def _limit(fingers: dict[str, Finger]) -> Diffusion:
    """The MNS fingers on one diffusion, t1 and vss strips alternating, vss at the right end."""
    units = [finger for name, finger in fingers.items() if name.startswith(LIMIT + "_")]
    strips = ["vss" if (len(units) - index) % 2 == 0 else "t1" for index in range(len(units) + 1)]
    return diffusion(NFET_01V8, units[0].width_um, units[0].length_um, strips, ["nb"] * len(units))


def _nmos(inverters: Diffusion, limit: Diffusion) -> tuple[Shapes, Diffusion, Diffusion, Box]:
    """One vss rail with the inverters' row above it and the limit's row mirrored below it.

    Each row keeps the distance from the rail that rows._rail_below gives it. Returns the shapes,
    both rows moved into place and the rail's met1.
    """
    height = R.LICON_SIZE + 2 * R.LICON_TAP_ENCLOSE_END
    inverters = _moved(inverters, 0, height + _rail_clearance(inverters) - inverters.shapes.bounds(DIFF).y0)
    limit = _flipped(_moved(limit, 0, _rail_clearance(limit) - limit.shapes.bounds(DIFF).y0))
    shapes = Shapes()
    shapes.extend(inverters.shapes)
    shapes.extend(limit.shapes)

    left = min(inverters.shapes.bounds(DIFF).x0, limit.shapes.bounds(DIFF).x0)
    right = max(inverters.shapes.bounds(DIFF).x1, limit.shapes.bounds(DIFF).x1)
    rail = tap(SUBSTRATE_TAP, Box(left, 0, right, height))
    shapes.extend(rail)
    metal = rail.on(MET1)[0]
    risers = [shapes.add(MET1, Box(strip.metal.x0, metal.y0, strip.metal.x1, strip.metal.y1))
              for strip in inverters.strips if strip.net == "vss"]
    risers += [shapes.add(MET1, Box(strip.metal.x0, strip.metal.y0, strip.metal.x1, metal.y1))
               for strip in limit.strips if strip.net == "vss"]

    # The rail's met1 stops short of the tap's ends, so it is carried out over risers at the ends.
    shapes.add(MET1, Box(min(box.x0 for box in risers + [metal]), metal.y0, max(box.x1 for box in risers + [metal]),
                         metal.y1))
    return shapes, inverters, limit, metal


def _t1(shapes: Shapes, inverters: Diffusion, limit: Diffusion) -> None:
    """MNI's source down across the vss rail to the t1 strips of the limit, on met2."""
    source = next(strip.metal for strip in inverters.strips if strip.net == "t1")
    columns = [strip.metal for strip in limit.strips if strip.net == "t1"]
    half_x, half_y = LANDING[MET1]
    x, y = _center(source), source.y0 + half_y
    shapes.add(MET1, Box(x - half_x, source.y0, x + half_x, source.y0 + 2 * half_y))
    shapes.add(VIA, cut(x, y, R.VIA_SIZE))

    track = _middle(limit.shapes.bounds(DIFF))
    for column in columns:
        shapes.add(VIA, cut(_center(column), track, R.VIA_SIZE))
    side = R.VIA_SIZE // 2 + R.M2_ENCLOSE_VIA
    end = R.VIA_SIZE // 2 + R.M2_ENCLOSE_VIA_END
    xs = [x] + [_center(column) for column in columns]
    shapes.add(MET2, Box(min(xs) - end, track - side, max(xs) + end, track + side))
    shapes.add(MET2, Box(x - side, track - side, x + side, y + end))


def _hold(shapes: Shapes, capacitor: Capacitor, o1: Box, out: Box) -> None:
    """CP right of o1's met2 wire, its capm plate on o1 and its met3 plate on out.

    The capacitor is drawn upside down, so that its met2 strip lies above every met2 of the cell
    and runs straight left to a via on out's PMOS strip. o1 rises in one met3 pad on its own wire,
    via2 below and via3 above, and met4 crosses from there to the capm. The pad stands exactly the
    1.34 um of capm.11 off the capm, so the met4 on o1 is as short as the rule allows.
    """
    across = max(R.VIA2_SIZE + 2 * R.M3_ENCLOSE_VIA2, R.VIA3_SIZE + 2 * R.M3_ENCLOSE_VIA3)
    strap = max(R.M4_WIDTH, R.VIA3_SIZE + 2 * R.M4_ENCLOSE_VIA3)
    x = _center(o1)
    pad_x0 = x - grid_down(across // 2)

    # capacitor beside the pad, its met2 strip just clear of the cell's other met2
    cap = mim_capacitor(capacitor.width_um, capacitor.length_um).flipped()
    cap = cap.moved(pad_x0 + across + R.CAPM_SPACE_M3 - cap.capm.x0,
                    shapes.bounds(MET2).y1 + R.M2_SPACE - cap.bottom.y0)
    shapes.extend(cap.shapes)

    # o1: via2 on its wire, via3 level with the middle of the capm, met4 across
    upper = cut(x, _middle(cap.capm), R.VIA3_SIZE)
    lower = cut(x, upper.y0 - R.VIA2_SPACE - R.VIA2_SIZE // 2, R.VIA2_SIZE)
    if o1.width < R.VIA2_SIZE + 2 * R.M2_ENCLOSE_VIA2 or not \
            o1.y0 + R.M2_ENCLOSE_VIA2_END <= lower.y0 < lower.y1 <= o1.y1 - R.M2_ENCLOSE_VIA2_END:
        raise LayoutError(f"driver: o1's met2 wire has no room for the via2 to {HOLD}")
    shapes.add(VIA2, lower)
    shapes.add(VIA3, upper)
    shapes.add(MET3, Box(pad_x0, lower.y0 - R.M3_ENCLOSE_VIA2, pad_x0 + across, upper.y1 + R.M3_ENCLOSE_VIA3_END))
    shapes.add(MET4, Box(upper.x0 - R.M4_ENCLOSE_VIA3, upper.y0 - R.M4_ENCLOSE_VIA3, cap.top.x0 + strap,
                         upper.y1 + R.M4_ENCLOSE_VIA3))

    # out: met2 from the strip left to out's PMOS strip
    via = cut(_center(out), _middle(cap.bottom), R.VIA_SIZE)
    if not (out.x0 + R.M1_ENCLOSE_VIA <= via.x0 and via.x1 <= out.x1 - R.M1_ENCLOSE_VIA
            and out.y0 + R.M1_ENCLOSE_VIA_END <= via.y0 and via.y1 <= out.y1 - R.M1_ENCLOSE_VIA_END):
        raise LayoutError(f"driver: {HOLD}'s met2 to out misses out's PMOS strip")
    shapes.add(VIA, via)
    shapes.add(MET2, Box(via.x0 - R.M2_ENCLOSE_VIA_END, cap.bottom.y0, cap.bottom.x1, cap.bottom.y1))


def driver_layout(comparator) -> Shapes:
    fingers = {finger.name: finger for finger in driver_fingers(comparator)}
    capacitor = _hold_item(comparator)
    nmos, pmos = _inverters(fingers)
    lower, inverters, limit, vss_rail = _nmos(nmos, _limit(fingers))
    upper = pmos.shapes
    vdd_rail = _rail_below(upper, pmos.strips, WELL_TAP, "vdd")
    upper.add(NWELL, upper.bounds(NWELL))
    lower_bars = inverters.bars

    # PMOS mirrored above the NMOS inverters: rails outside, gates facing each other across a channel
    # that holds the o2 wire between the via pads on the o1 bars
    overhang = (R.VIA_SIZE + 2 * R.M1_ENCLOSE_VIA - lower_bars[0].metal.height) // 2
    bar_gap = 2 * (overhang + R.M1_SPACE) + WIRE
    lift = max(lower.bounds().y1 + R.NPC_SPACE + upper.bounds().y1,
               max(bar.metal.y1 for bar in lower_bars) + bar_gap + max(bar.metal.y1 for bar in pmos.bars))
    upper = upper.flipped().moved(0, lift)
    upper_strips = [Strip(strip.net, strip.metal.flipped().moved(0, lift)) for strip in pmos.strips]
    upper_bars = [Strip(bar.net, bar.metal.flipped().moved(0, lift)) for bar in pmos.bars]
    vdd_rail = vdd_rail.flipped().moved(0, lift)
    shapes = Shapes()
    shapes.extend(lower)
    shapes.extend(upper)

    # the output inverter's halves are joined straight across, so they must line up; the input gates share a centre
    bottom_bars = {bar.net: bar.metal for bar in lower_bars}
    top_bars = {bar.net: bar.metal for bar in upper_bars}
    bottom_strips = {strip.net: strip.metal for strip in inverters.strips if strip.net in ("out", "o2")}
    top_strips = {strip.net: strip.metal for strip in upper_strips if strip.net in ("out", "o2")}
    for net, low, high in (("o2", bottom_bars["o2"], top_bars["o2"]), ("out", bottom_strips["out"], top_strips["out"])):
        if (low.x0, low.x1) != (high.x0, high.x1):
            raise LayoutError(f"driver: the NMOS and PMOS {net} do not line up")
    if _center(bottom_bars["o1"]) != _center(top_bars["o1"]):
        raise LayoutError("driver: the o1 bars of MNI and MPI do not share a centre")
    channel = grid_down((max(bar.y1 for bar in bottom_bars.values()) + min(bar.y0 for bar in top_bars.values())) // 2)

    # out and o2's drains: the end strips of each side joined outside the gate bars beside them
    gates, inputs = bottom_bars["o2"], bottom_bars["o1"]
    left = gates.x0 - R.M1_SPACE
    right = max(inputs.x1, top_bars["o1"].x1) + R.M1_SPACE
    outer = {"out": Box(left - WIRE, bottom_strips["out"].y0, left, top_strips["out"].y1),
             "o2": Box(right, bottom_strips["o2"].y0, right + WIRE, top_strips["o2"].y1)}
    for net, wire in outer.items():
        for strip in (bottom_strips[net], top_strips[net]):
            if not (wire.x0 < strip.x1 and strip.x0 < wire.x1):
                raise LayoutError(f"driver: no room for {net} beside the gates")
        shapes.add(MET1, wire)

    # o2: the output gates, and across the channel to the drains
    gates = shapes.add(MET1, Box(gates.x0, gates.y0, gates.x1, top_bars["o2"].y1))
    shapes.add(MET1, Box(gates.x0, channel - WIRE // 2, outer["o2"].x1, channel - WIRE // 2 + WIRE))

    # o1: the input gates on met2, over the o2 wire
    x = _center(inputs)
    for bar in (inputs, top_bars["o1"]):
        shapes.extend(stack(x, _middle(bar), "met1", "met2", vertical=False))
    half = LANDING[MET2][0]
    o1 = shapes.add(MET2, Box(x - half, _middle(inputs), x + half, _middle(top_bars["o1"])))

    _t1(shapes, inverters, limit)
    _hold(shapes, capacitor, o1, top_strips["out"])

    # Labels sit on pads of the via stack's size, clear of other nets, and at least 0.7 um apart in x
    # so that the met3 verticals dropped on them stay apart. Labels on met1 keep met2 clear as well.
    # vss takes the rail over the middle of the last MNS gate, away from the risers, and nb the gate bar
    # one pitch further right.
    columns = [_center(strip.metal) for strip in limit.strips]
    bar = limit.bars[0].metal
    out_x = _center(top_strips["out"])
    vss_x = grid_down((columns[-2] + columns[-1]) // 2)
    _landing(shapes, "nb", min(vss_x + PITCH, bar.x1 - LANDING[MET1][0]), _middle(bar))
    _landing(shapes, "o1", x, channel, MET2)
    _landing(shapes, "out", out_x, _middle(top_strips["out"]))
    _landing(shapes, "vdd", out_x + PITCH, vdd_rail.y0 + LANDING[MET1][1])
    _landing(shapes, "vss", vss_x, vss_rail.y1 - LANDING[MET1][1])

    width = shapes.bounds().width
    if width > round(MAX_WIDTH_UM * 1000):
        raise LayoutError(f"driver: {width / 1000} um wide, above {MAX_WIDTH_UM} um")
    return shapes


def driver_netlist(comparator, source: str = SOURCE) -> str:
    return _schematic("driver", DRIVER_PORTS, driver_items(comparator), source)
