"""Enclosure of one layer's shapes by another's, from the drawn geometry."""

import klayout.db as db


class CheckError(ValueError):
    """The check had nothing to judge, so it cannot pass."""


def enclosure_faults(outer: db.Region, inner: db.Region, value_nm: int) -> list[str]:
    """Every place where outer encloses inner by less than value_nm, or leaves part of it out."""
    if inner.is_empty():
        raise CheckError("the enclosed layer is empty")
    if outer.is_empty():
        raise CheckError("the enclosing layer is empty")
    faults = []
    for polygon in (inner - outer).each():
        faults.append(f"not enclosed at {polygon.bbox()}")
    for pair in outer.enclosing_check(inner, value_nm).each():
        faults.append(f"enclosure {pair.distance()} nm < {value_nm} nm at {pair.bbox()}")
    return faults
