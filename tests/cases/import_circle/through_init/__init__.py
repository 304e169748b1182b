# Planted import circle for tests/test_imports.py.
from .helper import clamp
from .core import run

LIMIT = 10
