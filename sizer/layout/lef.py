"""LEF macro of a drawn analog block, from the same shapes as its GDS."""

from __future__ import annotations

from sizer.layout.geometry import Box, LayoutError, Shapes
from sizer.layout.layers import LI, MET1, MET2, MET3, MET4

USES = {"vdd": "POWER", "vss": "GROUND"}
OBSTRUCTED = (LI, MET1, MET2, MET3, MET4)
PINNED = (MET1, MET2, MET3, MET4)


def _um(value: int) -> str:
    return f"{value / 1000:.3f}"


def _rect(box: Box) -> str:
    return f"RECT {_um(box.x0)} {_um(box.y0)} {_um(box.x1)} {_um(box.y1)} ;"


def lef(name: str, shapes: Shapes) -> str:
    corner = shapes.bounds()
    if corner is None:
        raise LayoutError(f"{name}: nothing drawn, so no LEF")
    if not shapes.labels:
        raise LayoutError(f"{name}: no labels, so no pins")

    # lower left at the origin, as geometry.library places the GDS
    placed = shapes.moved(-corner.x0, -corner.y0)
    size = placed.bounds()

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
             "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
             f"MACRO {name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {name} ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {_um(size.x1)} BY {_um(size.y1)} ;"]

    # pins in label order
    for label in placed.labels:
        if label.layer not in PINNED:
            raise LayoutError(f"{name}: pin {label.text} on {label.layer.name}, not a metal from met1 to met4")
        lines += [f"  PIN {label.text}",
                  "    DIRECTION INOUT ;",
                  f"    USE {USES.get(label.text, 'SIGNAL')} ;",
                  "    PORT",
                  f"      LAYER {label.layer.name} ;",
                  f"        {_rect(label.pin)}",
                  "    END",
                  f"  END {label.text}"]

    # every metal rectangle as drawn, overlaps and all
    lines.append("  OBS")
    for layer in OBSTRUCTED:
        boxes = list(dict.fromkeys(placed.on(layer)))
        if not boxes:
            continue
        lines.append(f"    LAYER {layer.name} ;")
        lines += [f"      {_rect(box)}" for box in boxes]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
