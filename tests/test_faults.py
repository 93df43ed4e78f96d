import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))

# the view each patch must change, as built by python -m sizer.build
VIEWS = {
    "poly_spacing_cut.patch": ("gds", "gds/input_pair.gds"),
    "lef_pins_swapped.patch": ("lef", "lef/input_pair.lef"),
    "guard_ring_missing.patch": ("gds", "gds/comparator.gds"),
    "straps_joined.patch": ("gds", "gds/comparator.gds"),
    "input_width_halved.patch": ("gds", "gds/input_pair.gds"),
    "tail_resistor_bias.patch": ("gds", "gds/comparator.gds"),
    "model_hysteresis_flipped.patch": ("model", "model/comparator.va"),
    "hold_capacitors_removed.patch": ("gds", "gds/comparator.gds"),
}


def _copy_project(target: Path, tables) -> Path:
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split()
    for name in listed:
        source = ROOT / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)

    # every view is sized from the tables and the engine's choice, which git ignores under build/
    folder = target / "build" / "gmid"
    folder.mkdir(parents=True)
    for table in tables.folder.glob("*.npz"):
        shutil.copy2(table, folder / table.name)
    shutil.copy2(tables.folder / "passives.json", folder / "passives.json")
    (target / "build" / "sizing").mkdir(parents=True)
    shutil.copy2(ROOT / "build" / "sizing" / "choice.json", target / "build" / "sizing" / "choice.json")
    return target


def _build(project: Path, view: str) -> None:
    subprocess.run([sys.executable, "-m", "sizer.build", "designs/comparator.py", "build", "--views", view],
                   cwd=project, check=True, env={"PYTHONPATH": str(project), "PATH": "/usr/bin:/bin"})


def _shapes(path: Path) -> set:
    library = gdstk.read_gds(str(path))
    shapes = set()
    for cell in library.cells:
        for polygon in cell.polygons:
            points = tuple(tuple(round(value, 4) for value in point) for point in polygon.points)
            shapes.add((cell.name, polygon.layer, polygon.datatype, points))
    return shapes


def _view(path: Path):
    return _shapes(path) if path.suffix == ".gds" else path.read_text()


def test_every_patch_has_a_view():
    assert {patch.name for patch in FAULTS} == set(VIEWS)


def test_every_patch_is_in_the_configuration():
    with open(ROOT / "signoff" / "comparator.toml", "rb") as handle:
        configured = {Path(fault["patch"]).name for fault in tomllib.load(handle).get("fault", [])}
    assert configured == {patch.name for patch in FAULTS}


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.name)
def test_patch_says_it_is_deliberate(patch):
    head = "\n".join(patch.read_text().splitlines()[:3]).lower()
    assert "deliberate test bug" in head


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.name)
def test_patched_build_differs(patch, tables, tmp_path):
    view, built = VIEWS[patch.name]
    clean = _copy_project(tmp_path / "clean", tables)
    planted = _copy_project(tmp_path / "planted", tables)
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=planted, check=True)

    _build(clean, view)
    _build(planted, view)
    assert _view(clean / "build" / built) != _view(planted / "build" / built)


# The signoff fault for the halved input device holds it to offset_spread, 200 trip runs in
# series, which CI on two cores can't finish, so signoff runs it with --release. Here the same
# patch is held to the trip bench at tt without mismatch, where its offset alone leaves the row.

def _offset_mv(project: Path, folder: Path) -> float:
    from bench_runner import TYPICAL, assemble, bench_text, figure, figures, run
    netlist = project / "build" / "netlist" / "comparator.spice"
    folder.mkdir()
    deck = assemble(bench_text("trip"), TYPICAL, cells=f'.include "{netlist}"')
    return figure(figures(run(folder, deck)), "offset_mv")


def test_halved_input_device_moves_the_offset_past_the_row(tables, tmp_path):
    patch = ROOT / "tests" / "faults" / "input_width_halved.patch"
    clean = _copy_project(tmp_path / "clean", tables)
    planted = _copy_project(tmp_path / "planted", tables)
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=planted, check=True)
    for project in (clean, planted):
        _build(project, "netlist")

    limit = 9.0
    clean_mv = _offset_mv(clean, tmp_path / "clean_run")
    planted_mv = _offset_mv(planted, tmp_path / "planted_run")
    assert abs(clean_mv) < limit
    assert abs(planted_mv) > limit, f"offset {planted_mv:.2f} mV with half of M1"


# The signoff fault without CF and CP holds it to bounce_edges after extraction at every corner.
# Here the same patch is held to the edges bench at tt on the schematic, with 2 kohm at inp, where
# the comparator without them fires more than once at a trip point as well.

def test_comparator_without_hold_capacitors_makes_extra_edges(tables, tmp_path):
    from bench_runner import TYPICAL, assemble, bench_text, figure, figures, run
    patch = ROOT / "tests" / "faults" / "hold_capacitors_removed.patch"
    planted = _copy_project(tmp_path / "planted", tables)
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=planted, check=True)
    _build(planted, "netlist")

    netlist = planted / "build" / "netlist" / "comparator.spice"
    assert "cap_mim" not in netlist.read_text()
    folder = tmp_path / "planted_run"
    folder.mkdir()
    deck = assemble(bench_text("edges"), {**TYPICAL, "rsource": 2000}, cells=f'.include "{netlist}"')
    assert figure(figures(run(folder, deck, timeout=900)), "extra_edges") > 0


# The model's fault is held to the figures that the kept signoff run measured on its extracted
# comparator at tt: the clean writer's model must match them, the planted one's must not.

def _model_misses(project: Path, folder: Path) -> list[str]:
    from bench_runner import COMPARED, figure, figures, model_misses, signoff_run
    from sizer.model import find_compiler
    run = signoff_run(folder / "signoff")
    subprocess.run([sys.executable, "-m", "sizer.model", "designs/comparator.py", "build", "--run", str(run),
                    "--openvaf", find_compiler()], cwd=project, check=True,
                   env={"PYTHONPATH": str(project), "PATH": "/usr/bin:/bin"})
    circuit = {}
    for bench, names in COMPARED.items():
        printed = figures((run / "spec" / bench / "tt" / "run.log").read_text())
        circuit.update({name: figure(printed, name) for name in names})
    return model_misses(project / "build" / "model" / "comparator.osdi", folder / "model", circuit)


def test_flipped_hysteresis_fails_the_model_comparison(tables, tmp_path):
    patch = ROOT / "tests" / "faults" / "model_hysteresis_flipped.patch"
    clean = _copy_project(tmp_path / "clean", tables)
    planted = _copy_project(tmp_path / "planted", tables)
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=planted, check=True)

    assert _model_misses(clean, tmp_path / "clean_run") == []
    assert _model_misses(planted, tmp_path / "planted_run")
