"""Count and crossing thresholds of the count bench, its dead time and its event rate."""

from bisect import bisect_right
from pathlib import Path

from .waveform import (BenchError, Waveform, crossing, find_requests, polarity_of, ramps,
                       read_waveform)

COUNT_SIGNALS = ("vdd", "rr", "cron", "croff", "marker", "rst", "vdiff")
COUNT_EVENTS_MIN = 10
DEAD_FRACTION_MAX = 0.05   # temporal contrast times dead time, as a share of the count theta (review D4)


def count_theta(times: list[float], rate: float) -> float:
    """Log contrast between the first and the last event over the N - 1 intervals between them, so that
    the unfinished interval after the last event is not counted (review D4)."""
    if len(times) < COUNT_EVENTS_MIN:
        raise BenchError(f"{len(times)} events, at least {COUNT_EVENTS_MIN} are needed for a count theta")
    times = sorted(times)
    return abs(rate) * (times[-1] - times[0]) / (len(times) - 1)


def dead_check(rate: float, dead: float, theta: float) -> float:
    """The share of the count theta lost to each event's dead time; past the limit the count is biased."""
    fraction = abs(rate) * dead / theta
    if fraction >= DEAD_FRACTION_MAX:
        raise BenchError(f"a rate of {abs(rate):g} /s over a dead time of {dead * 1e6:.3g} us is "
                         f"{fraction:.3f} of theta {theta:.4g}, not below {DEAD_FRACTION_MAX}")
    return fraction


def release_after(waveform: Waveform, time: float) -> float:
    """The first rise of the reset node rst through vdiff after a request, where Mr opens."""
    times, rst, vdiff = waveform.times, waveform.signals["rst"], waveform.signals["vdiff"]
    margins = [reset - level for reset, level in zip(rst, vdiff)]
    start = bisect_right(times, time)
    for index in range(max(start, 1), len(times)):
        if margins[index - 1] < 0 <= margins[index]:
            return crossing(times, margins, index)
    raise BenchError(f"{waveform.path}: Mr is not released after the request at {time:g} s")


def count_figures(path: str | Path) -> dict[str, float]:
    """On each ramp: the count theta, the crossing theta from the ramp's start to its first event, their
    ratio, and the event rate against equation (5) of the 128x128 paper, rate over crossing theta."""
    waveform = read_waveform(path, COUNT_SIGNALS)
    rows, _ = find_requests(waveform, "rr")
    columns = {"on": find_requests(waveform, "cron")[0], "off": find_requests(waveform, "croff")[0]}
    figures = {}
    seen = set()
    for ramp in ramps(waveform):
        polarity = "on" if ramp.rate > 0 else "off"
        if polarity in seen:
            raise BenchError(f"{path}: a second {polarity.upper()} ramp at {ramp.start:g} s")
        seen.add(polarity)

        events = sorted((row for row in rows if ramp.start <= row.start <= ramp.end), key=lambda row: row.start)
        wrong = [row.start for row in events if polarity_of(row, columns) != polarity]
        if wrong:
            raise BenchError(f"{path}: {len(wrong)} events of another polarity during the {polarity.upper()} "
                             f"ramp, the first at {wrong[0]:g} s")
        times = [row.start for row in events]
        try:
            count = count_theta(times, ramp.rate)
            dead = max(release_after(waveform, time) - time for time in times)
            fraction = dead_check(ramp.rate, dead, count)
        except BenchError as error:
            raise BenchError(f"{path}: {polarity.upper()} ramp: {error}") from None
        crossing_theta = abs(ramp.rate) * (times[0] - ramp.start)

        figures[f"events_{polarity}"] = len(times)
        figures[f"count_theta_{polarity}_pct"] = 100 * count
        figures[f"crossing_theta_{polarity}_pct"] = 100 * crossing_theta
        figures[f"ratio_{polarity}"] = count / crossing_theta
        figures[f"dead_{polarity}_us"] = dead * 1e6
        figures[f"dead_fraction_{polarity}"] = fraction
        figures[f"rate_{polarity}_hz"] = (len(times) - 1) / (times[-1] - times[0])
        figures[f"rate_eq5_{polarity}_hz"] = abs(ramp.rate) / crossing_theta
    for polarity in ("on", "off"):
        if polarity not in seen:
            raise BenchError(f"{path}: no {polarity.upper()} ramp")
    return figures
