"""Event counts and request levels of the steps bench."""

from pathlib import Path

from .waveform import REQUEST_LINES, BenchError, Request, Waveform, find_requests, holds, read_waveform, value_at

STEPS_SIGNALS = ("vdd", "rr", "cron", "croff", "marker")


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
