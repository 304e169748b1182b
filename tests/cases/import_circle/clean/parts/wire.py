# Planted package without an import circle, for tests/test_imports.py.
import klayout.db as db

from ..units import MM

if MM > 0:
    import clean.units


class Wire:
    def __init__(self, length):
        self.box = db.Box(0, 0, int(length * clean.units.MM), 1)
