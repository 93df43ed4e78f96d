"""Hand equations that give the first sizes."""

from __future__ import annotations

import math

from sizer.circuit import InputPair
from sizer.spec import ComparatorSpec, snap_up

BOLTZMANN_OVER_Q = 8.617333e-5

# EKV fit to the kit's nfet_01v8 at L = 1 um, 27 C: the slope factor follows
# from the 21.6 /V ceiling of gm/ID at 125 C, and the specific current from
# 20.3 /V at 0.3 uA per square.
NFET_SLOPE = 1.35
NFET_SPECIFIC_UA_PER_SQUARE = 0.516

# Pelgrom, the kit's threshold term only
NFET_AVT_MV_UM = 3.36
NFET_GEOMETRY_FACTOR = 1.15

PAIR_ROWS = ("ABBA", "BAAB")


def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def inversion_coefficient(gm_id: float, slope: float = NFET_SLOPE, temp_c: float = 27.0) -> float:
    """Invert gm/ID = 2 / (n UT (1 + sqrt(1 + 4 IC)))."""
    ceiling = 1.0 / (slope * thermal_voltage(temp_c))
    if not 0 < gm_id < ceiling:
        raise ValueError(f"gm/ID of {gm_id} /V is outside 0 to {ceiling:.1f} /V")
    root = 2.0 * ceiling / gm_id - 1.0
    return (root * root - 1.0) / 4.0


def aspect_ratio(gm_id: float, current_ua: float) -> float:
    """W/L that carries current_ua at the given gm/ID."""
    return current_ua / (inversion_coefficient(gm_id) * NFET_SPECIFIC_UA_PER_SQUARE)


def pair_offset_sigma_mv(width_um: float, length_um: float) -> float:
    """Input-referred sigma of the pair alone, two devices of W x L each."""
    return math.sqrt(2.0) * NFET_AVT_MV_UM * NFET_GEOMETRY_FACTOR / math.sqrt(width_um * length_um)


def size_input_pair(spec: ComparatorSpec) -> InputPair:
    group = spec.group("input_pair")
    fingers = sum(pattern.count("A") for pattern in PAIR_ROWS)

    # W from gm/ID, then raised until W L meets the offset budget
    width = aspect_ratio(group.gm_id, group.current_ua) * group.length_um
    width = max(width, spec.pair_area_min_um2 / group.length_um)
    return InputPair(snap_up(width / fingers), group.length_um, PAIR_ROWS)
