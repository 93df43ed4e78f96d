"""gm/ID tables of the kit's 1.8 V devices, swept in ngspice at the specification's corners."""

from __future__ import annotations

import concurrent.futures
import hashlib
import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from sizer.spec import DEVICE_MODELS, Corner

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "comparator.py"
BOLTZMANN_OVER_Q = 8.617333e-5
FORMAT = 1
TIMEOUT_S = 300.0

# The kit's bins change at 0.18, 0.25, 0.5, 1, 2, 4 and 8 um, and away from tt the bins
# don't meet: the current jumps by up to 45 % at an edge. Every edge is therefore in the
# list twice, as itself and 5 nm below, so that no interpolation reaches across one.
WIDTH_UM = 2.0
LENGTHS_UM = (0.15, 0.16, 0.17, 0.175, 0.18, 0.19, 0.2, 0.22, 0.245, 0.25, 0.275, 0.3, 0.35, 0.4, 0.45, 0.495,
              0.5, 0.525, 0.55, 0.6, 0.65, 0.75, 0.85, 0.995, 1.0, 1.25, 1.5, 1.995, 2.0, 3.0, 3.995, 4.0,
              5.0, 6.0, 7.995, 8.0)
VGS_MAX_V = 1.98
VGS_STEP_V = 0.01
VDS_V = (0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1.2, 1.98)
VSB_V = (0.0, 0.2, 0.4, 0.6)

FIGURES = ("id", "gm", "gds", "cgg", "cgd", "vth", "vdsat")
PER_UM = ("id", "gm", "gds", "cgg", "cgd")
LOGARITHMIC = ("id", "gm", "gds", "cgg")
SAVED = ("id", "gm", "gds", "cgg", "cgd", "vth", "vdsat", "cgso", "cgdo", "cgbo")
POLARITY = {"sky130_fd_pr__nfet_01v8": 1.0, "sky130_fd_pr__pfet_01v8": -1.0}


class TableError(ValueError):
    """A table file that can't be used, named with what is wrong."""


class SweepError(RuntimeError):
    """A sweep that could not run, failed, timed out or printed an error."""


class OutsideTable(ValueError):
    """A look-up beyond what a table holds, naming the axis and its range."""

    def __init__(self, axis: str, message: str):
        super().__init__(f"{axis} {message}")
        self.axis = axis


def _outside(axis: str, value: float, low: float, high: float, unit: str) -> OutsideTable:
    return OutsideTable(axis, f"{value:.6g}{unit} is outside the table, which holds {low:.6g} to {high:.6g}{unit}")


def kit_folder() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def vgs_axis() -> np.ndarray:
    return np.round(np.arange(round(VGS_MAX_V / VGS_STEP_V) + 1) * VGS_STEP_V, 6)


def table_name(device: str, corner: str) -> str:
    return f"{device}__{corner}.npz"


def spec_corners(design: Path = DESIGN) -> tuple[Corner, ...]:
    from sizer.spec import load_spec
    return load_spec(design).corners


# sweep deck

def _number(value: float) -> str:
    return f"{value:.4f}".rstrip("0").rstrip(".")


def _inner(device: str, index: int) -> str:
    return f"@m.x{index}.m{device}"


def sweep_deck(device: str, corner: Corner, kit: Path) -> str:
    """All lengths side by side, each its own instance: a length changed by alterparam keeps its old bin."""
    if device not in POLARITY:
        raise ValueError(f"not a device this tool sweeps: {device!r}")
    sign = POLARITY[device]
    instances = "\n".join(f"X{k} d g 0 b {device} W={_number(WIDTH_UM)} L={_number(length)}"
                          for k, length in enumerate(LENGTHS_UM))
    saves = " ".join(["v(d)", "v(b)"] + [f"{_inner(device, k)}[{name}]"
                                         for k in range(len(LENGTHS_UM)) for name in SAVED])
    gate = f"Vg 0 {_number(sign * VGS_MAX_V)} {_number(sign * VGS_STEP_V)}"
    body = f"Vb 0 {_number(-sign * VSB_V[-1])} {_number(-sign * (VSB_V[1] - VSB_V[0]))}"
    runs = "\n".join(f"alter Vd dc={_number(sign * vds)}\ndc {gate} {body}\nwrdata vds{j}.txt all"
                     for j, vds in enumerate(VDS_V))
    return f"""gm/ID sweep of {device} at {corner.name}, {corner.process} {_number(corner.temp)} C
.lib "{kit / 'sky130.lib.spice'}" {corner.process}
.temp {_number(corner.temp)}
Vg g 0 0
Vd d 0 0
Vb b 0 0
{instances}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saves}
{runs}
.endc
.end
"""


# cache key

_INCLUDE = re.compile(r'^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?', re.IGNORECASE | re.MULTILINE)


def _section(text: str, name: str, path: Path) -> str:
    match = re.search(rf"^\s*\.lib\s+{re.escape(name)}\s*$(.*?)^\s*\.endl", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise SweepError(f"{path}: no .lib section {name}")
    return match.group(1)


def model_digest(process: str, kit: Path) -> str:
    """Hash of the library, its continuous models and every file the process section includes."""
    library = kit / "sky130.lib.spice"
    if not library.is_file():
        raise SweepError(f"no model library {library}")
    contents = {}

    # includes are relative to the file that names them, as ngspice reads them
    pending = [(kit / name).resolve() for name in _INCLUDE.findall(_section(library.read_text(), process, library))]
    while pending:
        path = pending.pop()
        if path in contents:
            continue
        if not path.is_file():
            raise SweepError(f"{library} section {process} includes {path}, which is missing")
        contents[path] = path.read_bytes()
        pending += [(path.parent / name).resolve()
                    for name in _INCLUDE.findall(contents[path].decode(errors="replace"))]
    for path in [library, *(kit / "continuous").glob("*.spice")]:
        contents.setdefault(path.resolve(), path.read_bytes())

    digest = hashlib.sha256()
    for path in sorted(contents):
        digest.update(str(path).encode() + b"\0" + contents[path] + b"\0")
    return digest.hexdigest()


def ngspice_version() -> str:
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice is not on this machine")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    raise SweepError(f"ngspice -v printed no version line: {result.stdout[-500:]!r}")


def cache_key(deck: str, models: str, version: str, spinit: str) -> str:
    digest = hashlib.sha256()
    for part in (f"format {FORMAT}", deck, models, version, spinit):
        digest.update(part.encode() + b"\0")
    return digest.hexdigest()


# one ngspice run

TROUBLE = re.compile(r"error|warning|fail|abort|cannot|can't|not found|no such|unknown|singular|too small",
                      re.IGNORECASE)


def _read_output(path: Path, device: str) -> dict[str, np.ndarray]:
    if not path.is_file():
        raise SweepError(f"{path}: ngspice wrote no output")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            values = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SweepError(f"{path}: unreadable line ({error})") from None
    expected = ["d", "b"] + [f"{_inner(device, k)}[{name}]" for k in range(len(LENGTHS_UM)) for name in SAVED]

    # ngspice writes the sweep both as the scale and as a vector
    vectors = [name for name in names[1:] if name != "v-sweep"]
    if names[:1] != ["v-sweep"] or sorted(vectors) != sorted(expected):
        raise SweepError(f"{path}: columns {sorted(set(expected) ^ set(vectors)) or names[:1]} "
                         f"are missing or unexpected")
    rows = len(VSB_V) * len(vgs_axis())
    if values.shape != (rows, len(names)):
        raise SweepError(f"{path}: expected {rows} rows of {len(names)} columns, got {values.shape}")
    if not np.all(np.isfinite(values)):
        raise SweepError(f"{path}: values that are not numbers")
    return {name: values[:, names.index(name)] for name in ["v-sweep"] + expected}


def run_sweep(device: str, corner: Corner, kit: Path, folder: Path, key: str, timeout_s: float) -> float:
    """Sweep one device at one corner in its own run folder and write its table; returns seconds."""
    start = time.monotonic()
    run = folder / "runs" / f"{device}__{corner.name}"
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    shutil.copy(kit / "spinit", run / ".spiceinit")
    (run / "deck.sp").write_text(sweep_deck(device, corner, kit))

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True,
                                timeout=timeout_s, env=environment)
    except subprocess.TimeoutExpired:
        raise SweepError(f"{device} at {corner.name}: ngspice ran past {timeout_s:g} s in {run}") from None
    log = result.stdout + result.stderr
    (run / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise SweepError(f"{device} at {corner.name}: ngspice returned {result.returncode}, see {run / 'ngspice.log'}")
    trouble = [line for line in log.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise SweepError(f"{device} at {corner.name}: ngspice printed {trouble[0]!r}, see {run / 'ngspice.log'}")

    sign = POLARITY[device]
    vgs = vgs_axis()
    shape = (len(VSB_V), len(vgs))
    data = np.empty((len(FIGURES), len(LENGTHS_UM), len(VSB_V), len(VDS_V), len(vgs)))
    for j, vds in enumerate(VDS_V):
        output = run / f"vds{j}.txt"
        columns = _read_output(output, device)

        # the grid as ngspice applied it
        applied = np.stack([sign * columns["v-sweep"], sign * columns["d"], -sign * columns["b"]])
        wanted = np.stack([np.tile(vgs, len(VSB_V)), np.full(vgs.size * len(VSB_V), vds),
                           np.repeat(VSB_V, vgs.size)])
        if not np.allclose(applied, wanted, rtol=0, atol=1e-6):
            raise SweepError(f"{output}: the swept voltages are not the table's grid")

        for k in range(len(LENGTHS_UM)):
            def value(name: str) -> np.ndarray:
                return columns[f"{_inner(device, k)}[{name}]"].reshape(shape)

            # ngspice gives the pfet's id, vth and vdsat as magnitudes already; the overlap
            # capacitance sits outside the intrinsic cgg and cgd
            figures = {
                "id": value("id"),
                "gm": value("gm"),
                "gds": value("gds"),
                "cgg": value("cgg") + value("cgso") + value("cgdo") + value("cgbo"),
                "cgd": value("cgdo") - value("cgd"),
                "vth": value("vth"),
                "vdsat": value("vdsat"),
            }
            for f, name in enumerate(FIGURES):
                data[f, k, :, j, :] = figures[name] / (WIDTH_UM if name in PER_UM else 1.0)

    for name in LOGARITHMIC:
        if not np.all(data[FIGURES.index(name)] > 0):
            raise SweepError(f"{device} at {corner.name}: {name} is not positive everywhere in the sweep")

    target = folder / table_name(device, corner.name)
    partial = target.with_suffix(".partial")
    with partial.open("wb") as handle:
        np.savez(handle, key=np.array(key), device=np.array(device), corner=np.array(corner.name),
                 process=np.array(corner.process), temp_c=np.array(float(corner.temp)),
                 width_um=np.array(WIDTH_UM), lengths_um=np.array(LENGTHS_UM), vsb_v=np.array(VSB_V),
                 vds_v=np.array(VDS_V), vgs_v=vgs, figures=np.array(FIGURES), data=data)
    os.replace(partial, target)
    for output in run.glob("vds*.txt"):
        output.unlink()
    return time.monotonic() - start


# build with a cache

@dataclass(frozen=True)
class BuildRecord:
    device: str
    corner: str
    built: bool
    seconds: float


def _stored_key(path: Path) -> str | None:
    # an unreadable table is simply rebuilt
    try:
        with np.load(path, allow_pickle=False) as stored:
            return str(stored["key"])
    except Exception:
        return None


def _survey(folder: Path, corners: tuple[Corner, ...], devices: tuple[str, ...]):
    kit = kit_folder()
    spinit = kit / "spinit"
    if not spinit.is_file():
        raise SweepError(f"no {spinit}")
    version = ngspice_version()
    digests = {process: model_digest(process, kit) for process in sorted({corner.process for corner in corners})}
    cached, pending = {}, []
    for device in devices:
        for corner in corners:
            start = time.monotonic()
            key = cache_key(sweep_deck(device, corner, kit), digests[corner.process], version, spinit.read_text())
            if _stored_key(folder / table_name(device, corner.name)) == key:
                cached[device, corner.name] = BuildRecord(device, corner.name, False, time.monotonic() - start)
            else:
                pending.append((device, corner, key))
    return kit, cached, pending


def stale(folder: str | Path, corners: tuple[Corner, ...] | None = None,
          devices: tuple[str, ...] = DEVICE_MODELS) -> list[tuple[str, str]]:
    """The (device, corner) tables in folder that are missing or out of date."""
    corners = spec_corners() if corners is None else corners
    _, _, pending = _survey(Path(folder), corners, devices)
    return [(device, corner.name) for device, corner, _ in pending]


def build(folder: str | Path, jobs: int | None = None, corners: tuple[Corner, ...] | None = None,
          devices: tuple[str, ...] = DEVICE_MODELS, timeout_s: float = TIMEOUT_S) -> list[BuildRecord]:
    """Sweep every device at every corner, reusing each table whose key still matches."""
    folder = Path(folder)
    corners = spec_corners() if corners is None else corners
    jobs = (os.cpu_count() or 1) if jobs is None else jobs
    if jobs < 1:
        raise ValueError(f"jobs must be 1 or more, got {jobs}")
    kit, records, pending = _survey(folder, corners, devices)
    folder.mkdir(parents=True, exist_ok=True)

    if pending:
        with concurrent.futures.ProcessPoolExecutor(max_workers=min(jobs, len(pending))) as pool:
            futures = {pool.submit(run_sweep, device, corner, kit, folder, key, timeout_s): (device, corner.name)
                       for device, corner, key in pending}
            try:
                for future in concurrent.futures.as_completed(futures):
                    device, corner = futures[future]
                    try:
                        records[device, corner] = BuildRecord(device, corner, True, future.result())
                    except SweepError:
                        raise
                    except Exception as error:
                        raise SweepError(f"{device} at {corner}: {type(error).__name__}: {error}") from error
            except BaseException:
                pool.shutdown(wait=True, cancel_futures=True)
                raise
    return [records[device, corner.name] for device in devices for corner in corners]


# look-up

@dataclass(frozen=True)
class OperatingPoint:
    """One bias point; currents, conductances and capacitances are per um of width."""

    vgs: float
    vds: float
    vsb: float
    length_um: float
    id_per_um: float
    gm_per_um: float
    gds_per_um: float
    cgg_per_um: float
    cgd_per_um: float
    vth: float
    vdsat: float

    @property
    def gm_id(self) -> float:
        return self.gm_per_um / self.id_per_um

    @property
    def overdrive(self) -> float:
        return self.vgs - self.vth

    @property
    def vstar(self) -> float:
        return 2.0 / self.gm_id

    @property
    def gain(self) -> float:
        return self.gm_per_um / self.gds_per_um

    @property
    def ft_hz(self) -> float:
        return self.gm_per_um / (2.0 * math.pi * self.cgg_per_um)


@dataclass(frozen=True)
class EkvFit:
    slope: float
    specific_ua_per_square: float

    def inversion_coefficient(self, id_per_um: float, length_um: float) -> float:
        return id_per_um * 1e6 * length_um / self.specific_ua_per_square


_KEYS = {"gm_id": ("gm/ID", " /V"), "id_per_um": ("current density", " A/um")}

# Across lengths we hold each figure per square, L to these powers, since at one inversion
# level that hardly moves with L; the kit's bin parameters are linear in 1/L.
LENGTH_POWER = {"id": 1, "gm": 1, "gds": 2, "cgg": -1, "cgd": 0, "vth": 0, "vdsat": 0}

# the threshold is close to linear in sqrt(0.8 V + VSB) at every length from 0.5 um up
BODY_PHI_V = 0.8


def _bracket(axis: np.ndarray, value: float, name: str, unit: str, coordinate) -> list[tuple[int, float]]:
    low, high = float(axis[0]), float(axis[-1])
    if not low - 1e-9 <= value <= high + 1e-9:
        raise _outside(name, value, low, high, unit)
    i = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    start, end = coordinate(float(axis[i])), coordinate(float(axis[i + 1]))
    t = float(np.clip((coordinate(min(max(value, low), high)) - start) / (end - start), 0.0, 1.0))
    return [(index, weight) for index, weight in ((i, 1.0 - t), (i + 1, t)) if weight > 1e-12]


def _crossings(curve: np.ndarray, position: float) -> np.ndarray:
    """Fractional indices at which a piecewise-linear curve takes a value."""
    lower, upper = curve[:-1], curve[1:]
    steps = np.nonzero((np.minimum(lower, upper) <= position) & (position <= np.maximum(lower, upper)))[0]
    span = upper[steps] - lower[steps]
    fraction = np.divide(position - lower[steps], span, out=np.zeros(steps.size), where=span != 0)
    return np.unique(np.round(steps + fraction, 9))


def _voltages(vgs: np.ndarray, found: np.ndarray) -> str:
    return ", ".join(f"{np.interp(index, np.arange(vgs.size), vgs):.3f}" for index in found) + " V"


def _stretches(curve: np.ndarray, scale: float, unit: str) -> str:
    """The stretches of value, wider than 0.1 %, that a curve reaches exactly once."""
    levels = np.unique(curve)
    stretches = []
    for a, b in zip(levels[:-1], levels[1:]):
        if len(_crossings(curve, (a + b) / 2)) != 1:
            continue
        if stretches and stretches[-1][1] == a:
            stretches[-1][1] = b
        else:
            stretches.append([a, b])
    return ", ".join(f"{math.exp(a) * scale:.6g} to {math.exp(b) * scale:.6g}{unit}"
                     for a, b in stretches if b - a > 1e-3) or "no stretch"


class Table:
    """Sweep of one device at one corner.

    The device is one finger of width_um (2 um, near our drawn fingers) at each length; id, gm,
    gds, cgg and cgd are stored per um of that drawn width, vth and vdsat as they are, all as
    magnitudes so that the pfet reads like the nfet. cgg and cgd include the overlap capacitance;
    gm and gds are those of the intrinsic device, inside the kit's source and drain resistance.

    A look-up interpolates linearly along VGS in log(gm/ID) or log(ID), whichever is the key,
    then multilinearly in 1/L, sqrt(0.8 V + VSB) and log VDS. Across lengths it holds the current
    per square rather than per um, so that neighbouring lengths are compared at one inversion
    level. id, gm, gds and cgg are interpolated as logarithms; cgd, which can dip just below zero
    on short pfets, and VGS, vth and vdsat as they are. A key value must be reached at exactly
    one VGS on every neighbouring grid curve, so gm/ID serves only where it is monotonic in VGS;
    the pfet's gm/ID has a shallow hump in moderate inversion, and values inside it are refused.
    """

    def __init__(self, path: Path, fields: dict[str, np.ndarray]):
        self.path = path
        self.key = str(fields["key"])
        self.device = str(fields["device"])
        self.corner = str(fields["corner"])
        self.process = str(fields["process"])
        self.temp_c = float(fields["temp_c"])
        self.width_um = float(fields["width_um"])
        self.lengths_um = fields["lengths_um"]
        self.vsb_v = fields["vsb_v"]
        self.vds_v = fields["vds_v"]
        self.vgs_v = fields["vgs_v"]
        self.figures = {name: fields["data"][f] for f, name in enumerate(FIGURES)}

        self._square = {}
        for name in FIGURES:
            values = self.figures[name] * self.lengths_um[:, None, None, None] ** LENGTH_POWER[name]
            self._square[name] = np.log(values) if name in LOGARITHMIC else values
        self._keys = {"gm_id": self._square["gm"] - self._square["id"], "id_per_um": self._square["id"]}

    @classmethod
    def read(cls, path: str | Path) -> Table:
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no such table; build it with python -m sizer.tables {path.parent}")
        try:
            with np.load(path, allow_pickle=False) as stored:
                fields = {name: stored[name] for name in stored.files}
        except Exception as error:
            raise TableError(f"{path}: not a readable table ({type(error).__name__}: {error})") from None

        wanted = ("key", "device", "corner", "process", "temp_c", "width_um", "lengths_um", "vsb_v",
                  "vds_v", "vgs_v", "figures", "data")
        missing = [name for name in wanted if name not in fields]
        if missing:
            raise TableError(f"{path}: missing {', '.join(missing)}")
        for name in ("temp_c", "width_um"):
            if fields[name].shape != () or not np.issubdtype(fields[name].dtype, np.floating):
                raise TableError(f"{path}: {name} is not a number")
        axes = [fields[name] for name in ("lengths_um", "vsb_v", "vds_v", "vgs_v")]
        for name, axis in zip(("lengths_um", "vsb_v", "vds_v", "vgs_v"), axes):
            if (axis.ndim != 1 or axis.size < 2 or not np.issubdtype(axis.dtype, np.floating)
                    or not np.all(np.isfinite(axis)) or not np.all(np.diff(axis) > 0)):
                raise TableError(f"{path}: axis {name} is not an increasing list of numbers")
        if fields["lengths_um"][0] <= 0 or fields["vsb_v"][0] < 0 or fields["vds_v"][0] <= 0:
            raise TableError(f"{path}: an axis starts below zero")
        if tuple(str(name) for name in fields["figures"]) != FIGURES:
            raise TableError(f"{path}: figures {list(fields['figures'])}, expected {list(FIGURES)}")
        shape = (len(FIGURES),) + tuple(axis.size for axis in axes)
        if fields["data"].shape != shape:
            raise TableError(f"{path}: data of shape {fields['data'].shape}, expected {shape}")
        if not np.issubdtype(fields["data"].dtype, np.floating) or not np.all(np.isfinite(fields["data"])):
            raise TableError(f"{path}: data holds values that are not numbers")
        for name in LOGARITHMIC:
            if not np.all(fields["data"][FIGURES.index(name)] > 0):
                raise TableError(f"{path}: {name} is not positive everywhere")
        return cls(path, fields)

    def _points(self, length_um: float, vsb: float, vds: float) -> list[tuple[tuple[int, int, int], float]]:
        lengths = _bracket(self.lengths_um, length_um, "length", " um", lambda value: 1.0 / value)
        bodies = _bracket(self.vsb_v, vsb, "VSB", " V", lambda value: math.sqrt(BODY_PHI_V + value))
        drains = _bracket(self.vds_v, vds, "VDS", " V", math.log)
        return [((i, j, k), a * b * c) for i, a in lengths for j, b in bodies for k, c in drains]

    def key_range(self, key: str, length_um: float, vsb: float, vds: float) -> tuple[float, float]:
        """Lowest and highest gm/ID or current density that every neighbouring grid curve reaches."""
        curves = [self._keys[key][index] for index, _ in self._points(length_um, vsb, vds)]
        scale = 1.0 / length_um if key == "id_per_um" else 1.0
        return (float(np.exp(max(curve.min() for curve in curves))) * scale,
                float(np.exp(min(curve.max() for curve in curves))) * scale)

    def at(self, length_um: float, vsb: float, vds: float, *, gm_id: float | None = None,
           id_per_um: float | None = None) -> OperatingPoint:
        if (gm_id is None) == (id_per_um is None):
            raise ValueError("give exactly one of gm_id and id_per_um")
        key, target = ("gm_id", gm_id) if gm_id is not None else ("id_per_um", id_per_um)
        name, unit = _KEYS[key]
        points = self._points(length_um, vsb, vds)
        axis = f"{name} of {self.device} at {self.corner}, L = {length_um} um, VSB = {vsb} V, VDS = {vds} V:"
        low, high = self.key_range(key, length_um, vsb, vds)
        if not (target > 0 and low <= target <= high):
            raise _outside(axis, target, low, high, unit)

        # a current density is matched on the neighbouring lengths as a current per square
        scale = 1.0 / length_um if key == "id_per_um" else 1.0
        position = math.log(target / scale)
        state = {figure: 0.0 for figure in FIGURES + ("vgs",)}
        for index, weight in points:
            curve = self._keys[key][index]
            found = _crossings(curve, position)
            if found.size != 1:
                raise OutsideTable(axis, f"{target:.6g}{unit} falls where the grid curve at L = "
                                   f"{self.lengths_um[index[0]]:.6g} um, VSB = {self.vsb_v[index[1]]:.6g} V, "
                                   f"VDS = {self.vds_v[index[2]]:.6g} V is not monotonic in VGS; it is reached "
                                   f"at VGS = {_voltages(self.vgs_v, found)}, and only once in "
                                   f"{_stretches(curve, scale, unit)}")
            lower = min(int(found[0]), curve.size - 2)
            t = float(found[0]) - lower
            for figure in FIGURES:
                values = self._square[figure][index]
                state[figure] += weight * ((1.0 - t) * values[lower] + t * values[lower + 1])
            state["vgs"] += weight * ((1.0 - t) * self.vgs_v[lower] + t * self.vgs_v[lower + 1])

        values = self._per_um(state, length_um)
        return OperatingPoint(vgs=float(state["vgs"]), vds=vds, vsb=vsb, length_um=length_um,
                              id_per_um=values["id"], gm_per_um=values["gm"], gds_per_um=values["gds"],
                              cgg_per_um=values["cgg"], cgd_per_um=values["cgd"], vth=values["vth"],
                              vdsat=values["vdsat"])

    @staticmethod
    def _per_um(state: dict, length_um: float) -> dict:
        return {name: (np.exp(state[name]) if name in LOGARITHMIC else state[name]) / length_um ** LENGTH_POWER[name]
                for name in FIGURES}

    def curve(self, length_um: float, vsb: float = 0.0, vds: float = 0.8) -> dict[str, np.ndarray]:
        """Every figure along the whole VGS axis at one length and bias, interpolated as at() does."""
        state = {figure: np.zeros(self.vgs_v.size) for figure in FIGURES}
        for index, weight in self._points(length_um, vsb, vds):
            for figure in FIGURES:
                state[figure] += weight * self._square[figure][index]
        values = self._per_um(state, length_um)
        values["vgs"] = self.vgs_v.copy()
        return values

    def ekv(self, length_um: float, vsb: float = 0.0, vds: float = 0.8) -> EkvFit:
        """Slope factor and specific current of gm/ID = 2 / (n UT (1 + sqrt(1 + 4 IC))).

        n comes from the weak-inversion ceiling, the peak of gm/ID along VGS: n = 1 / (UT max gm/ID).
        With n held, the specific current per square is the least-squares fit of log(gm/ID) over
        the part of the curve past the peak where gm/ID lies between 0.3 and 0.9 of the ceiling,
        which is moderate inversion, IC of about 0.03 to 8. IC = ID L / (W Ispec).
        """
        curve = self.curve(length_um, vsb, vds)
        gm_id = curve["gm"] / curve["id"]
        peak = int(np.argmax(gm_id))
        ut = thermal_voltage(self.temp_c)
        ceiling = float(gm_id[peak])
        slope = 1.0 / (ut * ceiling)

        chosen = (np.arange(gm_id.size) >= peak) & (gm_id >= 0.3 * ceiling) & (gm_id <= 0.9 * ceiling)
        if np.count_nonzero(chosen) < 5:
            raise TableError(f"{self.path}: too few points in moderate inversion at L = {length_um} um "
                             f"to fit the specific current")
        current_ua_per_square = curve["id"][chosen] * 1e6 * length_um
        measured = np.log(gm_id[chosen])

        def misfit(log_specific: float) -> float:
            ic = current_ua_per_square / math.exp(log_specific)
            model = np.log(2.0 / (slope * ut * (1.0 + np.sqrt(1.0 + 4.0 * ic))))
            return float(np.sum((model - measured) ** 2))

        guess = math.log(float(np.median(current_ua_per_square)))
        result = minimize_scalar(misfit, bounds=(guess - 10.0, guess + 10.0), method="bounded",
                                 options={"xatol": 1e-6})
        if not result.success or not guess - 9.9 < result.x < guess + 9.9:
            raise TableError(f"{self.path}: the specific current fit did not converge at L = {length_um} um")
        return EkvFit(slope, math.exp(result.x))


def slope_factor(table: Table, length_um: float, vsb: float = 0.0, vds: float = 0.8) -> float:
    """Weak-inversion slope factor n at one length, in place of a fitted constant."""
    return table.ekv(length_um, vsb, vds).slope


def specific_current_ua(table: Table, length_um: float, vsb: float = 0.0, vds: float = 0.8) -> float:
    """Specific current per square, in uA, of the EKV gm/ID curve at one length."""
    return table.ekv(length_um, vsb, vds).specific_ua_per_square


class Tables:
    """The tables of both devices at the corners of the specification, read from one folder."""

    def __init__(self, folder: Path, tables: dict[tuple[str, str], Table]):
        self.folder = folder
        self.tables = tables

    @classmethod
    def load(cls, folder: str | Path, corners: tuple[str, ...] | None = None,
             devices: tuple[str, ...] = DEVICE_MODELS) -> Tables:
        folder = Path(folder)
        names = tuple(corner.name for corner in spec_corners()) if corners is None else corners
        tables = {}
        for device in devices:
            for corner in names:
                table = Table.read(folder / table_name(device, corner))
                if (table.device, table.corner) != (device, corner):
                    raise TableError(f"{table.path}: holds {table.device} at {table.corner}")
                tables[device, corner] = table
        return cls(folder, tables)

    def table(self, device: str, corner: str | Corner) -> Table:
        corner = corner.name if isinstance(corner, Corner) else corner
        if (device, corner) not in self.tables:
            raise KeyError(f"no table of {device} at {corner} in {self.folder}")
        return self.tables[device, corner]

    def at(self, device: str, corner: str | Corner, length_um: float, vsb: float, vds: float, *,
           gm_id: float | None = None, id_per_um: float | None = None) -> OperatingPoint:
        return self.table(device, corner).at(length_um, vsb, vds, gm_id=gm_id, id_per_um=id_per_um)
