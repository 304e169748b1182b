import pytest

from hadpix.primitives.pair import Pair
from hadpix.primitives.pair_tc import PairTestCell


def gates(drawing, net):
    diffusion = drawing.region("diff")
    return [p.bbox() for p in (drawing.region("poly", net) & diffusion).each()]


def wire_length(drawing, net) -> int:
    return sum(max(box.width(), box.height()) for layer in ("met1", "met2") for box in drawing.boxes(layer, net))


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("fingers", [2, 4])
def test_sides_are_equal(polarity, fingers):
    pair = Pair(polarity, 2, 1, fingers)
    drawing = pair.draw()
    a, b = gates(drawing, "GA"), gates(drawing, "GB")
    assert len(a) == len(b) == fingers
    assert {(g.width(), g.height()) for g in a + b} == {(pair.unit.l_nm, pair.unit.w_nm)}

    for first, second in (("DA", "DB"), ("GA", "GB")):
        long, short = sorted((wire_length(drawing, first), wire_length(drawing, second)), reverse=True)
        assert long <= 1.01 * short, f"{first} and {second} wiring differ: {long} and {short} nm"


def test_netlist_holds_both_sides_and_the_dummies():
    instances = {i.name: i for i in Pair("n", 2, 1, 2).netlist()}
    assert instances["MA"].target.count == instances["MB"].target.count == 2
    assert instances["MA"].nets == ("DA", "GA", "S", "VSS")
    # with one finger a side in each row, every row ends on a drain
    assert instances["MDUMMYDA"].target.count == instances["MDUMMYDB"].target.count == 2
    four = {i.name: i for i in Pair("n", 2, 1, 4).netlist()}
    assert four["MDUMMYS"].target.count == 4


def test_rows_are_cross_coupled():
    pair = Pair("n", 2, 1, 4)
    lower = pair.row_nets("A", "B")[1]
    upper = pair.row_nets("B", "A")[1]
    assert lower[1] == upper[-2] == "GA" and lower[-2] == upper[1] == "GB"


@pytest.mark.parametrize("fingers", [0, 3])
def test_odd_or_no_fingers_refused(fingers):
    with pytest.raises(ValueError):
        Pair("n", 2, 1, fingers)


def test_test_cell_holds_both_sizes():
    assert [pair.fingers for pair in PairTestCell("p").pairs] == [2, 4]
