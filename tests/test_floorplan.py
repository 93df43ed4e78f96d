from pathlib import Path

import klayout.db as db
import pytest

from sizer import build, sizing
from sizer.layout import floorplan
from sizer.layout.geometry import Box, LayoutError, Shapes
from sizer.layout.layers import MET1, MET2, MET3, MET4, NWELL, VIA3
from sizer.layout.primitives import R
from sizer.layout.routing import Pin, Router

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def comparator(tables):
    return sizing.sized(build.load_spec(ROOT / "designs" / "comparator.py"), tables,
                        sizing.load_choice(ROOT / "build" / "sizing" / "choice.json"))


@pytest.fixture(scope="module")
def cells(comparator):
    return {name: layout(comparator) for name, layout in build.drawn().items() if name != "comparator"}


@pytest.fixture(scope="module")
def top(cells):
    return floorplan.layout(cells)


def _inside(box: Box, outer: Box) -> bool:
    return outer.x0 <= box.x0 and outer.y0 <= box.y0 and box.x1 <= outer.x1 and box.y1 <= outer.y1


def _apart(first: Box, second: Box) -> bool:
    return first.x1 <= second.x0 or second.x1 <= first.x0 or first.y1 <= second.y0 or second.y1 <= first.y0


# the comparator cell

def test_ports_are_labelled_in_the_subcircuit_order(top):
    assert [label.text for label in top.shapes.labels] == list(floorplan.PORTS)


def test_area_holds_the_specification(top):
    bounds = top.shapes.bounds()
    assert bounds.width * bounds.height <= 2500e6


def test_analog_blocks_sit_inside_the_ring_and_the_driver_outside(top):
    for block in top.placed:
        if block.name == floorplan.DRIVER:
            assert _apart(block.bounds, top.ring.outer)
        else:
            assert _inside(block.bounds, top.ring.inner)


def test_driver_well_keeps_the_well_spacing_from_the_ring(top):
    driver = next(block for block in top.placed if block.name == floorplan.DRIVER)
    ring_well = top.ring.shapes.bounds(NWELL)
    assert driver.shapes.bounds(NWELL).x0 - ring_well.x1 >= R.NWELL_SPACE


def test_every_block_is_placed_once(top, cells):
    assert sorted(block.name for block in top.placed) == sorted(
        [name for column in floorplan.COLUMNS for row in column for name in row] + [floorplan.DRIVER])


def test_missing_block_is_refused(cells):
    partial = {name: shapes for name, shapes in cells.items() if name != "second_pair"}
    with pytest.raises(LayoutError, match="second_pair"):
        floorplan.layout(partial)


def test_routed_nets_keep_the_metal_spacing(top):
    wires = [(net, layer, box) for net, layer, box in top.route.wires if layer in (MET3, MET4)]
    space = {MET3: R.M3_SPACE, MET4: R.M4_SPACE}
    for layer in (MET3, MET4):
        nets = {}
        for net, drawn, box in wires:
            if drawn == layer:
                nets.setdefault(net, db.Region()).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
        names = sorted(nets)
        for index, first in enumerate(names):
            grown = nets[first].sized(space[layer] - 1)
            for second in names[index + 1:]:
                assert (grown & nets[second]).is_empty(), f"{first} and {second} on {layer.name}"


# the router on small cases

def _bars(*boxes: Box) -> Shapes:
    shapes = Shapes()
    for box in boxes:
        shapes.add(MET1, box)
    return shapes


AREA = Box(0, 0, 12000, 8000)


def test_two_pins_are_joined_through_met3_and_met4():
    below = _bars(Box(1000, 1000, 1400, 2000), Box(9000, 6000, 9400, 7000))
    route = Router(below, AREA).route([Pin("a", 1200, 1500, MET1), Pin("a", 9200, 6500, MET1)])
    metal = db.Region()
    for layer in (MET3, MET4):
        for box in route.shapes.on(layer):
            metal.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    assert metal.merged().count() == 1
    assert route.shapes.on(VIA3)


def test_two_nets_crossing_stay_apart():
    below = _bars(Box(1000, 1000, 1400, 2000), Box(9000, 6000, 9400, 7000),
                  Box(1000, 6000, 1400, 7000), Box(9000, 1000, 9400, 2000))
    route = Router(below, AREA).route([Pin("a", 1200, 1500, MET1), Pin("a", 9200, 6500, MET1),
                                       Pin("b", 1200, 6500, MET1), Pin("b", 9200, 1500, MET1)])
    for layer in (MET3, MET4):
        regions = {net: db.Region() for net in "ab"}
        for net, drawn, box in route.wires:
            if drawn == layer:
                regions[net].insert(db.Box(box.x0, box.y0, box.x1, box.y1))
        assert (regions["a"].sized(R.M3_SPACE - 1) & regions["b"]).is_empty()


def test_pin_off_its_metal_is_refused():
    with pytest.raises(LayoutError, match="on no met1"):
        Router(_bars(Box(1000, 1000, 1400, 2000)), AREA).route([Pin("a", 5000, 5000, MET1),
                                                               Pin("a", 1200, 1500, MET1)])


def test_pin_under_foreign_met2_is_refused():
    below = _bars(Box(1000, 1000, 1400, 2000))
    below.add(MET2, Box(0, 0, 12000, 8000))
    with pytest.raises(LayoutError, match="no room"):
        Router(below, AREA).route([Pin("a", 1200, 1500, MET1)])


def test_a_net_with_no_free_way_is_refused():
    # one column of the grid, and a pin of b between the two pins of a
    narrow = Box(0, 0, 1000, 8000)
    below = _bars(Box(300, 500, 700, 1500), Box(300, 3500, 700, 4500), Box(300, 6500, 700, 7500))
    pins = [Pin("a", 500, 1000, MET1), Pin("b", 500, 4000, MET1), Pin("a", 500, 7000, MET1)]
    with pytest.raises(LayoutError, match="net a"):
        Router(below, narrow).route(pins)
