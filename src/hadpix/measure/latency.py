"""Event latency and photoreceptor overshoot from the latency bench."""

from pathlib import Path

from .waveform import BenchError, find_requests, read_waveform, window

LATENCY_SIGNALS = ("vdd", "rr", "vp", "marker")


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
