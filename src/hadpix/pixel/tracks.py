import math
from dataclasses import dataclass
from functools import cache

import klayout.db as db

from ..tech import rule_nm
from ..units import to_nm
from .pixel import PORTS, Pixel
from .regions import (CHANNELS, EDGE_RULES, KEEPOUTS, PARTS, PIXEL_UM, REGIONS, FloorplanError, clearance, origin,
                      region)

# NETS
ROWS = ("RR", "RA")                 # one line per row of the array
COLUMNS = ("CRON", "CROFF", "CA")   # one line per column of the array
BENCH_PORTS = ("PD",)               # the photodiode's cathode, brought out only for the benches' photocurrent
GLOBAL_NETS = tuple(port for port in PORTS if port not in BENCH_PORTS)
WIDER = {"VDD": 2}                  # multiples of the layer's minimum width; VPH carries only the photocurrent
REACH_UM = 1.0                      # how far past its region a part's stub may run to meet a line

# Left to right: the amplifier's nets nearest its edge, then the front's, then the logic's. GR goes last,
# furthest from the logic's VIN and VDIFF exits (design review D59).
COLUMN_ORDER = ("CAS", "VDD", "VPH", "PR", "SF", "DCAS", "DIFF", "ON", "OFF", "REFR", "CRON", "CROFF", "CA", "GR")

# LAYERS
WIDTH_RULES = {"met1": "m1.1", "met2": "m2.1", "met3": "m3.1", "met4": "m4.1"}
EDGES = ("left", "bottom", "right", "top")
SIDES = ("left", "right")
ENDS = ("bottom", "top")
CELL = db.Box(0, 0, to_nm(PIXEL_UM), to_nm(PIXEL_UM))


@dataclass(frozen=True)
class ViaRule:
    lower: str
    upper: str
    cut: str                                   # rule of the cut's size
    enclosures: dict[str, tuple[str, str]]     # rules by layer, along the line and across it


# The larger enclosures go across the line, because the band leaves a column only 0.36 um of met2 along it.
VIAS = {
    "via1": ViaRule("met1", "met2", "via.1a", {"met1": ("via.4a", "via.5a"), "met2": ("m2.4", "m2.5")}),
    "via2": ViaRule("met2", "met3", "via2.1a", {"met2": ("via2.4", "via2.5"), "met3": ("m3.4", "m3.4")}),
    "via3": ViaRule("met3", "met4", "via3.1", {"met3": ("via3.4", "via3.5"), "met4": ("m4.3", "m4.3")}),
}


def via_between(first: str, second: str) -> str | None:
    for name, rule in VIAS.items():
        if {first, second} == {rule.lower, rule.upper}:
            return name
    return None


def landing(via: str, layer: str) -> tuple[int, int]:
    """Half the length and half the width, in nm, of a via's landing on one of its layers."""
    rule = VIAS[via]
    along, across = rule.enclosures[layer]
    cut = rule_nm(rule.cut) // 2
    return cut + rule_nm(along), cut + rule_nm(across)


# LINES
@dataclass(frozen=True)
class Segment:
    layer: str
    start: float    # um along the line, from the cell's left or bottom edge
    end: float
    width: float    # um


@dataclass(frozen=True)
class Track:
    """A line inside the cell box, which crosses it as a row or a column."""

    net: str
    direction: str                  # row or column
    position: float                 # um, the centre line: y of a row, x of a column
    segments: tuple[Segment, ...]

    def box(self, start: int, end: int, width: int) -> db.Box:
        low, high = sorted((start, end))
        centre = to_nm(self.position)
        if self.direction == "column":
            return db.Box(centre - width // 2, low, centre + width // 2, high)
        return db.Box(low, centre - width // 2, high, centre + width // 2)

    def vias(self) -> list[tuple[str | None, float, str, str]]:
        """Each change of layer: the via that joins the two layers, if one does, where, and the layers."""
        return [(via_between(first.layer, second.layer), first.end, first.layer, second.layer)
                for first, second in zip(self.segments, self.segments[1:]) if first.layer != second.layer]

    def shapes(self) -> list[tuple[str, db.Box]]:
        found = [(segment.layer, self.box(to_nm(segment.start), to_nm(segment.end), to_nm(segment.width)))
                 for segment in self.segments]
        for via, at, *layers in self.vias():
            if via is None:
                continue
            for layer in layers:
                along, across = landing(via, layer)
                found.append((layer, self.box(to_nm(at) - along, to_nm(at) + along, 2 * across)))
        return found

    def layer_at(self, at: float) -> str | None:
        for segment in self.segments:
            if min(segment.start, segment.end) <= at <= max(segment.start, segment.end):
                return segment.layer
        return None

    def describe(self) -> tuple[str, str, str, str]:
        axis = "y" if self.direction == "row" else "x"
        layers = [self.segments[0].layer]
        for via, at, _, upper in self.vias():
            layers.append(f"{via or 'no via'} at {'x' if axis == 'y' else 'y'} = {at:g}, {upper}")
        widths = ", ".join(dict.fromkeys(f"{segment.width:g}" for segment in self.segments))
        return self.direction, ", ".join(layers), f"{axis} = {self.position:g}", widths


@dataclass(frozen=True)
class EdgeLine:
    """A line on an edge of the cell, half in this cell and half in its mirrored neighbour."""

    net: str
    edge: str       # left, bottom, right or top
    layer: str
    width: float    # um, the whole width across both cells

    def shape(self) -> db.Box:
        half = to_nm(self.width) // 2
        return {"left": db.Box(CELL.left, CELL.bottom, CELL.left + half, CELL.top),
                "bottom": db.Box(CELL.left, CELL.bottom, CELL.right, CELL.bottom + half),
                "right": db.Box(CELL.right - half, CELL.bottom, CELL.right, CELL.top),
                "top": db.Box(CELL.left, CELL.top - half, CELL.right, CELL.top)}[self.edge]

    def describe(self) -> tuple[str, str, str, str]:
        return f"{self.edge} edge", self.layer, "on the edge", f"{self.width:g}"


@dataclass(frozen=True)
class Plate:
    """A layer over the whole cell outside the regions that hold it, joined to its neighbours at every edge."""

    net: str
    layer: str

    def shape(self) -> db.Region:
        plate = db.Region(CELL)
        for planned in REGIONS:
            if self.layer in planned.layers:
                plate -= db.Region(planned.box)
        return plate

    def describe(self) -> tuple[str, str, str, str]:
        held = [planned.name for planned in REGIONS if self.layer in planned.layers]
        return "plate", self.layer, f"the cell outside the region of the {' and '.join(held)}", ""


@dataclass(frozen=True)
class Plan:
    tracks: tuple[Track, ...]
    edges: tuple[EdgeLine, ...] = ()
    plates: tuple[Plate, ...] = ()

    def lines(self) -> tuple:
        return self.plates + self.edges + self.tracks

    def of(self, net: str) -> list:
        return [line for line in self.lines() if line.net == net]

    def nets(self) -> set[str]:
        return {line.net for line in self.lines()}


# THE PLAN
def width(net: str, layer: str) -> float:
    return WIDER.get(net, 1) * rule_nm(WIDTH_RULES[layer]) / 1000


def half_extent(net: str, layer: str, via: str) -> int:
    """Half the widest shape of a column on a layer, in nm: its line or its via's landing."""
    return max(to_nm(width(net, layer)) // 2, landing(via, layer)[1])


def shrunk(name: str, layer: str) -> db.Box:
    """A channel less the layer's clearance on every side."""
    return region(name).box.enlarged(-clearance(layer), -clearance(layer))


def build() -> Plan:
    # row lines on the middle of their band
    rows = []
    for net, layer, band in (("RR", "met1", "rows_met1_met2"), ("RA", "met4", "rows_met3_met4")):
        y = shrunk(band, layer).center().y
        rows.append(Track(net, "row", y / 1000, (Segment(layer, 0.0, PIXEL_UM, width(net, layer)),)))

    # columns: met3 below, met2 above, joined by a via2 as low in the band as met2 allows
    upper, lower, via = "met2", "met3", "via2"
    joint = shrunk("rows_met1_met2", upper).bottom + landing(via, upper)[0]
    first = COLUMN_ORDER[0]
    x = max(shrunk("columns_above", upper).left + to_nm(width(first, upper)) // 2,
            shrunk("columns_below", lower).left + half_extent(first, lower, via))
    columns = []
    for index, net in enumerate(COLUMN_ORDER):
        if index:
            before = COLUMN_ORDER[index - 1]
            x += max(half_extent(before, layer, via) + rule_nm(EDGE_RULES[layer]) + half_extent(net, layer, via)
                     for layer in (upper, lower))
        segments = (Segment(lower, 0.0, joint / 1000, width(net, lower)),
                    Segment(upper, joint / 1000, PIXEL_UM, width(net, upper)))
        columns.append(Track(net, "column", x / 1000, segments))

    return Plan(tracks=tuple(rows + columns), plates=(Plate("VSS", "met5"),))


PLAN = build()


# GEOMETRY
def gap(first: db.Box, second: db.Box) -> float:
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return math.hypot(dx, dy)


def box_text(box: db.Box) -> str:
    return f"{box.left / 1000:g}, {box.bottom / 1000:g} to {box.right / 1000:g}, {box.top / 1000:g}"


def occupants(plan: Plan) -> dict[tuple[str, str], set[str]]:
    """The nets on each edge and layer; a plate holds its layer on every edge."""
    found: dict[tuple[str, str], set[str]] = {}
    for line in plan.edges:
        found.setdefault((line.edge, line.layer), set()).add(line.net)
    for plate in plan.plates:
        for edge in EDGES:
            found.setdefault((edge, plate.layer), set()).add(plate.net)
    return found


# CHECKS
def edge_sharing(plan: Plan) -> list[str]:
    return [f"the {edge} edge carries {' and '.join(sorted(nets))} on {layer}"
            for (edge, layer), nets in sorted(occupants(plan).items()) if len(nets) > 1]


def corners(plan: Plan) -> list[str]:
    held = occupants(plan)
    problems = []
    for layer in sorted({layer for _, layer in held}):
        for side in SIDES:
            for end in ENDS:
                for first in sorted(held.get((side, layer), ())):
                    for second in sorted(held.get((end, layer), ())):
                        if first != second:
                            problems.append(f"{first} on the {side} edge and {second} on the {end} edge short on "
                                            f"{layer} at the corner")
    return problems


def crossings(plan: Plan) -> list[str]:
    held = occupants(plan)
    problems = []
    for track in plan.tracks:
        edges = ENDS if track.direction == "column" else SIDES
        for edge, at in zip(edges, (0.0, PIXEL_UM)):
            layer = track.layer_at(at)
            if layer is None:
                problems.append(f"the {track.net} {track.direction} does not reach the {edge} edge")
            elif held.get((edge, layer)):
                problems.append(f"the {track.net} {track.direction} crosses the {edge} edge on {layer}, which "
                                f"carries {' and '.join(sorted(held[(edge, layer)]))} along it")
    return problems


def interior(plan: Plan) -> list[str]:
    problems = []
    for nets, direction in ((ROWS, "row"), (COLUMNS, "column")):
        for net in nets:
            for line in plan.of(net):
                if isinstance(line, EdgeLine):
                    problems.append(f"{net} lies on the {line.edge} edge, where the mirrored neighbour shares it")
                elif isinstance(line, Plate):
                    problems.append(f"{net} is a plate, which every neighbour shares")
                elif line.direction != direction:
                    problems.append(f"{net} runs as a {line.direction} and must run as a {direction}")
    return problems


def placement(net: str, layer: str, box: db.Box, contained: bool = True) -> list[str]:
    """A shape of a line against the channels of its layer, the parts' regions and the keep-outs."""
    problems = []
    room = db.Region()
    for channel in CHANNELS:
        if layer in channel.layers:
            room.insert(channel.box)
    if contained and not (db.Region(box) - room).is_empty():
        problems.append(f"{net} leaves the channels on {layer} at {box_text(box)}")
    for planned in REGIONS:
        if layer in planned.layers and layer in EDGE_RULES and gap(box, planned.box) < clearance(layer):
            problems.append(f"{net} comes within {clearance(layer)} nm of {planned.name} on {layer} at "
                            f"{box_text(box)}")
    for keepout in KEEPOUTS:
        if layer in keepout.layers and (box & keepout.box).area() > 0:
            problems.append(f"{net} enters the keep-out {keepout.name} on {layer} at {box_text(box)}")
    return problems


def too_narrow(net: str, layer: str, value: float) -> list[str]:
    if layer in WIDTH_RULES and to_nm(value) < rule_nm(WIDTH_RULES[layer]):
        return [f"{net} is {value:g} um wide on {layer}, under {WIDTH_RULES[layer]}"]
    return []


def channels(plan: Plan) -> list[str]:
    problems = []
    for track in plan.tracks:
        for first, second in zip(track.segments, track.segments[1:]):
            if first.end != second.start:
                problems.append(f"{track.net} breaks between {first.end:g} and {second.start:g} um")
        for via, at, lower, upper in track.vias():
            if via is None:
                problems.append(f"{track.net} changes from {lower} to {upper} at {at:g} um, which no single via "
                                "joins")
        for segment in track.segments:
            problems += too_narrow(track.net, segment.layer, segment.width)
        for layer, box in track.shapes():
            problems += placement(track.net, layer, box)
    for line in plan.edges:
        problems += too_narrow(line.net, line.layer, line.width)
        problems += placement(line.net, line.layer, line.shape(), contained=False)
    return problems


def spacing(plan: Plan) -> list[str]:
    shapes = [(index, track.net, layer, box) for index, track in enumerate(plan.tracks)
              for layer, box in track.shapes()]
    shapes += [(len(plan.tracks) + index, line.net, line.layer, line.shape()) for index, line in enumerate(plan.edges)]
    closest: dict[tuple[int, int, str], tuple[float, db.Box, db.Box, str, str]] = {}
    for position, (first, first_net, layer, first_box) in enumerate(shapes):
        for second, second_net, other, second_box in shapes[position + 1:]:
            if first == second or layer != other or layer not in EDGE_RULES:
                continue
            distance = gap(first_box, second_box)
            key = (first, second, layer)
            if distance < rule_nm(EDGE_RULES[layer]) and (key not in closest or distance < closest[key][0]):
                closest[key] = (distance, first_box, second_box, first_net, second_net)
    return [f"{first_net} at {box_text(first_box)} and {second_net} at {box_text(second_box)} are "
            f"{distance / 1000:.3f} um apart on {layer}, under {EDGE_RULES[layer]}"
            for (_, _, layer), (distance, first_box, second_box, first_net, second_net) in closest.items()]


@cache
def drawn() -> dict[tuple[str, str], db.Region]:
    """Each part's shapes, placed at its origin, layer by layer."""
    found = {}
    for part in Pixel().parts().values():
        dx, dy = (to_nm(value) for value in origin(part.name))
        for layer in EDGE_RULES:
            shapes = part.drawing.region(layer)
            if not shapes.is_empty():
                found[(part.name, layer)] = shapes.moved(dx, dy)
    return found


def clear_of_parts(plan: Plan) -> list[str]:
    """The lines against the parts as drawn, which may come closer to a channel than their regions promise."""
    shapes = [(track.net, layer, box) for track in plan.tracks for layer, box in track.shapes()]
    shapes += [(line.net, line.layer, line.shape()) for line in plan.edges]
    problems = []
    for net, layer, box in shapes:
        for (part, drawn_layer), parts in drawn().items():
            if drawn_layer != layer:
                continue
            if not (parts & db.Region(box)).is_empty():
                problems.append(f"{net} overlaps the {part} on {layer} at {box_text(box)}")
                continue
            pairs = db.Region(box).separation_check(parts, rule_nm(EDGE_RULES[layer]))
            if not pairs.is_empty():
                nearest = min(pair.distance() for pair in pairs.each())
                problems.append(f"{net} at {box_text(box)} is {nearest / 1000:.3f} um from the {part} on {layer}, "
                                f"under {EDGE_RULES[layer]}")
    return problems


def global_reset(plan: Plan) -> list[str]:
    return [f"GR runs as a row at y = {track.position:g} um, through the band that VIN, VSF and VDIFF cross"
            for track in plan.tracks if track.net == "GR" and track.direction == "row"]


@cache
def port_nets() -> dict[str, tuple[str, ...]]:
    """The global nets that each part takes as ports, as the pixel's netlist joins them."""
    found = {}
    for instance in Pixel().netlist():
        part = instance.target.name
        if part not in PARTS:
            raise FloorplanError(f"no region is planned for part {part!r}")
        found[part] = tuple(net for net in instance.nets if net in GLOBAL_NETS)
    return found


def pieces(line) -> list[tuple[db.Box, str | None]]:
    """The line's boxes, each with the axis that it runs along, or None for a plate."""
    if isinstance(line, Track):
        axis = "y" if line.direction == "column" else "x"
        return [(line.box(to_nm(segment.start), to_nm(segment.end), to_nm(segment.width)), axis)
                for segment in line.segments]
    if isinstance(line, EdgeLine):
        return [(line.shape(), "y" if line.edge in SIDES else "x")]
    return [(polygon.bbox(), None) for polygon in line.shape().decompose_trapezoids_to_region().each()]


def over(line, part: str) -> bool:
    return any((box & region(name).box).area() > 0 for name in PARTS[part] for box, _ in pieces(line))


def distance(line, part: str) -> float | None:
    """How far, in nm, the line runs beside the part's regions over a common stretch: 0 where it passes over
    one, None where it shares no stretch with any."""
    if over(line, part):
        return 0.0
    nearest = None
    for name in PARTS[part]:
        target = region(name).box
        for box, axis in pieces(line):
            common_x = min(box.right, target.right) - max(box.left, target.left)
            common_y = min(box.top, target.top) - max(box.bottom, target.bottom)
            if axis == "y" and common_y > 0 or axis == "x" and common_x > 0 or axis is None:
                found = gap(box, target)
                nearest = found if nearest is None else min(nearest, found)
    return nearest


def reach(plan: Plan, net: str, part: str) -> float | None:
    found = [value for value in (distance(line, part) for line in plan.of(net)) if value is not None]
    return min(found) if found else None


def paths(plan: Plan) -> list[str]:
    problems = []
    for part, nets in port_nets().items():
        for net in nets:
            nearest = reach(plan, net, part)
            if not plan.of(net):
                problems.append(f"no line of {net} reaches the {part}")
            elif nearest is None:
                problems.append(f"no line of {net} runs beside the {part}")
            elif nearest > to_nm(REACH_UM):
                problems.append(f"{net} runs {nearest / 1000:.2f} um from the {part}, past the reach of "
                                f"{REACH_UM:g} um")
    return problems


def nets(plan: Plan) -> list[str]:
    problems = [f"{net} is a port of the pixel and has no line" for net in GLOBAL_NETS if not plan.of(net)]
    for net in sorted(plan.nets() - set(GLOBAL_NETS)):
        reason = "a port for the benches only" if net in BENCH_PORTS else "no port of the pixel"
        problems.append(f"{net} has a line but is {reason}")
    return problems


CHECKS = {
    "edges": (edge_sharing, "one net per layer on each edge"),
    "corners": (corners, "no layer on a side edge and on the top or bottom edge under two nets"),
    "crossings": (crossings, "each row and column reaches both edges it crosses, on a layer that no edge line "
                             "holds there"),
    "interior": (interior, "RR and RA run as rows, CRON, CROFF and CA as columns, none on an edge"),
    "channels": (channels, "every segment and via landing lies in a channel of its layer, half the layer's "
                           "spacing from the parts' regions and out of the keep-outs"),
    "spacing": (spacing, "the layer's spacing between the shapes of any two lines"),
    "parts": (clear_of_parts, "the layer's spacing between every line and the parts as drawn"),
    "global_reset": (global_reset, "GR runs as no row"),
    "paths": (paths, f"every global port of a part has a line over its region or within {REACH_UM:g} um "
                     "beside it"),
    "nets": (nets, "a line for every global port of the pixel and for no other net"),
}


def check(plan: Plan = PLAN) -> dict[str, list[str]]:
    return {name: function(plan) for name, (function, _) in CHECKS.items()}


# REPORT
def reached(plan: Plan, net: str) -> str:
    found = []
    for part, needed in port_nets().items():
        if net not in needed:
            continue
        nearest = reach(plan, net, part)
        if any(over(line, part) for line in plan.of(net)):
            found.append(f"{part} over")
        else:
            found.append(f"{part} not" if nearest is None else f"{part} {nearest / 1000:.2f}")
    return ", ".join(found)


def report(plan: Plan = PLAN) -> str:
    """The plan's lines and the checks, as Markdown tables, for doc/floorplan.md."""
    lines = ["| Net | Line | Layers | Position (um) | Width (um) | Parts reached (um beside) |",
             "|---|---|---|---|---|---|"]
    for line in plan.lines():
        kind, layers, position, widths = line.describe()
        lines.append(f"| {line.net} | {kind} | {layers} | {position} | {widths} | {reached(plan, line.net)} |")

    lines += ["", "| Check | Problems |", "|---|---|"]
    for name, problems in check(plan).items():
        text = "none" if not problems else "; ".join(problems)
        lines.append(f"| {CHECKS[name][1]} | {text} |")
    return "\n".join(lines) + "\n"
