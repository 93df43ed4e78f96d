"""Layout and schematic of the comparator's driver: a current-starved inverter and the output inverter."""

from __future__ import annotations

from sizer.circuit import NFET, PFET, Finger
from sizer.layout.geometry import Box, LayoutError, Shapes, grid_down
from sizer.layout.layers import DIFF, MET1, MET2, NWELL, Layer
from sizer.layout.primitives import NFET_01V8, PFET_01V8, SUBSTRATE_TAP, WELL_TAP, MosKind, R, TapKind, stack
from sizer.layout.rows import LANDING, SOURCE, Strip, _rail_below, _schematic, _track, diffusion, place

DRIVER_PORTS = ("na", "nb", "o1", "out", "vdd", "vss")
MAX_WIDTH_UM = 9.0

# drain, gate, source and body of each group, and how many fingers the drawing takes
GROUPS = {"MPS": (("s1", "na", "vdd", "vdd"), 2), "MPI": (("o2", "o1", "s1", "vdd"), 1),
          "MNI": (("o2", "o1", "t1", "vss"), 1), "MNS": (("t1", "nb", "vss", "vss"), 2),
          "MPO": (("out", "o2", "vdd", "vdd"), 1), "MNO": (("out", "o2", "vss", "vss"), 1)}

PIN = 100
WIRE = 170


def driver_fingers(comparator) -> list[Finger]:
    fingers = [item for item in comparator.items()
               if isinstance(item, Finger) and item.name.rsplit("_", 1)[0] in GROUPS]
    names = sorted(finger.name for finger in fingers)
    expected = sorted(f"{group}_{index}" for group, (_, count) in GROUPS.items() for index in range(1, count + 1))
    if names != expected:
        raise LayoutError(f"driver: devices {', '.join(names)} are not {', '.join(expected)}")
    for finger in fingers:
        group = finger.name.rsplit("_", 1)[0]
        nets, _ = GROUPS[group]
        if (finger.drain, finger.gate, finger.source, finger.body) != nets:
            raise LayoutError(f"driver: {finger.name} is wired {finger.drain}/{finger.gate}/{finger.source}, "
                              f"not {'/'.join(nets[:3])}")
        if finger.model != (PFET if group.startswith("MP") else NFET):
            raise LayoutError(f"driver: {finger.name} is a {finger.model}")
    for group in ("MPS", "MNS"):
        if len({(finger.width_um, finger.length_um) for finger in fingers if finger.name.startswith(group)}) != 1:
            raise LayoutError(f"driver: the two {group} fingers differ in size")
    return fingers


def _half(kind: MosKind, tap_kind: TapKind, fingers: dict[str, Finger]):
    """Output device, the two current sources and the input device of one half, left to right, rail below."""
    letter = "P" if kind is PFET_01V8 else "N"
    output, source, inner = (fingers[f"M{letter}{role}_1"] for role in "OSI")
    supply, middle, bias = output.source, source.drain, source.gate
    parts = [diffusion(kind, output.width_um, output.length_um, ["out", supply], ["o2"]),
             diffusion(kind, source.width_um, source.length_um, [supply, middle, supply], [bias, bias]),
             diffusion(kind, inner.width_um, inner.length_um, [middle, "o2"], ["o1"])]
    shapes, strips, bars = place(parts)

    # implant between neighbours up to the lower one, to keep the gate contacts of short devices out of it
    boxes = shapes.on(DIFF)
    for left, right in zip(boxes, boxes[1:]):
        shapes.add(kind.implant, Box(left.x1, max(left.y0, right.y0) - R.IMPLANT_ENCLOSE_DIFF, right.x0,
                                     min(left.y1, right.y1) + R.IMPLANT_ENCLOSE_DIFF))
    rail = _rail_below(shapes, strips, tap_kind, supply)
    if kind.well is not None:
        shapes.add(NWELL, shapes.bounds(NWELL))

    # the current sources' middle strip to the input device's source, on met2 at the rail end
    columns = [strip.metal for strip in strips if strip.net == middle]
    half_x, half_y = LANDING[MET1]
    y = columns[-1].y0 + half_y
    for column in columns:
        shapes.add(MET1, Box(_center(column) - half_x, y - half_y, _center(column) + half_x, y + half_y))
    _track(shapes, columns, y)
    return shapes, strips, bars, rail


def _landing(shapes: Shapes, net: str, x: int, y: int, layer: Layer = MET1) -> None:
    half_x, half_y = LANDING[layer]
    shapes.add(layer, Box(x - half_x, y - half_y, x + half_x, y + half_y))
    shapes.label(net, layer, Box(x - PIN, y - PIN, x + PIN, y + PIN))


def _center(box: Box) -> int:
    return grid_down((box.x0 + box.x1) // 2)


def _middle(box: Box) -> int:
    return grid_down((box.y0 + box.y1) // 2)


def driver_layout(comparator) -> Shapes:
    fingers = {finger.name: finger for finger in driver_fingers(comparator)}
    lower, lower_strips, lower_bars, vss_rail = _half(NFET_01V8, SUBSTRATE_TAP, fingers)
    upper, upper_strips, upper_bars, vdd_rail = _half(PFET_01V8, WELL_TAP, fingers)

    # PMOS mirrored above the NMOS: rails outside, gates facing each other across a channel that holds
    # the bias labels' pads and the o2 wire between them
    overhang = LANDING[MET1][1] - lower_bars[0].metal.height // 2
    bar_gap = 2 * (overhang + R.M1_SPACE) + WIRE
    lift = max(lower.bounds().y1 + R.NPC_SPACE + upper.bounds().y1,
               max(bar.metal.y1 for bar in lower_bars) + bar_gap + max(bar.metal.y1 for bar in upper_bars))
    upper = upper.flipped().moved(0, lift)
    upper_strips = [Strip(strip.net, strip.metal.flipped().moved(0, lift)) for strip in upper_strips]
    upper_bars = [Strip(bar.net, bar.metal.flipped().moved(0, lift)) for bar in upper_bars]
    vdd_rail = vdd_rail.flipped().moved(0, lift)
    shapes = Shapes()
    shapes.extend(lower)
    shapes.extend(upper)

    # the halves are joined straight across, so they must line up
    bottom_bars = {bar.net: bar.metal for bar in lower_bars}
    top_bars = {bar.net: bar.metal for bar in upper_bars}
    bottom_strips = {strip.net: strip.metal for strip in lower_strips if strip.net in ("out", "o2")}
    top_strips = {strip.net: strip.metal for strip in upper_strips if strip.net in ("out", "o2")}
    for net, low, high in (("o1", bottom_bars["o1"], top_bars["o1"]), ("o2", bottom_bars["o2"], top_bars["o2"]),
                           ("out", bottom_strips["out"], top_strips["out"]),
                           ("o2", bottom_strips["o2"], top_strips["o2"])):
        if (low.x0, low.x1) != (high.x0, high.x1):
            raise LayoutError(f"driver: the NMOS and PMOS {net} do not line up")
    channel = grid_down((bottom_bars["nb"].y1 + top_bars["na"].y0) // 2)

    # out and o2's drains: the end strips of each side joined outside the gate bars beside them
    gates, inputs = bottom_bars["o2"], bottom_bars["o1"]
    left, right = gates.x0 - R.M1_SPACE, inputs.x1 + R.M1_SPACE
    outer = {"out": Box(left - WIRE, bottom_strips["out"].y0, left, top_strips["out"].y1),
             "o2": Box(right, bottom_strips["o2"].y0, right + WIRE, top_strips["o2"].y1)}
    for net, wire in outer.items():
        if not (wire.x0 < bottom_strips[net].x1 and bottom_strips[net].x0 < wire.x1):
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
    shapes.add(MET2, Box(x - half, _middle(inputs), x + half, _middle(top_bars["o1"])))

    # Labels sit on pads of the via stack's size, clear of other nets, and at least 0.7 um apart in x
    # so that the met3 verticals dropped on them stay apart. Labels on met1 keep met2 clear as well.
    middle = next(strip.metal for strip in upper_strips if strip.net == "s1")
    bias_top, bias_bottom = top_bars["na"], bottom_bars["nb"]
    out_x = _center(top_strips["out"])
    na_x = grid_down(bias_top.x0 + bias_top.width // 4)
    _landing(shapes, "na", na_x, _middle(bias_top))
    _landing(shapes, "nb", grid_down(bias_bottom.x1 - bias_bottom.width // 4), _middle(bias_bottom))
    _landing(shapes, "o1", x, channel, MET2)
    _landing(shapes, "out", out_x, _middle(top_strips["out"]))
    _landing(shapes, "vdd", _center(middle), vdd_rail.y0 + LANDING[MET1][1])
    _landing(shapes, "vss", grid_down((out_x + na_x) // 2), vss_rail.y1 - LANDING[MET1][1])

    width = shapes.bounds().width
    if width > round(MAX_WIDTH_UM * 1000):
        raise LayoutError(f"driver: {width / 1000} um wide, above {MAX_WIDTH_UM} um")
    return shapes


def driver_netlist(comparator, source: str = SOURCE) -> str:
    return _schematic("driver", DRIVER_PORTS, driver_fingers(comparator), source)
