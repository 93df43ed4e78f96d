"""Verilog-A model of the comparator, its figures and the OpenVAF call.

python -m sizer.model designs/comparator.py build writes build/model/comparator.va and compiles it
into build/model/comparator.osdi.
"""

from __future__ import annotations

import argparse
import csv
import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

from sizer.comparator import PORTS

MODULE = "comparator"
CORNER = "tt"

# where signoff run signoff/comparator.toml leaves its run, under the build folder
SIGNOFF_RUN = Path("signoff") / "comparator"

# the model against the circuit, on the same bench at one corner
TRIP_TOLERANCE_MV = 0.5
DELAY_TOLERANCE = 0.25

# values.csv and the run logs print the same figures, rounded differently
AGREEMENT = 0.01

# The output stage is held at 100 ohm, so the 100 fF load adds about 10 ps to an edge and the
# decision node carries the whole delay.
OUTPUT_OHM = 100.0

# The trip is spread over 20 uV of input, so the switching node stays smooth for the solver and
# the trip lands about 25 uV early, well inside the comparison's 0.5 mV.
INPUT_WIDTH_V = 20e-6


class ModelError(RuntimeError):
    """Figures that can't be read, or a model that can't be written or compiled."""


@dataclass(frozen=True)
class Figures:
    """What the model is written from, at one corner, with the lines that name the source."""

    corner: str
    trip_rise_mv: float
    trip_fall_mv: float
    delay_rise_ns: float
    delay_fall_ns: float
    supply_ua: float
    feedback_ohm: float
    source: tuple[str, ...]


# figures of the sized object

def sized_figures(design: Path, build: Path, corner: str = CORNER) -> Figures:
    """The engine's trip points and delays, with the static supply current and the feedback resistance."""
    from sizer import sizing
    from sizer.build import load_spec
    from sizer.circuit import RES_XHIGH
    from sizer.gmid import Tables
    from sizer.passives import Passives

    spec = load_spec(design)
    names = tuple(entry.name for entry in spec.corners)
    if corner not in names:
        raise ModelError(f"no corner {corner} in {design}, only {', '.join(names)}")
    record = build / "sizing" / "choice.json"
    try:
        choice = sizing.load_choice(record)
    except (FileNotFoundError, ValueError) as error:
        raise ModelError(str(error)) from None
    tables = Tables.load(build / "gmid")
    passives = Passives.load(build / "gmid", names)
    models = sizing.Models(sizing.tuned(spec, choice), tables, passives)
    comparator = sizing.sized(spec, tables, choice)
    spread = models.reference_spread(choice.ratio)

    rise_mv, fall_mv = models.trip_points_mv(comparator, corner)
    delay = models.delay_ns(comparator, corner, spread)
    core = comparator.core
    feedback = (core.series_ohms * passives.factor(RES_XHIGH, corner, core.series_length_um)
                + core.feedback_ohms * passives.factor(RES_XHIGH, corner, core.feedback_length_um))
    return Figures(
        corner=corner,
        trip_rise_mv=float(rise_mv),
        trip_fall_mv=float(fall_mv),
        delay_rise_ns=float(delay["rise"]),
        delay_fall_ns=float(delay["fall"]),
        supply_ua=float(models.supply_ua(comparator, corner, spread, out_high=False)),
        feedback_ohm=float(feedback),
        source=(f"Trip points and delays at {corner} from the sizing engine ({record.as_posix()}), "
                f"no signoff run.",),
    )


# figures of a signoff run

def run_figures(run: Path, sized: Figures) -> Figures:
    """The sized figures with the trip points and delays that a finished signoff run measured.

    values.csv gives the hysteresis and both delays at the corner, the trip and delay run logs the
    figures they print; the two must agree.
    """
    corner = sized.corner
    verdict, commit = _report(run)
    rows, netlist = _values(run / "spec" / "values.csv", corner)
    trip_log = run / "spec" / "trip" / corner / "run.log"
    delay_log = run / "spec" / "delay" / corner / "run.log"
    trip = _log(trip_log, ("trip_rise_mv", "trip_fall_mv"))
    delay = _log(delay_log, ("rise_ns", "fall_ns"))

    hysteresis = trip["trip_rise_mv"] - trip["trip_fall_mv"]
    if abs(hysteresis - rows["hysteresis"]) > AGREEMENT:
        raise ModelError(f"{trip_log} gives a hysteresis of {hysteresis:.4f} mV, "
                         f"values.csv {rows['hysteresis']:.4f} mV at {corner}")
    for edge in ("rise", "fall"):
        if abs(delay[f"{edge}_ns"] - rows[f"delay_{edge}"]) > AGREEMENT:
            raise ModelError(f"{delay_log} gives {edge}_ns = {delay[f'{edge}_ns']}, "
                             f"values.csv delay_{edge} = {rows[f'delay_{edge}']} at {corner}")

    named = f"commit {commit}" if commit else "no commit in its report.json"
    return replace(
        sized,
        trip_rise_mv=trip["trip_rise_mv"],
        trip_fall_mv=trip["trip_fall_mv"],
        delay_rise_ns=rows["delay_rise"],
        delay_fall_ns=rows["delay_fall"],
        source=(f"Trip points and delays at {corner} from the signoff run {run.as_posix()},",
                f"verdict {verdict}, {named}, measured on its {netlist} netlist."),
    )


def _report(run: Path) -> tuple[str, str | None]:
    path = run / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}; {run} holds no finished signoff run") from None
    except ValueError as error:
        raise ModelError(f"{path}: not a signoff report ({error})") from None
    verdict = report.get("verdict") if isinstance(report, dict) else None
    if not isinstance(verdict, str) or not verdict:
        raise ModelError(f"{path}: no verdict")
    commit = report.get("commit")
    return verdict, commit if isinstance(commit, str) and commit else None


def _values(path: Path, corner: str) -> tuple[dict[str, float], str]:
    """The corner's hysteresis and delays from signoff's table of values, and the netlist they ran on."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}; the signoff run is incomplete") from None
    try:
        table = list(csv.DictReader(text.splitlines()))
    except csv.Error as error:
        raise ModelError(f"{path}: not signoff's table of values ({error})") from None
    if not table or not {"row", "where", "value", "unit"} <= set(table[0]):
        raise ModelError(f"{path}: not signoff's table of values (no row, where, value and unit columns)")

    found, netlists = {}, set()
    for name, unit in (("hysteresis", "mV"), ("delay_rise", "ns"), ("delay_fall", "ns")):
        matches = [entry for entry in table if entry["row"] == name and entry["where"] == corner]
        if len(matches) != 1:
            raise ModelError(f"{path}: {len(matches)} rows of {name} at {corner}, not 1")
        entry = matches[0]
        if entry["unit"] != unit:
            raise ModelError(f"{path}: {name} at {corner} is in {entry['unit']!r}, not {unit}")
        found[name] = _number(entry["value"], f"{path}: {name} at {corner}")
        netlists.add(entry.get("netlist") or "unnamed")
    return found, "/".join(sorted(netlists))


def _log(path: Path, names: tuple[str, ...]) -> dict[str, float]:
    """Figures a bench printed once each; a log with an Error line was voided by its bench."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}; the signoff run is incomplete") from None
    voids = [line.strip() for line in text.splitlines() if line.startswith("Error")]
    if voids:
        raise ModelError(f"{path}: the run was voided: {voids[0]}")
    found = {}
    for name in names:
        printed = re.findall(rf"^\s*{name}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
        if len(printed) != 1:
            raise ModelError(f"{path}: {name} printed {len(printed)} times, not once")
        found[name] = _number(printed[0], f"{path}: {name}")
    return found


def _number(text, where: str) -> float:
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise ModelError(f"{where} reads {text!r}, not a number")
    return value


# the Verilog-A text

def verilog_a(figures: Figures, design: str = "designs/comparator.py", ports: tuple[str, ...] = PORTS) -> str:
    pins = ", ".join(ports)
    header = [f"// {MODULE}: generated by sizer/model.py from {design}, do not edit",
              f"// Behavioural model of the hysteretic comparator at {figures.corner}, compiled by OpenVAF.",
              *(f"// {line}" for line in figures.source),
              "// Supply current and feedback resistance from the sized object."]
    body = f"""
`include "disciplines.vams"

module {MODULE}({pins});
    inout {pins};
    electrical {pins};
    electrical decision;

    // trip points of inp - inn, V
    parameter real trip_rise = {_si(figures.trip_rise_mv * 1e-3)};
    parameter real trip_fall = {_si(figures.trip_fall_mv * 1e-3)};

    // step at inp to out at half the supply, s
    parameter real delay_rise = {_si(figures.delay_rise_ns * 1e-9)} from (0:inf);
    parameter real delay_fall = {_si(figures.delay_fall_ns * 1e-9)} from (0:inf);

    // static draw with out low, A
    parameter real supply_current = {_si(figures.supply_ua * 1e-6)};

    // RS and RF in series from inp to out, ohm
    parameter real feedback_resistance = {_si(figures.feedback_ohm)} from (0:inf);

    parameter real output_resistance = {_si(OUTPUT_OHM)} from (0:inf);
    parameter real input_width = {_si(INPUT_WIDTH_V)} from (0:inf);

    real held, threshold, target, lag;

    analog begin
        // trip of the present state
        held = 0.5 * (1 + tanh((V(decision) - 0.5) / 0.05));
        threshold = trip_fall + (trip_rise - trip_fall) * (1 - held);
        target = 0.5 * (1 + tanh((V(inp, inn) - threshold) / input_width));

        // decision node, halfway after each edge's delay
        lag = (delay_fall + (delay_rise - delay_fall) * 0.5 * (1 + tanh((target - V(decision)) / 0.01))) / ln(2);
        I(decision) <+ V(decision) - target;
        I(decision) <+ lag * ddt(V(decision));

        // output stage to the rails
        I(vdd, out) <+ V(vdd, out) * V(decision) / output_resistance;
        I(out, vss) <+ V(out, vss) * (1 - V(decision)) / output_resistance;

        // supply and feedback
        I(vdd, vss) <+ supply_current;
        I(inp, out) <+ V(inp, out) / feedback_resistance;
    end
endmodule
"""
    return "\n".join(header) + "\n" + body


def _si(value: float) -> str:
    return f"{value:.6g}"


# pins against the subcircuit

def module_pins(text: str) -> tuple[str, ...]:
    match = re.search(rf"^\s*module\s+{MODULE}\s*\(([^)]*)\)\s*;", text, re.MULTILINE)
    if not match:
        raise ModelError(f"no module {MODULE} in the model")
    return tuple(pin.strip() for pin in match[1].split(","))


def subcircuit_pins(text: str) -> tuple[str, ...]:
    match = re.search(rf"^\.subckt\s+{MODULE}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ModelError(f"no subcircuit {MODULE} in the netlist")
    return tuple(match[1].split())


def check_pins(model_text: str, netlist_text: str) -> None:
    model, subcircuit = module_pins(model_text), subcircuit_pins(netlist_text)
    if model != subcircuit:
        raise ModelError(f"the model's pins ({' '.join(model)}) are not the subcircuit's ({' '.join(subcircuit)})")


# the model against the circuit

def compare(model: dict[str, float], circuit: dict[str, float]) -> list[str]:
    """Each of the circuit's figures that the model misses: trip points by 0.5 mV, delays by 25 %."""
    misses = []
    for name, measured in circuit.items():
        if name not in model:
            misses.append(f"{name}: the model's run prints none")
            continue
        modelled = model[name]
        if name.endswith("_mv"):
            apart = abs(modelled - measured)
            if not apart <= TRIP_TOLERANCE_MV:
                misses.append(f"{name}: model {modelled:.4f} mV, circuit {measured:.4f} mV, "
                              f"{apart:.4f} mV apart, more than {TRIP_TOLERANCE_MV} mV")
        elif name.endswith("_ns"):
            error = abs(modelled - measured) / abs(measured)
            if not error <= DELAY_TOLERANCE:
                misses.append(f"{name}: model {modelled:.2f} ns, circuit {measured:.2f} ns, "
                              f"{error * 100:.1f} % apart, more than {DELAY_TOLERANCE * 100:.0f} %")
        else:
            raise ValueError(f"no tolerance for {name}")
    return misses


# writing and compiling

def write_model(design: Path, build: Path, corner: str = CORNER, run: Path | None = None, sized_only: bool = False,
                out: Path | None = None) -> tuple[Path, Figures]:
    """Write the model from the sized object and, unless sized_only, a signoff run.

    Without run, the run in build/signoff/comparator is taken once it holds report.json; signoff
    empties that folder as each run starts. Every figure is read before the file is written.
    """
    figures = sized_figures(design, build, corner)
    if not sized_only:
        if run is None and (build / SIGNOFF_RUN / "report.json").is_file():
            run = build / SIGNOFF_RUN
        if run is not None:
            figures = run_figures(run, figures)
    path = build / "model" / f"{MODULE}.va" if out is None else out
    _replace(path, verilog_a(figures, design.as_posix()))
    return path, figures


def _replace(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


def find_compiler(openvaf: str = "openvaf") -> str:
    found = shutil.which(openvaf)
    if found is None:
        raise ModelError(f"OpenVAF is not on this machine ({openvaf} not found); the model can't be compiled")
    return found


def compile_model(source: Path, compiler: str) -> Path:
    """source.osdi beside source; nothing is left there when OpenVAF fails."""
    target = source.with_suffix(".osdi")
    partial = target.with_name(target.name + ".partial")
    # OpenVAF tunes for the CPU it runs on unless told otherwise, and the library must load on any machine
    command = [compiler, "--target_cpu", "generic", "-o", str(partial), str(source)]
    try:
        finished = subprocess.run(command, capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        partial.unlink(missing_ok=True)
        raise ModelError(f"OpenVAF ran past 300 s on {source}") from None
    if finished.returncode != 0 or not partial.is_file():
        partial.unlink(missing_ok=True)
        output = (finished.stdout + finished.stderr).strip()
        raise ModelError(f"OpenVAF could not compile {source}:\n{output[-2000:]}")
    os.replace(partial, target)
    return target


def main() -> int:
    parser = argparse.ArgumentParser(prog="python -m sizer.model")
    parser.add_argument("design", type=Path)
    parser.add_argument("build", type=Path)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--run", type=Path, help="a finished signoff run (default: build/signoff/comparator once "
                                                 "it holds report.json)")
    parser.add_argument("--sized-only", action="store_true", help="every figure from the sized object")
    parser.add_argument("--openvaf", default="openvaf", help="the compiler, by name or path")
    arguments = parser.parse_args()

    folder = arguments.build / "model"
    for stale in (folder / f"{MODULE}.va", folder / f"{MODULE}.osdi"):
        stale.unlink(missing_ok=True)
    try:
        compiler = find_compiler(arguments.openvaf)
        source, figures = write_model(arguments.design, arguments.build, arguments.corner, arguments.run,
                                      arguments.sized_only)
        library = compile_model(source, compiler)
    except ModelError as error:
        print(f"model: {error}")
        return 1

    print(f"model: {source} and {library} at {figures.corner}: trip points {figures.trip_rise_mv:+.4f} and "
          f"{figures.trip_fall_mv:+.4f} mV, delays {figures.delay_rise_ns:.2f} and {figures.delay_fall_ns:.2f} ns, "
          f"{figures.supply_ua:.2f} uA, feedback {figures.feedback_ohm / 1e3:.1f} kohm")
    for line in figures.source:
        print(f"  {line}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
