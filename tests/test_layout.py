from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from sizer import sizing
from sizer.spec import load_spec
from sizer.circuit import InputPair, SizeError, strip_widths_um
from sizer.layout import input_pair, rules
from sizer.layout.geometry import Box, LayoutError, nm
from sizer.layout.layers import LI, MET1, TAP
from sizer.layout.primitives import (NFET_01V8, PFET_01V8, SUBSTRATE_TAP, WELL_TAP, mos, mos_pitch, stack, tap,
                                     tap_ring)
from sizer.netlist import input_pair as pair_netlist

ROOT = Path(__file__).resolve().parents[1]
GRID_NM = 5
METALS = {68: "met1", 69: "met2"}


@pytest.fixture(scope="module")
def designed(tables):
    # the pair that make gds draws, from the engine's choice
    return sizing.sized(load_spec(ROOT / "designs" / "comparator.py"), tables,
                        sizing.load_choice(ROOT / "build" / "sizing" / "choice.json")).pair


def _top(pair):
    library = input_pair.draw(pair)
    assert library.unit == pytest.approx(1e-6) and library.precision == pytest.approx(1e-9)
    (top,) = library.top_level()
    assert top.name == "input_pair"
    return library, top


def _on_grid(value_um):
    steps = value_um * 1000 / GRID_NM
    return abs(steps - round(steps)) < 1e-6


# grid

@pytest.mark.parametrize("sizes", [None, (0.42, 0.15), (0.605, 0.155), (4.0, 0.5)],
                         ids=["design", "minimum", "odd", "wide"])
def test_every_vertex_is_on_the_grid(designed, sizes):
    pair = designed if sizes is None else InputPair(*sizes)
    library, _ = _top(pair)
    for cell in library.cells:
        for polygon in cell.polygons:
            for x, y in polygon.points:
                assert _on_grid(x) and _on_grid(y), f"{cell.name} {polygon.layer}/{polygon.datatype} at ({x}, {y})"


# ports

def test_labels_are_the_ports_in_order(designed):
    library, top = _top(designed)
    subcircuit = next(line for line in pair_netlist(designed).splitlines() if line.startswith(".subckt"))
    order = subcircuit.split()[2:]
    assert tuple(order) == InputPair.ports

    # labels are written in the subcircuit's order, which the LEF writer will follow
    texts = [label.text for cell in library.cells for label in cell.labels]
    assert texts == order


def test_every_label_sits_on_a_pin_over_metal(designed):
    _, top = _top(designed)
    for label in top.labels:
        assert label.layer in METALS and label.texttype == 5, f"{label.text} on {label.layer}/{label.texttype}"
        pins = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (label.layer, 16)
                and polygon.contain(label.origin)]
        assert pins, f"{label.text} has no pin shape under it"
        drawn = gdstk.boolean([polygon for polygon in top.polygons
                               if (polygon.layer, polygon.datatype) == (label.layer, 20)], [], "or")
        uncovered = gdstk.boolean(pins, drawn, "not")
        assert not uncovered, f"the pin of {label.text} is not all on {METALS[label.layer]}"


# the rows' facing poly ends, where the planted fault is placed

def test_row_gap_is_drawn_at_the_poly_spacing_rule(designed):
    _, top = _top(designed)
    layout = db.Layout()
    layout.dbu = 0.001
    region = db.Region()
    for polygon in top.polygons:
        if (polygon.layer, polygon.datatype) == (66, 20):
            region.insert(db.Polygon([db.Point(round(x * 1000), round(y * 1000)) for x, y in polygon.points]))
    region.merge()
    spacing = nm(rules.POLY_SPACE)
    assert region.space_check(spacing).is_empty()
    assert not region.space_check(spacing + GRID_NM).is_empty()


# sizes

@pytest.mark.parametrize("kind", [NFET_01V8, PFET_01V8], ids=lambda kind: kind.model)
def test_mos_takes_the_minimum_size(kind):
    device = mos(kind, 0.42, 0.15, 2)
    assert device.diffusion.height == 420
    assert all(gate.width == 150 for gate in device.gates)


@pytest.mark.parametrize("kind", [NFET_01V8, PFET_01V8], ids=lambda kind: kind.model)
@pytest.mark.parametrize("width, length", [(0.415, 0.15), (0.42, 0.145)])
def test_mos_refuses_a_size_below_the_minimum(kind, width, length):
    with pytest.raises(SizeError, match="minimum"):
        mos(kind, width, length)


@pytest.mark.parametrize("width, length", [(0.4225, 0.15), (0.42, 0.1525), (1.0001, 0.5)])
def test_mos_refuses_an_off_grid_size(width, length):
    with pytest.raises(SizeError, match="grid"):
        mos(NFET_01V8, width, length)


def test_pair_refuses_an_off_grid_size():
    with pytest.raises(SizeError):
        InputPair(1.8525, 1.5)


def test_shapes_refuse_off_grid_coordinates():
    with pytest.raises(LayoutError):
        Box(0, 0, 102, 100)
    with pytest.raises(LayoutError):
        nm(0.1234)


# junctions the netlist gives against the drawn diffusion

@pytest.mark.parametrize("length", [0.15, 0.5, 1.5])
def test_pitch_is_the_strip_widths(length):
    end, shared = strip_widths_um(length)
    assert mos_pitch(length) == (nm(end), nm(shared))


@pytest.mark.parametrize("sizes", [None, (0.42, 0.15), (4.0, 0.5)], ids=["design", "minimum", "wide"])
def test_junction_areas_add_up_to_the_diffusion(designed, sizes):
    # every finger's drain and source area plus its gate covers the drawn diffusion exactly once
    pair = designed if sizes is None else InputPair(*sizes)
    _, top = _top(pair)
    drawn = gdstk.boolean([polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (65, 20)],
                          [], "or")
    area = sum(polygon.area() for polygon in drawn)
    fingers = pair.fingers()
    owned = sum(finger.junction("drain")[0] + finger.junction("source")[0] + finger.width_um * finger.length_um
                for finger in fingers)
    assert area == pytest.approx(owned, abs=1e-6)


# the other primitives

def test_pfet_sits_in_its_own_well():
    device = mos(PFET_01V8, 0.42, 0.15)
    (well,) = device.shapes.on(PFET_01V8.well)
    assert min(well.width, well.height) >= nm(rules.NWELL_WIDTH)
    assert well.x0 <= device.diffusion.x0 - nm(rules.NWELL_ENCLOSE_PDIFF)


def test_rings_are_closed():
    inner = Box(0, 0, 4000, 3000)
    for kind in (SUBSTRATE_TAP, WELL_TAP):
        ring = tap_ring(kind, inner)
        for layer in (TAP, LI, MET1, kind.implant):
            region = db.Region()
            for box in ring.shapes.on(layer):
                region.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
            merged = region.merged()
            assert merged.count() == 1 and merged.holes().count() == 1, f"{kind.name} ring on {layer.name}"


def test_stack_pads_meet_the_area_rules():
    shapes = stack(0, 0, "poly", "met2")
    areas = {layer.name: box.width * box.height for layer, box in shapes.items}
    assert areas["li1"] >= rules.LI_AREA * 1e6
    assert areas["met1"] >= rules.M1_AREA * 1e6
    assert areas["met2"] >= rules.M2_AREA * 1e6


def test_a_small_tap_is_refused():
    with pytest.raises(LayoutError):
        tap(SUBSTRATE_TAP, Box(0, 0, 200, 200))
