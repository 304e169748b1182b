"""Closed-loop gain of the differencing amplifier from the gain bench."""

from pathlib import Path

from .waveform import BenchError, read_waveform, window

GAIN_SIGNALS = ("vsf", "vdiff", "marker")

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
