import os
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from sizer import netlist
from sizer.build import load_spec
from sizer.equations import size_input_pair

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

DECK = """gm/ID of M1 of the input pair against its drain current
.lib "{library}" tt
.temp 27
Vg g 0 0.5
Vd d 0 0.5
{devices}
.control
set num_threads=1
dc Vg 0.2 0.9 0.002
wrdata sweep.txt -i(Vd)
.endc
.end
"""


def test_pair_gm_id_against_ngspice(tmp_path):
    # the hand equations' gm/ID at the specified current, against a DC sweep of the sized device
    assert shutil.which("ngspice"), "ngspice is not on this machine"
    spec = load_spec(ROOT / "designs" / "comparator.py")
    group = spec.group("input_pair")
    pair = size_input_pair(spec)

    fingers = [replace(finger, drain="d", gate="g", source="0", body="0")
               for finger in pair.fingers() if finger.name.startswith("M1_")]
    devices = "\n".join(netlist.device_line(finger) for finger in fingers)
    shutil.copy(KIT / "spinit", tmp_path / ".spiceinit")
    (tmp_path / "probe.sp").write_text(DECK.format(library=KIT / "sky130.lib.spice", devices=devices))
    subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=120)

    data = np.loadtxt(tmp_path / "sweep.txt")
    assert data.shape[0] == 351
    gate, current = data[:, 0], data[:, 1]
    gm_id = np.gradient(np.log(current), gate)
    target = group.current_ua * 1e-6
    assert current[0] < target < current[-1]
    measured = float(np.interp(np.log(target), np.log(current), gm_id))
    assert measured == pytest.approx(group.gm_id, rel=0.10)
