import pytest

from hadpix.geometry import Drawing
from hadpix.pixel import regions
from hadpix.pixel.floorplan import outside
from hadpix.pixel.regions import EDGE_UM, KEEPOUTS, PARTS, PIXEL_UM, REGIONS, FloorplanError, origin, region
from hadpix.units import to_nm


def filled(part: str, grow_nm: int = 0, layer: str | None = None) -> Drawing:
    """A drawing that fills the part's first region (on layer, if given) and each of its other regions, its
    lower left corner at the origin; the first region's rectangle is grown to the right and top by grow_nm."""
    names = PARTS[part]
    if layer is not None:
        names = names[:1]
    first = region(names[0]).box
    drawing = Drawing()
    for index, name in enumerate(names):
        planned = region(name)
        box = planned.box.moved(-first.left, -first.bottom)
        grow = grow_nm if index == 0 else 0
        drawing.rect(layer or planned.layers[0], box.left, box.bottom, box.right + grow, box.top + grow)
    return drawing


# REGIONS
def test_regions_lie_inside_the_pixel_and_its_edge_lines():
    inner = to_nm(EDGE_UM), to_nm(PIXEL_UM - EDGE_UM)
    for planned in REGIONS + KEEPOUTS:
        box = planned.box
        assert box.left >= inner[0] - to_nm(0.1) and box.right <= inner[1], planned.name
        assert box.bottom >= inner[0] - to_nm(0.1) and box.top <= inner[1], planned.name


def test_no_two_regions_share_area_on_a_layer():
    assert regions.overlaps() == []


def test_an_overlap_is_found(monkeypatch):
    moved = regions.Region("logic", regions.DEVICE_LAYERS, (27.0, 0.5, 39.5, 16.5), "")
    monkeypatch.setattr(regions, "REGIONS", tuple(moved if r.name == "logic" else r for r in REGIONS))
    assert regions.overlaps() == [("front", "logic")]


def test_keepouts_lie_in_the_amplifier_region():
    amplifier = region("amplifier").box
    for keepout in KEEPOUTS:
        assert (keepout.box & amplifier).area() > 0


# PARTS AGAINST THEIR REGIONS
@pytest.mark.parametrize("part", sorted(PARTS))
def test_a_part_that_fills_its_region_fits(part):
    assert outside(part, filled(part)) == []


@pytest.mark.parametrize("part", sorted(PARTS))
def test_a_part_grown_by_5_nm_does_not_fit(part):
    problems = outside(part, filled(part, grow_nm=5))
    assert len(problems) == 1 and f"outside {PARTS[part][0]}" in problems[0]


def test_a_part_in_a_keepout_is_refused():
    drawing = filled("amplifier", layer="li")
    keepout = region("vdiff_landing").box
    x, y = origin("amplifier")
    dx, dy = keepout.left - to_nm(x), keepout.bottom - to_nm(y)
    drawing.rect("met2", dx, dy, dx + 200, dy + 200)
    assert any("keep-out vdiff_landing" in problem for problem in outside("amplifier", drawing))


def test_unknown_part_or_region_fails():
    with pytest.raises(FloorplanError, match="no region is planned for part 'shield'"):
        outside("shield", Drawing())
    with pytest.raises(FloorplanError, match="no region named 'shield'"):
        region("shield")


def test_a_part_missing_its_capacitor_is_refused():
    # the front fills its device region but draws no C_f on met3 and met4
    problems = outside("front", filled("front", layer="li"))
    assert problems == ["front draws nothing on met3, capm, met4, which front_capacitor is planned for"]


# PARTS SIDE BY SIDE: the wells and thick-oxide markers of neighbouring parts, each placed at its origin,
# keep their spacings, so that the placement of the next step starts clean
def placed(cells: dict, part: str, layer: str):
    x, y = (to_nm(value) for value in origin(part))
    return cells[part].drawing.region(layer).moved(x, y)


@pytest.fixture(scope="module")
def cells():
    from hadpix.pixel.pixel import Pixel
    return {cell.name: cell for cell in Pixel().parts().values()}


@pytest.mark.parametrize("layer, rule", [("nwell", "nwell.8"), ("hvi", "hvi.2a")])
@pytest.mark.parametrize("first, second", [(a, b) for a in sorted(PARTS) for b in sorted(PARTS) if a < b])
def test_neighbouring_parts_keep_their_spacing(cells, first, second, layer, rule):
    from hadpix.tech import rule_nm
    near = placed(cells, first, layer).separation_check(placed(cells, second, layer), rule_nm(rule))
    assert near.is_empty(), f"{first} and {second} come within {rule} on {layer}"


@pytest.mark.parametrize("shift, near", [(0, False), (-5, True)])
def test_a_well_just_inside_the_spacing_is_found(cells, shift, near):
    from hadpix.tech import rule_nm
    # the front's wells beside a copy of themselves, nwell.8 apart and then 5 nm closer
    wells = placed(cells, "front", "nwell")
    copy = wells.moved(wells.bbox().width() + rule_nm("nwell.8") + shift, 0)
    assert (not wells.separation_check(copy, rule_nm("nwell.8")).is_empty()) == near
