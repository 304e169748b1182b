# Planted package without an import circle, for tests/test_imports.py.
import math

MM = math.prod([1000])
