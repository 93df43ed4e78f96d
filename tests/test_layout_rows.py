from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from sizer import sizing
from sizer.circuit import MIM, Capacitor
from sizer.spec import load_spec
from sizer.layout import driver, resistors, rows
from sizer.layout.geometry import LayoutError
from sizer.layout.layers import CAPM, DIFF, MET1, MET2, MET3, MET4, NWELL, POLY, VIA, VIA2, VIA3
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


def _gate_sizes(shapes):
    gates = _region(shapes, DIFF) & _region(shapes, POLY)
    return sorted((polygon.bbox().height(), polygon.bbox().width()) for polygon in gates.each())


def _drawn_sizes(fingers):
    return sorted((round(finger.width_um * 1000), round(finger.length_um * 1000)) for finger in fingers)


def test_driver_draws_every_device_at_its_size(comparator):
    shapes = driver.driver_layout(comparator)
    fingers = driver.driver_fingers(comparator)
    assert len(fingers) == 6
    assert _gate_sizes(shapes) == _drawn_sizes(fingers)
    assert _region(shapes, NWELL).count() == 1
    assert [label.text for label in shapes.labels] == list(driver.DRIVER_PORTS)


def test_driver_fits_its_column(comparator):
    shapes = driver.driver_layout(comparator)
    assert shapes.bounds().width <= driver.MAX_WIDTH_UM * 1000
    # port labels far enough apart in x for the met3 verticals above
    xs = sorted((label.pin.x0 + label.pin.x1) // 2 for label in shapes.labels)
    assert all(right - left >= 700 for left, right in zip(xs, xs[1:]))


def _gate(shapes, finger):
    gates = _region(shapes, DIFF) & _region(shapes, POLY)
    size = (round(finger.width_um * 1000), round(finger.length_um * 1000))
    (box,) = [polygon.bbox() for polygon in gates.each() if (polygon.bbox().height(), polygon.bbox().width()) == size]
    return box


def test_driver_input_gates_share_a_centre(comparator):
    shapes = driver.driver_layout(comparator)
    fingers = {finger.name: finger for finger in driver.driver_fingers(comparator)}
    assert fingers["MPI_1"].length_um != fingers["MNI_1"].length_um
    assert _gate(shapes, fingers["MPI_1"]).center().x == _gate(shapes, fingers["MNI_1"]).center().x


def test_driver_draws_a_third_limit_finger(comparator, monkeypatch):
    extra = replace(next(item for item in comparator.items() if item.name == "MNS_2"), name="MNS_3")
    items = comparator.items() + [extra]
    monkeypatch.setattr(type(comparator), "items", lambda self: items)
    shapes = driver.driver_layout(comparator)
    assert _gate_sizes(shapes) == _drawn_sizes(driver.driver_fingers(comparator))
    assert [label.text for label in shapes.labels] == list(driver.DRIVER_PORTS)


def test_driver_refuses_a_longer_limit_that_overflows_the_column(comparator, monkeypatch):
    items = [replace(item, length_um=4.5) if item.name.startswith("MNS_") else item for item in comparator.items()]
    monkeypatch.setattr(type(comparator), "items", lambda self: items)
    with pytest.raises(LayoutError, match="wide"):
        driver.driver_layout(comparator)


def test_driver_refuses_a_second_input_pmos(comparator, monkeypatch):
    extra = replace(next(item for item in comparator.items() if item.name == "MPI_1"), name="MPI_2")
    items = comparator.items() + [extra]
    monkeypatch.setattr(type(comparator), "items", lambda self: items)
    with pytest.raises(LayoutError):
        driver.driver_fingers(comparator)


@pytest.mark.parametrize("name, change", [("MNS_2", {"width_um": 1.0}), ("MPO_1", {"length_um": 0.3})])
def test_driver_refuses_sizes_it_cannot_draw(comparator, monkeypatch, name, change):
    items = [replace(item, **change) if item.name == name else item for item in comparator.items()]
    monkeypatch.setattr(type(comparator), "items", lambda self: items)
    with pytest.raises(LayoutError):
        driver.driver_layout(comparator)


def test_driver_items_end_with_cp_from_o1_to_out(comparator):
    *fingers, hold = driver.driver_items(comparator)
    assert fingers == driver.driver_fingers(comparator)
    assert hold == Capacitor("CP", MIM, "o1", "out", 1.0, 1.0)
    lines = driver.driver_netlist(comparator).splitlines()
    assert "XCP o1 out sky130_fd_pr__cap_mim_m3_1 W=1 L=1" in lines
    assert len([line for line in lines if line.startswith("X")]) == len(fingers) + 1


def _reached(shapes, layer, label):
    """Every conductor joined to the metal under a label, as {layer: region}; capm only through via3."""
    metal = {drawn: _region(shapes, drawn) for drawn in (MET1, MET2, MET3, MET4, CAPM)}
    on_capm = _region(shapes, VIA3) & metal[CAPM]
    cuts = {VIA: (MET1, MET2), VIA2: (MET2, MET3)}
    pin = db.Region(db.Box(label.pin.x0, label.pin.y0, label.pin.x1, label.pin.y1))
    reached = {drawn: db.Region() for drawn in metal}
    reached[layer] = metal[layer].interacting(pin)
    count = -1
    while count != sum(region.count() for region in reached.values()):
        count = sum(region.count() for region in reached.values())
        for cut, (low, high) in cuts.items():
            joined = _region(shapes, cut).interacting(reached[low] + reached[high])
            reached[low] += metal[low].interacting(joined)
            reached[high] += metal[high].interacting(joined)
        plain = _region(shapes, VIA3) - on_capm
        joined = plain.interacting(reached[MET3] + reached[MET4])
        reached[MET3] += metal[MET3].interacting(joined)
        reached[MET4] += metal[MET4].interacting(joined)
        reached[CAPM] += metal[CAPM].interacting(on_capm.interacting(reached[MET4]))
        reached = {drawn: region.merged() for drawn, region in reached.items()}
    return reached


def test_driver_draws_cp_with_its_plates_on_o1_and_out(comparator):
    shapes = driver.driver_layout(comparator)
    assert [(box.width, box.height) for box in shapes.on(CAPM)] == [(1000, 1000)]
    labels = {label.text: label for label in shapes.labels}
    capm = _region(shapes, CAPM)
    plate = _region(shapes, MET3).interacting(capm)
    o1 = _reached(shapes, MET2, labels["o1"])
    out = _reached(shapes, MET1, labels["out"])
    assert not o1[CAPM].is_empty() and (o1[MET3] & plate).is_empty()
    assert not (out[MET3] & plate).is_empty() and out[CAPM].is_empty() and out[MET4].is_empty()


def test_driver_keeps_its_other_met3_off_cp(comparator):
    shapes = driver.driver_layout(comparator)
    capm = _region(shapes, CAPM)
    others = _region(shapes, MET3).not_interacting(capm)
    assert not others.is_empty()
    assert capm.separation_check(others, 1340).is_empty()
    # CP stays within the outline of the devices and their met1
    devices = shapes.bounds(DIFF).join(shapes.bounds(NWELL)).join(shapes.bounds(MET1))
    upper = shapes.bounds(MET2).join(shapes.bounds(MET3)).join(shapes.bounds(MET4))
    assert devices.x0 <= upper.x0 and devices.y0 <= upper.y0 and upper.x1 <= devices.x1 and upper.y1 <= devices.y1


# each cell that draws a capacitor, with its name and the nets of its capm and met3 plates
CAPACITOR_CELLS = {
    "CP": (("o1", "out"), driver.driver_layout, driver.driver_netlist),
    "CF": (("g", "out"), resistors.feedback_resistors_layout, resistors.feedback_resistors_netlist),
}


@pytest.mark.parametrize("name", CAPACITOR_CELLS)
@pytest.mark.parametrize("change", ["missing", "doubled", "turned round"])
def test_cells_refuse_a_wrong_capacitor(comparator, monkeypatch, name, change):
    (top, bottom), layout, schematic = CAPACITOR_CELLS[name]
    capacitor = next(item for item in comparator.items() if item.name == name)
    others = [item for item in comparator.items() if item.name != name]
    items = {"missing": others, "doubled": others + [capacitor, capacitor],
             "turned round": others + [replace(capacitor, top=bottom, bottom=top)]}[change]
    monkeypatch.setattr(type(comparator), "items", lambda self: items)
    message = f"{top} and {bottom}" if change == "turned round" else f"capacitors named {name}, not one"
    for view in (layout, schematic):
        with pytest.raises(LayoutError, match=message):
            view(comparator)


def test_startup_source_draws_its_one_long_gate_in_a_well(comparator):
    shapes = rows.startup_source_layout(comparator)
    assert _gate_sizes(shapes) == _drawn_sizes(rows.startup_source_fingers(comparator)) == [(420, 20000)]
    assert _region(shapes, NWELL).count() == 1
    assert [label.text for label in shapes.labels] == list(rows.STARTUP_SOURCE_PORTS)


def test_startup_source_refuses_a_second_ms1(comparator, monkeypatch):
    extra = replace(next(item for item in comparator.items() if item.name == "MS1_1"), name="MS1_2")
    items = comparator.items() + [extra]
    monkeypatch.setattr(type(comparator), "items", lambda self: items)
    with pytest.raises(LayoutError):
        rows.startup_source_fingers(comparator)


def test_feedback_resistors_draws_every_body_at_its_length(comparator):
    shapes = resistors.feedback_resistors_layout(comparator)
    items = resistors.feedback_resistors_items(comparator)
    *bodies_of, capacitor = items
    assert [item.name for item in items] == [f"RF_{index}" for index in range(1, 13)] + ["RS", "RSN", "CF"]
    bodies = sorted((box.width, box.height) for box in shapes.on(resistors.POLY_RES))
    assert bodies == sorted((350, round(item.length_um * 1000)) for item in bodies_of)
    assert [(box.width, box.height) for box in shapes.on(CAPM)] == \
        [(round(capacitor.width_um * 1000), round(capacitor.length_um * 1000))]
    assert [label.text for label in shapes.labels] == list(resistors.FEEDBACK_PORTS)


def test_feedback_resistors_refuses_unequal_input_resistors(comparator, monkeypatch):
    items = [replace(item, length_um=4.0) if item.name == "RSN" else item for item in comparator.items()]
    monkeypatch.setattr(type(comparator), "items", lambda self: items)
    with pytest.raises(LayoutError):
        resistors.feedback_resistors_items(comparator)


@pytest.mark.parametrize("side", [1.0, 2.2])
def test_feedback_resistors_draw_cf_at_its_side(comparator, monkeypatch, side):
    items = [replace(item, width_um=side, length_um=side) if item.name == "CF" else item for item in comparator.items()]
    monkeypatch.setattr(type(comparator), "items", lambda self: items)
    shapes = resistors.feedback_resistors_layout(comparator)
    assert [(box.width, box.height) for box in shapes.on(CAPM)] == [(round(side * 1000),) * 2]
    assert [label.text for label in shapes.labels] == list(resistors.FEEDBACK_PORTS)


def test_feedback_resistors_refuse_cf_wider_than_the_room_under_rf(comparator, monkeypatch):
    items = [replace(item, width_um=9.0, length_um=9.0) if item.name == "CF" else item for item in comparator.items()]
    monkeypatch.setattr(type(comparator), "items", lambda self: items)
    with pytest.raises(LayoutError, match="room under RF"):
        resistors.feedback_resistors_layout(comparator)
