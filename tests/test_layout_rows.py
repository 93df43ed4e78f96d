from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from sizer import sizing
from sizer.build import load_spec
from sizer.layout import rows
from sizer.layout.geometry import LayoutError
from sizer.layout.layers import DIFF, MET1, NWELL, POLY
from sizer.layout.primitives import NFET_01V8

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def comparator(tables):
    return sizing.sized(load_spec(ROOT / "designs" / "comparator.py"), tables,
                        sizing.load_choice(ROOT / "build" / "sizing" / "choice.json"))


def _region(shapes, layer):
    region = db.Region()
    for box in shapes.on(layer):
        region.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    return region.merged()


@pytest.mark.parametrize("strips, gates", [(["a", "b"], ["g", "g"]), (["a", "b", "a"], ["g"]), (["a"], [])])
def test_strips_must_fit_the_gates(strips, gates):
    with pytest.raises(LayoutError):
        rows.diffusion(NFET_01V8, 1.0, 0.5, strips, gates)


def test_one_bar_for_each_run_of_a_gate_net():
    row = rows.diffusion(NFET_01V8, 1.0, 0.5, ["a", "b", "a", "c", "d"], ["g", "g", "h", "g"])
    assert [bar.net for bar in row.bars] == ["g", "h", "g"]
    # the three bars must stay apart on met1
    spans = sorted((bar.metal.x0, bar.metal.x1) for bar in row.bars)
    assert all(right < left for (_, right), (left, _) in zip(spans, spans[1:]))


def test_a_diode_strip_reaches_its_bar():
    row = rows.diffusion(NFET_01V8, 1.0, 0.5, ["g", "s", "d"], ["g", "g"])
    metal = _region(row.shapes, MET1)
    strip = row.strips[0].metal
    bar = row.bars[0].metal
    joined = [polygon for polygon in metal.each()
              if polygon.bbox().contains(db.Point(strip.x0, strip.y0)) and polygon.bbox().contains(db.Point(bar.x1, bar.y1))]
    assert joined
    # the other drain strip stays off the bar
    other = row.strips[2].metal
    assert not any(polygon.bbox().contains(db.Point(other.x0, other.y0)) and polygon.bbox().contains(db.Point(bar.x0, bar.y1))
                   for polygon in metal.each())


def test_bias_sinks_draws_every_device(comparator):
    shapes = rows.bias_sinks_layout(comparator)
    gates = _region(shapes, DIFF) & _region(shapes, POLY)
    assert gates.count() == len(rows.bias_sinks_fingers(comparator))
    assert [label.text for label in shapes.labels] == list(rows.BIAS_SINKS_PORTS)


def test_bias_sinks_refuses_a_reference_without_its_diode(comparator, monkeypatch):
    items = [item for item in comparator.items() if not item.name.startswith("MRN1")]
    monkeypatch.setattr(type(comparator), "items", lambda self: items)
    with pytest.raises(LayoutError):
        rows.bias_sinks_fingers(comparator)


def test_pmos_loads_draws_every_device_in_one_well(comparator):
    shapes = rows.pmos_loads_layout(comparator)
    gates = _region(shapes, DIFF) & _region(shapes, POLY)
    assert gates.count() == len(rows.pmos_loads_fingers(comparator))
    assert _region(shapes, NWELL).count() == 1
    assert [label.text for label in shapes.labels] == list(rows.PMOS_LOADS_PORTS)


def test_pmos_loads_refuses_a_second_m6(comparator, monkeypatch):
    extra = replace(next(item for item in comparator.items() if item.name == "M6_1"), name="M6_2")
    items = comparator.items() + [extra]
    monkeypatch.setattr(type(comparator), "items", lambda self: items)
    with pytest.raises(LayoutError):
        rows.pmos_loads_fingers(comparator)


def test_reference_sinks_draws_every_device(comparator):
    shapes = rows.reference_sinks_layout(comparator)
    gates = _region(shapes, DIFF) & _region(shapes, POLY)
    assert gates.count() == len(rows.reference_sinks_fingers(comparator))
    assert [label.text for label in shapes.labels] == list(rows.REFERENCE_SINKS_PORTS)


def test_reference_sinks_refuses_units_of_two_sizes(comparator, monkeypatch):
    items = [replace(item, width_um=3.0) if item.name == "MT2_1" else item for item in comparator.items()]
    monkeypatch.setattr(type(comparator), "items", lambda self: items)
    with pytest.raises(LayoutError):
        rows.reference_sinks_fingers(comparator)


def test_second_pair_gives_each_gate_its_own_bar(comparator):
    shapes = rows.second_pair_layout(comparator)
    gates = _region(shapes, DIFF) & _region(shapes, POLY)
    assert gates.count() == len(rows.second_pair_fingers(comparator)) == 3
    # dn, dp and ns bars are three separate pieces of met1
    bars = [label.pin for label in shapes.labels if label.text in ("dn", "dp", "ns")]
    metal = _region(shapes, MET1)
    pieces = {tuple(polygon.bbox().to_s() for polygon in metal.each()
                    if polygon.bbox().contains(db.Point((pin.x0 + pin.x1) // 2, (pin.y0 + pin.y1) // 2)))
              for pin in bars}
    assert len(pieces) == 3
    assert [label.text for label in shapes.labels] == list(rows.SECOND_PAIR_PORTS)


def test_second_pair_refuses_unequal_m3_and_m4(comparator, monkeypatch):
    items = [replace(item, width_um=1.0) if item.name == "M4_1" else item for item in comparator.items()]
    monkeypatch.setattr(type(comparator), "items", lambda self: items)
    with pytest.raises(LayoutError):
        rows.second_pair_layout(comparator)
