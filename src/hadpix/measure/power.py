"""Static power of the power bench."""

from pathlib import Path

from .waveform import REQUEST_LINES, BenchError, Waveform, find_requests, read_waveform, window

POWER_SIGNALS = ("vdd", "supply", "photo", "rr", "cron", "croff", "marker")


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
