# Planted import circle for tests/test_imports.py.
try:
    from .first import START
except ImportError:
    START = 0


def offset():
    return START
