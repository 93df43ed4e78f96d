import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sizer import gmid
from sizer.spec import load_spec
from sizer.gmid import FIGURES, OutsideTable, SweepError, Table, TableError, Tables

ROOT = Path(__file__).resolve().parents[1]
KIT = gmid.kit_folder()
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"

# off the grid on all three axes
LENGTH_UM, VSB, VDS = 1.2, 0.3, 0.6
POINT = {"length_um": LENGTH_UM, "vsb": VSB, "vds": VDS}


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in load_spec(ROOT / "designs" / "comparator.py").corners}


@pytest.fixture(scope="module")
def stored():
    with np.load(ROOT / "build" / "gmid" / gmid.table_name(NFET, "tt"), allow_pickle=False) as table:
        return {name: table[name] for name in table.files}


def write_table(path: Path, fields: dict) -> Path:
    with path.open("wb") as handle:
        np.savez(handle, **fields)
    return path


# garbled tables

def _changed_figure(fields, figure, index, value):
    data = fields["data"].copy()
    data[(FIGURES.index(figure),) + index] = value
    return {**fields, "data": data}


def _swapped_vds(fields):
    axis = fields["vds_v"].copy()
    axis[[2, 3]] = axis[[3, 2]]
    return {**fields, "vds_v": axis}


def _without(fields, name):
    return {key: value for key, value in fields.items() if key != name}


GARBLED = {
    "data one length short": (lambda f: {**f, "data": f["data"][:, :-1]}, "data of shape"),
    "figures one short": (lambda f: {**f, "figures": f["figures"][:-1]}, "figures"),
    "nan in gm": (lambda f: _changed_figure(f, "gm", (5, 1, 2, 40), np.nan), "not numbers"),
    "zero id": (lambda f: _changed_figure(f, "id", (0, 0, 0, 0), 0.0), "id is not positive"),
    "vds axis out of order": (_swapped_vds, "axis vds_v is not an increasing"),
    "lengths from zero": (lambda f: {**f, "lengths_um": np.concatenate([[0.0], f["lengths_um"][1:]])},
                          "starts below zero"),
    "no key": (lambda f: _without(f, "key"), "missing key"),
    "temperature as text": (lambda f: {**f, "temp_c": np.array("hot")}, "temp_c is not a number"),
}


def test_good_copy_reads(tmp_path, stored):
    table = Table.read(write_table(tmp_path / "good.npz", stored))
    assert (table.device, table.corner) == (NFET, "tt")


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_table(tmp_path, stored, name):
    change, message = GARBLED[name]
    path = write_table(tmp_path / "garbled.npz", change(stored))
    with pytest.raises(TableError, match=re.escape(message)) as caught:
        Table.read(path)
    assert str(path) in str(caught.value)


def test_random_bytes(tmp_path):
    path = tmp_path / "noise.npz"
    path.write_bytes(np.random.default_rng(3).bytes(4096))
    with pytest.raises(TableError, match="not a readable table"):
        Table.read(path)


def test_truncated_table(tmp_path, stored):
    path = write_table(tmp_path / "cut.npz", stored)
    whole = path.read_bytes()
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(TableError, match="not a readable table"):
        Table.read(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.npz"
    path.touch()
    with pytest.raises(TableError, match="not a readable table"):
        Table.read(path)


def test_missing_table(tmp_path):
    path = tmp_path / "absent.npz"
    with pytest.raises(TableError, match=re.escape(str(path))):
        Table.read(path)
    with pytest.raises(TableError, match=re.escape(str(tmp_path / gmid.table_name(NFET, "tt")))):
        Tables.load(tmp_path, corners=("tt",), devices=(NFET,))


def test_table_under_wrong_name(tmp_path, stored):
    write_table(tmp_path / gmid.table_name(NFET, "ss_cold"), stored)
    with pytest.raises(TableError, match=f"holds {NFET} at tt"):
        Tables.load(tmp_path, corners=("ss_cold",), devices=(NFET,))


# look-up ranges

EDGES = [
    ("length", "length_um", (0.1499, 8.001), (0.15, 0.151, 7.99, 8.0)),
    ("VSB", "vsb", (-0.001, 0.601), (0.0, 0.001, 0.599, 0.6)),
    ("VDS", "vds", (0.049, 1.981), (0.05, 0.051, 1.97, 1.98)),
]


@pytest.mark.parametrize("device", [NFET, PFET])
@pytest.mark.parametrize("axis, argument, outside, inside", EDGES, ids=[edge[0] for edge in EDGES])
def test_grid_edges(tables, device, axis, argument, outside, inside):
    for value in outside:
        with pytest.raises(OutsideTable) as caught:
            tables.at(device, "tt", **{**POINT, argument: value}, gm_id=10.0)
        assert caught.value.axis == axis
        assert str(caught.value).startswith(f"{axis} {value:g}")
    for value in inside:
        point = tables.at(device, "tt", **{**POINT, argument: value}, gm_id=10.0)
        assert point.gm_id == pytest.approx(10.0, rel=1e-6)


def _neighbours(axis: np.ndarray, value: float) -> tuple[int, int]:
    upper = int(np.searchsorted(axis, value))
    assert axis[upper - 1] < value < axis[upper]
    return upper - 1, upper


def _key_range(table: Table, key: str) -> tuple[float, float]:
    # straight from the stored grid: the range every neighbouring curve reaches
    curves = []
    for i in _neighbours(table.lengths_um, LENGTH_UM):
        for j in _neighbours(table.vsb_v, VSB):
            for k in _neighbours(table.vds_v, VDS):
                current = table.figures["id"][i, j, k]
                if key == "gm_id":
                    curves.append(table.figures["gm"][i, j, k] / current)
                else:
                    curves.append(current * table.lengths_um[i] / LENGTH_UM)
    return max(curve.min() for curve in curves), min(curve.max() for curve in curves)


KEYS = {"gm_id": "gm/ID", "id_per_um": "current density"}


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
@pytest.mark.parametrize("device", [NFET, PFET])
@pytest.mark.parametrize("key", KEYS)
def test_key_edges(tables, device, corner, key):
    table = tables.table(device, corner)
    low, high = _key_range(table, key)
    assert table.key_range(key, **POINT) == pytest.approx((low, high), rel=1e-9)
    if key == "gm_id":
        assert high < 1.0 / gmid.thermal_voltage(table.temp_c)

    for value in (0.999 * low, 1.001 * high):
        with pytest.raises(OutsideTable) as caught:
            table.at(**POINT, **{key: value})
        assert caught.value.axis.startswith(f"{KEYS[key]} of {device} at {corner}")
    for value in (1.001 * low, 0.999 * high):
        point = table.at(**POINT, **{key: value})
        reached = point.gm_id if key == "gm_id" else point.id_per_um
        assert reached == pytest.approx(value, rel=1e-6)


@pytest.mark.parametrize("value", [float("nan"), 0.0, -10.0, float("inf")])
def test_garbled_key(tables, value):
    with pytest.raises(OutsideTable, match="gm/ID"):
        tables.at(NFET, "tt", **POINT, gm_id=value)


def test_garbled_request(tables):
    with pytest.raises(OutsideTable, match="length"):
        tables.at(NFET, "tt", float("nan"), VSB, VDS, gm_id=10.0)
    with pytest.raises(ValueError, match="exactly one"):
        tables.at(NFET, "tt", **POINT)
    with pytest.raises(ValueError, match="exactly one"):
        tables.at(NFET, "tt", **POINT, gm_id=10.0, id_per_um=1e-6)
    with pytest.raises(KeyError, match="nokit"):
        tables.at("nokit_nfet", "tt", **POINT, gm_id=10.0)
    with pytest.raises(KeyError, match="tt_hot"):
        tables.at(NFET, "tt_hot", **POINT, gm_id=10.0)


# against one device in ngspice

_FIGURE_LINE = re.compile(r"^(\S+) = (\S+)$")


def operating_point(folder: Path, device: str, corner, vgs: float) -> dict[str, float]:
    """Drain current and gm of one W = 2 um device at the test point, per um."""
    assert shutil.which("ngspice"), "ngspice is not on this machine"
    probe = f"@m.x1.m{device}"

    # the pfet sits with its source at vdd, as in the comparator
    if device == NFET:
        source, drain, gate, body, sign = 0.0, VDS, vgs, -VSB, -1.0
    else:
        source = corner.vdd
        drain, gate, body, sign = source - VDS, source - vgs, source + VSB, 1.0
    deck = f"""{device} at {corner.name}, one operating point
.lib "{KIT / 'sky130.lib.spice'}" {corner.process}
.temp {corner.temp}
Vs s 0 {source:.9f}
Vd d 0 {drain:.9f}
Vg g 0 {gate:.9f}
Vb b 0 {body:.9f}
X1 d g s b {device} W=2 L={LENGTH_UM}
.control
set num_threads=1
op
print i(Vd) {probe}[gm]
.endc
.end
"""
    shutil.copy(KIT / "spinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120, env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log[-2000:]
    printed = dict(match.groups() for match in map(_FIGURE_LINE.match, result.stdout.splitlines()) if match)
    assert {"i(vd)", f"{probe}[gm]"} <= printed.keys(), result.stdout[-2000:]

    # the nfet draws current out of Vd, the pfet pushes it in
    current = sign * float(printed["i(vd)"])
    assert current > 0, f"drain current of {device} has the wrong sign: i(Vd) = {printed['i(vd)']}"
    return {"id": current / 2.0, "gm": float(printed[f"{probe}[gm]"]) / 2.0}


AGAINST_NGSPICE = [
    (NFET, "tt", {"gm_id": 18.0}),
    (PFET, "tt", {"gm_id": 14.0}),
    (NFET, "ss_cold", {"id_per_um": 2e-6}),
    (PFET, "ss_cold", {"id_per_um": 0.5e-6}),
]


@pytest.mark.parametrize("device, corner, key", AGAINST_NGSPICE,
                         ids=[f"{device[-9:-5]}-{corner}" for device, corner, _ in AGAINST_NGSPICE])
def test_against_ngspice(tmp_path, tables, corners, device, corner, key):
    point = tables.at(device, corner, **POINT, **key)
    measured = operating_point(tmp_path, device, corners[corner], point.vgs)
    assert point.id_per_um == pytest.approx(measured["id"], rel=0.02)
    assert point.gm_per_um == pytest.approx(measured["gm"], rel=0.02)


# cache

def test_cache(tmp_path, corners):
    wanted = {"corners": (corners["tt"],), "devices": (NFET,)}
    path = tmp_path / gmid.table_name(NFET, "tt")
    assert gmid.stale(tmp_path, **wanted) == [(NFET, "tt")]

    # built, then reused
    first = gmid.build(tmp_path, jobs=1, **wanted)
    assert [(record.device, record.corner, record.built) for record in first] == [(NFET, "tt", True)]
    second = gmid.build(tmp_path, jobs=1, **wanted)
    assert [record.built for record in second] == [False]
    assert gmid.stale(tmp_path, **wanted) == []
    original = Table.read(path)

    # another key is out of date
    with np.load(path, allow_pickle=False) as table:
        fields = {name: table[name] for name in table.files}
    write_table(path, {**fields, "key": np.array("0" * 64)})
    assert gmid.stale(tmp_path, **wanted) == [(NFET, "tt")]
    third = gmid.build(tmp_path, jobs=1, **wanted)
    assert [record.built for record in third] == [True]
    rebuilt = Table.read(path)
    assert rebuilt.key == original.key
    assert np.array_equal(rebuilt.figures["gm"], original.figures["gm"])

    # an unreadable table is out of date too
    path.write_bytes(b"garbage")
    assert gmid.stale(tmp_path, **wanted) == [(NFET, "tt")]


# sweep errors

def test_no_ngspice(tmp_path, monkeypatch, corners):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SweepError, match="ngspice is not on this machine"):
        gmid.build(tmp_path / "tables", jobs=1, corners=(corners["tt"],), devices=(NFET,))
    assert not (tmp_path / "tables" / gmid.table_name(NFET, "tt")).exists()


FAKES = {
    "no version": ('echo "Circuit level simulation"', "no version line"),
    "error printed": ('echo "Error: unknown model nokit"', "Error: unknown model nokit"),
    "nonzero exit": ("exit 3", "returned 3"),
    "no output": ("exit 0", "wrote no output"),
    "hangs": ("exec /bin/sleep 30", "ran past"),
}


@pytest.mark.parametrize("name", FAKES)
def test_failing_ngspice(tmp_path, monkeypatch, corners, name):
    body, message = FAKES[name]
    version = "" if name == "no version" else 'if [ "$1" = "-v" ]; then echo "** ngspice-45 : fake"; exit 0; fi\n'
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text(f"#!/bin/sh\n{version}{body}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(SweepError, match=re.escape(message)):
        gmid.build(tmp_path / "tables", jobs=1, corners=(corners["tt"],), devices=(NFET,), timeout_s=1.0)
    assert not (tmp_path / "tables" / gmid.table_name(NFET, "tt")).exists()
