# Planted import circle for tests/test_imports.py.
import math


def clamp(value):
    return max(value, -math.inf)
