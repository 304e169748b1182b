import re
import subprocess

import pytest

from hadpix import tech
from hadpix.build import MIM_ARRAY_TC
from hadpix.checks.capacitors import centroid_faults, dummy_ring_faults
from hadpix.checks.enclosure import CheckError
from hadpix.geometry import Drawing
from hadpix.primitives.cap_array import CapArray, centroid_placement


@pytest.mark.parametrize("groups", [
    (("C2", 1), ("C1", 20)),
    (("A", 3), ("B", 5)),
    (("B", 5), ("A", 3)),
])
def test_group_centroids_at_the_centre(groups):
    array = CapArray(groups)
    centroids, faults = centroid_faults(array.drawing, [name for name, _ in groups], array.pitch)
    assert faults == []
    assert {c.group: c.units for c in centroids} == dict(groups)


def test_shifted_placement_fails(cases):
    rows = tuple((cases / "mim_shifted_placement.txt").read_text().split())
    array = CapArray((("C2", 1), ("C1", 20)), placement=rows)
    _, faults = centroid_faults(array.drawing, ["C2", "C1"], array.pitch)
    assert len(faults) == 1 and faults[0].startswith("C2:")


def test_placement_of_one_and_twenty():
    assert centroid_placement([1, 20]) == ("DBBBD", "BBBBB", "BBABB", "BBBBB", "DBBBD")


def test_placement_must_hold_each_group():
    with pytest.raises(ValueError, match="holds 2 units of C2"):
        CapArray((("C2", 1), ("C1", 20)), placement=("DBBBD", "BBBBB", "BBAAB", "BBBBB", "DBBBD"))


def test_dummy_ring_is_complete():
    drawing = MIM_ARRAY_TC.drawing
    assert dummy_ring_faults(drawing, "DUMMY") == []

    # an edge unit moved to another net, and one taken away, are both found
    edge = min(drawing.boxes("capm"), key=lambda b: (b.left, b.bottom))
    relabelled = Drawing([s if not (s.layer == "met3" and s.box.contains(edge.center())) else
                          type(s)(s.layer, s.box, "C1") for s in drawing.shapes])
    assert dummy_ring_faults(relabelled, "DUMMY")
    removed = Drawing([s for s in drawing.shapes if not (s.layer == "capm" and s.box == edge)])
    assert dummy_ring_faults(removed, "DUMMY")


def test_checks_refuse_an_empty_drawing():
    with pytest.raises(CheckError):
        dummy_ring_faults(Drawing(), "DUMMY")
    with pytest.raises(CheckError):
        centroid_faults(Drawing(), ["C1"], (1000, 1000))


def simulated_capacitance(tmp_path, netlist: str) -> dict[str, float]:
    """C1 and C2 of the array tc from ngspice, each seen from TOP held at ground."""
    from hadpix.pixel.sizing.corners import header, load_corners
    deck = f"""mim array capacitance
{header(load_corners()[0])}
.include array.spice
VTOP TOP 0 0
VC1 C1 0 dc 0 ac 1
VC2 C2 0 dc 0 ac 0
VDUMMY DUMMY 0 0
XDUT TOP C2 C1 DUMMY mim_array_tc
.control
set num_threads=1
ac lin 1 1k 1k
print abs(imag(i(vtop)))
alter vc1 ac = 0
alter vc2 ac = 1
ac lin 1 1k 1k
print abs(imag(i(vtop)))
.endc
.end
"""
    (tmp_path / "array.spice").write_text(netlist)
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    values = [float(v) for v in re.findall(r"abs\(imag\(i\(vtop\)\)\)\s*=\s*([-+0-9.eE]+)", run.stdout)]
    assert len(values) == 2, run.stdout
    return {name: value / (2 * 3.141592653589793 * 1e3) for name, value in zip(("C1", "C2"), values)}


def test_capacitance_against_hand_calculation(tmp_path):
    simulated = simulated_capacitance(tmp_path, MIM_ARRAY_TC.spice())

    # hand calculation from the drawn capm: 2 fF/um2 over each side grown by the model's 0.15 um
    drawing = MIM_ARRAY_TC.drawing
    from hadpix.checks.capacitors import unit_groups
    groups = unit_groups(drawing, ["C1", "C2"])
    hand = {net: sum(tech.MIM_FF_PER_UM2 * (b.width() / 1000 + tech.MIM_EDGE_UM) * (b.height() / 1000 + tech.MIM_EDGE_UM)
                     for b in boxes) * 1e-15 for net, boxes in groups.items()}
    assert hand["C2"] == pytest.approx(26.645e-15, rel=1e-4)
    for net in ("C1", "C2"):
        assert simulated[net] == pytest.approx(hand[net], rel=0.005)
    assert simulated["C1"] / simulated["C2"] == pytest.approx(20.0, rel=0.005)
