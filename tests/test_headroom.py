import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sizer import netlist, sizing
from sizer.spec import load_spec
from sizer.checks.prediction import PredictionError, read_netlist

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
TROUBLE = re.compile(r"error|warning|fail|abort|cannot|can't|not found|no such|unknown|singular|too small",
                     re.IGNORECASE)

# start-up, filter capacitors and dummies are outside the check
OUTSIDE = re.compile(r"^(MS[123]_|MCAP_|MD)")

# designed state of each device that is not saturated when the comparator has decided;
# anything left out must be saturated with margin
DECIDED = {
    0.85: {
        "MNI": "off", "MPO": "off",
        "MT2": "triode", "M4": "triode", "MNO": "triode",
        "MPI": "idle", "MNS": "idle",
    },
    1.05: {
        "MPI": "off", "MNO": "off", "M4": "off",
        "M3": "triode", "MPO": "triode",
        "M6": "idle", "MNI": "idle", "MNS": "idle",
    },
}


def designed(inp_v, name):
    """The designed state of a finger, from its group's name."""
    return DECIDED[inp_v].get(name.rsplit("_", 1)[0], "saturated")

# at the instant o1 crosses vdd/2 on a slow ramp every stage ahead of the driver amplifies
DRIVER = re.compile(r"^M(PI|NI|NS|PO|NO)_")
RAMP_FROM_V = 0.93
RAMP_TO_V = 0.97
RAMP_START_S = 10e-6
RAMP_STOP_S = 50e-6

# a device with no more than this current is idle
IDLE_A = 1e-9

class HeadroomError(RuntimeError):
    pass


# reading the netlist, the log and the wrdata file

def devices(text):
    """(name, model, path) of every kit MOS in the comparator, read as the prediction check reads it."""
    found, _ = read_netlist(text)
    return [(device.name, device.model, device.path) for device in found.values()]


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


def state(point):
    """off, idle, triode or saturated; a point in none of them is undecided and raises"""
    # a steered pair's far side runs below threshold and still carries current
    if abs(point["id"]) <= IDLE_A:
        return "off" if off(point) else "idle"
    if margin_v(point) < 0:
        return "triode"
    if saturated(point):
        return "saturated"
    raise HeadroomError(f"undecided: vds {abs(point['vds']) * 1e3:.0f} mV within {MARGIN_V * 1e3:.0f} mV "
                        f"of vdsat {abs(point['vdsat']) * 1e3:.0f} mV")


def drift_v(columns, name):
    time = columns["time"]
    if time[-1] < STOP_S * (1 - 1e-6):
        raise HeadroomError(f"the run stopped at {time[-1]:.3g} s")
    window = time >= time[-1] - SETTLE_S
    values = columns[name][window]
    return float(values.max() - values.min())


def crossing_s(time, wave, level, after_s):
    """first time after after_s that wave crosses level, either way"""
    above = wave > level
    for index in np.flatnonzero(above[1:] != above[:-1]) + 1:
        if time[index] > after_s:
            t0, t1, v0, v1 = time[index - 1], time[index], wave[index - 1], wave[index]
            return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    raise HeadroomError(f"the wave never crosses {level:.3g} V after {after_s:.3g} s")


# power-up runs: held at a decided input, or ramped slowly through the rising trip

def deck(inp, found, stop_s, temp=-40):
    probes = " ".join(probe(model, path, figure) for _, model, path in found for figure in FIGURES)
    return f"""power-up at ss, {temp} C, {SUPPLY_V} V with inp {inp}
.lib "{KIT / 'sky130.lib.spice'}" ss
.temp {temp}
.include "{NETLIST}"
Vdd vdd 0 pwl(0 0 {RAMP_S:g} {SUPPLY_V})
Vinn inn 0 {INN_V}
Vinp inp 0 {inp}
Xdut inp inn out vdd 0 comparator
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.o1) {probes}
tran {STEP_S:g} {stop_s:g} 0 {STEP_S:g} uic
wrdata points.txt v(xdut.o1) {probes}
.endc
.end
"""


def simulate(folder, inp, found, stop_s, temp=-40):
    assert shutil.which("ngspice"), "ngspice is not on this machine"
    shutil.copy(KIT / "spinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck(inp, found, stop_s, temp))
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
    wanted = ["v(xdut.o1)"] + [probe(model, path, figure) for _, model, path in found for figure in FIGURES]
    return read_columns(folder / "points.txt", wanted)


def power_up(folder, inp_v, found):
    columns = simulate(folder, f"{inp_v}", found, STOP_S)
    points, drifts = {}, {}
    for name, model, path in found:
        points[name] = {figure: float(columns[probe(model, path, figure)][-1]) for figure in FIGURES}
        drifts[name] = max(drift_v(columns, probe(model, path, figure)) for figure in ("vds", "vgs"))
    return points, drifts


def at_trip(folder, found, temp=-40):
    ramp = f"pwl(0 {RAMP_FROM_V} {RAMP_START_S:g} {RAMP_FROM_V} {RAMP_STOP_S:g} {RAMP_TO_V})"
    columns = simulate(folder, ramp, found, RAMP_STOP_S, temp)
    time = columns["time"]
    if time[-1] < RAMP_STOP_S * (1 - 1e-6):
        raise HeadroomError(f"the run stopped at {time[-1]:.3g} s")
    when = crossing_s(time, columns["v(xdut.o1)"], SUPPLY_V / 2, RAMP_START_S)
    inp_v = RAMP_FROM_V + (RAMP_TO_V - RAMP_FROM_V) * (when - RAMP_START_S) / (RAMP_STOP_S - RAMP_START_S)
    points = {name: {figure: float(np.interp(when, time, columns[probe(model, path, figure)]))
                     for figure in FIGURES} for name, model, path in found}
    return inp_v, points


FOUND = devices(NETLIST.read_text())
CHECKED = [name for name, _, _ in FOUND if not OUTSIDE.match(name)]
AMPLIFYING = [name for name in CHECKED if not DRIVER.match(name)]


@pytest.fixture(scope="module")
def built(tables):
    # the runs include the built file, so it must be the current sizing
    sized = sizing.sized(load_spec(ROOT / "designs" / "comparator.py"), tables,
                         sizing.load_choice(ROOT / "build" / "sizing" / "choice.json"))
    assert NETLIST.read_text().splitlines()[1:] == netlist.comparator(sized).splitlines()[1:], \
        f"{NETLIST} is not the current sizing; rebuild it with make netlist"


@pytest.fixture(scope="module")
def runs(built, tmp_path_factory):
    return {inp_v: power_up(tmp_path_factory.mktemp(f"inp_{inp_v}"), inp_v, FOUND) for inp_v in INPUTS_V}


@pytest.fixture(scope="module")
def trip(built, tmp_path_factory):
    return at_trip(tmp_path_factory.mktemp("trip"), FOUND)


@pytest.mark.parametrize("inp_v, name", [(inp_v, name) for inp_v in INPUTS_V for name in CHECKED])
def test_decided_state(runs, inp_v, name):
    point = runs[inp_v][0][name]
    expected = designed(inp_v, name)
    assert state(point) == expected, (f"{expected} by design, vgs {point['vgs'] * 1e3:.0f} mV, "
                                      f"vth {point['vth'] * 1e3:.0f} mV, vds {point['vds'] * 1e3:.0f} mV, "
                                      f"vdsat {point['vdsat'] * 1e3:.0f} mV, id {point['id'] * 1e9:.2f} nA")


# M3 sits 31 mV above vdsat at the trip at ss_cold, against the 50 mV held everywhere else;
# the engine's allowance for the second pair's headroom was taken from the first sizing
SECOND_PAIR_MISS = pytest.mark.xfail(strict=True, reason=(
    "listed miss sizer:miss:second_pair_headroom: M3 is 31 mV above vdsat at the trip at ss_cold"))


@pytest.mark.parametrize("name", [pytest.param(name, marks=SECOND_PAIR_MISS) if name.startswith("M3_") else name
                                  for name in AMPLIFYING])
def test_amplifying_at_trip(trip, name):
    point = trip[1][name]
    assert saturated(point), f"vds {point['vds'] * 1e3:.0f} mV, vdsat {point['vdsat'] * 1e3:.0f} mV"


# the same trip at ss_hot, where the reference's current and so the loads' drop are highest

@pytest.fixture(scope="module")
def trip_hot(built, tmp_path_factory):
    return at_trip(tmp_path_factory.mktemp("trip_hot"), FOUND, temp=125)


HOT_TAIL = [name for name in AMPLIFYING if name.startswith("MT2_")]


@pytest.mark.parametrize("name", [name for name in AMPLIFYING if name not in HOT_TAIL])
def test_amplifying_at_trip_hot(trip_hot, name):
    point = trip_hot[1][name]
    assert saturated(point), f"vds {point['vds'] * 1e3:.0f} mV, vdsat {point['vdsat'] * 1e3:.0f} mV"


def test_second_tail_saturated_at_trip_hot(trip_hot):
    worst = min(HOT_TAIL, key=lambda name: margin_v(trip_hot[1][name]))
    point = trip_hot[1][worst]
    assert saturated(point), f"{worst}: vds {point['vds'] * 1e3:.0f} mV, vdsat {point['vdsat'] * 1e3:.0f} mV"


def test_trip_inside_the_ramp(trip):
    # the rising trip at ss_cold lies between vcm and vcm + 20 mV
    assert INN_V < trip[0] < RAMP_TO_V, f"o1 crossed at inp {trip[0]:.4f} V"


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


def test_margin_table(runs, trip):
    columns = [(f"inp {inp_v} V", runs[inp_v][0]) for inp_v in INPUTS_V] + [(f"trip {trip[0]:.4f} V", trip[1])]
    lines = [f"{'':8s}" + "".join(f" {title:25s}" for title, _ in columns),
             f"{'device':8s}" + f" {'vds':>6s} {'vdsat':>6s} {'margin':>6s} {'':4s}" * len(columns)]
    for name in CHECKED:
        cells = []
        for _, points in columns:
            point = points[name]
            assert all(math.isfinite(value) for value in point.values()), name
            try:
                found = state(point)
            except HeadroomError:
                found = "?"
            cells.append(f" {abs(point['vds']) * 1e3:6.0f} {abs(point['vdsat']) * 1e3:6.0f} "
                         f"{margin_v(point) * 1e3:6.0f} {found[:4]:4s}")
        lines.append(f"{name:8s}" + "".join(cells))
    print("\nheadroom at ss, -40 C, 1.62 V in mV, saturated above 50 mV\n" + "\n".join(lines))


def test_designed_states_name_checked_groups():
    groups = {name.rsplit("_", 1)[0] for name in CHECKED}
    for inp_v, states in DECIDED.items():
        assert inp_v in INPUTS_V
        assert set(states) <= groups
        assert set(states.values()) <= {"off", "idle", "triode"}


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


@pytest.mark.parametrize("sign", [1, -1], ids=["nfet", "pfet"])
def test_states_just_past_each_limit(sign):
    on = {"vgs": sign * 0.8, "vth": sign * 0.5, "vdsat": sign * 0.1}
    assert state({**on, "vds": sign * 0.0999, "id": sign * 1e-6}) == "triode"
    assert state({**on, "vds": sign * (0.1 + MARGIN_V + 1e-4), "id": sign * 1e-6}) == "saturated"
    assert state({**on, "vds": sign * 0.0, "id": sign * 0.99e-9}) == "idle"
    assert state({**on, "vds": sign * 0.0, "id": sign * 1.01e-9}) == "triode"
    assert state({**on, "vgs": sign * 0.49, "vds": sign * 0.5, "id": sign * 0.99e-9}) == "off"
    assert state({**on, "vgs": sign * 0.49, "vds": sign * 0.5, "id": sign * 1.01e-9}) == "saturated"


def test_state_between_triode_and_saturation_is_undecided():
    with pytest.raises(HeadroomError, match="undecided"):
        state({"vgs": 0.8, "vth": 0.5, "vdsat": 0.1, "vds": 0.12, "id": 1e-6})


def test_crossing_in_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert crossing_s(time, np.array([0.0, 0.0, 1.0, 1.0]), 0.5, 0.5) == pytest.approx(1.5)
    assert crossing_s(time, np.array([1.0, 1.0, 0.0, 0.0]), 0.5, 0.5) == pytest.approx(1.5)


def test_no_crossing_is_refused():
    with pytest.raises(HeadroomError, match="never crosses"):
        crossing_s(np.array([0.0, 1.0, 2.0]), np.array([0.0, 0.2, 0.4]), 0.5, 0.0)


def test_crossing_before_the_ramp_is_left_out():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 0.0, 0.0, 1.0])
    assert crossing_s(time, wave, 0.5, 2.0) == pytest.approx(3.5)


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
    with pytest.raises(PredictionError):
        devices(".subckt comparator inp inn out vdd vss\nXM1 a b c d sky130_fd_pr__nfet_01v8 W=1 L=1\n"
                ".ends comparator\n")
