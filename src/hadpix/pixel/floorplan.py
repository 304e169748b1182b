"""The pixel's parts against the regions of the floorplan, and the floorplan's report."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..geometry import Drawing
from ..tech import rule_nm
from ..units import to_nm
from . import tracks
from .pixel import Pixel
from .regions import (CHANNELS, EDGE_RULES, EVERY_LAYER, KEEPOUTS, PARTS, REGIONS, FloorplanError, clearance, origin,
                      region)


# SHARED EDGES
@dataclass(frozen=True)
class SharedEdge:
    region: str
    side: str                      # left, bottom, right or top
    layer: str
    neighbours: tuple[str, ...]    # the other parts' regions or the channels that it faces
    clearance: int                 # nm kept free inside the edge
    band: db.Box                   # the strip inside the edge that the part keeps free


def owner(name: str) -> str:
    for part, names in PARTS.items():
        if name in names:
            return part
    raise FloorplanError(f"no part is planned for region {name!r}")


def closer_than(first: db.Box, second: db.Box, distance: int) -> bool:
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return dx * dx + dy * dy < distance * distance


def facing(box: db.Box, other: db.Box) -> list[str]:
    """The sides of a box that face another box, which does not overlap it."""
    sides = {"left": other.right <= box.left, "bottom": other.top <= box.bottom,
             "right": other.left >= box.right, "top": other.bottom >= box.top}
    return [side for side, faces in sides.items() if faces]


def strip(box: db.Box, side: str, width: int) -> db.Box:
    return {"left": db.Box(box.left, box.bottom, box.left + width, box.top),
            "bottom": db.Box(box.left, box.bottom, box.right, box.bottom + width),
            "right": db.Box(box.right - width, box.bottom, box.right, box.top),
            "top": db.Box(box.left, box.top - width, box.right, box.top)}[side]


def shared_edges(name: str) -> list[SharedEdge]:
    """Every edge of a region, layer by layer, that lies closer than the layer's rule to a region of
    another part. The pixel's outer edges face no part, so they are never shared."""
    planned = region(name)
    part = owner(name)
    found: dict[tuple[str, str], list[str]] = {}
    for other in REGIONS:
        if owner(other.name) == part:
            continue
        for layer in planned.layers:
            if layer not in EDGE_RULES or layer not in other.layers:
                continue
            if not closer_than(planned.box, other.box, rule_nm(EDGE_RULES[layer])):
                continue
            for side in facing(planned.box, other.box):
                found.setdefault((side, layer), []).append(other.name)
    return [SharedEdge(name, side, layer, tuple(neighbours), clearance(layer),
                       strip(planned.box, side, clearance(layer)))
            for (side, layer), neighbours in found.items()]


def channel_edges(name: str) -> list[SharedEdge]:
    """Every edge of a region, layer by layer, that lies closer than the layer's rule to a channel."""
    planned = region(name)
    found: dict[tuple[str, str], list[str]] = {}
    for channel in CHANNELS:
        for layer in planned.layers:
            if layer not in EDGE_RULES or layer not in channel.layers:
                continue
            if not closer_than(planned.box, channel.box, rule_nm(EDGE_RULES[layer])):
                continue
            for side in facing(planned.box, channel.box):
                found.setdefault((side, layer), []).append(channel.name)
    return [SharedEdge(name, side, layer, tuple(neighbours), clearance(layer),
                       strip(planned.box, side, clearance(layer)))
            for (side, layer), neighbours in found.items()]


def entering(edge: SharedEdge, drawing: Drawing, dx: int, dy: int) -> list[db.Box]:
    """The shapes of a part, placed at (dx, dy), that reach into the band of a shared edge."""
    placed = (shape.moved(dx, dy) for shape in drawing.boxes(edge.layer))
    return list(dict.fromkeys(box for box in placed if (box & edge.band).area() > 0))


# PARTS AGAINST THEIR REGIONS
def outside(part: str, drawing: Drawing, names: tuple[str, ...] | None = None) -> list[str]:
    """Every layer group of a part, placed at its origin, that leaves its region, every shape within the
    clearance of a shared edge, and every keep-out that it enters; names, if given, limits the regions
    to those. The drawing's lower left corner is its origin, as a cell's drawing is."""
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
    for name in names or PARTS[part]:
        for edge in shared_edges(name):
            for placed in entering(edge, drawing, dx, dy):
                problems.append(f"{part} draws {edge.layer} at {placed} within {edge.clearance} nm of "
                                f"{name}'s {edge.side} edge, shared with {', '.join(edge.neighbours)}")
    for keepout in KEEPOUTS:
        if part == "capacitors":
            continue
        for layer in keepout.layers:
            for shape in drawing.boxes(layer):
                placed = shape.moved(dx, dy)
                if (placed & keepout.box).area() > 0:
                    problems.append(f"{part} draws {layer} at {placed} inside the keep-out {keepout.name}")
    return problems


def crowding(part: str, drawing: Drawing) -> list[str]:
    """Every shape of a part, placed at its origin, within the clearance of an edge that faces a channel.
    The channels are not the parts' regions, so outside() and the sizing do not see them."""
    dx, dy = (to_nm(value) for value in origin(part))
    problems = []
    for name in PARTS[part]:
        for edge in channel_edges(name):
            for placed in entering(edge, drawing, dx, dy):
                problems.append(f"{part} draws {edge.layer} at {placed} within {edge.clearance} nm of "
                                f"{name}'s {edge.side} edge, which faces {', '.join(edge.neighbours)}")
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
    for channel in CHANNELS:
        lines.append(f"| {channel.name} (channel) | {', '.join(channel.layers)} | {box_text(channel.box)} | | | |")

    lines += edge_table(parts, "Shared edge", "Faces", shared_edges)
    lines += edge_table(parts, "Edge facing a channel", "Channels", channel_edges)
    lines += ["", tracks.report().rstrip("\n")]
    return "\n".join(lines) + "\n"


def deepest(edge: SharedEdge, entered: list[db.Box]) -> str:
    """How close the part comes to the edge, as the distance left between them."""
    box = region(edge.region).box
    gaps = [{"left": shape.left - box.left, "bottom": shape.bottom - box.bottom,
             "right": box.right - shape.right, "top": box.top - shape.top}[edge.side] for shape in entered]
    return f"{max(0, min(gaps)) / 1000:.2f} um inside the edge"


def edge_table(parts: dict, heading: str, facing_heading: str, edges_of) -> list[str]:
    """One row per side of a region whose edges edges_of finds, with what it keeps free and whether the part
    keeps it."""
    lines = ["", f"| {heading} | {facing_heading} | Kept free inside it (um) | Kept |", "|---|---|---|---|"]
    for part, names in PARTS.items():
        drawing = parts[part].drawing
        dx, dy = (to_nm(value) for value in origin(part))
        for name in names:
            sides: dict[str, list[SharedEdge]] = {}
            for edge in edges_of(name):
                sides.setdefault(edge.side, []).append(edge)
            for side, edges in sides.items():
                facing_names = sorted({neighbour for edge in edges for neighbour in edge.neighbours})
                widths = ", ".join(f"{edge.layer} {edge.clearance / 1000:g}" for edge in edges)
                missed = [f"{edge.layer} {len(found)} shapes, {deepest(edge, found)}"
                          for edge in edges if (found := entering(edge, drawing, dx, dy))]
                kept = "yes" if not missed else "no: " + "; ".join(missed)
                lines.append(f"| {name} {side} | {', '.join(facing_names)} | {widths} | {kept} |")
    return lines


def box_text(box: db.Box) -> str:
    return f"{box.left / 1000:.2f}, {box.bottom / 1000:.2f} to {box.right / 1000:.2f}, {box.top / 1000:.2f}"


def overrun(placed: db.Box, planned: db.Box) -> str:
    sides = {"left": planned.left - placed.left, "bottom": planned.bottom - placed.bottom,
             "right": placed.right - planned.right, "top": placed.top - planned.top}
    return "no: " + ", ".join(f"{side} by {amount / 1000:.2f}" for side, amount in sides.items() if amount > 0)


def main(argv=None) -> int:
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
