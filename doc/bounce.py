"""Plot the bounce bench's search levels to doc/figures/bounce.png: python doc/bounce.py --corner ss_cold"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

LEVEL = re.compile(r"^level (\d+): phase (-?1) sense (-?1) at (\S+) V flipped ([01])$")
QUIET = re.compile(r"^quiet_(rise|fall)_mv = (\S+)$")


class FigureError(RuntimeError):
    pass


def read_levels(text: str) -> tuple[list[dict], dict[str, float]]:
    """Each search level the bench echoed, and the quiet trips in mV from vcm."""
    levels, quiet = [], {}
    for line in text.splitlines():
        if line.startswith("level "):
            match = LEVEL.match(line.strip())
            if not match:
                raise FigureError(f"unparsed line: {line!r}")
            index, phase, sense, level, flipped = match.groups()
            levels.append({"index": int(index), "phase": int(phase), "sense": int(sense),
                           "level": float(level), "flipped": flipped == "1"})
        elif match := QUIET.match(line.strip()):
            quiet[match.group(1)] = float(match.group(2))
    if not levels:
        raise FigureError("the run echoed no search level")
    if set(quiet) != {"rise", "fall"}:
        raise FigureError("the run printed no quiet trip points")
    if [level["index"] for level in levels] != list(range(1, len(levels) + 1)):
        raise FigureError("search levels are missing or out of order")
    return levels, quiet


def read_parameter(deck: str, name: str) -> float:
    # signoff sets the corner's parameters again after the body, and the last setting holds
    found = re.findall(rf"^\.param {name}=(\S+)$", deck, re.MULTILINE)
    if not found:
        raise FigureError(f"the run's deck does not set {name}")
    return float(found[-1])


def read_wave(path: Path) -> tuple[np.ndarray, ...]:
    """time, vdd, vss, out and the drive at inp, as the bench's wrdata writes them."""
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 8 or data.shape[0] < 2:
        raise FigureError(f"{path} holds {data.shape} values, not four waveforms")
    return (data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7])


def simulate(corner: str, out: Path) -> Path:
    subprocess.run(["signoff", "sim", "signoff/comparator.toml", "bounce", "--corner", corner, "--at", "waves=1",
                    "-j", "2", "--out", str(out)], cwd=ROOT, check=True)
    folders = sorted((out / "spec" / "bounce").glob(f"{corner}_waves_*"))
    if len(folders) != 1:
        raise FigureError(f"expected one run folder of {corner} under {out}, found {len(folders)}")
    return folders[0]


def plot(folder: Path, png: Path, phase: int, sense: int) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    levels, quiet = read_levels((folder / "run.log").read_text())
    chosen = [level for level in levels if level["phase"] == phase and level["sense"] == sense]
    if not chosen:
        raise FigureError(f"no level of phase {phase} and sense {sense} in {folder}")
    figure, (rails, output) = plt.subplots(2, 1, figsize=(8, 6))

    # rails of the first level; every level carries the same bounce
    deck = (folder / "run.sp").read_text()
    time, vdd, vss, _, _ = read_wave(folder / f"wave-{chosen[0]['index']}")
    rails.plot(time * 1e6, 1e3 * (vdd - read_parameter(deck, "vdd")), label="vdd at the pin, from its quiet level")
    rails.plot(time * 1e6, 1e3 * vss, label="vss at the pin")
    rails.set_ylabel("mV")
    rails.set_xlabel("time (us), four periods of the bounce")
    rails.set_xlim(5.9, 6.1)
    rails.set_ylim(-80, 80)
    rails.legend(loc="upper left", fontsize=8)

    trip = quiet["rise" if sense > 0 else "fall"]
    centre = read_parameter(deck, "vcm")
    for level in chosen:
        time, _, _, out, _ = read_wave(folder / f"wave-{level['index']}")
        beside = 1e3 * (level["level"] - centre) - trip
        state = "flips" if level["flipped"] else "holds"
        output.plot(time * 1e6, out, label=f"inp {beside:+.3f} mV from the quiet trip, {state}")
    output.set_xlabel("time (us)")
    output.set_ylabel("out (V)")
    output.set_xlim(4.5, time[-1] * 1e6)
    edge = "rising" if sense > 0 else "falling"
    kind = "in phase" if phase > 0 else "in antiphase"
    output.set_title(f"search of the {edge} trip under bounce {kind}; quiet trip {trip:.3f} mV from vcm", fontsize=9)
    output.legend(loc="center left", fontsize=8)
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=120)


def main() -> None:
    parser = argparse.ArgumentParser(prog="python doc/bounce.py")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--phase", type=int, default=-1)
    parser.add_argument("--sense", type=int, default=-1)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "scratch" / "bounce_figure")
    parser.add_argument("--reuse", action="store_true", help="plot the run already in --out")
    arguments = parser.parse_args()
    if arguments.reuse:
        folders = sorted((arguments.out / "spec" / "bounce").glob(f"{arguments.corner}_waves_*"))
        if len(folders) != 1:
            sys.exit(f"no single run of {arguments.corner} under {arguments.out}")
        folder = folders[0]
    else:
        folder = simulate(arguments.corner, arguments.out)
    png = ROOT / "doc" / "figures" / "bounce.png"
    plot(folder, png, arguments.phase, arguments.sense)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout
    print(f"wrote {png} from {folder} (commit {commit.strip()}, working tree as it stood)")


if __name__ == "__main__":
    main()
