import json
import math
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from sizer import sizing
from sizer.spec import load_spec
from sizer.passives import Passives
from sizer.sizing import Choice, Models, Result, Unmeetable
from sizer.spec import on_grid

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "comparator.py"
UNMEETABLE = ROOT / "tests" / "cases" / "unmeetable.py"

MODELLED = {"hysteresis", "offset_sigma", "offset_spread", "delay", "supply", "area",
            "headroom_pair_drain", "headroom_second_pair", "headroom_second_tail", "headroom_pair_tail"}


@pytest.fixture(scope="module")
def spec():
    return load_spec(DESIGN)


@pytest.fixture(scope="module")
def passives(spec):
    return Passives.load(ROOT / "build" / "gmid", tuple(corner.name for corner in spec.corners))


# a specification that can't be met

# A few generations are enough where the search's outcome does not depend on its length:
# an unmeetable specification stays unmeetable, and a seed gives the same draw each time.
SHORT_SEARCH = 3


def test_unmeetable_names_the_binding_rows(tables, passives, monkeypatch):
    monkeypatch.setattr(sizing, "GENERATIONS", SHORT_SEARCH)
    with pytest.raises(Unmeetable) as raised:
        sizing.search(load_spec(UNMEETABLE), tables, passives)
    error = raised.value
    for row in ("supply", "delay"):
        assert error.margins[row] < 0
        assert re.search(rf"^  {row}: {error.margins[row] * 100:+.1f} % of its limit$", str(error), re.MULTILINE)


def test_unmeetable_run_writes_nothing(tables, tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "GENERATIONS", SHORT_SEARCH)
    with pytest.raises(Unmeetable):
        sizing.run(UNMEETABLE, Path("build"), ROOT, correction=False, out=tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_unmeetable_command_fails_and_clears_the_records(tmp_path):
    build = tmp_path / "build"
    build.mkdir()
    (build / "gmid").symlink_to(ROOT / "build" / "gmid")

    # records of an earlier sizing must not outlive a failed one
    for stale in (build / "sizing" / "choice.json", build / "predictions" / "comparator.json"):
        stale.parent.mkdir()
        stale.write_text("{}\n")

    finished = subprocess.run([sys.executable, "-m", "sizer.sizing", str(UNMEETABLE), str(build), "--no-correction",
                               "--generations", str(SHORT_SEARCH)],
                              cwd=ROOT, capture_output=True, text=True)
    assert finished.returncode != 0
    assert "can't be met" in finished.stdout
    assert list((build / "sizing").iterdir()) == []
    assert list((build / "predictions").iterdir()) == []


def test_generations_below_one_are_refused(tmp_path):
    finished = subprocess.run([sys.executable, "-m", "sizer.sizing", str(UNMEETABLE), str(tmp_path), "--generations", "0"],
                              cwd=ROOT, capture_output=True, text=True)
    assert finished.returncode == 2
    assert "at least one generation" in finished.stderr


# the search

def test_search_is_deterministic(spec, tables, passives, monkeypatch):
    monkeypatch.setattr(sizing, "GENERATIONS", SHORT_SEARCH)

    def outcome():
        try:
            result = sizing.search(spec, tables, passives)
        except Unmeetable as error:
            return error.margins
        return result.choice, result.margins
    assert outcome() == outcome()


# the choice and its record

def test_choice_snaps_length_and_rounds_counts():
    choice = Choice.from_vector([18.12345, 2.0012, 4.6, 0.61234, 1.4, 12.0, 14.0, 7.5, 22.2222])
    assert choice.pair_length_um == pytest.approx(2.005)
    assert on_grid(choice.pair_length_um)
    assert (choice.tail_units, choice.second_units, choice.ratio) == (5, 1, 8)
    assert all(isinstance(value, int) for value in (choice.tail_units, choice.second_units, choice.ratio))
    assert choice.pair_gm_id == 18.123
    assert Choice.from_vector(choice.vector()) == choice


def test_tuned_writes_the_choice(spec):
    choice = replace(sizing.seed_choice(spec), pair_gm_id=19.0, pair_length_um=2.5, tail_units=6, load_drop_v=0.7,
                     second_units=3, second_gm_id=15.0, mirror_gm_id=12.0, ratio=6, series_kohm=30.0,
                     hysteresis_correction=1.02)
    tuned = sizing.tuned(spec, choice)
    unit = spec.reference.unit_current_ua
    pair = tuned.group("input_pair")
    assert (pair.gm_id, pair.length_um, pair.current_ua) == (19.0, 2.5, 3 * unit)
    assert tuned.group("second_pair").gm_id == 15.0
    assert tuned.group("mirror").gm_id == 12.0
    assert tuned.group("bias_n") == spec.group("bias_n")
    assert tuned.core_b.load_drop_v == 0.7
    assert tuned.core_b.second_stage_current_ua == 3 * unit
    assert tuned.core_b.series_resistance_ohm == pytest.approx(30e3)
    assert tuned.core_b.hysteresis_correction == 1.02
    assert tuned.reference.ratio == 6
    assert tuned.rows == spec.rows


def test_load_choice_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(FileNotFoundError, match="no sizing"):
        sizing.load_choice(tmp_path / "choice.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"choice": {"pair_gm_id": 18')
    with pytest.raises(ValueError, match="not a sizing record"):
        sizing.load_choice(garbled)
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"choice": {"pair_gm_id": 18.0}}))
    with pytest.raises(ValueError, match="not a sizing record"):
        sizing.load_choice(partial)


def test_choice_record_round_trips(spec, tmp_path):
    choice = replace(sizing.seed_choice(spec), pair_length_um=2.955, hysteresis_correction=1.0454068252169326)
    figures = {"delay_ns": {"ss_cold fall": 42.8}, "ledger_ua": {"ff_hot": {"parked_rise": 16.5}}}
    result = Result(choice, spec, None, {"hysteresis": 0.1, "supply": 0.5}, figures)
    path = tmp_path / "choice.json"
    path.write_text(json.dumps(sizing.choice_record(result), indent=1))
    assert sizing.load_choice(path) == choice
    record = json.loads(path.read_text())
    assert record["ledger_ua"]["ff_hot"]["parked_rise"] == 16.5


# the models' margins

@pytest.fixture(scope="module")
def evaluated(spec, tables, passives):
    choice = sizing.seed_choice(spec)
    comparator = sizing.sized(spec, tables, choice)
    margins, figures = Models(spec, tables, passives).evaluate(comparator, choice.ratio)
    return comparator, margins, figures


def test_every_modelled_row_has_a_margin(evaluated):
    _, margins, _ = evaluated
    assert set(margins) == MODELLED
    assert all(math.isfinite(value) for value in margins.values())


def test_hysteresis_at_tt_is_vdd_rs_over_rf(spec, evaluated):
    comparator, _, figures = evaluated
    vdd = spec.corner("tt").vdd
    expected = vdd * comparator.core.series_ohms / comparator.core.feedback_ohms * 1e3
    assert figures["hysteresis_mv"]["tt"] == pytest.approx(expected, rel=0.005)


def test_ledger_at_ff_hot_counts_reference_units(spec, evaluated):
    comparator, _, figures = evaluated
    core = comparator.core
    ledger = figures["ledger_ua"]["ff_hot"]
    units = sizing.REFERENCE_UNITS + core.tail_units + core.second_tail_units
    unit = spec.reference.unit_current_ua * figures["reference_spread"]["ff_hot"]
    stages = ledger["reference"] + ledger["core"] + ledger["second_stage"]
    assert stages == pytest.approx(units * unit, rel=1e-9)
    assert ledger["driver"] == pytest.approx(comparator.driver.limit_units * unit, rel=1e-9)
    assert ledger["parked_rise"] == pytest.approx(stages + ledger["driver"] + ledger["output_pmos"])
    assert ledger["parked_fall"] == pytest.approx(stages + ledger["driver"] + ledger["feedback"])
    assert figures["supply_ua"]["ff_hot"] == max(ledger["parked_rise"], ledger["parked_fall"])


# the delay model: each edge at the slow corners, the worst taken

def _delay_margin(models, comparator, choice, values):
    """The delay margin with each (corner, source) giving fixed edge totals."""
    def fake(comparator, corner, spread, sources):
        return {source: {edge: {"gate": values[(corner, edge)] + (1.0 if source else 0.0)}
                         for edge in ("rise", "fall")} for source in sources}
    models._delay_terms = fake
    margins, figures = models.evaluate(comparator, choice.ratio)
    return margins["delay"], figures["delay_ns"]


@pytest.mark.parametrize("worst", [("ss_cold", "rise"), ("ss_cold", "fall"), ("ss_hot", "rise"), ("ss_hot", "fall")])
def test_delay_margin_takes_the_slowest_edge_and_corner(spec, tables, passives, worst):
    choice = sizing.load_choice(ROOT / "build" / "sizing" / "choice.json")
    comparator = sizing.sized(spec, tables, choice)
    models = Models(spec, tables, passives)
    values = {(corner, edge): 30.0 for corner in sizing.DELAY_CORNERS for edge in ("rise", "fall")}
    values[worst] = 40.0
    margin, delays = _delay_margin(models, comparator, choice, values)
    assert max(delays.values()) == 41.0
    assert margin == pytest.approx(1 - (1 + sizing.TOLERANCE["delay"]) * 41.0 / 50)


def test_delay_margin_changes_sign_just_past_the_limit(spec, tables, passives):
    choice = sizing.load_choice(ROOT / "build" / "sizing" / "choice.json")
    comparator = sizing.sized(spec, tables, choice)
    models = Models(spec, tables, passives)
    edge = 50 / (1 + sizing.TOLERANCE["delay"]) - 1.0
    inside = {(corner, side): edge - 0.01 for corner in sizing.DELAY_CORNERS for side in ("rise", "fall")}
    outside = {key: edge + 0.01 for key in inside}
    assert _delay_margin(models, comparator, choice, inside)[0] > 0
    assert _delay_margin(models, comparator, choice, outside)[0] < 0


def _pair_at_ss_cold(spec, tables, models, comparator, spread):
    """One side's current, the pair's operating point and the load at ss_cold, worked out by hand."""
    core, pair = comparator.core, comparator.pair
    side = core.tail_units * spec.reference.unit_current_ua * 1e-6 * spread["ss_cold"] / 2
    point = tables.at(sizing.NFET, "ss_cold", pair.length_um, models._pair_source(pair, "ss_cold", side), 0.8,
                      id_per_um=side / pair.device_width_um)
    load = core.load_segments * sizing.resistor_ohms(sizing.RES_XHIGH, core.load_length_um) \
        * models._xhigh("ss_cold", core.load_length_um)
    return side, point, load


def test_gate_term_is_the_rc_of_rs_on_the_pair(spec, tables, passives, evaluated):
    """The gate step against a hand calculation at ss_cold: tau = RS C ln(step / overdrive)."""
    comparator, _, figures = evaluated
    models = Models(spec, tables, passives)
    spread = figures["reference_spread"]
    core, pair = comparator.core, comparator.pair
    side, point, load = _pair_at_ss_cold(spec, tables, models, comparator, spread)
    gain = point.gm_id * side * load
    capacitance = (point.cgg_per_um + gain * point.cgd_per_um) * pair.device_width_um \
        + models.node_f(comparator, "g", "ss_cold") + sizing.WIRING_FF["g"] * 1e-15
    resistance = core.series_ohms * models._xhigh("ss_cold", core.series_length_um)
    rise_mv, _ = models.trip_points_mv(comparator, "ss_cold")
    step = sizing.STEP_V + rise_mv * 1e-3 + 0.01
    expected = resistance * capacitance * math.log(step / 0.01) * 1e9
    terms = models.delay_terms(comparator, "ss_cold", spread)
    assert terms["rise"]["gate"] == pytest.approx(expected, rel=1e-6)
    # the probe of the extracted comparator at ss_cold put g - gn through zero 5.5 ns after the
    # rising step (design document, Delay redesign); the term must land within a factor of 1.5
    assert 5.5 / 1.5 < terms["rise"]["gate"] < 5.5 * 1.5


def test_recovery_term_is_rl_c_log_of_the_swing(spec, tables, passives, evaluated):
    comparator, _, figures = evaluated
    models = Models(spec, tables, passives)
    spread = figures["reference_spread"]
    side, point, load = _pair_at_ss_cold(spec, tables, models, comparator, spread)
    dp = models.node_f(comparator, "dp", "ss_cold") + sizing.WIRING_FF["dp"] * 1e-15
    _, fall_mv = models.trip_points_mv(comparator, "ss_cold")
    before = sizing.STEP_V - fall_mv * 1e-3
    initial = load * 2 * side * math.tanh(point.gm_id * before / 2)
    final = point.gm_id * side * load * 0.01
    expected = load * dp * math.log(1 + initial / final) * 1e9
    assert models.delay_terms(comparator, "ss_cold", spread)["fall"]["recovery"] == pytest.approx(expected, rel=1e-6)


def test_delay_model_refuses_a_length_outside_the_tables(spec, tables, passives, evaluated):
    comparator, _, figures = evaluated
    driver = replace(comparator.driver, first=replace(comparator.driver.first, pfet_length_um=100.0))
    short = replace(comparator, driver=driver)
    with pytest.raises((sizing.OutsideTable, sizing.TableError)):
        Models(spec, tables, passives).delay_terms(short, "ss_cold", figures["reference_spread"])


# supply: the worst parked point, either one

@pytest.mark.parametrize("larger", ["parked_rise", "parked_fall"])
def test_supply_margin_takes_the_worse_parked_point(spec, tables, passives, larger):
    choice = sizing.load_choice(ROOT / "build" / "sizing" / "choice.json")
    comparator = sizing.sized(spec, tables, choice)
    models = Models(spec, tables, passives)
    real = models.ledger_ua

    def fake(comparator, corner, spread):
        ledger = real(comparator, corner, spread)
        ledger["parked_rise"] = ledger["parked_fall"] = 10.0
        ledger[larger] = 19.0 if corner == "ff_hot" else 10.0
        return ledger
    models.ledger_ua = fake
    margins, figures = models.evaluate(comparator, choice.ratio)
    assert figures["supply_ua"]["ff_hot"] == 19.0
    assert margins["supply"] == pytest.approx(1 - (1 + sizing.TOLERANCE["supply"]) * 19.0 / 20)


# headroom: quiet and at the bounce's low point, at both slow corners

def test_bounce_low_point_takes_the_supply_down_by_the_bounce(spec, tables, passives, evaluated):
    comparator, _, figures = evaluated
    models = Models(spec, tables, passives)
    spread = figures["reference_spread"]
    quiet = models.headroom_v(comparator, "ss_cold", spread)
    bounced = models.headroom_v(comparator, "ss_cold", spread, sizing.BOUNCE_V)
    # the second tail loses the whole bounce and gets the static margin back
    assert bounced["second_tail"] == pytest.approx(quiet["second_tail"] - sizing.BOUNCE_V
                                                   + sizing.HEADROOM_MARGIN_V, abs=0.03)


@pytest.mark.parametrize("worst", [("ss_cold", 0.0), ("ss_hot", 0.0), ("ss_cold", sizing.BOUNCE_V),
                                   ("ss_hot", sizing.BOUNCE_V)])
def test_worst_headroom_takes_the_least_of_every_case(spec, tables, passives, worst):
    models = Models(spec, tables, passives)

    def fake(comparator, corner, spread, bounce_v=0.0):
        value = -0.01 if (corner, bounce_v) == worst else 0.2
        return {"pair_drain": 0.3, "second_pair": 0.2, "second_tail": value, "pair_tail": 0.2}
    models.headroom_v = fake
    assert models.worst_headroom_v(None, {})["second_tail"] == -0.01


def test_pair_drain_quiet_is_held_at_ss_cold_only(spec, tables, passives):
    models = Models(spec, tables, passives)

    def fake(comparator, corner, spread, bounce_v=0.0):
        value = -0.5 if (corner, bounce_v) == ("ss_hot", 0.0) else 0.1
        return {"pair_drain": value, "second_pair": 0.2, "second_tail": 0.2, "pair_tail": 0.2}
    models.headroom_v = fake
    assert models.worst_headroom_v(None, {})["pair_drain"] == 0.1


# the correction pass reads the corner's plain trip run among the rows' other points

TRIP_OUTPUT = """\
trip ss_cold: out_start_v=0.00027957, coarse_rise_v=0.961, offset_mv=1.9856, hysteresis_mv=17.053
trip ss_cold vcm=0.87: out_start_v=0.00025324, offset_mv=1.1752, hysteresis_mv=17.048
trip ss_cold rsource=2000: out_start_v=0.00027935, offset_mv=2.1019, hysteresis_mv=18.362
row hysteresis, met on the schematic: 17.053 mV (at least 14, at most 26) at ss_cold
"""


def test_correction_reads_the_plain_run_whichever_line_comes_first():
    assert sizing.read_hysteresis(TRIP_OUTPUT, "ss_cold") == pytest.approx(17.053)
    lines = TRIP_OUTPUT.splitlines()
    reordered = "\n".join([lines[2], lines[1], lines[0], lines[3]])
    assert sizing.read_hysteresis(reordered, "ss_cold") == pytest.approx(17.053)


@pytest.mark.parametrize("text", [
    "",
    TRIP_OUTPUT.replace("trip ss_cold: ", "trip ss_hot: "),
    TRIP_OUTPUT.replace("hysteresis_mv=17.053", "hysteresis_mv=n/a"),
    TRIP_OUTPUT + "trip ss_cold: hysteresis_mv=17.1\n",
])
def test_correction_refuses_a_missing_garbled_or_doubled_run(text):
    with pytest.raises(RuntimeError):
        sizing.read_hysteresis(text, "ss_cold")
