import math

import pytest

from hadpix.pixel import floorplan, regions
from hadpix.pixel.parts.front import Front
from hadpix.pixel.sizing import search
from hadpix.pixel.sizing.corners import SizingError
from hadpix.pixel.sizing.design import NFET, PFET, from_sizes, mos


# SCALED DEVICES
def test_scaled_keeps_width_over_length():
    device = search.scaled(mos("MPR", PFET, 2, 8), 0.25)
    assert (device.w, device.l, device.name, device.model) == (0.5, 2, "MPR", PFET)


def test_scaled_stops_at_the_shortest_gate():
    # 4/1 at a quarter would be 1/0.25; L stops at 0.5 um and W follows to keep W/L = 4
    device = search.scaled(mos("MSF", NFET, 4, 1), 0.25)
    assert (device.w, device.l) == (2, 0.5)


def test_scaled_too_narrow_fails():
    with pytest.raises(SizingError, match="MR"):
        search.scaled(mos("MR", NFET, 0.42, 1), 0.5)


# THE FRONT'S FIT
def widened(monkeypatch, right_um: float) -> None:
    """The front's region with its right edge moved, the other regions as they are."""
    moved = tuple(regions.Region(r.name, r.layers, (r.box_um[0], r.box_um[1], right_um, r.box_um[3]), r.holds)
                  if r.name == "front" else r for r in regions.REGIONS)
    monkeypatch.setattr(regions, "REGIONS", moved)


def front_width_um(design) -> float:
    return Front(design).drawing.bbox(regions.region("front").layers).width() / 1000


def test_fit_front_takes_the_first_scale_that_fits():
    design, scales, tried = search.fit_front(search.initial_design())
    assert scales == (0.25, 0.5)
    assert list(tried) == list(search.FRONT_SCALES[:4])
    assert floorplan.outside("front", Front(design).drawing, ("front",)) == []
    assert (design.mpr.w, design.mpr.l, design.mfb.w, design.mfb.l) == (0.5, 2, 2, 1)


@pytest.mark.parametrize("order", [((0.5, 0.5), (0.25, 0.5)), ((0.25, 0.5), (0.5, 0.5))])
def test_fit_front_order_decides_between_two_that_fit(monkeypatch, order):
    widened(monkeypatch, 33.0)   # 16.95 um, room for both
    monkeypatch.setattr(search, "FRONT_SCALES", order)
    _, scales, _ = search.fit_front(search.initial_design())
    assert scales == order[0]


def test_fit_front_just_past_the_region_fails(monkeypatch):
    initial = search.initial_design()
    width = front_width_um(search.front_scaled(initial, (0.25, 0.5)))
    left = regions.region("front").box_um[0]
    widened(monkeypatch, round(left + width, 3))
    assert search.fit_front(initial)[1] == (0.25, 0.5)
    widened(monkeypatch, round(left + width - 0.005, 3))
    with pytest.raises(SizingError, match="no scale"):
        search.fit_front(initial)


def test_fit_front_skips_a_front_that_cannot_be_drawn(monkeypatch):
    monkeypatch.setattr(search, "FRONT_SCALES", ((0.25, 0.25),))
    with pytest.raises(SizingError, match="cannot be drawn"):
        search.fit_front(search.initial_design())


def test_every_part_of_the_sized_design_fits():
    assert search.misfits(from_sizes()) == {name: [] for name in
                                            ("photodiode", "front", "amplifier", "logic", "capacitors")}


def test_a_part_that_cannot_be_drawn_does_not_fit(monkeypatch):
    def broken(self):
        raise ValueError("planted")
    monkeypatch.setattr(Front, "draw", broken)
    found = search.misfits(from_sizes())
    assert found["front"] == ["front cannot be drawn: planted"]
    assert found["logic"] == []


# THE STEP'S OVERSHOOT
def test_overshoot_over_the_rise():
    from hadpix.pixel.sizing.operating import overshoot
    # Vp from 1.000 V peaks at 1.012 V and settles at 1.010 V: 2 mV over a 10 mV rise
    assert overshoot(1.000, 1.012, 1.010) == pytest.approx(0.2)
    assert overshoot(1.000, 1.010, 1.010) == 0
    assert overshoot(1.0, 1.0012, 1.0011) == pytest.approx(0.1 / 1.1)   # a rise just over 1 mV


@pytest.mark.parametrize("after", [1.0, 0.99, 1.0009, math.nan])
def test_a_step_that_does_not_raise_vp_fails(after):
    from hadpix.pixel.sizing.operating import overshoot
    with pytest.raises(SizingError, match="rises by"):
        overshoot(1.0, 1.01, after)


# C_F FROM THE TRANSIENT STEP, at tt alone to keep the runs few
def test_feedback_step_side_is_the_smallest_that_meets_the_target(tmp_path):
    from hadpix.pixel.sizing.corners import load_corners
    from hadpix.pixel.sizing.operating import step_overshoot
    tt = load_corners()[0]
    design = from_sizes()
    side, found = search.feedback_for_step(design, [tt], tmp_path / "search", 1.0)
    assert 1.0 < side < 10.0
    assert found["tt"] <= search.OVERSHOOT_TARGET
    assert found["tt"] == pytest.approx(step_overshoot(tt, design.with_(cf_um=side), tmp_path / "at"), abs=1e-9)
    below = step_overshoot(tt, design.with_(cf_um=round(side - 0.05, 2)), tmp_path / "below")
    assert below > search.OVERSHOOT_TARGET


def test_feedback_step_side_at_its_start(tmp_path, monkeypatch):
    from hadpix.pixel.sizing.corners import load_corners
    monkeypatch.setattr(search, "OVERSHOOT_TARGET", 10.0)
    side, _ = search.feedback_for_step(from_sizes(), load_corners()[:1], tmp_path, 3.0)
    assert side == 3.0


def test_feedback_step_side_out_of_reach_fails(tmp_path, monkeypatch):
    from hadpix.pixel.sizing.corners import load_corners
    monkeypatch.setattr(search, "OVERSHOOT_TARGET", -1.0)
    with pytest.raises(SizingError, match="still overshoots"):
        search.feedback_for_step(from_sizes(), load_corners()[:1], tmp_path, 3.0)


@pytest.mark.parametrize("order", [("ringing", "quiet"), ("quiet", "ringing")])
def test_feedback_step_side_follows_the_worst_corner_in_both_orders(tmp_path, monkeypatch, order):
    from types import SimpleNamespace
    # a made-up overshoot of a / side: the ringing corner needs 5.0 um for 0.1, the quiet one 3.0 um
    scale = {"ringing": 0.5, "quiet": 0.3}
    monkeypatch.setattr(search, "step_overshoot", lambda corner, design, folder: scale[corner.name] / design.cf_um)
    corners = [SimpleNamespace(name=name) for name in order]
    side, found = search.feedback_for_step(from_sizes(), corners, tmp_path, 1.0)
    assert side == 5.0
    assert found == {"ringing": pytest.approx(0.1), "quiet": pytest.approx(0.06)}
