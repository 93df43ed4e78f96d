import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sizer import netlist
from sizer.build import load_spec
from sizer.circuit import NFET, PFET
from sizer.equations import size

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
NETLIST = ROOT / "build" / "netlist" / "comparator.spice"

SUPPLY_V = 1.62
RAMP_S = 2e-6
STEP_S = 20e-9
STOP_S = 20e-6
INN_V = 0.95
INPUTS_V = (0.85, 1.05)
MARGIN_V = 0.050

# the last microsecond must hold still to within a millivolt
SETTLE_S = 1e-6
SETTLED_V = 1e-3

FIGURES = ("vds", "vdsat", "vgs", "vth", "id")
MOS = (NFET, PFET)
TROUBLE = re.compile(r"error|warning|fail|abort|cannot|can't|not found|no such|unknown|singular|too small",
                     re.IGNORECASE)

# start-up, filter capacitors and dummies are outside the check
OUTSIDE = re.compile(r"^(MS[123]_|MCAP_|MD)")

# o1 follows inp, so below inn the first inverter's nfet and the output pfet are off
OFF_BY_DESIGN = {0.85: ("MNI_1", "MPO_1"), 1.05: ("MPI_1", "MNO_1")}

# measured at ss, -40 C, 1.62 V, 20 us after the start of the ramp
MISSES = {
    (0.85, "MT2_1"): "vds 34 mV, vdsat 53 mV: M4 switched on pulls t2 down with o1",
    (0.85, "MT2_2"): "vds 34 mV, vdsat 53 mV: M4 switched on pulls t2 down with o1",
    (0.85, "M4_1"): "vds 1 mV, vdsat 549 mV: triode switch, o1 held low",
    (0.85, "MPS_1"): "vds 0 mV, vdsat 88 mV: no current while o2 is high",
    (0.85, "MPS_2"): "vds 0 mV, vdsat 88 mV: no current while o2 is high",
    (0.85, "MPI_1"): "vds 0 mV, vdsat 517 mV: on switch with no current",
    (0.85, "MNS_1"): "vds 0 mV, vdsat 53 mV: no current while MNI is off",
    (0.85, "MNS_2"): "vds 0 mV, vdsat 53 mV: no current while MNI is off",
    (0.85, "MNO_1"): "vds 0 mV, vdsat 276 mV: on switch holding out low",
    (1.05, "M3_1"): "vds 9 mV, vdsat 317 mV: triode, all of t2's current in M3",
    (1.05, "M6_1"): "vds 0 mV, vdsat 156 mV: o1 at vdd, no current",
    (1.05, "MPS_1"): "vds 0 mV, vdsat 88 mV: no current while MPI is off",
    (1.05, "MPS_2"): "vds 0 mV, vdsat 88 mV: no current while MPI is off",
    (1.05, "MNS_1"): "vds 0 mV, vdsat 53 mV: no current while o2 is low",
    (1.05, "MNS_2"): "vds 0 mV, vdsat 53 mV: no current while o2 is low",
    (1.05, "MNI_1"): "vds 0 mV, vdsat 300 mV: on switch with no current",
    (1.05, "MPO_1"): "vds 1 mV, vdsat 496 mV: on switch holding out high",
}


class HeadroomError(RuntimeError):
    pass


# reading the netlist, the log and the wrdata file

def devices(text):
    """(name, model, path) of every kit MOS in the comparator, the pair's fingers through their instance."""
    blocks, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        if line.startswith(".subckt"):
            current = blocks.setdefault(fields[1], [])
        elif line.startswith(".ends"):
            current = None
        elif current is not None and fields and fields[0].startswith("X"):
            current.append(fields)
    if set(blocks) != {"input_pair", "comparator"}:
        raise HeadroomError(f"subcircuits {sorted(blocks)}, expected input_pair and comparator")
    pair = [fields[0] for fields in blocks["comparator"] if fields[-1] == "input_pair"]
    if len(pair) != 1:
        raise HeadroomError(f"{len(pair)} input_pair instances in the comparator")

    found = []
    for cell, prefix in (("input_pair", f"xdut.{pair[0].lower()}"), ("comparator", "xdut")):
        for fields in blocks[cell]:
            if len(fields) > 5 and fields[5] in MOS:
                found.append((fields[0][1:], fields[5], f"{prefix}.{fields[0].lower()}"))
    if not found:
        raise HeadroomError("no kit MOS in the netlist")
    return found


def probe(model, path, figure):
    return f"@m.{path}.m{model}[{figure}]"


def check_log(log):
    trouble = [line for line in log.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise HeadroomError(f"ngspice printed {trouble[0]!r}")


def read_columns(path, wanted):
    if not path.is_file():
        raise HeadroomError(f"{path}: ngspice wrote no output")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            values = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise HeadroomError(f"{path}: unreadable line ({error})") from None
    missing = sorted(set(wanted) - set(names))
    if missing or names[:1] != ["time"]:
        raise HeadroomError(f"{path}: columns {missing or names[:1]} are missing")
    if values.shape[0] < 2 or values.shape[1] != len(names):
        raise HeadroomError(f"{path}: {values.shape} values under {len(names)} names")
    if not np.all(np.isfinite(values)):
        raise HeadroomError(f"{path}: values that are not numbers")
    return {name: values[:, names.index(name)] for name in ["time", *wanted]}


def margin_v(point):
    return abs(point["vds"]) - abs(point["vdsat"])


def saturated(point):
    return margin_v(point) > MARGIN_V


def off(point):
    return abs(point["vgs"]) < abs(point["vth"])


def drift_v(columns, name):
    time = columns["time"]
    if time[-1] < STOP_S * (1 - 1e-6):
        raise HeadroomError(f"the run stopped at {time[-1]:.3g} s")
    window = time >= time[-1] - SETTLE_S
    values = columns[name][window]
    return float(values.max() - values.min())


# one power-up run

def deck(inp_v, found):
    probes = " ".join(probe(model, path, figure) for _, model, path in found for figure in FIGURES)
    return f"""power-up at ss, -40 C, {SUPPLY_V} V with inp at {inp_v} V
.lib "{KIT / 'sky130.lib.spice'}" ss
.temp -40
.include "{NETLIST}"
Vdd vdd 0 pwl(0 0 {RAMP_S:g} {SUPPLY_V})
Vinn inn 0 {INN_V}
Vinp inp 0 {inp_v}
Xdut inp inn out vdd 0 comparator
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {probes}
tran {STEP_S:g} {STOP_S:g} uic
wrdata points.txt {probes}
.endc
.end
"""


def power_up(folder, inp_v, found):
    assert shutil.which("ngspice"), "ngspice is not on this machine"
    shutil.copy(KIT / "spinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck(inp_v, found))
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise HeadroomError(f"ngspice ran past 300 s in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise HeadroomError(f"ngspice returned {result.returncode}: {log[-2000:]}")
    check_log(log)
    wanted = [probe(model, path, figure) for _, model, path in found for figure in FIGURES]
    columns = read_columns(folder / "points.txt", wanted)
    points, drifts = {}, {}
    for name, model, path in found:
        points[name] = {figure: float(columns[probe(model, path, figure)][-1]) for figure in FIGURES}
        drifts[name] = max(drift_v(columns, probe(model, path, figure)) for figure in ("vds", "vgs"))
    return points, drifts


FOUND = devices(NETLIST.read_text())
CHECKED = [name for name, _, _ in FOUND if not OUTSIDE.match(name)]


@pytest.fixture(scope="module")
def runs(tables, tmp_path_factory):
    # the run includes the built file, so it must be the current sizing
    sized = size(load_spec(ROOT / "designs" / "comparator.py"), tables)
    assert NETLIST.read_text().splitlines()[1:] == netlist.comparator(sized).splitlines()[1:], \
        f"{NETLIST} is not the current sizing; rebuild it with make netlist"
    return {inp_v: power_up(tmp_path_factory.mktemp(f"inp_{inp_v}"), inp_v, FOUND) for inp_v in INPUTS_V}


def _cases():
    cases = []
    for inp_v in INPUTS_V:
        for name in CHECKED:
            if name in OFF_BY_DESIGN[inp_v]:
                continue
            marks = ()
            if (inp_v, name) in MISSES:
                marks = pytest.mark.xfail(strict=True, reason=MISSES[inp_v, name])
            cases.append(pytest.param(inp_v, name, marks=marks, id=f"inp{inp_v}-{name}"))
    return cases


@pytest.mark.parametrize("inp_v, name", _cases())
def test_saturation(runs, inp_v, name):
    point = runs[inp_v][0][name]
    assert saturated(point), f"vds {point['vds'] * 1e3:.0f} mV, vdsat {point['vdsat'] * 1e3:.0f} mV"


@pytest.mark.parametrize("inp_v, name", [(inp_v, name) for inp_v in INPUTS_V for name in OFF_BY_DESIGN[inp_v]])
def test_off_by_design(runs, inp_v, name):
    point = runs[inp_v][0][name]
    assert off(point), f"vgs {point['vgs'] * 1e3:.0f} mV, vth {point['vth'] * 1e3:.0f} mV"


@pytest.mark.parametrize("inp_v", INPUTS_V)
def test_settled(runs, inp_v):
    drifts = runs[inp_v][1]
    worst = max(drifts, key=drifts.get)
    assert drifts[worst] < SETTLED_V, f"{worst} moves {drifts[worst] * 1e3:.2f} mV in the last us"


@pytest.mark.parametrize("inp_v", INPUTS_V)
def test_reference_started(unit_current_a, runs, inp_v):
    # a reference stuck at zero would leave every tail dry
    assert runs[inp_v][0]["MRN1_1"]["id"] > 0.1 * unit_current_a


@pytest.fixture(scope="module")
def unit_current_a():
    return load_spec(ROOT / "designs" / "comparator.py").reference.unit_current_ua * 1e-6


def test_margin_table(runs):
    lines = [f"{'':8s}" + "".join(f" {f'inp {inp_v} V':25s}" for inp_v in INPUTS_V),
             f"{'device':8s}" + f" {'vds':>6s} {'vdsat':>6s} {'margin':>6s} {'':4s}" * len(INPUTS_V)]
    for name in CHECKED:
        cells = []
        for inp_v in INPUTS_V:
            point = runs[inp_v][0][name]
            assert all(math.isfinite(value) for value in point.values()), name
            state = "off" if name in OFF_BY_DESIGN[inp_v] else ("" if saturated(point) else "miss")
            cells.append(f" {abs(point['vds']) * 1e3:6.0f} {abs(point['vdsat']) * 1e3:6.0f} "
                         f"{margin_v(point) * 1e3:6.0f} {state:4s}")
        lines.append(f"{name:8s}" + "".join(cells))
    print("\nheadroom at ss, -40 C, 1.62 V in mV, passing above 50 mV\n" + "\n".join(lines))


def test_misses_name_checked_devices():
    assert {name for _, name in MISSES} <= set(CHECKED)
    assert all(inp_v in INPUTS_V for inp_v, _ in MISSES)


# the check's own pieces

@pytest.mark.parametrize("sign", [1, -1], ids=["nfet", "pfet"])
def test_margin_just_past_each_side(sign):
    below = {"vds": sign * (0.100 + MARGIN_V - 1e-4), "vdsat": sign * 0.100}
    above = {"vds": sign * (0.100 + MARGIN_V + 1e-4), "vdsat": sign * 0.100}
    assert not saturated(below)
    assert saturated(above)


def test_off_in_both_orders():
    assert off({"vgs": 0.30, "vth": 0.60})
    assert not off({"vgs": 0.60, "vth": 0.30})
    assert off({"vgs": -0.30, "vth": -0.60})


def test_drift_in_both_orders():
    time = np.linspace(0, STOP_S, 1001)
    rising = {"time": time, "x": np.where(time > STOP_S - 0.5e-6, 0.002, 0.0)}
    falling = {"time": time, "x": np.where(time > STOP_S - 0.5e-6, 0.0, 0.002)}
    assert drift_v(rising, "x") == pytest.approx(0.002)
    assert drift_v(falling, "x") == pytest.approx(0.002)


def test_short_run_is_refused():
    time = np.linspace(0, STOP_S / 2, 11)
    with pytest.raises(HeadroomError, match="stopped"):
        drift_v({"time": time, "x": time}, "x")


def test_missing_output_is_refused(tmp_path):
    with pytest.raises(HeadroomError, match="no output"):
        read_columns(tmp_path / "points.txt", ["a"])


def test_missing_column_is_refused(tmp_path):
    (tmp_path / "points.txt").write_text("time a\n0 1\n1 2\n")
    with pytest.raises(HeadroomError, match="missing"):
        read_columns(tmp_path / "points.txt", ["a", "b"])


@pytest.mark.parametrize("body", ["0 1\n1 x\n", "0 1\n1 nan\n", "0 1\n"], ids=["garbled", "nan", "one row"])
def test_bad_output_is_refused(tmp_path, body):
    (tmp_path / "points.txt").write_text("time a\n" + body)
    with pytest.raises(HeadroomError):
        read_columns(tmp_path / "points.txt", ["a"])


def test_error_in_the_log_is_refused():
    with pytest.raises(HeadroomError):
        check_log("Circuit: power-up\nError: unknown subckt: xdut inp inn out vdd 0 nokit_comparator\n")


def test_netlist_without_the_pair_is_refused():
    with pytest.raises(HeadroomError):
        devices(".subckt comparator inp inn out vdd vss\nXM1 a b c d sky130_fd_pr__nfet_01v8 W=1 L=1\n"
                ".ends comparator\n")
