from pathlib import Path

import pytest

from hadpix.checks.capacitors import centroid_faults, dummy_ring_faults
from hadpix.pixel import floorplan, regions
from hadpix.pixel.parts.capacitors import Capacitors
from hadpix.pixel.sizing import sizes
from hadpix.pixel.sizing.corners import header, load_corners
from hadpix.pixel.sizing.ngspice import run
from hadpix.units import to_nm

ROOT = Path(__file__).resolve().parents[1]
TT = load_corners()[0]


@pytest.fixture(scope="module")
def part():
    return Capacitors()


# FLOORPLAN
def test_inside_its_region(part):
    assert floorplan.outside("capacitors", part.drawing) == []


def test_landings_lie_in_their_keepouts(part):
    x, y = (to_nm(value) for value in regions.origin("capacitors"))
    for net in ("VIN", "VSF", "VDIFF"):
        pads = [box.moved(x, y) for box in part.drawing.boxes("met2", net)]
        assert len(pads) == 1, net
        keepout = regions.region(f"{net.lower()}_landing").box
        assert keepout.contains(pads[0].p1) and keepout.contains(pads[0].p2), net


# ARRAY
def test_units_and_groups(part):
    rows, columns = sizes.ARRAY_SHAPE
    assert len(part.drawing.boxes("capm")) == (rows + 2) * (columns + 2)
    centroids, faults = centroid_faults(part.drawing, ["VSF", "VDIFF"], part.array.pitch)
    assert faults == []
    assert {c.group: c.units for c in centroids} == {"VSF": sizes.UNITS_C1, "VDIFF": 1}


def test_ring_of_dummies_but_the_drop(part):
    # the middle unit of the bottom row carries VIN down, so it is the one edge position off VSS
    faults = dummy_ring_faults(part.drawing, "VSS")
    assert len(faults) == 1 and "is not on VSS" in faults[0]


# RATIO BENCH AGAINST THE MODEL
def test_ratio_bench_against_hand_figures(tmp_path, part):
    # on the schematic, every unit is 2 fF/um2 over its side grown by the model's 0.15 um edge term
    body = (ROOT / "benches/capacitors.sp").read_text().splitlines()
    deck = [body[0], header(TT), part.spice()] + body[1:]
    figures = run("\n".join(deck) + "\n", tmp_path, ["c1_ff", "c2_ff", "ratio"])
    unit_ff = 2.0 * (sizes.UNIT_UM + 0.15) ** 2
    assert figures["c2_ff"] == pytest.approx(unit_ff, rel=0.01)
    assert figures["c1_ff"] == pytest.approx(sizes.UNITS_C1 * unit_ff, rel=0.01)
    assert figures["ratio"] == pytest.approx(sizes.UNITS_C1, rel=1e-4)
