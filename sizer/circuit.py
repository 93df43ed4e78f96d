"""Sized devices and cells, shared by the netlist and layout writers."""

from __future__ import annotations

from dataclasses import dataclass

from sizer.layout import rules
from sizer.spec import GRID_UM, on_grid

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# the kit's smallest legal 1.8 V device
MIN_WIDTH_UM = 0.42
MIN_LENGTH_UM = 0.15


class SizeError(ValueError):
    pass


def check_size(name: str, width_um: float, length_um: float) -> None:
    if width_um < MIN_WIDTH_UM - 1e-9:
        raise SizeError(f"{name}: W = {width_um} um is below the kit's minimum of {MIN_WIDTH_UM} um")
    if length_um < MIN_LENGTH_UM - 1e-9:
        raise SizeError(f"{name}: L = {length_um} um is below the kit's minimum of {MIN_LENGTH_UM} um")
    for label, value in (("W", width_um), ("L", length_um)):
        if not on_grid(value):
            raise SizeError(f"{name}: {label} = {value} um is off the {GRID_UM} um grid")


def strip_widths_um(length_um: float) -> tuple[float, float]:
    """Widths of a contacted source/drain strip at the end of a row and of one shared by two gates."""
    head = max(length_um, rules.LICON_SIZE + 2 * rules.LICON_POLY_ENCLOSE)
    end = max(rules.DIFF_EXTEND_POLY, rules.LICON_GATE_SPACE + rules.LICON_SIZE + rules.LICON_DIFF_ENCLOSE)
    # Narrow gates widen into contact heads, which set the pitch.
    shared = max(2 * rules.LICON_GATE_SPACE + rules.LICON_SIZE, head + rules.POLY_SPACE - length_um)
    return round(end, 6), round(shared, 6)


STRIPS = ("end", "shared")


@dataclass(frozen=True)
class Finger:
    """One drawn gate, written as one kit device.

    drain_strip and source_strip say whether each side is a strip at the end of
    a row or one shared with the next gate, which sets the junction area and
    perimeter that the netlist gives the device.
    """

    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width_um: float
    length_um: float
    drain_strip: str = "end"
    source_strip: str = "end"

    def __post_init__(self):
        check_size(self.name, self.width_um, self.length_um)
        for side in (self.drain_strip, self.source_strip):
            if side not in STRIPS:
                raise SizeError(f"{self.name}: strip {side!r} is neither end nor shared")

    @property
    def dummy(self) -> bool:
        return len({self.drain, self.gate, self.source, self.body}) == 1

    def junction(self, side: str) -> tuple[float, float]:
        """Area (um2) and perimeter (um) of the drain or source strip that this finger owns.

        A shared strip is split evenly between its two gates, as Magic splits it.
        """
        end, shared = strip_widths_um(self.length_um)
        strip = self.drain_strip if side == "drain" else self.source_strip
        if strip == "end":
            return self.width_um * end, 2 * (self.width_um + end)
        return self.width_um * shared / 2, self.width_um + shared


@dataclass(frozen=True)
class Group:
    """Repeated unit devices of one kind, each its own finger on its own diffusion."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width_um: float
    length_um: float
    units: int

    def __post_init__(self):
        check_size(self.name, self.width_um, self.length_um)
        if isinstance(self.units, bool) or not isinstance(self.units, int) or self.units < 1:
            raise SizeError(f"{self.name}: {self.units!r} units")

    def fingers(self) -> list[Finger]:
        return [Finger(f"{self.name}_{index + 1}", self.model, self.drain, self.gate, self.source, self.body,
                       self.width_um, self.length_um) for index in range(self.units)]

    @property
    def total_width_um(self) -> float:
        return round(self.units * self.width_um, 6)


# poly resistors of the kit, fixed width, sized by body length
RES_HIGH = "sky130_fd_pr__res_high_po_0p35"
RES_XHIGH = "sky130_fd_pr__res_xhigh_po_0p35"
RESISTOR_WIDTH_UM = 0.35
# the kit allows 0.5 um, but Magic's width check on the body between the heads passes 0.51 um at the least
MIN_RESISTOR_LENGTH_UM = 0.51


def resistor_ohms(model: str, length_um: float) -> float:
    """Typical resistance at 27 C of one body of the given length, heads included, as the kit models it."""
    if model == RES_HIGH:
        width = RESISTOR_WIDTH_UM - 0.001 - 0.0672 * (0.69 - RESISTOR_WIDTH_UM)
        return 325.0 * (length_um + 0.247) / width + 345.8312 / (width + 0.1558)
    if model == RES_XHIGH:
        width = RESISTOR_WIDTH_UM - 0.056
        narrow = width - 0.0672 * (0.69 - RESISTOR_WIDTH_UM)
        return 2000.0 * (length_um - 0.0592) / narrow + 2 * 188.2 / (narrow + 1.41)
    raise SizeError(f"{model} is not a resistor this tool draws")


def resistor_length_um(model: str, ohms: float) -> float:
    """Body length, on the grid, whose typical resistance is nearest to ohms."""
    low, high = resistor_ohms(model, 0.0), resistor_ohms(model, 1.0)
    steps = round(((ohms - low) / (high - low)) / GRID_UM)
    return round(max(steps * GRID_UM, MIN_RESISTOR_LENGTH_UM), 6)


@dataclass(frozen=True)
class Resistor:
    """One straight resistor body; its terminals are plus, minus and the body tie."""

    name: str
    model: str
    plus: str
    minus: str
    body: str
    length_um: float

    def __post_init__(self):
        resistor_ohms(self.model, self.length_um)
        if self.length_um < MIN_RESISTOR_LENGTH_UM - 1e-9 or not on_grid(self.length_um):
            raise SizeError(f"{self.name}: L = {self.length_um} um is off the grid or below "
                            f"{MIN_RESISTOR_LENGTH_UM} um")

    @property
    def ohms(self) -> float:
        return resistor_ohms(self.model, self.length_um)


# the kit's MIM capacitor between met3 (bottom plate) and capm (top plate, reached from met4 through via3)
MIM = "sky130_fd_pr__cap_mim_m3_1"
# its model: 2 fF per um2 over the drawn sides, each grown by 0.15 um (parameters_cap_nom.spice)
MIM_FF_PER_UM2 = 2.0
MIM_GROWTH_UM = 0.15
# capm.1: the smallest side of the capm plate
MIN_MIM_SIDE_UM = 1.0


def mim_farads(width_um: float, length_um: float) -> float:
    """Typical capacitance of one MIM plate of the given drawn sides, as the kit models it."""
    return MIM_FF_PER_UM2 * 1e-15 * (width_um + MIM_GROWTH_UM) * (length_um + MIM_GROWTH_UM)


def mim_side_um(farads: float) -> float:
    """Side, on the grid, of the square MIM plate whose typical capacitance is nearest to farads."""
    if farads <= 0:
        raise SizeError(f"no MIM plate gives {farads} F")
    side = (farads / (MIM_FF_PER_UM2 * 1e-15)) ** 0.5 - MIM_GROWTH_UM
    return round(max(round(side / GRID_UM) * GRID_UM, MIN_MIM_SIDE_UM), 6)


@dataclass(frozen=True)
class Capacitor:
    """One MIM plate: top is the capm plate's net, bottom the met3 plate's."""

    name: str
    model: str
    top: str
    bottom: str
    width_um: float
    length_um: float

    def __post_init__(self):
        if self.model != MIM:
            raise SizeError(f"{self.name}: {self.model} is not a capacitor this tool draws")
        for label, value in (("W", self.width_um), ("L", self.length_um)):
            if value < MIN_MIM_SIDE_UM - 1e-9 or not on_grid(value):
                raise SizeError(f"{self.name}: {label} = {value} um is off the grid or below {MIN_MIM_SIDE_UM} um")

    @property
    def farads(self) -> float:
        return mim_farads(self.width_um, self.length_um)


def chain(name: str, model: str, start: str, end: str, body: str, length_um: float, segments: int) -> list[Resistor]:
    """Equal resistor bodies in series from start to end, joined at nets NAME_1, NAME_2 and so on."""
    if segments < 1:
        raise SizeError(f"{name}: {segments} segments")
    nets = [start] + [f"{name.lower()}_{index}" for index in range(1, segments)] + [end]
    return [Resistor(f"{name}_{index + 1}" if segments > 1 else name, model, nets[index], nets[index + 1], body,
                     length_um) for index in range(segments)]


@dataclass(frozen=True)
class Instance:
    """One of our own subcircuits placed in another."""

    name: str
    cell: str
    nets: tuple[str, ...]


@dataclass(frozen=True)
class InputPair:
    """The NMOS input pair, M1 on inp and M2 on inn, in a two-row common centroid.

    Each letter of a row pattern is one finger: A belongs to M1, B to M2. The
    fingers of a row alternate drain and source, so the diffusion between A and
    B is the common source and every row ends on a drain.
    """

    finger_width_um: float
    length_um: float
    rows: tuple[str, ...] = ("ABBA", "BAAB")
    model: str = NFET

    ports = ("inp", "inn", "dp", "dn", "tail", "vdd", "vss")
    gates = {"A": "inp", "B": "inn"}
    drains = {"A": "dp", "B": "dn"}

    def __post_init__(self):
        check_size("input_pair", self.finger_width_um, self.length_um)
        for pattern in self.rows:
            if set(pattern) - {"A", "B"}:
                raise SizeError(f"input_pair: row {pattern!r} holds letters other than A and B")
            count_a, count_b = pattern.count("A"), pattern.count("B")
            if count_a != count_b:
                raise SizeError(f"input_pair: row {pattern!r} is not balanced")
            # every second diffusion is a drain, shared by two fingers of one device
            for index in range(2, len(pattern), 2):
                if pattern[index - 1] != pattern[index]:
                    raise SizeError(f"input_pair: row {pattern!r} would join the two drains")

    @property
    def fingers_per_device(self) -> int:
        return sum(pattern.count("A") for pattern in self.rows)

    @property
    def device_width_um(self) -> float:
        return round(self.fingers_per_device * self.finger_width_um, 6)

    @property
    def device_area_um2(self) -> float:
        return self.device_width_um * self.length_um

    def diffusion_nets(self, pattern: str) -> list[str]:
        """Nets of the len(pattern) + 1 diffusion strips of one row, left to right."""
        nets = [self.drains[pattern[0]]]
        for index, letter in enumerate(pattern):
            nets.append("tail" if index % 2 == 0 else self.drains[letter])
        return nets

    def fingers(self) -> list[Finger]:
        """Every device in drawing order: rows top to bottom, each with its end dummies."""
        result = []
        count = {"A": 0, "B": 0}
        for row_index, pattern in enumerate(self.rows):
            nets = self.diffusion_nets(pattern)
            result.append(self._dummy(f"MD{row_index + 1}L"))
            for index, letter in enumerate(pattern):
                count[letter] += 1
                device = "M1" if letter == "A" else "M2"
                left, right = nets[index], nets[index + 1]
                drain, source = (left, right) if left != "tail" else (right, left)
                strips = ["end" if edge in (0, len(pattern)) else "shared" for edge in (index, index + 1)]
                drain_strip, source_strip = strips if left != "tail" else strips[::-1]
                result.append(Finger(f"{device}_{count[letter]}", self.model, drain,
                                     self.gates[letter], source, "vss",
                                     self.finger_width_um, self.length_um, drain_strip, source_strip))
            result.append(self._dummy(f"MD{row_index + 1}R"))
        return result

    def _dummy(self, name: str) -> Finger:
        return Finger(name, self.model, "vss", "vss", "vss", "vss", self.finger_width_um, self.length_um)
