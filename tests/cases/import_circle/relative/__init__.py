# Planted import circle for tests/test_imports.py.
