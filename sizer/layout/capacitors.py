"""MIM capacitors of capm over a met3 plate, the capm plate brought up to met4."""

from __future__ import annotations

from dataclasses import dataclass

from sizer.circuit import MIM, Capacitor, SizeError
from sizer.layout import rules
from sizer.layout.geometry import Box, LayoutError, Shapes, cuts_along, nm
from sizer.layout.layers import CAPM, MET2, MET3, MET4, VIA2, VIA3
from sizer.layout.primitives import R

# how far the met3 plate reaches below the capm to hold its row of via2 clear of it (capm.8)
STRIP = R.CAPM_SPACE_VIA2 + R.VIA2_SIZE + R.M3_ENCLOSE_VIA2


@dataclass
class MimCapacitor:
    """One capm plate in its own frame, from (0, 0) to (W, L).

    top is the met4 over the capm, which via3 joins to it, and bottom the met2 strip
    under the row of via2 that reaches the met3 plate below the capm.
    """

    shapes: Shapes
    capm: Box
    plate: Box
    top: Box
    bottom: Box

    def moved(self, dx: int, dy: int = 0) -> MimCapacitor:
        return MimCapacitor(self.shapes.moved(dx, dy), self.capm.moved(dx, dy), self.plate.moved(dx, dy),
                            self.top.moved(dx, dy), self.bottom.moved(dx, dy))

    def flipped(self) -> MimCapacitor:
        """Mirrored about y = 0, which puts the met2 strip above the capm."""
        return MimCapacitor(self.shapes.flipped(), self.capm.flipped(), self.plate.flipped(), self.top.flipped(),
                            self.bottom.flipped())


def capacitor_item(comparator, name: str, plates: tuple[str, str]) -> Capacitor:
    """The comparator's one capacitor of that name, with its capm and met3 plates on the given nets."""
    found = [item for item in comparator.items() if isinstance(item, Capacitor) and item.name == name]
    if len(found) != 1:
        raise LayoutError(f"the comparator has {len(found)} capacitors named {name}, not one")
    (capacitor,) = found
    if (capacitor.top, capacitor.bottom) != plates:
        raise LayoutError(f"{name} has its capm plate on {capacitor.top} and its met3 plate on {capacitor.bottom}, "
                          f"not on {' and '.join(plates)}")
    return capacitor


def check_side(label: str, side_um: float | None) -> int:
    """A side of the capm plate in nm, once it is known to be on the grid and no narrower than capm.1."""
    if side_um is None:
        raise SizeError(f"{MIM}: no {label} given")
    if side_um < rules.CAPM_WIDTH - 1e-9:
        raise SizeError(f"{MIM}: {label} = {side_um} um is below the minimum of {rules.CAPM_WIDTH} um")
    try:
        return nm(side_um)
    except LayoutError as error:
        raise SizeError(f"{MIM}: {label} = {side_um} um is off the grid") from error


def mim_capacitor(width_um: float, length_um: float) -> MimCapacitor:
    """A capm plate of W by L, which Magic extracts with exactly these sides.

    The met3 plate encloses the capm by capm.3 and runs on below it into a strip whose via2
    take the bottom plate down to met2. Via3 fill the capm inside capm.4, and met4 covers it.
    """
    width, length = check_side("W", width_um), check_side("L", length_um)
    shapes = Shapes()
    capm = shapes.add(CAPM, Box(0, 0, width, length))
    plate = shapes.add(MET3, Box(-R.M3_ENCLOSE_CAPM, -STRIP, width + R.M3_ENCLOSE_CAPM, length + R.M3_ENCLOSE_CAPM))

    # top plate
    inside = capm.grow(-R.CAPM_ENCLOSE_VIA3)
    for x in cuts_along(inside.x0, inside.x1, R.VIA3_SIZE, R.VIA3_SPACE):
        for y in cuts_along(inside.y0, inside.y1, R.VIA3_SIZE, R.VIA3_SPACE):
            shapes.add(VIA3, Box(x, y, x + R.VIA3_SIZE, y + R.VIA3_SIZE))
    top = shapes.add(MET4, capm)

    # bottom plate
    row = -R.CAPM_SPACE_VIA2 - R.VIA2_SIZE
    places = cuts_along(plate.x0 + R.M3_ENCLOSE_VIA2, plate.x1 - R.M3_ENCLOSE_VIA2, R.VIA2_SIZE, R.VIA2_SPACE)
    for x in places:
        shapes.add(VIA2, Box(x, row, x + R.VIA2_SIZE, row + R.VIA2_SIZE))
    row_end = places[-1] + R.VIA2_SIZE
    bottom = shapes.add(MET2, Box(places[0] - R.M2_ENCLOSE_VIA2_END, row - R.M2_ENCLOSE_VIA2,
                                  row_end + R.M2_ENCLOSE_VIA2_END, row + R.VIA2_SIZE + R.M2_ENCLOSE_VIA2))
    return MimCapacitor(shapes, capm, plate, top, bottom)
