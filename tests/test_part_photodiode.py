import klayout.db as db
import pytest

from hadpix.checks.guard_ring import ring_faults
from hadpix.geometry import Drawing
from hadpix.pixel import floorplan, regions
from hadpix.pixel.parts.photodiode import Photodiode
from hadpix.pixel.sizing import sizes
from hadpix.tech import METALS, rule_nm
from hadpix.units import to_nm


@pytest.fixture(scope="module")
def part():
    return Photodiode()


def copy(drawing: Drawing) -> Drawing:
    return Drawing(list(drawing.shapes), list(drawing.labels))


def ring_sides(drawing: Drawing) -> list[db.Box]:
    return [shape.box for shape in drawing.shapes if shape.layer == "tap" and shape.net is None]


# FLOORPLAN
def test_inside_its_region(part):
    assert floorplan.outside("photodiode", part.drawing) == []


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_grown_past_its_region_fails(part, side):
    x, y = (to_nm(value) for value in regions.origin("photodiode"))
    planned = regions.region("photodiode").box.moved(-x, -y)
    middle = planned.center()
    grown = copy(part.drawing)
    reach = {"left": (planned.left - 5, middle.y, middle.x, middle.y + 200),
             "bottom": (middle.x, planned.bottom - 5, middle.x + 200, middle.y),
             "right": (middle.x, middle.y, planned.right + 5, middle.y + 200),
             "top": (middle.x, middle.y, middle.x + 200, planned.top + 5)}[side]
    grown.rect("met1", *reach)
    problems = floorplan.outside("photodiode", grown)
    assert len([problem for problem in problems if "outside photodiode" in problem]) == 1
    # the right edge is shared with the front, so the bar also enters its clearance there
    assert len(problems) == (2 if side == "right" else 1)


def test_pd_stops_half_a_spacing_inside_the_shared_edge(part):
    x, y = (to_nm(value) for value in regions.origin("photodiode"))
    planned = regions.region("photodiode").box.moved(-x, -y)
    stubs = part.drawing.boxes("met2", "PD")
    assert len(stubs) == 1
    assert stubs[0].right == planned.right - floorplan.clearance("met2")


# WELL, TAP AND RING
def test_well_is_the_sized_square(part):
    wells = part.drawing.boxes("nwell")
    assert len(wells) == 1
    assert (wells[0].width(), wells[0].height()) == (to_nm(sizes.PD_UM), to_nm(sizes.PD_UM))
    assert wells[0] == part.drawing.boxes("nwell", "PD")[0]


def test_marker_covers_the_well_and_clears_the_ring(part):
    drawing = part.drawing
    well = drawing.region("nwell")
    assert (well - drawing.region("hvi")).is_empty()
    ring = db.Region(ring_sides(drawing))
    assert drawing.region("hvi").separation_check(ring, rule_nm("difftap.22")).is_empty()


def test_ring_keeps_its_spacing_from_the_well(part):
    ring = db.Region(ring_sides(part.drawing))
    assert part.drawing.region("nwell").separation_check(ring, rule_nm("difftap.20")).is_empty()


def test_tap_lies_inside_the_well_at_its_side(part):
    drawing = part.drawing
    well = drawing.boxes("nwell")[0]
    taps = drawing.boxes("tap", "PD")
    assert len(taps) == 1
    tap = taps[0]
    assert well.right - tap.right == rule_nm("difftap.19")
    assert tap.left > well.center().x


def test_ring_is_closed_around_the_well(part):
    drawing = part.drawing
    assert ring_faults(db.Region(ring_sides(drawing)), drawing.boxes("nwell")[0]) == []


@pytest.mark.parametrize("missing", range(4))
def test_ring_missing_one_side_fails(part, missing):
    drawing = part.drawing
    sides = ring_sides(drawing)
    assert len(sides) == 4
    opened = copy(drawing)
    opened.shapes = [shape for shape in drawing.shapes if shape.layer != "tap" or shape.box != sides[missing]]
    remaining = [shape.box for shape in opened.shapes if shape.layer == "tap" and shape.net is None]
    assert ring_faults(db.Region(remaining), drawing.boxes("nwell")[0]), f"side {missing} removed and still closed"


def test_little_metal_over_the_well(part):
    # the well is the light-sensitive area: only the tap's own contact stack and PD's exit may cover it
    drawing = part.drawing
    well = drawing.region("nwell")
    for layer in METALS:
        covered = (drawing.region(layer) & well).area()
        limit = 0 if layer in ("met3", "met4", "met5") else 0.002 * well.area()
        assert covered <= limit, layer


# PORTS
def test_ports_are_labelled_on_their_own_metal(part):
    drawing = part.drawing
    assert part.subckt().splitlines()[0] == ".subckt photodiode PD VSS"
    for port, layer in (("PD", "met2"), ("VSS", "met1")):
        labels = [label for label in drawing.labels if label.text == port]
        assert len(labels) == 1 and labels[0].layer == layer
        point = db.Point(labels[0].x, labels[0].y)
        assert any(box.contains(point) for box in drawing.boxes(layer, port)), port


def test_pd_leaves_at_the_right_edge(part):
    drawing = part.drawing
    assert max(box.right for box in drawing.boxes("met2", "PD")) == drawing.bbox().right


def test_netlist_holds_no_device(part):
    assert part.netlist() == []
    assert set(part.bare_ports) == {"PD", "VSS"}

