"""Build every view from a design file: python -m sizer.build designs/comparator.py build"""

from __future__ import annotations

import argparse
from pathlib import Path

from sizer import netlist, sizing
from sizer.equations import size
from sizer.gmid import Tables
from sizer.spec import CORES, load_spec


def blocks() -> dict:
    """Sub-blocks of the comparator drawn and signed off as cells of their own: (layout, schematic)."""
    from sizer.layout import driver, reference_blocks, resistors, rows
    return {
        "reference_resistor": (resistors.reference_resistor_layout, resistors.reference_resistor_netlist),
        "load_resistors": (resistors.load_resistors_layout, resistors.load_resistors_netlist),
        "bias_filter": (reference_blocks.bias_filter_layout, reference_blocks.bias_filter_netlist),
        "pmos_mirror": (reference_blocks.pmos_mirror_layout, reference_blocks.pmos_mirror_netlist),
        "bias_sinks": (rows.bias_sinks_layout, rows.bias_sinks_netlist),
        "pmos_loads": (rows.pmos_loads_layout, rows.pmos_loads_netlist),
        "reference_sinks": (rows.reference_sinks_layout, rows.reference_sinks_netlist),
        "second_pair": (rows.second_pair_layout, rows.second_pair_netlist),
        "driver": (driver.driver_layout, driver.driver_netlist),
        "feedback_resistors": (resistors.feedback_resistors_layout, resistors.feedback_resistors_netlist),
        "startup_source": (rows.startup_source_layout, rows.startup_source_netlist),
    }


def drawn() -> dict:
    """Every drawn cell: its layout from the sized comparator, as Shapes."""
    from sizer.layout import floorplan, input_pair
    cells = {"input_pair": lambda comparator: input_pair.layout(comparator.pair)}
    cells.update({cell: layout for cell, (layout, _) in blocks().items()})
    parts = dict(cells)
    cells["comparator"] = lambda comparator: floorplan.layout({cell: layout(comparator)
                                                               for cell, layout in parts.items()}).shapes
    return cells


def build(design: Path, out: Path, views: set[str]) -> None:
    spec = load_spec(design)
    tables = Tables.load(out / "gmid")

    # the engine's choice, written by python -m sizer.sizing
    comparator = sizing.sized(spec, tables, sizing.load_choice(out / "sizing" / "choice.json"))
    pair = comparator.pair

    if "netlist" in views:
        folder = out / "netlist"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "input_pair.spice").write_text(netlist.input_pair(pair, design.as_posix()))
        (folder / "comparator.spice").write_text(netlist.comparator(comparator, design.as_posix()))

        # both candidates of the core study, each a complete comparator sized by the hand equations
        for core in CORES:
            try:
                candidate = size(spec, tables, core)
            except ValueError as error:
                print(f"core {core}: {error}")
                continue
            (folder / f"comparator_{core.lower()}.spice").write_text(netlist.comparator(candidate, design.as_posix()))

        for cell, (_, schematic) in blocks().items():
            (folder / f"{cell}.spice").write_text(schematic(comparator, design.as_posix()))

    if views & {"gds", "lef"}:
        from sizer.layout.geometry import library
        from sizer.layout.lef import lef
        for view in views & {"gds", "lef"}:
            (out / view).mkdir(parents=True, exist_ok=True)
        for cell, layout in drawn().items():
            shapes = layout(comparator)
            if "gds" in views:
                library(cell, shapes).write_gds(str(out / "gds" / f"{cell}.gds"))
            if "lef" in views:
                (out / "lef" / f"{cell}.lef").write_text(lef(cell, shapes))

    # the Verilog-A text only; make model compiles it
    if "model" in views:
        from sizer.model import write_model
        write_model(design, out)


def main() -> None:
    parser = argparse.ArgumentParser(prog="python -m sizer.build")
    parser.add_argument("design", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--views", default="netlist,gds,lef")
    arguments = parser.parse_args()
    build(arguments.design, arguments.out, set(arguments.views.split(",")))


if __name__ == "__main__":
    main()
