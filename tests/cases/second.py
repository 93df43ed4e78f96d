"""Second specification: designs/comparator.py with supply_current at most 14 uA and both delays at most 40 ns."""

import importlib.util
from dataclasses import replace
from pathlib import Path

LIMITS = {"supply_current": 14, "delay_rise": 40, "delay_fall": 40}


def specification():
    path = Path(__file__).resolve().parents[2] / "designs" / "comparator.py"
    module_spec = importlib.util.spec_from_file_location("designed", path)
    designed = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(designed)
    spec = designed.specification()
    rows = tuple(replace(row, maximum=LIMITS[row.name]) if row.name in LIMITS else row for row in spec.rows)
    return replace(spec, rows=rows)
