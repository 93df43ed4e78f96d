import importlib.util
import math
import statistics
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load():
    spec = importlib.util.spec_from_file_location("core_study", ROOT / "benches" / "studies" / "core_study.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


study = load()


def write_log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


# read_log

def test_read_log_missing_log_raises(tmp_path):
    with pytest.raises(study.StudyError):
        study.read_log(tmp_path / "run.log")


def test_read_log_without_figures_raises(tmp_path):
    with pytest.raises(study.StudyError):
        study.read_log(write_log(tmp_path, "Circuit: trip\nslow ramps done\n"))


def test_read_log_overflowing_figure_raises(tmp_path):
    with pytest.raises(study.StudyError):
        study.read_log(write_log(tmp_path, "offset_mv = 1.5\nhysteresis_mv = 1e999\n"))


@pytest.mark.parametrize("word", ["nan", "-nan", "inf"])
def test_read_log_figure_not_a_number_raises_alone(tmp_path, word):
    with pytest.raises(study.StudyError):
        study.read_log(write_log(tmp_path, f"hysteresis_mv = {word}\n"))


@pytest.mark.parametrize("word", ["nan", "-nan", "inf"])
def test_read_log_figure_not_a_number_raises_among_others(tmp_path, word):
    with pytest.raises(study.StudyError):
        study.read_log(write_log(tmp_path, f"offset_mv = 1.5\nhysteresis_mv = {word}\n"))


@pytest.mark.parametrize("word", ["-", "1.2.3"])
def test_read_log_garbled_number_raises(tmp_path, word):
    with pytest.raises(study.StudyError):
        study.read_log(write_log(tmp_path, f"offset_mv = {word}\n"))


def test_read_log_error_line_makes_run_void(tmp_path):
    text = "offset_mv = 1.5\nError: out is not low before a rising ramp\n"
    assert study.read_log(write_log(tmp_path, text)) == {"void": ["Error: out is not low before a rising ramp"]}


def test_read_log_repeated_names_collect_in_order(tmp_path):
    text = "current_ua = 3\nrise_ns = 7\ncurrent_ua = 5.5\ncurrent_ua = -1e-1\n"
    assert study.read_log(write_log(tmp_path, text)) == {"current_ua": [3.0, 5.5, -0.1], "rise_ns": [7.0]}


# run_folders

def test_run_folders_missing_folder_raises(tmp_path):
    with pytest.raises(study.StudyError):
        study.run_folders(tmp_path, study.Run("a_trip", "A", "trip", None))


def test_run_folders_empty_folder_raises(tmp_path):
    (tmp_path / "a_trip" / "spec" / "trip").mkdir(parents=True)
    with pytest.raises(study.StudyError):
        study.run_folders(tmp_path, study.Run("a_trip", "A", "trip", None))


# one

def test_one_void_gives_nan():
    assert math.isnan(study.one({"void": ["Error: x"]}, "offset_mv", "tt"))


def test_one_missing_figure_raises():
    with pytest.raises(study.StudyError):
        study.one({"offset_mv": [1.0]}, "hysteresis_mv", "tt")


def test_one_takes_last_value():
    assert study.one({"offset_mv": [1.0, 3.0, 2.0]}, "offset_mv", "tt") == 2.0


# worst and least

@pytest.mark.parametrize("values", [[1.0, 4.0], [4.0, 1.0]])
def test_worst_largest_and_smallest(values):
    assert study.worst(values, True) == 4.0
    assert study.worst(values, False) == 1.0


@pytest.mark.parametrize("values", [[1.0, 4.0], [4.0, 1.0]])
def test_least_unequal_values(values):
    assert study.least(values) == 1.0


@pytest.mark.parametrize("values", [[math.nan, 1.0, 4.0], [1.0, math.nan, 4.0], [1.0, 4.0, math.nan]])
def test_least_nan_anywhere_gives_nan(values):
    assert math.isnan(study.least(values))


# corner_of and vcm_of

@pytest.mark.parametrize("folder, corner", [
    ("ss_cold_sample_3", "ss_cold"),
    ("ss_cold_vcm_0.87", "ss_cold"),
    ("tt_sample_1", "tt"),
])
def test_corner_of(folder, corner):
    assert study.corner_of(folder) == corner


def test_corner_of_unknown_corner_raises():
    with pytest.raises(study.StudyError):
        study.corner_of("nokit_sample_1")


@pytest.mark.parametrize("folder, vcm", [("ss_cold_vcm_0.87", "0.87"), ("ff_hot_sample_2_vcm_1.03", "1.03")])
def test_vcm_of_range_ends(folder, vcm):
    assert study.vcm_of(folder) == vcm


@pytest.mark.parametrize("folder", ["ss_cold_sample_2", "ss_cold_vcm_0.87_vcm_1.03"])
def test_vcm_of_none_or_both_raises(folder):
    with pytest.raises(study.StudyError):
        study.vcm_of(folder)


# spread

@pytest.mark.parametrize("count", [39, 41])
def test_spread_wrong_sample_count_raises(count):
    with pytest.raises(study.StudyError):
        study.spread([0.5] * count, "tt")


def test_spread_nan_sample_raises():
    with pytest.raises(study.StudyError):
        study.spread([0.5] * 39 + [math.nan], "tt")


def test_spread_mean_and_sample_sigma():
    offsets = [0.1 * k - 1.7 for k in range(40)]
    mean, sigma = study.spread(offsets, "tt")
    assert mean == pytest.approx(statistics.mean(offsets))
    assert sigma == pytest.approx(statistics.stdev(offsets))


# margins

def rows(changed=None):
    # one core inside every limit, then one figure moved
    table = {}
    for corner in study.CORNERS:
        table[(corner, "hysteresis_mv")] = "20"
        table[(corner, "rise_ns")] = "20"
        table[(corner, "fall_ns")] = "20"
        table[(corner, "current_ua")] = "10"
    table[("tt", "offset_sigma_mv")] = "1"
    table[("tt", "offset_spread_low_mv")] = "-3"
    table[("tt", "offset_spread_high_mv")] = "3"
    table.update(changed or {})
    return [{"core": "A", "corner": corner, "figure": figure, "value": text, "run": "a_trip", "note": ""}
            for (corner, figure), text in table.items()]


STEP = 0.01
LIMITS = [
    ("hysteresis", "ss_cold", "hysteresis_mv", study.HYSTERESIS_MV[0], 1),
    ("hysteresis", "ff_hot", "hysteresis_mv", study.HYSTERESIS_MV[1], -1),
    ("delay", "ss_cold", "rise_ns", study.DELAY_NS, -1),
    ("delay", "ss_hot", "fall_ns", study.DELAY_NS, -1),
    ("supply", "ff_cold", "current_ua", study.SUPPLY_UA, -1),
    ("offset_sigma", "tt", "offset_sigma_mv", study.OFFSET_SIGMA_MV, -1),
    ("offset_spread", "tt", "offset_spread_high_mv", study.OFFSET_SPREAD_MV, -1),
    ("offset_spread", "tt", "offset_spread_low_mv", -study.OFFSET_SPREAD_MV, 1),
]


def test_margins_all_inside_are_positive():
    assert all(margin > 0 for margin in study.margins(rows(), "A").values())


# inside is the side the figure may move to: up from a lower limit, down from an upper one
@pytest.mark.parametrize("key, corner, figure, limit, inside", LIMITS)
def test_margins_just_inside_limit(key, corner, figure, limit, inside):
    changed = {(corner, figure): f"{limit + inside * STEP:.4g}"}
    assert 0 < study.margins(rows(changed), "A")[key] < 2 * STEP / abs(limit)


@pytest.mark.parametrize("key, corner, figure, limit, inside", LIMITS)
def test_margins_just_past_limit(key, corner, figure, limit, inside):
    changed = {(corner, figure): f"{limit - inside * STEP:.4g}"}
    assert -2 * STEP / abs(limit) < study.margins(rows(changed), "A")[key] < 0


@pytest.mark.parametrize("key, corner, figure", [
    ("hysteresis", "ss_cold", "hysteresis_mv"),
    ("delay", "ff_hot", "fall_ns"),
    ("supply", "ss_hot", "current_ua"),
    ("offset_sigma", "tt", "offset_sigma_mv"),
    ("offset_spread", "tt", "offset_spread_low_mv"),
])
def test_margins_void_value_gives_nan(key, corner, figure):
    assert math.isnan(study.margins(rows({(corner, figure): "void"}), "A")[key])


# value

def test_value_no_matching_row_raises():
    with pytest.raises(study.StudyError):
        study.value(rows(), "B", "tt", "hysteresis_mv")


def test_value_two_matching_rows_raises():
    doubled = rows() + rows()[:1]
    with pytest.raises(study.StudyError):
        study.value(doubled, doubled[0]["core"], doubled[0]["corner"], doubled[0]["figure"])


# scaled resistor netlists

def test_scaled_xhigh_scales_only_xhigh_lengths():
    text = ("XRS inp g vss sky130_fd_pr__res_xhigh_po_0p35 L=2.74\n"
            "XRR_1 nr rr_1 vss sky130_fd_pr__res_high_po_0p35 L=18.045\n"
            "XM1 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2\n")
    lines = study.scaled_xhigh(text, 1.18).splitlines()
    assert lines[0].endswith("L=3.233")
    assert lines[1].endswith("L=18.045")
    assert lines[2].endswith("L=2")


def test_scaled_xhigh_without_resistors_raises():
    with pytest.raises(study.StudyError):
        study.scaled_xhigh("XM1 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2\n", 1.18)


def test_scaled_xhigh_without_a_length_raises():
    with pytest.raises(study.StudyError):
        study.scaled_xhigh("XRS inp g vss sky130_fd_pr__res_xhigh_po_0p35 W=0.35\n", 1.18)
