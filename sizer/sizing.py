"""SciPy sizing engine for core B, its correction pass and its predictions."""

from __future__ import annotations

import concurrent.futures
import json
import math
import re
import subprocess
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from sizer import equations, netlist
from sizer.circuit import NFET, PFET, RES_HIGH, RES_XHIGH, resistor_length_um, resistor_ohms
from sizer.comparator import Comparator
from sizer.gmid import OutsideTable, TableError, Tables
from sizer.passives import Passives
from sizer.spec import ComparatorSpec, snap_up

SEED = 7
GENERATIONS = 30
POPULATION = 6

# rows the engine models, and how far a headroom excess counts against them
HEADROOM_MARGIN_V = 0.05
HEADROOM_CORNERS = ("ss_cold", "ss_hot")

# the bounce bench's square wave on each rail
BOUNCE_V = 0.11

# the delay is slowest at the slow corners, one cold and one hot
DELAY_CORNERS = ("ss_cold", "ss_hot")

# The second pair's headroom reads 15 to 27 mV above the schematic's at the trip at ss_cold
# (tests/test_headroom.py), so it is held that much further off.
SECOND_PAIR_ERROR_V = 0.03
HEADROOM_SCALE_V = 0.1

# how far each model may be off, from its first comparison with the schematic benches
TOLERANCE = {"hysteresis": 0.03, "offset": 0.10, "delay": 0.10, "supply": 0.10, "area": 0.15}

# The offset rows are judged on 40 samples. Their sigma reads up to 1.22 times the true one
# and their mean up to 0.32 sigma off it, both at two standard errors, so the rows are held
# at those readings.
SAMPLES = 40
SAMPLED_SIGMA = 1 + 2 / math.sqrt(2 * (SAMPLES - 1))
SAMPLED_MEAN = 2 / math.sqrt(SAMPLES)

# tie-breakers, small beside any margin
AREA_WEIGHT = 0.02
CURRENT_WEIGHT = 0.02

# floorplan: devices and resistor bodies with their spacing, then rings and routing
MOS_EXTEND_UM = 0.6
RESISTOR_PITCH_UM = 1.1
RESISTOR_HEAD_UM = 2.4
ROUTING_FACTOR = 1.6
RING_UM2 = 120.0

# input-referred mismatch of res_xhigh_po, the kit's 4.64 % um over its drawn width less 0.056 um
XHIGH_MISMATCH_PCT_UM = 4.64
XHIGH_WIDTH_UM = 0.35 - 0.056

# Wiring on the nets that set the delay, from Magic's extraction of the comparator at commit
# a0a489a (doc/comparator.rst, Delay probe). g counts its coupling to gn twice and dp its coupling
# to dn twice, because the two of each pair swing apart.
WIRING_FF = {"g": 25.3, "dp": 18.0, "o1": 6.5, "o2": 3.3}

# o2 starts to move while o1 is still short of the threshold: the probe of the extracted
# comparator finds o2 at half the supply about half the limited slew after o1 there, on both edges
DRIVER_OVERLAP = 2.0

# the delay bench steps inp from 50 mV beyond the trip before it to 10 mV past it
STEP_V = 0.05

# the reference's two branches and its start-up, in units, from the supply probe at ff_hot
REFERENCE_UNITS = 2.35

# the output PMOS with o2 about 30 mV under vdd, at 125 C, from the same probe
OUTPUT_PMOS_UA = {"ff_hot": 0.55, "ss_hot": 0.2}

# gate capacitance is read at a moderate inversion level, where cgg hardly moves with bias
GATE_GM_ID = 12.0


class Unmeetable(RuntimeError):
    """A specification whose best sizing still misses a row, with the rows that bind."""

    def __init__(self, margins: dict[str, float], figures: dict):
        self.margins = margins
        self.figures = figures
        misses = sorted((value, name) for name, value in margins.items() if value < 0)
        lines = [f"  {name}: {value * 100:+.1f} % of its limit" for value, name in misses]
        super().__init__("the specification can't be met; the best sizing still misses:\n" + "\n".join(lines))


@dataclass(frozen=True)
class Choice:
    """The engine's free variables, in the specification's own terms."""

    pair_gm_id: float
    pair_length_um: float
    tail_units: int
    load_drop_v: float
    second_units: int
    second_gm_id: float
    mirror_gm_id: float
    ratio: int
    series_kohm: float
    hysteresis_correction: float = 1.0

    BOUNDS = {
        "pair_gm_id": (14.0, 23.5),
        "pair_length_um": (1.0, 4.0),
        "tail_units": (2, 12),
        "load_drop_v": (0.35, 0.8),
        "second_units": (1, 10),
        "second_gm_id": (8.0, 20.0),
        "mirror_gm_id": (8.0, 16.5),
        "ratio": (4, 12),
        "series_kohm": (10.0, 60.0),
    }
    INTEGERS = ("tail_units", "second_units", "ratio")

    @classmethod
    def from_vector(cls, vector) -> Choice:
        values = {}
        for name, value in zip(cls.BOUNDS, vector):
            if name in cls.INTEGERS:
                values[name] = int(round(value))
            elif name == "pair_length_um":
                values[name] = snap_up(float(value))
            else:
                values[name] = round(float(value), 3)
        return cls(**values)

    def vector(self) -> list[float]:
        return [float(getattr(self, name)) for name in self.BOUNDS]


def seed_choice(spec: ComparatorSpec) -> Choice:
    """The hand sizing's point, from which the search starts."""
    unit = spec.reference.unit_current_ua
    pair = spec.group("input_pair")
    return Choice(
        pair_gm_id=pair.gm_id,
        pair_length_um=pair.length_um,
        tail_units=round(2 * pair.current_ua / unit),
        load_drop_v=spec.core_b.load_drop_v,
        second_units=round(spec.core_b.second_stage_current_ua / unit),
        second_gm_id=spec.group("second_pair").gm_id,
        mirror_gm_id=spec.group("mirror").gm_id,
        ratio=spec.reference.ratio,
        series_kohm=spec.core_b.series_resistance_ohm / 1e3,
        hysteresis_correction=spec.core_b.hysteresis_correction,
    )


def tuned(spec: ComparatorSpec, choice: Choice) -> ComparatorSpec:
    """The specification with the engine's choice written into its groups, core and reference.

    The hand equations size the tuned copy, so the engine and the hand sizing never
    disagree on a width.
    """
    unit = spec.reference.unit_current_ua
    groups = []
    for group in spec.groups:
        if group.name == "input_pair":
            group = replace(group, gm_id=choice.pair_gm_id, length_um=choice.pair_length_um,
                            current_ua=choice.tail_units * unit / 2)
        elif group.name == "second_pair":
            group = replace(group, gm_id=choice.second_gm_id)
        elif group.name == "mirror":
            group = replace(group, gm_id=choice.mirror_gm_id)
        groups.append(group)
    core = replace(spec.core_b, load_drop_v=choice.load_drop_v, second_stage_current_ua=choice.second_units * unit,
                   series_resistance_ohm=choice.series_kohm * 1e3, hysteresis_correction=choice.hysteresis_correction)
    return replace(spec, groups=tuple(groups), core_b=core, reference=replace(spec.reference, ratio=choice.ratio))


# models

class Models:
    """Figures of a tuned core B from the tables, shared by the search and the predictions."""

    def __init__(self, spec: ComparatorSpec, tables: Tables, passives: Passives):
        self.spec = spec
        self.tables = tables
        self.passives = passives
        self.corners = {corner.name: corner for corner in spec.corners}
        self.rows = {row.name: row for row in spec.rows}
        self._spreads: dict[int, dict[str, float]] = {}
        self._gates: dict = {}
        self._fixed: dict = {}

    def size(self, spec: ComparatorSpec, ratio: int) -> Comparator:
        """The hand sizing of a tuned specification; reference and driver depend on the ratio alone."""
        if ratio not in self._fixed:
            self._fixed[ratio] = (equations.size_reference(spec, self.tables), equations.size_driver(spec, self.tables))
        reference, driver = self._fixed[ratio]
        return Comparator(reference, equations.size_core_b(spec, self.tables), driver)

    # reference

    def reference_spread(self, ratio: int) -> dict[str, float]:
        """Reference current at each corner over its value at tt, from the beta multiplier's own equation."""
        if ratio not in self._spreads:
            spec = replace(self.spec, reference=replace(self.spec.reference, ratio=ratio))
            ohms_tt = equations.reference_resistance_ohm(self.tables, spec)
            segment = ohms_tt / spec.reference.resistor_segments
            length = resistor_length_um(RES_HIGH, segment)
            unit = equations.unit(self.tables, spec.group("bias_n"))
            currents = {}
            for name in self.corners:
                ohms = ohms_tt * self.passives.factor(RES_HIGH, name, length)
                current = spec.reference.unit_current_ua * 1e-6
                for _ in range(25):
                    diode = self.tables.at(NFET, name, unit.length_um, 0.0, 0.5,
                                           id_per_um=current / unit.width_um).vgs
                    lifted = self.tables.at(NFET, name, unit.length_um, current * ohms, 0.5,
                                            id_per_um=current / (ratio * unit.width_um)).vgs
                    current = 0.5 * current + 0.5 * (diode - lifted) / ohms
                currents[name] = current
            self._spreads[ratio] = {name: currents[name] / currents["tt"] for name in currents}
        return self._spreads[ratio]

    # hysteresis and trip points

    def trip_points_mv(self, comparator: Comparator, corner: str, source_ohm: float = 0.0) -> tuple[float, float]:
        """Rising and falling trip of inp about inn: g reaches inn, with out at a rail and the feedback on g."""
        core = comparator.core
        vdd = self.corners[corner].vdd
        vcm = self.corners[corner].vcm
        series = core.series_ohms * self._xhigh(corner, core.series_length_um) + source_ohm
        feedback = core.feedback_ohms * self._xhigh(corner, core.feedback_length_um)
        rise = vcm * series / feedback
        fall = (vcm - vdd) * series / feedback
        return rise * 1e3, fall * 1e3

    def _xhigh(self, corner: str, length_um: float) -> float:
        return self.passives.factor(RES_XHIGH, corner, length_um)

    # offset

    def pair_gm_id(self, comparator: Comparator, corner: str, current_a: float) -> float:
        pair = comparator.pair
        vsb = self._pair_source(pair, corner, current_a)
        point = self.tables.at(NFET, corner, pair.length_um, vsb, 0.8, id_per_um=current_a / pair.device_width_um)
        return point.gm_id

    def _pair_source(self, pair, corner: str, current_a: float) -> float:
        vsb = 0.3
        for _ in range(4):
            vgs = self.tables.at(NFET, corner, pair.length_um, vsb, 0.8,
                                 id_per_um=current_a / pair.device_width_um).vgs
            vsb = min(max(self.corners[corner].vcm - vgs, 0.0), 0.6)
        return vsb

    def offset_sigma_mv(self, comparator: Comparator, corner: str, spread: dict[str, float]) -> float:
        core = comparator.core
        unit = self.spec.reference.unit_current_ua * 1e-6
        side = core.tail_units * unit / 2 * spread[corner]
        gm_id = self.pair_gm_id(comparator, corner, side)
        load_ohm = core.load_segments * resistor_ohms(RES_XHIGH, core.load_length_um) \
            * self._xhigh(corner, core.load_length_um)
        gain = gm_id * side * load_ohm
        load_sigma = XHIGH_MISMATCH_PCT_UM / 100 / math.sqrt(XHIGH_WIDTH_UM * core.load_length_um * core.load_segments)
        second = equations.threshold_sigma_mv(NFET, core.second_pair.width_um, core.second_pair.length_um)
        mirror = equations.threshold_sigma_mv(PFET, core.mirror.width_um, core.mirror.length_um)
        second_side = core.second_tail_units * unit / 2 * spread[corner]
        second_point = self.tables.at(NFET, corner, core.second_pair.length_um, 0.3, 0.3,
                                      id_per_um=second_side / core.second_pair.width_um)
        mirror_point = self.tables.at(PFET, corner, core.mirror.length_um, 0.0, 0.5,
                                      id_per_um=second_side / core.mirror.width_um)
        terms = [equations.pair_offset_sigma_mv(comparator.pair.device_width_um, comparator.pair.length_um),
                 math.sqrt(2) * load_sigma / gm_id * 1e3,
                 math.sqrt(2) * math.hypot(second, mirror * mirror_point.gm_id / second_point.gm_id) / gain]
        return math.sqrt(sum(term * term for term in terms))

    # node capacitance: gates from the tables, junctions and resistor bodies measured in the kit

    def _gate(self, model: str, corner: str, length_um: float):
        key = (model, corner, length_um)
        if key not in self._gates:
            self._gates[key] = self.tables.at(model, corner, length_um, 0.0, 0.5, gm_id=GATE_GM_ID)
        return self._gates[key]

    def node_f(self, comparator: Comparator, net: str, corner: str) -> float:
        total = 0.0
        for finger in comparator.fingers():
            if net not in (finger.gate, finger.drain, finger.source) or finger.dummy:
                continue
            point = self._gate(finger.model, corner, finger.length_um)
            if finger.gate == net:
                total += point.cgg_per_um * finger.width_um
            for side, terminal in (("drain", finger.drain), ("source", finger.source)):
                if terminal == net:
                    area, perimeter = finger.junction(side)
                    total += self.passives.junction_f(finger.model, corner, area, perimeter)
                    total += point.cgd_per_um * finger.width_um
        for item in comparator.items():
            if hasattr(item, "ohms") and net in (item.plus, item.minus):
                # a distributed body: half of it on each end
                total += self.passives.body_f_per_um(item.model, corner) * item.length_um / 2
        return total

    # delay at ss_cold, with the reference's current there

    def delay_terms(self, comparator: Comparator, corner: str, spread: dict[str, float],
                    source_ohm: float = 0.0) -> dict[str, dict[str, float]]:
        return self._delay_terms(comparator, corner, spread, (source_ohm,))[source_ohm]

    def _delay_terms(self, comparator: Comparator, corner: str, spread: dict[str, float],
                     sources: tuple[float, ...]) -> dict[float, dict[str, dict[str, float]]]:
        """Each edge's delay in the four steps that the probe of the extracted comparator shows, in ns.

        gate: g - gn swings from the state before the step to the overdrive through RS and RSN
        onto the pair's gate capacitance. The tail follows the common mode at once, so the
        difference settles on the full gate capacitance, with Cgd multiplied by the preamplifier's
        gain, and the tail's kick on gn is that slow difference seen from the other gate.
        recovery: dp - dn relaxes on RL and the capacitance of dp from the tail's partial steering
        before the step to zero, heading for A1 times the overdrive.
        o1: the second stage, steered only by A1 times the overdrive, moves o1 from its rail to the
        first inverter's threshold after dp - dn has built up for one RL time constant.
        driver: o2 to half the supply on the first inverter's limit, then the output inverter into
        the load. Near its threshold the PMOS gives about the limit either way, so both edges
        move o2 on it.
        """
        core, driver, pair = comparator.core, comparator.driver, comparator.pair
        vdd = self.corners[corner].vdd
        unit = self.spec.reference.unit_current_ua * 1e-6 * spread[corner]
        side = core.tail_units * unit / 2
        overdrive = self.spec.overdrive_mv * 1e-3
        load_ohm = core.load_segments * resistor_ohms(RES_XHIGH, core.load_length_um) \
            * self._xhigh(corner, core.load_length_um)
        series = core.series_ohms * self._xhigh(corner, core.series_length_um)
        vsb = self._pair_source(pair, corner, side)
        pair_point = self.tables.at(NFET, corner, pair.length_um, vsb, 0.8, id_per_um=side / pair.device_width_um)
        gain = pair_point.gm_id * side * load_ohm
        gate_f = pair_point.cgg_per_um * pair.device_width_um + gain * pair_point.cgd_per_um * pair.device_width_um \
            + self.node_f(comparator, "g", corner) + WIRING_FF["g"] * 1e-15
        dp_f = self.node_f(comparator, "dp", corner) + WIRING_FF["dp"] * 1e-15
        o1_f = self.node_f(comparator, "o1", corner) + WIRING_FF["o1"] * 1e-15
        o2_f = self.node_f(comparator, "o2", corner) + WIRING_FF["o2"] * 1e-15
        settle = load_ohm * dp_f
        final = min(gain * overdrive, load_ohm * 2 * side)

        second_side = core.second_tail_units * unit / 2
        second_point = self.tables.at(NFET, corner, core.second_pair.length_um, 0.3, 0.3,
                                      id_per_um=second_side / core.second_pair.width_um)
        steered = 2 * second_side * math.tanh(second_point.gm_id * final / 2)
        limit = driver.limit_units * unit
        first = driver.first
        threshold = vdd - self.tables.at(PFET, corner, first.pfet_length, 0.0, 0.5,
                                         id_per_um=limit / first.pfet_width_um).vgs
        load = self.spec.load_ff * 1e-15 * vdd / 2
        output = {"rise": _on_current(self.tables, PFET, corner, driver.output.pfet_length, vdd)
                  * driver.output.pfet_width_um,
                  "fall": _on_current(self.tables, NFET, corner, driver.output.length_um, vdd)
                  * driver.output.nfet_width_um}

        terms = {}
        for source_ohm in sources:
            rise_mv, fall_mv = self.trip_points_mv(comparator, corner, source_ohm)
            terms[source_ohm] = {}
            for edge, trip_mv, swing in (("rise", rise_mv, threshold), ("fall", -fall_mv, vdd - threshold)):
                before = STEP_V + trip_mv * 1e-3
                step = before + overdrive
                initial = load_ohm * 2 * side * math.tanh(pair_point.gm_id * before / 2)
                terms[source_ohm][edge] = {
                    "gate": (series + source_ohm / 2) * gate_f * math.log(step / overdrive) * 1e9,
                    "recovery": settle * math.log(1 + initial / final) * 1e9,
                    "o1": (settle + o1_f * swing / steered) * 1e9,
                    "driver": (o2_f * vdd / 2 / (DRIVER_OVERLAP * limit) + load / output[edge]) * 1e9,
                }
        return terms

    def delay_ns(self, comparator: Comparator, corner: str, spread: dict[str, float],
                 source_ohm: float = 0.0) -> dict[str, float]:
        return {edge: sum(terms.values())
                for edge, terms in self.delay_terms(comparator, corner, spread, source_ohm).items()}

    # supply: a ledger of each stage at each corner, held at the worst parked point

    def ledger_ua(self, comparator: Comparator, corner: str, spread: dict[str, float]) -> dict[str, float]:
        """Each stage's current, and the two points parked 0.25 mV inside a trip.

        Parked beside a trip, o1 rests near the first inverter's threshold, above its NMOS's,
        so that inverter draws its whole limit. Before the rising trip o2 stands about 30 mV
        under vdd, where the output PMOS still conducts a little at 125 C; before the falling
        trip the feedback resistors carry current from vdd.
        """
        core = comparator.core
        vdd, vcm = self.corners[corner].vdd, self.corners[corner].vcm
        unit = self.spec.reference.unit_current_ua * spread[corner]
        feedback = (core.series_ohms + core.feedback_ohms) * self._xhigh(corner, core.feedback_length_um)
        ledger = {
            "reference": REFERENCE_UNITS * unit,
            "core": core.tail_units * unit,
            "second_stage": core.second_tail_units * unit,
            "driver": self.limit_ua(comparator, corner, spread),
            "output_pmos": OUTPUT_PMOS_UA.get(corner, 0.0),
            "feedback": (vdd - vcm) / feedback * 1e6,
        }
        stages = ledger["reference"] + ledger["core"] + ledger["second_stage"] + ledger["driver"]
        ledger["parked_rise"] = stages + ledger["output_pmos"]
        ledger["parked_fall"] = stages + ledger["feedback"]
        return ledger

    def limit_ua(self, comparator: Comparator, corner: str, spread: dict[str, float]) -> float:
        """What the first inverter draws while o1 rests near its threshold."""
        return comparator.driver.limit_units * self.spec.reference.unit_current_ua * spread[corner]

    def supply_ua(self, comparator: Comparator, corner: str, spread: dict[str, float], out_high: bool) -> float:
        """Supply current 100 mV from the trip, where o1 sits at a rail and the driver draws nothing."""
        ledger = self.ledger_ua(comparator, corner, spread)
        stages = ledger["reference"] + ledger["core"] + ledger["second_stage"]
        return stages + (ledger["feedback"] if out_high else 0.0)

    # area

    def area_um2(self, comparator: Comparator) -> float:
        resistors = [item for item in comparator.items() if hasattr(item, "ohms")]
        return self.block_area_um2(comparator.fingers(), resistors) + RING_UM2

    @staticmethod
    def block_area_um2(fingers, resistors) -> float:
        """Devices and resistor bodies with their spacing and routing, without the guard ring."""
        mos = 0.0
        for finger in fingers:
            mos += (finger.width_um + MOS_EXTEND_UM) * (finger.length_um + 2 * MOS_EXTEND_UM)
        bodies = 0.0
        for resistor in resistors:
            bodies += RESISTOR_PITCH_UM * (resistor.length_um + RESISTOR_HEAD_UM)
        return (mos + bodies) * ROUTING_FACTOR

    # headroom at ss_cold and the lowest supply, at the trip

    def headroom_v(self, comparator: Comparator, corner: str, spread: dict[str, float],
                   bounce_v: float = 0.0) -> dict[str, float]:
        """Room left at the trip in each device that must stay saturated, in V.

        With bounce_v, vdd and vss stand that much closer in antiphase, each half of it from its
        quiet level, while the inputs stay on the quiet ground; that low point is held without
        the static margin (design review, finding 39).
        """
        core = comparator.core
        vdd = self.corners[corner].vdd - bounce_v
        margin = HEADROOM_MARGIN_V if bounce_v == 0 else 0.0
        unit = self.spec.reference.unit_current_ua * 1e-6 * spread[corner]
        load_ohm = core.load_segments * resistor_ohms(RES_XHIGH, core.load_length_um) \
            * self._xhigh(corner, core.load_length_um)
        side = core.tail_units * unit / 2
        second_side = core.second_tail_units * unit / 2
        drains = vdd - side * load_ohm
        t2 = 0.3
        for _ in range(4):
            point = self.tables.at(NFET, corner, core.second_pair.length_um, t2, 0.3,
                                   id_per_um=second_side / core.second_pair.width_um)
            t2 = max(drains - point.vgs, 0.0)
        mirror = self.tables.at(PFET, corner, core.mirror.length_um, 0.0, 0.5,
                                id_per_um=second_side / core.mirror.width_um)
        tail_unit = comparator.reference.nmos
        tail = self.tables.at(NFET, corner, tail_unit.length_um, 0.0, 0.3,
                              id_per_um=unit / tail_unit.width_um)
        low_vcm = self.spec.vcm_min_v - bounce_v / 2
        pair = comparator.pair
        vsb = 0.3
        for _ in range(4):
            vgs = self.tables.at(NFET, corner, pair.length_um, vsb, 0.8, id_per_um=side / pair.device_width_um).vgs
            vsb = min(max(low_vcm - vgs, 0.0), 0.6)
        # decided at vcm + 100 mV, the on side carries the whole tail through its load; under bounce
        # the pair sits at its trip, each side with half the tail
        share = 2 * side if bounce_v == 0 else side
        beyond = 0.1 if bounce_v == 0 else 0.0
        steered = self.tables.at(NFET, corner, pair.length_um, 0.3, 0.3, id_per_um=share / pair.device_width_um)
        on_drain = vdd - share * load_ohm
        on_source = self.spec.vcm_v - bounce_v / 2 + beyond - steered.vgs
        return {
            "pair_drain": on_drain - on_source - steered.vdsat - margin,
            "second_pair": (vdd - mirror.vgs) - t2 - point.vdsat - margin - SECOND_PAIR_ERROR_V,
            "second_tail": t2 - tail.vdsat - margin,
            "pair_tail": vsb - tail.vdsat - margin,
        }

    def worst_headroom_v(self, comparator: Comparator, spread: dict[str, float]) -> dict[str, float]:
        """Each device's least room at the slow corners, quiet and at the bounce's low point.

        The pair decided at vcm + 100 mV is held at ss_cold only. At ss_hot its on side runs into
        triode there, which costs nothing once the output has switched.
        """
        cases = [(corner, bounce, self.headroom_v(comparator, corner, spread, bounce))
                 for corner in HEADROOM_CORNERS for bounce in (0.0, BOUNCE_V)]
        return {name: min(case[name] for corner, bounce, case in cases
                          if not (name == "pair_drain" and bounce == 0 and corner != "ss_cold"))
                for name in cases[0][2]}

    # every row at once

    def evaluate(self, comparator: Comparator, ratio: int) -> tuple[dict[str, float], dict]:
        spread = self.reference_spread(ratio)
        corners = list(self.corners)
        source = comparator.core.source_resistance_max_ohm
        trips = {name: self.trip_points_mv(comparator, name) for name in corners}
        hysteresis = [rise - fall for rise, fall in trips.values()]
        sourced = [rise - fall for rise, fall in (self.trip_points_mv(comparator, name, source) for name in corners)]
        sigma = {name: self.offset_sigma_mv(comparator, name, spread) for name in corners}
        spreads = {name: abs((trips[name][0] + trips[name][1]) / 2) + (SAMPLED_MEAN + 3 * SAMPLED_SIGMA) * sigma[name]
                   for name in corners}
        delay = {}
        for corner in DELAY_CORNERS:
            for source_ohm, edges in self._delay_terms(comparator, corner, spread, (0.0, source)).items():
                for edge, terms in edges.items():
                    delay[f"{corner} {edge}" + (" rsource" if source_ohm else "")] = sum(terms.values())
        ledger = {name: self.ledger_ua(comparator, name, spread) for name in corners}
        supply = {name: max(entry["parked_rise"], entry["parked_fall"]) for name, entry in ledger.items()}
        area = self.area_um2(comparator)
        headroom = self.worst_headroom_v(comparator, spread)

        rows = self.rows
        limits = rows["hysteresis"]
        # each figure is taken at the far end of its model's tolerance
        low, high = 1 - TOLERANCE["hysteresis"], 1 + TOLERANCE["hysteresis"]
        margins = {
            "hysteresis": min((low * min(hysteresis) - limits.minimum) / limits.minimum,
                              (limits.maximum - high * max(hysteresis + sourced)) / limits.maximum),
            "offset_sigma": 1 - (1 + TOLERANCE["offset"]) * SAMPLED_SIGMA * max(sigma.values())
            / rows["offset_sigma"].maximum,
            "offset_spread": 1 - (1 + TOLERANCE["offset"]) * max(spreads.values()) / rows["offset_spread"].maximum,
            "delay": 1 - (1 + TOLERANCE["delay"]) * max(delay.values()) / rows["delay_rise"].maximum,
            "supply": 1 - (1 + TOLERANCE["supply"]) * max(supply.values()) / rows["supply_current"].maximum,
            "area": 1 - (1 + TOLERANCE["area"]) * area / rows["area"].maximum,
        }
        margins.update({f"headroom_{name}": value / HEADROOM_SCALE_V for name, value in headroom.items()})
        figures = {"trip_mv": trips, "hysteresis_mv": dict(zip(corners, hysteresis)),
                   "hysteresis_source_mv": dict(zip(corners, sourced)), "offset_sigma_mv": sigma,
                   "offset_spread_mv": spreads, "delay_ns": delay, "supply_ua": supply, "ledger_ua": ledger,
                   "area_um2": area,
                   "headroom_v": headroom, "reference_spread": spread}
        return margins, figures


def _on_current(tables: Tables, device: str, corner: str, length_um: float, vdd: float) -> float:
    """Drain current per um with the gate at the rail, from the top of the table's VGS range."""
    curve = tables.table(device, corner).curve(length_um, 0.0, 0.8)
    return float(np.interp(min(vdd, float(curve["vgs"][-1])), curve["vgs"], curve["id"]))


# the search

@dataclass
class Result:
    choice: Choice
    spec: ComparatorSpec
    comparator: Comparator
    margins: dict[str, float]
    figures: dict
    seconds: float = 0.0
    runs: int = 0
    correction: dict = field(default_factory=dict)

    @property
    def common_margin(self) -> float:
        return min(self.margins.values())


def _score(models: Models, spec: ComparatorSpec, choice: Choice) -> tuple[float, dict, dict, Comparator | None]:
    try:
        candidate = tuned(spec, choice)
        comparator = models.size(candidate, choice.ratio)
        margins, figures = models.evaluate(comparator, choice.ratio)
    except (OutsideTable, TableError, ValueError, KeyError, ZeroDivisionError):
        return 10.0, {}, {}, None
    common = min(margins.values())
    tie = AREA_WEIGHT * figures["area_um2"] / models.rows["area"].maximum \
        + CURRENT_WEIGHT * max(figures["supply_ua"].values()) / models.rows["supply_current"].maximum
    return -common + tie, margins, figures, comparator


def search(spec: ComparatorSpec, tables: Tables, passives: Passives, generations: int | None = None) -> Result:
    """Differential evolution from the hand point, fixed seed and generation count."""
    if spec.core != "B":
        raise ValueError(f"the engine sizes core B; the specification asks for core {spec.core}")
    start = time.monotonic()
    models = Models(spec, tables, passives)
    seed = seed_choice(spec)
    bounds = list(Choice.BOUNDS.values())
    integrality = [name in Choice.INTEGERS for name in Choice.BOUNDS]

    def objective(vector) -> float:
        return _score(models, spec, replace(Choice.from_vector(vector),
                                            hysteresis_correction=seed.hysteresis_correction))[0]

    found = differential_evolution(objective, bounds, seed=SEED, maxiter=generations or GENERATIONS,
                                   popsize=POPULATION,
                                   tol=0.0, atol=0.0, polish=False, init="latinhypercube", x0=seed.vector(),
                                   integrality=integrality, updating="immediate", workers=1)
    best = replace(Choice.from_vector(found.x), hysteresis_correction=seed.hysteresis_correction)
    if _score(models, spec, seed)[0] < _score(models, spec, best)[0]:
        best = seed
    _, margins, figures, comparator = _score(models, spec, best)
    if comparator is None:
        raise Unmeetable({"sizing": -1.0}, {})
    result = Result(best, tuned(spec, best), comparator, margins, figures, time.monotonic() - start)
    if result.common_margin < 0:
        raise Unmeetable(margins, figures)
    return result


# the correction pass

def read_hysteresis(text: str, corner: str) -> float:
    """The hysteresis of the corner's own trip run in signoff sim's output.

    The trip bench also runs at the range ends and with a source resistance, each on a line of
    its own ("trip ss_cold vcm=0.87: ..."); only "trip CORNER: ..." is the plain run.
    """
    lines = [line for line in text.splitlines() if line.startswith(f"trip {corner}: ")]
    if len(lines) != 1:
        raise RuntimeError(f"{len(lines)} plain trip runs at {corner} in signoff sim's output, not 1")
    found = re.findall(r"\bhysteresis_mv=([-+0-9.eE]+)(?:,|$)", lines[0])
    if len(found) != 1:
        raise RuntimeError(f"no single hysteresis_mv in the trip run at {corner}: {lines[0][:200]}")
    return float(found[0])


def measure_hysteresis(corner: str, root: Path, folder: Path, candidate: str) -> float:
    """One schematic trip run through signoff sim, on the netlist build/netlist/comparator{candidate}.spice."""
    out = folder / f"trip_{corner}"
    command = ["signoff", "sim", "signoff/comparator.toml", "trip", "--schematic", "--samples", "0",
               "--corner", corner, "-D", f"candidate={candidate}", "-j", "1", "--out", str(out.resolve())]
    finished = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=600)
    text = finished.stdout + finished.stderr
    (folder / f"trip_{corner}.txt").write_text(text)
    if finished.returncode not in (0, 1):
        raise RuntimeError(f"correction run at {corner} gave no hysteresis, see {folder}/trip_{corner}.txt")
    try:
        return read_hysteresis(text, corner)
    except RuntimeError as error:
        raise RuntimeError(f"correction run: {error}, see {folder}/trip_{corner}.txt") from None


def correct(result: Result, tables: Tables, passives: Passives, root: Path, folder: Path,
            design: str = "designs/comparator.py", candidate: str = "_engine") -> Result:
    """Run the trip bench at ss_cold and ff_hot and rescale RF from what they measure.

    signoff reads the candidate's netlist from build/netlist under the project root.
    """
    models = Models(result.spec, tables, passives)
    path = root / "build" / "netlist" / f"comparator{candidate}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist.comparator(result.comparator, design))
    folder.mkdir(parents=True, exist_ok=True)
    corners = ("ss_cold", "ff_hot")
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners)) as pool:
        runs = {corner: pool.submit(measure_hysteresis, corner, root, folder, candidate) for corner in corners}
        measured = {corner: runs[corner].result() for corner in corners}
    predicted = {corner: result.figures["hysteresis_mv"][corner] for corner in corners}

    # RF scales every corner alike; pick the factor that centres the measured ends in the row
    row = models.rows["hysteresis"]
    source = result.comparator.core.source_resistance_max_ohm
    series = result.comparator.core.series_ohms
    low = measured["ss_cold"]
    high = measured["ff_hot"] * (series * passives.factor(RES_XHIGH, "ff_hot", result.comparator.core.series_length_um)
                                 + source) / (series * passives.factor(RES_XHIGH, "ff_hot",
                                                                        result.comparator.core.series_length_um))
    scale = (low / row.minimum + high / row.maximum) / 2
    choice = replace(result.choice, hysteresis_correction=result.choice.hysteresis_correction * scale)
    spec = tuned(result.spec, choice)
    comparator = equations.size(spec, tables, "B")
    margins, figures = models.evaluate(comparator, choice.ratio)
    correction = {"measured_mv": measured, "predicted_mv": predicted, "rf_scale": scale}
    return Result(choice, spec, comparator, margins, figures, result.seconds, 2, correction)


# predictions

PREDICTED_CORNER = "tt"
STATE_OFFSET_V = 0.05

# devices outside the prediction: start-up, the filter capacitor and dummies
LEFT_OUT = re.compile(r"^(MS[123]_|MCAP_|MD)")

# a device carrying no more than this is off, as the prediction check reads it
OFF_A = 1e-9


class StateModel:
    """Node voltages and device currents of core B at tt with inp held 50 mV either side of inn."""

    def __init__(self, models: Models, comparator: Comparator):
        self.models = models
        self.tables = models.tables
        self.comparator = comparator
        self.corner = models.corners[PREDICTED_CORNER]

    def current(self, model: str, length_um: float, width_um: float, vgs: float, vds: float, vsb: float) -> float:
        """Drain current from the table's curve; below its lowest VDS the device is taken as linear in VDS."""
        low = float(self.tables.table(model, PREDICTED_CORNER).vds_v[0])
        curve = self.tables.table(model, PREDICTED_CORNER).curve(length_um, min(max(vsb, 0.0), 0.6),
                                                                 max(vds, low))
        if vgs <= curve["vgs"][0]:
            return 0.0
        density = math.exp(float(np.interp(min(vgs, curve["vgs"][-1]), curve["vgs"], np.log(curve["id"]))))
        return density * width_um * (min(vds, low) / low if vds < low else 1.0)

    def point(self, model: str, length_um: float, width_um: float, current_a: float, vds: float, vsb: float):
        low = float(self.tables.table(model, PREDICTED_CORNER).vds_v[0])
        return self.tables.at(model, PREDICTED_CORNER, length_um, min(max(vsb, 0.0), 0.6), max(vds, low),
                              id_per_um=current_a / width_um)

    def solve(self, out_high: bool) -> dict[str, dict]:
        comparator, core, driver, reference = (self.comparator, self.comparator.core, self.comparator.driver,
                                               self.comparator.reference)
        vdd, inn = self.corner.vdd, self.corner.vcm
        inp = inn + (STATE_OFFSET_V if out_high else -STATE_OFFSET_V)
        out = vdd if out_high else 0.0
        unit = self.models.spec.reference.unit_current_ua * 1e-6
        n, p = reference.nmos, reference.pmos
        devices = {}

        # reference and bias lines
        nb = self.point(NFET, n.length_um, n.width_um, unit, 0.5, 0.0).vgs
        na_drop = self.point(PFET, p.length_um, p.width_um, unit, 0.5, 0.0).vgs
        na = vdd - na_drop
        ohms = reference.resistor_segments * resistor_ohms(RES_HIGH, reference.resistor_length_um)
        nr = unit * ohms
        devices["MRN1"] = (NFET, unit, nb, 0.0)
        devices["MRN2"] = (NFET, unit / reference.ratio, na - nr, nr)
        devices["MRP1"] = (PFET, unit, na_drop, 0.0)
        devices["MRP2"] = (PFET, unit, vdd - nb, 0.0)

        # feedback and the pair's split, VGS1 - VGS2 = g - inn at a common source
        series, feedback = core.series_ohms, core.feedback_ohms
        g = inp + (out - inp) * series / (series + feedback)
        pair = comparator.pair
        tail_current = core.tail_units * unit
        low, high = 1e-4 * tail_current, (1 - 1e-4) * tail_current
        for _ in range(40):
            first = (low + high) / 2
            vsb = 0.3
            for _ in range(3):
                vsb = g - self.point(NFET, pair.length_um, pair.device_width_um, first, 0.8, vsb).vgs
            second = self.point(NFET, pair.length_um, pair.device_width_um, tail_current - first, 0.8, vsb).vgs
            # M2 needs more than inn on its gate, so it must carry less
            if vsb + second > inn:
                low = first
            else:
                high = first
        first = (low + high) / 2
        tail = vsb
        load_ohm = core.load_segments * resistor_ohms(RES_XHIGH, core.load_length_um)
        dp, dn = vdd - load_ohm * first, vdd - load_ohm * (tail_current - first)
        fingers = pair.fingers_per_device
        devices["M1"] = (NFET, first / fingers, dp - tail, tail)
        devices["M2"] = (NFET, (tail_current - first) / fingers, dn - tail, tail)
        devices["MT"] = (NFET, unit, tail, 0.0)

        # second stage
        second_tail = core.second_tail_units * unit
        w3, l3 = core.second_pair.width_um, core.second_pair.length_um
        w5, l5 = core.mirror.width_um, core.mirror.length_um
        if not out_high:
            # M4 is a closed switch from o1 to t2, M3 and M6 carry equal currents, MT2 both
            low, high = 1e-4, dn - 0.05
            for _ in range(50):
                t2 = (low + high) / 2
                i3 = self.current(NFET, l3, w3, dn - t2, 0.5, t2)
                itail = core.second_tail_units * self.current(NFET, n.length_um, n.width_um, nb, t2, 0.0)
                if 2 * i3 > itail:
                    low = t2
                else:
                    high = t2
            t2 = (low + high) / 2
            i3 = self.current(NFET, l3, w3, dn - t2, 0.5, t2)
            vsg5 = self.point(PFET, l5, w5, i3, 0.5, 0.0).vgs
            m3 = vdd - vsg5
            o1 = t2
            devices["M3"] = (NFET, i3, m3 - t2, t2)
            devices["M4"] = (NFET, i3, 0.0, t2)
            devices["M5"] = (PFET, i3, vsg5, 0.0)
            devices["M6"] = (PFET, i3, vdd - o1, 0.0)
            devices["MT2"] = (NFET, 2 * i3 / core.second_tail_units, t2, 0.0)
        else:
            # o1 sits at vdd, so M6 and M4 carry nothing and M3 all of the tail
            vsg5 = self.point(PFET, l5, w5, second_tail, 0.5, 0.0).vgs
            m3 = vdd - vsg5
            t2 = min(dn - self.point(NFET, l3, w3, second_tail, 0.5, 0.3).vgs, m3)
            o1 = vdd
            devices["M3"] = (NFET, second_tail, m3 - t2, t2)
            devices["M4"] = (NFET, 0.0, o1 - t2, t2)
            devices["M5"] = (PFET, second_tail, vsg5, 0.0)
            devices["M6"] = (PFET, 0.0, 0.0, 0.0)
            devices["MT2"] = (NFET, second_tail / core.second_tail_units, t2, 0.0)

        # driver: the first inverter carries only what its off side leaks, the output one the feedback current
        first_inverter, limit = driver.first, driver.limit_units
        feedback_current = abs(inp - out) / (series + feedback)
        if not out_high:
            leak = min(self.current(NFET, first_inverter.length_um, first_inverter.nfet_width_um, o1, vdd, 0.0),
                       limit * unit)
            devices["MNI"] = (NFET, leak, vdd, 0.0)
            devices["MPI"] = (PFET, leak, 0.0, 0.0)
            devices["MNO"] = (NFET, feedback_current, 0.0, 0.0)
            devices["MPO"] = (PFET, 0.0, vdd, 0.0)
        else:
            leak = self.current(PFET, first_inverter.pfet_length, first_inverter.pfet_width_um, vdd - o1, vdd, 0.0)
            devices["MNI"] = (NFET, leak, 0.0, 0.0)
            devices["MPI"] = (PFET, leak, vdd, 0.0)
            devices["MPO"] = (PFET, feedback_current, 0.0, 0.0)
            devices["MNO"] = (NFET, 0.0, vdd, 0.0)
        devices["MNS"] = (NFET, leak / limit, 0.0, 0.0)

        return {"inp_v": inp, "inn_v": inn, "out": "high" if out_high else "low", "nodes": {
            "g": g, "tail": tail, "dp": dp, "dn": dn, "t2": t2, "m3": m3, "o1": o1, "nb": nb, "na": na},
            "groups": devices}

    def regions(self, out_high: bool) -> dict:
        solved = self.solve(out_high)
        predicted = {}
        for finger in self.comparator.fingers():
            if finger.dummy or LEFT_OUT.match(finger.name):
                continue
            group = finger.name.rsplit("_", 1)[0]
            entry = solved["groups"].get(group)
            if entry is None:
                raise KeyError(f"no state model for {finger.name}")
            model, current, vds, vsb = entry
            if current <= OFF_A:
                predicted[finger.name] = {"region": "off"}
                continue
            width = finger.width_um
            point = self.point(model, finger.length_um, width, current, vds, vsb)
            if abs(vds) < point.vdsat:
                predicted[finger.name] = {"region": "triode"}
            else:
                predicted[finger.name] = {"region": "saturated",
                                          "gm_us": round(float(point.gm_per_um) * width * 1e6, 4)}
        state = {key: solved[key] for key in ("inp_v", "inn_v", "out")}
        return {"corner": PREDICTED_CORNER, "vdd_v": self.corner.vdd, **state,
                "devices": predicted}


def predictions(result: Result, tables: Tables, passives: Passives, netlist_path: str) -> dict:
    """Everything the prediction check holds against ngspice, in its file format."""
    models = Models(result.spec, tables, passives)
    comparator = result.comparator
    states = StateModel(models, comparator)
    spread = models.reference_spread(result.choice.ratio)
    trips = {name: models.trip_points_mv(comparator, name) for name in models.corners}
    delays = {corner: models.delay_ns(comparator, corner, spread) for corner in DELAY_CORNERS}
    return {
        "generator": "sizer/sizing.py",
        "netlist": netlist_path,
        "states": {"low": states.regions(False), "high": states.regions(True)},
        "trip_mv": {name: {"rise": round(rise, 4), "fall": round(fall, 4)} for name, (rise, fall) in trips.items()},
        "offset_sigma_mv": {"tt": round(models.offset_sigma_mv(comparator, "tt", spread), 4)},
        "delay_ns": {corner: {edge: round(float(value), 3) for edge, value in delay.items()}
                     for corner, delay in delays.items()},
        "supply_ua": {"ff_hot": {state: round(models.supply_ua(comparator, "ff_hot", spread, state == "high"), 4)
                                 for state in ("low", "high")}},
    }


# records and the command

def choice_record(result: Result) -> dict:
    return {
        "generator": "sizer/sizing.py",
        "choice": {name: getattr(result.choice, name) for name in list(Choice.BOUNDS) + ["hysteresis_correction"]},
        "margins": {name: round(float(value), 4) for name, value in result.margins.items()},
        "common_margin": round(float(result.common_margin), 4),
        "delay_ns": {name: round(float(value), 2) for name, value in result.figures["delay_ns"].items()},
        "ledger_ua": {corner: {name: round(float(value), 3) for name, value in entry.items()}
                      for corner, entry in result.figures["ledger_ua"].items()},
        "correction": result.correction,
        "seconds": round(result.seconds, 2),
        "ngspice_runs": result.runs,
    }


def load_choice(path: str | Path) -> Choice:
    path = Path(path)
    try:
        record = json.loads(path.read_text())
        values = record["choice"]
        return Choice(**{name: values[name] for name in list(Choice.BOUNDS) + ["hysteresis_correction"]})
    except OSError:
        raise FileNotFoundError(f"{path}: no sizing; run make netlist") from None
    except (ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: not a sizing record ({error})") from None


def sized(spec: ComparatorSpec, tables: Tables, choice: Choice) -> Comparator:
    """The comparator that a recorded choice gives, as the engine built it."""
    return equations.size(tuned(spec, choice), tables, "B")


def run(design: Path, build: Path, root: Path, correction: bool = True, out: Path | None = None,
        candidate: str = "_engine", netlist_path: Path | None = None, generations: int | None = None) -> Result:
    """Size a design with the tables in build/gmid; the records go to out (build by default)."""
    from sizer.spec import load_spec

    start = time.monotonic()
    out = build if out is None else out
    spec = load_spec(design)
    tables = Tables.load(build / "gmid")
    passives = Passives.load(build / "gmid", tuple(corner.name for corner in spec.corners))
    result = search(spec, tables, passives, generations)
    if correction:
        result = correct(result, tables, passives, root, out / "sizing", design.as_posix(), candidate)
        if result.common_margin < 0:
            raise Unmeetable(result.margins, result.figures)
    result.seconds = time.monotonic() - start

    folder = out / "sizing"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "choice.json").write_text(json.dumps(choice_record(result), indent=1) + "\n")
    predictions_folder = out / "predictions"
    predictions_folder.mkdir(parents=True, exist_ok=True)
    (predictions_folder / "comparator.json").write_text(
        json.dumps(predictions(result, tables, passives,
                               (netlist_path or build / "netlist" / "comparator.spice").as_posix()), indent=1) + "\n")
    return result


def main() -> int:
    import argparse

    parser = argparse.ArgumentParser(prog="python -m sizer.sizing")
    parser.add_argument("design", type=Path)
    parser.add_argument("build", type=Path)
    parser.add_argument("--no-correction", action="store_true", help="leave out the two trip runs")
    parser.add_argument("--benchmark", action="store_true", help="print the time and ngspice runs only")
    parser.add_argument("--generations", type=int, default=GENERATIONS,
                        help=f"generations of the search, {GENERATIONS} unless a quicker answer will do")
    arguments = parser.parse_args()
    if arguments.generations < 1:
        parser.error("the search needs at least one generation")
    root = Path(__file__).resolve().parents[1]
    for stale in ((arguments.build / "sizing" / "choice.json"), (arguments.build / "predictions" / "comparator.json")):
        stale.unlink(missing_ok=True)
    try:
        result = run(arguments.design, arguments.build, root, not arguments.no_correction,
                     generations=arguments.generations)
    except Unmeetable as error:
        print(f"sizing: {error}")
        return 1
    if arguments.benchmark:
        print(f"sizing: {result.seconds:.1f} s from specification to sized schematic, "
              f"{result.runs} ngspice runs, tables cached")
        return 0
    print(f"sizing: common margin {result.common_margin * 100:+.1f} % in {result.seconds:.1f} s, "
          f"{result.runs} ngspice runs")
    for name, value in sorted(result.margins.items(), key=lambda item: item[1]):
        print(f"  {name:24s} {value * 100:+7.1f} %")
    ledger = result.figures["ledger_ua"]
    names = list(next(iter(ledger.values())))
    print("  current ledger, uA: " + " ".join(f"{name:>12s}" for name in names))
    for corner, entry in ledger.items():
        print(f"  {corner:20s}" + " ".join(f"{entry[name]:12.2f}" for name in names))
    if result.correction:
        correction = result.correction
        print(f"  correction: hysteresis {correction['measured_mv']} mV measured against "
              f"{ {key: round(value, 2) for key, value in correction['predicted_mv'].items()} } mV, "
              f"Rf scaled by {correction['rf_scale']:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
