from pathlib import Path

import klayout.db as db
import pytest

from sizer import build, sizing
from sizer.layout import floorplan
from sizer.layout.geometry import Box, LayoutError, Shapes
from sizer.layout.layers import CAPM, MET1, MET2, MET3, MET4, NWELL, VIA2, VIA3
from sizer.layout.primitives import R
from sizer.layout.resistors import POLY_RES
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


def _region(boxes: list[Box]) -> db.Region:
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    return region.merged()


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
    assert sorted(block.name for block in top.placed) == sorted(floorplan.names() + [floorplan.DRIVER])


def test_blocks_do_not_overlap(top):
    for index, first in enumerate(top.placed):
        for second in top.placed[index + 1:]:
            assert _apart(first.bounds, second.bounds), f"{first.name} and {second.name}"


def test_every_pin_reaches_the_cell_edge(top):
    bounds = top.shapes.bounds()
    for label in top.shapes.labels:
        box = label.pin
        assert box.x0 == bounds.x0 or box.y0 == bounds.y0 or box.x1 == bounds.x1 or box.y1 == bounds.y1, \
            f"{label.text} at {box} stays inside {bounds}"
        drawn = [metal for metal in top.shapes.on(label.layer) if _inside(box, metal)]
        assert drawn, f"{label.text}: its pin box is not drawn on {label.layer.name}"


def test_port_wires_hold_the_minimum_area(top):
    least = {MET3: R.M3_AREA, MET4: R.M4_AREA}
    for name in floorplan.SIGNALS:
        layer, pin = top.route.ports[name]
        wire = _region([box for net, drawn, box in top.route.wires if net == name and drawn == layer])
        assert wire.interacting(_region([pin])).area() >= least[layer], name


def test_no_met3_or_met4_over_a_resistor_body(top):
    bodies = _region(top.shapes.on(POLY_RES))
    assert not bodies.is_empty()
    for layer in (MET3, MET4):
        over = _region(top.shapes.on(layer)) & bodies
        assert over.is_empty(), f"{layer.name} over a resistor body at {over.bbox()}"


@pytest.mark.parametrize("name", ["feedback_resistors", floorplan.DRIVER])
def test_routes_keep_clear_of_the_mim_capacitors(top, name):
    block = next(block for block in top.placed if block.name == name)
    capm = _region(block.shapes.on(CAPM))
    assert capm.count() == 1
    met3 = _region([box for _, layer, box in top.route.wires if layer == MET3])
    assert capm.separation_check(met3, R.CAPM_SPACE_M3).is_empty() and (met3 & capm).is_empty()
    own = _region(block.shapes.on(MET4))
    met4 = _region([box for _, layer, box in top.route.wires if layer == MET4])
    assert own.separation_check(met4, R.M4_SPACE).is_empty() and (met4 & own).is_empty()


def test_driver_o1_rises_from_its_own_wire(top):
    # o1's met2 in the driver also carries the via2 up to CP
    driver = next(block for block in top.placed if block.name == floorplan.DRIVER)
    wire = _region([box for box in driver.shapes.on(MET2)]).interacting(_region(driver.shapes.on(VIA2)))
    stacks = _region([box for net, layer, box in top.route.wires if net == "o1" and layer == MET2
                      and _inside(box, driver.bounds)])
    assert not stacks.is_empty() and not (stacks & wire).is_empty()


def test_a_label_on_met2_under_via2_keeps_its_metal():
    shapes = Shapes()
    wire = shapes.add(MET2, Box(0, 0, 280, 3000))
    shapes.add(VIA2, Box(40, 2000, 240, 2200))
    shapes.label("a", MET2, Box(40, 500, 240, 700))
    block = floorplan.Placed("block", shapes)
    pin = Pin("a", 140, 600, MET2, "block")
    assert floorplan._conductor(block, pin) == [(MET2, wire)]


def test_dp_leaves_the_pair_near_the_load_resistors(top):
    # from the end of its met2 track in the upper row, not from its label on the left link
    pair = next(block for block in top.placed if block.name == "input_pair")
    label = next(pin for net, pin, _ in pair.nets() if net == "dp")
    stacks = [box for net, layer, box in top.route.wires if net == "dp" and layer == MET2 and _inside(box, pair.bounds)]
    assert stacks and min(box.x0 for box in stacks) > label.x1 + 5000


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


# the arrangement

def _block(width: int, height: int, label: str = "") -> Shapes:
    shapes = Shapes()
    shapes.add(MET1, Box(0, 0, width, height))
    if label:
        shapes.label(label, MET1, Box(0, 0, 200, 200))
    return shapes


def test_a_list_in_a_row_is_stacked():
    cells = {"a": _block(4000, 1000), "b": _block(1000, 2000), "c": _block(1000, 1000), "d": _block(2000, 1000)}
    placed = {block.name: block.bounds for block in floorplan.arrange(cells, [[["a", ["b", "c"], "d"]]])}
    gap = floorplan.GAP
    assert placed["b"] == Box(4000 + gap, 0, 5000 + gap, 2000)
    assert placed["c"] == Box(4000 + gap, 2000 + gap, 5000 + gap, 3000 + gap)
    assert placed["d"].x0 == 5000 + 2 * gap


def test_flipped_and_mirrored_blocks_keep_their_frame(monkeypatch):
    monkeypatch.setattr(floorplan, "FLIPPED", {"a"})
    monkeypatch.setattr(floorplan, "MIRRORED", {"a"})
    (placed,) = floorplan.arrange({"a": _block(3000, 1000, "x")}, [["a"]])
    assert placed.bounds == Box(0, 0, 3000, 1000)
    assert placed.shapes.labels[0].pin == Box(2800, 800, 3000, 1000)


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


def test_port_is_carried_to_the_nearest_edge():
    below = _bars(Box(1000, 3000, 1400, 4000))
    route = Router(below, AREA, edges=("a",)).route([Pin("a", 1200, 3500, MET1)])
    layer, pin = route.ports["a"]
    assert (layer, pin.x0) == (MET4, AREA.x0)
    assert ("a", MET4, pin) in route.wires


def test_port_beside_the_edge_leaves_on_its_stack():
    below = _bars(Box(200, 3000, 500, 4000))
    route = Router(below, AREA, edges=("a",)).route([Pin("a", 350, 3500, MET1)])
    layer, pin = route.ports["a"]
    assert (layer, pin.x0) == (MET3, AREA.x0)
    assert _region(route.shapes.on(MET3)).area() >= R.M3_AREA


def test_port_without_a_pin_is_refused():
    below = _bars(Box(1000, 3000, 1400, 4000))
    with pytest.raises(LayoutError, match="port b"):
        Router(below, AREA, edges=("b",)).route([Pin("a", 1200, 3500, MET1)])


def test_wires_go_round_a_kept_off_box():
    below = _bars(Box(1000, 3000, 1400, 4000), Box(9000, 3000, 9400, 4000))
    wall = Box(4000, 1500, 6000, 6500)
    route = Router(below, AREA, keep_off=[wall]).route([Pin("a", 1200, 3500, MET1), Pin("a", 9200, 3500, MET1)])
    for layer in (MET3, MET4):
        assert (_region(route.shapes.on(layer)) & _region([wall])).is_empty()


def test_a_kept_off_box_is_crossed_when_there_is_no_way_round():
    below = _bars(Box(1000, 3000, 1400, 4000), Box(9000, 3000, 9400, 4000))
    wall = Box(4000, 0, 6000, 8000)
    route = Router(below, AREA, keep_off=[wall]).route([Pin("a", 1200, 3500, MET1), Pin("a", 9200, 3500, MET1)])
    assert not (_region(route.shapes.on(MET4)) & _region([wall])).is_empty()


def test_a_blocked_spot_falls_back_to_the_next():
    below = _bars(Box(1000, 1000, 7000, 1400), Box(9000, 6000, 9400, 7000))
    below.add(MET2, Box(0, 0, 5000, 8000))
    pins = [Pin("a", 1200, 1200, MET1, fallbacks=((6500, 1200, MET1),)), Pin("a", 9200, 6500, MET1)]
    route = Router(below, AREA).route(pins)
    assert all(box.x0 > 5000 for box in route.shapes.on(VIA2))


def test_pin_off_its_metal_is_refused():
    with pytest.raises(LayoutError, match="on no met1"):
        Router(_bars(Box(1000, 1000, 1400, 2000)), AREA).route([Pin("a", 5000, 5000, MET1),
                                                               Pin("a", 1200, 1500, MET1)])


def test_pin_under_foreign_met2_is_refused():
    below = _bars(Box(1000, 1000, 1400, 2000))
    below.add(MET2, Box(0, 0, 12000, 8000))
    with pytest.raises(LayoutError, match="no room"):
        Router(below, AREA).route([Pin("a", 1200, 1500, MET1)])


def test_wires_keep_clear_of_a_blocks_mim_capacitor():
    below = _bars(Box(1000, 3000, 1400, 4000), Box(9000, 3000, 9400, 4000))
    capm = below.add(CAPM, Box(4500, 2800, 5900, 4200))
    below.add(MET3, capm.grow(R.M3_ENCLOSE_CAPM))
    below.add(MET4, capm)
    route = Router(below, AREA).route([Pin("a", 1200, 3500, MET1), Pin("a", 9200, 3500, MET1)])
    met3, met4 = _region(route.shapes.on(MET3)), _region(route.shapes.on(MET4))
    assert not met4.is_empty()
    assert _region([capm]).separation_check(met3, R.CAPM_SPACE_M3).is_empty() and (met3 & _region([capm])).is_empty()
    assert _region([capm]).separation_check(met4, R.M4_SPACE).is_empty() and (met4 & _region([capm])).is_empty()


def test_a_net_with_no_free_way_is_refused():
    # one column of the grid, and a pin of b between the two pins of a
    narrow = Box(0, 0, 1000, 8000)
    below = _bars(Box(300, 500, 700, 1500), Box(300, 3500, 700, 4500), Box(300, 6500, 700, 7500))
    pins = [Pin("a", 500, 1000, MET1), Pin("b", 500, 4000, MET1), Pin("a", 500, 7000, MET1)]
    with pytest.raises(LayoutError, match="net a"):
        Router(below, narrow).route(pins)
