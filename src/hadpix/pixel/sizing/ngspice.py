"""Runs ngspice decks in their own folders and reads the figures they print as 'name = value'."""

import re
import shutil
import subprocess
from pathlib import Path

from .corners import SizingError

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FAILURES = ("error", "failed", "no convergence", "singular matrix", "timestep too small")
TIMEOUT = 600


def parse(output: str, expected: list[str]) -> dict[str, float]:
    """Every expected figure exactly once, each a plain number; anything else fails."""
    figures: dict[str, float] = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if not NUMBER.match(text):
            raise SizingError(f"ngspice printed '{text}' for {name}, which is not a number")
        if name in figures:
            raise SizingError(f"ngspice printed {name} twice")
        figures[name] = float(text)
    missing = [name for name in expected if name not in figures]
    if missing:
        raise SizingError(f"ngspice printed no value for {', '.join(missing)}")
    return figures


def run(deck: str, folder: Path, expected: list[str]) -> dict[str, float]:
    """One ngspice run, one thread, in a folder of its own."""
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise SizingError(f"ngspice did not finish {folder / 'deck.sp'} in {TIMEOUT} s") from error
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        raise SizingError(f"ngspice failed on {folder / 'deck.sp'} (exit {result.returncode}); see {folder / 'run.log'}")
    for line in output.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in FAILURES) and "ikr too small" not in lowered:
            raise SizingError(f"ngspice reported '{line.strip()}' in {folder / 'deck.sp'}")
    return parse(output, expected)
