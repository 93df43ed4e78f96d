import json
import math
import re
import shutil
import statistics
from pathlib import Path

import pytest

from sizer.checks import prediction
from sizer.checks.prediction import (Comparison, PredictionError, compare_figures, compare_state, guard, judge,
                                     load_predictions, measure_signoff, read_netlist, relative_error,
                                     rewrite_pending, summary)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "prediction"
PREDICTIONS = CASES / "predictions.json"
# signoff's run folders, with each run.log kept as run.txt because the project ignores .log files
SIGNOFF_CASE = CASES / "signoff"
NETLIST = ROOT / "build" / "netlist" / "comparator.spice"

ON = {"gm": 10e-6, "id": 1e-6, "vds": 0.5, "vdsat": 0.1}
OFF = {"gm": 0.0, "id": 0.0, "vds": 0.0, "vdsat": 0.05}

PENDING = """comparator:spec:area                not drawn yet
sizer:prediction:gm_low_MT_1        predicted 20.00 uS, measured 10.00 uS, +100.0 %
sizer:check:layout                  not built yet
"""


def figures(*pairs):
    return [Comparison(name, "trip", "mV", predicted, measured) for name, predicted, measured in pairs]


def signoff_folders(target):
    shutil.copytree(SIGNOFF_CASE, target)
    for text in target.rglob("run.txt"):
        text.rename(text.with_name("run.log"))
    return target


@pytest.fixture
def signoff(tmp_path):
    return signoff_folders(tmp_path / "signoff")


# error and miss

@pytest.mark.parametrize("predicted, measured, miss", [
    (1.2501, 1.0, True), (1.2499, 1.0, False), (0.7499, 1.0, True), (0.7501, 1.0, False),
    (-1.2501, -1.0, True), (-1.2499, -1.0, False), (-0.7499, -1.0, True), (-0.7501, -1.0, False),
])
def test_limit_on_each_side(predicted, measured, miss):
    assert Comparison("trip_rise_tt", "trip", "mV", predicted, measured).miss is miss


def test_error_is_relative_to_the_measured_size():
    assert relative_error(-8.0, -10.0) == pytest.approx(0.2)
    assert relative_error(12.0, 10.0) == pytest.approx(0.2)


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_median_and_worst(order):
    pairs = [("trip_rise_tt", 1.1, 1.0), ("trip_fall_tt", 1.0, 2.0), ("trip_rise_ff_hot", 1.2, 1.0),
             ("trip_fall_ff_hot", 3.0, 4.0)][::order]
    count, median, worst, name = summary(figures(*pairs))["trip"]
    assert count == 4
    assert median == pytest.approx((0.2 + 0.25) / 2)
    assert worst == pytest.approx(0.5)
    assert name == "trip_fall_tt"


# regions

@pytest.mark.parametrize("region", ["off", "triode"])
def test_device_not_saturated_is_held_to_region_only(region):
    comparisons = compare_state("low", {"MNI_1": {"region": region}}, {"MNI_1": OFF})
    assert [(comparison.name, comparison.measured) for comparison in comparisons] == [("region_low_MNI_1", "off")]
    assert comparisons[0].error is None
    assert comparisons[0].miss is (region != "off")


def test_saturated_device_found_off_misses_without_nan():
    comparisons = compare_state("high", {"M4_1": {"region": "saturated", "gm_us": 5.0}}, {"M4_1": OFF})
    assert [comparison.name for comparison in comparisons] == ["region_high_M4_1", "gm_high_M4_1"]
    assert all(comparison.miss for comparison in comparisons)
    assert not math.isnan(comparisons[1].error)
    assert not math.isnan(summary(comparisons)["gm"][1])


def test_regions_at_their_limits():
    assert prediction.region({**ON, "id": 1.0e-9}) == "off"
    assert prediction.region({**ON, "id": -1.01e-9}) == "saturated"
    assert prediction.region({**ON, "vds": -0.0999, "vdsat": -0.1}) == "triode"
    assert prediction.region({**ON, "vds": 0.1, "vdsat": 0.1}) == "saturated"


# guards of the operating point

STATE = {"out": "high", "vdd_v": 1.8}


def test_guard_passes_a_true_operating_point():
    guard(STATE, {"v(out)": 1.79, "v(xdut.g)": 1.009, "v(inp)": 1.0})


@pytest.mark.parametrize("values, match", [
    ({"v(out)": 1.79, "v(xdut.g)": 1.051, "v(inp)": 1.0}, "false operating point"),
    ({"v(out)": 1.79, "v(xdut.g)": -700.0, "v(inp)": 1.0}, "false operating point"),
    ({"v(out)": 1.60, "v(xdut.g)": 1.009, "v(inp)": 1.0}, "not within 10 %"),
    ({"v(out)": 1.79, "v(inp)": 1.0}, "no v"),
], ids=["g 51 mV off", "g far off", "out off the rail", "no g"])
def test_guard_refuses(values, match):
    with pytest.raises(PredictionError, match=match):
        guard(STATE, values)


def test_divider_from_the_netlist():
    text = (".subckt input_pair inp inn dp dn tail vdd vss\n.ends input_pair\n"
            ".subckt comparator inp inn out vdd vss\nXPAIR g gn dp dn tail vdd vss input_pair\n"
            "XM3_1 m3 dn t2 vss sky130_fd_pr__nfet_01v8 W=1 L=1\n"
            "XRS inp g vss sky130_fd_pr__res_xhigh_po_0p35 L=2\n"
            "XRSN inn gn vss sky130_fd_pr__res_xhigh_po_0p35 L=50\n"
            "XRF_1 out rf_1 vss sky130_fd_pr__res_xhigh_po_0p35 L=9\n"
            "XRF_2 rf_1 g vss sky130_fd_pr__res_xhigh_po_0p35 L=9\n.ends comparator\n")
    devices, divider = read_netlist(text)
    assert divider == pytest.approx(2 / 20)
    assert devices["M3_1"].path == "xdut.xm3_1"


def test_wrong_kit_is_refused(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/tmp/nokit")
    with pytest.raises(PredictionError, match="nokit"):
        prediction.kit_folder()


# predictions file

def test_fixture_predictions_load():
    assert load_predictions(PREDICTIONS)["states"]["low"]["devices"]["MNI_1"] == {"region": "off"}


def test_missing_predictions_fail(tmp_path, capsys):
    assert prediction.main([str(tmp_path / "none.json"), "--out", str(tmp_path / "out")]) == 2
    assert "none.json" in capsys.readouterr().err


def damaged(data, change):
    data = json.loads(json.dumps(data))
    change(data)
    return data


@pytest.mark.parametrize("change, match", [
    (lambda data: data.pop("delay_ns"), "lacks delay_ns"),
    (lambda data: data["trip_mv"].pop("ss_hot"), "trip_mv lacks ss_hot"),
    (lambda data: data["states"]["low"]["devices"]["M4_1"].update(gm_us=3.0), "M4_1 has unknown gm_us"),
    (lambda data: data["states"]["low"]["devices"]["MT_1"].pop("gm_us"), "MT_1 lacks gm_us"),
    (lambda data: data["states"]["low"]["devices"].update(MD1L={"region": "off"}), "MD1L is a dummy"),
    (lambda data: data["states"]["high"]["devices"]["M3_1"].update(region="linear"), "not one of"),
    (lambda data: data["offset_sigma_mv"].update(tt="1.5"), "not a finite number"),
    (lambda data: data["states"]["high"].update(corner="ss_cold"), "the .op runs are at tt"),
], ids=["no key", "no corner", "gm of triode", "no gm", "dummy", "region", "string", "corner"])
def test_garbled_predictions_fail(tmp_path, change, match):
    path = tmp_path / "predictions.json"
    path.write_text(json.dumps(damaged(json.loads(PREDICTIONS.read_text()), change)))
    with pytest.raises(PredictionError, match=match):
        load_predictions(path)
    assert prediction.main([str(path), "--out", str(tmp_path / "out")]) == 2


def test_unparsable_predictions_fail(tmp_path):
    path = tmp_path / "predictions.json"
    path.write_text(PREDICTIONS.read_text()[:-20])
    with pytest.raises(PredictionError, match="not JSON"):
        load_predictions(path)


def test_device_outside_the_netlist_fails():
    devices, _ = read_netlist(NETLIST.read_text())
    data = damaged(json.loads(PREDICTIONS.read_text()),
                   lambda data: data["states"]["low"]["devices"].update(M9_1={"region": "off"}))
    with pytest.raises(PredictionError, match="M9_1"):
        prediction.check_devices(data, devices)


# signoff logs

def test_fixture_signoff_reads(signoff):
    measured, problems = measure_signoff(signoff)
    assert problems == []
    assert measured["trip_rise_tt"] == 10.13
    assert measured["trip_fall_ss_cold"] == -6.56
    assert measured["offset_sigma_tt"] == pytest.approx(statistics.stdev(0.125 * (i - 20.5) for i in range(1, 41)))
    assert measured["delay_fall_ss_cold"] == 32.93
    assert (measured["delay_rise_ss_hot"], measured["delay_fall_ss_hot"]) == (29.35, 31.12)
    assert (measured["supply_low_ff_hot"], measured["supply_high_ff_hot"]) == (6.25, 6.75)
    names = {comparison.name for comparison in compare_figures(load_predictions(PREDICTIONS), measured)}
    assert names == set(measured)


def missing_log(spec):
    (spec / "delay" / "ss_cold" / "run.log").unlink()


def missing_figure(spec):
    log = spec / "trip" / "ff_cold" / "run.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if "trip_fall" not in line))


def not_a_number(spec):
    log = spec / "supply" / "ff_hot" / "run.log"
    log.write_text(log.read_text().replace("current_ua = 6.7500000000e+00", "current_ua = nan"))


def error_line(spec):
    log = spec / "trip" / "tt" / "run.log"
    log.write_text(log.read_text() + "Error: out leaves the rails, from -0.4 V to 2.1 V\n")


def samples_39(spec):
    shutil.rmtree(spec / "trip" / "tt_sample_17")


def missing_folder(spec):
    shutil.rmtree(spec / "trip" / "ss_hot")


@pytest.mark.parametrize("damage, name, match", [
    (missing_log, "delay_rise_ss_cold", "no .*run.log"),
    (missing_figure, "trip_fall_ff_cold", "no trip_fall_mv"),
    (not_a_number, "supply_high_ff_hot", "not a finite number"),
    (error_line, "trip_rise_tt", "Error: out leaves"),
    (samples_39, "offset_sigma_tt", "39 tt_sample"),
    (missing_folder, "trip_rise_ss_hot", "no run folder"),
], ids=["log", "figure", "nan", "Error", "39 samples", "folder"])
def test_damaged_signoff_fails(signoff, damage, name, match):
    damage(signoff / "spec")
    measured, problems = measure_signoff(signoff)
    assert name not in measured
    assert any(re.search(match, problem) for problem in problems), problems


# pending rows

def comparisons_with(gm_low_mt_1_us):
    points = {"MT_1": ON, "MNI_1": OFF}
    predicted = {"MT_1": {"region": "saturated", "gm_us": gm_low_mt_1_us}, "MNI_1": {"region": "off"}}
    return compare_state("low", predicted, points)


def test_listed_miss_passes():
    assert judge(comparisons_with(20.0), PENDING) == []


def test_unlisted_miss_fails():
    problems = judge(comparisons_with(20.0), "comparator:spec:area   not drawn yet\n")
    assert problems == ["gm_low_MT_1 misses (predicted 20.00 uS, measured 10.00 uS, +100.0 %) "
                        "and has no row sizer:prediction:gm_low_MT_1"]


def test_listed_row_no_longer_a_miss_fails():
    problems = judge(comparisons_with(10.5), PENDING)
    assert len(problems) == 1 and "no longer a miss" in problems[0]


@pytest.mark.parametrize("row", ["sizer:prediction:gm_low_M9_1   gone", "sizer:prediction:"])
def test_row_naming_no_comparison_fails(row):
    problems = judge(comparisons_with(20.0), PENDING + row + "\n")
    assert len(problems) == 1 and "names no comparison" in problems[0]


def test_write_pending_keeps_unrelated_lines():
    comparisons = comparisons_with(10.5) + compare_state("high", {"MNI_1": {"region": "saturated", "gm_us": 1.0}},
                                                         {"MNI_1": OFF})
    written = rewrite_pending(PENDING, comparisons).splitlines()
    assert written == ["comparator:spec:area                not drawn yet",
                       "sizer:check:layout                  not built yet",
                       "sizer:prediction:region_high_MNI_1  predicted saturated, measured off",
                       "sizer:prediction:gm_high_MNI_1      predicted 1.00 uS, measured 0.00 uS, +inf %"]
    assert judge(comparisons, "\n".join(written)) == []


def test_write_pending_refreshes_a_row_in_place():
    written = rewrite_pending(PENDING, comparisons_with(30.0)).splitlines()
    assert written[1] == "sizer:prediction:gm_low_MT_1        predicted 30.00 uS, measured 10.00 uS, +200.0 %"
    assert len(written) == 3


# the two .op runs on the built netlist

def test_operating_points_of_every_device(tmp_path, monkeypatch):
    assert NETLIST.is_file(), f"{NETLIST} is missing; build it with make netlist"
    devices, _ = read_netlist(NETLIST.read_text())
    predicted = {name: {"region": "saturated", "gm_us": 1.0} for name in devices if not prediction.OUTSIDE.match(name)}
    data = json.loads(PREDICTIONS.read_text())
    for state in data["states"].values():
        state["devices"] = predicted
    path = tmp_path / "predictions.json"
    path.write_text(json.dumps(data))
    pending = tmp_path / "pending"
    pending.write_text(PENDING)

    monkeypatch.chdir(ROOT)
    status = prediction.main([str(path), "--signoff", str(signoff_folders(tmp_path / "signoff")),
                              "--pending", str(pending),
                              "--out", str(tmp_path / "out"), "--write-pending"])
    assert status == 0, (tmp_path / "out" / "report.txt").read_text()
    measured = {row["name"]: row["measured"] for row in json.loads((tmp_path / "out" / "comparisons.json").read_text())}
    for state in ("low", "high"):
        for name in predicted:
            assert math.isfinite(measured[f"gm_{state}_{name}"])
            assert measured[f"region_{state}_{name}"] in ("saturated", "triode", "off")
