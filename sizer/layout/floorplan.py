"""The comparator's top cell: its sub-blocks inside an N-well guard ring, the driver beside it, routing above."""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from sizer.layout.geometry import Box, LayoutError, Shapes, cut, grid_down
from sizer.layout.layers import MET1, MET2, NWELL, VIA, VIA2, Layer
from sizer.layout.primitives import WELL_TAP, R, Ring, tap_ring
from sizer.layout.resistors import POLY_RES
from sizer.layout.routing import M1_PAD, M2_PAD, Pin, Route, Router

PORTS = ("inp", "inn", "out", "vdd", "vss")
SIGNALS = PORTS[:3]
SUPPLIES = PORTS[3:]

# space between blocks, and between blocks whose n-wells face each other
GAP = 500
WELL_GAP = R.NWELL_SPACE + 30

# from the blocks to the guard ring's tap
RING_GAP = 600

# Blocks from the bottom up in each column, side by side within a row, columns left to right;
# a list inside a row is a stack of its own. The second pair sits between the input pair and the
# pmos loads under the load resistors, so that dp and dn run a few um from the pair's right end and
# o1 runs straight to the driver. The feedback resistors stand level with the pair's gate links.
COLUMNS = [
    ["reference_resistor"],
    ["feedback_resistors", "bias_filter"],
    ["reference_sinks", "bias_sinks",
     [["input_pair", "startup_source"], ["second_pair", "load_resistors"], "pmos_loads"]],
]

# blocks drawn upside down, and mirrored left to right, to turn their pins toward their nets
FLIPPED = {"reference_resistor", "load_resistors"}
MIRRORED = {"startup_source", "pmos_loads", "load_resistors"}

# High-impedance nets that the router keeps a free grid track away from others where it can
QUIET = ("dp", "dn", "g", "gn", "o1")

DRIVER = "driver"

# the driver stands level with the decision node's pins inside the ring
DECISION = "o1"

# a block's port names as nets of the comparator
RENAMED = {"input_pair": {"inp": "g", "inn": "gn"}}

# width of the supply pins, which a parent's straps meet at the top and bottom edges
SUPPLY_PIN = 500

# how far a moved pin stays inside its metal's edge, and how many points it tries before its label's
SPOT_MARGIN = 100
SPOTS = 4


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


def names(plan=COLUMNS) -> list[str]:
    """Every block of a plan, in the order it is drawn."""
    if isinstance(plan, str):
        return [plan]
    return [name for part in plan for name in names(part)]


def _oriented(name: str, shapes: Shapes) -> Shapes:
    shapes = _origin(shapes)
    if name in FLIPPED:
        shapes = _origin(shapes.flipped())
    if name in MIRRORED:
        shapes = _origin(shapes.mirrored())
    return shapes


def _group(cells: dict[str, Shapes], plan, upward: bool) -> list[Placed]:
    """A block, or a list of parts side by side (or stacked when upward), lower left at the origin."""
    if isinstance(plan, str):
        return [Placed(plan, _oriented(plan, cells[plan]))]
    placed: list[Placed] = []
    previous: list[Placed] = []
    for part in plan:
        group = _group(cells, part, not upward)
        if previous:
            space = max(_space(done.shapes, new.shapes) for done in previous for new in group)
            offset = max(done.bounds.y1 if upward else done.bounds.x1 for done in previous) + space
            group = [Placed(block.name, block.shapes.moved(0, offset) if upward else block.shapes.moved(offset, 0))
                     for block in group]
        placed += group
        previous = group
    return placed


def arrange(cells: dict[str, Shapes], columns=COLUMNS) -> list[Placed]:
    """Blocks placed by column, each with its lower left corner where the arrangement puts it."""
    return _group(cells, columns, False)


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


def _region(boxes: list[Box]) -> db.Region:
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    return region.merged()


def _conductor(block: Placed, pin: Pin) -> list[tuple[Layer, Box]]:
    """A block's met1 and met2 under one of its pins, and whatever via1 joins to them.

    met2 that via2 takes up to the block's own met3, such as the wiring of a MIM capacitor,
    is left out, so that no pin moves onto it and takes its port away from the label. A label
    on such met2 keeps it, as the driver's o1 does, where via2 takes it up to CP.
    """
    probe = db.Region(db.Box(pin.x, pin.y, pin.x + 1, pin.y + 1))
    metal = {layer: _region(block.shapes.on(layer)) for layer in (MET1, MET2)}
    labelled = metal[MET2].interacting(probe) if pin.level == MET2 else db.Region()
    metal[MET2] = metal[MET2].not_interacting(_region(block.shapes.on(VIA2))) + labelled
    cuts = _region(block.shapes.on(VIA))
    reached = {MET1: db.Region(), MET2: db.Region()}
    reached[pin.level] = metal[pin.level].interacting(probe)
    count = -1
    while count != sum(region.count() for region in reached.values()):
        count = sum(region.count() for region in reached.values())
        joined = cuts.interacting(reached[MET1] + reached[MET2])
        reached = {layer: metal[layer].interacting(joined) + reached[layer] for layer in reached}
        reached = {layer: region.merged() for layer, region in reached.items()}
    return [(layer, box) for layer in (MET1, MET2) for box in block.shapes.on(layer)
            if not reached[layer].interacting(_region([box])).is_empty()]


def _apart(first: Box, second: Box) -> int:
    dx = max(0, second.x0 - first.x1, first.x0 - second.x1)
    dy = max(0, second.y0 - first.y1, first.y0 - second.y1)
    return dx + dy


def _toward(box: Box, other: Box) -> tuple[int, int]:
    """The point of box nearest to other, kept off its edges."""
    def along(low: int, high: int, other_low: int, other_high: int) -> int:
        if other_high <= low:
            wanted = low
        elif other_low >= high:
            wanted = high
        else:
            wanted = (max(low, other_low) + min(high, other_high)) // 2
        margin = min(SPOT_MARGIN, (high - low) // 2)
        return grid_down(min(max(wanted, low + margin), high - margin))
    return along(box.x0, box.x1, other.x0, other.x1), along(box.y0, box.y1, other.y0, other.y1)


def _nearest_spots(pins: list[Pin], placed: list[Placed]) -> None:
    """Moves each pin of a signal net to where its block's metal comes nearest another pin of the net.

    The next nearest points and the label's own point stay behind as fallbacks. At equal distance
    met2 comes first, which needs no via1 and keeps the pad clear of the met1 below.
    """
    blocks = {block.name: block for block in placed}
    metal = {id(pin): _conductor(blocks[pin.owner], pin) for pin in pins
             if pin.owner in blocks and pin.net not in SUPPLIES}
    for pin in pins:
        others = [box for other in pins if other.net == pin.net and other is not pin
                  for _, box in metal.get(id(other), [])]
        if id(pin) not in metal or not others:
            continue
        choices = []
        for layer, box in metal[id(pin)]:
            nearest = min(others, key=lambda other: _apart(box, other))
            choices.append((_apart(box, nearest), layer != MET2, *_toward(box, nearest), layer))
        spots = [(x, y, layer) for _, _, x, y, layer in sorted(set(choices))[:SPOTS]]
        pin.fallbacks = tuple(spots[1:]) + ((pin.x, pin.y, pin.level),)
        pin.x, pin.y, pin.level = spots[0]


@dataclass
class Comparator:
    shapes: Shapes
    placed: list[Placed]
    ring: Ring
    route: Route


def layout(cells: dict[str, Shapes]) -> Comparator:
    """The top cell from its blocks, each drawn in its own frame."""
    missing = [name for name in names(COLUMNS) if name not in cells]
    if DRIVER not in cells:
        missing.append(DRIVER)
    if missing:
        raise LayoutError(f"comparator: blocks {', '.join(missing)} are not drawn")
    placed = arrange(cells, COLUMNS)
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

    # Each supply's pin runs from its bar out to the cell's edge, vdd up and vss down, and its box
    # covers the bar's width, so that cutting the box leaves the two straps apart.
    edge = shapes.bounds()
    vdd_pin = shapes.add(MET1, Box(gap_x - SUPPLY_PIN // 2, vdd_y0, gap_x + SUPPLY_PIN // 2, edge.y1))
    vss_pin = shapes.add(MET2, Box(gap_x - SUPPLY_PIN // 2, edge.y0, gap_x + SUPPLY_PIN // 2, vss_y + half))

    # pins of the routed nets
    pins = []
    for block in placed:
        for net, pin, layer in block.nets():
            if block.name == DRIVER and net in ("vdd", "vss"):
                continue
            pins.append(Pin(net, *_center(pin), layer, block.name))
    top_band = ring.metal[1]
    pins.append(Pin("vdd", grid_down((top_band.x0 + top_band.x1) // 2), grid_down((top_band.y0 + top_band.y1) // 2),
                    MET1, "guard ring"))
    pins.append(Pin("vss", analog_x, vss_y, MET2, "supply pin"))
    counts = {}
    for pin in pins:
        counts[pin.net] = counts.get(pin.net, 0) + 1
    routed = [pin for pin in pins if counts[pin.net] > 1 or pin.net in SIGNALS]
    _nearest_spots(routed, placed)

    total = shapes.bounds()
    bodies = [box for block in placed for box in block.shapes.on(POLY_RES)]
    router = Router(shapes, total, QUIET, keep_off=bodies, edges=SIGNALS)
    route = router.route(routed)
    shapes.extend(route.shapes)

    # signal ports, in the subcircuit's order, where their wires meet the cell's edge
    for name in SIGNALS:
        layer, box = route.ports[name]
        shapes.label(name, layer, box)

    shapes.label("vdd", MET1, vdd_pin)
    shapes.label("vss", MET2, vss_pin)
    return Comparator(shapes, placed, ring, route)
