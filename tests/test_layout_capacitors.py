import klayout.db as db
import pytest

from sizer.circuit import SizeError
from sizer.layout import capacitors, rules
from sizer.layout.capacitors import mim_capacitor
from sizer.layout.geometry import Box, nm
from sizer.layout.layers import CAPM, MET2, MET3, MET4, VIA2, VIA3

SIDES = [(1.0, 1.0), (1.38, 1.38), (2.5, 1.2)]


def _region(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    return region.merged()


def _inside(box: Box, outer: Box, margin: int) -> bool:
    return (box.x0 - outer.x0 >= margin and box.y0 - outer.y0 >= margin
            and outer.x1 - box.x1 >= margin and outer.y1 - box.y1 >= margin)


def _gap(first: Box, second: Box) -> float:
    dx = max(0, second.x0 - first.x1, first.x0 - second.x1)
    dy = max(0, second.y0 - first.y1, first.y0 - second.y1)
    return (dx * dx + dy * dy) ** 0.5


@pytest.mark.parametrize("width, length", SIDES)
def test_capm_is_drawn_at_w_by_l(width, length):
    drawn = mim_capacitor(width, length)
    assert drawn.shapes.on(CAPM) == [Box(0, 0, nm(width), nm(length))]


@pytest.mark.parametrize("width, length", SIDES)
def test_met3_plate_encloses_the_capm(width, length):
    drawn = mim_capacitor(width, length)
    (plate,) = drawn.shapes.on(MET3)
    assert _inside(drawn.capm, plate, nm(rules.M3_ENCLOSE_CAPM))
    assert plate.width >= nm(rules.M3_WIDTH)


@pytest.mark.parametrize("width, length", SIDES)
def test_via3_sit_inside_the_capm_under_met4(width, length):
    drawn = mim_capacitor(width, length)
    cuts = drawn.shapes.on(VIA3)
    assert len(cuts) >= 4
    size = nm(rules.VIA3_SIZE)
    for cut in cuts:
        assert (cut.width, cut.height) == (size, size)
        assert _inside(cut, drawn.capm, nm(rules.CAPM_ENCLOSE_VIA3))
        assert _inside(cut, drawn.top, nm(rules.M4_ENCLOSE_VIA3))
    assert (_region(cuts).sized(nm(rules.VIA3_SPACE) // 2 - 1).merged().count() == len(cuts))
    assert drawn.shapes.on(MET4) == [drawn.top]


@pytest.mark.parametrize("width, length", SIDES)
def test_via2_reach_the_plate_clear_of_the_capm(width, length):
    drawn = mim_capacitor(width, length)
    cuts = drawn.shapes.on(VIA2)
    assert cuts
    for cut in cuts:
        assert (cut.width, cut.height) == (nm(rules.VIA2_SIZE), nm(rules.VIA2_SIZE))
        assert _gap(cut, drawn.capm) >= nm(rules.CAPM_SPACE_VIA2)
        assert _inside(cut, drawn.plate, nm(rules.M3_ENCLOSE_VIA2))
        assert _inside(cut, drawn.bottom, nm(rules.M2_ENCLOSE_VIA2))
    assert (_region(cuts).sized(nm(rules.VIA2_SPACE) // 2 - 1).merged().count() == len(cuts))


def test_rule_values_are_the_kits():
    assert (rules.CAPM_WIDTH, rules.CAPM_SPACE, rules.M3_ENCLOSE_CAPM) == (1.0, 0.84, 0.14)
    assert (rules.CAPM_ENCLOSE_VIA3, rules.CAPM_SPACE_VIA3, rules.CAPM_SPACE_VIA2) == (0.14, 0.14, 0.14)
    assert rules.CAPM_SPACE_M3 == 1.34


@pytest.mark.parametrize("width, length", [(0.995, 1.38), (1.38, 0.995)])
def test_a_side_under_capm_1_is_refused(width, length):
    with pytest.raises(SizeError, match="minimum"):
        mim_capacitor(width, length)


@pytest.mark.parametrize("width, length", [(1.382, 1.38), (1.38, 1.0025)])
def test_an_off_grid_side_is_refused(width, length):
    with pytest.raises(SizeError, match="grid"):
        mim_capacitor(width, length)


@pytest.mark.parametrize("width, length", [(None, 1.38), (1.38, None)])
def test_a_missing_side_is_refused(width, length):
    with pytest.raises(SizeError, match="no [WL] given"):
        mim_capacitor(width, length)


def test_moved_keeps_the_parts_together():
    drawn = mim_capacitor(1.38, 1.38)
    moved = drawn.moved(1000, -500)
    assert moved.capm == drawn.capm.moved(1000, -500)
    assert moved.bottom == drawn.bottom.moved(1000, -500)
    assert moved.shapes.bounds() == drawn.shapes.bounds().moved(1000, -500)
    assert capacitors.STRIP == drawn.capm.y0 - drawn.plate.y0


def test_flipped_puts_the_strip_above_the_capm():
    drawn = mim_capacitor(1.0, 1.0)
    flipped = drawn.flipped()
    assert flipped.capm == drawn.capm.flipped()
    assert (flipped.capm.width, flipped.capm.height) == (1000, 1000)
    assert flipped.bottom.y0 > flipped.capm.y1
    assert flipped.plate.y1 - flipped.capm.y1 == capacitors.STRIP
    assert flipped.shapes.on(MET4) == [flipped.top]
