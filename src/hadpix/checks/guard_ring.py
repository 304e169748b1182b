"""Guard-ring check: the tap is one closed ring whose hole holds the guarded box."""

import klayout.db as db

from .enclosure import CheckError


def ring_faults(tap: db.Region, guarded: db.Box) -> list[str]:
    if tap.is_empty():
        raise CheckError("there is no tap to form a ring")
    if guarded.empty():
        raise CheckError("there is no box to guard")
    merged = tap.merged()
    around = [p for p in merged.each() if p.bbox().contains(guarded.p1) and p.bbox().contains(guarded.p2)]
    if not around:
        return [f"no tap polygon reaches around {guarded}"]
    faults = []
    for polygon in around:
        holes = [db.Polygon(list(polygon.each_point_hole(h))) for h in range(polygon.holes())]
        inside = [hole for hole in holes if (db.Region(guarded) - db.Region(hole)).is_empty()]
        if not holes:
            faults.append(f"the ring at {polygon.bbox()} is open: it has no hole")
        elif not inside:
            faults.append(f"the ring at {polygon.bbox()} does not hold {guarded} in its hole")
        else:
            return []
    return faults
