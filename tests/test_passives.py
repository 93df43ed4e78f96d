import json
from pathlib import Path

import pytest

from sizer.circuit import NFET, PFET, RES_HIGH, RES_XHIGH, resistor_ohms
from sizer.gmid import TableError
from sizer.passives import PROBES, Passives, deck
from sizer.spec import Corner

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gmid"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


@pytest.fixture(scope="module")
def passives():
    # built by make tables; a missing file is an error here
    return Passives.load(BUILT, CORNERS)


# against the hand formula of the kit's resistor bodies

@pytest.mark.parametrize("model, length", [(RES_XHIGH, 21.48), (RES_HIGH, 18.045)])
def test_typical_resistance_matches_the_kit_formula(passives, model, length):
    assert passives.ohms(model, "tt", length) == pytest.approx(resistor_ohms(model, length), rel=0.005)


def test_resistor_corners_go_the_right_way(passives):
    # the ss corners carry the kit's high resistor corner, the ff corners its low one
    for model in (RES_HIGH, RES_XHIGH):
        assert passives.factor(model, "ss_cold", 20.0) > 1.05
        assert passives.factor(model, "ff_hot", 20.0) < 0.95


def test_junction_against_the_kit_zero_bias_value(passives):
    # the kit's nsd junction is 1.35 fF/um2 at zero bias; 0.9 V of reverse bias must lower it, not below 40 %
    per_area = passives.junction_f(NFET, "tt", 1.0, 0.0) * 1e15
    assert 0.4 * 1.35 < per_area < 1.35


def test_pfet_junction_is_smaller_per_area(passives):
    assert passives.junction_f(PFET, "tt", 1.0, 0.0) < passives.junction_f(NFET, "tt", 1.0, 0.0)


# refusals

def test_length_just_outside_the_range_is_refused(passives):
    passives.ohms(RES_XHIGH, "tt", 80.0)
    with pytest.raises(TableError, match="outside"):
        passives.ohms(RES_XHIGH, "tt", 80.005)
    with pytest.raises(TableError, match="outside"):
        passives.ohms(RES_XHIGH, "tt", 0.995)


def test_unknown_corner_is_refused(passives):
    with pytest.raises(KeyError):
        passives.ohms(RES_XHIGH, "nokit", 10.0)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(TableError, match="no resistor table"):
        Passives.load(tmp_path, CORNERS)


def test_garbled_file_is_refused(tmp_path):
    (tmp_path / "passives.json").write_text("{not json")
    with pytest.raises(TableError, match="not JSON"):
        Passives.load(tmp_path, CORNERS)


def _entry(ohms_short=1000.0, ohms_long=4000.0):
    return {"key": "k", "lengths_um": [5.0, 40.0],
            "ohms": {RES_HIGH: [ohms_short, ohms_long], RES_XHIGH: [ohms_short, ohms_long]},
            "capacitance_f": {probe: 1e-15 for probe in PROBES}}


def test_missing_corner_is_refused(tmp_path):
    (tmp_path / "passives.json").write_text(json.dumps({"tt": _entry()}))
    with pytest.raises(TableError, match="ss_cold"):
        Passives.load(tmp_path, ("tt", "ss_cold"))


@pytest.mark.parametrize("short, long", [(4000.0, 1000.0), (-1.0, 4000.0), (1000.0, 1000.0)],
                         ids=["falling", "negative", "flat"])
def test_readings_that_are_not_a_body_are_refused(tmp_path, short, long):
    (tmp_path / "passives.json").write_text(json.dumps({"tt": _entry(short, long)}))
    with pytest.raises(TableError):
        Passives.load(tmp_path, ("tt",))


def test_head_and_sheet_from_two_lengths(tmp_path):
    (tmp_path / "passives.json").write_text(json.dumps({"tt": _entry(1000.0, 4500.0)}))
    loaded = Passives.load(tmp_path, ("tt",))
    assert loaded.ohms(RES_HIGH, "tt", 5.0) == pytest.approx(1000.0)
    assert loaded.ohms(RES_HIGH, "tt", 40.0) == pytest.approx(4500.0)
    assert loaded.ohms(RES_HIGH, "tt", 10.0) == pytest.approx(1500.0)


def test_deck_takes_the_resistor_corner():
    assert ".lib" in deck(Corner("ss_cold", "ss", 1.62, -40, res="high"), Path("/kit")).splitlines()[1]
    assert deck(Corner("ss_cold", "ss", 1.62, -40, res="high"), Path("/kit")).splitlines()[1].endswith(" hh")
    assert deck(Corner("ff_hot", "ff", 1.98, 125, res="low"), Path("/kit")).splitlines()[1].endswith(" ll")
    assert deck(Corner("tt", "tt", 1.8, 27), Path("/kit")).splitlines()[1].endswith(" tt")
