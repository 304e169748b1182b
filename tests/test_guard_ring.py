import klayout.db as db
import pytest

from hadpix.checks.enclosure import CheckError
from hadpix.checks.guard_ring import ring_faults
from hadpix.primitives.guard_ring import GuardRing
from hadpix.primitives.ring_tc import RingTestCell


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_ring_is_closed_around_its_box(kind):
    ring = GuardRing(kind, 4.0, 3.0)
    drawing = ring.draw()
    assert ring_faults(drawing.region("tap"), db.Box(0, 0, 4000, 3000)) == []


def test_a_ring_missing_one_side_fails():
    drawing = GuardRing("ptap", 4.0, 3.0).draw()
    sides = drawing.boxes("tap")
    assert len(sides) == 4
    for missing in range(4):
        tap = db.Region([box for index, box in enumerate(sides) if index != missing])
        assert ring_faults(tap, db.Box(0, 0, 4000, 3000)), f"side {missing} removed and still closed"


def test_box_outside_the_hole_fails():
    drawing = GuardRing("ptap", 4.0, 3.0).draw()
    assert ring_faults(drawing.region("tap"), db.Box(-200, 0, 4000, 3000))


def test_check_refuses_empty_input():
    with pytest.raises(CheckError):
        ring_faults(db.Region(), db.Box(0, 0, 10, 10))
    with pytest.raises(CheckError):
        ring_faults(GuardRing("ptap", 4.0, 3.0).draw().region("tap"), db.Box())


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_test_cell_ring_guards_the_device(kind):
    cell = RingTestCell(kind)
    drawing = cell.drawing
    device = drawing.bbox(["diff", "poly"])
    ring_tap = db.Region([p for p in drawing.region("tap").each() if p.holes()])
    assert ring_faults(ring_tap, device) == []
    if kind == "nwell":
        assert drawing.region("nwell").count() == 1


def test_narrow_ring_refused():
    with pytest.raises(ValueError, match="licon"):
        GuardRing("ptap", 4.0, 3.0, width=0.4)
