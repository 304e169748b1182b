# Planted import circle for tests/test_imports.py.
from through_init import LIMIT


def run(value):
    return min(value, LIMIT)
