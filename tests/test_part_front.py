from collections import Counter

import klayout.db as db
import pytest

from hadpix.device import MimCap, Mos
from hadpix.geometry import Drawing
from hadpix.pixel import floorplan, regions
from hadpix.pixel.parts.front import Front
from hadpix.pixel.parts.photodiode import Photodiode
from hadpix.pixel.sizing import sizes
from hadpix.tech import rule_nm
from hadpix.units import to_nm


@pytest.fixture(scope="module")
def part():
    return Front()


def copy(drawing: Drawing) -> Drawing:
    return Drawing(list(drawing.shapes), list(drawing.labels))


def planned(name: str) -> db.Box:
    """A region in the part's own coordinates."""
    x, y = (to_nm(value) for value in regions.origin("front"))
    return regions.region(name).box.moved(-x, -y)


def placed(part_name: str, drawing: Drawing, layer: str) -> db.Region:
    x, y = (to_nm(value) for value in regions.origin(part_name))
    return drawing.region(layer).moved(x, y)


# FLOORPLAN
def test_capacitor_inside_its_region(part):
    assert not [problem for problem in floorplan.outside("front", part.drawing) if "front_capacitor" in problem]


def test_devices_inside_their_region(part):
    assert floorplan.outside("front", part.drawing) == []


@pytest.mark.parametrize("side", ["right", "top"])
def test_devices_grown_past_their_region_fail(part, side):
    region = planned("front")
    devices = part.drawing.bbox(regions.DEVICE_LAYERS)
    middle = devices.center().x
    grown = copy(part.drawing)
    if side == "right":
        grown.rect("met1", devices.right - 200, devices.bottom, region.right + 5, devices.bottom + 200)
    else:
        grown.rect("met1", middle, devices.top - 200, middle + 200, region.top + 5)
    problems = floorplan.outside("front", grown)
    assert len([problem for problem in problems if "outside front " in problem]) == 1
    # the right edge is shared with the logic, so the bar also enters its clearance there
    assert len(problems) == (2 if side == "right" else 1)


@pytest.mark.parametrize("side", ["right", "top"])
def test_capacitor_grown_past_its_region_fails(part, side):
    region = planned("front_capacitor")
    capacitor = part.drawing.bbox(["met3"])
    grown = copy(part.drawing)
    if side == "right":
        grown.rect("met3", capacitor.right - 300, capacitor.bottom, region.right + 5, capacitor.bottom + 300)
    else:
        grown.rect("met3", capacitor.left, capacitor.top - 300, capacitor.left + 300, region.top + 5)
    assert any("outside front_capacitor" in problem for problem in floorplan.outside("front", grown))


def test_no_keepout_is_entered(part):
    assert not [problem for problem in floorplan.outside("front", part.drawing) if "keep-out" in problem]


def test_tracks_stop_half_a_spacing_inside_the_shared_edges(part):
    # PD among them, which the pixel's wiring joins to the photodiode's stub across the gap
    region = planned("front")
    clear = floorplan.clearance("met2")
    tracks = part.drawing.bbox(["met2"])
    assert tracks.left == region.left + clear
    assert tracks.right <= region.right - clear
    assert min(box.left for box in part.drawing.boxes("met2", "PD")) == region.left + clear


def test_capacitor_keeps_clear_of_the_region_edges(part):
    # other capacitors may sit at the region's left, right and bottom edges; the floorplan keeps its top
    # edge capm.11 from the array's region
    region = planned("front_capacitor")
    plate = part.drawing.bbox(["met3"])
    clear = rule_nm("capm.11")
    assert plate.left - region.left >= clear
    assert region.right - plate.right >= clear
    assert plate.bottom - region.bottom >= clear
    assert plate.top <= region.top


def test_wells_apart_from_the_photodiode(part):
    front = placed("front", part.drawing, "nwell")
    photodiode = Photodiode(part.design).drawing
    assert front.separation_check(placed("photodiode", photodiode, "nwell"), rule_nm("nwell.8")).is_empty()
    markers = placed("front", part.drawing, "hvi")
    assert markers.separation_check(placed("photodiode", photodiode, "hvi"), rule_nm("hvi.2a")).is_empty()
    assert markers.separation_check(placed("photodiode", photodiode, "tap"), rule_nm("difftap.22")).is_empty()


# C_F
def test_feedback_capacitor(part):
    drawing = part.drawing
    capm = drawing.boxes("capm")
    assert len(capm) == 1
    assert (capm[0].width(), capm[0].height()) == (to_nm(sizes.CF_UM), to_nm(sizes.CF_UM))
    assert (db.Region(capm[0]) - drawing.region("met3", "PD")).is_empty()
    inset = rule_nm("capm.4") - rule_nm("m4.3")
    assert (db.Region(capm[0].enlarged(-inset)) - drawing.region("met4", "VP")).is_empty()
    others = db.Region([box for box in drawing.boxes("met3") if box not in drawing.boxes("met3", "PD")])
    assert not others.is_empty()
    assert db.Region(capm[0]).separation_check(others, rule_nm("capm.11")).is_empty()


def test_plates_in_the_netlist(part):
    capacitors = [i for i in part.netlist() if isinstance(i.target, MimCap)]
    assert len(capacitors) == 1
    assert capacitors[0].nets == ("VP", "PD")   # top plate first
    assert capacitors[0].target.w == sizes.CF_UM


# DEVICES AND DUMMIES
def drawn_gates(drawing: Drawing) -> list[tuple[str, int, int, str]]:
    """(polarity, W, L, gate net) of every gate, the polarity from the n-well."""
    diffusion = drawing.region("diff")
    wells = drawing.region("nwell")
    gates = []
    for shape in drawing.shapes:
        if shape.layer != "poly":
            continue
        for polygon in (db.Region(shape.box) & diffusion).each():
            box = polygon.bbox()
            polarity = "p" if (db.Region(box) - wells).is_empty() else "n"
            gates.append((polarity, box.height(), box.width(), shape.net))
    return gates


def test_every_drawn_gate_is_in_the_netlist(part):
    drawn = Counter((polarity, w, l) for polarity, w, l, _ in drawn_gates(part.drawing))
    listed = Counter()
    for instance in part.netlist():
        if isinstance(instance.target, Mos):
            device = instance.target
            listed[(device.polarity, device.w_nm, device.l_nm)] += device.count
    assert drawn == listed


def test_dummies_sit_on_their_rails(part):
    dummies = [i for i in part.netlist() if i.name.startswith("DUMMY")]
    assert [i.name for i in dummies] == [f"DUMMY{k}" for k in range(1, len(dummies) + 1)]
    for instance in dummies:
        device = instance.target
        assert device.name == "MDUMMY" and device.fingers == 1
        assert set(instance.nets) == {"VSS" if device.polarity == "n" else "VDD"}
    rail_gates = [gate for gate in drawn_gates(part.drawing) if gate[3] in ("VSS", "VDD")]
    assert len(rail_gates) == len(dummies) == 10


def test_dummies_match_their_rows(part):
    records = {instance.name: instance.target for instance in part.netlist()}
    for polarity, w, l, net in drawn_gates(part.drawing):
        if net not in ("VSS", "VDD"):
            continue
        assert any(isinstance(d, Mos) and d.name != "MDUMMY" and (d.polarity, d.w_nm, d.l_nm) == (polarity, w, l)
                   for d in records.values())


def test_one_instance_per_finger(part):
    lines = [line for line in part.subckt().splitlines() if line.startswith("XDUMMY")]
    assert len(lines) == 10 and all(" m=1 " in line for line in lines)


# PORTS
def test_ports_are_labelled_on_their_own_metal(part):
    drawing = part.drawing
    assert part.subckt().splitlines()[0] == ".subckt front " + " ".join(part.ports)
    for port in part.ports:
        labels = [label for label in drawing.labels if label.text == port]
        assert len(labels) == 1, port
        point = db.Point(labels[0].x, labels[0].y)
        assert any(box.contains(point) for box in drawing.boxes(labels[0].layer, port)), port


def test_one_pfet_well_with_its_tap_under_the_marker(part):
    drawing = part.drawing
    wells = drawing.region("nwell")
    assert wells.count() == 1
    assert not (drawing.region("tap") & wells).is_empty()
    assert (wells - drawing.region("hvi")).is_empty()


def test_netlist_of_a_design_that_cannot_be_drawn(part):
    design = part.design.with_(mn=part.design.mn.renamed("MN", fingers=2))
    assert len([line for line in Front(design).subckt().splitlines() if line.startswith("XMN_")]) == 2
    with pytest.raises(ValueError, match="MN has 2 gates"):
        Front(design).draw()
