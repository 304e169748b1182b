"""Event counts and static power from the pixel's ngspice waveforms."""

import os
import re
import sys
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

STEPS_SIGNALS = ("vdd", "rr", "cron", "croff", "marker")
POWER_SIGNALS = ("vdd", "supply", "photo", "rr", "cron", "croff", "marker")
GAIN_SIGNALS = ("vsf", "vdiff", "marker")
LATENCY_SIGNALS = ("vdd", "rr", "vp", "marker")
THRESHOLD_SIGNALS = ("vdd", "rr", "cron", "croff", "marker")
COUNT_SIGNALS = ("vdd", "rr", "cron", "croff", "marker", "rst", "vdiff")
COUNT_EVENTS_MIN = 10
DEAD_FRACTION_MAX = 0.05   # temporal contrast times dead time, as a share of the count theta (review D4)
REQUEST_LINES = ("rr", "cron", "croff")

# float() also takes nan, inf and underscores, so every field is matched first
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class BenchError(Exception):
    pass


@dataclass
class Waveform:
    path: Path
    times: list[float]
    signals: dict[str, list[float]]


@dataclass
class Request:
    start: float
    end: float


# WAVEFORM FILE

def read_waveform(path: str | Path, names: tuple[str, ...]) -> Waveform:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot read the file ({error.strerror})") from None
    if not text.strip():
        raise BenchError(f"{path}: the file is empty")

    times = []
    columns = [[] for _ in names]
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{path} line {number}"
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise BenchError(f"{where}: {len(fields)} fields, expected {2 * len(names)}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise BenchError(f"{where}: {field!r} is not a number")
        values = [float(field) for field in fields]

        time = values[0]
        if any(value != time for value in values[0::2]):
            raise BenchError(f"{where}: the time columns differ")
        if times and time < times[-1]:
            raise BenchError(f"{where}: time goes back from {times[-1]:g} to {time:g}")
        times.append(time)
        for column, value in zip(columns, values[1::2]):
            column.append(value)

    if len(times) < 2:
        raise BenchError(f"{path}: {len(times)} point, at least 2 are needed")
    return Waveform(path, times, dict(zip(names, columns)))


def value_at(times: list[float], values: list[float], time: float) -> float:
    index = bisect_right(times, time)
    if index == 0:
        return values[0]
    if index == len(times):
        return values[-1]
    fraction = (time - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


# REQUESTS

def crossing(times: list[float], margins: list[float], index: int) -> float:
    before, after = margins[index - 1], margins[index]
    return times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)


def find_requests(waveform: Waveform, name: str) -> tuple[list[Request], int]:
    """Full-swing requests on an active-low line, and the number of partial swings."""
    times = waveform.times
    vdd = waveform.signals["vdd"]
    line = waveform.signals[name]
    above_high = [value - 2 * supply / 3 for value, supply in zip(line, vdd)]
    above_low = [value - supply / 3 for value, supply in zip(line, vdd)]

    requests = []
    partials = 0
    state = "unarmed"
    start = 0.0
    for index in range(len(times)):
        if state == "unarmed":
            if above_high[index] > 0:
                state = "armed"
        elif state == "asserted":
            if above_high[index] > 0:
                requests.append(Request(start, crossing(times, above_high, index)))
                state = "armed"
        elif above_low[index] < 0:
            start = crossing(times, above_low, index)
            state = "asserted"
        elif above_high[index] > 0:
            if state == "swing":
                partials += 1
            state = "armed"
        else:
            state = "swing"

    if state == "swing":
        partials += 1
    if state == "asserted":
        requests.append(Request(start, times[-1]))
    return requests, partials


SLACK = 1e-9   # s; a column request follows RA, but interpolation can place its start just before the row's


def holds(request: Request, time: float) -> bool:
    return request.start - SLACK <= time <= request.end


# STEPS BENCH

def steps_figures(path: str | Path) -> dict[str, float]:
    waveform = read_waveform(path, STEPS_SIGNALS)
    marker = waveform.signals["marker"]
    if not any(value > 0.5 for value in marker):
        raise BenchError(f"{path}: no ON window (marker > 0.5)")
    if not any(value < -0.5 for value in marker):
        raise BenchError(f"{path}: no OFF window (marker < -0.5)")

    found = {name: find_requests(waveform, name) for name in REQUEST_LINES}
    rows = found["rr"][0]
    columns = {"on": found["cron"][0], "off": found["croff"][0]}
    partials = sum(count for _, count in found.values())

    # EVENTS BY POLARITY AND WINDOW
    counts = {"on": 0, "off": 0}
    wrong = 0
    for row in rows:
        polarities = [polarity for polarity, requests in columns.items()
                      if any(holds(row, column.start) for column in requests)]
        level = value_at(waveform.times, marker, row.start)
        window = "on" if level > 0.5 else "off" if level < -0.5 else None
        if len(polarities) == 1 and polarities[0] == window:
            counts[window] += 1
        else:
            wrong += 1
    wrong += max(counts["on"] - 1, 0) + max(counts["off"] - 1, 0)

    # COLUMN REQUESTS WITHOUT A ROW REQUEST
    for requests in columns.values():
        wrong += sum(1 for column in requests if not any(holds(row, column.start) for row in rows))

    figures = {
        "on_events": counts["on"],
        "off_events": counts["off"],
        "wrong_events": wrong,
        "partial_requests": partials,
    }

    # HIGHEST LOW LEVEL, how well the pull-downs sink the pull-ups
    lows = [lowest(waveform, name, request) for name in REQUEST_LINES for request in found[name][0]]
    if lows:
        figures["request_low_v"] = max(lows)
    return figures


def lowest(waveform: Waveform, name: str, request: Request) -> float:
    values = [value for time, value in zip(waveform.times, waveform.signals[name])
              if request.start <= time <= request.end]
    if not values:
        raise BenchError(f"{waveform.path}: the {name} request at {request.start:g} s holds no point")
    return min(values)


# POWER BENCH

def window(waveform: Waveform, label: str, inside) -> tuple[int, int]:
    """First and last point of the one stretch where the marker is inside the window."""
    indices = [index for index, value in enumerate(waveform.signals["marker"]) if inside(value)]
    if not indices:
        raise BenchError(f"{waveform.path}: no window {label}")
    if len(indices) < 2:
        raise BenchError(f"{waveform.path}: window {label} has 1 point, at least 2 are needed")
    first, last = indices[0], indices[-1]
    if last - first + 1 != len(indices):
        raise BenchError(f"{waveform.path}: window {label} is split in two or more parts")
    if waveform.times[last] == waveform.times[first]:
        raise BenchError(f"{waveform.path}: window {label} has no duration")
    return first, last


def window_average(waveform: Waveform, power: list[float], label: str, inside) -> float:
    first, last = window(waveform, label, inside)
    times = waveform.times
    area = sum((times[index + 1] - times[index]) * (power[index] + power[index + 1]) / 2
               for index in range(first, last))
    return area / (times[last] - times[first])


def power_figures(path: str | Path) -> dict[str, float]:
    waveform = read_waveform(path, POWER_SIGNALS)

    # the readings mean nothing if the pixel fired during the record
    for name in REQUEST_LINES:
        requests, partials = find_requests(waveform, name)
        if requests or partials:
            raise BenchError(f"{path}: {name} has {len(requests)} requests and {partials} partial "
                             "requests, so the readings are not static")

    # ngspice gives the current into the + terminal, so the delivered current is its negative
    signals = waveform.signals
    power = [vdd * (-supply - photo) * 1e9
             for vdd, supply, photo in zip(signals["vdd"], signals["supply"], signals["photo"])]

    reset = window_average(waveform, power, "A", lambda value: value > 0.5)
    threshold = window_average(waveform, power, "B", lambda value: value < -0.5)
    return {"reset_nw": reset, "threshold_nw": threshold, "static_nw": max(reset, threshold)}


# GAIN BENCH

GAIN_WINDOW_MAX = 0.5e-3   # s, so that the leakage drift at 85 C stays small against the steps (review D8)


def gain_figures(path: str | Path) -> dict[str, float]:
    """Magnitude of the change of vdiff over the change of vsf across each window, and their mean, in
    which a drift that adds the same to both windows cancels."""
    waveform = read_waveform(path, GAIN_SIGNALS)
    times, vsf, vdiff = waveform.times, waveform.signals["vsf"], waveform.signals["vdiff"]
    gains, lengths = {}, {}
    for label, inside in (("up", lambda value: value > 0.5), ("down", lambda value: value < -0.5)):
        first, last = window(waveform, label, inside)
        lengths[label] = times[last] - times[first]
        if lengths[label] > GAIN_WINDOW_MAX:
            raise BenchError(f"{path}: window {label} lasts {lengths[label] * 1e6:g} us, more than "
                             f"{GAIN_WINDOW_MAX * 1e6:g} us")
        step = vsf[last] - vsf[first]
        if abs(step) < 1e-6:
            raise BenchError(f"{path}: vsf moves by {step * 1e6:.3g} uV in window {label}, which gives no gain")
        gains[label] = abs((vdiff[last] - vdiff[first]) / step)
    if abs(lengths["up"] - lengths["down"]) > 0.01 * max(lengths.values()):
        raise BenchError(f"{path}: windows of {lengths['up'] * 1e6:g} and {lengths['down'] * 1e6:g} us, "
                         "so the drift does not cancel")
    return {"gain_up": gains["up"], "gain_down": gains["down"], "closed_loop": (gains["up"] + gains["down"]) / 2}


# LATENCY BENCH

def latency_figures(path: str | Path) -> dict[str, float]:
    """From each step, marked by its window's first point, to the first full-swing fall of RR inside the
    window; and the photoreceptor's overshoot after the rise."""
    waveform = read_waveform(path, LATENCY_SIGNALS)
    times = waveform.times
    requests, _ = find_requests(waveform, "rr")
    figures = {}
    for label, inside in (("on", lambda value: value > 0.5), ("off", lambda value: value < -0.5)):
        first, last = window(waveform, label, inside)
        step = times[first]
        starts = [request.start for request in requests if step <= request.start <= times[last]]
        if not starts:
            raise BenchError(f"{path}: no full-swing request on rr in window {label}")
        event = min(starts)
        figures[f"latency_{label}_us"] = (event - step) * 1e6

        # the peak is taken before the event, because the reset's kick on vsf reaches vp through Msf
        if label == "on":
            vp = waveform.signals["vp"]
            rise = vp[last] - vp[first]
            if rise <= 0:
                raise BenchError(f"{path}: vp does not rise after the ON step ({rise * 1e3:.3g} mV)")
            peak = max(value for time, value in zip(times[first:last + 1], vp[first:last + 1]) if time <= event)
            figures["overshoot_pct"] = 100 * max(0.0, peak - vp[last]) / rise
    figures["latency_us"] = max(figures["latency_on_us"], figures["latency_off_us"])
    return figures


# THRESHOLD BENCH

@dataclass
class Ramp:
    start: float
    end: float
    rate: float   # signed temporal contrast, 1/s


def ramps(waveform: Waveform) -> list[Ramp]:
    """Every stretch where the marker holds a signed ramp rate; the rate is read at the stretch's middle."""
    times, marker = waveform.times, waveform.signals["marker"]
    found = []
    first = None
    for index, value in enumerate(marker + [0.0]):
        inside = abs(value) > 0.5
        if inside and first is None:
            first = index
        elif not inside and first is not None:
            last = index - 1
            if times[last] == times[first]:
                raise BenchError(f"{waveform.path}: the ramp at {times[first]:g} s has no duration")
            middle = (times[first] + times[last]) / 2
            found.append(Ramp(times[first], times[last], value_at(times, marker, middle)))
            first = None
    return found


def polarity_of(row: Request, columns: dict[str, list[Request]]) -> str | None:
    polarities = [polarity for polarity, requests in columns.items()
                  if any(holds(row, column.start) for column in requests)]
    return polarities[0] if len(polarities) == 1 else None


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


# COUNT BENCH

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


# COMMAND LINE

BENCHES = {"steps": steps_figures, "power": power_figures, "gain": gain_figures, "latency": latency_figures,
           "threshold": threshold_figures, "count": count_figures}


def waveform_path(arguments: list[str]) -> tuple[str, Path]:
    usage = f"usage: events.py {'|'.join(BENCHES)} [--file PATH]"
    if len(arguments) not in (1, 3) or (len(arguments) == 3 and arguments[1] != "--file"):
        raise BenchError(usage)
    bench = arguments[0]
    if bench not in BENCHES:
        raise BenchError(f"unknown bench {bench!r}, {usage}")
    if len(arguments) == 3:
        return bench, Path(arguments[2])

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    return bench, Path(folder) / f"{bench}.txt"


def main(argv: list[str] | None = None) -> int:
    arguments = sys.argv[1:] if argv is None else list(argv)
    try:
        bench, path = waveform_path(arguments)
        figures = BENCHES[bench](path)
    except BenchError as error:
        print(f"events: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        text = f"{value:.6g}" if isinstance(value, float) else str(value)
        print(f"{name} = {text}")
    return 0
