# Planted import circle for tests/test_imports.py.
from .beta import scale


def gain(value):
    return scale(value) * 2
