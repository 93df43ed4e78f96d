"""A small comparator-like cell for the layout check: an analog inverter in an N-well guard ring, a driver inverter
outside it, and the vdd and vss pins where their straps meet. Variants break one thing each.

The analog and the driver side are the same inverter: a substrate tap and an nfet in the lower row, an N-well tap
and a pfet in the upper one, with the taps and sources tied by met2 straps along each row. The vss pin sits on
the met2 strap of the lower row. The vdd pin sits on a met1 bar between two via stacks, and the bar also ties
the guard ring.
"""

from __future__ import annotations

from pathlib import Path

from sizer.layout.geometry import Box, Shapes, library
from sizer.layout.layers import LI, MET1, MET2
from sizer.layout.primitives import NFET_01V8, PFET_01V8, SUBSTRATE_TAP, WELL_TAP, mos, stack, tap, tap_ring

CELL = "mini"
DRIVER_DEVICES = 2
VARIANTS = ("clean", "ring_open", "ring_floating", "driver_on_analog", "vdd_joined")

UPPER_ROW = 2000
HALF = 200
PIN = 400
GAP = 800


def inverter(x: int) -> tuple[Shapes, dict[str, list[tuple[int, int]]]]:
    """One inverter with its two taps, from x; returns its shapes and the supply points to strap."""
    shapes = Shapes()
    nfet = mos(NFET_01V8, 0.42, 0.15, contacts="top").moved(x + 1100)
    pfet = mos(PFET_01V8, 0.42, 0.15, contacts="bottom").moved(x + 1100, UPPER_ROW)
    for device in (nfet, pfet):
        shapes.extend(device.shapes)
    shapes.extend(tap(SUBSTRATE_TAP, Box(x + 300, 0, x + 800, 420)))
    shapes.extend(tap(WELL_TAP, Box(x + 300, UPPER_ROW, x + 800, UPPER_ROW + 420)))

    # gates on li, drains on met1
    low, high = nfet.heads[0], pfet.heads[0]
    shapes.add(LI, Box(low.x0, low.y0, low.x1, high.y1))
    shapes.add(MET1, Box(nfet.metal[1].x0, nfet.metal[1].y0, nfet.metal[1].x1, pfet.metal[1].y1))

    def middle(box: Box) -> int:
        return (box.x0 + box.x1) // 2

    points = {"vss": [(x + 550, 210), (middle(nfet.metal[0]), 210)],
              "vdd": [(x + 550, UPPER_ROW + 210), (middle(pfet.metal[0]), UPPER_ROW + 210)]}
    return shapes, points


def bar(layer, x0: int, x1: int, y: int, shapes: Shapes) -> Box:
    """A strap along x, centred on y, as tall as a pin."""
    return shapes.add(layer, Box(x0, y - PIN // 2, x1, y + PIN // 2))


def layout(variant: str = "clean") -> Shapes:
    if variant not in VARIANTS:
        raise ValueError(f"no variant {variant}")
    shapes = Shapes()

    # analog inverter inside the guard ring
    analog, analog_points = inverter(0)
    shapes.extend(analog)
    ring = tap_ring(WELL_TAP, analog.bounds().grow(500))
    if variant == "ring_open":
        # drop the left side of every ring layer, leaving a U
        ring.shapes.items = [(layer, box) for layer, box in ring.shapes.items if box.x1 > ring.inner.x0 + 180]
    shapes.extend(ring.shapes)

    # pin column and driver inverter to the right
    analog_via = ring.outer.x1 + 1000
    pin_x = analog_via + GAP
    driver_via = pin_x + PIN + GAP
    driver, driver_points = inverter(driver_via + 1000)
    shapes.extend(driver)
    vss_y, vdd_y = 210, UPPER_ROW + 210
    vdd_pin = Box(pin_x, vdd_y - PIN // 2, pin_x + PIN, vdd_y + PIN // 2)
    vss_pin = Box(pin_x, vss_y - PIN // 2, pin_x + PIN, vss_y + PIN // 2)

    # via stacks on every tap and source
    for x, y in analog_points["vss"] + analog_points["vdd"] + driver_points["vss"] + driver_points["vdd"]:
        shapes.extend(stack(x, y, "met1", "met2"))
    for x in (analog_via, driver_via):
        shapes.extend(stack(x, vdd_y, "met1", "met2"))

    # vdd: met2 on each side, met1 through the pin
    analog_start = analog_points["vdd"][0][0] - HALF
    driver_start = driver_points["vdd"][0][0] - HALF
    driver_end = driver_points["vdd"][-1][0] + HALF
    bar(MET2, analog_start, analog_via + HALF, vdd_y, shapes)
    bar(MET2, driver_start if variant == "driver_on_analog" else driver_via - HALF, driver_end, vdd_y, shapes)
    tie = analog_via - HALF if variant == "ring_floating" else ring.metal[3].x0
    bar(MET1, tie, driver_via + HALF, vdd_y, shapes)
    shapes.label("vdd", MET1, vdd_pin)

    # vss: one met2 strap through the pin
    analog_start = analog_points["vss"][0][0] - HALF
    driver_start = driver_points["vss"][0][0] - HALF
    driver_end = driver_points["vss"][-1][0] + HALF
    if variant == "driver_on_analog":
        bar(MET2, analog_start, vss_pin.x1 + GAP // 2, vss_y, shapes)
        bar(MET2, driver_start, driver_end, vss_y, shapes)
    else:
        bar(MET2, analog_start, driver_end, vss_y, shapes)
    shapes.label("vss", MET2, vss_pin)

    # faults
    if variant == "driver_on_analog":
        # the driver's taps and sources reach the analog straps over and under the ring's side
        top = ring.outer.y1 + 1000
        bottom = ring.outer.y0 - 1400
        driver_tap = driver_points["vdd"][0][0]
        shapes.add(MET2, Box(analog_via - HALF, vdd_y, analog_via + HALF, top + 2 * HALF))
        shapes.add(MET2, Box(driver_tap - HALF, vdd_y, driver_tap + HALF, top + 2 * HALF))
        shapes.add(MET2, Box(analog_via - HALF, top, driver_tap + HALF, top + 2 * HALF))
        shapes.add(MET2, Box(analog_via - HALF, bottom, analog_via + HALF, vss_y))
        shapes.add(MET2, Box(driver_tap - HALF, bottom, driver_tap + HALF, vss_y))
        shapes.add(MET2, Box(analog_via - HALF, bottom, driver_tap + HALF, bottom + 2 * HALF))
    if variant == "vdd_joined":
        # a met1 loop over the vdd pin, clear of the pin box
        above = vdd_pin.y1 + HALF
        shapes.add(MET1, Box(vdd_pin.x0 - 2 * HALF, vdd_y, vdd_pin.x0 - HALF, above + HALF))
        shapes.add(MET1, Box(vdd_pin.x1 + HALF, vdd_y, vdd_pin.x1 + 2 * HALF, above + HALF))
        shapes.add(MET1, Box(vdd_pin.x0 - 2 * HALF, above, vdd_pin.x1 + 2 * HALF, above + HALF))
    return shapes


def write(path: Path, variant: str = "clean") -> Path:
    library(CELL, layout(variant)).write_gds(str(path))
    return path


if __name__ == "__main__":
    import sys

    for name in VARIANTS:
        print(write(Path(sys.argv[1]) / f"{name}.gds", name))
