"""Predictions of the sizing engine against ngspice: python -m sizer.checks.prediction PREDICTIONS"""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from sizer.circuit import NFET, PFET

LIMIT = 0.25
OFF_A = 1e-9
GATE_LIMIT_V = 0.050
RAIL_FRACTION = 0.10
SAMPLES = 40
SUPPLY_POINTS = 10
RUN_LIMIT_S = 300

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
STATES = ("low", "high")
REGIONS = ("saturated", "triode", "off")
PROBED = ("gm", "id", "vds", "vdsat")
KINDS = ("gm", "trip", "offset_sigma", "delay", "supply")
PREFIX = "sizer:prediction:"
REASON_COLUMN = 36

KEYS = ("generator", "netlist", "states", "trip_mv", "offset_sigma_mv", "delay_ns", "supply_ua")
STATE_KEYS = ("corner", "vdd_v", "inp_v", "inn_v", "out", "devices")

# figure: kind, unit, corners, sides (None for one number per corner)
FIGURES = {
    "trip_mv": ("trip", "mV", CORNERS, ("rise", "fall")),
    "offset_sigma_mv": ("offset_sigma", "mV", ("tt",), None),
    "delay_ns": ("delay", "ns", ("ss_cold", "ss_hot"), ("rise", "fall")),
    "supply_ua": ("supply", "uA", ("ff_hot",), ("low", "high")),
}

MOS = (NFET, PFET)
XHIGH_PO = "sky130_fd_pr__res_xhigh_po_0p35"
SOURCE_RESISTOR = re.compile(r"^XRS(_\d+)?$")
FEEDBACK_RESISTOR = re.compile(r"^XRF(_\d+)?$")

# dummies, filter capacitors and start-up carry no prediction
OUTSIDE = re.compile(r"^(MD|MCAP_|MS[123]_)")

TROUBLE = re.compile(r"error|warning|fail|abort|cannot|can't|not found|no such|unknown|singular|too small",
                     re.IGNORECASE)


class PredictionError(RuntimeError):
    pass


# predictions file

def is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def keys_match(value, where: str, keys, problems: list[str]) -> bool:
    if not isinstance(value, dict):
        problems.append(f"{where} is not an object")
        return False
    missing = [key for key in keys if key not in value]
    unknown = sorted(set(value) - set(keys))
    if missing:
        problems.append(f"{where} lacks {', '.join(missing)}")
    if unknown:
        problems.append(f"{where} has unknown {', '.join(unknown)}")
    return not missing and not unknown


def check_number(value, where: str, problems: list[str]) -> None:
    if not is_number(value):
        problems.append(f"{where} is {json.dumps(value)}, not a finite number")


def check_device(name: str, prediction, where: str, problems: list[str]) -> None:
    if not re.fullmatch(r"M\w+", name):
        problems.append(f"{where} is not a MOS instance name without its X")
        return
    if OUTSIDE.match(name):
        problems.append(f"{where} is a dummy, filter capacitor or start-up device, which are not predicted")
        return
    if not isinstance(prediction, dict):
        problems.append(f"{where} is not an object")
        return
    region = prediction.get("region")
    if region not in REGIONS:
        problems.append(f"{where}.region is {json.dumps(region)}, not one of {', '.join(REGIONS)}")
        return
    keys_match(prediction, where, ("region", "gm_us") if region == "saturated" else ("region",), problems)
    if region == "saturated" and "gm_us" in prediction:
        check_number(prediction["gm_us"], f"{where}.gm_us", problems)


def check_state(name: str, state, problems: list[str]) -> None:
    where = f"states.{name}"
    if not keys_match(state, where, STATE_KEYS, problems):
        return
    if state["corner"] != "tt":
        problems.append(f"{where}.corner is {json.dumps(state['corner'])}; the .op runs are at tt")
    if state["out"] != name:
        problems.append(f"{where}.out is {json.dumps(state['out'])}, not {json.dumps(name)}")
    for key in ("vdd_v", "inp_v", "inn_v"):
        check_number(state[key], f"{where}.{key}", problems)
    if is_number(state["vdd_v"]) and state["vdd_v"] <= 0:
        problems.append(f"{where}.vdd_v is {state['vdd_v']}, not above 0")
    devices = state["devices"]
    if not isinstance(devices, dict) or not devices:
        problems.append(f"{where}.devices is not an object of devices")
        return
    for device, prediction in devices.items():
        check_device(device, prediction, f"{where}.devices.{device}", problems)


def check_figure(key: str, value, problems: list[str]) -> None:
    _, _, corners, sides = FIGURES[key]
    if not keys_match(value, key, corners, problems):
        return
    for corner in corners:
        where = f"{key}.{corner}"
        if sides is None:
            check_number(value[corner], where, problems)
        elif keys_match(value[corner], where, sides, problems):
            for side in sides:
                check_number(value[corner][side], f"{where}.{side}", problems)


def load_predictions(path: Path) -> dict:
    try:
        text = path.read_text()
    except OSError as error:
        raise PredictionError(f"{path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise PredictionError(f"{path}: not JSON, {error}") from None

    problems = []
    if keys_match(data, "the file", KEYS, problems):
        for key in ("generator", "netlist"):
            if not isinstance(data[key], str) or not data[key]:
                problems.append(f"{key} is {json.dumps(data[key])}, not a path")
        if keys_match(data["states"], "states", STATES, problems):
            for name in STATES:
                check_state(name, data["states"][name], problems)
        for key in FIGURES:
            check_figure(key, data[key], problems)
    if problems:
        raise PredictionError(f"{path}: " + "; ".join(problems))
    return data


# netlist

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    path: str


def length_um(fields: list[str]) -> float:
    for field in fields:
        if field.upper().startswith("L="):
            return float(field[2:])
    raise PredictionError(f"{fields[0]} has no L=")


def read_netlist(text: str) -> tuple[dict[str, Device], float]:
    """Kit MOS devices by name, and the feedback divider RS / (RS + RF) at g."""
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
        raise PredictionError(f"subcircuits {sorted(blocks)}, expected input_pair and comparator")
    pair = [fields[0] for fields in blocks["comparator"] if fields[-1] == "input_pair"]
    if len(pair) != 1:
        raise PredictionError(f"{len(pair)} input_pair instances in the comparator")

    devices = {}
    for cell, prefix in (("input_pair", f"xdut.{pair[0].lower()}"), ("comparator", "xdut")):
        for fields in blocks[cell]:
            if len(fields) > 5 and fields[5] in MOS:
                name = fields[0][1:]
                devices[name] = Device(name, fields[5], f"{prefix}.{fields[0].lower()}")
    if not devices:
        raise PredictionError("no kit MOS in the netlist")

    source_um = feedback_um = 0.0
    for fields in blocks["comparator"]:
        for pattern, total in ((SOURCE_RESISTOR, "source"), (FEEDBACK_RESISTOR, "feedback")):
            if pattern.match(fields[0]):
                if len(fields) < 5 or fields[4] != XHIGH_PO:
                    raise PredictionError(f"{fields[0]} is not a {XHIGH_PO} segment")
                if total == "source":
                    source_um += length_um(fields)
                else:
                    feedback_um += length_um(fields)
    if source_um <= 0 or feedback_um <= 0:
        raise PredictionError("the netlist has no XRS and XRF_* segments to set g's nodeset from")
    return devices, source_um / (source_um + feedback_um)


def check_devices(predictions: dict, devices: dict[str, Device]) -> None:
    unknown = [f"states.{state}.devices.{name}" for state in STATES
               for name in predictions["states"][state]["devices"] if name not in devices]
    if unknown:
        raise PredictionError(f"not in the netlist: {', '.join(unknown)}")


# .op runs

def probe(device: Device, figure: str) -> str:
    return f"@m.{device.path}.m{device.model}[{figure}]"


def deck(state: dict, netlist: Path, kit: Path, devices: list[Device], divider: float) -> str:
    vdd, inp, inn = state["vdd_v"], state["inp_v"], state["inn_v"]
    out = vdd if state["out"] == "high" else 0.0
    gate = inp + (out - inp) * divider
    prints = "\n".join("print " + " ".join(probe(device, figure) for figure in PROBED) for device in devices)
    return f"""prediction check, state {state['out']} at tt, 27 C
.lib "{kit / 'sky130.lib.spice'}" tt
.temp 27
.include "{netlist.resolve()}"
Vdd vdd 0 {vdd}
Vinp inp 0 {inp}
Vinn inn 0 {inn}
Xdut inp inn out vdd 0 comparator
* res_xhigh_po has a false operating point with g far off the rails (1.8 kV in the
* high state without these nodesets), so the solution starts at the state's out and g
.nodeset v(out)={out} v(xdut.g)={gate:.6f} v(xdut.gn)={inn}
.control
set num_threads=1
op
print v(out) v(xdut.g) v(inp)
{prints}
.endc
.end
"""


def printed(log: str) -> dict[str, float]:
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(\S+) = (\S+)", line.strip())
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                values[match[1].lower()] = math.nan
    return values


def guard(state: dict, values: dict[str, float]) -> None:
    """Refuse an operating point off the state's rail or with g away from inp."""
    for name in ("v(out)", "v(xdut.g)", "v(inp)"):
        if not math.isfinite(values.get(name, math.nan)):
            raise PredictionError(f"state {state['out']}: ngspice printed no {name}")
    gate_v = values["v(xdut.g)"] - values["v(inp)"]
    if abs(gate_v) > GATE_LIMIT_V:
        raise PredictionError(f"state {state['out']}: g sits {gate_v * 1e3:+.1f} mV from inp, "
                              f"a false operating point")
    rail = state["vdd_v"] if state["out"] == "high" else 0.0
    if abs(values["v(out)"] - rail) > RAIL_FRACTION * state["vdd_v"]:
        raise PredictionError(f"state {state['out']}: out at {values['v(out)']:.3f} V, "
                              f"not within 10 % of {rail:g} V")


def region(point: dict[str, float]) -> str:
    if abs(point["id"]) <= OFF_A:
        return "off"
    if abs(point["vds"]) < abs(point["vdsat"]):
        return "triode"
    return "saturated"


def run_state(folder: Path, state: dict, netlist: Path, kit: Path, devices: list[Device],
              divider: float) -> dict[str, dict[str, float]]:
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit / "spinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck(state, netlist, kit, devices, divider))
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=RUN_LIMIT_S, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise PredictionError(f"ngspice ran past {RUN_LIMIT_S} s in {folder}") from None
    except FileNotFoundError:
        raise PredictionError("ngspice is not on this machine") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise PredictionError(f"ngspice returned {result.returncode} in {folder}")
    trouble = [line for line in log.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise PredictionError(f"ngspice printed {trouble[0].strip()!r} in {folder}")

    values = printed(log)
    guard(state, values)
    points = {}
    for device in devices:
        point = {figure: values.get(probe(device, figure).lower(), math.nan) for figure in PROBED}
        bad = [figure for figure, value in point.items() if not math.isfinite(value)]
        if bad:
            raise PredictionError(f"state {state['out']}: {device.name} has no finite {', '.join(bad)}")
        points[device.name] = point
    return points


def kit_folder() -> Path:
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    for name in ("sky130.lib.spice", "spinit"):
        if not (kit / name).is_file():
            raise PredictionError(f"no {name} in the kit at {kit}")
    return kit


def measure_states(predictions: dict, out: Path) -> tuple[dict[str, dict], list[str]]:
    """Operating points of the predicted devices by state, and what could not be measured."""
    netlist = Path(predictions["netlist"])
    try:
        text = netlist.read_text()
    except OSError as error:
        raise PredictionError(f"{netlist}: {error.strerror}") from None
    devices, divider = read_netlist(text)
    check_devices(predictions, devices)
    kit = kit_folder()

    points, problems = {}, []
    for name in STATES:
        state = predictions["states"][name]
        wanted = [devices[device] for device in state["devices"]]
        try:
            points[name] = run_state(out / f"op_{name}", state, netlist, kit, wanted, divider)
        except PredictionError as error:
            problems.append(str(error))
    return points, problems


# signoff logs

def read_log(folder: Path) -> str:
    log = folder / "run.log"
    if not folder.is_dir():
        raise PredictionError(f"no run folder {folder}")
    if not log.is_file():
        raise PredictionError(f"no {log}")
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if errors:
        raise PredictionError(f"{log}: {errors[0].strip()}")
    return text


def values_of(text: str, name: str, where: Path) -> list[float]:
    values = []
    for match in re.finditer(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE):
        try:
            value = float(match[1])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise PredictionError(f"{where}: {name} = {match[1]} is not a finite number")
        values.append(value)
    if not values:
        raise PredictionError(f"{where}: no {name}")
    return values


def last_value(folder: Path, name: str) -> float:
    return values_of(read_log(folder), name, folder / "run.log")[-1]


def offset_sigma_mv(trip: Path) -> float:
    found = sorted(folder.name for folder in trip.glob("tt_sample_*") if folder.is_dir())
    wanted = sorted(f"tt_sample_{index}" for index in range(1, SAMPLES + 1))
    if found != wanted:
        raise PredictionError(f"{trip}: {len(found)} tt_sample folders, expected tt_sample_1 to tt_sample_{SAMPLES}")
    offsets = [last_value(trip / name, "offset_mv") for name in wanted]
    return statistics.stdev(offsets)


def supply_ua(folder: Path, state: str) -> float:
    currents = values_of(read_log(folder), "current_ua", folder / "run.log")
    if len(currents) != SUPPLY_POINTS:
        raise PredictionError(f"{folder / 'run.log'}: {len(currents)} current_ua values, expected {SUPPLY_POINTS}")
    # the first point is inp 100 mV below inn, the seventh 100 mV above
    return currents[0] if state == "low" else currents[6]


def measure_signoff(signoff: Path) -> tuple[dict[str, float], list[str]]:
    """Measured figures by comparison name, and what could not be measured."""
    spec = signoff / "spec"
    readings = [(f"trip_{side}_{corner}", last_value, (spec / "trip" / corner, f"trip_{side}_mv"))
                for corner in CORNERS for side in ("rise", "fall")]
    readings.append(("offset_sigma_tt", offset_sigma_mv, (spec / "trip",)))
    readings += [(f"delay_{side}_{corner}", last_value, (spec / "delay" / corner, f"{side}_ns"))
                 for corner in ("ss_cold", "ss_hot") for side in ("rise", "fall")]
    readings += [(f"supply_{state}_ff_hot", supply_ua, (spec / "supply" / "ff_hot", state)) for state in STATES]

    measured, problems = {}, []
    for name, reading, arguments in readings:
        try:
            measured[name] = reading(*arguments)
        except PredictionError as error:
            if str(error) not in problems:
                problems.append(str(error))
    return measured, problems


# comparisons

def relative_error(predicted: float, measured: float) -> float:
    if measured == 0:
        return 0.0 if predicted == 0 else math.copysign(math.inf, predicted)
    return (predicted - measured) / abs(measured)


def number(value: float) -> str:
    return f"{value:.2f}" if abs(value) >= 0.1 or value == 0 else f"{value:.3g}"


@dataclass(frozen=True)
class Comparison:
    name: str
    kind: str
    unit: str
    predicted: float | str
    measured: float | str

    @property
    def error(self) -> float | None:
        if self.kind == "region":
            return None
        return relative_error(self.predicted, self.measured)

    @property
    def miss(self) -> bool:
        if self.kind == "region":
            return self.predicted != self.measured
        return abs(self.error) > LIMIT

    def shown(self, value) -> str:
        return value if self.kind == "region" else f"{number(value)} {self.unit}"

    def reason(self) -> str:
        text = f"predicted {self.shown(self.predicted)}, measured {self.shown(self.measured)}"
        if self.kind != "region":
            text += f", {self.error * 100:+.1f} %"
        return text


def compare_state(state: str, predicted: dict, points: dict[str, dict[str, float]]) -> list[Comparison]:
    comparisons = []
    for name, prediction in predicted.items():
        point = points[name]
        comparisons.append(Comparison(f"region_{state}_{name}", "region", "", prediction["region"], region(point)))
        # only a device predicted saturated is held to its gm, so an off device never divides by zero
        if prediction["region"] == "saturated":
            comparisons.append(Comparison(f"gm_{state}_{name}", "gm", "uS", float(prediction["gm_us"]),
                                          abs(point["gm"]) * 1e6))
    return comparisons


def compare_figures(predictions: dict, measured: dict[str, float]) -> list[Comparison]:
    comparisons = []
    for key, (kind, unit, corners, sides) in FIGURES.items():
        for corner in corners:
            for side in sides or (None,):
                name = f"{kind}_{side}_{corner}" if side else f"{kind}_{corner}"
                value = predictions[key][corner][side] if side else predictions[key][corner]
                if name in measured:
                    comparisons.append(Comparison(name, kind, unit, float(value), measured[name]))
    return comparisons


def summary(comparisons: list[Comparison]) -> dict[str, tuple[int, float, float, str]]:
    """Count, median and worst |error| with the worst's name, for each kind of figure."""
    result = {}
    for kind in KINDS:
        errors = [(abs(comparison.error), comparison.name) for comparison in comparisons if comparison.kind == kind]
        if errors:
            worst = max(errors)
            result[kind] = (len(errors), statistics.median(error for error, _ in errors), worst[0], worst[1])
    return result


# pending rows

def row_names(pending: str) -> list[str]:
    names = []
    for line in pending.splitlines():
        if line.startswith(PREFIX):
            rest = line[len(PREFIX):].split()
            names.append(rest[0] if rest else "")
    return names


def judge(comparisons: list[Comparison], pending: str) -> list[str]:
    """Disagreements between the misses and the sizer:prediction rows of pending."""
    by_name = {comparison.name: comparison for comparison in comparisons}
    misses = [comparison for comparison in comparisons if comparison.miss]
    rows = row_names(pending)
    problems = [f"{comparison.name} misses ({comparison.reason()}) and has no row {PREFIX}{comparison.name}"
                for comparison in misses if comparison.name not in rows]
    for index, name in enumerate(rows):
        if name in rows[:index]:
            problems.append(f"row {PREFIX}{name} is listed twice")
        elif name not in by_name:
            problems.append(f"row {PREFIX}{name} names no comparison")
        elif not by_name[name].miss:
            problems.append(f"row {PREFIX}{name} is no longer a miss ({by_name[name].reason()})")
    return problems


def pending_row(comparison: Comparison) -> str:
    key = PREFIX + comparison.name
    return f"{key:{REASON_COLUMN - 1}s} {comparison.reason()}" if len(key) < REASON_COLUMN - 1 \
        else f"{key}  {comparison.reason()}"


def rewrite_pending(pending: str, comparisons: list[Comparison]) -> str:
    misses = {comparison.name: comparison for comparison in comparisons if comparison.miss}
    lines, written = [], set()
    for line in pending.splitlines():
        if not line.startswith(PREFIX):
            lines.append(line)
            continue
        rest = line[len(PREFIX):].split()
        name = rest[0] if rest else ""
        if name in misses and name not in written:
            lines.append(pending_row(misses[name]))
            written.add(name)
    lines += [pending_row(comparison) for name, comparison in misses.items() if name not in written]
    return "".join(line + "\n" for line in lines)


# report

def table(comparisons: list[Comparison]) -> list[str]:
    width = max([len(comparison.name) for comparison in comparisons] + [10])
    lines = [f"{'comparison':{width}s}  {'predicted':>12s}  {'measured':>12s}  {'error':>9s}  miss"]
    for comparison in comparisons:
        error = "region" if comparison.error is None else f"{comparison.error * 100:+.1f} %"
        verdict = "miss" if comparison.miss else "ok"
        lines.append(f"{comparison.name:{width}s}  {comparison.shown(comparison.predicted):>12s}  "
                     f"{comparison.shown(comparison.measured):>12s}  {error:>9s}  {verdict}")
    lines += ["", f"{'figure':12s}  {'count':>5s}  {'median |error|':>14s}  {'worst |error|':>13s}  worst"]
    figures = summary(comparisons)
    for kind in KINDS:
        if kind in figures:
            count, median, worst, name = figures[kind]
            lines.append(f"{kind:12s}  {count:5d}  {median * 100:12.1f} %  {worst * 100:11.1f} %  {name}")
        else:
            lines.append(f"{kind:12s}  {0:5d}  {'-':>14s}  {'-':>13s}")
    return lines


def record(path: Path, comparisons: list[Comparison]) -> None:
    rows = [{"name": comparison.name, "kind": comparison.kind, "unit": comparison.unit,
             "predicted": comparison.predicted, "measured": comparison.measured,
             "error": comparison.error if comparison.error is None or math.isfinite(comparison.error) else None,
             "miss": comparison.miss} for comparison in comparisons]
    path.write_text(json.dumps(rows, indent=1) + "\n")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sizer.checks.prediction",
                                     description="compare the sizing engine's predictions with ngspice")
    parser.add_argument("predictions", type=Path)
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff/comparator"))
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--out", type=Path, default=Path("build/prediction"))
    parser.add_argument("--write-pending", action="store_true",
                        help="rewrite the sizer:prediction rows of the pending file to the current misses")
    args = parser.parse_args(argv)

    # inputs
    try:
        predictions = load_predictions(args.predictions)
        pending = args.pending.read_text()
    except PredictionError as error:
        print(f"prediction: ERROR {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"prediction: ERROR {args.pending}: {error.strerror}", file=sys.stderr)
        return 2

    # measurements
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        points, problems = measure_states(predictions, args.out)
    except PredictionError as error:
        print(f"prediction: ERROR {error}", file=sys.stderr)
        return 2
    measured, signoff_problems = measure_signoff(args.signoff)
    problems += signoff_problems

    # comparisons
    comparisons = []
    for state in STATES:
        if state in points:
            comparisons += compare_state(state, predictions["states"][state]["devices"], points[state])
    comparisons += compare_figures(predictions, measured)
    misses = [comparison for comparison in comparisons if comparison.miss]
    report = table(comparisons) + [""]
    record(args.out / "comparisons.json", comparisons)

    # verdict
    if problems:
        report += [f"not measured: {problem}" for problem in problems]
        report.append(f"prediction: ERROR, measurements that could not be made: {len(problems)}; no verdict")
        status = 2
    elif args.write_pending:
        args.pending.write_text(rewrite_pending(pending, comparisons))
        report.append(f"prediction: misses written to {args.pending}: {len(misses)} of {len(comparisons)} comparisons")
        status = 0
    else:
        disagreements = judge(comparisons, pending)
        report += disagreements
        if disagreements:
            report.append(f"prediction: FAIL, disagreements with {args.pending}: {len(disagreements)}")
            status = 1
        else:
            report.append(f"prediction: pass, misses listed in {args.pending}: {len(misses)} of "
                          f"{len(comparisons)} comparisons")
            status = 0
    print("\n".join(report))
    (args.out / "report.txt").write_text("\n".join(report) + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
