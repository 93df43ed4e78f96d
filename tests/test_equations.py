import math
from dataclasses import replace
from pathlib import Path

import pytest

from sizer.spec import load_spec
from sizer.circuit import NFET, RES_XHIGH, mim_side_um, resistor_ohms
from sizer.equations import (SIZING_VDS_V, TYPICAL, feedback_resistance_ohm, hand_figures, inversion_coefficient,
                             operating_point, pair_offset_sigma_mv, pair_source_voltage, reference_resistance_ohm,
                             size, size_input_pair, speedup_farads, width_um)
from sizer.gmid import slope_factor, thermal_voltage
from sizer.spec import DeviceGroup

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def spec():
    return load_spec(ROOT / "designs" / "comparator.py")


@pytest.fixture(scope="module")
def sized(spec, tables):
    return size(spec, tables)


@pytest.fixture(scope="module")
def slope(tables):
    return slope_factor(tables.table(NFET, TYPICAL), 1.0)


def _row(spec, name):
    return next(row for row in spec.rows if row.name == name)


# the old fit point, now read from the table

def test_fit_point(tables):
    # 0.3 uA per square gives 20.3 /V at tt in the kit's sweeps
    point = tables.at(NFET, TYPICAL, 1.0, 0.0, SIZING_VDS_V, id_per_um=0.3e-6)
    assert point.gm_id == pytest.approx(20.3, rel=0.01)


def test_width_round_trip(tables):
    # the width that carries 0.3 uA at the gm/ID read back at 0.3 uA/um is 1 um
    point = tables.at(NFET, TYPICAL, 1.0, 0.0, SIZING_VDS_V, id_per_um=0.3e-6)
    group = DeviceGroup("probe", NFET, point.gm_id, 1.0, 0.3)
    assert width_um(tables, group) == pytest.approx(1.0, rel=0.01)


# inversion coefficient

def test_slope_near_the_old_constant(slope):
    assert slope == pytest.approx(1.35, rel=0.02)


def test_weak_inversion_limit(slope):
    ceiling = 1 / (slope * thermal_voltage(27))
    assert inversion_coefficient(0.999 * ceiling, slope) == pytest.approx(1e-3, rel=0.01)
    with pytest.raises(ValueError):
        inversion_coefficient(1.001 * ceiling, slope)


@pytest.mark.parametrize("gm_id", [0.0, -5.0])
def test_gm_id_not_positive_is_refused(slope, gm_id):
    with pytest.raises(ValueError):
        inversion_coefficient(gm_id, slope)


def test_ceiling_falls_when_hot(slope):
    # 25 /V is moderate inversion at 27 C and beyond the ceiling at 125 C
    assert inversion_coefficient(25.0, slope, 27.0) > 0
    with pytest.raises(ValueError):
        inversion_coefficient(25.0, slope, 125.0)


def test_strong_inversion_square_law(slope):
    # far into strong inversion gm/ID tends to 1/(n UT sqrt(IC))
    ic = inversion_coefficient(2.0, slope)
    assert 2.0 == pytest.approx(1 / (slope * thermal_voltage(27) * math.sqrt(ic)), rel=0.05)


def test_table_ceiling_is_the_slope(tables, slope):
    curve = tables.table(NFET, TYPICAL).curve(1.0, 0.0, 0.8)
    peak = max(curve["gm"] / curve["id"])
    assert peak == pytest.approx(1 / (slope * thermal_voltage(27)), rel=1e-6)


# input pair

def test_pair_offset_by_hand():
    # 3.36 mV um x 1.15 / sqrt(10 um2) x sqrt(2) = 1.73 mV
    assert pair_offset_sigma_mv(10, 1) == pytest.approx(1.728, abs=0.002)


def test_input_pair_meets_area_and_offset(spec, tables):
    pair = size_input_pair(spec, tables)
    assert pair.device_area_um2 >= spec.pair_area_min_um2
    assert pair.length_um == spec.group("input_pair").length_um
    assert pair_offset_sigma_mv(pair.device_width_um, pair.length_um) < 1.75


def test_input_pair_carries_its_current(spec, tables):
    # at its own source voltage the drawn width carries at least the group's current at its gm/ID
    group = spec.group("input_pair")
    pair = size_input_pair(spec, tables)
    point = operating_point(tables, group, pair_source_voltage(tables, spec), vds=0.8)
    assert pair.device_width_um * point.id_per_um >= group.current_ua * 1e-6


def test_pair_source_voltage_is_consistent(spec, tables):
    vsb = pair_source_voltage(tables, spec)
    point = operating_point(tables, spec.group("input_pair"), vsb, vds=0.8)
    assert 0 < vsb < spec.vcm_v
    assert spec.vcm_v - point.vgs == pytest.approx(vsb, abs=1e-3)


# reference

def test_reference_resistance_closes_the_loop(spec, tables, sized):
    # I R equals VGS of the diode less VGS of the ratio device lifted by I R
    group = spec.group("bias_n")
    current = spec.reference.unit_current_ua * 1e-6
    drop = reference_resistance_ohm(tables, spec) * current
    density = current / sized.reference.nmos.width_um
    diode = tables.at(NFET, TYPICAL, group.length_um, 0.0, SIZING_VDS_V, id_per_um=density).vgs
    lifted = tables.at(NFET, TYPICAL, group.length_um, drop, SIZING_VDS_V,
                       id_per_um=density / spec.reference.ratio).vgs
    assert diode - lifted == pytest.approx(drop, abs=1e-3)


def test_drawn_reference_resistor(spec, tables, sized):
    figures = hand_figures(spec, tables, sized)
    assert figures.reference_ohm == pytest.approx(reference_resistance_ohm(tables, spec), rel=1e-3)


# hand figures of the sized core

def test_load_gives_its_drop(spec, tables, sized):
    figures = hand_figures(spec, tables, sized)
    expected = spec.core_b.load_drop_v / (spec.group("input_pair").current_ua * 1e-6)
    assert figures.load_ohm == pytest.approx(expected, rel=1e-3)


def test_hand_hysteresis_inside_the_row(spec, tables, sized):
    row = _row(spec, "hysteresis")
    figures = hand_figures(spec, tables, sized)
    for vdd in (spec.supply_min_v, spec.supply_max_v):
        assert row.minimum < figures.hysteresis_mv[vdd] < row.maximum, f"{vdd} V"


def test_hand_offset_inside_the_row(spec, tables, sized):
    figures = hand_figures(spec, tables, sized)
    assert figures.offset_sigma_mv < _row(spec, "offset_sigma").maximum


# feedback resistor over the supply and source ranges

def _hysteresis_mv(vdd, series_ohm, source_ohm, feedback_ohm):
    return vdd * (series_ohm + source_ohm) / feedback_ohm * 1e3


def _ends_mv(spec, series_ohm):
    feedback = feedback_resistance_ohm(spec, series_ohm)
    source = spec.core_b.source_resistance_max_ohm
    return (_hysteresis_mv(spec.supply_min_v, series_ohm, 0.0, feedback),
            _hysteresis_mv(spec.supply_max_v, series_ohm, source, feedback))


def _largest_source_ohm(spec, series_ohm):
    # both ends fit exactly when high / low equals the row's maximum over its minimum
    row = _row(spec, "hysteresis")
    ratio = row.maximum / row.minimum * spec.supply_min_v / spec.supply_max_v
    return series_ohm * (ratio - 1)


def _with_source(spec, source_ohm):
    return replace(spec, core_b=replace(spec.core_b, source_resistance_max_ohm=source_ohm))


@pytest.fixture(scope="module")
def series_ohm(sized):
    return resistor_ohms(RES_XHIGH, sized.core.series_length_um)


def test_both_ends_inside_the_row(spec, series_ohm):
    row = _row(spec, "hysteresis")
    low, high = _ends_mv(spec, series_ohm)
    assert row.minimum < low < high < row.maximum


def test_ends_are_centred(spec, series_ohm):
    row = _row(spec, "hysteresis")
    low, high = _ends_mv(spec, series_ohm)
    assert low - row.minimum == pytest.approx(row.maximum - high, abs=1e-9)


def test_drawn_feedback_matches(spec, sized, series_ohm):
    assert sized.core.feedback_ohms == pytest.approx(feedback_resistance_ohm(spec, series_ohm), rel=1e-3)


def test_source_just_inside_fits(spec, series_ohm):
    row = _row(spec, "hysteresis")
    wide = _with_source(spec, 0.99 * _largest_source_ohm(spec, series_ohm))
    low, high = _ends_mv(wide, series_ohm)
    assert row.minimum < low and high < row.maximum


def test_source_past_the_fit_is_reported(spec, series_ohm):
    wide = _with_source(spec, 1.01 * _largest_source_ohm(spec, series_ohm))
    with pytest.raises(ValueError):
        feedback_resistance_ohm(wide, series_ohm)


def test_series_too_small_is_reported(spec):
    series = 0.99 * spec.core_b.source_resistance_max_ohm / (_largest_source_ohm(spec, 1.0))
    with pytest.raises(ValueError):
        feedback_resistance_ohm(spec, series)


def test_missing_hysteresis_row_fails(spec, series_ohm):
    rows = tuple(row for row in spec.rows if row.name != "hysteresis")
    with pytest.raises((LookupError, ValueError, StopIteration)):
        feedback_resistance_ohm(replace(spec, rows=rows), series_ohm)


# core choice

@pytest.mark.parametrize("core", ["nokit", "b", "C"])
def test_unknown_core_is_refused(spec, tables, core):
    with pytest.raises(ValueError):
        size(spec, tables, core)


def test_empty_core_name_is_refused(spec, tables):
    with pytest.raises(ValueError):
        size(spec, tables, "")


def test_default_core_is_the_spec_core(spec, sized):
    assert sized.core.name == spec.core


# speed-up capacitor across RF

def test_speedup_capacitor_compensates_the_feedback(spec, tables):
    core = size(spec, tables, "B").core
    pair = core.pair
    gate_f = operating_point(tables, spec.group("input_pair"), pair_source_voltage(tables, spec),
                             vds=0.8).cgg_per_um * pair.device_width_um
    # by hand: the pair's gate in saturation lies between half and all of Cox W L, Cox about 8.3 fF/um2
    full = 8.3e-15 * pair.device_width_um * pair.length_um
    assert 0.5 * full < gate_f < full

    # Cf RF against Cg (RS + 2 kohm), with the margin of 2
    farads = speedup_farads(spec, tables, pair, core.series_ohms, core.feedback_ohms)
    assert farads * core.feedback_ohms == pytest.approx(2 * gate_f * (core.series_ohms + 2000))
    assert core.speedup_side_um == mim_side_um(farads)

    doubled = replace(spec, core_b=replace(spec.core_b, speedup_margin=4.0))
    assert speedup_farads(doubled, tables, pair, core.series_ohms, core.feedback_ohms) == pytest.approx(2 * farads)
