"""The comparator's top cell: its sub-blocks inside an N-well guard ring, the driver beside it, routing above."""

from __future__ import annotations

from dataclasses import dataclass

from sizer.layout.geometry import Box, LayoutError, Shapes, cut, grid_down
from sizer.layout.layers import MET1, MET2, NWELL, VIA
from sizer.layout.primitives import WELL_TAP, R, Ring, tap_ring
from sizer.layout.routing import M1_PAD, M2_PAD, Pin, Route, Router

PORTS = ("inp", "inn", "out", "vdd", "vss")

# space between blocks, and between blocks whose n-wells face each other
GAP = 500
WELL_GAP = R.NWELL_SPACE + 30

# from the blocks to the guard ring's tap
RING_GAP = 600

# Blocks from the bottom up in each column, side by side within a row; columns left to right.
# The load resistors and the second stage stand between the input pair and the driver, so that
# dp, dn and o1 stay short.
COLUMNS = [
    [["feedback_resistors"]],
    [["reference_resistor"]],
    [["reference_sinks"], ["bias_sinks"], ["input_pair"], ["bias_filter"], ["startup_source"]],
    [["load_resistors"], ["second_pair"], ["pmos_loads"]],
]

# High-impedance nets that the router keeps a free grid track away from others where it can
QUIET = ("dp", "dn", "g", "gn", "o1")

DRIVER = "driver"

# the driver stands level with the decision node's pins inside the ring
DECISION = "o1"

# a block's port names as nets of the comparator
RENAMED = {"input_pair": {"inp": "g", "inn": "gn"}}

PIN = 200


@dataclass
class Placed:
    name: str
    shapes: Shapes

    @property
    def bounds(self) -> Box:
        return self.shapes.bounds()

    def nets(self) -> list[tuple[str, Box, object]]:
        names = RENAMED.get(self.name, {})
        return [(names.get(label.text, label.text), label.pin, label.layer) for label in self.shapes.labels]


def _origin(shapes: Shapes) -> Shapes:
    corner = shapes.bounds()
    return shapes.moved(-corner.x0, -corner.y0)


def _has_well(shapes: Shapes) -> bool:
    return shapes.bounds(NWELL) is not None


def _space(first: Shapes, second: Shapes) -> int:
    return WELL_GAP if _has_well(first) and _has_well(second) else GAP


def arrange(cells: dict[str, Shapes], columns=COLUMNS) -> list[Placed]:
    """Blocks placed by column, each with its lower left corner where the arrangement puts it."""
    placed = []
    x = 0
    previous_column: list[Shapes] = []
    for column in columns:
        blocks = [[_origin(cells[name]) for name in row] for row in column]
        everything = [shapes for row in blocks for shapes in row]
        if previous_column:
            x += max(_space(left, right) for left in previous_column for right in everything)
        y = 0
        width = 0
        below: list[Shapes] = []
        for names, row in zip(column, blocks):
            if below:
                y += max(_space(lower, upper) for lower in below for upper in row)
            left = x
            for index, (name, shapes) in enumerate(zip(names, row)):
                if index:
                    left += _space(row[index - 1], shapes)
                placed.append(Placed(name, shapes.moved(left, y)))
                left += shapes.bounds().width
            width = max(width, left - x)
            y += max(shapes.bounds().height for shapes in row)
            below = row
        x += width
        previous_column = everything
    return placed


def _bridges(shapes: Shapes, placed: list[Placed], ring: Ring) -> None:
    """N-well from each block's well across to the ring's where the two would stand too close."""
    well_inner = ring.inner.grow(-R.NWELL_ENCLOSE_NTAP)
    for block in placed:
        well = block.shapes.bounds(NWELL)
        if well is None:
            continue
        reaches = [Box(well.x0, well.y1 - R.GRID, well.x1, well_inner.y1 + R.GRID),
                   Box(well.x0, well_inner.y0 - R.GRID, well.x1, well.y0 + R.GRID),
                   Box(well.x1 - R.GRID, well.y0, well_inner.x1 + R.GRID, well.y1),
                   Box(well_inner.x0 - R.GRID, well.y0, well.x0 + R.GRID, well.y1)]
        gaps = [well_inner.y1 - well.y1, well.y0 - well_inner.y0, well_inner.x1 - well.x1, well.x0 - well_inner.x0]
        for reach, gap in zip(reaches, gaps):
            if gap >= R.NWELL_SPACE:
                continue
            for other in placed:
                if other is not block and _overlaps(reach, other.bounds.grow(R.NWELL_SPACE_NDIFF)):
                    raise LayoutError(f"the n-well bridge from {block.name} to the guard ring crosses {other.name}")
            shapes.add(NWELL, reach)


def _overlaps(first: Box, second: Box) -> bool:
    return first.x0 < second.x1 and second.x0 < first.x1 and first.y0 < second.y1 and second.y0 < first.y1


def _label(shapes: Shapes, name: str, layer, x: int, y: int) -> None:
    half = PIN // 2
    shapes.label(name, layer, Box(grid_down(x - half), grid_down(y - half), grid_down(x - half) + PIN,
                                  grid_down(y - half) + PIN))


def _center(box: Box) -> tuple[int, int]:
    return grid_down((box.x0 + box.x1) // 2), grid_down((box.y0 + box.y1) // 2)


def _rail(block: Placed, supply: str) -> Box:
    """The driver's met1 under its supply label."""
    for net, pin, layer in block.nets():
        if net == supply:
            x, y = _center(pin)
            for box in block.shapes.on(layer):
                if box.x0 <= x <= box.x1 and box.y0 <= y <= box.y1 and box.width > box.height:
                    return box
    raise LayoutError(f"{block.name}: no {supply} rail under its label")


@dataclass
class Comparator:
    shapes: Shapes
    placed: list[Placed]
    ring: Ring
    route: Route


def layout(cells: dict[str, Shapes]) -> Comparator:
    """The top cell from its blocks, each drawn in its own frame."""
    missing = [name for column in COLUMNS for row in column for name in row if name not in cells]
    if DRIVER not in cells:
        missing.append(DRIVER)
    if missing:
        raise LayoutError(f"comparator: blocks {', '.join(missing)} are not drawn")
    placed = arrange(cells)
    shapes = Shapes()
    for block in placed:
        shapes.items.extend(block.shapes.items)
    analog = shapes.bounds()

    # guard ring on vdd, with the n-wells near it merged into its own
    ring = tap_ring(WELL_TAP, analog.grow(RING_GAP))
    shapes.extend(ring.shapes)
    _bridges(shapes, placed, ring)
    ring_well = shapes.bounds(NWELL)

    # driver beside the ring, on straps of its own
    driver_shapes = _origin(cells[DRIVER])
    driver_x = ring_well.x1 + WELL_GAP - (driver_shapes.bounds(NWELL).x0 if _has_well(driver_shapes) else 0)
    driver_x = max(driver_x, ring_well.x1 + GAP)
    driver_y = ring.outer.y0
    decision = [_center(pin)[1] for block in placed for net, pin, _ in block.nets() if net == DECISION]
    own = [_center(pin)[1] for net, pin, _ in Placed(DRIVER, driver_shapes).nets() if net == DECISION]
    if decision and own:
        highest = ring.outer.y1 - driver_shapes.bounds().height
        driver_y = min(max(ring.outer.y0, grid_down(sum(decision) // len(decision) - own[0])), highest)
    driver = Placed(DRIVER, driver_shapes.moved(driver_x, driver_y))
    shapes.items.extend(driver.shapes.items)
    placed.append(driver)

    # supply pins: the analog and driver straps meet only inside these boxes
    band = ring.metal[3]
    vdd_rail = _rail(driver, "vdd")
    vdd_y0, vdd_y1 = vdd_rail.y0, vdd_rail.y1
    vdd_bar = shapes.add(MET1, Box(band.x0, vdd_y0, vdd_rail.x0 + (vdd_rail.y1 - vdd_rail.y0), vdd_y1))
    gap_x = grid_down((ring.outer.x1 + driver.bounds.x0) // 2)

    vss_rail = _rail(driver, "vss")
    via_x = vss_rail.x0 + M2_PAD[1]
    vss_y = grid_down((vss_rail.y0 + vss_rail.y1) // 2)
    shapes.add(VIA, cut(via_x, vss_y, R.VIA_SIZE))
    shapes.add(MET1, Box(via_x - M1_PAD[1] // 2, vss_y - M1_PAD[0] // 2, via_x + M1_PAD[1] // 2, vss_y + M1_PAD[0] // 2))
    analog_x = ring.inner.x1 - RING_GAP // 2
    half = M2_PAD[0] // 2
    shapes.add(MET2, Box(analog_x - M2_PAD[1] // 2, vss_y - half, via_x + M2_PAD[1] // 2, vss_y + half))

    # pins of the routed nets
    pins = []
    for block in placed:
        for net, pin, layer in block.nets():
            if block.name == DRIVER and net in ("vdd", "vss"):
                continue
            x, y = _center(pin)
            pins.append(Pin(net, x, y, layer, block.name))
    top_band = ring.metal[1]
    pins.append(Pin("vdd", grid_down((top_band.x0 + top_band.x1) // 2), grid_down((top_band.y0 + top_band.y1) // 2),
                    MET1, "guard ring"))
    pins.append(Pin("vss", analog_x, vss_y, MET2, "supply pin"))
    counts = {}
    for pin in pins:
        counts[pin.net] = counts.get(pin.net, 0) + 1
    routed = [pin for pin in pins if counts[pin.net] > 1]

    total = shapes.bounds()
    router = Router(shapes, total, QUIET)
    route = router.route(routed)
    shapes.extend(route.shapes)

    # ports, in the subcircuit's order
    ports = {}
    for block in placed:
        for net, pin, layer in block.nets():
            if net in ("inp", "inn", "out") and net not in ports:
                ports[net] = (layer, *_center(pin))
    for name in PORTS[:3]:
        if name not in ports:
            raise LayoutError(f"comparator: no block carries the port {name}")
        layer, x, y = ports[name]
        _label(shapes, name, layer, x, y)

    # A supply's pin box spans its bar, so that cutting the box leaves the two straps apart.
    shapes.label("vdd", MET1, Box(gap_x - PIN // 2, vdd_y0, gap_x + PIN // 2, vdd_y1))
    shapes.label("vss", MET2, Box(gap_x - PIN // 2, vss_y - half, gap_x + PIN // 2, vss_y + half))
    return Comparator(shapes, placed, ring, route)
