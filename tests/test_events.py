import subprocess
import sys
from pathlib import Path

import pytest

from hadpix.pixel.events import (BenchError, find_requests, gain_figures, latency_figures, main, power_figures,
                                 read_waveform, steps_figures)

VDD = 3.3
STEPS = range(100)  # time points, one per microsecond
WINDOWS = [(0, 0), (10, 1), (40, 0), (50, -1), (80, 0)]  # ON window 10 to 40 us, OFF 50 to 80 us


# WAVEFORM BUILDERS

def staircase(changes: list[tuple[float, float]], steps=STEPS) -> list[float]:
    """Each (microsecond, level) holds until the next change."""
    return [[level for start, level in changes if start <= step][-1] for step in steps]


def line(*spans: tuple[int, int]) -> list[float]:
    """An open-drain line pulled low over each span of microseconds."""
    changes = [(0, VDD)]
    for start, stop in spans:
        changes += [(start, 0.0), (stop, VDD)]
    return staircase(changes)


def write_waveform(path: Path, times: list[float], columns: list[list[float]]) -> Path:
    rows = zip(times, *columns)
    path.write_text("".join(
        "".join(f" {row[0]:.9e}  {value:.9e}" for value in row[1:]) + "\n" for row in rows))
    return path


def steps_file(folder: Path, rr, cron=None, croff=None, marker=None) -> Path:
    columns = [[VDD] * len(STEPS), rr, cron or line(), croff or line(), marker or staircase(WINDOWS)]
    return write_waveform(folder / "steps.txt", [step * 1e-6 for step in STEPS], columns)


def power_file(folder: Path, times_us, supply, photo, marker, rr=None) -> Path:
    count = len(times_us)
    high = [VDD] * count
    columns = [high, supply, photo, rr or high, high, high, marker]
    return write_waveform(folder / "power.txt", [time * 1e-6 for time in times_us], columns)


def rr_requests(folder: Path, rr: list[float]):
    waveform = read_waveform(steps_file(folder, rr), ("vdd", "rr", "cron", "croff", "marker"))
    return find_requests(waveform, "rr")


# REQUEST LEVELS

def test_dip_just_above_a_third_is_partial(tmp_path):
    figures = steps_figures(steps_file(tmp_path, staircase([(0, VDD), (20, VDD / 3 + 1e-3), (25, VDD)]),
                                       cron=line((21, 24))))
    assert figures["partial_requests"] == 1
    assert figures["on_events"] == 0


def test_dip_just_below_a_third_is_an_event(tmp_path):
    figures = steps_figures(steps_file(tmp_path, staircase([(0, VDD), (20, VDD / 3 - 1e-3), (25, VDD)]),
                                       cron=line((21, 24))))
    assert figures["on_events"] == 1
    assert (figures["off_events"], figures["wrong_events"], figures["partial_requests"]) == (0, 0, 0)


def test_rise_short_of_two_thirds_does_not_rearm(tmp_path):
    rr = staircase([(0, VDD), (20, 0), (23, 2 * VDD / 3 - 1e-3), (26, 0), (29, VDD)])
    requests, partials = rr_requests(tmp_path, rr)
    assert (len(requests), partials) == (1, 0)


def test_rise_past_two_thirds_rearms(tmp_path):
    rr = staircase([(0, VDD), (20, 0), (23, 2 * VDD / 3 + 1e-3), (26, 0), (29, VDD)])
    requests, partials = rr_requests(tmp_path, rr)
    assert (len(requests), partials) == (2, 0)


def test_line_starting_low_is_not_armed(tmp_path):
    requests, partials = rr_requests(tmp_path, staircase([(0, 0.0), (30, VDD)]))
    assert (requests, partials) == ([], 0)

    requests, partials = rr_requests(tmp_path, staircase([(0, 0.0), (10, VDD), (20, 0.0), (25, VDD)]))
    assert len(requests) == 1
    assert requests[0].start == pytest.approx((19 + 2 / 3) * 1e-6)


# POLARITY AND WINDOWS

@pytest.mark.parametrize("rr, cron, croff, expected", [
    (line((20, 25)), line((21, 24)), None, (1, 0, 0)),  # ON
    (line((60, 65)), None, line((61, 64)), (0, 1, 0)),  # OFF
    (line((20, 25)), None, None, (0, 0, 1)),  # no column request
    (line((20, 25)), line((21, 24)), line((21, 24)), (0, 0, 1)),  # both column requests
    (line((60, 65)), line((61, 64)), None, (0, 0, 1)),  # ON in the OFF window
    (line((20, 23), (30, 33)), line((21, 22), (31, 32)), None, (2, 0, 1)),  # second ON event
    (line((90, 93)), line((91, 92)), None, (0, 0, 1)),  # stray, outside both windows
    (line(), line((30, 32)), None, (0, 0, 1)),  # column request without a row request
], ids=["on", "off", "no_column", "both_columns", "wrong_window", "second_event", "stray", "lone_column"])
def test_event_polarity(tmp_path, rr, cron, croff, expected):
    figures = steps_figures(steps_file(tmp_path, rr, cron, croff))
    assert (figures["on_events"], figures["off_events"], figures["wrong_events"]) == expected


def test_steps_without_a_window_fail(tmp_path):
    with pytest.raises(BenchError, match="no OFF window"):
        steps_figures(steps_file(tmp_path, line(), marker=staircase([(0, 0), (10, 1), (40, 0)])))


# POWER

@pytest.mark.parametrize("reset_na, threshold_na", [(200, 100), (100, 200)])
def test_static_is_the_larger_reading(tmp_path, reset_na, threshold_na):
    times = [0, 1, 2, 3, 4, 5, 6, 7]
    marker = [0, 1, 1, 1, 0, -1, -1, -1]
    supply = [-reset_na * 1e-9] * 4 + [-threshold_na * 1e-9] * 4
    figures = power_figures(power_file(tmp_path, times, supply, [0.0] * 8, marker))
    assert figures["reset_nw"] == pytest.approx(reset_na * VDD)
    assert figures["threshold_nw"] == pytest.approx(threshold_na * VDD)
    assert figures["static_nw"] == pytest.approx(max(reset_na, threshold_na) * VDD)


def test_trapezoid_average_on_uneven_steps(tmp_path):
    times = [0, 1, 3, 4, 8, 9, 10, 12]
    marker = [0, 1, 1, 1, 1, 0, -1, -1]
    delivered_na = [900, 100, 200, 100, 300, 900, 50, 50]
    supply = [-current * 1e-9 for current in delivered_na]
    figures = power_figures(power_file(tmp_path, times, supply, [0.0] * 8, marker))

    # window A runs from 1 to 8 us over powers of 330, 660, 330 and 990 nW
    area = 2 * (330 + 660) / 2 + 1 * (660 + 330) / 2 + 4 * (330 + 990) / 2
    assert figures["reset_nw"] == pytest.approx(area / 7)
    assert figures["reset_nw"] == pytest.approx(589.2857, rel=1e-6)


def test_delivered_current_reads_positive(tmp_path):
    supply = [-60e-9] * 6
    photo = [-40e-9] * 6
    figures = power_figures(power_file(tmp_path, range(6), supply, photo, [0, 1, 1, -1, -1, 0]))
    assert figures["reset_nw"] == pytest.approx(330)
    assert figures["threshold_nw"] == pytest.approx(330)


def test_event_during_power_record_fails(tmp_path):
    rr = staircase([(0, VDD), (2, 0.0), (3, VDD)], steps=range(6))
    path = power_file(tmp_path, range(6), [-1e-7] * 6, [0.0] * 6, [0, 1, 1, -1, -1, 0], rr=rr)
    with pytest.raises(BenchError, match="not static"):
        power_figures(path)


def test_missing_power_window_fails(tmp_path):
    path = power_file(tmp_path, range(6), [-1e-7] * 6, [0.0] * 6, [0, 1, 1, 1, 0, 0])
    with pytest.raises(BenchError, match="no window B"):
        power_figures(path)


# BAD INPUT

GOOD = " 0.0 3.3 0.0 3.3 0.0 3.3 0.0 3.3 0.0 0.0\n"
LATER = " 1e-6 3.3 1e-6 3.3 1e-6 3.3 1e-6 3.3 1e-6 0.0\n"


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (GOOD + " 1e-6 3.3 1e-6 3.3 1e-6 3.3 1e-6 3.3 1e-6\n", "line 2: 9 fields"),
    (GOOD + LATER.replace("0.0", "1.0e-3x"), "line 2: '1.0e-3x'"),
    (GOOD + LATER.replace("0.0", "nan"), "line 2: 'nan'"),
    (LATER + GOOD, "line 2: time goes back"),
    (GOOD + LATER.replace("1e-6 3.3 1e-6 0.0", "2e-6 3.3 1e-6 0.0"), "line 2: the time columns"),
    (GOOD, "1 point"),
], ids=["empty", "missing_field", "garbled", "nan", "backwards", "time_columns", "one_point"])
def test_bad_waveform_fails(tmp_path, capsys, text, message):
    path = tmp_path / "steps.txt"
    path.write_text(text)
    assert main(["steps", "--file", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"events: {path}")
    assert message in captured.err


def test_missing_file_fails(tmp_path, capsys):
    assert main(["steps", "--file", str(tmp_path / "steps.txt")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "steps.txt: cannot read" in captured.err


def test_bad_command_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["steps"]) == 1
    assert main(["noise", "--file", str(tmp_path / "steps.txt")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR is not set" in captured.err
    assert "unknown bench 'noise'" in captured.err


# END TO END

def test_steps_case_prints_figures(cases, capsys):
    assert main(["steps", "--file", str(cases / "events_one_on_one_off.txt")]) == 0
    captured = capsys.readouterr()
    assert captured.out == ("on_events = 1\noff_events = 1\nwrong_events = 0\npartial_requests = 0\n"
                            "request_low_v = 0\n")


# PULL-DOWN LEVEL
@pytest.mark.parametrize("first, second", [(0.2, 0.4), (0.4, 0.2)])
def test_request_low_is_the_highest_low(tmp_path, first, second):
    rr = staircase([(0, VDD), (15, first), (20, VDD), (55, 0.1), (60, VDD)])
    croff = staircase([(0, VDD), (56, second), (59, VDD)])
    figures = steps_figures(steps_file(tmp_path, rr, cron=line((16, 19)), croff=croff))
    assert figures["request_low_v"] == pytest.approx(max(first, second))


def test_no_request_gives_no_low_level(tmp_path):
    assert "request_low_v" not in steps_figures(steps_file(tmp_path, line()))


def test_launcher_reads_signoff_dir(cases, tmp_path):
    (tmp_path / "steps.txt").write_text((cases / "events_one_on_one_off.txt").read_text())
    root = Path(__file__).resolve().parents[1]
    result = subprocess.run([sys.executable, str(root / "benches" / "events.py"), "steps"],
                            cwd=root, env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0
    assert "on_events = 1\n" in result.stdout


# GAIN BENCH
def gain_file(folder: Path, times_us, vsf, vdiff, marker) -> Path:
    return write_waveform(folder / "gain.txt", [time * 1e-6 for time in times_us], [vsf, vdiff, marker])


def two_steps(up_gain, down_gain, drift=0.0, length_us=150, down_length_us=None):
    """vsf rises 1 mV over the up window and falls 1 mV over the down window, which starts 1 ns after the
    up window ends; vdiff follows with the given gains and a drift of its own per window."""
    down_length_us = length_us if down_length_us is None else down_length_us
    turn = 10 + length_us
    times = [0, 10, turn, turn + 0.001, turn + 0.001 + down_length_us, turn + 10 + down_length_us]
    low = 2.5 - up_gain * 1e-3 + drift
    back = low + down_gain * 1e-3 + drift
    vsf = [0.5, 0.5, 0.501, 0.501, 0.5, 0.5]
    vdiff = [2.5, 2.5, low, low, back, back]
    marker = [0, 1, 1, -1, -1, 0]
    return times, vsf, vdiff, marker


@pytest.mark.parametrize("up, down", [(20.5, 19.5), (19.5, 20.5)])
def test_gain_is_the_mean_of_both_steps(tmp_path, up, down):
    figures = gain_figures(gain_file(tmp_path, *two_steps(up, down)))
    assert (figures["gain_up"], figures["gain_down"]) == (pytest.approx(up), pytest.approx(down))
    assert figures["closed_loop"] == pytest.approx(20.0)


def test_drift_cancels_over_equal_windows(tmp_path):
    # 2 mV of drift towards ON in each window reads 18 and 22, whose mean is the true 20
    figures = gain_figures(gain_file(tmp_path, *two_steps(20, 20, drift=-2e-3)))
    assert (figures["gain_up"], figures["gain_down"]) == (pytest.approx(22), pytest.approx(18))
    assert figures["closed_loop"] == pytest.approx(20)


@pytest.mark.parametrize("length_us, passes", [(500, True), (501, False)])
def test_gain_window_limit(tmp_path, length_us, passes):
    path = gain_file(tmp_path, *two_steps(20, 20, length_us=length_us))
    if passes:
        assert gain_figures(path)["closed_loop"] == pytest.approx(20)
    else:
        with pytest.raises(BenchError, match="more than 500 us"):
            gain_figures(path)


def test_unequal_gain_windows_fail(tmp_path):
    with pytest.raises(BenchError, match="drift does not cancel"):
        gain_figures(gain_file(tmp_path, *two_steps(20, 20, length_us=150, down_length_us=160)))


def test_gain_without_a_step_fails(tmp_path):
    times, _, vdiff, marker = two_steps(20, 20)
    with pytest.raises(BenchError, match="gives no gain"):
        gain_figures(gain_file(tmp_path, times, [0.5] * 6, vdiff, marker))


def test_gain_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "gain.txt"
    path.write_text(" 0 0.5 0 2.5 0 0\n 1e-6 0.5 1e-6 2.5x 1e-6 1\n")
    assert main(["gain", "--file", str(path)]) == 1
    assert capsys.readouterr().out == ""


# LATENCY BENCH
def latency_file(folder: Path, rr, vp=None, marker=None) -> Path:
    # ON step at 10 us, OFF step at 50 us, one point per microsecond
    vp = vp or staircase([(0, 1.0), (11, 1.01)])
    columns = [[VDD] * len(STEPS), rr, vp, marker or staircase(WINDOWS)]
    return write_waveform(folder / "latency.txt", [step * 1e-6 for step in STEPS], columns)


@pytest.mark.parametrize("on_us, off_us", [(5, 12), (12, 5)])
def test_latency_is_the_later_of_both(tmp_path, on_us, off_us):
    rr = staircase([(0, VDD), (10 + on_us, 0), (10 + on_us + 2, VDD), (50 + off_us, 0), (50 + off_us + 2, VDD)])
    figures = latency_figures(latency_file(tmp_path, rr))
    # the crossing of VDD/3 lies a third of the way into the sample where the line falls
    assert figures["latency_on_us"] == pytest.approx(on_us - 1 + 2 / 3)
    assert figures["latency_off_us"] == pytest.approx(off_us - 1 + 2 / 3)
    assert figures["latency_us"] == pytest.approx(max(on_us, off_us) - 1 + 2 / 3)


def test_latency_skips_a_dip_short_of_a_third(tmp_path):
    rr = staircase([(0, VDD), (13, VDD / 3 + 1e-3), (15, VDD), (20, 0), (22, VDD), (55, 0), (57, VDD)])
    assert latency_figures(latency_file(tmp_path, rr))["latency_on_us"] == pytest.approx(9 + 2 / 3)


def test_latency_skips_a_request_before_the_step(tmp_path):
    rr = staircase([(0, VDD), (5, 0), (8, VDD), (20, 0), (22, VDD), (55, 0), (57, VDD)])
    assert latency_figures(latency_file(tmp_path, rr))["latency_on_us"] == pytest.approx(9 + 2 / 3)


def test_latency_without_an_event_fails(tmp_path):
    rr = staircase([(0, VDD), (20, 0), (22, VDD)])
    with pytest.raises(BenchError, match="no full-swing request on rr in window off"):
        latency_figures(latency_file(tmp_path, rr))


def test_overshoot_is_read_before_the_event(tmp_path):
    # vp rises 10 mV with a 1 mV peak before the event at 20 us, and a larger kick after it
    vp = staircase([(0, 1.0), (11, 1.011), (14, 1.01), (21, 1.015), (24, 1.01)])
    rr = staircase([(0, VDD), (20, 0), (22, VDD), (55, 0), (57, VDD)])
    assert latency_figures(latency_file(tmp_path, rr, vp=vp))["overshoot_pct"] == pytest.approx(10)


def test_overshoot_needs_a_rise(tmp_path):
    rr = staircase([(0, VDD), (20, 0), (22, VDD), (55, 0), (57, VDD)])
    with pytest.raises(BenchError, match="vp does not rise"):
        latency_figures(latency_file(tmp_path, rr, vp=[1.0] * len(STEPS)))
