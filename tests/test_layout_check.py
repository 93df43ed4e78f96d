import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from sizer.checks import layout as layout_check
from sizer.layout.geometry import library

ROOT = Path(__file__).resolve().parents[1]
MINI = ROOT / "tests" / "cases" / "layout_check" / "mini.py"


def _load_mini():
    spec = importlib.util.spec_from_file_location("mini", MINI)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


mini = _load_mini()


def _check(path, cell=mini.CELL, driver_devices=mini.DRIVER_DEVICES):
    return layout_check.check(path, cell, driver_devices)


def _found(failures, word):
    return [line for line in failures if word in line]


# the clean cell and its faults

def test_clean_cell_passes(tmp_path):
    assert _check(mini.write(tmp_path / "clean.gds")) == []


@pytest.mark.parametrize("variant", ["ring_open", "ring_floating"])
def test_guard_ring_faults(tmp_path, variant):
    failures = _check(mini.write(tmp_path / f"{variant}.gds", variant))
    assert _found(failures, "guard ring"), failures


def test_floating_ring_is_said_to_miss_vdd(tmp_path):
    failures = _check(mini.write(tmp_path / "floating.gds", "ring_floating"))
    assert _found(failures, "does not reach vdd"), failures


def test_driver_on_the_analog_straps(tmp_path):
    failures = _check(mini.write(tmp_path / "driver.gds", "driver_on_analog"))
    straps = _found(failures, "strap")
    assert _found(straps, "vdd") and _found(straps, "vss"), failures


def test_vdd_straps_joined_beside_the_pin(tmp_path):
    failures = _check(mini.write(tmp_path / "joined.gds", "vdd_joined"))
    straps = _found(failures, "strap")
    assert straps and all("vdd" in line for line in straps), failures


@pytest.mark.parametrize("driver_devices", [mini.DRIVER_DEVICES - 1, mini.DRIVER_DEVICES + 1])
def test_wrong_driver_count_finds_no_ring(tmp_path, driver_devices):
    failures = _check(mini.write(tmp_path / "clean.gds"), driver_devices=driver_devices)
    assert _found(failures, "guard ring not found"), failures


# inputs the check cannot use

def test_missing_gds(tmp_path):
    assert _found(_check(tmp_path / "absent.gds"), "cannot read")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n" * 40)
    assert _found(_check(path), "cannot read")


def test_unknown_cell(tmp_path):
    assert _found(_check(mini.write(tmp_path / "clean.gds"), cell="nocell"), "no cell nocell")


def test_unlabelled_supplies(tmp_path):
    shapes = mini.layout()
    shapes.labels = [label for label in shapes.labels if label.text != "vss"]
    path = tmp_path / "unlabelled.gds"
    library(mini.CELL, shapes).write_gds(str(path))
    assert _found(_check(path), "no vss pin")


# command line

def _cli(*args):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, "-m", "sizer.checks.layout", *map(str, args)], capture_output=True,
                         text=True, cwd=ROOT, env=environment, timeout=120)
    return run.returncode, run.stdout.splitlines()


def test_cli_exit_codes_and_last_line(tmp_path):
    clean = mini.write(tmp_path / "clean.gds")
    status, lines = _cli(clean, "--cell", mini.CELL, "--driver-devices", mini.DRIVER_DEVICES)
    assert status == 0 and lines[-1].startswith("layout check: pass ("), lines

    joined = mini.write(tmp_path / "joined.gds", "vdd_joined")
    status, lines = _cli(joined, "--cell", mini.CELL, "--driver-devices", mini.DRIVER_DEVICES)
    assert status == 1 and lines[-1].startswith("layout check: FAIL ("), lines
    assert "strap" in lines[0]

    status, lines = _cli(tmp_path / "absent.gds", "--driver-devices", mini.DRIVER_DEVICES)
    assert status == 1 and lines[-1].startswith("layout check: FAIL ("), lines


def test_cli_fails_on_a_crash(tmp_path, monkeypatch, capsys):
    def crash(*args):
        raise MemoryError("out of memory")

    monkeypatch.setattr(layout_check, "inspect", crash)
    assert layout_check.main([str(tmp_path / "clean.gds"), "--driver-devices", "2"]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("layout check: FAIL (")
