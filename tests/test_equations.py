import math
from pathlib import Path

import pytest

from sizer.build import load_spec
from sizer.equations import (aspect_ratio, inversion_coefficient, pair_offset_sigma_mv,
                             size_input_pair, thermal_voltage)

ROOT = Path(__file__).resolve().parents[1]


def test_fit_point():
    # 0.3 uA per square gives 20.3 /V at tt in the kit's sweeps
    assert aspect_ratio(20.3, 0.3) == pytest.approx(1.0, rel=0.01)


def test_weak_inversion_limit():
    ceiling = 1 / (1.35 * thermal_voltage(27))
    assert inversion_coefficient(0.999 * ceiling) == pytest.approx(1e-3, rel=0.01)
    with pytest.raises(ValueError):
        inversion_coefficient(1.001 * ceiling)


def test_strong_inversion_square_law():
    # far into strong inversion gm/ID tends to 1/(n UT sqrt(IC))
    ic = inversion_coefficient(2.0)
    assert 2.0 == pytest.approx(1 / (1.35 * thermal_voltage(27) * math.sqrt(ic)), rel=0.05)


def test_pair_offset_by_hand():
    # 3.36 mV um x 1.15 / sqrt(10 um2) x sqrt(2) = 1.73 mV
    assert pair_offset_sigma_mv(10, 1) == pytest.approx(1.728, abs=0.002)


def test_input_pair_meets_area_and_offset():
    spec = load_spec(ROOT / "designs" / "comparator.py")
    pair = size_input_pair(spec)
    assert pair.device_area_um2 >= spec.pair_area_min_um2
    assert pair.length_um == spec.group("input_pair").length_um
    assert pair_offset_sigma_mv(pair.device_width_um, pair.length_um) < 1.75
