import dataclasses
from pathlib import Path

import gdstk
import pytest

from sizer import netlist, sizing
from sizer.spec import load_spec
from sizer.circuit import SizeError
from sizer.comparator import Unit
from sizer.layout import rules
from sizer.layout.geometry import LayoutError
from sizer.layout.layers import DIFF, MET1, POLY
from sizer.layout.reference_blocks import (BIAS_FILTER_PORTS, MAX_CAPACITOR_SIDE_UM, PMOS_MIRROR_PORTS,
                                           bias_filter_fingers, bias_filter_netlist, draw_bias_filter,
                                           draw_pmos_mirror, mos_capacitor, pmos_mirror_fingers, pmos_mirror_netlist)

ROOT = Path(__file__).resolve().parents[1]
GRID_NM = 5
CELLS = {"bias_filter": (draw_bias_filter, bias_filter_netlist, BIAS_FILTER_PORTS, bias_filter_fingers),
         "pmos_mirror": (draw_pmos_mirror, pmos_mirror_netlist, PMOS_MIRROR_PORTS, pmos_mirror_fingers)}


@pytest.fixture(scope="module")
def comparator(tables):
    return sizing.sized(load_spec(ROOT / "designs" / "comparator.py"), tables,
                        sizing.load_choice(ROOT / "build" / "sizing" / "choice.json"))


def _devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def _with_reference(comparator, **changes):
    return dataclasses.replace(comparator, reference=dataclasses.replace(comparator.reference, **changes))


def _top(library, name):
    (top,) = library.top_level()
    assert top.name == name
    return top


# capacitor sizes

@pytest.mark.parametrize("width, length", [(0.42, 0.15), (5.0, 5.0), (MAX_CAPACITOR_SIDE_UM, MAX_CAPACITOR_SIDE_UM)],
                         ids=["minimum", "design", "maximum"])
def test_capacitor_takes_sizes_up_to_the_limits(width, length):
    capacitor = mos_capacitor(width, length)
    assert capacitor.device.diffusion.height == round(width * 1000)
    assert capacitor.device.gates[0].width == round(length * 1000)


@pytest.mark.parametrize("width, length", [(0.415, 5.0), (5.0, 0.145), (100.005, 5.0), (5.0, 100.005)],
                         ids=["narrow", "short", "wide", "long"])
def test_capacitor_refuses_a_size_past_a_limit(width, length):
    with pytest.raises(SizeError, match="minimum|limit"):
        mos_capacitor(width, length)


@pytest.mark.parametrize("width, length", [(5.0025, 5.0), (5.0, 5.0025)])
def test_capacitor_refuses_an_off_grid_size(width, length):
    with pytest.raises(SizeError, match="grid"):
        mos_capacitor(width, length)


@pytest.mark.parametrize("width, length", [(0.42, 0.15), (0.87, 7.5), (5.0, 5.0)])
def test_capacitor_plates_are_apart(width, length):
    capacitor = mos_capacitor(width, length)
    drain, source = capacitor.device.metal
    plate, gate = capacitor.plate, capacitor.gate
    assert plate.x0 <= drain.x0 and source.x1 <= plate.x1
    for strip in (drain, source):
        assert strip.y0 <= plate.y0 and plate.y1 <= strip.y1
        assert gate.y0 - strip.y1 >= round(rules.M1_SPACE * 1000)


# sizes from the comparator

def test_bias_filter_refuses_a_capacitor_past_the_limit(comparator):
    garbled = _with_reference(comparator, capacitor=Unit(100.005, 5.0))
    with pytest.raises(SizeError, match="limit"):
        draw_bias_filter(garbled)


@pytest.mark.parametrize("units", [0, -1, 1.5, "2"])
def test_garbled_capacitor_count_is_refused(comparator, units):
    with pytest.raises(SizeError):
        bias_filter_netlist(_with_reference(comparator, capacitor_units=units))


def test_pmos_mirror_refuses_an_off_grid_unit(comparator):
    with pytest.raises(SizeError, match="grid"):
        draw_pmos_mirror(_with_reference(comparator, pmos=Unit(2.6925, 2.0)))


def test_missing_comparator_is_refused():
    with pytest.raises(AttributeError):
        draw_bias_filter(None)


# schematics

@pytest.mark.parametrize("name, groups", [("bias_filter", ("MCAP",)), ("pmos_mirror", ("MRP1", "MRP2"))])
def test_devices_are_the_comparators_lines(comparator, name, groups):
    whole = _devices(netlist.comparator(comparator))
    expected = [line for line in whole if line.split()[0][1:].rsplit("_", 1)[0] in groups]
    assert expected
    assert _devices(CELLS[name][1](comparator)) == expected


def test_capacitor_count_follows_the_reference(comparator):
    lines = _devices(bias_filter_netlist(comparator))
    assert len(lines) == comparator.reference.capacitor_units
    for line in lines:
        drain, gate, source, body = line.split()[1:5]
        assert (drain, gate, source, body) == ("vss", "nb", "vss", "vss")


def test_built_comparator_holds_the_same_lines(comparator):
    # the comparator netlist that make netlist wrote
    built = _devices((ROOT / "build" / "netlist" / "comparator.spice").read_text())
    for name, (_, write, _, _) in CELLS.items():
        for line in _devices(write(comparator)):
            assert line in built, f"{name}: {line}"


@pytest.mark.parametrize("name", CELLS)
def test_subcircuit_ports(comparator, name):
    _, write, ports, _ = CELLS[name]
    header = next(line for line in write(comparator).splitlines() if line.startswith(".subckt"))
    assert header.split()[1:] == [name, *ports]


# layouts

@pytest.mark.parametrize("name", CELLS)
def test_labels_are_the_ports_in_order(comparator, name):
    draw, _, ports, _ = CELLS[name]
    top = _top(draw(comparator), name)
    assert tuple(label.text for label in top.labels) == ports


@pytest.mark.parametrize("name", CELLS)
def test_every_label_sits_on_a_met1_pin(comparator, name):
    top = _top(CELLS[name][0](comparator), name)
    drawn = gdstk.boolean([polygon for polygon in top.polygons
                           if (polygon.layer, polygon.datatype) == (MET1.layer, MET1.datatype)], [], "or")
    for label in top.labels:
        assert (label.layer, label.texttype) == (68, 5)
        pins = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (68, 16)
                and polygon.contain(label.origin)]
        assert pins, f"{label.text} has no pin shape under it"
        assert not gdstk.boolean(pins, drawn, "not"), f"the pin of {label.text} is not all on met1"


@pytest.mark.parametrize("name", CELLS)
def test_every_vertex_is_on_the_grid(comparator, name):
    top = _top(CELLS[name][0](comparator), name)
    for polygon in top.polygons:
        for x, y in polygon.points:
            steps = x * 1000 / GRID_NM, y * 1000 / GRID_NM
            assert all(abs(step - round(step)) < 1e-6 for step in steps), f"({x}, {y})"


@pytest.mark.parametrize("name", CELLS)
def test_drawn_gates_and_junctions_match_the_netlist(comparator, name):
    # one diffusion and one gate for each device, with both strips at the row's end
    draw, _, _, devices = CELLS[name]
    top = _top(draw(comparator), name)

    def merged(layer):
        return gdstk.boolean([polygon for polygon in top.polygons
                              if (polygon.layer, polygon.datatype) == (layer.layer, layer.datatype)], [], "or")

    diffusions = merged(DIFF)
    gates = gdstk.boolean(diffusions, merged(POLY), "and")
    fingers = devices(comparator)
    assert len(diffusions) == len(gates) == len(fingers)
    owned = sum(finger.junction("drain")[0] + finger.junction("source")[0] + finger.width_um * finger.length_um
                for finger in fingers)
    assert sum(polygon.area() for polygon in diffusions) == pytest.approx(owned, abs=1e-6)
    assert sum(polygon.area() for polygon in gates) == pytest.approx(
        sum(finger.width_um * finger.length_um for finger in fingers), abs=1e-6)


def test_pmos_mirror_needs_one_diode_and_one_mirror(comparator, monkeypatch):
    fingers = [item for item in comparator.reference.items() if getattr(item, "name", "") != "MRP2_1"]
    monkeypatch.setattr(type(comparator.reference), "items", lambda self: fingers)
    with pytest.raises(LayoutError, match="MRP1"):
        draw_pmos_mirror(comparator)
