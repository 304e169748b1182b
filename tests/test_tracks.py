from dataclasses import replace

import klayout.db as db
import pytest

from hadpix.pixel import tracks
from hadpix.pixel.regions import region
from hadpix.pixel.tracks import (COLUMN_ORDER, PLAN, REACH_UM, EdgeLine, Plan, Plate, Segment, Track, check,
                                 port_nets)
from hadpix.units import to_nm


@pytest.fixture(scope="module")
def results():
    return check()


def track(net: str, plan: Plan = PLAN) -> Track:
    return next(line for line in plan.tracks if line.net == net)


def without(net: str, plan: Plan = PLAN) -> Plan:
    return replace(plan, tracks=tuple(line for line in plan.tracks if line.net != net))


def moved(net: str, position: float, plan: Plan = PLAN) -> Plan:
    return replace(plan, tracks=tuple(replace(line, position=position) if line.net == net else line
                                      for line in plan.tracks))


def column(net: str, x: float, *segments: tuple[str, float, float, float]) -> Track:
    return Track(net, "column", x, tuple(Segment(*segment) for segment in segments))


# THE PLAN
FITS = [name for name in tracks.CHECKS if name not in ("channels", "parts", "paths")]


@pytest.mark.parametrize("name", FITS)
def test_the_plan_passes(results, name):
    assert results[name] == []


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the amplifier and C_refr's capm.11 keep-out leave the straight columns x = 26.47 to "
                          "34.40 um (7.93 um); 14 columns at the band's 0.63 um landing pitch need 26.47 to "
                          "35.165 um, so CA's met3 ends 0.03 um from C_refr's region and GR's 0.60 um inside it")
def test_every_column_fits_its_channels(results):
    assert results["channels"] == []


def test_only_the_last_two_columns_overflow(results):
    assert COLUMN_ORDER[-2:] == ("CA", "GR")
    assert {problem.split()[0] for problem in results["channels"]} == {"CA", "GR"}
    assert all("logic_capacitor" in problem or "leaves the channels" in problem for problem in results["channels"])


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the capacitor array draws met3 from y = 17.06 um, 0.02 um inside its region, so each "
                          "column's via2 landing on met3 (up to y = 16.875 um) is 0.185 um from it, under m3.2's "
                          "0.30 um; between met2's band (from 16.57 um) and 0.30 um below the array (16.76 um) "
                          "a via2 has 0.19 um of the 0.305 um that it needs with its enclosures")
def test_the_lines_clear_the_drawn_parts(results):
    assert results["parts"] == []


def test_only_the_via2_landings_come_near_the_array(results):
    assert len(results["parts"]) == len(COLUMN_ORDER)
    assert all("0.185 um from the capacitors on met3" in problem for problem in results["parts"])


# the band's via2 landings set the columns' pitch, so only the first two columns lie within reach of the amplifier
FAR = {"DCAS": 3.49, "DIFF": 4.12, "ON": 4.75, "OFF": 5.38}


def port_case(net: str, part: str):
    marks = ()
    if part == "amplifier" and net in FAR:
        marks = pytest.mark.xfail(strict=True, raises=AssertionError,
                                  reason=f"{net}'s column lies {FAR[net]:.2f} um from the amplifier's region, past "
                                         f"the {REACH_UM:g} um reach; at the 0.63 um pitch only CAS and VDD come "
                                         f"within it")
    return pytest.param(net, part, marks=marks, id=f"{net}-{part}")


@pytest.mark.parametrize("net, part", [port_case(net, part) for part, nets in port_nets().items() for net in nets])
def test_every_port_is_reached(net, part):
    nearest = tracks.reach(PLAN, net, part)
    assert nearest is not None and nearest <= to_nm(REACH_UM), f"{net} lies {nearest} nm from the {part}"


def test_reach_against_a_hand_calculation():
    # DCAS's met2 column above the band: its centre line less half its width, less the amplifier region's right edge
    column = track("DCAS")
    upper = next(segment for segment in column.segments if segment.layer == "met2")
    by_hand = column.position - upper.width / 2 - region("amplifier").box_um[2]
    assert tracks.reach(PLAN, "DCAS", "amplifier") / 1000 == pytest.approx(by_hand, abs=1e-3)
    assert by_hand == pytest.approx(FAR["DCAS"], abs=0.005)


def test_the_amplifier_figures_hold():
    for net, figure in FAR.items():
        assert round(tracks.reach(PLAN, net, "amplifier") / 1000, 2) == figure


def test_every_column_crosses_on_met3_below_and_met2_above():
    for net in COLUMN_ORDER:
        line = track(net)
        assert (line.layer_at(0.0), line.layer_at(40.0)) == ("met3", "met2")
        assert [via for via, *_ in line.vias()] == ["via2"]


def test_the_rows_run_in_the_band():
    assert (track("RR").segments[0].layer, track("RA").segments[0].layer) == ("met1", "met4")
    assert 16.5 < track("RR").position < 17.0 and 16.0 < track("RA").position < 17.04


def test_vss_is_the_met5_plate():
    assert PLAN.of("VSS") == [Plate("VSS", "met5")]
    plate = Plate("VSS", "met5").shape()
    assert (plate & db.Region(region("photodiode").box)).is_empty()


# EDGES
def test_two_nets_on_one_layer_of_an_edge_fail():
    plan = replace(PLAN, edges=(EdgeLine("VDD", "top", "met1", 0.28), EdgeLine("PR", "top", "met1", 0.28)))
    assert tracks.edge_sharing(plan) == ["the top edge carries PR and VDD on met1"]
    assert tracks.edge_sharing(replace(plan, edges=plan.edges[:1])) == []


def test_an_edge_line_on_the_plate_layer_fails():
    plan = replace(PLAN, edges=(EdgeLine("VDD", "left", "met5", 0.6),))
    assert tracks.edge_sharing(plan) == ["the left edge carries VDD and VSS on met5"]


def test_a_layer_on_a_side_and_an_end_under_two_nets_shorts():
    plan = replace(PLAN, edges=(EdgeLine("VDD", "left", "met3", 0.6), EdgeLine("PR", "top", "met3", 0.6)))
    assert tracks.corners(plan) == ["VDD on the left edge and PR on the top edge short on met3 at the corner"]
    same = replace(PLAN, edges=(EdgeLine("VDD", "left", "met3", 0.6), EdgeLine("VDD", "top", "met3", 0.6)))
    assert tracks.corners(same) == []


def test_a_column_without_a_free_crossing_layer_fails():
    # an edge line on the bottom edge on met3, the layer every column crosses it on
    plan = replace(PLAN, edges=(EdgeLine("VDD", "bottom", "met3", 0.6),))
    problems = tracks.crossings(plan)
    assert len(problems) == len(COLUMN_ORDER)
    assert all("crosses the bottom edge on met3, which carries VDD along it" in problem for problem in problems)


def test_a_row_without_a_free_crossing_layer_fails():
    plan = replace(PLAN, edges=(EdgeLine("VDD", "right", "met1", 0.28),))
    assert tracks.crossings(plan) == ["the RR row crosses the right edge on met1, which carries VDD along it"]


def test_a_column_that_stops_short_of_an_edge_fails():
    short = column("CA", track("CA").position, ("met3", 0.0, 16.71, 0.3), ("met2", 16.71, 39.0, 0.14))
    plan = replace(without("CA"), tracks=without("CA").tracks + (short,))
    assert tracks.crossings(plan) == ["the CA column does not reach the top edge"]


def test_rr_as_an_edge_line_fails():
    plan = replace(without("RR"), edges=(EdgeLine("RR", "top", "met1", 0.28),))
    assert tracks.interior(plan) == ["RR lies on the top edge, where the mirrored neighbour shares it"]


def test_lines_in_the_wrong_direction_fail():
    plan = replace(PLAN, tracks=tuple(replace(line, direction="row") if line.net == "CA" else line
                                      for line in PLAN.tracks))
    assert tracks.interior(plan) == ["CA runs as a row and must run as a column"]


def test_gr_as_a_row_fails():
    gr = Track("GR", "row", 16.52, (Segment("met4", 0.0, 40.0, 0.3),))
    plan = replace(without("GR"), tracks=without("GR").tracks + (gr,))
    assert tracks.global_reset(plan) == ["GR runs as a row at y = 16.52 um, through the band that VIN, VSF and "
                                         "VDIFF cross"]


# CHANNELS AND SPACING
def test_two_segments_at_the_spacing_pass_and_closer_fail():
    # two met3 columns below the band, 0.30 um apart and then 5 nm closer
    first = column("PR", 27.0, ("met3", 1.0, 10.0, 0.3))
    assert tracks.spacing(Plan((first, column("SF", 27.6, ("met3", 1.0, 10.0, 0.3))))) == []
    problems = tracks.spacing(Plan((first, column("SF", 27.595, ("met3", 1.0, 10.0, 0.3)))))
    assert len(problems) == 1 and "0.295 um apart on met3, under m3.2" in problems[0]


def test_a_via_landing_counts_in_the_spacing():
    # the landings are wider than the lines, so two columns 0.60 um apart clear on the lines but not at the via2
    first, second = track("PR"), replace(track("SF"), position=track("PR").position + 0.6)
    problems = tracks.spacing(Plan((first, second)))
    assert len(problems) == 1 and "0.270 um apart on met3" in problems[0]


def test_a_segment_at_the_clearance_passes_and_closer_fails():
    # a met2 column beside the amplifier's region, m2.2 / 2 from its right edge and then 5 nm closer
    edge = region("amplifier").box.right
    for inside, expected in ((0, []), (5, ["CAS comes within 70 nm of amplifier on met2"])):
        box = db.Box(edge + 70 - inside, 20000, edge + 210 - inside, 30000)
        assert [problem.split(" at ")[0] for problem in tracks.placement("CAS", "met2", box)] == expected


def test_a_segment_outside_the_channels_fails():
    # met2 over the logic, below the band
    problems = tracks.placement("CA", "met2", db.Box(33000, 10000, 33140, 12000))
    assert any("leaves the channels on met2" in problem for problem in problems)
    assert any("comes within 70 nm of logic" in problem for problem in problems)


def test_a_segment_in_a_keepout_fails():
    box = db.Box(19900, 16600, 20040, 16950)
    assert any("keep-out vin_landing" in problem for problem in tracks.placement("VDD", "met2", box))


def test_a_change_of_layer_without_a_single_via_fails():
    line = column("CA", track("CA").position, ("met1", 0.0, 16.71, 0.14), ("met3", 16.71, 40.0, 0.3))
    assert "CA changes from met1 to met3 at 16.71 um, which no single via joins" in tracks.channels(Plan((line,)))


def test_a_line_under_the_minimum_width_fails():
    line = column("CA", 30.0, ("met3", 0.0, 10.0, 0.25))
    assert "CA is 0.25 um wide on met3, under m3.1" in tracks.channels(Plan((line,)))


def test_a_line_near_a_drawn_part_fails():
    # CAS's met2 m2.2 from the amplifier's VDD stubs at x = 26.32 um, and then 5 nm closer
    assert not [problem for problem in tracks.clear_of_parts(moved("CAS", 26.53)) if "amplifier" in problem]
    problems = [problem for problem in tracks.clear_of_parts(moved("CAS", 26.525)) if "amplifier" in problem]
    assert problems and all("0.135 um from the amplifier on met2" in problem for problem in problems)


# PATHS
def test_a_line_moved_away_from_its_part_fails():
    # VPH over the logic, its met3 4.65 um right of the front's region
    problems = tracks.paths(moved("VPH", 33.0))
    assert "VPH runs 4.65 um from the front, past the reach of 1 um" in problems


def test_a_line_that_shares_no_stretch_with_its_part_fails():
    # PR's column cut to the band, wholly above the front
    line = column("PR", 28.7, ("met2", 16.71, 40.0, 0.14))
    plan = replace(without("PR"), tracks=without("PR").tracks + (line,))
    assert "no line of PR runs beside the front" in tracks.paths(plan)


# NETS
def test_a_missing_net_fails():
    assert tracks.nets(without("VPH")) == ["VPH is a port of the pixel and has no line"]
    assert "no line of VPH reaches the front" in tracks.paths(without("VPH"))


def test_an_unknown_net_fails():
    extra = column("VBN", 30.0, ("met3", 0.0, 16.71, 0.3), ("met2", 16.71, 40.0, 0.14))
    assert tracks.nets(replace(PLAN, tracks=PLAN.tracks + (extra,))) == ["VBN has a line but is no port of the pixel"]
    bench = replace(extra, net="PD")
    assert tracks.nets(replace(PLAN, tracks=PLAN.tracks + (bench,))) == ["PD has a line but is a port for the "
                                                                         "benches only"]


def test_every_part_takes_its_ports_from_the_netlist():
    assert port_nets()["logic"] == ("VDD", "VSS", "REFR", "OFF", "RR", "CRON", "CROFF", "RA", "CA", "GR")
    assert port_nets()["capacitors"] == ("VSS",)


# REPORT
def test_the_report_lists_every_line_and_check():
    text = tracks.report()
    for line in PLAN.lines():
        assert f"| {line.net} | " in text
    for _, description in tracks.CHECKS.values():
        assert f"| {description} | " in text
