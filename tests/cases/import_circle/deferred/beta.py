# Planted import circle for tests/test_imports.py.


def scale(value):
    return value / 4


def loop_gain(value):
    import deferred.alpha

    return deferred.alpha.gain(value)
