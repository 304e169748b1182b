import tomllib
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"

# the solver options that signoff gives the pixel benches, for the decks that the tests run themselves
BENCH_OPTIONS = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff/pixel.toml").read_text())["spice"]["options"]


@pytest.fixture
def cases() -> Path:
    return CASES
