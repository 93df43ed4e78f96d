"""The tables the engine reads: python -m sizer.tables build/gmid --design designs/comparator.py"""

from __future__ import annotations

import argparse
import time
from pathlib import Path

from sizer import gmid, passives


def main() -> None:
    parser = argparse.ArgumentParser(prog="python -m sizer.tables")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--design", type=Path, default=gmid.DESIGN)
    parser.add_argument("--corners", default=None, help="comma-separated corner names, every corner if left out")
    arguments = parser.parse_args()

    start = time.monotonic()
    corners = gmid.spec_corners(arguments.design)
    if arguments.corners is not None:
        wanted = arguments.corners.split(",")
        unknown = sorted(set(wanted) - {corner.name for corner in corners})
        if unknown:
            parser.error(f"no corner named {', '.join(unknown)} in {arguments.design}")
        corners = tuple(corner for corner in corners if corner.name in wanted)
    for record in gmid.build(arguments.folder, arguments.jobs, corners):
        state = "built" if record.built else "cached"
        print(f"{record.device} {record.corner:8s} {state:6s} {record.seconds:6.2f} s")

    # the passives go with the tables, and the engine needs both
    for corner, built in passives.build(arguments.folder, corners):
        print(f"passives {corner:8s} {'built' if built else 'cached'}")
    print(f"tables in {arguments.folder}, {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
