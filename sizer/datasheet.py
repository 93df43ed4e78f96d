"""Datasheet of the comparator from the sized object and a signoff run: python -m sizer.datasheet [RUN]"""

from __future__ import annotations

import argparse
import csv
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from sizer import sizing
from sizer.build import load_spec
from sizer.circuit import RES_XHIGH
from sizer.comparator import PORTS, Comparator
from sizer.gmid import TableError, Tables
from sizer.passives import Passives
from sizer.spec import ComparatorSpec, Row, SpecError

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "sizer/datasheet.py"
NAME = "comparator"

COLUMNS = ("row", "where", "value", "unit", "netlist")
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL")
UNITS = {"uA": "µA", "um2": "µm²"}
MINUS = "\u2212"
# where the delay bench starts each step, below vcm for the rising edge and above it for the falling one
DELAY_STEP_FROM_MV = 50

# signoff's note on each stretch row, which gates nothing and so has no item
STRETCH_NOTE = re.compile(r"^stretch row (\S+), (met|missed|not measured|measured)(?: on the schematic)?: ")
WHERE = re.compile(r"^(?P<condition>.+?)(?:, (?P<statistic>\S+) of (?P<count>\d+) samples| sample (?P<sample>\d+))?$")
ITEM_STATUS = {"pass": "met", "fail": "missed", "error": "not measured"}

DIRECTIONS = {"inp": "input", "inn": "input", "out": "output", "vdd": "supply", "vss": "ground"}

# trip figures of the histogram, in the order they sit on the input axis
TRIP_FIGURES = (("trip_fall_mv", "falling trip"), ("offset_mv", "offset"), ("trip_rise_mv", "rising trip"))


class DatasheetError(RuntimeError):
    pass


# numbers and units

def number(value: float) -> str:
    """Four significant digits, trailing zeros dropped, with a true minus sign."""
    if value == 0:
        return "0"
    decimals = max(0, 3 - math.floor(math.log10(abs(value))))
    text = f"{abs(value):.{decimals}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return (MINUS if value < 0 else "") + text


def unit(name: str) -> str:
    return UNITS.get(name, name)


def quantity(value: float, name: str) -> str:
    return f"{number(value)} {unit(name)}"


def resistance(ohms: float) -> str:
    return quantity(ohms / 1e6, "MΩ") if ohms >= 1e6 else quantity(ohms / 1e3, "kΩ")


def percent(value: float | None) -> str:
    if value is None:
        return ""
    text = f"{abs(value):.0f}" if abs(value) >= 10 else f"{abs(value):.1f}"
    return (MINUS if value < 0 else "") + text + " %"


def limits(row: Row) -> str:
    if row.minimum is not None and row.maximum is not None:
        return f"{quantity(row.minimum, row.unit)} to {quantity(row.maximum, row.unit)}"
    if row.maximum is not None:
        return f"at most {quantity(row.maximum, row.unit)}"
    return f"at least {quantity(row.minimum, row.unit)}"


# margins

def distances(row: Row, value: float) -> list[tuple[float, float]]:
    """(distance inside the limit, limit) for each limit of the row; negative outside."""
    return [(sign * (value - bar), bar) for sign, bar in ((1, row.minimum), (-1, row.maximum)) if bar is not None]


def margin(row: Row, value: float) -> float:
    """Distance to the nearer limit in the row's unit, as signoff takes it to pick a worst."""
    return min(distance for distance, _ in distances(row, value))


def margin_percent(row: Row, value: float) -> float | None:
    """Distance to the nearer limit as a percentage of that limit; none against a limit of zero."""
    distance, bar = min(distances(row, value))
    return None if bar == 0 else 100 * distance / abs(bar)


# readings of values.csv

@dataclass(frozen=True)
class Reading:
    row: str
    condition: str
    detail: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self) -> str:
        return self.condition.split()[0]


def read_values(path: Path, rows: dict[str, Row]) -> dict[str, list[Reading]]:
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    table = csv.DictReader(text.splitlines())
    missing = [column for column in COLUMNS if column not in (table.fieldnames or [])]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")

    readings: dict[str, list[Reading]] = {}
    for line, entry in enumerate(table, start=2):
        where = f"{path} line {line}"
        if None in entry or any(entry[column] is None for column in COLUMNS):
            raise DatasheetError(f"{where}: expected {len(COLUMNS)} fields")
        name = entry["row"]
        if name not in rows:
            raise DatasheetError(f"{where}: row {name!r} is not in the configuration")
        try:
            value = float(entry["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{where}: value {entry['value']!r} of {name} is not a finite number")
        if entry["unit"] != rows[name].unit:
            raise DatasheetError(f"{where}: {name} is in {entry['unit']!r}, the configuration says {rows[name].unit!r}")
        match = WHERE.match(entry["where"])
        if not match or not entry["netlist"]:
            raise DatasheetError(f"{where}: unparsed where {entry['where']!r} or empty netlist")
        if match["sample"]:
            detail = f"sample {match['sample']}"
        elif match["statistic"]:
            detail = f"{match['statistic']} of {match['count']} samples"
        else:
            detail = ""
        readings.setdefault(name, []).append(
            Reading(name, match["condition"], detail, value, entry["unit"], entry["netlist"]))
    return readings


def condition_key(condition: str, corners: list[str]) -> tuple:
    corner, _, settings = condition.partition(" ")
    return (corners.index(corner) if corner in corners else len(corners), corner, settings)


def worst(row: Row, readings: list[Reading], corners: list[str]) -> Reading:
    """The reading nearest its limit or furthest past it, the same whatever the order of values.csv."""
    return min(readings, key=lambda reading: (margin(row, reading.value),
                                              condition_key(reading.condition, corners), reading.detail))


def by_condition(row: Row, readings: list[Reading], corners: list[str]) -> list[Reading]:
    """The worst reading at each condition, conditions in the order of the corners."""
    groups: dict[str, list[Reading]] = {}
    for reading in readings:
        groups.setdefault(reading.condition, []).append(reading)
    return [worst(row, groups[condition], corners)
            for condition in sorted(groups, key=lambda condition: condition_key(condition, corners))]


# report.json

@dataclass(frozen=True)
class Report:
    name: str
    version: str
    verdict: str
    commit: str | None
    inputs: dict
    items: dict[str, dict]
    stretch: dict[str, str]
    figures: dict
    unmet: list[tuple[str, str, bool]]
    not_run: list[str]


def read_report(path: Path) -> Report:
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None

    def garbled(what: str) -> DatasheetError:
        return DatasheetError(f"{path}: {what}; not a signoff report")

    if not isinstance(data, dict):
        raise garbled("not an object")
    if data.get("verdict") not in VERDICTS:
        raise garbled(f"verdict {data.get('verdict')!r} is none of {', '.join(VERDICTS)}")
    for key, kind in (("name", str), ("version", str), ("figures", dict), ("checks", dict), ("inputs", dict),
                      ("not_run", list)):
        if not isinstance(data.get(key), kind):
            raise garbled(f"no {key}")
    checks = data["checks"]
    for check, result in checks.items():
        if not (isinstance(result, dict) and isinstance(result.get("items"), list)
                and isinstance(result.get("notes"), list)
                and all(isinstance(item, dict) and isinstance(item.get("name"), str)
                        and isinstance(item.get("status"), str) for item in result["items"])):
            raise garbled(f"check {check} has no list of items and notes")
    if "spec" not in checks:
        raise garbled("no spec check")

    stretch = {}
    for note in checks["spec"]["notes"]:
        if match := STRETCH_NOTE.match(str(note)):
            stretch[match[1]] = match[2]
    unmet = [(check, item["name"], "pending" in item) for check, result in checks.items()
             for item in result["items"] if item["status"] != "pass"]
    commit = data["inputs"].get("commit")
    return Report(data["name"], data["version"], data["verdict"], commit if isinstance(commit, str) else None,
                  data["inputs"], {item["name"]: item for item in checks["spec"]["items"]}, stretch,
                  data["figures"], unmet, [str(name) for name in data["not_run"]])


def compare_build(inputs: dict, build: Path) -> list[str]:
    """The run's netlists that the build folder holds otherwise; GDS files carry a date, so they are not compared."""
    differ = []
    for path, digest in sorted(inputs.items()):
        if path.startswith("build/netlist/"):
            local = build / path.removeprefix("build/")
            if not local.is_file() or hashlib.sha256(local.read_bytes()).hexdigest() != digest:
                differ.append(path)
    return differ


def compare_inputs(commit: str, inputs: dict, root: Path) -> list[str] | None:
    """The run's inputs that the commit holds otherwise, or None where git does not know the commit."""
    try:
        listing = subprocess.run(["git", "-C", str(root), "ls-tree", "-r", "--name-only", commit],
                                 capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return None
    tracked = set(listing.splitlines())
    differ = []
    for path, digest in sorted(inputs.items()):
        if path in tracked:
            content = subprocess.run(["git", "-C", str(root), "show", f"{commit}:{path}"],
                                     capture_output=True, check=True).stdout
            if hashlib.sha256(content).hexdigest() != digest:
                differ.append(path)
    return differ


# configuration and pending

def read_rows(config: Path) -> dict[str, Row]:
    """Rows of the signoff configuration, its included limits first, as the specification's Row."""
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
        entries = []
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            with open(ROOT / name, "rb") as handle:
                entries += tomllib.load(handle).get("spec", [])
        entries += data.get("spec", [])
        rows = [Row(entry["name"], entry["figure"], entry["unit"], entry.get("about", ""),
                    minimum=entry.get("min"), maximum=entry.get("max"), cell=entry.get("cell"),
                    samples=entry.get("samples"), statistic=entry.get("statistic"),
                    corners=tuple(entry["corners"]) if "corners" in entry else None,
                    at=tuple((key, tuple(value) if isinstance(value, list) else (value,))
                             for key, value in entry.get("at", {}).items()) or None,
                    stretch=entry.get("stretch", False))
                for entry in entries]
    except OSError as error:
        raise DatasheetError(f"{error.filename}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError, SpecError) as error:
        raise DatasheetError(f"{config}: rows can't be read ({error})") from None
    return {row.name: row for row in rows}


def pending_items(path: Path, name: str) -> list[str]:
    """Item patterns of the spec rows under this configuration's name in the pending list."""
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    patterns = []
    for line in text.splitlines():
        words = line.split()
        if not words or line.lstrip().startswith("#"):
            continue
        owner, check, item = (words[0].split(":", 2) + ["", ""])[:3]
        if check == "spec" and matches(owner, name):
            patterns.append(item or "*")
    return patterns


def matches(pattern: str, name: str) -> bool:
    """Only * is special, as in signoff's pending list."""
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


# the sized object

@dataclass(frozen=True)
class Sized:
    spec: ComparatorSpec
    comparator: Comparator
    passives: Passives

    def series_ohms(self, corner: str) -> float:
        core = self.comparator.core
        return core.series_ohms * self.passives.factor(RES_XHIGH, corner, core.series_length_um)

    def feedback_ohms(self, corner: str) -> float:
        core = self.comparator.core
        return core.feedback_ohms * self.passives.factor(RES_XHIGH, corner, core.feedback_length_um)


def load_sized(design: Path, build: Path) -> Sized:
    try:
        spec = load_spec(design)
        tables = Tables.load(build / "gmid")
        passives = Passives.load(build / "gmid", tuple(corner.name for corner in spec.corners))
        comparator = sizing.sized(spec, tables, sizing.load_choice(build / "sizing" / "choice.json"))
    except (SpecError, TableError, FileNotFoundError, ValueError) as error:
        raise DatasheetError(f"the sized comparator can't be loaded: {error}") from None
    if spec.core != "B":
        raise DatasheetError(f"the datasheet describes core B, the design chose core {spec.core}")
    if tuple(DIRECTIONS) != PORTS:
        raise DatasheetError(f"the comparator's ports {', '.join(PORTS)} are not those the datasheet describes")
    return Sized(spec, comparator, passives)


# what the run says of each row

@dataclass(frozen=True)
class Line:
    row: Row
    status: str
    conditions: list[Reading]
    worst: Reading | None


def judge_rows(rows: dict[str, Row], values: dict[str, list[Reading]], report: Report, pending: list[str],
               corners: list[str]) -> list[Line]:
    lines = []
    for row in rows.values():
        readings = values.get(row.name, [])
        listed = any(matches(pattern.split("/")[0], row.name) for pattern in pending)
        if row.stretch:
            if row.name not in report.stretch:
                raise DatasheetError(f"report.json says nothing of the stretch row {row.name}")
            word = report.stretch[row.name]
            measured = word != "not measured"
        else:
            if row.name not in report.items:
                raise DatasheetError(f"report.json has no item of the row {row.name}")
            item = report.items[row.name]
            word = ITEM_STATUS.get(item["status"], item["status"])
            listed = listed or "pending" in item
            measured = True
        if measured and not readings:
            raise DatasheetError(f"values.csv has no value of the row {row.name}")

        status = ("pending" if listed else word) + " (stretch)" * row.stretch
        found = worst(row, readings, corners) if readings else None
        figure = report.figures.get(f"spec.{row.name}")
        if found and not (isinstance(figure, (int, float)) and math.isclose(figure, found.value, rel_tol=1e-9)):
            raise DatasheetError(f"the worst of {row.name} in values.csv, {found.value:g}, is not the "
                                 f"figure {figure!r} of report.json; the two are not of one run")
        lines.append(Line(row, status, by_condition(row, readings, corners) if readings else [], found))
    return lines


# plots

@dataclass(frozen=True)
class PlotData:
    trips: dict[str, dict[str, list[float]]]
    parked: dict[str, tuple[float, float]]
    bounce: dict[str, tuple[float, float]]


def printed(folder: Path, name: str) -> list[float]:
    """Every value of a figure that a run printed, in order."""
    log = folder / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"{log}: {error.strerror}") from None
    values = []
    for word in re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE):
        try:
            values.append(float(word))
        except ValueError:
            values.append(math.nan)
    if not values or not all(map(math.isfinite, values)):
        raise DatasheetError(f"{log}: no {name}, or one that is not a finite number")
    return values


def histogram_corners(by_name: dict[str, Line]) -> list[str]:
    """tt and the worst corner of each offset row."""
    return list(dict.fromkeys(["tt"] + [by_name[name].worst.corner for name in ("offset_spread", "offset_sigma")]))


def read_plot_data(run: Path, by_name: dict[str, Line], corners: list[str]) -> PlotData:
    spec = run / "spec"
    count = by_name["offset_spread"].row.samples
    trips = {corner: {name: [printed(spec / "trip" / f"{corner}_sample_{index}", name)[-1]
                             for index in range(1, count + 1)]
                      for name, _ in TRIP_FIGURES}
             for corner in histogram_corners(by_name)}

    # the supply bench parks three times beside each trip point, and the plot takes the largest
    parked = {corner: (max(printed(spec / "supply" / corner, "parked_rise_ua")),
                       max(printed(spec / "supply" / corner, "parked_fall_ua"))) for corner in corners}
    bounce = {corner: (printed(spec / "bounce" / corner, "shift_in_phase_mv")[-1],
                       printed(spec / "bounce" / corner, "shift_antiphase_mv")[-1]) for corner in corners}
    return PlotData(trips, parked, bounce)


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is missing: install the doc extra (.venv/bin/pip install -e \".[doc]\") "
                             "or write with --no-plots") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def draw(plt, folder: Path, data: PlotData, by_name: dict[str, Line], corners: list[str], run_name: str) -> None:
    folder.mkdir(parents=True)
    footer = f"{GENERATOR}, {run_name}"
    positions = range(len(corners))

    def finish(figure, name: str) -> None:
        figure.text(0.99, 0.01, footer, ha="right", va="bottom", fontsize=7, color="0.4")
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        figure.savefig(folder / name, dpi=120)
        plt.close(figure)

    def limit_and_legend(axes, row: Row) -> None:
        for bar in (row.minimum, row.maximum):
            if bar is not None:
                axes.axhline(bar, color="tab:red", linestyle="--", linewidth=1,
                             label=f"limit {quantity(bar, row.unit)}")
        axes.set_ylim(0, 1.3 * max(bar for bar in (row.minimum, row.maximum) if bar is not None))
        axes.legend(fontsize=8, loc="upper left", ncols=3)

    # trip points and offset
    figure, panels = plt.subplots(1, len(data.trips), figsize=(4 * len(data.trips), 3.6), sharey=True, squeeze=False)
    for axes, (corner, figures) in zip(panels[0], data.trips.items()):
        values = [value for name, _ in TRIP_FIGURES for value in figures[name]]
        bins = [0.5 * step for step in range(math.floor(2 * min(values)), math.ceil(2 * max(values)) + 1)]
        for name, label in TRIP_FIGURES:
            axes.hist(figures[name], bins=bins, alpha=0.7, label=label)
        axes.set_title(f"{corner}, {len(figures['offset_mv'])} samples")
        axes.set_xlabel("inp − inn (mV)")
    panels[0][0].set_ylabel("samples")
    panels[0][0].legend(fontsize=8)
    finish(figure, "offset.png")

    # delay
    figure, axes = plt.subplots(figsize=(7, 3.8))
    for shift, name, label in ((-0.2, "delay_rise", "rising"), (0.2, "delay_fall", "falling")):
        by_corner = {reading.condition: reading.value for reading in by_name[name].conditions}
        axes.bar([index + shift for index in positions], [by_corner[corner] for corner in corners], 0.4, label=label)
    limit_and_legend(axes, by_name["delay_rise"].row)
    axes.set_xticks(list(positions), corners)
    axes.set_ylabel("delay (ns)")
    finish(figure, "delay.png")

    # supply at the parked points
    figure, axes = plt.subplots(figsize=(7, 3.8))
    for shift, side, label in ((-0.2, 0, "parked before the rising trip"), (0.2, 1, "parked before the falling trip")):
        axes.bar([index + shift for index in positions], [data.parked[corner][side] for corner in corners], 0.4,
                 label=label)
    limit_and_legend(axes, by_name["supply_current"].row)
    axes.set_xticks(list(positions), corners)
    axes.set_ylabel("supply current (µA)")
    finish(figure, "supply.png")

    # bounce shift
    figure, axes = plt.subplots(figsize=(7, 3.8))
    for shift, side, label in ((-0.2, 0, "in phase"), (0.2, 1, "in antiphase")):
        bars = axes.bar([index + shift for index in positions], [data.bounce[corner][side] for corner in corners],
                        0.4, label=label)
        axes.bar_label(bars, fmt="%.3g", fontsize=7)
    limit_and_legend(axes, by_name["bounce_shift"].row)
    axes.set_xticks(list(positions), corners)
    axes.set_ylabel("trip point shift (mV)")
    finish(figure, "bounce.png")


# the document

def list_table(header: list[str], body: list[list[str]]) -> list[str]:
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *body]:
        text += [f"   {'* -' if index == 0 else '  -'} {cell}".rstrip() for index, cell in enumerate(cells)]
    return text + [""]


def spoken(words: list[str]) -> str:
    return " and ".join(filter(None, [", ".join(words[:-1]), words[-1]]))


def heading(title: str, mark: str) -> list[str]:
    return [title, mark * len(title), ""]


def shown_condition(condition: str, corners: list[str]) -> str:
    corner, *settings = condition.split()
    if corner not in corners:
        return condition.removeprefix("the ")
    words = [corner]
    for setting in settings:
        name, _, value = setting.partition("=")
        if name == "rsource":
            words.append(f"{quantity(float(value) / 1e3, 'kΩ')} at inp")
        elif name == "vcm":
            words.append(f"vcm {value} V")
        else:
            words.append(setting)
    return ", ".join(words)


def shown_figure(reading: Reading, corners: list[str], where: bool = False) -> str:
    text = quantity(reading.value, reading.unit)
    notes = [shown_condition(reading.condition, corners)] * (where and reading.corner in corners)
    if reading.detail.startswith("sample"):
        notes.append(reading.detail)
    if reading.netlist != "layout":
        notes.append(f"on the {reading.netlist}")
    return text + (f" ({', '.join(notes)})" if notes else "")


def render(sized: Sized, report: Report, lines: list[Line], commit: str, plots: bool,
           floorplan: str, corners: list[str]) -> str:
    spec = sized.spec
    core = sized.comparator.core
    run_name = f"signoff run of commit {commit}, verdict {report.verdict}"
    by_name = {line.row.name: line for line in lines}
    text = [f".. Generated by {GENERATOR} from designs/comparator.py, build/sizing/choice.json and the "
            f"{run_name}. Edit the generator, not this file.", ""]

    # introduction
    text += heading("Comparator datasheet", "=")
    clauses = []
    for listed, words in ((True, "open on the list in signoff/pending"), (False, "failed")):
        names = [f"{check} {item}" for check, item, pending in report.unmet if pending is listed]
        if names:
            clauses.append(f"{', '.join(names)} {words}")
    if report.not_run:
        clauses.append(f"{', '.join(report.not_run)} not run")
    verdict = f"Its verdict is {report.verdict}" + (f", with {' and '.join(clauses)}" if clauses else "") + "."
    text += [f"This is the hysteretic comparator of the resistance-to-period oscillator, built as core B from "
             f"the SKY130 1.8 V devices. The datasheet is generated by {GENERATOR} from the sized comparator "
             f"(designs/comparator.py with build/sizing/choice.json) and from one signoff run, that of commit "
             f"{commit} (signoff {report.version}). Every measured figure and plot below comes from that run, "
             f"and the input currents are worked out from the sized resistors. {verdict}", ""]

    # pins
    text += heading("Pins", "-")
    window = f"{quantity(spec.vcm_min_v, 'V')} to {quantity(spec.vcm_max_v, 'V')}"
    functions = {
        "inp": f"non-inverting input, {window}, driven from at most "
               f"{resistance(core.source_resistance_max_ohm)}",
        "inn": f"inverting input, {window}",
        "out": f"high when inp is above inn by more than the upper trip point, into {quantity(spec.load_ff, 'fF')}",
        "vdd": f"{quantity(spec.supply_min_v, 'V')} to {quantity(spec.supply_max_v, 'V')}",
        "vss": "",
    }
    text += list_table(["pin", "direction", "function"], [[pin, DIRECTIONS[pin], functions[pin]] for pin in PORTS])

    # operating conditions
    text += heading("Operating conditions", "-")
    text += list_table(["condition", "range"], [
        ["supply", f"{quantity(spec.supply_min_v, 'V')} to {quantity(spec.supply_max_v, 'V')}, "
                   f"{quantity(spec.supply_nominal_v, 'V')} typical"],
        ["temperature", f"{quantity(spec.temp_min_c, '°C')} to {quantity(spec.temp_max_c, '°C')}"],
        ["input common mode", f"{quantity(spec.vcm_min_v, 'V')} to {quantity(spec.vcm_max_v, 'V')}, "
                              f"{quantity(spec.vcm_v, 'V')} at the corners"],
        ["load at out", quantity(spec.load_ff, "fF")],
        ["source resistance at inp", f"at most {quantity(core.source_resistance_max_ohm / 1e3, 'kΩ')}"],
        ["overdrive of the delay rows", delay_step(spec.overdrive_mv)],
    ])
    samples = by_name["offset_sigma"].row.samples
    text += [f"The rows are held at {len(corners)} corners, with the resistors and capacitors at the same extreme "
             f"as the devices. The offset rows and the stretch hysteresis row run {samples} mismatch samples at "
             f"each corner.", ""]
    text += list_table(["corner", "process", "vdd", "temperature", "resistors and capacitors"],
                       [[corner.name, corner.process, quantity(corner.vdd, "V"), quantity(corner.temp, "°C"),
                         corner.res or "typical"] for corner in spec.corners])

    # specification
    text += heading("Specification", "-")
    text += ["Each row's figure is its worst over the corners, samples and conditions of the run, and its margin "
             "is the distance from that figure to the nearer limit as a percentage of that limit. A row listed "
             "in signoff/pending is shown as pending whatever its figure. Stretch rows gate nothing.", ""]
    body = []
    for line in lines:
        found = line.worst
        body.append([f"``{line.row.name}``", line.row.about, limits(line.row),
                     shown_figure(found, corners, where=True) if found else "not measured",
                     percent(margin_percent(line.row, found.value)) if found else "", line.status])
    text += list_table(["row", "description", "limit", "worst figure", "margin", "status"], body)

    text += heading("Figures at every corner", "~")
    text += [f"The worst figure at each corner and condition, from spec/values.csv of the {run_name}. "
             f"Statistics are of the {samples} samples at that corner.", ""]
    body = []
    for line in lines:
        marks = [word for word in ("pending", "stretch") if word in line.status]
        label = f"``{line.row.name}``" + (f" ({', '.join(marks)})" if marks else "")
        if not line.conditions:
            body.append([label, "", line.status, ""])
        for index, reading in enumerate(line.conditions):
            body.append([label if index == 0 else "", shown_condition(reading.condition, corners),
                         shown_figure(reading, corners), percent(margin_percent(line.row, reading.value))])
    text += list_table(["row", "condition", "figure", "margin"], body)

    # plots
    if plots:
        sigma = by_name["offset_sigma"].worst
        text += heading("Offset and trip points", "~")
        shown = histogram_corners(by_name)
        text += [f"Both trip points and the offset of the {samples} mismatch samples are plotted at "
                 f"{spoken(shown)}, which are tt and the worst corners of the two offset rows. The largest "
                 f"offset sigma is {shown_figure(sigma, corners, where=True)}.",
                 "", ".. figure:: figures/offset.png", "   :width: 100%", "",
                 f"   Trip points and offset over {samples} samples ({run_name}).", ""]
        text += heading("Delay", "~")
        text += [".. figure:: figures/delay.png", "   :width: 80%", "",
                 f"   Rising and falling delay at each corner into {quantity(spec.load_ff, 'fF')} ({run_name}). "
                 f"{delay_step(spec.overdrive_mv)}", ""]
        text += heading("Supply current", "~")
        text += ["The supply row takes the worst of ten operating points: both output states with inp 50 mV "
                 "and 100 mV from vcm, and three points parked 1, 0.5 and 0.25 mV short of each trip point. "
                 "Each bar is the largest of the three parked readings on its side.", "",
                 ".. figure:: figures/supply.png", "   :width: 80%", "",
                 f"   Supply current parked beside each trip point ({run_name}).", ""]
        text += heading("Supply bounce", "~")
        level = by_name["bounce_level"].worst
        text += [f"The bounce bench rides a 20 MHz square wave of at least {quantity(level.value, level.unit)} "
                 f"on both rails, in phase and in antiphase, and the row takes the larger shift of the two. "
                 f"The shifts come in steps of 0.125 mV, one bracket of the bench's search.", "",
                 ".. figure:: figures/bounce.png", "   :width: 80%", "",
                 f"   Largest shift of either trip point under bounce ({run_name}).", ""]
        edges = by_name["bounce_edges"].worst
        text += [f"The edges bench ramps inp at 2 mV/µs through each trip point while a 100 mVpp square wave "
                 f"with 0.2 ns edges rides on both rails, at six phases of the bounce against the trip, in phase "
                 f"and in antiphase, with 2 kΩ at inp and inn held stiff. out must cross vdd/2 exactly once at "
                 f"each trip point, and the row counts the crossings beyond the first: "
                 f"{shown_figure(edges, corners, where=True)} at worst.", ""]
    else:
        text += ["The plots were left out of this datasheet: it was written with --no-plots.", ""]

    text += costs(sized, by_name, corners)

    # area
    area = by_name["area"]
    text += heading("Area", "-")
    text += [f"The comparator's bounding box is {shown_figure(area.worst, corners)}, against a limit of "
             f"{limits(area.row)} ({percent(margin_percent(area.row, area.worst.value))} margin, {area.status}). "
             f"Its sub-block cells sit inside an N-well guard ring, with the driver outside it.", "",
             f".. figure:: {floorplan}", "   :width: 100%", "",
             "   Floorplan of the comparator, rendered from build/gds/comparator.gds by doc/floorplan.py.", ""]
    blocks = sorted((name.removesuffix(".area_um2"), value) for name, value in report.figures.items()
                    if name.endswith(".area_um2") and name != f"{NAME}.area_um2")
    if blocks:
        text += ["Each sub-block cell is signed off on its own as well, and signoff reports its bounding box:", ""]
        text += list_table(["cell", "area"], [[cell, quantity(value, "um2")] for cell, value in blocks])
    return "\n".join(text).rstrip() + "\n"


def delay_step(overdrive_mv: float) -> str:
    start = quantity(DELAY_STEP_FROM_MV, "mV")
    return (f"inp steps from vcm {MINUS} {start} (rising) or vcm + {start} (falling) to "
            f"{quantity(overdrive_mv, 'mV')} past the trip point. Within the input range a larger step is slower.")


def costs(sized: Sized, by_name: dict[str, Line], corners: list[str]) -> list[str]:
    """Input current and the largest source resistance, which the feedback at inp costs the user."""
    spec, core = sized.spec, sized.comparator.core
    source = core.source_resistance_max_ohm
    text = heading("Input current and source resistance", "-")
    body, currents = [], {}
    for corner in spec.corners:
        total = sized.series_ohms(corner.name) + sized.feedback_ohms(corner.name)
        currents[corner.name] = ((corner.vdd - corner.vcm) / total * 1e6, corner.vcm / total * 1e6,
                                 corner.vdd / total * 1e6)
        high, low, step = currents[corner.name]
        body.append([corner.name, resistance(total), quantity(high, "µA"), quantity(-low, "µA"),
                     quantity(step, "µA")])
    outward = max(currents, key=lambda name: currents[name][0])
    inward = max(currents, key=lambda name: currents[name][1])
    text += [f"RS ({resistance(core.series_ohms)} typical) joins inp to the pair's gate, and RF "
             f"({resistance(core.feedback_ohms)} typical) feeds out back to that gate, so inp carries "
             f"a DC current that follows out. With out high, (vdd − vcm)/(RS + RF) flows out of inp into the "
             f"source, up to {quantity(currents[outward][0], 'µA')} at {outward}. With out low, vcm/(RS + RF) "
             f"flows from the source into inp, up to {quantity(currents[inward][1], 'µA')} at {inward}. Each "
             f"output edge steps the current by vdd/(RS + RF). inn draws no DC current, since RSN feeds only a "
             f"gate. The table works these out from the sized resistors at each corner, positive out of inp.",
             ""]
    text += list_table(["corner", "RS + RF", "out high", "out low", "step at each edge"], body)

    base, loaded = by_name["hysteresis"], by_name["hysteresis_source_resistance"]
    at_corner = {reading.condition: reading.value for reading in base.conditions}
    loaded_at = {reading.corner: reading.value for reading in loaded.conditions}
    shared = [corner for corner in corners if corner in at_corner and corner in loaded_at]
    if not shared:
        raise DatasheetError("no corner has both the hysteresis and the hysteresis with source resistance")
    body = []
    for corner in shared:
        vdd = spec.corner(corner).vdd
        slope = (loaded_at[corner] - at_corner[corner]) / (source / 1e3)
        body.append([corner, quantity(at_corner[corner], "mV"), quantity(loaded_at[corner], "mV"),
                     quantity(slope, "mV/kΩ"), quantity(vdd / sized.feedback_ohms(corner) * 1e6, "mV/kΩ")])
    text += [f"The source's resistance adds to RS, so the hysteresis, about vdd (RS + Rsource)/RF, grows by "
             f"vdd/RF for every kΩ at inp. The largest source resistance at inp is "
             f"{quantity(source / 1e3, 'kΩ')}, and the row ``{loaded.row.name}`` holds the hysteresis there "
             f"({limits(loaded.row)}, {loaded.status}).", ""]
    text += list_table(["corner", "hysteresis", f"with {quantity(source / 1e3, 'kΩ')} at inp", "measured growth",
                        "vdd/RF"], body)
    return text


# writing

def publish(staged: Path, out: Path) -> None:
    """Swap the staged folder in for the old one, so that a reader never finds half a datasheet."""
    old = out.with_name(f".{out.name}.old")
    shutil.rmtree(old, ignore_errors=True)
    if out.exists():
        os.replace(out, old)
    try:
        os.replace(staged, out)
    except OSError:
        if old.exists():
            os.replace(old, out)
        raise
    shutil.rmtree(old, ignore_errors=True)


def write(run: Path, out: Path, commit: str | None = None, design: Path = ROOT / "designs" / "comparator.py",
          build: Path = ROOT / "build", config: Path = ROOT / "signoff" / "comparator.toml",
          pending: Path = ROOT / "signoff" / "pending",
          floorplan: Path = ROOT / "doc" / "figures" / "comparator_floorplan.png", plots: bool = True) -> Report:
    # inputs, every one read and checked before anything is written
    report = read_report(run / "report.json")
    if report.commit and commit and report.commit != commit:
        raise DatasheetError(f"report.json names commit {report.commit}, the command line {commit}")
    commit = report.commit or commit
    if not commit:
        raise DatasheetError("report.json names no commit: give the run's commit with --commit")
    differ = compare_inputs(commit, report.inputs, ROOT)
    if differ is None:
        print(f"datasheet: commit {commit} is not in this checkout, so the run's inputs were not held "
              f"against it", file=sys.stderr)
    elif differ:
        raise DatasheetError(f"the run's inputs differ from commit {commit}: {', '.join(differ)}")

    if differ := compare_build(report.inputs, build):
        raise DatasheetError(f"the sized comparator in {build} is not the one the run judged: "
                             f"{', '.join(differ)} differ; build the views of commit {commit} first")

    rows = read_rows(config)
    values = read_values(run / "spec" / "values.csv", rows)
    sized = load_sized(design, build)
    corners = [corner.name for corner in sized.spec.corners]
    lines = judge_rows(rows, values, report, pending_items(pending, report.name), corners)
    by_name = {line.row.name: line for line in lines}
    if not floorplan.is_file():
        raise DatasheetError(f"no layout picture {floorplan}; python doc/floorplan.py renders it")
    run_name = f"signoff run of commit {commit}, verdict {report.verdict}"
    plt = data = None
    if plots:
        plt = pyplot()
        data = read_plot_data(run, by_name, corners)
    text = render(sized, report, lines, commit, plots, Path(os.path.relpath(floorplan, out)).as_posix(), corners)

    # staged beside the target, then swapped in
    out.parent.mkdir(parents=True, exist_ok=True)
    staged = Path(tempfile.mkdtemp(prefix=f".{out.name}.", dir=out.parent))
    try:
        staged.chmod(0o755)
        (staged / f"{NAME}.rst").write_text(text)
        if data is not None:
            draw(plt, staged / "figures", data, by_name, corners, run_name)
        publish(staged, out)
    except BaseException:
        shutil.rmtree(staged, ignore_errors=True)
        raise
    return report


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sizer.datasheet",
                                     description="write the comparator's datasheet from a signoff run")
    parser.add_argument("run", type=Path, nargs="?", default=Path("build/signoff/comparator"),
                        help="folder of a signoff run, holding report.json and spec/values.csv")
    parser.add_argument("--commit", help="the commit the run was made on, where report.json does not name it")
    parser.add_argument("--design", type=Path, default=ROOT / "designs" / "comparator.py")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "comparator.toml")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet")
    parser.add_argument("--no-plots", action="store_true", help="leave the plots out, and say so in the datasheet")
    args = parser.parse_args(argv)
    try:
        report = write(args.run, args.out, args.commit, args.design, args.build, args.config, args.pending,
                       plots=not args.no_plots)
    except DatasheetError as error:
        print(f"datasheet: ERROR {error}", file=sys.stderr)
        return 2
    print(f"datasheet: {args.out / (NAME + '.rst')} from the signoff run in {args.run}, verdict {report.verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
