"""Photocurrent levels, window lengths and the operating range of the pixel's range bench."""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

LEVELS = ("1p", "3.16p", "10p", "31.6p", "100p", "316p", "1n", "3.16n", "10n", "31.6n", "100n", "316n",
          "1u", "3.16u", "10u")
PREFIXES = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
COUNTS = ("on_events", "off_events", "wrong_events", "partial_requests")

# 2 ms at 10 pA as in the steps bench, where ss_hot takes 0.94 ms for the ON event, and about six times
# the latency at tt below (3.1 ms for the OFF event at 1 pA)
WINDOW_CHARGE = 20e-15   # C, window = WINDOW_CHARGE / iph
WINDOW_MIN = 0.5e-3      # s, ten times the comparators' latency at 1 nA and above

# The reset switches' junction leakage drifts vdiff towards the ON threshold above room temperature and
# gives background ON events in long windows, so windows stay within 2 ms there (review D8).
WINDOW_MAX_HOT = 2e-3    # s
ROOM = 27.0              # C, the warmest corner at which long windows were run clean

# float() also takes nan, inf and underscores, so every field is matched first
FIELD = re.compile(r"([a-z][a-z0-9_]*)=([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)")
COUNT = re.compile(r"\d+")


class RangeError(Exception):
    pass


@dataclass
class Level:
    name: str
    iph: float
    counts: dict[str, int]

    @property
    def passes(self) -> bool:
        return (self.counts["on_events"] == 1 and self.counts["off_events"] == 1
                and self.counts["wrong_events"] == 0 and self.counts["partial_requests"] == 0)


def current(name: str) -> float:
    return float(name[:-1]) * PREFIXES[name[-1]]


def window(iph: float, temp: float) -> float:
    length = max(WINDOW_CHARGE / iph, WINDOW_MIN)
    if temp > ROOM:
        length = min(length, WINDOW_MAX_HOT)
    return length


def plan(temp: float) -> list[tuple[str, float]]:
    return [(name, window(current(name), temp)) for name in LEVELS]


def decibels(one: float, other: float) -> float:
    """20 log10 of the larger current over the smaller, rounded so that 1p to 100n reads exactly 100."""
    return round(20 * abs(math.log10(one / other)), 3)


# LEVEL FILE

def read_levels(path: str | Path) -> list[Level]:
    """Every level of LEVELS exactly once, in any order, lowest current first on return."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RangeError(f"{path}: cannot read the file ({error.strerror})") from None
    if not "".join(lines).strip():
        raise RangeError(f"{path}: the file is empty")

    levels = {}
    failed = []
    for number, line in enumerate(lines, start=1):
        where = f"{path} line {number}"
        fields = line.split()
        if not fields:
            raise RangeError(f"{where}: the line is blank")
        name = fields[0]
        if name not in LEVELS:
            raise RangeError(f"{where}: {name!r} is not one of the levels {', '.join(LEVELS)}")
        if name in levels or name in failed:
            raise RangeError(f"{where}: level {name} is given twice")
        if len(fields) > 1 and fields[1] == "failed":
            failed.append(name)
            print(f"range: level {name} failed: {' '.join(fields[2:]) or 'no reason given'}", file=sys.stderr)
            continue
        levels[name] = Level(name, current(name), read_counts(fields[1:], where))

    missing = [name for name in LEVELS if name not in levels and name not in failed]
    if missing:
        raise RangeError(f"{path}: no result for level {', '.join(missing)}")
    if failed:
        raise RangeError(f"{path}: the simulation of level {', '.join(failed)} failed")
    return sorted(levels.values(), key=lambda level: level.iph)


def read_counts(fields: list[str], where: str) -> dict[str, int]:
    values = {}
    for field in fields:
        match = FIELD.fullmatch(field)
        if not match:
            raise RangeError(f"{where}: {field!r} is not a figure written as name=number")
        name, text = match.groups()
        if name in values:
            raise RangeError(f"{where}: {name} is given twice")
        values[name] = text

    counts = {}
    for name in COUNTS:
        if name not in values:
            raise RangeError(f"{where}: no {name}")
        if not COUNT.fullmatch(values[name]):
            raise RangeError(f"{where}: {name} is {values[name]}, not a count")
        counts[name] = int(values[name])
    return counts


# BAND

def widest_band(levels: list[Level]) -> tuple[Level, Level] | None:
    """Lowest and highest level of the run of passing levels that spans the most levels, and of two equal
    runs the lower. Runs are compared by count, because 3.16 makes equal half-decade runs differ in dB."""
    best = None
    start = None
    for index, level in enumerate(levels + [None]):
        if level is not None and level.passes:
            if start is None:
                start = index
            continue
        if start is not None:
            if best is None or index - start > best[1] - best[0] + 1:
                best = (start, index - 1)
            start = None
    return None if best is None else (levels[best[0]], levels[best[1]])


def range_figures(path: str | Path) -> dict[str, float]:
    levels = read_levels(path)
    for level in levels:
        if not level.passes:
            counts = ", ".join(f"{name} {level.counts[name]}" for name in COUNTS)
            print(f"range: level {level.name} fails ({counts})", file=sys.stderr)

    band = widest_band(levels)
    if band is None:
        print("range: no level gives exactly one event of the right sign for each step, so the range is 0 dB",
              file=sys.stderr)
        return {"range_db": 0.0}
    low, high = band
    return {"range_db": decibels(low.iph, high.iph), "range_low_pa": low.iph * 1e12, "range_high_na": high.iph * 1e9}


# COMMAND LINE

USAGE = "usage: span.py plan TEMP | span.py figures [--file PATH]"


def command(arguments: list[str]) -> list[str]:
    if len(arguments) == 2 and arguments[0] == "plan":
        try:
            temp = float(arguments[1])
        except ValueError:
            raise RangeError(f"temperature {arguments[1]!r} is not a number, {USAGE}") from None
        if not math.isfinite(temp):
            raise RangeError(f"temperature {arguments[1]!r} is not a number, {USAGE}")
        return [f"{name} {length:.4g}" for name, length in plan(temp)]

    if arguments[:1] == ["figures"] and len(arguments) in (1, 3):
        if len(arguments) == 3:
            if arguments[1] != "--file":
                raise RangeError(USAGE)
            path = Path(arguments[2])
        else:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise RangeError("SIGNOFF_DIR is not set")
            path = Path(folder) / "levels.txt"
        return [f"{name} = {value:.6g}" for name, value in range_figures(path).items()]

    raise RangeError(USAGE)


def main(argv: list[str] | None = None) -> int:
    arguments = sys.argv[1:] if argv is None else list(argv)
    try:
        lines = command(arguments)
    except RangeError as error:
        print(f"range: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0
