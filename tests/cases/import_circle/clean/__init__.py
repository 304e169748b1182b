# Planted package without an import circle, for tests/test_imports.py.
from .board import Board
