"""Core study: both candidate cores on schematic through signoff sim, at every corner.

python3 benches/studies/core_study.py [--jobs 2] [--out build/study]
writes doc/core_study.rst and doc/core_study.csv from the runs it makes.
"""

from __future__ import annotations

import argparse
import csv
import math
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/comparator.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CORES = {"A": "_a", "B": "_b"}

# limits of the rows the study judges, from the specification's table
HYSTERESIS_MV = (14.0, 26.0)
DELAY_NS = 50.0
SUPPLY_UA = 20.0
OFFSET_SIGMA_MV = 3.0
OFFSET_SPREAD_MV = 9.0
REFERENCE_SPREAD = (0.70, 1.47)
SOURCE_RESISTANCE_MAX = "2k"

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    label: str
    core: str
    bench: str
    corner: str | None
    samples: int = 0
    at: str | None = None

    def command(self, out: Path, jobs: int) -> list[str]:
        command = ["signoff", "sim", CONFIG, self.bench, "--schematic", "--samples", str(self.samples),
                   "-D", f"candidate={CORES[self.core]}", "-j", str(jobs), "--out", str(out / self.label)]
        if self.corner:
            command += ["--corner", self.corner]
        if self.at:
            command += ["--at", self.at]
        return command

    def described(self) -> str:
        words = [f"signoff sim {CONFIG} {self.bench} --schematic --samples {self.samples}",
                 f"-D candidate={CORES[self.core]}"]
        if self.corner:
            words.append(f"--corner {self.corner}")
        if self.at:
            words.append(f"--at {self.at}")
        return " ".join(words)


def plan() -> list[Run]:
    runs = []
    for core in CORES:
        for bench in ("trip", "delay", "supply", "nodes"):
            runs.append(Run(f"{core.lower()}_{bench}", core, bench, None))
        runs.append(Run(f"{core.lower()}_mismatch", core, "trip", "tt", samples=40))
        for corner in ("ss_cold", "ff_hot"):
            runs.append(Run(f"{core.lower()}_vcm_{corner}", core, "trip", corner, at="vcm=0.87,1.03"))
    for bench in ("trip", "delay"):
        runs.append(Run(f"b_{bench}_rsource", "B", bench, None, at=f"rsource={SOURCE_RESISTANCE_MAX}"))
    return runs


def read_log(path: Path) -> dict[str, list[float]]:
    """Every 'name = number' line of one run's log; a log that can't be read is an error.

    A run that printed an error line is void: it keeps its error under the name "void"
    and gives no figures, so that the study reports it rather than a number.
    """
    if not path.is_file():
        raise StudyError(f"{path}: no log")
    figures: dict[str, list[float]] = {}
    text = path.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if line.startswith("Error")]
    if errors:
        return {"void": errors}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise StudyError(f"{path}: {match.group(1)} is {value}")
            figures.setdefault(match.group(1), []).append(value)
    if not figures:
        raise StudyError(f"{path}: no figures")
    return figures


def run_folders(out: Path, run: Run) -> dict[str, Path]:
    """The run folders of one signoff sim, keyed on corner, sample and parameter."""
    folder = out / run.label / "spec" / run.bench
    if not folder.is_dir():
        raise StudyError(f"{folder}: signoff sim left no runs")
    found = {item.name: item / "run.log" for item in sorted(folder.iterdir()) if item.is_dir()}
    if not found:
        raise StudyError(f"{folder}: no run folders")
    return found


def execute(runs: list[Run], out: Path, jobs: int) -> dict[str, dict[str, dict[str, list[float]]]]:
    results = {}
    for run in runs:
        print(f"-- {run.label}: {run.described()}", flush=True)
        finished = subprocess.run(run.command(out, jobs), cwd=ROOT, capture_output=True, text=True)
        (out / f"{run.label}.txt").write_text(finished.stdout + finished.stderr)
        # signoff sim also returns 1 when a row is missed, which is a result of the study
        if finished.returncode != 0 and "Not a sign-off." not in finished.stdout:
            raise StudyError(f"{run.label}: signoff sim returned {finished.returncode}, see {out / run.label}.txt")
        results[run.label] = {name: read_log(log) for name, log in run_folders(out, run).items()}
    return results


def one(figures: dict[str, list[float]], name: str, where: str) -> float:
    """The last value of a figure, or NaN for a void run."""
    if "void" in figures:
        return math.nan
    values = figures.get(name)
    if not values:
        raise StudyError(f"{where}: no figure {name}")
    return values[-1]


def worst(values: list[float], largest: bool) -> float:
    return max(values) if largest else min(values)


def corner_of(folder: str) -> str:
    for corner in sorted(CORNERS, key=len, reverse=True):
        if folder.startswith(corner):
            return corner
    raise StudyError(f"run folder {folder} names no corner")


def summarise(runs: list[Run], results) -> list[dict]:
    rows = []

    def add(core, corner, figure, value, label, note=""):
        text = "void" if math.isnan(value) else f"{value:.4g}"
        rows.append({"core": core, "corner": corner, "figure": figure, "value": text, "run": label, "note": note})

    for core in CORES:
        key = core.lower()
        for folder, figures in results[f"{key}_trip"].items():
            corner = corner_of(folder)
            for name in ("trip_rise_mv", "trip_fall_mv", "offset_mv", "hysteresis_mv"):
                add(core, corner, name, one(figures, name, folder), f"{key}_trip")
        for folder, figures in results[f"{key}_delay"].items():
            corner = corner_of(folder)
            for name in ("rise_ns", "fall_ns"):
                add(core, corner, name, one(figures, name, folder), f"{key}_delay")
        for folder, figures in results[f"{key}_supply"].items():
            corner = corner_of(folder)
            current = math.nan if "void" in figures else worst(figures["current_ua"], True)
            add(core, corner, "current_ua", current, f"{key}_supply", "worst point")
        nominal = None
        for folder, figures in results[f"{key}_nodes"].items():
            corner = corner_of(folder)
            current = one(figures, "ref_current_na", folder)
            nominal = current if corner == "tt" else nominal
            add(core, corner, "ref_current_na", current, f"{key}_nodes")
            for name in ("dp_low_v", "dn_low_v", "dp_high_v", "dn_high_v", "tail_low_v", "tail_high_v"):
                add(core, corner, name, one(figures, name, folder), f"{key}_nodes")
        if nominal is None:
            raise StudyError(f"core {core}: no reference current at tt")
        for row in [row for row in rows if row["core"] == core and row["figure"] == "ref_current_na"]:
            add(core, row["corner"], "ref_spread", float(row["value"]) / nominal, f"{key}_nodes", "over tt")

        offsets = [one(figures, "offset_mv", folder) for folder, figures in results[f"{key}_mismatch"].items()
                   if "sample" in folder]
        hysteresis = [one(figures, "hysteresis_mv", folder) for folder, figures in results[f"{key}_mismatch"].items()
                      if "sample" in folder]
        if len(offsets) != 40:
            raise StudyError(f"core {core}: {len(offsets)} mismatch samples, expected 40")
        if any(math.isnan(offset) for offset in offsets + hysteresis):
            raise StudyError(f"core {core}: a void mismatch sample")
        mean, sigma = statistics.fmean(offsets), statistics.stdev(offsets)
        add(core, "tt", "offset_sigma_mv", sigma, f"{key}_mismatch", "40 samples")
        add(core, "tt", "offset_mean_mv", mean, f"{key}_mismatch", "40 samples")
        add(core, "tt", "offset_spread_low_mv", mean - 3 * sigma, f"{key}_mismatch", "mean - 3 sigma")
        add(core, "tt", "offset_spread_high_mv", mean + 3 * sigma, f"{key}_mismatch", "mean + 3 sigma")
        add(core, "tt", "hysteresis_least_mv", min(hysteresis), f"{key}_mismatch", "40 samples")
        add(core, "tt", "hysteresis_greatest_mv", max(hysteresis), f"{key}_mismatch", "40 samples")

        for corner in ("ss_cold", "ff_hot"):
            for folder, figures in results[f"{key}_vcm_{corner}"].items():
                vcm = "0.87" if "0.87" in folder else "1.03" if "1.03" in folder else None
                if vcm is None:
                    raise StudyError(f"{folder}: names no vcm")
                add(core, corner, f"hysteresis_vcm{vcm}_mv", one(figures, "hysteresis_mv", folder),
                    f"{key}_vcm_{corner}")
                add(core, corner, f"offset_vcm{vcm}_mv", one(figures, "offset_mv", folder), f"{key}_vcm_{corner}")

    for folder, figures in results["b_trip_rsource"].items():
        add("B", corner_of(folder), "hysteresis_rsource_mv", one(figures, "hysteresis_mv", folder), "b_trip_rsource",
            f"rsource {SOURCE_RESISTANCE_MAX}")
        add("B", corner_of(folder), "offset_rsource_mv", one(figures, "offset_mv", folder), "b_trip_rsource",
            f"rsource {SOURCE_RESISTANCE_MAX}")
    for folder, figures in results["b_delay_rsource"].items():
        for name in ("rise_ns", "fall_ns"):
            add("B", corner_of(folder), f"{name[:-3]}_rsource_ns", one(figures, name, folder), "b_delay_rsource",
                f"rsource {SOURCE_RESISTANCE_MAX}")
    return rows


def value(rows, core, corner, figure) -> float:
    """A figure as a number; a void run reads as NaN, which fails every margin."""
    found = [math.nan if row["value"] == "void" else float(row["value"]) for row in rows
             if row["core"] == core and row["corner"] == corner and row["figure"] == figure]
    if len(found) != 1:
        raise StudyError(f"core {core} at {corner}: {len(found)} values of {figure}")
    return found[0]


def least(values) -> float:
    """The smallest value, or NaN if any is NaN; Python's min would drop a NaN silently."""
    values = list(values)
    return math.nan if any(math.isnan(item) for item in values) else min(values)


def margins(rows, core) -> dict[str, float]:
    """Each row's least margin over the corners, as a fraction of its limit; negative is a miss."""
    hysteresis = [value(rows, core, c, "hysteresis_mv") for c in CORNERS]
    result = {
        "hysteresis": least(least([h - HYSTERESIS_MV[0], HYSTERESIS_MV[1] - h]) for h in hysteresis) / HYSTERESIS_MV[0],
        "delay": least(least([DELAY_NS - value(rows, core, c, "rise_ns"), DELAY_NS - value(rows, core, c, "fall_ns")])
                       for c in CORNERS) / DELAY_NS,
        "supply": least(SUPPLY_UA - value(rows, core, c, "current_ua") for c in CORNERS) / SUPPLY_UA,
        "offset_sigma": (OFFSET_SIGMA_MV - value(rows, core, "tt", "offset_sigma_mv")) / OFFSET_SIGMA_MV,
        "offset_spread": least([OFFSET_SPREAD_MV - value(rows, core, "tt", "offset_spread_high_mv"),
                                value(rows, core, "tt", "offset_spread_low_mv") + OFFSET_SPREAD_MV]) / OFFSET_SPREAD_MV,
    }
    return result


def write_report(rows, runs: list[Run], target: Path) -> str:
    lines = [".. Generated by benches/studies/core_study.py from the runs listed below; do not edit.", ""]
    header = ["figure", "core"] + list(CORNERS) + ["run"]
    table = []
    figures = []
    for row in rows:
        if row["figure"] not in figures:
            figures.append(row["figure"])
    for figure in figures:
        for core in CORES:
            cells = []
            runs_used = set()
            for corner in CORNERS:
                found = [row for row in rows if row["core"] == core and row["corner"] == corner
                         and row["figure"] == figure]
                cells.append(found[0]["value"] if found else "")
                runs_used |= {row["run"] for row in found}
            if any(cells):
                table.append([figure, core] + cells + [", ".join(sorted(runs_used))])
    widths = [max(len(str(item)) for item in column) for column in zip(header, *table)]
    rule = " ".join("=" * width for width in widths)
    lines += [rule, " ".join(item.ljust(width) for item, width in zip(header, widths)), rule]
    lines += [" ".join(str(item).ljust(width) for item, width in zip(line, widths)) for line in table]
    lines += [rule, ""]

    hysteresis = {core: [value(rows, core, c, "hysteresis_mv") for c in CORNERS] for core in CORES}
    lines += ["Hysteresis spread over the corners, greatest over least, before any correction (window 26/14 = 1.86):", ""]
    lines += [f"- core {core}: {least(h):.2f} mV to {-least(-x for x in h):.2f} mV, "
              f"spread {-least(-x for x in h) / least(h):.3f}" for core, h in hysteresis.items()]
    lines += ["", "Least margin of each row over the corners, as a fraction of its limit (negative is a miss):", ""]
    for core in CORES:
        parts = ", ".join(f"{name} {'void' if math.isnan(margin) else f'{margin:+.3f}'}"
                          for name, margin in margins(rows, core).items())
        lines.append(f"- core {core}: {parts}")
    lines += ["", "Runs:", ""]
    lines += [f"- {run.label}: ``{run.described()}``" for run in runs]
    text = "\n".join(lines) + "\n"
    target.write_text(text)
    return text


def main() -> int:
    parser = argparse.ArgumentParser(prog="core_study.py")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "study")
    parser.add_argument("--only", default=None, help="comma-separated run labels, to rerun a few")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)

    runs = plan()
    chosen = runs if arguments.only is None else [run for run in runs if run.label in arguments.only.split(",")]
    execute(chosen, arguments.out, arguments.jobs)
    results = {run.label: {name: read_log(log) for name, log in run_folders(arguments.out, run).items()}
               for run in runs}
    rows = summarise(runs, results)
    with (ROOT / "doc" / "core_study.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(write_report(rows, runs, ROOT / "doc" / "core_study.rst"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"core study: {error}", file=sys.stderr)
        sys.exit(1)
