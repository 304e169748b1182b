# Planted import circle for tests/test_imports.py.
from .third import offset


def step(value):
    return value + offset()
