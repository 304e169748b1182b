"""Regions of the 40 um pixel, in um from its lower left corner, and the check of the parts against them."""

from dataclasses import dataclass

import klayout.db as db

from ..geometry import Drawing
from ..units import to_nm

PIXEL_UM = 40.0
EDGE_UM = 0.5   # kept free on every side for the shared supply and bias lines, drawn at half width

DEVICE_LAYERS = ("nwell", "diff", "tap", "poly", "li", "met1", "met2", "hvi")
CAPACITOR_LAYERS = ("met3", "capm", "met4")
EVERY_LAYER = DEVICE_LAYERS + CAPACITOR_LAYERS + ("met5",)


@dataclass(frozen=True)
class Region:
    name: str
    layers: tuple[str, ...]
    box_um: tuple[float, float, float, float]
    holds: str

    @property
    def box(self) -> db.Box:
        return db.Box(*(to_nm(value) for value in self.box_um))


# The photodiode's corner holds nothing above it, the transistors share the rest on li to met2, and the
# capacitor array and the two single capacitors lie on met3 and met4 over them. Two areas of devices
# or of capacitors never overlap, and nothing overlaps the photodiode. The front starts 0.05 um past the
# photodiode's region, where Mpr's n-well, 0.96 um inside the front's left edge, keeps nwell.8's 2.0 um
# from the photodiode's well; the logic takes the rest of the band beside the photodiode.
REGIONS = (
    Region("photodiode", EVERY_LAYER, (0.5, 0.5, 16.0, 16.0), "13.5 um n-well, its n-tap and the p-tap ring"),
    Region("front", DEVICE_LAYERS, (16.05, 0.5, 28.2, 16.5), "Mfb, Mn, Mcas, Mpr, Msf, Mb2"),
    Region("front_capacitor", CAPACITOR_LAYERS, (16.05, 0.5, 28.2, 15.7), "C_f"),
    Region("logic", DEVICE_LAYERS, (28.2, 0.5, 39.5, 16.5), "Mr, Mgr, the starved NAND, inverters and pull-downs"),
    Region("logic_capacitor", CAPACITOR_LAYERS, (28.2, 0.5, 39.5, 15.7), "C_refr"),
    Region("amplifier", DEVICE_LAYERS, (0.5, 17.0, 39.5, 39.5), "Mdp, MONp, MOFFp, Mdpc, Mdnc, Mdn, MONn, MOFFn"),
    Region("capacitors", CAPACITOR_LAYERS, (0.66, 17.04, 39.34, 39.34), "C1, C2 and the dummy ring, 5 x 9 units"),
)

# the capacitor array's landings on met2 (a via2 in a unit's tab), which the amplifier leaves free: VIN under
# the middle dummy of the bottom row, VSF under the C1 unit above it, VDIFF under C2 in the middle
KEEPOUTS = (
    Region("vin_landing", ("met2",), (19.5, 16.9, 20.5, 17.6), "VIN's via2 to met2"),
    Region("vsf_landing", ("met2",), (19.5, 21.5, 20.5, 22.3), "VSF's via2 to met2"),
    Region("vdiff_landing", ("met2",), (19.5, 26.2, 20.5, 27.0), "VDIFF's via2 to met2"),
)

# which regions a part must lie in, layer group by layer group
PARTS = {
    "photodiode": ("photodiode",),
    "front": ("front", "front_capacitor"),
    "amplifier": ("amplifier",),
    "logic": ("logic", "logic_capacitor"),
    "capacitors": ("capacitors",),
}


class FloorplanError(ValueError):
    pass


def region(name: str) -> Region:
    for candidate in REGIONS + KEEPOUTS:
        if candidate.name == name:
            return candidate
    raise FloorplanError(f"no region named {name!r}")


def overlaps() -> list[tuple[str, str]]:
    """Pairs of regions that share area on a layer; the floorplan allows none."""
    found = []
    for index, first in enumerate(REGIONS):
        for second in REGIONS[index + 1:]:
            if set(first.layers) & set(second.layers) and (first.box & second.box).area() > 0:
                found.append((first.name, second.name))
    return found


def origin(part: str) -> tuple[float, float]:
    """Where the part's lower left corner goes: the lower left corner of its first region."""
    if part not in PARTS:
        raise FloorplanError(f"no region is planned for part {part!r}")
    box = region(PARTS[part][0]).box_um
    return box[0], box[1]


def outside(part: str, drawing: Drawing, names: tuple[str, ...] | None = None) -> list[str]:
    """Every layer group of a part, placed at its origin, that leaves its region, and every keep-out that
    it enters; names, if given, limits the regions to those. The drawing's lower left corner is its origin,
    as a cell's drawing is."""
    dx, dy = (to_nm(value) for value in origin(part))
    problems = []
    for name in names or PARTS[part]:
        if name not in PARTS[part]:
            raise FloorplanError(f"{name} is not one of {part}'s regions")
        planned = region(name)
        box = drawing.bbox(planned.layers)
        if box.empty():
            problems.append(f"{part} draws nothing on {', '.join(planned.layers)}, which {name} is planned for")
            continue
        placed = box.moved(dx, dy)
        if not planned.box.contains(placed.p1) or not planned.box.contains(placed.p2):
            problems.append(f"{part} on {', '.join(planned.layers)} spans {placed}, outside {name} {planned.box}")
    for keepout in KEEPOUTS:
        if part == "capacitors":
            continue
        for layer in keepout.layers:
            for shape in drawing.boxes(layer):
                placed = shape.moved(dx, dy)
                if (placed & keepout.box).area() > 0:
                    problems.append(f"{part} draws {layer} at {placed} inside the keep-out {keepout.name}")
    return problems


# REPORT
def report(parts: dict) -> str:
    """The regions against the parts' boxes, as a Markdown table, for doc/floorplan.md."""
    lines = [
        "<!-- Generated by hadpix.pixel.floorplan (python -m hadpix.pixel.floorplan); do not edit -->",
        "",
        "| Region | Layers | Box (um) | Part's box (um) | Free in the region (um2) | Fits |",
        "|---|---|---|---|---|---|",
    ]
    for part, names in PARTS.items():
        drawing = parts[part].drawing
        dx, dy = (to_nm(value) for value in origin(part))
        for name in names:
            planned = region(name)
            box = drawing.bbox(planned.layers)
            if box.empty():
                raise FloorplanError(f"{part} draws nothing on {', '.join(planned.layers)}, which {name} is planned for")
            placed = box.moved(dx, dy)
            inside = planned.box.contains(placed.p1) and planned.box.contains(placed.p2)
            free = f"{(planned.box.area() - placed.area()) / 1e6:.0f}" if inside else "none"
            fits = "yes" if inside else overrun(placed, planned.box)
            layers = "every layer" if planned.layers == EVERY_LAYER else ", ".join(planned.layers)
            lines.append(f"| {name} | {layers} | {box_text(planned.box)} | {box_text(placed)} | {free} | {fits} |")
    for keepout in KEEPOUTS:
        lines.append(f"| {keepout.name} (kept free) | {', '.join(keepout.layers)} | {box_text(keepout.box)} | | | |")
    return "\n".join(lines) + "\n"


def box_text(box: db.Box) -> str:
    return f"{box.left / 1000:.2f}, {box.bottom / 1000:.2f} to {box.right / 1000:.2f}, {box.top / 1000:.2f}"


def overrun(placed: db.Box, planned: db.Box) -> str:
    sides = {"left": planned.left - placed.left, "bottom": planned.bottom - placed.bottom,
             "right": placed.right - planned.right, "top": placed.top - planned.top}
    return "no: " + ", ".join(f"{side} by {amount / 1000:.2f}" for side, amount in sides.items() if amount > 0)


def main(argv=None) -> int:
    import argparse
    import sys
    from pathlib import Path
    from .pixel import Pixel

    parser = argparse.ArgumentParser(prog="python -m hadpix.pixel.floorplan")
    parser.add_argument("--output", type=Path, default=Path("build/doc/floorplan.md"))
    args = parser.parse_args(argv)
    cells = {cell.name: cell for cell in Pixel().parts().values()}
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(report(cells))
    print(f"floorplan: wrote {args.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
