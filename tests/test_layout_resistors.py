from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from sizer import netlist, sizing
from sizer.spec import load_spec
from sizer.circuit import RES_HIGH, RES_XHIGH, Resistor, SizeError, chain
from sizer.layout import resistors
from sizer.layout.geometry import Box, LayoutError
from sizer.layout.layers import LICON, POLY
from sizer.layout.resistors import (HIGH_PO_0P35, POLY_RES, XHIGH_PO_0P35, chains, interleaved, kind_of,
                                    poly_resistor)

ROOT = Path(__file__).resolve().parents[1]
GRID_NM = 5
KINDS = [HIGH_PO_0P35, XHIGH_PO_0P35]


@pytest.fixture(scope="module")
def designed(tables):
    return sizing.sized(load_spec(ROOT / "designs" / "comparator.py"), tables,
                        sizing.load_choice(ROOT / "build" / "sizing" / "choice.json"))


class Items:
    """A stand-in comparator holding only the given devices."""

    def __init__(self, items):
        self._items = items

    def items(self):
        return self._items


def _touch(first: Box, second: Box) -> bool:
    return first.x0 <= second.x1 and second.x0 <= first.x1 and first.y0 <= second.y1 and second.y0 <= first.y1


def _boxes(cell, layer):
    result = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (layer.layer, layer.datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            result.append((round((x1 - x0) * 1000), round((y1 - y0) * 1000)))
    return result


def _subcircuit(text: str) -> tuple[list[str], list[str]]:
    lines = text.splitlines()
    ports = next(line for line in lines if line.startswith(".subckt")).split()[2:]
    devices = [line for line in lines if line.startswith("X")]
    return ports, devices


def _comparator_lines(comparator, *names: str) -> list[str]:
    lines = netlist.comparator(comparator).splitlines()
    return [line for name in names for line in lines if line.split()[:1] == [f"X{name}"] or line.startswith(f"X{name}_")]


# one body

@pytest.mark.parametrize("kind", KINDS, ids=lambda kind: kind.model)
def test_body_marker_is_the_length_and_width(kind):
    body = poly_resistor(kind, 12.01)
    assert (body.body.width, body.body.height) == (350, 12010)
    cuts = body.shapes.on(LICON)
    assert len(cuts) == 2 and all((cut.width, cut.height) == (190, 2000) for cut in cuts)
    assert body.poly.y0 == -2080 and body.poly.y1 == 12010 + 2080
    assert body.shapes.bounds(kind.implant).width >= 1270


@pytest.mark.parametrize("kind", KINDS, ids=lambda kind: kind.model)
def test_body_takes_the_minimum_length(kind):
    assert poly_resistor(kind, resistors.MIN_LENGTH_UM).body.height == 510


@pytest.mark.parametrize("kind", KINDS, ids=lambda kind: kind.model)
@pytest.mark.parametrize("length", [0.505, 0.5])
def test_body_refuses_a_length_below_the_minimum(kind, length):
    with pytest.raises(SizeError, match="minimum"):
        poly_resistor(kind, length)


@pytest.mark.parametrize("kind", KINDS, ids=lambda kind: kind.model)
@pytest.mark.parametrize("length", [12.012, 0.5125])
def test_body_refuses_an_off_grid_length(kind, length):
    with pytest.raises(SizeError, match="grid"):
        poly_resistor(kind, length)


def test_unknown_model_is_refused():
    with pytest.raises(SizeError, match="nokit"):
        kind_of("sky130_fd_pr__res_nokit_po_0p35")


# chains

@pytest.mark.parametrize("segments", [1, 2, 5, 8])
def test_chain_has_its_segments_in_series(segments):
    drawn = chains(HIGH_PO_0P35, 2.0, "R" * segments)
    assert len(drawn.bodies) == segments
    terminals = drawn.terminals["R"]
    assert len(terminals) == segments and len(drawn.joins["R"]) == segments - 1

    # the first segment runs down from the top of the leftmost body, each next one from where the last ended
    assert terminals[0][0] == drawn.bodies[0].ends[1]
    for index, (join,) in enumerate(drawn.joins["R"]):
        assert _touch(join, terminals[index][1]) and _touch(join, terminals[index + 1][0])
        assert not _touch(join, terminals[index][0])
    bodies = [body.ends for body in drawn.bodies]
    assert [bodies.index(tuple(sorted(pair, key=lambda box: box.y0))) for pair in terminals] == list(range(segments))


def test_interleaved_order_is_common_centroid():
    assert interleaved(4) == "ABBAABBA"
    for segments in range(1, 7):
        order = interleaved(segments)
        centroid_a = sum(index for index, letter in enumerate(order) if letter == "A")
        centroid_b = sum(index for index, letter in enumerate(order) if letter == "B")
        assert abs(centroid_a - centroid_b) <= segments % 2
    with pytest.raises(LayoutError):
        interleaved(0)


@pytest.mark.parametrize("segments", [1, 3, 4])
def test_interleaved_chains_do_not_touch(segments):
    drawn = chains(XHIGH_PO_0P35, 3.0, interleaved(segments))
    for name, other in (("A", "B"), ("B", "A")):
        others = [pad for pair in drawn.terminals[other] for pad in pair]
        others += [box for join in drawn.joins[other] for box in join]
        for index, join in enumerate(drawn.joins[name]):
            ends = drawn.terminals[name][index][1], drawn.terminals[name][index + 1][0]
            assert all(any(_touch(box, end) for box in join) for end in ends)
            assert not any(_touch(box, each) for box in join for each in others)


def test_chain_of_nothing_is_refused():
    with pytest.raises(LayoutError):
        chains(HIGH_PO_0P35, 2.0, "")


def test_crossing_jumps_are_refused():
    # A jumps from 0 to 2 and B from 1 to 3, both under the bodies
    with pytest.raises(LayoutError, match="overlap"):
        chains(XHIGH_PO_0P35, 2.0, "ABAB")


# cells

@pytest.mark.parametrize("draw, model, chains_of", [
    (resistors.draw_reference_resistor, RES_HIGH, ("RR",)),
    (resistors.draw_load_resistors, RES_XHIGH, ("RL1", "RL2")),
], ids=["reference", "load"])
def test_cell_draws_every_segment_at_its_length(designed, draw, model, chains_of):
    expected = [item for item in designed.items() if isinstance(item, Resistor)
                and item.name.split("_")[0] in chains_of]
    (top,) = draw(designed).top_level()
    markers = _boxes(top, POLY_RES)
    assert len(markers) == len(expected)
    assert all(marker == (350, round(item.length_um * 1000)) for marker, item in zip(markers, expected))
    assert all(item.model == model for item in expected)
    for polygon in top.polygons:
        for x, y in polygon.points:
            assert abs(x * 1000 / GRID_NM - round(x * 1000 / GRID_NM)) < 1e-6
            assert abs(y * 1000 / GRID_NM - round(y * 1000 / GRID_NM)) < 1e-6
    assert len(_boxes(top, POLY)) == len(expected)


@pytest.mark.parametrize("draw, write, name", [
    (resistors.draw_reference_resistor, resistors.reference_resistor_netlist, "reference_resistor"),
    (resistors.draw_load_resistors, resistors.load_resistors_netlist, "load_resistors"),
], ids=["reference", "load"])
def test_labels_are_the_ports_in_order_on_met1_pins(designed, draw, write, name):
    library = draw(designed)
    (top,) = library.top_level()
    assert top.name == name
    ports, _ = _subcircuit(write(designed))
    assert [label.text for label in top.labels] == ports
    for label in top.labels:
        assert (label.layer, label.texttype) == (68, 5)
        pins = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (68, 16)
                and polygon.contain(label.origin)]
        assert pins, f"{label.text} has no pin shape under it"
        metal = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (68, 20)]
        assert not gdstk.boolean(pins, metal, "not"), f"the pin of {label.text} is not all on met1"


def test_reference_netlist_is_the_comparators_rr(designed):
    ports, devices = _subcircuit(resistors.reference_resistor_netlist(designed))
    assert ports == ["nr", "vss"]
    assert devices == _comparator_lines(designed, "RR")
    assert len(devices) == designed.reference.resistor_segments
    assert all(line.split()[3] == "vss" for line in devices)


def test_load_netlist_is_the_comparators_rl1_and_rl2(designed):
    ports, devices = _subcircuit(resistors.load_resistors_netlist(designed))
    assert ports == ["vdd", "dp", "dn", "vss"]
    assert devices == _comparator_lines(designed, "RL1", "RL2")
    assert len(devices) == 2 * designed.core.load_segments
    assert all(f"L={designed.core.load_length_um:g}" in line for line in devices)


# missing or garbled input

def test_a_comparator_without_load_resistors_is_refused():
    reference = chain("RR", RES_HIGH, "nr", "vss", "vss", 12.01, 4)
    with pytest.raises(LayoutError, match="RL1"):
        resistors.draw_load_resistors(Items(reference))
    with pytest.raises(LayoutError, match="RL1"):
        resistors.load_resistors_netlist(Items(reference))


def test_a_chain_out_of_series_order_is_refused():
    garbled = chain("RR", RES_HIGH, "nr", "vss", "vss", 12.01, 4)
    garbled[1], garbled[2] = garbled[2], garbled[1]
    with pytest.raises(LayoutError, match="series"):
        resistors.draw_reference_resistor(Items(garbled))


def test_a_chain_of_mixed_lengths_is_refused():
    mixed = chain("RR", RES_HIGH, "nr", "vss", "vss", 12.01, 3)
    mixed[2] = replace(mixed[2], length_um=12.0)
    with pytest.raises(LayoutError, match="differ"):
        resistors.reference_resistor_netlist(Items(mixed))


def test_unequal_load_chains_are_refused():
    loads = (chain("RL1", RES_XHIGH, "vdd", "dp", "vss", 17.57, 4)
             + chain("RL2", RES_XHIGH, "vdd", "dn", "vss", 17.57, 3))
    with pytest.raises(LayoutError, match="interleaved"):
        resistors.draw_load_resistors(Items(loads))


def test_a_reference_ending_off_vss_is_refused():
    with pytest.raises(LayoutError, match="nr to vss"):
        resistors.draw_reference_resistor(Items(chain("RR", RES_HIGH, "nr", "nx", "vss", 12.01, 2)))
