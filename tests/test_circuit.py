import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sizer.circuit import (MIM, NFET, PFET, RES_HIGH, RES_XHIGH, Capacitor, Finger, Group, SizeError, chain,
                           mim_farads, mim_side_um, resistor_length_um, resistor_ohms, strip_widths_um)

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
RESISTOR_MODELS = KIT / "continuous" / "models_resistors.spice"
FIXED_WIDTH = KIT / "rescap" / "sky130_fd_pr__model__res.model.spice"
PARAMETER_FILES = [KIT / "continuous" / name for name in
                   ("parameters_fet_tt.spice", "parameters_res_nom.spice", "models_global.spice",
                    "models_resistors.spice")]

LENGTH_UM = 20.0


# reading the kit's SPICE

def _logical_lines(text):
    """Lines with comments dropped and continuations joined, all in lower case as SPICE reads them."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)")


def _assignments(line):
    return {name: value.strip("{}'") for name, value in ASSIGNMENT.findall(line)}


def _subcircuit(lines, name):
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} subcircuits named {name}")
    end = next((index for index in range(starts[0], len(lines)) if lines[index].startswith(".ends")), None)
    if end is None:
        raise ValueError(f"{name} has no .ends")
    return lines[starts[0]:end]


def _top_level(lines):
    depth, kept = 0, []
    for line in lines:
        if line.startswith(".subckt"):
            depth += 1
        elif line.startswith(".ends"):
            depth -= 1
        elif depth == 0:
            kept.append(line)
    return kept


class Expressions:
    """Parameters by name, evaluated on demand at the typical corner with no mismatch or voltage."""

    FUNCTIONS = {"max": max, "min": min, "floor": math.floor, "sqrt": math.sqrt, "log": math.log, "exp": math.exp,
                 "tanh": math.tanh, "abs": abs, "agauss": lambda *_: 0.0, "gauss": lambda *_: 0.0}

    def __init__(self, sources):
        self.sources = dict(sources)
        self.values = {}

    def value(self, name, trail=()):
        if name in self.values:
            return self.values[name]
        if name not in self.sources:
            raise KeyError(f"parameter {name} is not defined")
        if name in trail:
            raise ValueError(f"parameter {name} refers to itself")
        self.values[name] = self.evaluate(self.sources[name], trail + (name,))
        return self.values[name]

    def evaluate(self, expression, trail=()):
        expression = re.sub(r"\bv\([^()]*\)", "0", expression)
        names = {word for word in re.findall(r"(?<![\w.])[a-z_]\w*", expression) if word not in self.FUNCTIONS}
        scope = {word: self.value(word, trail) for word in names}
        try:
            result = eval(expression, {"__builtins__": {}, **self.FUNCTIONS}, scope)
        except SyntaxError as error:
            raise ValueError(f"can't read {expression!r}: {error}") from None
        return float(result)


def _kit_parameters():
    sources = {"mc_mm_switch": "0", "mc_pr_switch": "0", "corner_factor": "1", "process_mc_factor": "1",
               "mismatch_factor": "1"}
    for path in PARAMETER_FILES:
        for line in _top_level(_logical_lines(path.read_text())):
            if line.startswith(".param"):
                sources.update(_assignments(line))
    return sources


def kit_resistance_ohm(model_text, body, width_um, length_um):
    """Series resistance of the kit's body model at its nominal temperature, read element by element."""
    lines = _subcircuit(_logical_lines(model_text), body)
    header = lines[0].split()
    plus, minus = header[2], header[3]
    sources = _kit_parameters()
    sources.update({"w": str(width_um), "l": str(length_um), "mult": "1"})
    for line in lines[1:]:
        if line.startswith(".param"):
            sources.update(_assignments(line))
    expressions = Expressions(sources)
    models = {line.split()[1]: _assignments(line) for line in _top_level(_logical_lines(model_text))
              if line.startswith(".model")}
    models.update({line.split()[1]: _assignments(line) for line in lines if line.startswith(".model")})

    # resistors from plus to minus, each met once
    resistors = {}
    for line in lines[1:]:
        if line[0] == "r":
            fields = line.split()
            given = _assignments(line)
            if "r" in given:
                ohms = expressions.evaluate(given["r"])
            else:
                rsh = expressions.evaluate(models[fields[3]]["rsh"])
                ohms = rsh * expressions.evaluate(given["l"]) / expressions.evaluate(given["w"])
            resistors[fields[0]] = (fields[1], fields[2], ohms)
    total, node, used = 0.0, plus, set()
    while node != minus:
        step = [(name, ends) for name, ends in resistors.items() if name not in used and node in ends[:2]]
        if len(step) != 1:
            raise ValueError(f"{body}: {len(step)} resistors leave node {node}")
        name, (a, b, ohms) = step[0]
        used.add(name)
        total += ohms
        node = b if node == a else a
    if used != set(resistors):
        raise ValueError(f"{body}: {sorted(set(resistors) - used)} are not in the series path")
    return total


def fixed_width(model):
    """The body model and width behind one of the kit's fixed-width resistors."""
    lines = _subcircuit(_logical_lines(FIXED_WIDTH.read_text()), model)
    if len(lines) != 2 or not lines[1].startswith("x"):
        raise ValueError(f"{model} is not a single body instance")
    return lines[1].split()[4], float(_assignments(lines[1])["w"])


@pytest.mark.parametrize("model", [RES_HIGH, RES_XHIGH])
def test_resistor_against_the_kit_formula(model):
    body, width = fixed_width(model)
    assert width == 0.35
    formula = kit_resistance_ohm(RESISTOR_MODELS.read_text(), body, width, LENGTH_UM)
    assert resistor_ohms(model, LENGTH_UM) == pytest.approx(formula, rel=0.01)


def test_kit_reader_refuses_a_missing_body():
    with pytest.raises(ValueError, match="0 subcircuits"):
        kit_resistance_ohm(RESISTOR_MODELS.read_text(), "nokit__res_xhigh_po", 0.35, LENGTH_UM)


def test_kit_reader_refuses_a_garbled_expression():
    text = RESISTOR_MODELS.read_text().replace("leff = {l-0.0592}", "leff = {l-*0.0592}")
    with pytest.raises(ValueError, match="can't read"):
        kit_resistance_ohm(text, "sky130_fd_pr__res_xhigh_po", 0.35, LENGTH_UM)


def test_kit_reader_refuses_an_undefined_parameter():
    text = RESISTOR_MODELS.read_text().replace("leff = {l-0.0592}", "leff = {l-nokit_offset}")
    with pytest.raises(KeyError, match="nokit_offset"):
        kit_resistance_ohm(text, "sky130_fd_pr__res_xhigh_po", 0.35, LENGTH_UM)


def _ngspice(folder: Path) -> str:
    """What ngspice printed for folder/deck.sp, which must run without an error."""
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log[-2000:]
    return result.stdout


# the same point in ngspice, at 27 C, where the kit's temperature terms move it a little

@pytest.fixture(scope="module")
def ngspice_ohms(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on this machine"
    folder = tmp_path_factory.mktemp("resistors")
    shutil.copy(KIT / "spinit", folder / ".spiceinit")
    # 10 mV across each body keeps the voltage coefficient out of it
    (folder / "deck.sp").write_text(f"""one resistor of each kind at 27 C
.lib "{KIT / 'sky130.lib.spice'}" tt
.temp 27
Vhigh a 0 10m
Vxhigh b 0 10m
Xhigh a 0 0 {RES_HIGH} l={LENGTH_UM}
Xxhigh b 0 0 {RES_XHIGH} l={LENGTH_UM}
.control
set num_threads=1
op
let rhigh = -0.01 / i(Vhigh)
let rxhigh = -0.01 / i(Vxhigh)
print rhigh
print rxhigh
.endc
.end
""")
    output = _ngspice(folder)
    found = dict(re.findall(r"^r(\w+) = (\S+)$", output, re.MULTILINE))
    assert set(found) == {"high", "xhigh"}, output[-2000:]
    return {RES_HIGH: float(found["high"]), RES_XHIGH: float(found["xhigh"])}


@pytest.mark.parametrize("model", [RES_HIGH, RES_XHIGH])
def test_resistor_against_ngspice(model, ngspice_ohms):
    assert resistor_ohms(model, LENGTH_UM) == pytest.approx(ngspice_ohms[model], rel=0.01)


def test_unknown_resistor_is_refused():
    with pytest.raises(SizeError):
        resistor_ohms("nokit__res_xhigh_po_0p35", LENGTH_UM)


@pytest.mark.parametrize("model", [RES_HIGH, RES_XHIGH])
def test_length_round_trip(model):
    # a length on the grid gives back itself, and the grid step is far below 1 %
    ohms = resistor_ohms(model, 12.345)
    assert resistor_length_um(model, ohms) == pytest.approx(12.345, abs=1e-9)
    assert resistor_ohms(model, resistor_length_um(model, 1.003 * ohms)) == pytest.approx(1.003 * ohms, rel=1e-3)


def test_shortest_resistor():
    # the shortest body that Magic's width check passes
    assert resistor_length_um(RES_XHIGH, 1.0) == 0.51


# series chains

def test_chain_in_series():
    segments = chain("RF", RES_XHIGH, "out", "g", "vss", 21.48, 12)
    assert len(segments) == 12
    assert [segment.name for segment in segments] == [f"RF_{index}" for index in range(1, 13)]
    assert segments[0].plus == "out" and segments[-1].minus == "g"
    for before, after in zip(segments, segments[1:]):
        assert before.minus == after.plus
    inner = [segment.minus for segment in segments[:-1]]
    assert len(set(inner)) == 11 and not {"out", "g", "vss"} & set(inner)
    assert {segment.body for segment in segments} == {"vss"}
    total = sum(segment.ohms for segment in segments)
    assert total == pytest.approx(12 * resistor_ohms(RES_XHIGH, 21.48), rel=1e-12)


def test_chain_of_one_keeps_its_name():
    (single,) = chain("RS", RES_XHIGH, "inp", "g", "vss", 2.74, 1)
    assert (single.name, single.plus, single.minus) == ("RS", "inp", "g")


@pytest.mark.parametrize("segments", [0, -1])
def test_chain_without_segments_is_refused(segments):
    with pytest.raises(SizeError):
        chain("RF", RES_XHIGH, "out", "g", "vss", 21.48, segments)


@pytest.mark.parametrize("length", [0.505, 1.0025])
def test_chain_refuses_a_bad_length(length):
    with pytest.raises(SizeError):
        chain("RF", RES_XHIGH, "out", "g", "vss", length, 2)


def test_chain_takes_the_shortest_length():
    assert len(chain("RF", RES_XHIGH, "out", "g", "vss", 0.51, 2)) == 2


# unit groups

def test_group_fingers():
    group = Group("MT", NFET, "tail", "nb", "vss", "vss", 2.26, 2.0, 4)
    fingers = group.fingers()
    assert [finger.name for finger in fingers] == ["MT_1", "MT_2", "MT_3", "MT_4"]
    assert {(finger.drain, finger.gate, finger.source, finger.body) for finger in fingers} == {
        ("tail", "nb", "vss", "vss")}
    assert group.total_width_um == pytest.approx(9.04)


@pytest.mark.parametrize("units", [0, -2, 1.0])
def test_group_refuses_a_bad_count(units):
    with pytest.raises(SizeError):
        Group("MT", NFET, "tail", "nb", "vss", "vss", 2.26, 2.0, units)


def test_group_refuses_a_boolean_count():
    with pytest.raises(SizeError):
        Group("MT", NFET, "tail", "nb", "vss", "vss", 2.26, 2.0, True)


# junctions

def test_strip_widths_by_hand():
    # end: 0.055 + 0.17 + 0.04; shared: the contact head and poly spacing at 0.15 um, licon rules when long
    assert strip_widths_um(0.15) == pytest.approx((0.265, 0.33))
    assert strip_widths_um(1.5) == pytest.approx((0.265, 0.28))


@pytest.mark.parametrize("length", [0.15, 0.5, 1.5])
def test_junction_convention(length):
    end, shared = strip_widths_um(length)
    width = 1.765
    finger = Finger("M1_1", NFET, "dp", "inp", "tail", "vss", width, length, "end", "shared")
    assert finger.junction("drain") == pytest.approx((width * end, 2 * (width + end)))
    assert finger.junction("source") == pytest.approx((width * shared / 2, width + shared))
    swapped = Finger("M1_1", PFET, "dp", "inp", "tail", "vdd", width, length, "shared", "end")
    assert swapped.junction("drain") == finger.junction("source")
    assert swapped.junction("source") == finger.junction("drain")


def test_garbled_strip_is_refused():
    with pytest.raises(SizeError, match="neither end nor shared"):
        Finger("M1_1", NFET, "dp", "inp", "tail", "vss", 1.0, 1.0, "middle", "end")


# MIM capacitors

def test_mim_capacitance_by_hand():
    # 2 fF/um2 over each side grown by 0.15 um: 1.53 um by 1.53 um
    assert mim_farads(1.38, 1.38) == pytest.approx(2e-15 * 1.53 * 1.53)
    assert mim_farads(1.0, 2.0) == pytest.approx(2e-15 * 1.15 * 2.15)


def test_mim_side_round_trip():
    assert mim_side_um(mim_farads(1.38, 1.38)) == 1.38
    # below the kit's smallest plate the side stays at capm.1's 1 um
    assert mim_side_um(1e-15) == 1.0
    with pytest.raises(SizeError, match="no MIM plate"):
        mim_side_um(0.0)


@pytest.mark.parametrize("width, length, message", [
    (0.995, 1.0, "below 1.0 um"), (1.0, 1.0025, "off the grid"),
])
def test_capacitor_refuses_a_bad_side(width, length, message):
    with pytest.raises(SizeError, match=message):
        Capacitor("CX", MIM, "a", "b", width, length)


def test_capacitor_refuses_another_model():
    with pytest.raises(SizeError, match="not a capacitor"):
        Capacitor("CX", "sky130_fd_pr__cap_mim_m3_2", "a", "b", 1.0, 1.0)


def test_capacitor_of_the_smallest_side():
    assert Capacitor("CX", MIM, "a", "b", 1.0, 1.0).farads == pytest.approx(2.645e-15)


@pytest.fixture(scope="module")
def ngspice_farads(tmp_path_factory):
    # the charge that a 1 V step puts on the kit's capacitor, read at tt in ngspice
    assert shutil.which("ngspice"), "ngspice is not on this machine"
    folder = tmp_path_factory.mktemp("mim")
    shutil.copy(KIT / "spinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(f"""one MIM capacitor at 27 C
.lib "{KIT / 'sky130.lib.spice'}" tt
.temp 27
Vstep a 0 pwl(0 0 1n 1)
Xcap a 0 {MIM} w=1.38 l=1.38
.control
set num_threads=1
tran 10p 2n
let charge = -integ(i(Vstep))
let farads = charge[length(charge) - 1]
print farads
.endc
.end
""")
    output = _ngspice(folder)
    found = re.findall(r"^farads = (\S+)$", output, re.MULTILINE)
    assert len(found) == 1, output[-2000:]
    return float(found[0])


def test_mim_capacitor_against_ngspice(ngspice_farads):
    assert mim_farads(1.38, 1.38) == pytest.approx(ngspice_farads, rel=0.01)
