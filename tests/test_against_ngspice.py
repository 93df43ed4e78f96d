import os
import re
import shutil
import statistics
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from sizer import netlist
from sizer.spec import load_spec
from sizer.equations import operating_point, pair_offset_sigma_mv, pair_source_voltage, size_input_pair

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
SAMPLES = 80


@pytest.fixture(scope="module")
def spec():
    return load_spec(ROOT / "designs" / "comparator.py")


@pytest.fixture(scope="module")
def pair(spec, tables):
    return size_input_pair(spec, tables)


def run_ngspice(folder: Path, deck: str) -> str:
    assert shutil.which("ngspice"), "ngspice is not on this machine"
    shutil.copy(KIT / "spinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def test_pair_gm_id(spec, pair, tables, tmp_path):
    # hand gm/ID at the specified current against a DC sweep of M1's four fingers, at the
    # source voltage and VDS of 0.8 V at which the tables sized it
    group = spec.group("input_pair")
    vsb = pair_source_voltage(tables, spec)
    fingers = [replace(finger, drain="d", gate="g", source="0", body="b")
               for finger in pair.fingers() if finger.name.startswith("M1_")]
    devices = "\n".join(netlist.device_line(finger) for finger in fingers)
    run_ngspice(tmp_path, f"""gm/ID of M1 of the input pair against its drain current
.lib "{KIT / 'sky130.lib.spice'}" tt
.temp 27
Vg g 0 0.5
Vd d 0 0.8
Vb b 0 {-vsb:.4f}
{devices}
.control
set num_threads=1
dc Vg 0.2 0.9 0.002
wrdata sweep.txt -i(Vd)
.endc
.end
""")

    data = np.loadtxt(tmp_path / "sweep.txt")
    assert data.shape[0] == 351
    gate, current = data[:, 0], data[:, 1]
    target = group.current_ua * 1e-6
    assert current[0] < target < current[-1]
    gm_id = np.gradient(np.log(current), gate)
    measured = float(np.interp(np.log(target), np.log(current), gm_id))
    print(f"gm/ID {measured:.2f} /V at {group.current_ua} uA")
    assert measured == pytest.approx(group.gm_id, rel=0.10)

    # the VGS that sets the pair's source voltage, within 10 mV of the table's
    vgs = float(np.interp(np.log(target), np.log(current), gate))
    expected = operating_point(tables, group, vsb, vds=0.8).vgs
    print(f"VGS {vgs * 1e3:.1f} mV, table {expected * 1e3:.1f} mV")
    assert vgs == pytest.approx(expected, abs=0.010)


def test_pair_offset_sigma(spec, pair, tmp_path):
    # hand Pelgrom sigma against fixed-seed mismatch of diode-connected copies of the pair;
    # each copy of the subcircuit draws its own sample
    current = spec.group("input_pair").current_ua
    copies = "\n".join(f"X{k} a{k} b{k} a{k} b{k} 0 vdd 0 input_pair\n"
                       f"Ia{k} vdd a{k} {current}u\nIb{k} vdd b{k} {current}u" for k in range(SAMPLES))
    prints = "\n".join(f"print v(a{k})-v(b{k})" for k in range(SAMPLES))
    output = run_ngspice(tmp_path, f"""input pair offset by mismatch
.lib "{KIT / 'sky130.lib.spice'}" tt_mm
.temp 27
.options seed=7
{netlist.input_pair(pair)}
Vvdd vdd 0 1.8
{copies}
.control
set num_threads=1
op
{prints}
.endc
.end
""")

    offsets = [float(value) * 1e3 for value in re.findall(r"v\(a\d+\)-v\(b\d+\) = (\S+)", output)]
    assert len(offsets) == SAMPLES
    predicted = pair_offset_sigma_mv(pair.device_width_um, pair.length_um)
    print(f"offset sigma {statistics.stdev(offsets):.2f} mV of {SAMPLES} copies, hand {predicted:.2f} mV")
    assert statistics.stdev(offsets) == pytest.approx(predicted, rel=0.25)
    assert abs(statistics.mean(offsets)) < 3 * predicted / SAMPLES ** 0.5
