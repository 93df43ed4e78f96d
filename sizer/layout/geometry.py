"""Rectangles on the 5 nm grid, held in integer nanometres."""

from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from sizer.layout import rules
from sizer.layout.layers import LABELS, PINS, Layer

GRID_NM = round(rules.GRID * 1000)


class LayoutError(ValueError):
    pass


def nm(value_um: float) -> int:
    """A length in um as integer nm; it must lie on the grid."""
    value = value_um * 1000
    whole = round(value)
    if abs(value - whole) > 1e-6 or whole % GRID_NM:
        raise LayoutError(f"{value_um} um is off the {rules.GRID} um grid")
    return whole


def grid_down(value: int) -> int:
    return value - value % GRID_NM


def grid_up(value: int) -> int:
    return -grid_down(-value)


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for value in (self.x0, self.y0, self.x1, self.y1):
            if not isinstance(value, int) or value % GRID_NM:
                raise LayoutError(f"box {self} has a corner off the {rules.GRID} um grid")
        if self.x0 >= self.x1 or self.y0 >= self.y1:
            raise LayoutError(f"box {self} is empty")

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    def grow(self, dx: int, dy: int | None = None) -> Box:
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx: int, dy: int = 0) -> Box:
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def flipped(self) -> Box:
        """Mirrored about y = 0."""
        return Box(self.x0, -self.y1, self.x1, -self.y0)

    def mirrored(self) -> Box:
        """Mirrored about x = 0."""
        return Box(-self.x1, self.y0, -self.x0, self.y1)

    def join(self, other: Box) -> Box:
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


def cut(center_x: int, center_y: int, size: int) -> Box:
    half = size // 2
    return Box(center_x - half, center_y - half, center_x + half, center_y + half)


def cuts_along(low: int, high: int, size: int, space: int) -> list[int]:
    """Lower edges of as many cuts as fit between low and high, centred on the grid."""
    count = (high - low + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = low + grid_down((high - low - used) // 2)
    return [start + index * (size + space) for index in range(count)]


@dataclass
class Label:
    text: str
    layer: Layer
    pin: Box


@dataclass
class Shapes:
    """Rectangles by layer, plus port labels; what every primitive returns."""

    items: list[tuple[Layer, Box]] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)

    def add(self, layer: Layer, box: Box) -> Box:
        self.items.append((layer, box))
        return box

    def extend(self, other: Shapes) -> None:
        self.items.extend(other.items)
        self.labels.extend(other.labels)

    def label(self, text: str, layer: Layer, pin: Box) -> None:
        self.labels.append(Label(text, layer, pin))

    def moved(self, dx: int, dy: int = 0) -> Shapes:
        return Shapes([(layer, box.moved(dx, dy)) for layer, box in self.items],
                      [Label(label.text, label.layer, label.pin.moved(dx, dy)) for label in self.labels])

    def flipped(self) -> Shapes:
        return Shapes([(layer, box.flipped()) for layer, box in self.items],
                      [Label(label.text, label.layer, label.pin.flipped()) for label in self.labels])

    def mirrored(self) -> Shapes:
        return Shapes([(layer, box.mirrored()) for layer, box in self.items],
                      [Label(label.text, label.layer, label.pin.mirrored()) for label in self.labels])

    def on(self, layer: Layer) -> list[Box]:
        return [box for drawn, box in self.items if drawn == layer]

    def bounds(self, layer: Layer | None = None) -> Box | None:
        boxes = [box for drawn, box in self.items if layer is None or drawn == layer]
        if not boxes:
            return None
        result = boxes[0]
        for box in boxes[1:]:
            result = result.join(box)
        return result

    def cell(self, name: str) -> gdstk.Cell:
        cell = gdstk.Cell(name)
        for layer, box in self.items:
            cell.add(_rectangle(layer, box))
        for label in self.labels:
            pin = PINS[label.layer]
            text = LABELS[label.layer]
            cell.add(_rectangle(pin, label.pin))
            center = (grid_down((label.pin.x0 + label.pin.x1) // 2) / 1000,
                      grid_down((label.pin.y0 + label.pin.y1) // 2) / 1000)
            cell.add(gdstk.Label(label.text, center, layer=text.layer, texttype=text.datatype))
        return cell


def library(name: str, shapes: Shapes) -> gdstk.Library:
    """A one-cell library with the shapes moved so that their bounds start at the origin."""
    corner = shapes.bounds()
    result = gdstk.Library(name, unit=1e-6, precision=1e-9)
    result.add(shapes.moved(-corner.x0, -corner.y0).cell(name))
    return result


def _rectangle(layer: Layer, box: Box) -> gdstk.Polygon:
    return gdstk.rectangle((box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y1 / 1000),
                           layer=layer.layer, datatype=layer.datatype)
