# Planted package without an import circle, for tests/test_imports.py.
import os

from . import parts
from .parts.wire import Wire


class Board:
    def wires(self):
        from .units import MM

        return [Wire(MM * len(os.sep)), parts.Wire(MM)]
