"""Layout and schematic of the reference's bias filter and PMOS mirror, with the MOS capacitor primitive."""

from __future__ import annotations

from dataclasses import dataclass

import gdstk

from sizer import netlist
from sizer.circuit import Finger, SizeError
from sizer.layout.geometry import Box, LayoutError, Shapes, cuts_along, grid_down, library
from sizer.layout.layers import DIFF, LI, MCON, MET1, NSDM, NWELL, POLY, PSDM
from sizer.layout.primitives import (NFET_01V8, PFET_01V8, SUBSTRATE_TAP, WELL_TAP, Mos, R, check_mos_size, mos,
                                     tap_ring)

# The kit's nfet_01v8 model bins stop at 100 um in both W and L.
MAX_CAPACITOR_SIDE_UM = 100.0

PIN = 200
SOURCE = "designs/comparator.py"

BIAS_FILTER_PORTS = ("nb", "vss")
PMOS_MIRROR_PORTS = ("na", "nb", "vdd", "vss")


# MOS capacitor

@dataclass
class Capacitor:
    """An nfet whose gate is one plate; drain and source are joined into the other on met1."""

    device: Mos
    gate: Box
    plate: Box

    def moved(self, dx: int, dy: int = 0) -> Capacitor:
        return Capacitor(self.device.moved(dx, dy), self.gate.moved(dx, dy), self.plate.moved(dx, dy))

    @property
    def shapes(self) -> Shapes:
        return self.device.shapes


def check_capacitor_size(width_um: float, length_um: float) -> None:
    check_mos_size(NFET_01V8, width_um, length_um)
    for label, value in (("W", width_um), ("L", length_um)):
        if value > MAX_CAPACITOR_SIDE_UM + 1e-9:
            raise SizeError(f"MOS capacitor: {label} = {value} um is above the kit's model limit of "
                            f"{MAX_CAPACITOR_SIDE_UM} um")


def _gate_strap(shapes: Shapes, head: Box) -> Box:
    """mcon along a gate's li head and the met1 over them."""
    places = cuts_along(head.x0, head.x1, R.MCON_SIZE, R.MCON_SPACE)
    if not places:
        raise LayoutError(f"a gate head {head.width} nm wide holds no mcon")
    y0 = head.y0 + grid_down((head.height - R.MCON_SIZE) // 2)
    for x in places:
        shapes.add(MCON, Box(x, y0, x + R.MCON_SIZE, y0 + R.MCON_SIZE))
    strap = Box(places[0] - R.M1_ENCLOSE_MCON_END, y0 - R.M1_ENCLOSE_MCON,
                places[-1] + R.MCON_SIZE + R.M1_ENCLOSE_MCON_END, y0 + R.MCON_SIZE + R.M1_ENCLOSE_MCON)
    while strap.width * strap.height < R.M1_AREA:
        strap = strap.grow(R.GRID, 0)
    return shapes.add(MET1, strap)


def mos_capacitor(width_um: float, length_um: float) -> Capacitor:
    """A one-finger nfet_01v8 of W by L, gate contacted on top and plate bar below the diffusion."""
    check_capacitor_size(width_um, length_um)
    plate_height = R.MCON_SIZE + 2 * R.M1_ENCLOSE_MCON_END
    plate_top = -R.POLY_ENDCAP
    plate_bottom = plate_top - plate_height
    top = mos(NFET_01V8, width_um, length_um, 1, contacts="top", metal=()).columns[0].y1
    device = mos(NFET_01V8, width_um, length_um, 1, contacts="top", metal_span_um=(plate_bottom / 1000, top / 1000))
    gate = _gate_strap(device.shapes, device.heads[0])
    left, right = device.metal
    plate = device.shapes.add(MET1, Box(left.x0, plate_bottom, right.x1, plate_top))
    return Capacitor(device, gate, plate)


# shared pieces

def _port(shapes: Shapes, name: str, metal: Box) -> None:
    x = grid_down((metal.x0 + metal.x1) // 2)
    y = grid_down((metal.y0 + metal.y1) // 2)
    half_x = min(PIN, metal.width) // 2
    half_y = min(PIN, metal.height) // 2
    shapes.label(name, MET1, Box(grid_down(x - half_x), grid_down(y - half_y),
                                 grid_down(x - half_x) + 2 * half_x, grid_down(y - half_y) + 2 * half_y))


def _clear_of(shapes: Shapes) -> Box:
    """The least box a tap ring may start at around everything drawn so far."""
    inner = shapes.bounds(DIFF).grow(R.DIFF_SPACE)
    for layer, space in ((POLY, R.POLY_TAP_SPACE), (LI, R.LI_SPACE), (MET1, R.M1_SPACE)):
        inner = inner.join(shapes.bounds(layer).grow(space))
    return inner


def _group(comparator, names: tuple[str, ...]) -> list[Finger]:
    fingers = [item for item in comparator.reference.items()
               if isinstance(item, Finger) and item.name.rsplit("_", 1)[0] in names]
    if not fingers:
        raise LayoutError(f"the reference has no devices of {', '.join(names)}")
    return fingers


# bias filter

def bias_filter_fingers(comparator) -> list[Finger]:
    fingers = _group(comparator, ("MCAP",))
    if len(fingers) != comparator.reference.capacitor_units:
        raise LayoutError(f"bias_filter: {len(fingers)} MCAP devices for {comparator.reference.capacitor_units} units")
    return fingers


def bias_filter_layout(comparator) -> Shapes:
    shapes = Shapes()
    capacitors = []
    x = 0
    for finger in bias_filter_fingers(comparator):
        capacitor = mos_capacitor(finger.width_um, finger.length_um).moved(x)
        capacitors.append(capacitor)
        shapes.extend(capacitor.shapes)
        x = capacitor.device.diffusion.x1 + R.DIFF_SPACE

    # one implant, gates joined on met1
    shapes.add(NSDM, shapes.bounds(DIFF).grow(R.IMPLANT_ENCLOSE_DIFF))
    gate = shapes.add(MET1, Box(capacitors[0].gate.x0, capacitors[0].gate.y0,
                                capacitors[-1].gate.x1, capacitors[-1].gate.y1))
    plates = [capacitor.plate for capacitor in capacitors]

    # substrate ring, plates tied to its lower side
    ring = tap_ring(SUBSTRATE_TAP, _clear_of(shapes))
    shapes.extend(ring.shapes)
    bottom = ring.metal[0]
    for plate in plates:
        shapes.add(MET1, Box(plate.x0, bottom.y0, plate.x1, plate.y1))

    _port(shapes, "nb", gate)
    _port(shapes, "vss", ring.metal[2])
    return shapes


def draw_bias_filter(comparator) -> gdstk.Library:
    return library("bias_filter", bias_filter_layout(comparator))


def bias_filter_netlist(comparator, source: str = SOURCE) -> str:
    return "\n".join([netlist.header("bias_filter", source),
                      *netlist.subcircuit("bias_filter", BIAS_FILTER_PORTS, bias_filter_fingers(comparator)), ""])


# PMOS mirror

def pmos_mirror_fingers(comparator) -> list[Finger]:
    fingers = _group(comparator, ("MRP1", "MRP2"))
    names = [finger.name for finger in fingers]
    if names != ["MRP1_1", "MRP2_1"]:
        raise LayoutError(f"pmos_mirror: devices {names} are not one MRP1 and one MRP2")
    return fingers


def pmos_mirror_layout(comparator) -> Shapes:
    diode, mirror = pmos_mirror_fingers(comparator)
    shapes = Shapes()

    # diode on the left, drains side by side in the middle
    left = mos(PFET_01V8, diode.width_um, diode.length_um, 1, contacts="top")
    right = mos(PFET_01V8, mirror.width_um, mirror.length_um, 1, contacts="top")
    right = right.moved(left.diffusion.x1 + R.DIFF_SPACE)
    shapes.extend(left.shapes)
    shapes.extend(right.shapes)
    shapes.add(PSDM, shapes.bounds(DIFF).grow(R.IMPLANT_ENCLOSE_DIFF))
    sources = [left.metal[0], right.metal[1]]
    diode_drain, mirror_drain = left.metal[1], right.metal[0]

    # gates joined on met1, the diode's drain up into them
    straps = [_gate_strap(shapes, device.heads[0]) for device in (left, right)]
    gate = shapes.add(MET1, straps[0].join(straps[1]))
    shapes.add(MET1, Box(diode_drain.x0, diode_drain.y0, diode_drain.x1, gate.y1))

    # well tap ring on vdd, sources down to it
    # The ring's own well is a band; filling it in keeps a notch from opening between it and the devices' wells.
    ring = tap_ring(WELL_TAP, _clear_of(shapes))
    shapes.extend(ring.shapes)
    well = shapes.add(NWELL, shapes.bounds(NWELL))
    bottom = ring.metal[0]
    for source in sources:
        shapes.add(MET1, Box(source.x0, bottom.y0, source.x1, source.y1))

    # No device here is on vss; the ring guards the well and gives the level above its substrate tie.
    guard = tap_ring(SUBSTRATE_TAP, well.grow(R.NWELL_SPACE_PTAP))
    shapes.extend(guard.shapes)

    _port(shapes, "na", gate)
    _port(shapes, "nb", mirror_drain)
    _port(shapes, "vdd", ring.metal[2])
    _port(shapes, "vss", guard.metal[2])
    return shapes


def draw_pmos_mirror(comparator) -> gdstk.Library:
    return library("pmos_mirror", pmos_mirror_layout(comparator))


def pmos_mirror_netlist(comparator, source: str = SOURCE) -> str:
    return "\n".join([netlist.header("pmos_mirror", source),
                      *netlist.subcircuit("pmos_mirror", PMOS_MIRROR_PORTS, pmos_mirror_fingers(comparator)), ""])
