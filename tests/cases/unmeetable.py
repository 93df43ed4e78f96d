"""Test input made from designs/comparator.py with supply_current tightened to 4 uA and both delays to 10 ns."""

import importlib.util
from dataclasses import replace
from pathlib import Path

LIMITS = {"supply_current": 4, "delay_rise": 10, "delay_fall": 10}


def specification():
    path = Path(__file__).resolve().parents[2] / "designs" / "comparator.py"
    module_spec = importlib.util.spec_from_file_location("designed", path)
    designed = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(designed)
    spec = designed.specification()
    rows = tuple(replace(row, maximum=LIMITS[row.name]) if row.name in LIMITS else row for row in spec.rows)
    return replace(spec, rows=rows)
