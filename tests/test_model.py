import json
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from bench_runner import NETLIST, bench_figures, logged_figures, model_cells, model_misses, signoff_run
from sizer import model
from sizer.model import (Figures, ModelError, check_pins, compare, compile_model, find_compiler, module_pins,
                         verilog_a, write_model)

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "comparator.py"
BUILD = ROOT / "build"

# the run's figures at tt, from its trip and delay logs
RUN_TRIP_MV = (9.233, -7.9723)
RUN_DELAY_NS = (33.05, 35.91)

SIZED = Figures(corner="tt", trip_rise_mv=9.1, trip_fall_mv=-8.2, delay_rise_ns=36.0, delay_fall_ns=36.5,
                supply_ua=9.7, feedback_ohm=1.055e6, source=("from the sizing engine",))


def compiled(text: str, folder: Path) -> Path:
    source = folder / "comparator.va"
    source.parent.mkdir(parents=True, exist_ok=True)
    source.write_text(text)
    return compile_model(source, find_compiler())


def against(text: str, folder: Path, circuit: dict[str, float]) -> list[str]:
    return model_misses(compiled(text, folder), folder, circuit)


# model against circuit at tt

@pytest.fixture(scope="module")
def run_folder(tmp_path_factory) -> Path:
    return signoff_run(tmp_path_factory.mktemp("model") / "signoff")


@pytest.fixture(scope="module")
def written(run_folder, tmp_path_factory) -> tuple[Path, Figures]:
    return write_model(DESIGN, BUILD, run=run_folder, out=tmp_path_factory.mktemp("model") / "comparator.va")


@pytest.fixture(scope="module")
def circuit(tmp_path_factory) -> dict[str, dict[str, float]]:
    """The run's extracted comparator on both benches, as its logs give it, and the schematic on the
    trip bench, run here, at tt."""
    folder = tmp_path_factory.mktemp("circuit")
    extracted = {**logged_figures("trip"), **logged_figures("delay")}
    return {"extracted": extracted, "schematic": bench_figures(folder / "schematic_trip", "trip", None)}


def test_model_matches_the_extracted_comparator(written, circuit, tmp_path):
    misses = against(written[0].read_text(), tmp_path, circuit["extracted"])
    assert not misses, "model against circuit:\n" + "\n".join(misses)


def test_trip_points_match_the_schematic(written, circuit, tmp_path):
    misses = against(written[0].read_text(), tmp_path, circuit["schematic"])
    assert not misses, "model against circuit:\n" + "\n".join(misses)


def test_flipped_hysteresis_misses_the_circuit(written, circuit, tmp_path):
    flipped = written[0].read_text().replace("threshold = trip_fall + (trip_rise - trip_fall) * (1 - held);",
                                             "threshold = trip_rise + (trip_fall - trip_rise) * (1 - held);")
    assert flipped != written[0].read_text()
    assert against(flipped, tmp_path, circuit["extracted"])


@pytest.mark.parametrize("first, second", [(20.0, 40.0), (40.0, 20.0)], ids=["rise_faster", "fall_faster"])
def test_each_edge_keeps_its_own_delay(first, second, tmp_path):
    figures = replace(SIZED, delay_rise_ns=first, delay_fall_ns=second)
    library = compiled(verilog_a(figures), tmp_path)
    measured = bench_figures(tmp_path / "delay", "delay", model_cells(library), models=False)
    # the bench times from the middle of its 1 ns input edge, the model from the trip within it
    assert measured["rise_ns"] == pytest.approx(first, abs=1.0)
    assert measured["fall_ns"] == pytest.approx(second, abs=1.0)


# pins

def test_pins_follow_the_subcircuit(written):
    check_pins(written[0].read_text(), NETLIST.read_text())
    assert module_pins(written[0].read_text()) == ("inp", "inn", "out", "vdd", "vss")


def test_swapped_pins_fail_the_check():
    swapped = verilog_a(SIZED, ports=("inn", "inp", "out", "vdd", "vss"))
    with pytest.raises(ModelError, match="not the subcircuit's"):
        check_pins(swapped, NETLIST.read_text())


def test_swapped_pins_miss_the_circuit(written, circuit, tmp_path):
    swapped = written[0].read_text().replace("module comparator(inp, inn,", "module comparator(inn, inp,")
    assert swapped != written[0].read_text()
    assert against(swapped, tmp_path, circuit["extracted"])


# tolerances of the comparison

CIRCUIT = {"trip_rise_mv": 9.2382, "trip_fall_mv": -7.9649, "rise_ns": 32.0, "fall_ns": 34.19}


@pytest.mark.parametrize("name, modelled, missed", [
    ("trip_rise_mv", 9.2382 + 0.5001, True), ("trip_rise_mv", 9.2382 + 0.4999, False),
    ("trip_fall_mv", -7.9649 - 0.5001, True), ("trip_fall_mv", -7.9649 - 0.4999, False),
    ("rise_ns", 32.0 * 1.2501, True), ("rise_ns", 32.0 * 1.2499, False),
    ("fall_ns", 34.19 * 0.7499, True), ("fall_ns", 34.19 * 0.7501, False),
])
def test_tolerance_on_each_figure(name, modelled, missed):
    misses = compare({**CIRCUIT, name: modelled}, CIRCUIT)
    assert bool(misses) is missed
    if missed:
        assert misses[0].startswith(name)


def test_a_figure_the_model_never_printed_is_a_miss():
    assert compare({"trip_rise_mv": 9.2382}, {"trip_rise_mv": 9.2382, "rise_ns": 32.0}) == \
        ["rise_ns: the model's run prints none"]


# figures and header

def test_model_takes_the_run_s_figures(written, run_folder):
    path, figures = written
    assert (figures.trip_rise_mv, figures.trip_fall_mv) == RUN_TRIP_MV
    assert (figures.delay_rise_ns, figures.delay_fall_ns) == RUN_DELAY_NS
    head = "\n".join(path.read_text().splitlines()[:5])
    assert head.startswith(f"// comparator: generated by sizer/model.py from {DESIGN.as_posix()}, do not edit\n")
    assert f"signoff run {run_folder.as_posix()}," in head
    assert "verdict OPEN, no commit in its report.json" in head
    assert "parameter real trip_rise = 0.009233;" in path.read_text()


def test_model_names_the_commit_of_the_run(tmp_path, monkeypatch):
    run = signoff_run(tmp_path / "signoff")
    report = json.loads((run / "report.json").read_text())
    (run / "report.json").write_text(json.dumps({**report, "commit": "72b702d"}))
    monkeypatch.setattr(model, "sized_figures", lambda *arguments: SIZED)
    path, _ = write_model(DESIGN, BUILD, run=run, out=tmp_path / "comparator.va")
    assert "verdict OPEN, commit 72b702d" in path.read_text()


def test_sized_object_alone(tmp_path):
    path, figures = write_model(DESIGN, BUILD, sized_only=True, out=tmp_path / "comparator.va")
    assert "from the sizing engine" in path.read_text().splitlines()[2]
    assert figures.trip_rise_mv - figures.trip_fall_mv == pytest.approx(17.2, abs=1.5)
    assert figures.feedback_ohm > 0 and figures.supply_ua > 0


def _build_folder(target: Path) -> Path:
    target.mkdir()
    for name in ("gmid", "sizing"):
        (target / name).symlink_to(BUILD / name)
    return target


def test_finished_run_in_the_build_folder_is_taken(tmp_path, monkeypatch):
    build = _build_folder(tmp_path / "build")
    signoff_run(build / "signoff" / "comparator")
    monkeypatch.setattr(model, "sized_figures", lambda *arguments: SIZED)
    _, figures = write_model(DESIGN, build)
    assert (figures.trip_rise_mv, figures.trip_fall_mv) == RUN_TRIP_MV


def test_unfinished_run_in_the_build_folder_is_left_alone(tmp_path, monkeypatch):
    build = _build_folder(tmp_path / "build")
    (signoff_run(build / "signoff" / "comparator") / "report.json").unlink()
    monkeypatch.setattr(model, "sized_figures", lambda *arguments: SIZED)
    _, figures = write_model(DESIGN, build)
    assert figures == SIZED


# runs that can't be read

def _empty(folder: Path) -> bool:
    return not folder.exists() or not any(folder.iterdir())


def _remove(run: Path, name: str) -> None:
    (run / name).unlink()


def _replace_line(run: Path, name: str, old: str, new: str) -> None:
    path = run / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def _cut(run: Path, name: str) -> None:
    path = run / name
    path.write_text(path.read_text()[:len(path.read_text()) // 3])


DAMAGE = {
    "values_missing": (lambda run: _remove(run, "spec/values.csv"), r"values\.csv: No such file"),
    "values_garbled": (lambda run: _replace_line(run, "spec/values.csv", "delay_fall,tt,35.91,ns",
                                                 "delay_fall,tt,35.9.1,ns"), r"delay_fall at tt reads '35\.9\.1'"),
    "values_not_a_table": (lambda run: (run / "spec/values.csv").write_text("\x00\x17\x02garbage\n"),
                           "not signoff's table of values"),
    "values_row_missing": (lambda run: _replace_line(run, "spec/values.csv", "delay_rise,tt,33.05,ns,layout\n", ""),
                           "0 rows of delay_rise at tt"),
    "values_against_log": (lambda run: _replace_line(run, "spec/values.csv", "hysteresis,tt,17.2053,mV",
                                                     "hysteresis,tt,17.9053,mV"), "values.csv 17.9053 mV"),
    "trip_log_missing": (lambda run: _remove(run, "spec/trip/tt/run.log"), r"trip/tt/run\.log: No such file"),
    "trip_log_garbled": (lambda run: _replace_line(run, "spec/trip/tt/run.log", "trip_rise_mv = 9.2330000000e+00",
                                                   "trip_rise_mv = 9.23#2000000e+00"), "trip_rise_mv reads"),
    "delay_log_cut": (lambda run: _cut(run, "spec/delay/tt/run.log"), "rise_ns printed 0 times"),
    "delay_log_voided": (lambda run: _replace_line(run, "spec/delay/tt/run.log", "rise_ns = ",
                                                   "Error: out leaves the rails\nrise_ns = "), "voided"),
    "report_missing": (lambda run: _remove(run, "report.json"), "no finished signoff run"),
}


@pytest.mark.parametrize("damage", DAMAGE)
def test_damaged_run_writes_nothing(damage, tmp_path, monkeypatch):
    run = signoff_run(tmp_path / "signoff")
    harm, message = DAMAGE[damage]
    harm(run)
    monkeypatch.setattr(model, "sized_figures", lambda *arguments: SIZED)
    out = tmp_path / "model" / "comparator.va"
    with pytest.raises(ModelError, match=message):
        write_model(DESIGN, BUILD, run=run, out=out)
    assert _empty(out.parent)


# the command

def _command(build: Path, *options: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "sizer.model", str(DESIGN), str(build), *options],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def test_command_writes_and_compiles(tmp_path):
    build = _build_folder(tmp_path / "build")
    finished = _command(build, "--run", str(signoff_run(tmp_path / "signoff")), "--openvaf", find_compiler())
    assert finished.returncode == 0, finished.stdout + finished.stderr
    assert (build / "model" / "comparator.va").is_file()
    assert (build / "model" / "comparator.osdi").is_file()
    assert not list((build / "model").glob("*.partial"))


def test_missing_compiler_stops_the_command(tmp_path):
    build = _build_folder(tmp_path / "build")
    stale = build / "model" / "comparator.va"
    stale.parent.mkdir()
    stale.write_text("// an earlier model\n")
    finished = _command(build, "--sized-only", "--openvaf", str(tmp_path / "no" / "openvaf"))
    assert finished.returncode == 1
    assert "OpenVAF is not on this machine" in finished.stdout
    assert _empty(build / "model")


def test_damaged_run_stops_the_command(tmp_path):
    build = _build_folder(tmp_path / "build")
    run = signoff_run(tmp_path / "signoff")
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nhysteresis,tt,17.2031,mV,layout\n")
    finished = _command(build, "--run", str(run), "--openvaf", find_compiler())
    assert finished.returncode == 1
    assert "0 rows of delay_rise at tt" in finished.stdout
    assert _empty(build / "model")
