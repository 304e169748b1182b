"""Static power of the power bench: two held readings, and the largest average on the way to each trip point.

Every reading is the pixel's power at iph. The ramps move the light, so the photocurrent's own power is taken at
the light of reading A, which is iph, throughout: VPH times the light's departure from it is left out."""

from dataclasses import replace
from pathlib import Path

from .waveform import REQUEST_LINES, BenchError, Waveform, find_requests, read_waveform, value_at, window

POWER_SIGNALS = ("vdd", "supply", "photo", "rr", "cron", "croff", "marker", "ramps", "light")
AVERAGE = 10e-6      # s; each ramp reading is the largest average over this long
REQUEST_OUT = 0.9    # of VDD; a request line below it ends a ramp reading


def window_average(waveform: Waveform, power: list[float], label: str, inside) -> float:
    first, last = window(waveform, label, inside)
    times = waveform.times
    area = sum((times[index + 1] - times[index]) * (power[index] + power[index + 1]) / 2
               for index in range(first, last))
    return area / (times[last] - times[first])


def largest_average(times: list[float], power: list[float], first: int, last: int, span: float) -> float:
    """Largest mean of power over any span-long stretch of times[first] to times[last], by trapezoids."""
    if times[last] - times[first] < span:
        raise BenchError(f"{times[last] - times[first]:g} s to average, {span:g} s are needed")
    area = [0.0]
    for index in range(first, last):
        area.append(area[-1] + (times[index + 1] - times[index]) * (power[index] + power[index + 1]) / 2)
    stretch = times[first:last + 1]
    return max((area[index] - value_at(stretch, area, time - span)) / span
               for index, time in enumerate(stretch) if time - span >= stretch[0])


def ramp_reading(waveform: Waveform, power: list[float], label: str, inside) -> float:
    """The largest average from the ramp's start to the last point before a request line falls below
    REQUEST_OUT of VDD."""
    ramps = replace(waveform, signals={**waveform.signals, "marker": waveform.signals["ramps"]})
    first, last = window(ramps, label, inside)
    signals = waveform.signals
    out = [index for index in range(first, last + 1)
           if any(signals[name][index] < REQUEST_OUT * signals["vdd"][index] for name in REQUEST_LINES)]
    if not out:
        raise BenchError(f"{waveform.path}: no request on ramp {label}, so the light never reached the trip point")
    if out[0] == first:
        raise BenchError(f"{waveform.path}: a request is out at the start of ramp {label}")
    try:
        return largest_average(waveform.times, power, first, out[0] - 1, AVERAGE)
    except BenchError as error:
        raise BenchError(f"{waveform.path}: ramp {label}: {error}") from None


def power_figures(path: str | Path) -> dict[str, float]:
    waveform = read_waveform(path, POWER_SIGNALS)

    # the held readings mean nothing if the pixel fired before the ramps
    start, _ = window(replace(waveform, signals={**waveform.signals, "marker": waveform.signals["ramps"]}),
                      "up", lambda value: value > 0.5)
    held = replace(waveform, times=waveform.times[:start + 1],
                   signals={name: values[:start + 1] for name, values in waveform.signals.items()})
    for name in REQUEST_LINES:
        requests, partials = find_requests(held, name)
        if requests or partials:
            raise BenchError(f"{path}: {name} has {len(requests)} requests and {partials} partial "
                             "requests before the ramps, so the held readings are not static")

    # ngspice gives the current into the + terminal, so the delivered current is its negative; VPH is at VDD
    signals = waveform.signals
    iph = window_average(waveform, signals["light"], "A", lambda value: value > 0.5)
    power = [vdd * (-supply - photo - (light - iph)) * 1e9
             for vdd, supply, photo, light
             in zip(signals["vdd"], signals["supply"], signals["photo"], signals["light"])]

    reset = window_average(waveform, power, "A", lambda value: value > 0.5)
    threshold = window_average(waveform, power, "B", lambda value: value < -0.5)
    on_trip = ramp_reading(waveform, power, "up", lambda value: value > 0.5)
    off_trip = ramp_reading(waveform, power, "down", lambda value: value < -0.5)
    return {"reset_nw": reset, "threshold_nw": threshold, "on_trip_nw": on_trip, "off_trip_nw": off_trip,
            "trip_nw": max(on_trip, off_trip), "static_nw": max(reset, threshold, on_trip, off_trip)}
