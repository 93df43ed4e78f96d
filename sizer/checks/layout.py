"""Guard ring and supply straps of a drawn cell: python -m sizer.checks.layout GDS --cell NAME --driver-devices N"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from sizer.layout.layers import (DIFF, LABELS, LI, LICON, MCON, MET1, MET2, MET3, MET4, NSDM, NWELL, PINS, POLY, TAP,
                                 VIA, VIA2, VIA3, Layer)

SUPPLIES = ("vdd", "vss")
METALS = (MET1, MET2, MET3, MET4)


@dataclass
class Strap:
    supply: str
    at_pin: db.Box
    analog: bool
    driver: bool


@dataclass
class Result:
    failures: list[str] = field(default_factory=list)
    facts: list[str] = field(default_factory=list)


# reading

def _region(layout: db.Layout, cell: db.Cell, layer: Layer) -> db.Region:
    return db.Region(cell.begin_shapes_rec(layout.layer(layer.layer, layer.datatype)))


def _pins(layout: db.Layout, cell: db.Cell) -> dict[str, dict[Layer, db.Region]]:
    """Pin shapes of each supply by metal, taken where a supply's text sits on a pin shape."""
    pins = {supply: {metal: db.Region() for metal in METALS} for supply in SUPPLIES}
    for metal in METALS:
        shapes = list(_region(layout, cell, PINS[metal]).each())
        label = LABELS[metal]
        for text in db.Texts(cell.begin_shapes_rec(layout.layer(label.layer, label.datatype))).each():
            if text.string not in SUPPLIES:
                continue
            point = db.Point(text.x, text.y)
            for shape in shapes:
                if shape.inside(point):
                    pins[text.string][metal].insert(shape)
    return pins


def _hull(polygon: db.Polygon) -> db.Region:
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def _where(box: db.Box, dbu: float) -> str:
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


# the check

def inspect(gds_path: Path | str, cell_name: str, driver_devices: int) -> Result:
    result = Result()
    path = Path(gds_path)
    if not path.is_file():
        result.failures.append(f"cannot read {path}: no such file")
        return result
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        result.failures.append(f"cannot read {path}: {str(error).splitlines()[0]}")
        return result
    top = layout.cell(cell_name)
    if top is None:
        result.failures.append(f"no cell {cell_name} in {path}")
        return result
    top.flatten(True)
    dbu = layout.dbu

    pins = _pins(layout, top)
    missing = [supply for supply in SUPPLIES if all(region.is_empty() for region in pins[supply].values())]
    for supply in missing:
        result.failures.append(f"no {supply} pin: no {supply} text on a metal label layer over its pin shape")
    if missing:
        return result

    # conductors, with the supply metal cut open at the pin boxes
    drawn = {layer: _region(layout, top, layer) for layer in (DIFF, TAP, POLY, LICON, LI, MCON, MET1, VIA, MET2,
                                                              VIA2, MET3, VIA3, MET4, NWELL, NSDM)}
    every_pin = {metal: pins["vdd"][metal] + pins["vss"][metal] for metal in METALS}
    diffusion, poly, tap = drawn[DIFF], drawn[POLY], drawn[TAP]
    source_drain = diffusion - poly
    ntap = tap & drawn[NSDM]
    metals = {metal: drawn[metal] - every_pin[metal] for metal in METALS}

    netlist = db.LayoutToNetlist(cell_name, dbu)
    stack = [metals[MET4], drawn[VIA3], metals[MET3], drawn[VIA2], metals[MET2], drawn[VIA], metals[MET1], drawn[MCON],
             drawn[LI], drawn[LICON]]
    names = ["met4", "via3", "met3", "via2", "met2", "via", "met1", "mcon", "li", "licon"]
    for region, name in zip(stack + [source_drain, tap, poly, ntap, drawn[NWELL]],
                            names + ["source_drain", "tap", "poly", "ntap", "nwell"]):
        netlist.register(region, name)
        netlist.connect(region)
    for lower, upper in zip(stack[1:], stack):
        netlist.connect(lower, upper)
    for region in (source_drain, tap, poly):
        netlist.connect(drawn[LICON], region)
    netlist.connect(tap, ntap)
    netlist.connect(ntap, drawn[NWELL])
    netlist.extract_netlist()
    nets = list(netlist.netlist().circuit_by_name(cell_name).each_net())

    # guard ring: the closed N+ tap loop that leaves exactly the driver outside
    gates = (diffusion & poly).merged()
    total = gates.count()
    loops = []
    for polygon in ntap.merged().each():
        if polygon.holes():
            hull = _hull(polygon)
            loops.append((hull.area(), gates.inside(hull).count(), polygon, hull))
    loops.sort(key=lambda loop: loop[0], reverse=True)
    rings = [loop for loop in loops if total - loop[1] == driver_devices]
    if not loops:
        result.failures.append("guard ring not found: no closed N+ tap loop is drawn (absent or open)")
        return result
    if not rings:
        result.failures.append(f"guard ring not found: no closed N+ tap loop leaves exactly {driver_devices} of "
                               f"{total} transistors outside, the largest loop holds {loops[0][1]}")
        return result
    _, inside, ring, hull = rings[0]
    ring_region = db.Region(ring)
    result.facts.append(f"guard ring holds {inside} of {total} transistors")

    # straps: the pieces of each supply that touch its pin boxes after the cut
    straps = []
    ring_net = None
    for net in nets:
        taps = netlist.shapes_of_net(net, tap, True)
        if ring_net is None and not taps.overlapping(ring_region).is_empty():
            ring_net = net
        metal = {layer: netlist.shapes_of_net(net, metals[layer], True) for layer in METALS}
        touching = {supply: db.Region() for supply in SUPPLIES}
        for supply in SUPPLIES:
            for layer in METALS:
                touching[supply] += metal[layer].interacting(pins[supply][layer])
        touched = [supply for supply in SUPPLIES if not touching[supply].is_empty()]
        if not touched:
            continue
        feeds = taps + netlist.shapes_of_net(net, source_drain, True)
        strap = Strap(touched[0], touching[touched[0]].bbox(), not feeds.overlapping(hull).is_empty(),
                      not feeds.outside(hull).is_empty())
        if len(touched) > 1:
            result.failures.append(f"strap at {_where(strap.at_pin, dbu)} touches both the vdd and the vss pin")
        straps.append((net, strap))

    if ring_net is None or ring_net not in [net for net, strap in straps if strap.supply == "vdd"]:
        box = ring.bbox()
        result.failures.append(f"guard ring at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) um does not reach vdd")

    for supply in SUPPLIES:
        own = [strap for _, strap in straps if strap.supply == supply]
        joined = [strap for strap in own if strap.analog and strap.driver]
        for strap in joined:
            result.failures.append(f"{supply} strap at {_where(strap.at_pin, dbu)} reaches both analog and driver "
                                   f"diffusion or taps")
        analog = sum(1 for strap in own if strap.analog and not strap.driver)
        driver = sum(1 for strap in own if strap.driver and not strap.analog)

        # A joined strap already explains a missing side, so that side is only reported on its own.
        if not analog and not joined:
            result.failures.append(f"{supply} has no analog strap: no piece at its pin reaches analog diffusion or taps")
        if not driver and not joined:
            result.failures.append(f"{supply} has no driver strap: no piece at its pin reaches driver diffusion or taps")
        result.facts.append(f"{supply} straps {analog} analog and {driver} driver")
    return result


def check(gds_path: Path | str, cell: str, driver_devices: int) -> list[str]:
    return inspect(gds_path, cell, driver_devices).failures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sizer.checks.layout",
                                     description="check the guard ring and the supply straps of a drawn cell")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="comparator")
    parser.add_argument("--driver-devices", type=int, required=True,
                        help="transistors (gate regions) drawn outside the guard ring")
    args = parser.parse_args(argv)

    # A crash must fail the check, never let it pass, so every error ends in a FAIL line.
    try:
        result = inspect(args.gds, args.cell, args.driver_devices)
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}")
        print(f"layout check: FAIL ({args.cell}: the check could not run)")
        return 1
    for line in result.failures:
        print(line)
    if result.failures:
        count = len(result.failures)
        print(f"layout check: FAIL ({args.cell}: {count} finding{'s' if count > 1 else ''})")
        return 1
    print(f"layout check: pass ({args.cell}: {', '.join(result.facts)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
