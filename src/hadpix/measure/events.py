"""Figures of the pixel benches from their ngspice waveforms, as `benches/events.py BENCH` prints them."""

import os
import sys
from pathlib import Path

from .count import count_figures
from .gain import gain_figures
from .latency import latency_figures
from .power import power_figures
from .steps import steps_figures
from .threshold import threshold_figures
from .waveform import BenchError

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
