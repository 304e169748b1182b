# Planted import circle for tests/test_imports.py.
from . import second

START = 1


def run():
    return second.step(START)
