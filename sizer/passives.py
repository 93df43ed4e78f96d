"""Poly resistors and diffusion junctions of the kit at each corner, measured in ngspice beside the gm/ID tables."""

from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from sizer.circuit import NFET, PFET, RES_HIGH, RES_XHIGH
from sizer.gmid import SweepError, TableError, TROUBLE, cache_key, kit_folder, model_digest, ngspice_version
from sizer.spec import Corner

MODELS = (RES_HIGH, RES_XHIGH)
LENGTHS_UM = (5.0, 40.0)
BIAS_V = 0.1
FORMAT = 2

# junctions: a drain of area only, of perimeter only, and of neither, at 0.9 V of reverse bias
JUNCTION_AREA_UM2 = 4.0
JUNCTION_PERIMETER_UM = 8.0
JUNCTION_BIAS_V = 0.9
FREQUENCY_HZ = 1e6
DEVICES = (NFET, PFET)

# the kit's sections that carry each resistor corner with typical devices
SECTIONS = {None: "tt", "high": "hh", "low": "ll"}

# a body is its heads plus a sheet, so R is linear in L; we read it over this range only
RANGE_UM = (1.0, 80.0)

_CURRENT = re.compile(r"^\s*i\(v(\d+)\)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)
_IMAGINARY = re.compile(r"^\s*imag\(i\(v(c\d+)\)\)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)

# capacitance probes, in order: each resistor body, then per device a drain of area, perimeter, neither
PROBES = [f"body {model}" for model in MODELS] + [f"{kind} {device}" for device in DEVICES
                                                   for kind in ("area", "perimeter", "bare")]


def deck(corner: Corner, kit: Path) -> str:
    lines = [f"passives at {corner.name}, resistor corner {corner.res or 'nominal'}, {corner.temp:g} C",
             f'.lib "{kit / "sky130.lib.spice"}" {SECTIONS[corner.res]}',
             f".temp {corner.temp:g}"]
    index = 0
    for model in MODELS:
        for length in LENGTHS_UM:
            lines += [f"V{index} a{index} 0 {BIAS_V:g}", f"X{index} a{index} 0 0 {model} L={length:g}"]
            index += 1
    probes = " ".join(f"i(v{k})" for k in range(index))

    # capacitance: both ends of a body together, or a drain with gate, source and body at ground
    count = 0
    for model in MODELS:
        lines += [f"Vc{count} c{count} 0 dc 0 ac 1", f"Xc{count} c{count} c{count} 0 {model} L={LENGTHS_UM[-1]:g}"]
        count += 1
    for device in DEVICES:
        sign = 1 if device == NFET else -1
        rail = "0" if device == NFET else "w"
        for area, perimeter in ((JUNCTION_AREA_UM2, 0), (0, JUNCTION_PERIMETER_UM), (0, 0)):
            lines += [f"Vc{count} c{count} {rail} dc {sign * JUNCTION_BIAS_V:g} ac 1",
                      f"Xc{count} c{count} {rail} {rail} {rail} {device} W=2 L=1 ad={area:g} pd={perimeter:g} "
                      f"as=0 ps=0"]
            count += 1
    lines.append("Vw w 0 1.8")
    imaginary = " ".join(f"imag(i(vc{k}))" for k in range(count))
    lines += [".control", "set num_threads=1", "op", f"print {probes}",
              f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}", f"print {imaginary}", ".endc", ".end", ""]
    return "\n".join(lines)


def _key(corner: Corner, kit: Path) -> str:
    return cache_key(f"format {FORMAT}\n" + deck(corner, kit), model_digest(SECTIONS[corner.res], kit),
                     ngspice_version(), (kit / "spinit").read_text())


def measure(corner: Corner, kit: Path, folder: Path) -> dict[str, list[float]]:
    """Ohms of each resistor at each of LENGTHS_UM and the capacitance probes, from one run in its own folder."""
    run = folder / "runs" / f"passives__{corner.name}"
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    shutil.copy(kit / "spinit", run / ".spiceinit")
    (run / "deck.sp").write_text(deck(corner, kit))
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True, timeout=120,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise SweepError(f"resistors at {corner.name}: ngspice ran past 120 s in {run}") from None
    log = result.stdout + result.stderr
    (run / "ngspice.log").write_text(log)
    trouble = [line for line in log.splitlines() if TROUBLE.search(line)]
    if result.returncode != 0 or trouble:
        raise SweepError(f"resistors at {corner.name}: ngspice failed, see {run / 'ngspice.log'}")

    currents = {}
    for line in log.splitlines():
        match = _CURRENT.match(line)
        if match:
            currents[int(match.group(1))] = abs(float(match.group(2)))
    count = len(MODELS) * len(LENGTHS_UM)
    if sorted(currents) != list(range(count)) or not all(value > 0 for value in currents.values()):
        raise SweepError(f"resistors at {corner.name}: expected {count} currents, read {currents}")
    ohms = [BIAS_V / currents[k] for k in range(count)]
    result = {model: ohms[m * len(LENGTHS_UM):(m + 1) * len(LENGTHS_UM)] for m, model in enumerate(MODELS)}

    imaginary = {}
    for line in log.splitlines():
        match = _IMAGINARY.match(line)
        if match:
            imaginary[match.group(1).lower()] = abs(float(match.group(2)))
    if sorted(imaginary) != sorted(f"c{k}" for k in range(len(PROBES))):
        raise SweepError(f"passives at {corner.name}: expected {len(PROBES)} capacitances, read {imaginary}")
    farads = [imaginary[f"c{k}"] / (2 * 3.141592653589793 * FREQUENCY_HZ) for k in range(len(PROBES))]
    result["capacitance_f"] = dict(zip(PROBES, farads))
    return result


def build(folder: str | Path, corners: tuple[Corner, ...]) -> list[tuple[str, bool]]:
    """Measure each corner whose cached entry is missing or stale; returns (corner, built)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = kit_folder()
    target = folder / "passives.json"
    try:
        stored = json.loads(target.read_text())
    except (OSError, ValueError):
        stored = {}
    records = []
    entries = {name: entry for name, entry in stored.items() if isinstance(entry, dict)} \
        if isinstance(stored, dict) else {}
    for corner in corners:
        key = _key(corner, kit)
        if stored.get(corner.name, {}).get("key") == key:
            entries[corner.name] = stored[corner.name]
            records.append((corner.name, False))
            continue
        measured = measure(corner, kit, folder)
        capacitance = measured.pop("capacitance_f")
        entries[corner.name] = {"key": key, "lengths_um": list(LENGTHS_UM), "ohms": measured,
                                "capacitance_f": capacitance}
        records.append((corner.name, True))
    partial = target.with_suffix(".partial")
    partial.write_text(json.dumps(entries, indent=1))
    os.replace(partial, target)
    return records


@dataclass(frozen=True)
class Passives:
    """Head and sheet of each resistor at each corner (R = head + sheet L), body and junction capacitances."""

    lines: dict[tuple[str, str], tuple[float, float]]
    capacitance: dict[tuple[str, str], float]

    @classmethod
    def load(cls, folder: str | Path, corners: tuple[str, ...]) -> Passives:
        path = Path(folder) / "passives.json"
        try:
            stored = json.loads(path.read_text())
        except OSError:
            raise TableError(f"{path}: no resistor table; build it with make tables") from None
        except ValueError as error:
            raise TableError(f"{path}: not JSON ({error})") from None
        lines, capacitance = {}, {}
        for corner in corners:
            entry = stored.get(corner) if isinstance(stored, dict) else None
            try:
                lengths = [float(value) for value in entry["lengths_um"]]
                for model in MODELS:
                    ohms = [float(value) for value in entry["ohms"][model]]
                    if len(lengths) != 2 or len(ohms) != 2 or not all(value > 0 for value in ohms):
                        raise ValueError("two positive readings expected")
                    sheet = (ohms[1] - ohms[0]) / (lengths[1] - lengths[0])
                    if sheet <= 0:
                        raise ValueError("resistance falls with length")
                    lines[model, corner] = (ohms[0] - sheet * lengths[0], sheet)
                for probe in PROBES:
                    value = float(entry["capacitance_f"][probe])
                    if not value >= 0:
                        raise ValueError(f"capacitance {probe} is {value}")
                    capacitance[probe, corner] = value
            except (KeyError, TypeError, ValueError) as error:
                raise TableError(f"{path}: corner {corner} is missing or garbled ({error})") from None
        return cls(lines, capacitance)

    def ohms(self, model: str, corner: str, length_um: float) -> float:
        if (model, corner) not in self.lines:
            raise KeyError(f"no resistor table of {model} at {corner}")
        if not RANGE_UM[0] <= length_um <= RANGE_UM[1]:
            raise TableError(f"length {length_um} um is outside {RANGE_UM[0]} to {RANGE_UM[1]} um")
        head, sheet = self.lines[model, corner]
        return head + sheet * length_um

    def factor(self, model: str, corner: str, length_um: float, typical: str = "tt") -> float:
        """Resistance at corner over that at the typical corner, for one body."""
        return self.ohms(model, corner, length_um) / self.ohms(model, typical, length_um)

    def body_f_per_um(self, model: str, corner: str) -> float:
        """Capacitance of a resistor body to the substrate, per um of its length."""
        return self.capacitance[f"body {model}", corner] / LENGTHS_UM[-1]

    def junction_f(self, device: str, corner: str, area_um2: float, perimeter_um: float) -> float:
        """A drain or source diffusion's junction at 0.9 V of reverse bias."""
        bare = self.capacitance[f"bare {device}", corner]
        per_area = (self.capacitance[f"area {device}", corner] - bare) / JUNCTION_AREA_UM2
        per_edge = (self.capacitance[f"perimeter {device}", corner] - bare) / JUNCTION_PERIMETER_UM
        return max(per_area, 0.0) * area_um2 + max(per_edge, 0.0) * perimeter_um
