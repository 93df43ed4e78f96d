"""Build every view from a design file: python -m sizer.build designs/comparator.py build"""

from __future__ import annotations

import argparse
import importlib.util
from pathlib import Path

from sizer import netlist
from sizer.equations import size_input_pair
from sizer.spec import ComparatorSpec, SpecError


def load_spec(path: str | Path) -> ComparatorSpec:
    path = Path(path)
    if not path.is_file():
        raise SpecError("design", f"no design file {path}")
    module_spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    if not hasattr(module, "specification"):
        raise SpecError("design", f"{path} has no function specification()")
    try:
        spec = module.specification()
    except TypeError as error:
        # a field left out of a dataclass arrives here, named by Python
        raise SpecError("design", str(error)) from error
    if not isinstance(spec, ComparatorSpec):
        raise SpecError("design", f"{path} returned {type(spec).__name__}, not a ComparatorSpec")
    return spec


def build(design: Path, out: Path, views: set[str]) -> None:
    spec = load_spec(design)
    pair = size_input_pair(spec)

    if "netlist" in views:
        target = out / "netlist" / "input_pair.spice"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(netlist.input_pair(pair, design.as_posix()))

    if "gds" in views:
        from sizer.layout import input_pair as pair_layout
        target = out / "gds" / "input_pair.gds"
        target.parent.mkdir(parents=True, exist_ok=True)
        pair_layout.draw(pair).write_gds(str(target))


def main() -> None:
    parser = argparse.ArgumentParser(prog="python -m sizer.build")
    parser.add_argument("design", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--views", default="netlist,gds")
    arguments = parser.parse_args()
    build(arguments.design, arguments.out, set(arguments.views.split(",")))


if __name__ == "__main__":
    main()
