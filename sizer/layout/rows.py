"""Rows of MOS devices that share diffusion, with their gates strapped by net, and the bias_sinks cell."""

from __future__ import annotations

from dataclasses import dataclass

import gdstk

from sizer import netlist
from sizer.circuit import Finger
from sizer.layout.geometry import Box, LayoutError, Shapes, cut, grid_down, library
from sizer.layout.layers import DIFF, MET1, MET2, NSDM, VIA
from sizer.layout.primitives import NFET_01V8, SUBSTRATE_TAP, MosKind, R, mos, tap
from sizer.layout.reference_blocks import _gate_strap, _port

SUPPLIES = ("vss", "vdd")
SOURCE = "designs/comparator.py"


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

    # substrate rail below, vss strips down to it
    low = min(strip.metal.y0 for strip in row.strips)
    rail_top = shapes.bounds(DIFF).y0 - R.DIFF_SPACE - R.IMPLANT_ENCLOSE_TAP
    rail_top = min(rail_top, low - R.M1_SPACE - R.LI_SPACE)
    height = R.LICON_SIZE + 2 * R.LICON_TAP_ENCLOSE_END
    left, right = shapes.bounds(DIFF).x0, shapes.bounds(DIFF).x1
    rail = tap(SUBSTRATE_TAP, Box(left, rail_top - height, right, rail_top))
    shapes.extend(rail)
    rail_metal = rail.on(MET1)[0]
    for strip in row.strips:
        if strip.net == "vss":
            shapes.add(MET1, Box(strip.metal.x0, rail_metal.y0, strip.metal.x1, strip.metal.y1))

    # tail strips joined on met2 across the middle of the diffusion
    middle = grid_down((shapes.bounds(DIFF).y0 + shapes.bounds(DIFF).y1) // 2)
    tails = _track(shapes, [strip.metal for strip in row.strips if strip.net == "tail"], middle)

    _port(shapes, "nb", row.bars[0].metal)
    shapes.label("tail", MET2, Box(tails.x0, tails.y0, tails.x0 + 200, tails.y1))
    _port(shapes, "vss", rail_metal)
    return shapes


BIAS_SINKS_PORTS = ("nb", "tail", "vss")


def draw_bias_sinks(comparator) -> gdstk.Library:
    return library("bias_sinks", bias_sinks_layout(comparator))


def bias_sinks_netlist(comparator, source: str = SOURCE) -> str:
    return "\n".join([netlist.header("bias_sinks", source),
                      *netlist.subcircuit("bias_sinks", BIAS_SINKS_PORTS, bias_sinks_fingers(comparator)), ""])
