"""Hand equations that give the first sizes, through the gm/ID tables at tt."""

from __future__ import annotations

import math
from dataclasses import dataclass

from sizer.circuit import (NFET, PFET, RES_HIGH, RES_XHIGH, InputPair, mim_side_um, resistor_length_um,
                           resistor_ohms)
from sizer.comparator import Comparator, CoreA, CoreB, Driver, Inverter, Reference, Unit
from sizer.gmid import OperatingPoint, Tables, thermal_voltage
from sizer.spec import ComparatorSpec, DeviceGroup, snap_up

TYPICAL = "tt"

# Pelgrom, the kit's threshold term only; the NMOS gets the geometry factor of its binned fingers
NFET_AVT_MV_UM = 3.36
NFET_GEOMETRY_FACTOR = 1.15
PFET_AVT_MV_UM = 5.86

PAIR_ROWS = ("ABBA", "BAAB")

# drain-source voltage at which a group's width is taken
SIZING_VDS_V = 0.5


def inversion_coefficient(gm_id: float, slope: float, temp_c: float = 27.0) -> float:
    """Invert gm/ID = 2 / (n UT (1 + sqrt(1 + 4 IC)))."""
    ceiling = 1.0 / (slope * thermal_voltage(temp_c))
    if not 0 < gm_id < ceiling:
        raise ValueError(f"gm/ID of {gm_id} /V is outside 0 to {ceiling:.1f} /V")
    root = 2.0 * ceiling / gm_id - 1.0
    return (root * root - 1.0) / 4.0


def pair_offset_sigma_mv(width_um: float, length_um: float) -> float:
    """Input-referred sigma of the pair alone, two devices of W x L each."""
    return math.sqrt(2.0) * NFET_AVT_MV_UM * NFET_GEOMETRY_FACTOR / math.sqrt(width_um * length_um)


def threshold_sigma_mv(model: str, width_um: float, length_um: float) -> float:
    avt = NFET_AVT_MV_UM * NFET_GEOMETRY_FACTOR if model == NFET else PFET_AVT_MV_UM
    return avt / math.sqrt(width_um * length_um)


def operating_point(tables: Tables, group: DeviceGroup, vsb: float = 0.0,
                    vds: float = SIZING_VDS_V) -> OperatingPoint:
    return tables.at(group.model, TYPICAL, group.length_um, vsb, vds, gm_id=group.gm_id)


def width_um(tables: Tables, group: DeviceGroup, current_ua: float | None = None, vsb: float = 0.0,
             vds: float = SIZING_VDS_V) -> float:
    """Total width that carries the group's current (or current_ua) at its gm/ID and length."""
    point = operating_point(tables, group, vsb, vds)
    return (group.current_ua if current_ua is None else current_ua) * 1e-6 / point.id_per_um


def _units(total_ua: float, unit_ua: float, what: str) -> int:
    count = total_ua / unit_ua
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise ValueError(f"{what}: {total_ua} uA is not a whole number of {unit_ua} uA units")
    return round(count)


def pair_source_voltage(tables: Tables, spec: ComparatorSpec) -> float:
    """The pair's common source at vcm, where VSB is what it is because of VGS, found by iteration."""
    group = spec.group("input_pair")
    vsb = 0.0
    for _ in range(20):
        vsb = spec.vcm_v - operating_point(tables, group, vsb, vds=0.8).vgs
    return vsb


def size_input_pair(spec: ComparatorSpec, tables: Tables) -> InputPair:
    group = spec.group("input_pair")
    fingers = sum(pattern.count("A") for pattern in PAIR_ROWS)

    # W from gm/ID at the pair's own VSB, then raised until W L meets the offset budget
    width = width_um(tables, group, vsb=pair_source_voltage(tables, spec), vds=0.8)
    width = max(width, spec.pair_area_min_um2 / group.length_um)
    return InputPair(snap_up(width / fingers), group.length_um, PAIR_ROWS)


def unit(tables: Tables, group: DeviceGroup) -> Unit:
    return Unit(snap_up(width_um(tables, group)), group.length_um)


def reference_resistance_ohm(tables: Tables, spec: ComparatorSpec) -> float:
    """R of the beta multiplier: VGS of the diode less VGS of the ratio device with its source lifted by I R."""
    group = spec.group("bias_n")
    current = spec.reference.unit_current_ua * 1e-6
    density = current / snap_up(width_um(tables, group))
    diode = tables.at(NFET, TYPICAL, group.length_um, 0.0, SIZING_VDS_V, id_per_um=density).vgs
    drop = 0.0
    for _ in range(30):
        lifted = tables.at(NFET, TYPICAL, group.length_um, drop, SIZING_VDS_V,
                           id_per_um=density / spec.reference.ratio).vgs
        drop = diode - lifted
    return drop / current


def size_reference(spec: ComparatorSpec, tables: Tables) -> Reference:
    reference = spec.reference
    segment = reference_resistance_ohm(tables, spec) / reference.resistor_segments
    capacitor = reference.capacitor_unit
    bias = spec.group("bias_n")

    # the filter device sits at the bias line's VGS, so its capacitance is read there
    vgs = operating_point(tables, bias).vgs
    curve = tables.table(NFET, TYPICAL).curve(capacitor.length_um, 0.0, SIZING_VDS_V)
    per_um = float(_interpolate(curve["vgs"], curve["cgg"], vgs))
    capacitor_units = max(1, math.ceil(reference.filter_capacitance_ff * 1e-15 / (per_um * capacitor.width_um)))

    return Reference(
        nmos=unit(tables, bias),
        pmos=unit(tables, spec.group("bias_p")),
        ratio=reference.ratio,
        resistor_length_um=resistor_length_um(RES_HIGH, segment),
        resistor_segments=reference.resistor_segments,
        startup_pull_up=Unit(reference.startup_pull_up.width_um, reference.startup_pull_up.length_um),
        startup_switch=Unit(reference.startup_switch.width_um, reference.startup_switch.length_um),
        capacitor=Unit(capacitor.width_um, capacitor.length_um),
        capacitor_units=capacitor_units,
    )


def size_driver(spec: ComparatorSpec, tables: Tables) -> Driver:
    driver = spec.driver
    first_n, first_p = driver.first
    output_n, output_p = driver.output
    return Driver(
        first=Inverter(first_n.width_um, first_p.width_um, first_n.length_um, first_p.length_um),
        output=Inverter(output_n.width_um, output_p.width_um, output_n.length_um),
        limit_units=_units(driver.limit_current_ua, spec.reference.unit_current_ua, "driver limit"),
        nmos=unit(tables, spec.group("bias_n")),
        hold_side_um=driver.hold_side_um,
    )


def feedback_resistance_ohm(spec: ComparatorSpec, series_ohm: float) -> float:
    """Rf that centres vdd (Rs + Rsource) / Rf in the hysteresis row over the supply and source ranges.

    The smallest hysteresis comes at the lowest supply with no source
    resistance, the largest at the highest supply with the largest, and Rf
    puts both the same distance inside the row.
    """
    row = next(row for row in spec.rows if row.name == "hysteresis")
    low = spec.supply_min_v * series_ohm
    high = spec.supply_max_v * (series_ohm + spec.core_b.source_resistance_max_ohm)
    if high / low >= row.maximum / row.minimum:
        raise ValueError(f"core B: hysteresis from {spec.supply_min_v} V with no source resistance to "
                         f"{spec.supply_max_v} V with {spec.core_b.source_resistance_max_ohm:g} ohm spans "
                         f"{high / low:.3f}, more than the row's {row.maximum / row.minimum:.3f}")
    return (low + high) / ((row.minimum + row.maximum) * 1e-3)


def speedup_farads(spec: ComparatorSpec, tables: Tables, pair: InputPair, series_ohm: float,
                   feedback_ohm: float) -> float:
    """Cf across Rf: the margin times the Cf with Cf Rf = Cg (Rs + the largest source resistance).

    Cg is the pair's gate capacitance at tt. At that value g moves at once, as out swings, by
    the share of the swing that Rf gives it in the end, at every source resistance up to the
    largest, so the decision holds while Rf settles; the margin covers the wiring and the tail.
    """
    group = spec.group("input_pair")
    point = operating_point(tables, group, pair_source_voltage(tables, spec), vds=0.8)
    gate_f = point.cgg_per_um * pair.device_width_um
    core = spec.core_b
    return core.speedup_margin * gate_f * (series_ohm + core.source_resistance_max_ohm) / feedback_ohm


def size_core_b(spec: ComparatorSpec, tables: Tables) -> CoreB:
    core = spec.core_b
    unit_ua = spec.reference.unit_current_ua
    pair_group = spec.group("input_pair")
    second, mirror = spec.group("second_pair"), spec.group("mirror")

    series = resistor_length_um(RES_XHIGH, core.series_resistance_ohm)
    series_ohm = resistor_ohms(RES_XHIGH, series)
    feedback = feedback_resistance_ohm(spec, series_ohm) * core.hysteresis_correction / core.feedback_segments
    load = core.load_drop_v / (pair_group.current_ua * 1e-6) / core.load_segments

    # second stage: one finger a side
    side_ua = core.second_stage_current_ua / 2
    second_width = snap_up(width_um(tables, second, side_ua, vds=0.3))
    mirror_width = snap_up(width_um(tables, mirror, side_ua))
    pair = size_input_pair(spec, tables)
    feedback_length = resistor_length_um(RES_XHIGH, feedback)
    feedback_ohm = core.feedback_segments * resistor_ohms(RES_XHIGH, feedback_length)
    return CoreB(
        pair=pair,
        tail_units=_units(2 * pair_group.current_ua, unit_ua, "tail"),
        load_length_um=resistor_length_um(RES_XHIGH, load),
        load_segments=core.load_segments,
        series_length_um=series,
        feedback_length_um=feedback_length,
        feedback_segments=core.feedback_segments,
        second_pair=Unit(second_width, second.length_um),
        second_pair_units=1,
        second_tail_units=_units(core.second_stage_current_ua, unit_ua, "second tail"),
        mirror=Unit(mirror_width, mirror.length_um),
        mirror_units=1,
        source_resistance_max_ohm=core.source_resistance_max_ohm,
        speedup_side_um=mim_side_um(speedup_farads(spec, tables, pair, series_ohm, feedback_ohm)),
    )


def size_core_a(spec: ComparatorSpec, tables: Tables) -> CoreA:
    core = spec.core_a
    unit_ua = spec.reference.unit_current_ua
    pair_group = spec.group("input_pair")
    load_group, decision = spec.group("preamp_load"), spec.group("decision")

    # the bleed must exceed 2 beta I / (1 - beta), or the off side's diode turns off at full input
    side_ua = pair_group.current_ua
    least_bleed = 2 * core.beta.value * side_ua / (1 - core.beta.value)
    if core.bleed_current_ua <= least_bleed:
        raise ValueError(f"core A: a bleed of {core.bleed_current_ua} uA lets the preamplifier rail; "
                         f"it must exceed {least_bleed:.3g} uA")

    # a load unit carries the diode's share of the side current at balance
    load_unit_ua = (side_ua + core.bleed_current_ua) / (1 + core.beta.value) / core.beta.diode_units
    load = Unit(snap_up(width_um(tables, load_group, load_unit_ua)), load_group.length_um)

    # x and y see the mirrored diode current, split at balance between diode and cross device
    decision_unit_ua = core.decision_current_ua / ((1 + core.alpha) * core.decision_units)
    decision_width = snap_up(width_um(tables, decision, decision_unit_ua))
    return CoreA(
        pair=size_input_pair(spec, tables),
        tail_units=_units(2 * side_ua, unit_ua, "tail"),
        load=load,
        beta_diode_units=core.beta.diode_units,
        beta_cross_units=core.beta.cross_units,
        bleed_units=_units(core.bleed_current_ua, unit_ua, "bleed"),
        decision_mirror_units=_units(core.decision_current_ua, load_unit_ua, "decision mirror"),
        decision=Unit(decision_width, decision.length_um),
        decision_units=core.decision_units,
        cross_width_um=snap_up(core.alpha * decision_width),
        output_mirror_units=2 * core.decision_units,
        source_units=_units(core.output_sink_ua, unit_ua, "output source"),
    )


CORE_SIZING = {"A": size_core_a, "B": size_core_b}


def size(spec: ComparatorSpec, tables: Tables, core: str | None = None) -> Comparator:
    core = spec.core if core is None else core
    if core not in CORE_SIZING:
        raise ValueError(f"no core named {core!r}; the candidates are {', '.join(CORE_SIZING)}")
    return Comparator(size_reference(spec, tables), CORE_SIZING[core](spec, tables), size_driver(spec, tables))


@dataclass(frozen=True)
class HandFigures:
    """What the hand equations expect of a sized core B at tt."""

    hysteresis_mv: dict[float, float]
    series_ohm: float
    feedback_ohm: float
    load_ohm: float
    reference_ohm: float
    preamplifier_gain: float
    offset_sigma_mv: float


def hand_figures(spec: ComparatorSpec, tables: Tables, comparator: Comparator) -> HandFigures:
    core = comparator.core
    pair_group = spec.group("input_pair")
    pair = core.pair
    load_ohm = core.load_segments * resistor_ohms(RES_XHIGH, core.load_length_um)
    gm = pair_group.gm_id * pair_group.current_ua * 1e-6
    hysteresis = {vdd: vdd * core.series_ohms / core.feedback_ohms * 1e3
                  for vdd in (spec.supply_min_v, spec.supply_nominal_v, spec.supply_max_v)}

    # pair, loads (the kit's res_xhigh_po mismatch of 4.64 % um) and second stage over the first's gain
    gain = gm * load_ohm
    load_width = 0.35 - 0.056
    load_sigma = 0.0464 / math.sqrt(load_width * core.load_length_um * core.load_segments)
    second = threshold_sigma_mv(NFET, core.second_pair.width_um * core.second_pair_units, core.second_pair.length_um)
    mirror = threshold_sigma_mv(PFET, core.mirror.width_um * core.mirror_units, core.mirror.length_um)
    mirror_gm_ratio = spec.group("mirror").gm_id / spec.group("second_pair").gm_id
    terms = [pair_offset_sigma_mv(pair.device_width_um, pair.length_um),
             math.sqrt(2) * load_sigma / pair_group.gm_id * 1e3,
             math.sqrt(2) * math.hypot(second, mirror * mirror_gm_ratio) / gain]
    reference_ohm = comparator.reference.resistor_segments * resistor_ohms(RES_HIGH,
                                                                          comparator.reference.resistor_length_um)
    return HandFigures(hysteresis, core.series_ohms, core.feedback_ohms, load_ohm, reference_ohm, gain,
                       math.sqrt(sum(term * term for term in terms)))


def _interpolate(xs, ys, x: float) -> float:
    import numpy as np
    if not xs[0] <= x <= xs[-1]:
        raise ValueError(f"{x} is outside {xs[0]} to {xs[-1]}")
    return float(np.interp(x, xs, ys))
