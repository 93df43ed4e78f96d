"""Types of a comparator specification."""

from __future__ import annotations

import importlib.util
import math
from dataclasses import dataclass, fields
from pathlib import Path

GRID_UM = 0.005
KITS = ("sky130",)
DEVICE_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
STATISTICS = ("sigma", "3sigma", "mean", "sigma/mean")


class SpecError(ValueError):
    """A specification that can't be used, with the field that is wrong."""

    def __init__(self, field: str, message: str):
        super().__init__(f"{field}: {message}")
        self.field = field


def on_grid(value_um: float, grid_um: float = GRID_UM) -> bool:
    steps = value_um / grid_um
    return abs(steps - round(steps)) < 1e-6


def snap_up(value_um: float, grid_um: float = GRID_UM) -> float:
    return round(math.ceil(value_um / grid_um - 1e-9) * grid_um, 6)


def _require_number(field: str, value, positive: bool = True) -> None:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise SpecError(field, f"expected a number, got {value!r}")
    if positive and value <= 0:
        raise SpecError(field, f"must be positive, got {value!r}")


def _require_filled(instance) -> None:
    for item in fields(instance):
        if getattr(instance, item.name) is None and item.default is not None:
            raise SpecError(f"{type(instance).__name__}.{item.name}", "missing")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None
    cap: str | None = None
    vcm: float = 0.95

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise SpecError(f"corner {self.name}.process", f"unknown process {self.process!r}")
        _require_number(f"corner {self.name}.vdd", self.vdd)
        _require_number(f"corner {self.name}.temp", self.temp, positive=False)
        _require_number(f"corner {self.name}.vcm", self.vcm)
        for label, value in (("res", self.res), ("cap", self.cap)):
            if value not in (None, "low", "high"):
                raise SpecError(f"corner {self.name}.{label}", f"expected low or high, got {value!r}")


@dataclass(frozen=True)
class Row:
    """One row of the specification table, in the units its bench prints."""

    name: str
    figure: str
    unit: str
    about: str
    minimum: float | None = None
    maximum: float | None = None
    cell: str | None = "comparator"
    samples: int | None = None
    statistic: str | None = None
    corners: tuple[str, ...] | None = None
    at: tuple[tuple[str, tuple[float, ...]], ...] | None = None
    stretch: bool = False

    def __post_init__(self):
        if self.minimum is None and self.maximum is None:
            raise SpecError(f"row {self.name}", "needs a minimum or a maximum")
        for label, value in (("minimum", self.minimum), ("maximum", self.maximum)):
            if value is not None:
                _require_number(f"row {self.name}.{label}", value, positive=False)
        if self.minimum is not None and self.maximum is not None and self.minimum > self.maximum:
            raise SpecError(f"row {self.name}", "minimum above maximum")
        if self.samples is not None and (not isinstance(self.samples, int) or self.samples < 2):
            raise SpecError(f"row {self.name}.samples", f"expected a count of 2 or more, got {self.samples!r}")
        if self.statistic is not None and self.statistic not in STATISTICS:
            raise SpecError(f"row {self.name}.statistic", f"unknown statistic {self.statistic!r}")


@dataclass(frozen=True)
class DeviceGroup:
    """Operating point of a group of like devices, at the typical corner."""

    name: str
    model: str
    gm_id: float
    length_um: float
    current_ua: float

    def __post_init__(self):
        if self.model not in DEVICE_MODELS:
            raise SpecError(f"group {self.name}.model", f"not a device this tool sizes: {self.model!r}")
        _require_number(f"group {self.name}.gm_id", self.gm_id)
        _require_number(f"group {self.name}.length_um", self.length_um)
        _require_number(f"group {self.name}.current_ua", self.current_ua)
        if not on_grid(self.length_um):
            raise SpecError(f"group {self.name}.length_um", f"{self.length_um} is off the {GRID_UM} um grid")
        # above 1/(n UT) no device can go, whatever its size
        if self.gm_id >= 30:
            raise SpecError(f"group {self.name}.gm_id", f"{self.gm_id} /V is beyond weak inversion")


@dataclass(frozen=True)
class Size:
    """A device drawn at a fixed size, where gm/ID means nothing (switches, start-up, capacitors)."""

    name: str
    width_um: float
    length_um: float

    def __post_init__(self):
        for label, value in (("width_um", self.width_um), ("length_um", self.length_um)):
            _require_number(f"size {self.name}.{label}", value)
            if not on_grid(value):
                raise SpecError(f"size {self.name}.{label}", f"{value} is off the {GRID_UM} um grid")


def _require_count(field: str, value) -> None:
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SpecError(field, f"expected a count of 1 or more, got {value!r}")


@dataclass(frozen=True)
class ReferenceSpec:
    """Beta multiplier: unit current, the ratio of its two NMOS, start-up and bias filter."""

    unit_current_ua: float
    ratio: int
    resistor_segments: int
    startup_pull_up: Size
    startup_switch: Size
    capacitor_unit: Size
    filter_capacitance_ff: float

    def __post_init__(self):
        _require_number("reference.unit_current_ua", self.unit_current_ua)
        _require_number("reference.filter_capacitance_ff", self.filter_capacitance_ff)
        _require_count("reference.resistor_segments", self.resistor_segments)
        _require_count("reference.ratio", self.ratio)
        if self.ratio < 2:
            raise SpecError("reference.ratio", "a beta multiplier needs a ratio of 2 or more")


@dataclass(frozen=True)
class DriverSpec:
    """First inverter with a current-limited pull-down, and the output inverter.

    The first inverter's PMOS may be longer than its NMOS: its length sets the threshold.
    """

    limit_current_ua: float
    first: tuple[Size, Size]
    output: tuple[Size, Size]
    # side of the MIM plate from out back to o1
    hold_side_um: float = 1.0

    def __post_init__(self):
        _require_number("driver.limit_current_ua", self.limit_current_ua)
        _require_number("driver.hold_side_um", self.hold_side_um)
        for label, pair in (("first", self.first), ("output", self.output)):
            if len(pair) != 2:
                raise SpecError(f"driver.{label}", "expected an nfet and a pfet")
        if self.output[0].length_um != self.output[1].length_um:
            raise SpecError("driver.output", "expected an nfet and a pfet of one length")


@dataclass(frozen=True)
class CoreBSpec:
    """Resistor-loaded preamplifier and second stage, hysteresis from Rs and Rf."""

    load_drop_v: float
    load_segments: int
    second_stage_current_ua: float
    series_resistance_ohm: float
    source_resistance_max_ohm: float
    feedback_segments: int
    # Cf across Rf over the value that compensates Rf against the pair's gate at the largest source resistance
    speedup_margin: float = 2.0
    # Rf over the value that centres the hand figures in the row, set by the engine's correction pass
    hysteresis_correction: float = 1.0

    def __post_init__(self):
        for name in ("load_drop_v", "second_stage_current_ua", "series_resistance_ohm", "speedup_margin",
                     "hysteresis_correction"):
            _require_number(f"core_b.{name}", getattr(self, name))
        _require_number("core_b.source_resistance_max_ohm", self.source_resistance_max_ohm, positive=False)
        if self.source_resistance_max_ohm < 0:
            raise SpecError("core_b.source_resistance_max_ohm", "must not be negative")
        _require_count("core_b.load_segments", self.load_segments)
        _require_count("core_b.feedback_segments", self.feedback_segments)


@dataclass(frozen=True)
class Ratio:
    """A load of a diode and a cross-coupled device, as counts of one unit."""

    diode_units: int
    cross_units: int

    def __post_init__(self):
        _require_count("ratio.diode_units", self.diode_units)
        _require_count("ratio.cross_units", self.cross_units)

    @property
    def value(self) -> float:
        return self.cross_units / self.diode_units


@dataclass(frozen=True)
class CoreASpec:
    """Preamplifier with a diode and cross-coupled load of ratio beta below 1, then a
    current-mode decision stage whose cross-coupled devices are alpha times as wide as its diodes."""

    beta: Ratio
    bleed_current_ua: float
    alpha: float
    decision_units: int
    decision_current_ua: float
    output_sink_ua: float

    def __post_init__(self):
        for name in ("bleed_current_ua", "alpha", "decision_current_ua", "output_sink_ua"):
            _require_number(f"core_a.{name}", getattr(self, name))
        _require_count("core_a.decision_units", self.decision_units)
        if self.beta.value >= 1:
            raise SpecError("core_a.beta", f"must be below 1, got {self.beta.value:.3g}")
        if self.alpha <= 1:
            raise SpecError("core_a.alpha", f"must be above 1, got {self.alpha:.3g}")


CORES = ("A", "B")


@dataclass(frozen=True)
class ComparatorSpec:
    kit: str
    supply_min_v: float
    supply_nominal_v: float
    supply_max_v: float
    temp_min_c: float
    temp_max_c: float
    load_ff: float
    overdrive_mv: float
    hysteresis_target_mv: float
    vcm_v: float
    vcm_min_v: float
    vcm_max_v: float
    pair_area_min_um2: float
    corners: tuple[Corner, ...]
    rows: tuple[Row, ...]
    groups: tuple[DeviceGroup, ...]
    core: str
    reference: ReferenceSpec
    driver: DriverSpec
    core_a: CoreASpec
    core_b: CoreBSpec

    def __post_init__(self):
        _require_filled(self)
        if self.kit not in KITS:
            raise SpecError("kit", f"unknown kit {self.kit!r}; this tool knows {', '.join(KITS)}")
        for item in fields(self):
            if item.name.endswith(("_v", "_ff", "_mv", "_um2")):
                _require_number(item.name, getattr(self, item.name))
        _require_number("temp_min_c", self.temp_min_c, positive=False)
        _require_number("temp_max_c", self.temp_max_c, positive=False)
        if not self.supply_min_v <= self.supply_nominal_v <= self.supply_max_v:
            raise SpecError("supply_nominal_v", "must lie between supply_min_v and supply_max_v")
        if not self.vcm_min_v <= self.vcm_v <= self.vcm_max_v:
            raise SpecError("vcm_v", "must lie between vcm_min_v and vcm_max_v")
        if self.temp_min_c >= self.temp_max_c:
            raise SpecError("temp_min_c", "must be below temp_max_c")
        for label, items in (("corners", self.corners), ("rows", self.rows), ("groups", self.groups)):
            if not items:
                raise SpecError(label, "empty")
            names = [item.name for item in items]
            if len(set(names)) != len(names):
                raise SpecError(label, f"duplicate names in {names}")
        for corner in self.corners:
            if not self.supply_min_v <= corner.vdd <= self.supply_max_v:
                raise SpecError(f"corner {corner.name}.vdd", "outside the supply range")
        if self.core not in CORES:
            raise SpecError("core", f"unknown core {self.core!r}; the candidates are {', '.join(CORES)}")
        for name in ("input_pair", "bias_n", "bias_p", "second_pair", "mirror", "preamp_load", "decision"):
            self.group(name)

    def group(self, name: str) -> DeviceGroup:
        for group in self.groups:
            if group.name == name:
                return group
        raise SpecError("groups", f"no group named {name!r}")

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError("corners", f"no corner named {name!r}")


def load_spec(path: str | Path) -> ComparatorSpec:
    path = Path(path)
    if not path.is_file():
        raise SpecError("design", f"no design file {path}")
    module_spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    if not hasattr(module, "specification"):
        raise SpecError("design", f"{path} has no function specification()")
    try:
        spec = module.specification()
    except TypeError as error:
        # a field left out of a dataclass arrives here, named by Python
        raise SpecError("design", str(error)) from error
    if not isinstance(spec, ComparatorSpec):
        raise SpecError("design", f"{path} returned {type(spec).__name__}, not a ComparatorSpec")
    return spec
