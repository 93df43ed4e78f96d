import shutil
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import pytest

from sizer import build

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lef"
CELLS = list(build.drawn())
METALS = {"met1": 68, "met2": 69, "met3": 70, "met4": 71}


# a strict reader of the LEF subset the writer emits

class LefError(ValueError):
    pass


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    rects: list[tuple[str, tuple[int, int, int, int]]] = field(default_factory=list)


@dataclass
class Macro:
    name: str
    size: tuple[int, int] | None = None
    pins: list[Pin] = field(default_factory=list)
    obstructions: list[tuple[str, tuple[int, int, int, int]]] = field(default_factory=list)


class Tokens:
    def __init__(self, text: str):
        self.items = deque(text.replace(";", " ; ").split())

    def take(self, expected: str | None = None) -> str:
        if not self.items:
            raise LefError(f"the file ends where {expected or 'a token'} was expected")
        token = self.items.popleft()
        if expected is not None and token != expected:
            raise LefError(f"{token} where {expected} was expected")
        return token

    def peek(self) -> str | None:
        return self.items[0] if self.items else None

    def statement(self) -> list[str]:
        words = []
        while (word := self.take()) != ";":
            words.append(word)
        return words


def _nm(word: str) -> int:
    try:
        value = float(word) * 1000
    except ValueError:
        raise LefError(f"{word} is not a number") from None
    if abs(value - round(value)) > 1e-6:
        raise LefError(f"{word} is finer than 1 nm")
    return round(value)


def _shapes(tokens: Tokens, closing: str) -> list[tuple[str, tuple[int, int, int, int]]]:
    shapes, layer = [], None
    while tokens.peek() != closing:
        words = tokens.statement()
        if words[:1] == ["LAYER"] and len(words) == 2:
            layer = words[1]
        elif words[:1] == ["RECT"] and len(words) == 5 and layer is not None:
            shapes.append((layer, tuple(_nm(word) for word in words[1:])))
        else:
            raise LefError(f"unexpected statement {' '.join(words)}")
    tokens.take(closing)
    return shapes


def _pin(tokens: Tokens) -> Pin:
    pin = Pin(tokens.take())
    while (keyword := tokens.peek()) != "END":
        if keyword == "PORT":
            tokens.take()
            pin.rects += _shapes(tokens, "END")
            continue
        words = tokens.statement()
        if words[:1] == ["DIRECTION"] and len(words) == 2:
            pin.direction = words[1]
        elif words[:1] == ["USE"] and len(words) == 2:
            pin.use = words[1]
        else:
            raise LefError(f"pin {pin.name}: unexpected statement {' '.join(words)}")
    tokens.take("END")
    if tokens.take() != pin.name:
        raise LefError(f"pin {pin.name} is not closed by its own name")
    return pin


def _macro(tokens: Tokens) -> Macro:
    macro = Macro(tokens.take())
    while (keyword := tokens.peek()) != "END":
        if keyword == "PIN":
            tokens.take()
            macro.pins.append(_pin(tokens))
        elif keyword == "OBS":
            tokens.take()
            macro.obstructions += _shapes(tokens, "END")
        else:
            words = tokens.statement()
            if words[:1] == ["SIZE"] and len(words) == 4 and words[2] == "BY":
                macro.size = (_nm(words[1]), _nm(words[3]))
            elif words == ["ORIGIN", "0", "0"] or words == ["CLASS", "BLOCK"] or words == ["FOREIGN", macro.name]:
                pass
            else:
                raise LefError(f"macro {macro.name}: unexpected statement {' '.join(words)}")
    tokens.take("END")
    if tokens.take() != macro.name:
        raise LefError(f"macro {macro.name} is not closed by its own name")
    if macro.size is None:
        raise LefError(f"macro {macro.name} has no SIZE")
    return macro


def read_lef(path: Path) -> Macro:
    """The one macro of a LEF file, in integer nm; anything else in the file is an error."""
    tokens = Tokens(path.read_text())
    macros, units = [], None
    while (keyword := tokens.take()) != "END":
        if keyword in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
            tokens.statement()
        elif keyword == "UNITS":
            units = tokens.statement()
            tokens.take("END")
            tokens.take("UNITS")
        elif keyword == "MACRO":
            macros.append(_macro(tokens))
        else:
            raise LefError(f"unexpected {keyword}")
    tokens.take("LIBRARY")
    if tokens.peek() is not None:
        raise LefError(f"text after END LIBRARY: {tokens.peek()}")
    if units != ["DATABASE", "MICRONS", "1000"]:
        raise LefError(f"units {units}, not DATABASE MICRONS 1000")
    if len(macros) != 1:
        raise LefError(f"{len(macros)} macros")
    return macros[0]


# views built by sizer.build from the engine's choice

@pytest.fixture(scope="module")
def built(tables, tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    (out / "gmid").symlink_to(tables.folder.resolve())
    (out / "sizing").mkdir()
    shutil.copy2(ROOT / "build" / "sizing" / "choice.json", out / "sizing" / "choice.json")
    build.build(ROOT / "designs" / "comparator.py", out, {"netlist", "gds", "lef"})
    return out


def _top(built, cell):
    (top,) = gdstk.read_gds(str(built / "gds" / f"{cell}.gds")).top_level()
    assert top.name == cell
    return top


def _subcircuit_ports(built, cell):
    lines = (built / "netlist" / f"{cell}.spice").read_text().splitlines()
    (line,) = [line for line in lines if line.split()[:2] == [".subckt", cell]]
    return line.split()[2:]


# pins

@pytest.mark.parametrize("cell", CELLS)
def test_pins_follow_the_subcircuit(built, cell):
    ports = _subcircuit_ports(built, cell)
    labels = [label.text for label in _top(built, cell).labels]
    macro = read_lef(built / "lef" / f"{cell}.lef")
    assert macro.name == cell
    assert labels == ports
    assert [pin.name for pin in macro.pins] == ports


@pytest.mark.parametrize("cell", CELLS)
def test_pin_rects_are_the_drawn_pins(built, cell):
    top = _top(built, cell)
    macro = read_lef(built / "lef" / f"{cell}.lef")
    pins = {pin.name: pin for pin in macro.pins}
    for label in top.labels:
        (under,) = [polygon for polygon in top.polygons
                    if (polygon.layer, polygon.datatype) == (label.layer, 16) and polygon.contain(label.origin)]
        (low, high) = under.bounding_box()
        drawn = tuple(round(value * 1000) for value in (*low, *high))
        pin = pins[label.text]
        assert pin.direction == "INOUT"
        assert pin.use == {"vdd": "POWER", "vss": "GROUND"}.get(label.text, "SIGNAL")
        (rect,) = pin.rects
        assert rect == ([name for name, layer in METALS.items() if layer == label.layer][0], drawn), label.text


def test_comparator_pins_reach_the_macro_edge(built):
    macro = read_lef(built / "lef" / "comparator.lef")
    width, height = macro.size
    for pin in macro.pins:
        (rect,) = pin.rects
        _, (x0, y0, x1, y1) = rect
        assert x0 == 0 or y0 == 0 or x1 == width or y1 == height, f"{pin.name} at {rect} is inside the macro"


@pytest.mark.parametrize("cell", CELLS)
def test_size_is_the_drawn_bounding_box(built, cell):
    (low, high) = _top(built, cell).bounding_box()
    assert tuple(round(value * 1000) for value in low) == (0, 0)
    assert read_lef(built / "lef" / f"{cell}.lef").size == tuple(round(value * 1000) for value in high)


# the reader itself

def test_reader_takes_the_probe():
    macro = read_lef(CASES / "probe.lef")
    assert macro.size == (4000, 3000)
    assert [(pin.name, pin.use, pin.rects) for pin in macro.pins] == [
        ("a", "SIGNAL", [("met1", (500, 500, 700, 700))]), ("vss", "GROUND", [("met1", (3000, 500, 3200, 700))])]


@pytest.mark.parametrize("case", ["truncated", "pin_end", "short_rect", "no_size", "units"])
def test_reader_refuses_a_garbled_file(case):
    with pytest.raises(LefError):
        read_lef(CASES / f"{case}.lef")


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_lef(tmp_path / "input_pair.lef")
