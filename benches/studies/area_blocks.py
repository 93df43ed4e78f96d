"""The engine's area model against the drawn sub-blocks: python benches/studies/area_blocks.py"""

from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sizer import sizing  # noqa: E402
from sizer.build import drawn  # noqa: E402
from sizer.spec import load_spec  # noqa: E402
from sizer.circuit import Finger, Resistor  # noqa: E402
from sizer.gmid import Tables  # noqa: E402

# the devices of each drawn cell, by group name
GROUPS = {
    "reference_resistor": ("RR",),
    "load_resistors": ("RL1", "RL2"),
    "bias_filter": ("MCAP",),
    "pmos_mirror": ("MRP1", "MRP2"),
}


def _members(comparator, names: tuple[str, ...]) -> tuple[list, list]:
    items = [item for item in comparator.items() if item.name.rsplit("_", 1)[0] in names or item.name in names]
    return [item for item in items if isinstance(item, Finger)], [item for item in items if isinstance(item, Resistor)]


def main() -> None:
    build = ROOT / "build"
    spec = load_spec(ROOT / "designs" / "comparator.py")
    tables = Tables.load(build / "gmid")
    comparator = sizing.sized(spec, tables, sizing.load_choice(build / "sizing" / "choice.json"))
    cells = drawn()

    members = {"input_pair": (comparator.pair.fingers(), [])}
    members.update({cell: _members(comparator, names) for cell, names in GROUPS.items()})
    print(f"{'cell':20s} {'model um2':>10s} {'drawn um2':>10s} {'ratio':>6s}")
    model_sum = drawn_sum = 0.0
    for cell, (fingers, resistors) in members.items():
        if not fingers and not resistors:
            raise SystemExit(f"{cell}: no devices found in the sized comparator")
        bounds = cells[cell](comparator).bounds()
        area = bounds.width * bounds.height / 1e6
        model = sizing.Models.block_area_um2(fingers, resistors)
        model_sum += model
        drawn_sum += area
        print(f"{cell:20s} {model:10.1f} {area:10.1f} {area / model:6.2f}")
    print(f"{'together':20s} {model_sum:10.1f} {drawn_sum:10.1f} {drawn_sum / model_sum:6.2f}")


if __name__ == "__main__":
    main()
