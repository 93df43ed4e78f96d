"""Sized devices and cells, shared by the netlist and layout writers."""

from __future__ import annotations

from dataclasses import dataclass

from sizer.spec import GRID_UM, SpecError, on_grid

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


@dataclass(frozen=True)
class Finger:
    """One drawn gate, written as one kit device."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width_um: float
    length_um: float

    def __post_init__(self):
        check_size(self.name, self.width_um, self.length_um)

    @property
    def dummy(self) -> bool:
        return len({self.drain, self.gate, self.source, self.body}) == 1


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
                result.append(Finger(f"{device}_{count[letter]}", self.model, drain,
                                     self.gates[letter], source, "vss",
                                     self.finger_width_um, self.length_um))
            result.append(self._dummy(f"MD{row_index + 1}R"))
        return result

    def _dummy(self, name: str) -> Finger:
        return Finger(name, self.model, "vss", "vss", "vss", "vss", self.finger_width_um, self.length_um)
