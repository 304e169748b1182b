"""Waveforms that the pixel benches write, and the request lines and marker windows read from them."""

import re
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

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


def polarity_of(row: Request, columns: dict[str, list[Request]]) -> str | None:
    polarities = [polarity for polarity, requests in columns.items()
                  if any(holds(row, column.start) for column in requests)]
    return polarities[0] if len(polarities) == 1 else None


# MARKER WINDOWS AND RAMPS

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
