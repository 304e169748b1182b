import pytest

from hadpix.pixel.sizing import search
from hadpix.pixel.sizing.budgets import POWER_MAX, SIGMA_THETA_MAX
from hadpix.pixel.sizing.corners import SizingError, load_corners
from hadpix.pixel.sizing.design import from_sizes
from hadpix.pixel.sizing.wiring import budgets, read, routing

CORNERS = load_corners()
SHORT, LONG = (1.0, 2.0), (0.5, 4.0)


# FINGER CHOICE: evaluate() replaced by a table of worst latencies and sigmas per finger
def choose(monkeypatch, tmp_path, table):
    def evaluate(design, corners, folder, mismatch, wiring):
        latency, sigma = table.get((design.mdp.w, design.mdp.l), ({"tt": 1.0}, 9.0))
        return {c.name: {"latency_2": latency.get(c.name, 0.0), "sigma_theta_on": sigma, "sigma_theta_off": sigma / 2}
                for c in corners}

    monkeypatch.setattr(search, "evaluate", evaluate)
    monkeypatch.setattr(search, "comparator_currents", lambda design, r: {})
    design, notes = search.choose_finger(from_sizes(), CORNERS, tmp_path, {}, log=lambda text: None)
    return (design.mdp.w, design.mdp.l), notes


@pytest.mark.parametrize("faster", [SHORT, LONG])
def test_the_faster_matched_finger_is_chosen(monkeypatch, tmp_path, faster):
    slower = LONG if faster == SHORT else SHORT
    chosen, _ = choose(monkeypatch, tmp_path, {faster: ({"tt": 40e-6}, 1.0), slower: ({"tt": 41e-6}, 1.0)})
    assert chosen == faster


@pytest.mark.parametrize("order", [0, 1])
def test_each_finger_is_judged_at_its_worst_corner(monkeypatch, tmp_path, order):
    # the first is faster at tt but slower at its worst corner
    first, second = (SHORT, LONG) if order == 0 else (LONG, SHORT)
    chosen, notes = choose(monkeypatch, tmp_path, {first: ({"tt": 30e-6, "ss_hot": 50e-6}, 1.0),
                                                   second: ({"tt": 40e-6, "ss_hot": 45e-6}, 1.0)})
    assert chosen == second
    assert notes["candidates"][first]["corner"] == "ss_hot"


def test_a_finger_just_past_the_sigma_budget_is_rejected(monkeypatch, tmp_path):
    table = {SHORT: ({"tt": 30e-6}, SIGMA_THETA_MAX + 0.001), LONG: ({"tt": 40e-6}, SIGMA_THETA_MAX)}
    chosen, notes = choose(monkeypatch, tmp_path, table)
    assert chosen == LONG
    assert not notes["candidates"][SHORT]["matched"] and notes["candidates"][LONG]["matched"]


def test_no_matched_finger_fails(monkeypatch, tmp_path):
    with pytest.raises(SizingError, match="sigma-theta"):
        choose(monkeypatch, tmp_path, {})


# STAGE CURRENT: the smallest that meets the stage budget within the power budget
def test_stage_current_meets_the_budget_with_the_least_current():
    times = {5: 20.0, 10: 10.0, 15: 6.6, 20: 5.0}
    assert search.stage_current([5, 10, 15, 20], times.get, 10.0, lambda current: 0.0) == 10
    assert search.stage_current([5, 10, 15, 20], times.get, 9.99, lambda current: 0.0) == 15


def test_stage_current_keeps_the_power_budget():
    times = {5: 20.0, 10: 10.0, 15: 6.6, 20: 5.0}
    power = {5: POWER_MAX - 2e-9, 10: POWER_MAX, 15: POWER_MAX + 1e-12, 20: POWER_MAX + 2e-9}
    assert search.stage_current([5, 10, 15, 20], times.get, 6.6, power.get) == 10
    assert search.stage_current([5, 10, 15, 20], times.get, 20.0, power.get) == 5
    assert search.stage_current([5, 10], times.get, 1.0, lambda current: POWER_MAX * 2) == 5


# WIRING FOR THE MODELS
def test_wiring_at_the_tables_finger_is_the_sum_of_budgets_and_routing():
    table = read()
    design = search.with_finger(from_sizes(), *table.finger_um)
    found = search.wiring_for(design)
    expected = dict(routing())
    for nets in budgets().values():
        for net, value in nets.items():
            expected[net] = expected.get(net, 0.0) + value
    assert found == pytest.approx({net: expected.get(net, 0.0) for net in search.WIRED}, abs=1e-21)


def test_only_the_amplifiers_row_tracks_scale_with_the_finger():
    table = read()
    drawn = search.with_finger(from_sizes(), *table.finger_um)
    longer = search.with_finger(from_sizes(), 1.0, 4.0)
    scale = search.row_length(longer) / search.row_length(drawn)
    assert scale > 1.5
    base, grown = search.wiring_for(drawn), search.wiring_for(longer)
    amplifier = budgets()["amplifier"]
    for net in search.SCALED:
        assert grown[net] - base[net] == pytest.approx(amplifier[net] * (scale - 1), rel=1e-9)
    for net in ("on_out", "off_out", "vsf", "vp", "vin_vsf"):
        assert grown[net] == base[net]


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(ValueError):
        search.wiring_for(from_sizes(), tmp_path / "none.toml")
