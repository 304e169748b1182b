import re

import klayout.db as db
import pytest

from hadpix import tech
from hadpix.geometry import Drawing
from hadpix.pixel import floorplan, regions
from hadpix.pixel.parts.logic import Logic
from hadpix.tech import rule_nm
from hadpix.units import to_nm

HANDSHAKE = ("RR", "RA", "CRON", "CROFF", "CA", "cron_x", "croff_x", "nand_x")
REQUESTS = ("ON_N", "on_req", "OFF_REQ")   # logic levels from the amplifier's first inverters on
KEEPER = ("on_k", "on1_k", "OFF")          # the sense node, the keeper's stack node and the sense load's bias
CONDUCTORS = ("poly", "li", "met1", "met2", "met3", "met4")


@pytest.fixture(scope="module")
def logic() -> Logic:
    return Logic()


def copy(drawing: Drawing) -> Drawing:
    return Drawing(list(drawing.shapes), list(drawing.labels))


def local_box(name: str) -> db.Box:
    """A region's box in the part's own coordinates."""
    x, y = (to_nm(value) for value in regions.origin("logic"))
    return regions.region(name).box.moved(-x, -y)


def net_region(drawing: Drawing, nets) -> db.Region:
    region = db.Region()
    for shape in drawing.shapes:
        if shape.layer in CONDUCTORS and shape.net in nets:
            region.insert(shape.box)
    return region.merged()


# REGIONS
def test_inside_its_regions(logic):
    assert floorplan.outside("logic", logic.drawing) == []


@pytest.mark.parametrize("layer, name", [("met1", "logic"), ("met3", "logic_capacitor")])
@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_grown_past_a_region_fails(logic, layer, name, side):
    box = local_box(name)
    middle = box.center()
    bar = {"left": (box.left - 5, middle.y, box.left + 500, middle.y + 500),
           "bottom": (middle.x, box.bottom - 5, middle.x + 500, box.bottom + 500),
           "right": (box.right - 500, middle.y, box.right + 5, middle.y + 500),
           "top": (middle.x, box.top - 500, middle.x + 500, box.top + 5)}[side]
    grown = copy(logic.drawing)
    grown.rect(layer, *bar)
    problems = floorplan.outside("logic", grown)
    assert len([problem for problem in problems if f"outside {name}" in problem]) == 1
    # the devices' left edge is shared with the front, so the bar also enters its clearance there; C_refr's
    # left edge faces the column channel, which outside() does not check
    assert len(problems) == (2 if side == "left" and name == "logic" else 1)


def test_metal_stops_half_a_spacing_inside_the_left_edge(logic):
    # VDIFF's track, the ports drawn out to the left and the supply bars, which meet the front there
    left = local_box("logic").left
    clear = floorplan.clearance("met2")
    assert logic.drawing.bbox(["met2"]).left == left + clear
    assert logic.drawing.bbox(["met1"]).left >= left + clear
    for net in ("VDIFF", "GR", "ON_N", "CA", "OFF", "VDD", "VSS"):
        assert min(box.left for box in logic.drawing.boxes("met2", net)) == left + clear, net


def test_refractory_capacitor_keeps_capm11_inside_its_region(logic):
    plates = logic.drawing.bbox(["met3"])
    assert local_box("logic_capacitor").enlarged(-rule_nm("capm.11")).contains(plates.p1)
    assert local_box("logic_capacitor").enlarged(-rule_nm("capm.11")).contains(plates.p2)


def test_refractory_capacitor_is_one_square(logic):
    side = to_nm(logic.design.crefr_um)
    assert [(box.width(), box.height()) for box in logic.drawing.boxes("capm")] == [(side, side)]
    assert {shape.net for shape in logic.drawing.shapes if shape.layer == "met3"} == {"VSS", "RST"}
    assert {shape.net for shape in logic.drawing.shapes if shape.layer == "met4"} == {"RST"}


# COUPLING
def test_handshake_keeps_away_from_vin_and_vdiff(logic):
    """A drawn proxy for the extracted coupling: the handshake nets stay 5 um from VIN and VDIFF on every
    conducting layer, and ON_N, the request nodes and the keeper's nets 1 um, with the VDD bar between them."""
    quiet = net_region(logic.drawing, ("VIN", "VDIFF"))
    for nets, distance in ((HANDSHAKE, 5000), (REQUESTS + KEEPER, 1000)):
        for net in nets:
            near = quiet.separation_check(net_region(logic.drawing, (net,)), distance)
            assert near.is_empty(), f"{net} comes within {distance} nm of VIN or VDIFF"


def test_no_handshake_wire_crosses_vin_or_vdiff(logic):
    quiet = net_region(logic.drawing, ("VIN", "VDIFF"))
    for net in HANDSHAKE + REQUESTS + KEEPER:
        assert (quiet & net_region(logic.drawing, (net,))).is_empty(), net


# PORTS
def test_every_port_is_labelled_once_on_its_own_metal(logic):
    drawing = logic.drawing
    assert sorted(label.text for label in drawing.labels) == sorted(logic.ports)
    for label in drawing.labels:
        assert label.layer in tech.METALS
        point = db.Point(label.x, label.y)
        assert any(box.contains(point) for box in drawing.boxes(label.layer, label.text)), label.text


def test_vin_and_vdiff_reach_the_top_of_the_region(logic):
    top = local_box("logic").top
    for net in ("VIN", "VDIFF"):
        assert max(box.top for box in logic.drawing.boxes("met1", net)) == top


def test_ports_match_the_netlist_and_the_lef(logic):
    header = logic.subckt().splitlines()[0].split()
    assert tuple(header[2:]) == logic.ports
    pins = re.findall(r"^  PIN (\S+)$", logic.lef(), re.M)
    assert sorted(pins) == sorted(logic.ports)


def test_no_dummies_in_the_netlist(logic):
    """The rows draw no dummy gates, so the netlist holds none either."""
    assert not [instance for instance in logic.netlist() if "DUMMY" in instance.name]
    assert len(logic.drawing.boxes("poly")) == sum(instance.target.count for instance in logic.netlist()
                                                   if instance.name.startswith("M"))
