import subprocess
import sys
from pathlib import Path

import pytest

from hadpix.measure.count import count_figures, count_theta, dead_check
from hadpix.measure.events import main
from hadpix.measure.gain import gain_figures
from hadpix.measure.latency import latency_figures
from hadpix.measure.power import power_figures
from hadpix.measure.steps import steps_figures
from hadpix.measure.threshold import threshold_figures
from hadpix.measure.waveform import BenchError, find_requests, read_waveform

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


# A power record, a point each microsecond: reading A from 10 to 20 us, B from 30 to 40 us, the ramp up from 50 to
# 90 us and the ramp down from 100 to 140 us. Each ramp ends on a row request at its 80th percent unless moved.
POWER_TIMES = range(151)
IPH = 1e-9


def power_file(folder: Path, times_us, supply, photo, marker, rr=None, ramps=None, light=None) -> Path:
    count = len(times_us)
    high = [VDD] * count
    columns = [high, supply, photo, rr or high, high, high, marker, ramps or [0.0] * count, light or [IPH] * count]
    return write_waveform(folder / "power.txt", [time * 1e-6 for time in times_us], columns)


def power_record(folder: Path, held=(100.0, 100.0), ramp_nw=(100.0, 100.0), spikes=(), requests=(82, 132),
                 light=None) -> Path:
    """Delivered power in nW at every point: reading A and B at held, each ramp at its level, and each
    (start, stop, nW) of spikes over it; a row request from each of requests to 5 us later."""
    power = [held[0] if step < 25 else held[1] if step < 45 else ramp_nw[0] if step < 95 else ramp_nw[1]
             for step in POWER_TIMES]
    for first, last, level in spikes:
        power = [level if first <= step < last else value for step, value in zip(POWER_TIMES, power)]
    supply = [-value * 1e-9 / VDD for value in power]
    marker = staircase([(0, 0), (10, 1), (20, 0), (30, -1), (40, 0)], steps=POWER_TIMES)
    ramps = staircase([(0, 0), (50, 1), (90, 0), (100, -1), (140, 0)], steps=POWER_TIMES)
    rr = [VDD] * len(POWER_TIMES)
    for first in requests:
        rr = [0.0 if first <= step < first + 5 else value for step, value in zip(POWER_TIMES, rr)]
    return power_file(folder, POWER_TIMES, supply, [0.0] * len(POWER_TIMES), marker, rr=rr, ramps=ramps,
                      light=light)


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


def test_column_just_before_its_row_is_the_same_event(tmp_path):
    # a time axis of its own, so that the column's start falls about 0.1 ns before the row's
    times = [0.0, 10e-6, 20e-6 - 0.2e-9, 20e-6 - 0.1e-9, 20e-6, 30e-6, 40e-6, 45e-6]
    rr = [VDD, VDD, VDD, VDD, 0.0, 0.0, VDD, VDD]
    cron = [VDD, VDD, VDD, 0.0, 0.0, 0.0, VDD, VDD]
    marker = [0, 1, 1, 1, 1, 1, -1, 0]
    columns = [[VDD] * len(times), rr, cron, [VDD] * len(times), marker]
    figures = steps_figures(write_waveform(tmp_path / "steps.txt", times, columns))
    assert (figures["on_events"], figures["wrong_events"]) == (1, 0)


def test_steps_without_a_window_fail(tmp_path):
    with pytest.raises(BenchError, match="no OFF window"):
        steps_figures(steps_file(tmp_path, line(), marker=staircase([(0, 0), (10, 1), (40, 0)])))


# POWER

@pytest.mark.parametrize("reset_nw, threshold_nw", [(200, 100), (100, 200)])
def test_static_is_the_larger_held_reading(tmp_path, reset_nw, threshold_nw):
    figures = power_figures(power_record(tmp_path, held=(reset_nw, threshold_nw), ramp_nw=(50, 50)))
    assert figures["reset_nw"] == pytest.approx(reset_nw)
    assert figures["threshold_nw"] == pytest.approx(threshold_nw)
    assert figures["static_nw"] == pytest.approx(max(reset_nw, threshold_nw))


@pytest.mark.parametrize("on_nw, off_nw", [(900, 400), (400, 900)])
def test_trip_is_the_larger_ramp_reading(tmp_path, on_nw, off_nw):
    figures = power_figures(power_record(tmp_path, ramp_nw=(on_nw, off_nw)))
    assert (figures["on_trip_nw"], figures["off_trip_nw"]) == (pytest.approx(on_nw), pytest.approx(off_nw))
    assert figures["trip_nw"] == pytest.approx(max(on_nw, off_nw))
    assert figures["static_nw"] == pytest.approx(max(on_nw, off_nw))


def test_ramp_reading_stops_at_the_request(tmp_path):
    # 600 nW for 20 us before the request counts; 5000 nW once RR is out does not
    spikes = [(60, 80, 600.0), (82, 90, 5000.0), (110, 130, 300.0), (132, 140, 5000.0)]
    figures = power_figures(power_record(tmp_path, spikes=spikes))
    assert figures["on_trip_nw"] == pytest.approx(600)
    assert figures["off_trip_nw"] == pytest.approx(300)


def test_ramp_reading_is_a_ten_microsecond_average(tmp_path):
    # 5 us of 1100 nW on 100 nW reads 600 nW; a record that read single points would give 1100
    figures = power_figures(power_record(tmp_path, spikes=[(60, 65, 1100.0)]))
    assert figures["on_trip_nw"] == pytest.approx(600, rel=0.02)


def test_light_above_iph_is_counted_at_iph(tmp_path):
    # the ramp's photocurrent rises by 100 nA over reading A's light, which VPH delivers on top of the pixel's
    # 100 nW; the reading is the pixel's power at iph
    light = [IPH + (100e-9 if 50 <= step < 90 else 0.0) for step in POWER_TIMES]
    path = power_record(tmp_path, light=light)
    text = path.read_text().splitlines()
    rows = []
    for step, row in zip(POWER_TIMES, text):
        fields = row.split()
        if 50 <= step < 90:
            fields[5] = f"{-100e-9:.9e}"   # VPH delivers the extra photocurrent
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")
    assert power_figures(path)["on_trip_nw"] == pytest.approx(100)


def test_delivered_current_reads_positive(tmp_path):
    count = len(POWER_TIMES)
    path = power_record(tmp_path)
    fields = [row.split() for row in path.read_text().splitlines()]
    for row in fields:
        row[3], row[5] = f"{-60e-9:.9e}", f"{-40e-9:.9e}"
    path.write_text("".join(" ".join(row) + "\n" for row in fields))
    figures = power_figures(path)
    assert len(fields) == count
    assert figures["reset_nw"] == pytest.approx(330)
    assert figures["on_trip_nw"] == pytest.approx(330)


def test_trapezoid_average_on_uneven_steps(tmp_path):
    times = [0, 1, 3, 4, 8, 9, 10, 12, 13, 30, 59, 60, 70, 99, 100]
    marker = [0, 1, 1, 1, 1, 0, -1, -1, 0, 0, 0, 0, 0, 0, 0]
    ramps = [0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, -1, -1, -1]
    delivered_na = [900, 100, 200, 100, 300, 900, 50, 50, 0, 0, 0, 0, 0, 0, 0]
    rr = [VDD] * 11 + [0.0, VDD, VDD, 0.0]
    supply = [-current * 1e-9 for current in delivered_na]
    figures = power_figures(power_file(tmp_path, times, supply, [0.0] * 15, marker, rr=rr, ramps=ramps))

    # window A runs from 1 to 8 us over powers of 330, 660, 330 and 990 nW
    area = 2 * (330 + 660) / 2 + 1 * (660 + 330) / 2 + 4 * (330 + 990) / 2
    assert figures["reset_nw"] == pytest.approx(area / 7)
    assert figures["reset_nw"] == pytest.approx(589.2857, rel=1e-6)


def test_event_before_the_ramps_fails(tmp_path):
    path = power_record(tmp_path, requests=(15, 82, 132))
    with pytest.raises(BenchError, match="not static"):
        power_figures(path)


@pytest.mark.parametrize("requests, message", [
    ((132,), "no request on ramp up"),
    ((82,), "no request on ramp down"),
    ((56, 132), "ramp up: 5e-06 s to average"),
], ids=["no_on_request", "no_off_request", "too_short"])
def test_ramp_without_a_reading_fails(tmp_path, requests, message):
    with pytest.raises(BenchError, match=message):
        power_figures(power_record(tmp_path, requests=requests))


@pytest.mark.parametrize("level, reading", [(0.91, 5000.0), (0.89, 100.0)])
def test_request_line_just_either_side_of_the_cut(tmp_path, level, reading):
    # RR dips to the level from 70 us, where 5000 nW starts: above 0.9 VDD the reading goes on into it
    path = power_record(tmp_path, spikes=[(70, 82, 5000.0)])
    rows = [row.split() for row in path.read_text().splitlines()]
    for step in range(70, 82):
        rows[step][7] = f"{level * VDD:.9e}"
    path.write_text("".join(" ".join(row) + "\n" for row in rows))
    assert power_figures(path)["on_trip_nw"] == pytest.approx(reading, rel=0.01)


def test_request_out_at_the_ramp_start_fails(tmp_path):
    # RR at 0.85 VDD from 49 us is no request before the ramps, but it is out when the ramp starts
    path = power_record(tmp_path)
    rows = [row.split() for row in path.read_text().splitlines()]
    for step in (49, 50, 51):
        rows[step][7] = f"{0.85 * VDD:.9e}"
    path.write_text("".join(" ".join(row) + "\n" for row in rows))
    with pytest.raises(BenchError, match="request is out at the start of ramp up"):
        power_figures(path)


def test_missing_power_window_fails(tmp_path):
    count = len(POWER_TIMES)
    marker = staircase([(0, 0), (10, 1), (20, 0)], steps=POWER_TIMES)
    ramps = staircase([(0, 0), (50, 1), (90, 0), (100, -1), (140, 0)], steps=POWER_TIMES)
    path = power_file(tmp_path, POWER_TIMES, [-1e-7] * count, [0.0] * count, marker, ramps=ramps)
    with pytest.raises(BenchError, match="no window B"):
        power_figures(path)


def test_missing_light_column_fails(tmp_path):
    path = power_record(tmp_path)
    path.write_text("".join(" ".join(row.split()[:-2]) + "\n" for row in path.read_text().splitlines()))
    with pytest.raises(BenchError, match="16 fields, expected 18"):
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


# THRESHOLD BENCH
RAMP_TIMES = range(0, 3000, 2)   # microseconds; a request starts up to 1.3 us before its step, 0.06 % at 400 /s
SLOW_ON, SLOW_OFF = (100, 900, 200), (1000, 1900, -200)   # start, end (us), rate (1/s)
FAST_ON, FAST_OFF = (2000, 2400, 400), (2500, 2990, -400)


def events_lines(events: list[tuple[int, str]], times=RAMP_TIMES) -> list[list[float]]:
    """rr, cron and croff, each event pulling rr and its column low for 10 us."""
    spans = {"on": [], "off": []}
    for start, polarity in events:
        spans[polarity].append((start, start + 10))
    rr = [(start, start + 10) for start, _ in events]
    return [staircase_lines(spans_, times) for spans_ in (rr, spans["on"], spans["off"])]


def staircase_lines(spans: list[tuple[int, int]], times) -> list[float]:
    changes = [(0, VDD)]
    for start, stop in sorted(spans):
        changes += [(start, 0.0), (stop, VDD)]
    return staircase(changes, times)


def rate_marker(ramps: list[tuple[int, int, float]], times=RAMP_TIMES) -> list[float]:
    changes = [(0, 0.0)]
    for start, end, rate in sorted(ramps):
        changes += [(start, rate), (end, 0.0)]
    return staircase(changes, times)


def threshold_file(folder: Path, ramps, events) -> Path:
    columns = [[VDD] * len(RAMP_TIMES)] + events_lines(events) + [rate_marker(ramps)]
    return write_waveform(folder / "threshold.txt", [time * 1e-6 for time in RAMP_TIMES], columns)


FOUR_EVENTS = [(750, "on"), (1800, "off"), (2340, "on"), (2920, "off")]


def test_threshold_against_hand_figures(tmp_path):
    figures = threshold_figures(threshold_file(tmp_path, [SLOW_ON, SLOW_OFF, FAST_ON, FAST_OFF], FOUR_EVENTS))

    # rate times the time from the ramp's start to its first event
    assert figures["theta_on_pct"] == pytest.approx(100 * 200 * 650e-6, abs=0.06)
    assert figures["theta_off_pct"] == pytest.approx(100 * 200 * 800e-6, abs=0.06)
    assert figures["theta_on_fast_pct"] == pytest.approx(100 * 400 * 340e-6, abs=0.06)

    # straight line through both rates, read at zero: 2 theta(r) - theta(2r)
    assert figures["theta_on_zero_pct"] == pytest.approx(2 * 13.0 - 13.6, abs=0.06)
    assert figures["theta_off_zero_pct"] == pytest.approx(2 * 16.0 - 100 * 400 * 420e-6, abs=0.06)


def test_threshold_slow_ramp_read_whichever_comes_first(tmp_path):
    # the fast ramps first in time, then the slow ones: the same thetas
    fast_on, fast_off, slow_on, slow_off = (100, 500, 400), (600, 1090, -400), (1200, 2000, 200), (2100, 2990, -200)
    events = [(440, "on"), (1020, "off"), (1850, "on"), (2900, "off")]
    swapped = threshold_figures(threshold_file(tmp_path, [fast_on, fast_off, slow_on, slow_off], events))
    forward = threshold_figures(threshold_file(tmp_path, [SLOW_ON, SLOW_OFF, FAST_ON, FAST_OFF], FOUR_EVENTS))
    assert swapped == pytest.approx(forward, abs=0.06)


def test_threshold_reads_the_first_event_of_a_ramp(tmp_path):
    events = [(750, "on"), (850, "on"), (1800, "off"), (1850, "off")]
    figures = threshold_figures(threshold_file(tmp_path, [SLOW_ON, SLOW_OFF], events))
    assert figures["theta_on_pct"] == pytest.approx(13.0, abs=0.06)
    assert figures["theta_off_pct"] == pytest.approx(16.0, abs=0.06)
    assert "theta_on_zero_pct" not in figures


@pytest.mark.parametrize("ramps, events, message", [
    ([SLOW_ON, SLOW_OFF], [(700, "off"), (750, "on"), (1800, "off")], "first event of the ON ramp"),
    ([SLOW_ON, SLOW_OFF], [(750, "on")], "no full-swing request on rr during the OFF ramp"),
    ([SLOW_ON], [(750, "on")], "no OFF ramp"),
    ([SLOW_ON, SLOW_OFF, (2000, 2400, 201), FAST_OFF], FOUR_EVENTS[:2] + [(2340, "on"), (2920, "off")], "too close"),
], ids=["wrong_polarity_first", "no_event", "no_off_ramp", "rates_too_close"])
def test_threshold_bad_runs_fail(tmp_path, ramps, events, message):
    with pytest.raises(BenchError, match=message):
        threshold_figures(threshold_file(tmp_path, ramps, events))


def test_threshold_garbled_file_fails(tmp_path, capsys):
    path = threshold_file(tmp_path, [SLOW_ON, SLOW_OFF], FOUR_EVENTS[:2])
    path.write_text(path.read_text().replace("3.3", "3.3.", 1))
    assert main(["threshold", "--file", str(path)]) == 1
    assert "is not a number" in capsys.readouterr().err


# COUNT ARITHMETIC (review D4)
TEN = [1e-3 * k for k in range(10)]


def test_count_theta_uses_n_minus_one_intervals():
    # ten events 1 ms apart at 100 /s: nine intervals of 0.1, where ten would give 0.09
    assert count_theta(TEN, 100) == pytest.approx(0.1)
    assert count_theta(TEN, -100) == pytest.approx(0.1)


def test_count_theta_in_either_order():
    assert count_theta(list(reversed(TEN)), 100) == count_theta(TEN, 100)


@pytest.mark.parametrize("times", [TEN[:9], []], ids=["nine_events", "empty"])
def test_count_theta_needs_ten_events(times):
    with pytest.raises(BenchError, match=f"{len(times)} events, at least 10"):
        count_theta(times, 100)


@pytest.mark.parametrize("dead_us, passes", [(49.9, True), (50.1, False)])
def test_dead_time_limit(dead_us, passes):
    # at 100 /s and theta 0.1 the limit is 0.05 * 0.1 / 100 = 50 us
    if passes:
        assert dead_check(100, dead_us * 1e-6, 0.1) == pytest.approx(dead_us / 1000)
    else:
        with pytest.raises(BenchError, match="not below 0.05"):
            dead_check(100, dead_us * 1e-6, 0.1)


COUNT_TIMES = range(0, 30000, 2)   # microseconds


def count_file(folder: Path, on_events, off_events, dead_us=40.0, extra=()) -> Path:
    """ON ramp at 100 /s from 1 ms to 14 ms, OFF ramp at -100 /s from 15 ms to 29 ms; rst is low for
    dead_us after each request and vdiff sits at 1.5 V."""
    events = [(time, "on") for time in on_events] + [(time, "off") for time in off_events] + list(extra)
    spans = {"on": [], "off": []}
    for start, polarity in events:
        spans[polarity].append((start, start + 5))
    rr = [(start, start + 5) for start, _ in events]
    rst = staircase_lines([(start, start + dead_us) for start, _ in events], COUNT_TIMES)
    marker = rate_marker([(1000, 14000, 100), (15000, 29000, -100)], COUNT_TIMES)
    columns = [[VDD] * len(COUNT_TIMES), staircase_lines(rr, COUNT_TIMES), staircase_lines(spans["on"], COUNT_TIMES),
               staircase_lines(spans["off"], COUNT_TIMES), marker, rst, [1.5] * len(COUNT_TIMES)]
    return write_waveform(folder / "count.txt", [time * 1e-6 for time in COUNT_TIMES], columns)


ON_EVENTS = [2300 + 1200 * k for k in range(10)]     # 1.3 ms after the start, then every 1.2 ms
OFF_EVENTS = [16500 + 1100 * k for k in range(11)]


def test_count_figures_against_hand_figures(tmp_path):
    figures = count_figures(count_file(tmp_path, ON_EVENTS, OFF_EVENTS))
    assert figures["events_on"] == 10
    assert figures["count_theta_on_pct"] == pytest.approx(12.0, abs=0.06)
    assert figures["crossing_theta_on_pct"] == pytest.approx(13.0, abs=0.06)
    assert figures["ratio_on"] == pytest.approx(12 / 13, rel=1e-3)
    assert figures["count_theta_off_pct"] == pytest.approx(11.0, abs=0.06)
    assert figures["ratio_off"] == pytest.approx(11 / 15, rel=1e-3)
    assert figures["dead_on_us"] == pytest.approx(40, abs=2)
    assert figures["rate_on_hz"] == pytest.approx(1 / 1.2e-3, rel=1e-3)
    assert figures["rate_eq5_on_hz"] == pytest.approx(100 / 0.13, rel=1e-3)


def test_count_ignores_events_outside_the_ramps(tmp_path):
    figures = count_figures(count_file(tmp_path, ON_EVENTS, OFF_EVENTS, extra=[(14500, "off"), (500, "on")]))
    assert figures["events_on"] == 10
    assert figures["events_off"] == 11


@pytest.mark.parametrize("on_events, dead_us, extra, message", [
    (ON_EVENTS[:9], 40.0, (), "ON ramp: 9 events, at least 10"),
    (ON_EVENTS, 70.0, (), "not below 0.05"),
    (ON_EVENTS, 40.0, [(5000, "off")], "events of another polarity during the ON ramp"),
], ids=["nine_events", "dead_time", "wrong_polarity"])
def test_count_bad_runs_fail(tmp_path, on_events, dead_us, extra, message):
    with pytest.raises(BenchError, match=message):
        count_figures(count_file(tmp_path, on_events, OFF_EVENTS, dead_us=dead_us, extra=extra))


def test_count_garbled_file_fails(tmp_path, capsys):
    path = count_file(tmp_path, ON_EVENTS, OFF_EVENTS)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + [lines[100].rsplit(" ", 1)[0]] + lines[101:]) + "\n")
    assert main(["count", "--file", str(path)]) == 1
    assert "fields, expected 14" in capsys.readouterr().err
