"""Crossing thresholds of the threshold bench, and their extrapolation to zero ramp rate."""

from pathlib import Path

from .waveform import BenchError, Waveform, find_requests, polarity_of, ramps, read_waveform

THRESHOLD_SIGNALS = ("vdd", "rr", "cron", "croff", "marker")


def crossing_thetas(waveform: Waveform) -> dict[str, list[tuple[float, float]]]:
    """(rate, theta) of each ramp: the log contrast from its start to its first event, which must have
    the ramp's polarity."""
    rows, _ = find_requests(waveform, "rr")
    columns = {"on": find_requests(waveform, "cron")[0], "off": find_requests(waveform, "croff")[0]}
    thetas = {"on": [], "off": []}
    for ramp in ramps(waveform):
        polarity = "on" if ramp.rate > 0 else "off"
        events = [row for row in rows if ramp.start <= row.start <= ramp.end]
        if not events:
            raise BenchError(f"{waveform.path}: no full-swing request on rr during the {polarity.upper()} ramp "
                             f"at {ramp.start:g} s")
        first = min(events, key=lambda row: row.start)
        found = polarity_of(first, columns)
        if found != polarity:
            raise BenchError(f"{waveform.path}: the first event of the {polarity.upper()} ramp at "
                             f"{ramp.start:g} s is {found.upper() if found else 'of no single polarity'}")
        thetas[polarity].append((abs(ramp.rate), abs(ramp.rate) * (first.start - ramp.start)))
    return thetas


def threshold_figures(path: str | Path) -> dict[str, float]:
    """Crossing theta at the slowest rate of each polarity, and where a ramp of another rate exists, the
    straight-line extrapolation of theta to zero rate (review D29), all in percent."""
    waveform = read_waveform(path, THRESHOLD_SIGNALS)
    figures = {}
    for polarity, found in crossing_thetas(waveform).items():
        if not found:
            raise BenchError(f"{path}: no {polarity.upper()} ramp")
        if len(found) > 2:
            raise BenchError(f"{path}: {len(found)} {polarity.upper()} ramps, at most 2 are read")
        found.sort()
        slow_rate, slow = found[0]
        figures[f"theta_{polarity}_pct"] = 100 * slow
        if len(found) == 2:
            fast_rate, fast = found[1]
            if fast_rate <= 1.01 * slow_rate:
                raise BenchError(f"{path}: the two {polarity.upper()} ramps have rates {slow_rate:g} and "
                                 f"{fast_rate:g} /s, too close to extrapolate")
            figures[f"theta_{polarity}_fast_pct"] = 100 * fast
            figures[f"theta_{polarity}_zero_pct"] = 100 * (fast_rate * slow - slow_rate * fast) / (fast_rate - slow_rate)
    return figures
