import klayout.db as db
import pytest

from hadpix.geometry import Drawing
from hadpix.pixel import regions
from hadpix.pixel.floorplan import (EDGE_RULES, SharedEdge, channel_edges, crowding, owner, outside, report,
                                    shared_edges)
from hadpix.pixel.regions import (CHANNELS, EDGE_UM, KEEPOUTS, PARTS, PIXEL_UM, REGIONS, FloorplanError, origin,
                                  region)
from hadpix.tech import rule_nm
from hadpix.units import to_nm


def filled(part: str, grow_nm: int = 0, layer: str | None = None) -> Drawing:
    """A drawing that fills the part's first region (on layer, if given) and each of its other regions, its
    lower left corner at the origin; the first region's rectangle is grown to the right and top by grow_nm.
    Without a layer, each region is filled on its first layer that keeps no clearance from shared edges."""
    names = PARTS[part]
    if layer is not None:
        names = names[:1]
    first = region(names[0]).box
    drawing = Drawing()
    for index, name in enumerate(names):
        planned = region(name)
        box = planned.box.moved(-first.left, -first.bottom)
        grow = grow_nm if index == 0 else 0
        fill = layer or next(candidate for candidate in planned.layers if candidate not in EDGE_RULES)
        drawing.rect(fill, box.left, box.bottom, box.right + grow, box.top + grow)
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
    problems = outside("front", filled("front", layer="nwell"))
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


# SHARED EDGES: each part keeps half a rule inside every edge of its region that meets another part's
# region, so that the parts, each placed at its origin, keep the full rule between them
EDGES = [edge for planned in REGIONS for edge in shared_edges(planned.name)]
EDGE_NAMES = [f"{edge.region}-{edge.side}-{edge.layer}" for edge in EDGES]


def edge_problems(problems: list[str]) -> list[str]:
    return [problem for problem in problems if " edge, shared with " in problem]


def test_shared_edges_are_where_the_parts_meet():
    sides = {(edge.region, edge.side) for edge in EDGES}
    # C_f and C_refr no longer meet: the column channel lies between their regions
    assert sides == {("photodiode", "right"), ("front", "left"), ("front", "right"), ("front_capacitor", "left"),
                     ("logic", "left")}
    assert {edge.clearance for edge in EDGES if edge.layer in ("met1", "met2")} == {70}
    assert {edge.clearance for edge in EDGES if edge.layer in ("diff", "tap")} == {135}
    assert {edge.clearance for edge in EDGES if edge.layer in ("met3", "met4")} == {150}


def test_clearances_add_up_to_the_rule():
    for edge in EDGES:
        for neighbour in edge.neighbours:
            facing = [other for other in shared_edges(neighbour)
                      if other.layer == edge.layer and edge.region in other.neighbours]
            assert len(facing) == 1, (edge, neighbour)
            assert edge.clearance + facing[0].clearance >= rule_nm(EDGE_RULES[edge.layer])


def test_outer_edges_are_not_shared():
    # the pixel's edge lines run outside these, and the amplifier's bottom edge lies 0.5 um above the front
    # and the logic, more than any of the rules
    inner = to_nm(EDGE_UM), to_nm(PIXEL_UM - EDGE_UM)
    for edge in EDGES:
        box = region(edge.region).box
        position = {"left": box.left, "bottom": box.bottom, "right": box.right, "top": box.top}[edge.side]
        assert position not in inner, edge
    assert not [edge for edge in EDGES if edge.region in ("amplifier", "capacitors")]


def into(edge: SharedEdge, depth: int) -> Drawing:
    """The owner's regions filled on layers without a clearance, and a 200 nm square on the edge's layer
    that reaches depth nm into its clearance, in the part's own coordinates."""
    part = owner(edge.region)
    x, y = (to_nm(value) for value in origin(part))
    band = edge.band.moved(-x, -y)
    middle = band.center()
    size = 200
    box = {"left": (band.right - depth, middle.y, band.right - depth + size, middle.y + size),
           "right": (band.left + depth - size, middle.y, band.left + depth, middle.y + size),
           "bottom": (middle.x, band.top - depth, middle.x + size, band.top - depth + size),
           "top": (middle.x, band.bottom + depth - size, middle.x + size, band.bottom + depth)}[edge.side]
    drawing = filled(part)
    drawing.rect(edge.layer, *box)
    return drawing


@pytest.mark.parametrize("edge", EDGES, ids=EDGE_NAMES)
def test_a_shape_at_the_clearance_passes(edge):
    assert outside(owner(edge.region), into(edge, 0)) == []


@pytest.mark.parametrize("edge", EDGES, ids=EDGE_NAMES)
def test_a_shape_5_nm_into_the_clearance_fails(edge):
    problems = outside(owner(edge.region), into(edge, 5))
    assert len(problems) == 1
    assert f"draws {edge.layer} at " in problems[0] and f"{edge.region}'s {edge.side} edge" in problems[0]


def test_a_shape_at_an_outer_edge_passes():
    # met2 out to the logic's right edge and the photodiode's left and bottom edges
    logic = filled("logic")
    box = region("logic").box.moved(-to_nm(origin("logic")[0]), -to_nm(origin("logic")[1]))
    logic.rect("met2", box.right - 500, box.center().y, box.right, box.center().y + 200)
    assert outside("logic", logic) == []
    photodiode = filled("photodiode")
    photodiode.rect("met2", 0, 0, 200, 200)
    assert outside("photodiode", photodiode) == []


def test_the_sizing_sees_a_shape_in_a_clearance():
    # the front's fit to its device region alone, as the sizing asks for it
    edge = next(edge for edge in shared_edges("front") if edge.layer == "met2" and edge.side == "left")
    problems = outside("front", into(edge, 5), ("front",))
    assert len(problems) == 1 and "front's left edge, shared with photodiode" in problems[0]


@pytest.mark.parametrize("part", sorted(PARTS))
def test_every_part_keeps_clear_of_its_shared_edges(cells, part):
    assert edge_problems(outside(part, cells[part].drawing)) == []


# every layer that keeps a clearance, with diffusion and tap as one, since difftap.3 is their spacing
SPACED = {"diff and tap": ("diff", "tap"), "poly": ("poly",), "li": ("li",), "met1": ("met1",),
          "met2": ("met2",), "met3": ("met3",), "met4": ("met4",)}


def placed_on(cells: dict, part: str, layers: tuple[str, ...]) -> db.Region:
    merged = db.Region()
    for layer in layers:
        merged += placed(cells, part, layer)
    return merged.merged()


@pytest.mark.parametrize("name", sorted(SPACED))
@pytest.mark.parametrize("first, second", [(a, b) for a in sorted(PARTS) for b in sorted(PARTS) if a < b])
def test_neighbouring_parts_keep_the_layer_spacing(cells, first, second, name):
    layers = SPACED[name]
    rule = rule_nm(EDGE_RULES[layers[0]])
    near = placed_on(cells, first, layers).separation_check(placed_on(cells, second, layers), rule)
    where = ", ".join(str(pair.first) for pair in near.each())
    assert near.is_empty(), f"{first} and {second} come within {EDGE_RULES[layers[0]]} on {name} at {where}"


@pytest.mark.parametrize("shift, near", [(0, False), (-5, True)])
def test_a_planted_track_just_inside_the_spacing_is_found(cells, shift, near):
    # a met2 track planted in the logic, m2.2 and then 5 nm closer to the front's outermost met2 on the right
    front = placed(cells, "front", "met2")
    end = max(front.each(), key=lambda polygon: polygon.bbox().right).bbox()
    logic = placed(cells, "logic", "met2")
    left = end.right + rule_nm("m2.2") + shift
    logic.insert(db.Box(left, end.bottom, left + 500, end.top))
    assert (not front.separation_check(logic, rule_nm("m2.2")).is_empty()) == near


# CHANNELS: the global lines' room, which no part's region overlaps on a layer they share
def test_channels_lie_inside_the_pixel():
    cell = db.Box(0, 0, to_nm(PIXEL_UM), to_nm(PIXEL_UM))
    for channel in CHANNELS:
        assert cell.contains(channel.box.p1) and cell.contains(channel.box.p2), channel.name


def test_no_channel_shares_area_with_a_region_on_a_layer():
    assert regions.channel_overlaps() == []


def test_a_channel_overlap_is_found(monkeypatch):
    wide = regions.Region("columns_above", ("met1", "met2"), (26.0, 17.0, 39.5, 40.0), "")
    monkeypatch.setattr(regions, "CHANNELS", tuple(wide if c.name == "columns_above" else c for c in CHANNELS))
    assert regions.channel_overlaps() == [("columns_above", "amplifier")]


def test_the_cut_regions_face_the_channels():
    sides = {(edge.region, edge.side, edge.layer) for planned in REGIONS for edge in channel_edges(planned.name)}
    assert {("amplifier", "right", "met2"), ("front_capacitor", "right", "met3"),
            ("logic_capacitor", "left", "met3")} <= sides


def test_capacitors_keep_capm11_from_the_column_channel(cells):
    # C_f and C_refr keep capm.11 from unrelated met3, which the column channel below carries
    channel = region("columns_below").box
    plates = {part: cells[part].drawing.bbox(["met3"]).moved(*(to_nm(value) for value in origin(part)))
              for part in ("front", "logic")}
    assert channel.left - plates["front"].right >= rule_nm("capm.11")
    assert plates["logic"].left - channel.right >= rule_nm("capm.11")


CROWDED = {
    "logic": "the logic draws VIN, VDIFF and their two VDD shields on met1 out to its top edge (y = 16.50 um), "
             "where they leave the part, against 70 nm kept inside an edge that faces the row band; RR runs "
             "0.18 um above them",
    "capacitors": "the array draws met3 and met4 from y = 17.06 um, 0.02 um inside its bottom edge, which faces "
                  "the row band, against 0.15 um",
}


@pytest.mark.parametrize("part", [pytest.param(part, marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                                            reason=CROWDED[part]))
                                  if part in CROWDED else part for part in sorted(PARTS)])
def test_every_part_keeps_clear_of_the_channels(cells, part):
    assert crowding(part, cells[part].drawing) == []


def test_the_crowding_is_where_it_is_known(cells):
    logic = crowding("logic", cells["logic"].drawing)
    assert len(logic) == 4 and all("met1" in problem and "logic's top edge" in problem for problem in logic)
    array = crowding("capacitors", cells["capacitors"].drawing)
    assert array and all("capacitors's bottom edge" in problem and ",17060;" in problem for problem in array)


@pytest.mark.parametrize("depth, found", [(0, False), (5, True)])
def test_a_shape_in_a_channel_clearance_is_found(depth, found):
    # met2 in the amplifier, out to 70 nm short of its right edge and then 5 nm further
    drawing = filled("amplifier", layer="li")
    right = region("amplifier").box.width()
    drawing.rect("met2", right - 500, 10000, right - 70 + depth, 10200)
    problems = crowding("amplifier", drawing)
    assert bool(problems) == found
    if found:
        assert problems[0].endswith("within 70 nm of amplifier's right edge, which faces columns_above")


def test_the_report_carries_the_channels_and_the_lines(cells):
    text = report(cells)
    for channel in CHANNELS:
        assert f"| {channel.name} (channel) |" in text
    assert "| Edge facing a channel |" in text and "| Net | Line |" in text
