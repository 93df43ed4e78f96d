import math
import tomllib
from pathlib import Path

import pytest

from sizer.spec import load_spec
from sizer.spec import SpecError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def spec():
    return load_spec(ROOT / "designs" / "comparator.py")


@pytest.fixture(scope="module")
def locked():
    with open(ROOT / "signoff" / "comparator.limits.toml", "rb") as handle:
        return tomllib.load(handle)


def test_kit_and_kind(spec, locked):
    assert locked["kit"] == spec.kit
    assert locked["kind"] == "analog"


def test_corners_equal_lock(spec, locked):
    ours = {(c.name, c.process, c.vdd, c.temp, c.res, c.cap, c.vcm) for c in spec.corners}
    theirs = {(c["name"], c["process"], c["vdd"], c["temp"], c.get("res"), c.get("cap"), c["params"]["vcm"])
              for c in locked["corner"]}
    assert ours == theirs


def _row_key(row):
    return (row.name, row.figure, row.unit, row.minimum, row.maximum, row.samples, row.statistic,
            tuple(row.corners) if row.corners else None, row.stretch, row.cell)


def _locked_key(row):
    at = row.get("at")
    return (row["name"], row["figure"], row["unit"], row.get("min"), row.get("max"), row.get("samples"),
            row.get("statistic"), tuple(row["corners"]) if "corners" in row else None,
            row.get("stretch", False), row.get("cell"))


def test_rows_equal_lock(spec, locked):
    assert [_row_key(row) for row in spec.rows] == [_locked_key(row) for row in locked["spec"]]


def test_row_sweeps_equal_lock(spec, locked):
    for row, theirs in zip(spec.rows, locked["spec"]):
        ours = {name: list(values) for name, values in (row.at or ())}
        assert ours == theirs.get("at", {})


def test_hysteresis_target_inside_row(spec):
    row = next(row for row in spec.rows if row.name == "hysteresis")
    assert row.minimum < spec.hysteresis_target_mv < row.maximum


def test_vcm_range(spec):
    assert spec.vcm_min_v == pytest.approx(0.87)
    assert spec.vcm_max_v == pytest.approx(1.03)
    assert all(math.isclose(corner.vcm, spec.vcm_v) for corner in spec.corners)


@pytest.mark.parametrize("case, field", [
    ("spec_missing_field.py", "load_ff"),
    ("spec_negative_length.py", "length_um"),
    ("spec_offgrid_length.py", "length_um"),
    ("spec_nokit.py", "kit"),
    ("spec_no_function.py", "specification"),
])
def test_malformed_spec_names_field(case, field):
    with pytest.raises(SpecError, match=field):
        load_spec(CASES / case)


def test_missing_design_file():
    with pytest.raises(SpecError, match="no design file"):
        load_spec(CASES / "absent.py")
