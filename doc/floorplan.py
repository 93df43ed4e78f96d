"""Render the comparator's built GDS to doc/figures/comparator_floorplan.png: python doc/floorplan.py"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]

# layer, datatype, fill colour, dither pattern
SHOWN = [
    ((64, 20), 0xc8e6c9, 2),   # nwell
    ((65, 20), 0x66bb6a, 0),   # diff
    ((65, 44), 0x2e7d32, 0),   # tap
    ((66, 20), 0xe53935, 0),   # poly
    ((67, 20), 0xab47bc, 3),   # li1
    ((68, 20), 0x1e88e5, 5),   # met1
    ((69, 20), 0xfb8c00, 5),   # met2
    ((70, 20), 0x8d6e63, 9),   # met3
    ((71, 20), 0x546e7a, 9),   # met4
]


def render(gds: Path, png: Path, width: int = 1600) -> None:
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    layout = view.cellview(0).layout()
    for (layer, datatype), colour, pattern in SHOWN:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = round(width * box.height() / box.width())
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "comparator.gds"
    out = ROOT / "doc" / "figures" / "comparator_floorplan.png"
    render(gds, out)
    print(f"wrote {out.relative_to(ROOT)}")
