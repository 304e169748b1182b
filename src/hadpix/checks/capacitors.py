"""Capacitor-array checks on the drawn shapes: group centroids and the dummy ring."""

from dataclasses import dataclass

import klayout.db as db

from .enclosure import CheckError


@dataclass(frozen=True)
class Centroid:
    group: str
    dx: int   # nm from the array centre
    dy: int
    units: int


def unit_groups(drawing, nets) -> dict[str, list[db.Box]]:
    """The capm rectangles over each net's met3 bottom plates."""
    capm = drawing.boxes("capm")
    if not capm:
        raise CheckError("the drawing holds no capm")
    groups = {}
    for net in nets:
        plates = drawing.region("met3", net)
        groups[net] = [box for box in capm if (db.Region(box) - plates).is_empty()]
        if not groups[net]:
            raise CheckError(f"group {net} has no capm over its bottom plates")
    return groups


def centroid_faults(drawing, groups, pitch: tuple[int, int]) -> tuple[list[Centroid], list[str]]:
    """Each group's area centroid against the centre of all capm, within half a pitch each way."""
    capm = drawing.boxes("capm")
    if not capm:
        raise CheckError("the drawing holds no capm")
    everything = db.Box()
    for box in capm:
        everything += box
    centre = everything.center()
    centroids, faults = [], []
    for net, boxes in unit_groups(drawing, groups).items():
        area = sum(box.area() for box in boxes)
        x = sum(box.center().x * box.area() for box in boxes) / area
        y = sum(box.center().y * box.area() for box in boxes) / area
        found = Centroid(net, round(x - centre.x), round(y - centre.y), len(boxes))
        centroids.append(found)
        if abs(found.dx) > pitch[0] / 2 or abs(found.dy) > pitch[1] / 2:
            faults.append(f"{net}: centroid {found.dx} nm, {found.dy} nm from the centre, "
                          f"more than half the pitch {pitch[0]} nm by {pitch[1]} nm")
    return centroids, faults


def dummy_ring_faults(drawing, dummy: str) -> list[str]:
    """Every position on the array's outer rows and columns holds a unit on the dummy net."""
    capm = drawing.boxes("capm")
    if not capm:
        raise CheckError("the drawing holds no capm")
    xs = sorted({box.left for box in capm})
    ys = sorted({box.bottom for box in capm})
    if len(xs) < 3 or len(ys) < 3:
        raise CheckError(f"an array of {len(xs)} by {len(ys)} positions has no inside to ring")
    plates = drawing.region("met3", dummy)
    at = {(box.left, box.bottom): box for box in capm}
    faults = []
    for x in xs:
        for y in ys:
            if x not in (xs[0], xs[-1]) and y not in (ys[0], ys[-1]):
                continue
            box = at.get((x, y))
            if box is None:
                faults.append(f"no unit at the edge position ({x}, {y})")
            elif not (db.Region(box) - plates).is_empty():
                faults.append(f"the edge unit at ({x}, {y}) is not on {dummy}")
    return faults
