# Running bench decks under ngspice for the tests, and reading what they print
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
NETLIST = ROOT / "build" / "netlist" / "comparator.spice"
STANDARD_CELLS = KIT.parents[1] / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
BENCHES = ROOT / "benches"

# a copy of the finished signoff run of commit 72b702d, its report, values and the tt trip and delay logs,
# each run.log kept as run.txt because the project ignores .log files; the extraction is not kept
SIGNOFF_RUN = ROOT / "tests" / "fixtures" / "signoff_72b702d"

# tt, as signoff runs it
TYPICAL = {"vdd": 1.8, "vcm": 0.95}

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")
TRAILER = re.compile(r"^(\s+(at|from|to|targ|trig)=\s*\S+)*\s*$")


class BenchError(RuntimeError):
    """A run that could not be made or read, or that the bench voided."""


class LimitMiss(AssertionError):
    """A figure that was read cleanly but lies outside its limit."""


def assemble(bench: str, params: dict, cells: str | None = None, models: bool = True) -> str:
    # Models and cells go after the title line and the parameters after the body, as signoff
    # places them, so a parameter given here overrides the bench's own .param.
    lines = bench.rstrip().splitlines()
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise BenchError("bench has no title line or no .end")
    head = []
    if models:
        head += [f'.lib "{KIT / "sky130.lib.spice"}" tt', ".temp 27"]
    if cells is None:
        if not NETLIST.is_file():
            raise BenchError(f"{NETLIST} is missing; build the netlist view first")
        head.append(f'.include "{NETLIST}"')
    else:
        head.append(cells)
    values = " ".join(f"{name}={value}" for name, value in params.items())
    return "\n".join([lines[0], *head, *lines[1:-1], f".param {values}", ".end", ""])


def standard_cells() -> str:
    # signoff brings the kit's cells that a deck names; a deck run here includes the library instead
    if not STANDARD_CELLS.is_file():
        raise BenchError(f"{STANDARD_CELLS} is missing")
    return f'.include "{STANDARD_CELLS}"'


def model_cells(library: Path) -> str:
    # pre_osdi loads the library before ngspice reads the circuit. The benches' subcircuit wraps the
    # module's N instance, which takes the nets in the subcircuit's order.
    return "\n".join([".control", f"pre_osdi {library.resolve()}", ".endc",
                      ".subckt comparator inp inn out vdd vss",
                      "Ncomparator inp inn out vdd vss comparator_va",
                      ".ends comparator",
                      ".model comparator_va comparator"])


# the figures each bench gives the comparison of the model with the circuit
COMPARED = {"trip": ("trip_rise_mv", "trip_fall_mv"), "delay": ("rise_ns", "fall_ns")}


def logged_figures(bench: str) -> dict[str, float]:
    """What the kept run's extracted comparator printed on a bench at tt."""
    path = SIGNOFF_RUN / "spec" / bench / "tt" / "run.txt"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    found = figures(path.read_text())
    return {name: figure(found, name) for name in COMPARED[bench]}


def bench_figures(folder: Path, bench: str, cells: str, models: bool = True) -> dict[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    found = figures(run(folder, assemble(bench_text(bench), TYPICAL, cells=cells, models=models)))
    return {name: figure(found, name) for name in COMPARED[bench]}


def model_misses(library: Path, folder: Path, circuit: dict[str, float]) -> list[str]:
    # a model whose run the bench voids has missed the circuit as well
    from sizer.model import compare
    modelled = {}
    for bench in COMPARED:
        try:
            modelled.update(bench_figures(folder / bench, bench, model_cells(library), models=False))
        except BenchError as error:
            return [f"the model's {bench} run failed: {error}"]
    return compare(modelled, circuit)


def signoff_run(target: Path) -> Path:
    shutil.copytree(SIGNOFF_RUN, target)
    for text in target.rglob("run.txt"):
        text.rename(text.with_name("run.log"))
    return target


def bench_text(name: str) -> str:
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text()


def run(folder: Path, deck: str, timeout: float = 300) -> str:
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on this machine")
    spinit = KIT / "spinit"
    if not spinit.is_file():
        raise BenchError(f"{spinit} is missing")
    shutil.copy(spinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"ngspice ran past {timeout} s") from error
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}:\n{output[-2000:]}")
    return output


def figures(output: str) -> dict[str, list[float]]:
    # Any Error line voids the run. A line shaped like a figure must read as one.
    voids = [line.strip() for line in output.splitlines() if line.startswith("Error")]
    if voids:
        raise BenchError("run voided:\n" + "\n".join(voids))
    found: dict[str, list[float]] = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text, rest = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"unparsed line: {line!r}") from None
        if not math.isfinite(value) or not TRAILER.match(rest):
            raise BenchError(f"unparsed line: {line!r}")
        found.setdefault(name, []).append(value)
    return found


def figure(found: dict[str, list[float]], name: str) -> float:
    values = found.get(name)
    if not values:
        raise BenchError(f"figure {name} is missing")
    if len(values) > 1:
        raise BenchError(f"figure {name} is printed {len(values)} times")
    return values[0]


def waveforms(path: Path, count: int) -> tuple[np.ndarray, ...]:
    # wrdata writes a time column before each vector
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise BenchError(f"{path} holds {data.shape} values, not {count} vectors")
    return (data[:, 0], *(data[:, 2 * k + 1] for k in range(count)))


def crossing(time: np.ndarray, value: np.ndarray, level: float, rising: bool, after: float = 0.0) -> float:
    # first crossing of level after a given time, linearly interpolated
    sign = 1 if rising else -1
    above = sign * (value - level) > 0
    for k in range(1, len(time)):
        if time[k] > after and above[k] and not above[k - 1]:
            share = (level - value[k - 1]) / (value[k] - value[k - 1])
            return float(time[k - 1] + share * (time[k] - time[k - 1]))
    raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


def first_high(levels: np.ndarray, outs: np.ndarray, vdd: float) -> float:
    # Trip of a sweep or staircase from below: midway between the last low level and the first high one.
    # Out must start low, and stay high once it is high.
    if len(levels) < 2 or len(levels) != len(outs):
        raise BenchError("sweep has too few points")
    if outs[0] > 0.1 * vdd:
        raise BenchError(f"out starts at {outs[0]:.4g} V, not low")
    high = outs > vdd / 2
    if not high.any():
        raise BenchError("out never goes high")
    first = int(np.argmax(high))
    if not high[first:].all():
        raise BenchError("out goes high and then low again")
    return float((levels[first - 1] + levels[first]) / 2)


def check_close(measured: float, reference: float, tolerance: float, what: str) -> None:
    if not abs(measured - reference) <= tolerance:
        raise LimitMiss(f"{what}: {measured:.6g} against {reference:.6g}, more than {tolerance:.3g} apart")


def check_lag_ratio(readings: list[float], rising: bool, low: float = 1.5, high: float = 2.5) -> float:
    # Readings at s, s/4 and s/16. A lag growing as the square root of the rate halves its step each time.
    if len(readings) != 3:
        raise BenchError(f"need readings at three rates, got {len(readings)}")
    sign = 1 if rising else -1
    first = sign * (readings[0] - readings[1])
    second = sign * (readings[1] - readings[2])
    if not (first > 0 and second > 0):
        raise LimitMiss(f"readings do not move toward the trip as the rate falls: steps {first:.3g}, {second:.3g} V")
    ratio = first / second
    if not low <= ratio <= high:
        raise LimitMiss(f"lag steps {first * 1e6:.1f} and {second * 1e6:.1f} uV, ratio {ratio:.2f}, "
                        f"outside {low} to {high}")
    return ratio


def check_sense(out_high: float, out_low: float, vdd: float) -> None:
    if not out_high > 0.9 * vdd:
        raise LimitMiss(f"out is {out_high:.4g} V with inp above inn, not high")
    if not out_low < 0.1 * vdd:
        raise LimitMiss(f"out is {out_low:.4g} V with inp below inn, not low")
