"""GDS layer and datatype of each SKY130 layer drawn, from the kit's sky130A.map."""

from __future__ import annotations

from typing import NamedTuple


class Layer(NamedTuple):
    name: str
    layer: int
    datatype: int


NWELL = Layer("nwell", 64, 20)
DIFF = Layer("diff", 65, 20)
TAP = Layer("tap", 65, 44)
POLY = Layer("poly", 66, 20)
LICON = Layer("licon1", 66, 44)
LI = Layer("li1", 67, 20)
MCON = Layer("mcon", 67, 44)
MET1 = Layer("met1", 68, 20)
VIA = Layer("via", 68, 44)
MET2 = Layer("met2", 69, 20)
VIA2 = Layer("via2", 69, 44)
MET3 = Layer("met3", 70, 20)
VIA3 = Layer("via3", 70, 44)
MET4 = Layer("met4", 71, 20)
CAPM = Layer("capm", 89, 44)
NSDM = Layer("nsdm", 93, 44)
PSDM = Layer("psdm", 94, 20)
NPC = Layer("npc", 95, 20)

# text and pin purposes of the metals that carry ports
LABELS = {MET1: Layer("met1.label", 68, 5), MET2: Layer("met2.label", 69, 5), MET3: Layer("met3.label", 70, 5),
          MET4: Layer("met4.label", 71, 5)}
PINS = {MET1: Layer("met1.pin", 68, 16), MET2: Layer("met2.pin", 69, 16), MET3: Layer("met3.pin", 70, 16),
        MET4: Layer("met4.pin", 71, 16)}
