"""Rows of MOS devices that share diffusion, with their gates strapped by net, and the cells drawn from them."""

from __future__ import annotations

from dataclasses import dataclass

from sizer import netlist
from sizer.circuit import Finger
from sizer.layout.geometry import Box, LayoutError, Shapes, cut, grid_down
from sizer.layout.layers import DIFF, MET1, MET2, NSDM, NWELL, PSDM, VIA
from sizer.layout.primitives import NFET_01V8, PFET_01V8, SUBSTRATE_TAP, WELL_TAP, MosKind, R, TapKind, mos, tap
from sizer.layout.reference_blocks import _gate_strap, _port

SUPPLIES = ("vss", "vdd")
SOURCE = "designs/comparator.py"

# half sides of the pad that the level above needs around a port label to land its via stack
LANDING = {MET1: (130, 160), MET2: (140, 185)}


@dataclass
class Strip:
    net: str
    metal: Box


@dataclass
class Diffusion:
    """One drawn diffusion: its strips left to right, and a met1 bar over each run of gates of one net."""

    shapes: Shapes
    strips: list[Strip]
    bars: list[Strip]


def diffusion(kind: MosKind, width_um: float, length_um: float, strips: list[str], gates: list[str]) -> Diffusion:
    """Gates between strips, contacted on top; strips[i] and strips[i + 1] are the two sides of gates[i].

    A strip on the net of the gate bar beside it (a diode) is joined to that bar.
    """
    if len(strips) != len(gates) + 1 or not gates:
        raise LayoutError(f"{len(strips)} strips do not fit {len(gates)} gates")
    device = mos(kind, width_um, length_um, len(gates), contacts="top")
    shapes = device.shapes
    placed = [Strip(net, metal) for net, metal in zip(strips, device.metal)]

    # one bar for each run of gates on the same net
    bars = []
    start = 0
    for index in range(1, len(gates) + 1):
        if index == len(gates) or gates[index] != gates[start]:
            straps = [_gate_strap(shapes, device.heads[finger]) for finger in range(start, index)]
            bar = straps[0]
            for strap in straps[1:]:
                bar = bar.join(strap)
            bars.append(Strip(gates[start], shapes.add(MET1, bar)))
            start = index

    # diodes: the strip at either end of a run, on the run's net
    for bar in bars:
        for strip in placed:
            if strip.net != bar.net or strip.net in SUPPLIES:
                continue
            reach = Box(min(strip.metal.x0, bar.metal.x0), bar.metal.y0, max(strip.metal.x1, bar.metal.x1), bar.metal.y1)
            if reach.width > bar.metal.width + 2 * R.LICON_SIZE + 2 * R.LICON_GATE_SPACE + strip.metal.width:
                continue
            shapes.add(MET1, Box(strip.metal.x0, strip.metal.y0, strip.metal.x1, bar.metal.y1))
            bar.metal = shapes.add(MET1, reach)
    return Diffusion(shapes, placed, bars)


def _rail_below(shapes: Shapes, strips: list[Strip], kind: TapKind, supply: str) -> Box:
    """A contacted tap strip under the diffusions, with the supply's strips run down to its met1."""
    diffusion = shapes.bounds(DIFF)
    low = min(strip.metal.y0 for strip in strips)
    top = min(diffusion.y0 - R.DIFF_SPACE - R.IMPLANT_ENCLOSE_TAP, low - R.M1_SPACE - R.LI_SPACE)
    height = R.LICON_SIZE + 2 * R.LICON_TAP_ENCLOSE_END
    rail = tap(kind, Box(diffusion.x0, top - height, diffusion.x1, top))
    shapes.extend(rail)
    metal = rail.on(MET1)[0]
    for strip in strips:
        if strip.net == supply:
            shapes.add(MET1, Box(strip.metal.x0, metal.y0, strip.metal.x1, strip.metal.y1))
    return metal


def place(parts: list[Diffusion]) -> tuple[Shapes, list[Strip], list[Strip]]:
    """Diffusions left to right at the diffusion spacing, bottoms aligned."""
    shapes, strips, bars = Shapes(), [], []
    x = 0
    for part in parts:
        left = part.shapes.bounds(DIFF).x0
        dx = x - left
        moved = part.shapes.moved(dx)
        shapes.extend(moved)
        strips += [Strip(strip.net, strip.metal.moved(dx)) for strip in part.strips]
        bars += [Strip(bar.net, bar.metal.moved(dx)) for bar in part.bars]
        x = moved.bounds(DIFF).x1 + R.DIFF_SPACE
    return shapes, strips, bars


def _schematic(cell: str, ports: tuple[str, ...], fingers: list[Finger], source: str) -> str:
    return "\n".join([netlist.header(cell, source), *netlist.subcircuit(cell, ports, fingers), ""])


def _one_each(comparator, cell: str, names: tuple[str, ...]) -> list[Finger]:
    """The fingers of these names, when each group has exactly that one finger."""
    fingers = {item.name: item for item in comparator.items() if isinstance(item, Finger)}
    groups = {name.rsplit("_", 1)[0] for name in names}
    if any(name not in fingers for name in names) or any(name.rsplit("_", 1)[0] in groups and name not in names
                                                        for name in fingers):
        raise LayoutError(f"{cell}: the comparator does not have one finger each of {', '.join(names)}")
    return [fingers[name] for name in names]


def _track(shapes: Shapes, columns: list[Box], y: int) -> Box:
    """A met2 track at y over several met1 columns, with a via on each."""
    reach = R.VIA_SIZE // 2 + R.M2_ENCLOSE_VIA_END
    for column in columns:
        shapes.add(VIA, cut(grid_down((column.x0 + column.x1) // 2), y, R.VIA_SIZE))
    left = min(grid_down((column.x0 + column.x1) // 2) for column in columns)
    right = max(grid_down((column.x0 + column.x1) // 2) for column in columns)
    half = R.VIA_SIZE // 2 + R.M2_ENCLOSE_VIA
    return shapes.add(MET2, Box(left - reach, y - half, right + reach, y + half))


# bias sinks: the reference's diode MRN1 and the tail sources MT on one diffusion

def bias_sinks_fingers(comparator) -> list[Finger]:
    fingers = [item for item in comparator.items()
               if isinstance(item, Finger) and item.name.rsplit("_", 1)[0] in ("MRN1", "MT")]
    names = [finger.name.rsplit("_", 1)[0] for finger in fingers]
    if names.count("MRN1") != 1 or not names.count("MT"):
        raise LayoutError(f"bias_sinks: devices {names} are not one MRN1 and the MT units")
    if len({(finger.width_um, finger.length_um, finger.gate) for finger in fingers}) != 1:
        raise LayoutError("bias_sinks: MRN1 and MT differ in size or gate")
    return fingers


def bias_sinks_layout(comparator) -> Shapes:
    fingers = bias_sinks_fingers(comparator)
    units = len(fingers) - 1
    diode = fingers[[finger.name for finger in fingers].index("MRN1_1")]

    # nb | vss | tail | vss | tail ...: the diode first, then the tail units sharing strips
    strips = ["nb"] + ["vss" if index % 2 == 0 else "tail" for index in range(units)]
    strips.append("tail" if units % 2 else "vss")
    row = diffusion(NFET_01V8, diode.width_um, diode.length_um, strips, ["nb"] * (units + 1))
    shapes = row.shapes
    shapes.add(NSDM, shapes.bounds(DIFF).grow(R.IMPLANT_ENCLOSE_DIFF))

    rail_metal = _rail_below(shapes, row.strips, SUBSTRATE_TAP, "vss")

    # tail strips joined on met2 across the middle of the diffusion
    middle = grid_down((shapes.bounds(DIFF).y0 + shapes.bounds(DIFF).y1) // 2)
    tails = _track(shapes, [strip.metal for strip in row.strips if strip.net == "tail"], middle)

    _port(shapes, "nb", row.bars[0].metal)
    shapes.label("tail", MET2, Box(tails.x0, tails.y0, tails.x0 + 200, tails.y1))
    _port(shapes, "vss", rail_metal)
    return shapes


BIAS_SINKS_PORTS = ("nb", "tail", "vss")



def bias_sinks_netlist(comparator, source: str = SOURCE) -> str:
    return _schematic("bias_sinks", BIAS_SINKS_PORTS, bias_sinks_fingers(comparator), source)


# PMOS loads: the reference's mirror MRP1 and MRP2, and the second stage's mirror M5 and M6, in one n-well

PMOS_LOADS_PORTS = ("na", "nb", "m3", "o1", "vdd")


def pmos_loads_fingers(comparator) -> list[Finger]:
    return _one_each(comparator, "pmos_loads", ("MRP1_1", "MRP2_1", "M5_1", "M6_1"))


def pmos_loads_layout(comparator) -> Shapes:
    diode, mirror, second_diode, second_mirror = pmos_loads_fingers(comparator)
    parts = [diffusion(PFET_01V8, diode.width_um, diode.length_um, ["na", "vdd", "nb"], ["na", "na"]),
             diffusion(PFET_01V8, second_diode.width_um, second_diode.length_um, ["m3", "vdd", "o1"], ["m3", "m3"])]
    if (diode.width_um, diode.length_um) != (mirror.width_um, mirror.length_um) or \
            (second_diode.width_um, second_diode.length_um) != (second_mirror.width_um, second_mirror.length_um):
        raise LayoutError("pmos_loads: a mirror and its diode differ in size")
    shapes, strips, bars = place(parts)
    shapes.add(PSDM, shapes.bounds(DIFF).grow(R.IMPLANT_ENCLOSE_DIFF))

    # well tap rail below, then one n-well over rail and devices
    rail_metal = _rail_below(shapes, strips, WELL_TAP, "vdd")
    shapes.add(NWELL, shapes.bounds(NWELL))

    nets = {bar.net: bar.metal for bar in bars}
    _port(shapes, "na", nets["na"])
    _port(shapes, "nb", next(strip.metal for strip in strips if strip.net == "nb"))
    _port(shapes, "m3", nets["m3"])
    _port(shapes, "o1", next(strip.metal for strip in strips if strip.net == "o1"))
    _port(shapes, "vdd", rail_metal)
    return shapes



def pmos_loads_netlist(comparator, source: str = SOURCE) -> str:
    return _schematic("pmos_loads", PMOS_LOADS_PORTS, pmos_loads_fingers(comparator), source)


# reference sinks: MRN2 of the beta multiplier, the start-up sink MS2 and the second stage's tail MT2

REFERENCE_SINKS_PORTS = ("nb", "na", "nr", "ns", "t2", "vss")


def reference_sinks_fingers(comparator) -> list[Finger]:
    fingers = [item for item in comparator.items()
               if isinstance(item, Finger) and item.name.rsplit("_", 1)[0] in ("MRN2", "MS2", "MT2")]
    groups = [finger.name.rsplit("_", 1)[0] for finger in fingers]
    if groups.count("MS2") != 1 or not groups.count("MRN2") or not groups.count("MT2"):
        raise LayoutError(f"reference_sinks: devices {groups} are not MRN2 units, one MS2 and MT2 units")
    if len({(finger.width_um, finger.length_um, finger.gate) for finger in fingers}) != 1:
        raise LayoutError("reference_sinks: the units differ in size or gate")
    return fingers


def _alternating(first: str, second: str, gates: int) -> list[str]:
    return [first if index % 2 == 0 else second for index in range(gates + 1)]


def reference_sinks_layout(comparator) -> Shapes:
    fingers = reference_sinks_fingers(comparator)
    groups = [finger.name.rsplit("_", 1)[0] for finger in fingers]
    unit = fingers[0]
    reference, tail = groups.count("MRN2"), groups.count("MT2")

    # nr | na | nr ... for MRN2; then ns | vss | t2 | vss | t2 ... with MS2 first
    parts = [diffusion(NFET_01V8, unit.width_um, unit.length_um, _alternating("nr", "na", reference), ["nb"] * reference),
             diffusion(NFET_01V8, unit.width_um, unit.length_um, ["ns"] + _alternating("vss", "t2", tail),
                       ["nb"] * (tail + 1))]
    shapes, strips, bars = place(parts)
    shapes.add(NSDM, shapes.bounds(DIFF).grow(R.IMPLANT_ENCLOSE_DIFF))
    bar = shapes.add(MET1, bars[0].metal.join(bars[-1].metal))
    rail_metal = _rail_below(shapes, strips, SUBSTRATE_TAP, "vss")

    # strips of one net on a met2 track each, two heights across the diffusion
    diffusion_box = shapes.bounds(DIFF)
    low = diffusion_box.y0 + grid_down(diffusion_box.height // 3)
    high = diffusion_box.y0 + grid_down(2 * diffusion_box.height // 3)
    tracks = {}
    for net, y in (("nr", low), ("na", high), ("t2", low)):
        columns = [strip.metal for strip in strips if strip.net == net]
        tracks[net] = _track(shapes, columns, y) if len(columns) > 1 else columns[0]

    # labels in the subcircuit's order
    tracks["ns"] = next(strip.metal for strip in strips if strip.net == "ns")
    _port(shapes, "nb", bar)
    for net in ("na", "nr", "ns", "t2"):
        box = tracks[net]
        if box in shapes.on(MET2):
            shapes.label(net, MET2, Box(box.x0, box.y0, box.x0 + 200, box.y1))
        else:
            _port(shapes, net, box)
    _port(shapes, "vss", rail_metal)
    return shapes



def reference_sinks_netlist(comparator, source: str = SOURCE) -> str:
    return _schematic("reference_sinks", REFERENCE_SINKS_PORTS, reference_sinks_fingers(comparator), source)


# second pair: M3 and M4 sharing their source t2, and the start-up switch MS3

SECOND_PAIR_PORTS = ("dn", "dp", "m3", "o1", "t2", "ns", "na", "vss")


def second_pair_fingers(comparator) -> list[Finger]:
    return _one_each(comparator, "second_pair", ("M3_1", "M4_1", "MS3_1"))


def second_pair_layout(comparator) -> Shapes:
    left, right, switch = second_pair_fingers(comparator)
    if (left.width_um, left.length_um) != (right.width_um, right.length_um):
        raise LayoutError("second_pair: M3 and M4 differ in size")
    parts = [diffusion(NFET_01V8, left.width_um, left.length_um, ["m3", "t2", "o1"], [left.gate, right.gate]),
             diffusion(NFET_01V8, switch.width_um, switch.length_um, ["na", "vss"], [switch.gate])]
    shapes, strips, bars = place(parts)
    shapes.add(NSDM, shapes.bounds(DIFF).grow(R.IMPLANT_ENCLOSE_DIFF))
    rail_metal = _rail_below(shapes, strips, SUBSTRATE_TAP, "vss")

    gates = {bar.net: bar.metal for bar in bars}
    columns = {strip.net: strip.metal for strip in strips if strip.net != "vss"}
    for net in SECOND_PAIR_PORTS[:-1]:
        _port(shapes, net, gates.get(net) or columns[net])
    _port(shapes, "vss", rail_metal)
    return shapes



def second_pair_netlist(comparator, source: str = SOURCE) -> str:
    return _schematic("second_pair", SECOND_PAIR_PORTS, second_pair_fingers(comparator), source)


# start-up source: MS1, a weak PMOS that pulls ns up while nb is low

STARTUP_SOURCE_PORTS = ("nb", "ns", "vdd")


def startup_source_fingers(comparator) -> list[Finger]:
    fingers = _one_each(comparator, "startup_source", ("MS1_1",))
    (source,) = fingers
    if source.model != PFET_01V8.model or \
            (source.drain, source.gate, source.source, source.body) != ("ns", "nb", "vdd", "vdd"):
        raise LayoutError("startup_source: MS1_1 is not a PMOS from vdd to ns with its gate on nb")
    return fingers


def startup_source_layout(comparator) -> Shapes:
    (source,) = startup_source_fingers(comparator)
    row = diffusion(PFET_01V8, source.width_um, source.length_um, ["ns", "vdd"], ["nb"])
    shapes = row.shapes
    rail_metal = _rail_below(shapes, row.strips, WELL_TAP, "vdd")
    shapes.add(NWELL, shapes.bounds(NWELL))

    # landing pads: the gate bar grown upwards, the rail downwards
    half_x, half_y = LANDING[MET1]
    bar = row.bars[0].metal
    drain, supply = (strip.metal for strip in row.strips)
    middle = grid_down((bar.x0 + bar.x1) // 2)
    _port(shapes, "nb", shapes.add(MET1, Box(middle - half_x, bar.y0, middle + half_x, bar.y0 + 2 * half_y)))
    _port(shapes, "ns", drain)
    right = grid_down((supply.x0 + supply.x1) // 2)
    pad = Box(right - half_x, rail_metal.y1 - 2 * half_y, right + half_x, rail_metal.y1)
    _port(shapes, "vdd", shapes.add(MET1, pad))
    return shapes


def startup_source_netlist(comparator, source: str = SOURCE) -> str:
    return _schematic("startup_source", STARTUP_SOURCE_PORTS, startup_source_fingers(comparator), source)
