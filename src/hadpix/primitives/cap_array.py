"""Arrays of identical cap_mim_m3_1 units: common-centroid groups inside a ring of dummy units.

Every group's top plates join the common node TOP on met4, and each group's bottom plates (met3)
join its own port through met2 lines under the columns and met1 buses below the array. Each unit
has the same plate with a tab on its lower side that carries the via2 to its line, so every capm
sees the same surroundings. A dummy ties its top plate to its own bottom plate with a via3 in the
tab, so the dummies add no capacitance to TOP, which in the pixel is the floating amplifier input."""

from dataclasses import dataclass, field
from math import atan2, hypot

from ..cell import Cell, Instance
from ..device import MimCap
from ..geometry import Drawing
from ..tech import rule_nm
from ..units import half
from .mos import label_ports

DUMMY = "DUMMY"
FILLER = "D"

# SIZES (nm)
ENCLOSURE = rule_nm("capm.3")
VIA2 = rule_nm("via2.1a")
VIA3 = rule_nm("via3.1")
TAB = rule_nm("capm.8") + VIA2 + rule_nm("m3.4")      # plate below the capm, room for a via2 or via3
PLATE_GAP = rule_nm("capm.2b")
LINE = VIA2 + 2 * rule_nm("via2.4")                    # met2 line under a column
LINE_PITCH = LINE + rule_nm("m2.2")
STRAP = 1000                                           # met4 between top plates
EXIT = 400                                             # met4 from TOP out of the array
BUS_PITCH = 400


def top_plate(drawing: Drawing, x: int, y: int, side: int, net: str) -> int:
    """A square capm's via3 array, centred, under a met4 pad on net; gives the pad's inset from the capm."""
    margin = rule_nm("capm.4")
    pitch = VIA3 + rule_nm("via3.2")
    count = (side - 2 * margin - VIA3) // pitch + 1
    start = half(side - (count - 1) * pitch - VIA3)
    for i in range(count):
        for j in range(count):
            vx, vy = x + start + i * pitch, y + start + j * pitch
            drawing.rect("via3", vx, vy, vx + VIA3, vy + VIA3)
    inset = margin - rule_nm("m4.3")
    drawing.rect("met4", x + inset, y + inset, x + side - inset, y + side - inset, net)
    return inset


def grid_for(total: int, centre: bool) -> tuple[int, int]:
    """Smallest near-square grid that holds a number of units, odd by odd where a group needs a centre."""
    best = None
    for rows in range(1, total + 1):
        for cols in range(rows, total + 1):
            if rows * cols < total:
                continue
            key = (max(rows, cols), rows * cols, centre and not (rows % 2 and cols % 2), cols - rows)
            if best is None or key < best[0]:
                best = (key, (rows, cols))
            break
    return best[1]


def centroid_placement(counts: list[int]) -> tuple[str, ...]:
    """Rows (top first) of group letters A, B, ... and D for fillers, each group's centroid at the centre."""
    total = sum(counts)
    odd = sorted((i for i, n in enumerate(counts) if n % 2), key=lambda i: counts[i])
    rows, cols = grid_for(total, bool(odd))
    grid = [[FILLER] * cols for _ in range(rows)]
    mid_r, mid_c = (rows - 1) / 2, (cols - 1) / 2

    def partner(cell):
        return (rows - 1 - cell[0], cols - 1 - cell[1])

    cells = sorted(((r, c) for r in range(rows) for c in range(cols)),
                   key=lambda rc: (round(hypot(rc[0] - mid_r, rc[1] - mid_c), 6), atan2(rc[0] - mid_r, rc[1] - mid_c)))
    pairs, seen, centre_cell = [], set(), None
    for cell in cells:
        if cell in seen:
            continue
        other = partner(cell)
        seen |= {cell, other}
        if other == cell:
            centre_cell = cell
        else:
            pairs.append((cell, other))

    need = [n // 2 for n in counts]
    if odd and centre_cell is not None:
        grid[centre_cell[0]][centre_cell[1]] = chr(65 + odd.pop(0))
    while odd:
        first, second = pairs.pop(0)
        grid[first[0]][first[1]] = chr(65 + odd.pop(0))
        if odd:
            grid[second[0]][second[1]] = chr(65 + odd.pop(0))

    # deal the symmetric pairs, the group furthest behind its share first, to spread the groups
    given = [0] * len(counts)
    for _ in range(sum(need)):
        group = max((g for g in range(len(counts)) if given[g] < need[g]),
                    key=lambda g: ((need[g] - given[g]) / need[g], -g))
        first, second = pairs.pop(0)
        grid[first[0]][first[1]] = grid[second[0]][second[1]] = chr(65 + group)
        given[group] += 1
    return tuple("".join(row) for row in reversed(grid))


@dataclass(frozen=True)
class CapArray(Cell):
    """groups: (port, units) for each group; unit: capm side in um; placement: optional rows of
    letters (A for the first group, D for a filler), top row first, for the inner grid."""

    groups: tuple[tuple[str, int], ...]
    unit: float = 3.5
    placement: tuple[str, ...] | None = None
    cell_name: str = ""
    record: MimCap = field(init=False, repr=False)

    def __post_init__(self):
        names = [name for name, _ in self.groups]
        if not self.groups or len(set(names)) != len(names) or any(n < 1 for _, n in self.groups):
            raise ValueError("a capacitor array needs groups with distinct names and at least one unit each")
        if "TOP" in names or DUMMY in names:
            raise ValueError(f"group names TOP and {DUMMY} are taken by the array")
        object.__setattr__(self, "record", MimCap("cap_mim_m3_1", self.unit, self.unit, 1, "CUNIT"))
        placement = self.placement or centroid_placement([n for _, n in self.groups])
        for index, (name, count) in enumerate(self.groups):
            drawn = sum(row.count(chr(65 + index)) for row in placement)
            if drawn != count:
                raise ValueError(f"placement holds {drawn} units of {name}, not {count}")
        allowed = {chr(65 + i) for i in range(len(self.groups))} | {FILLER}
        if len({len(row) for row in placement}) != 1 or set("".join(placement)) - allowed:
            raise ValueError(f"placement rows must be equal and hold only {sorted(allowed)}")
        object.__setattr__(self, "placement", tuple(placement))

    @property
    def name(self) -> str:
        counts = "_".join(str(n) for _, n in self.groups)
        return self.cell_name or f"mim_array_{counts}_u{self.record.w_nm}"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("TOP",) + tuple(name for name, _ in self.groups) + (DUMMY,)

    # GRID WITH THE DUMMY RING, ROW 0 AT THE BOTTOM
    def grid(self) -> list[list[str]]:
        inner = [list(row) for row in reversed(self.placement)]
        cols = len(inner[0]) + 2
        nets = {chr(65 + i): name for i, (name, _) in enumerate(self.groups)}
        nets[FILLER] = DUMMY
        grid = [[DUMMY] * cols]
        grid += [[DUMMY] + [nets[ch] for ch in row] + [DUMMY] for row in inner]
        grid.append([DUMMY] * cols)
        return grid

    def netlist(self) -> list[Instance]:
        grid = self.grid()
        instances = []
        for name, _ in self.groups:
            count = sum(row.count(name) for row in grid)
            instances.append(Instance(f"C{name}", MimCap("cap_mim_m3_1", self.unit, self.unit, count, name),
                                      ("TOP", name)))
        dummies = sum(row.count(DUMMY) for row in grid)
        instances.append(Instance("CDUMMY", MimCap("cap_mim_m3_1", self.unit, self.unit, dummies, DUMMY),
                                  (DUMMY, DUMMY)))
        return instances

    @property
    def pitch(self) -> tuple[int, int]:
        u = self.record.w_nm
        return (u + 2 * ENCLOSURE + PLATE_GAP, u + ENCLOSURE + TAB + PLATE_GAP)

    def draw(self) -> Drawing:
        grid = self.grid()
        rows, cols = len(grid), len(grid[0])
        u = self.record.w_nm
        px, py = self.pitch
        nets = [name for name, _ in self.groups] + [DUMMY]
        drawing = Drawing()

        # one line per net present in a column, centred under the capm
        lines: dict[tuple[int, str], int] = {}
        for c in range(cols):
            present = [net for net in nets if any(grid[r][c] == net for r in range(rows))]
            centre = c * px + ENCLOSURE + half(u)
            for k, net in enumerate(present):
                lines[(c, net)] = centre + (2 * k - len(present) + 1) * LINE_PITCH // 2

        for r in range(rows):
            for c in range(cols):
                self._unit(drawing, grid, r, c, lines[(c, grid[r][c])])
        self._top_straps(drawing, grid)
        self._bottom_routes(drawing, grid, lines)
        layers = {"TOP": "met4", **{net: "met1" for net in nets}}
        label_ports(drawing, self.ports, layers=layers)
        return drawing

    def _unit(self, drawing: Drawing, grid, r: int, c: int, line_x: int) -> None:
        u = self.record.w_nm
        px, py = self.pitch
        net = grid[r][c]
        x0, y0 = c * px, r * py
        cx, cy = x0 + ENCLOSURE, y0 + TAB
        drawing.rect("met3", x0, y0, x0 + u + 2 * ENCLOSURE, cy + u + ENCLOSURE, net)
        drawing.rect("capm", cx, cy, cx + u, cy + u)

        inset = top_plate(drawing, cx, cy, u, "TOP" if net != DUMMY else DUMMY)

        # tab: via2 down to the column's line, and for a dummy a via3 up to its own top plate
        vy = y0 + rule_nm("m3.4")
        drawing.rect("via2", line_x - VIA2 // 2, vy, line_x + VIA2 // 2, vy + VIA2)
        if net == DUMMY:
            vx = x0 + rule_nm("via3.5")
            drawing.rect("via3", vx, vy, vx + VIA3, vy + VIA3)
            m4 = rule_nm("m4.3")
            drawing.rect("met4", vx - m4, vy - m4, vx + VIA3 + m4, cy + inset + STRAP, DUMMY)

    def _top_straps(self, drawing: Drawing, grid) -> None:
        """TOP pads joined to their neighbours, and one strap out through a gap at the top."""
        rows, cols = len(grid), len(grid[0])
        u = self.record.w_nm
        px, py = self.pitch
        inset = rule_nm("capm.4") - rule_nm("m4.3")
        for r in range(rows):
            for c in range(cols):
                if grid[r][c] == DUMMY:
                    continue
                cx, cy = c * px + ENCLOSURE, r * py + TAB
                if c + 1 < cols and grid[r][c + 1] != DUMMY:
                    y = cy + half(u - STRAP)
                    drawing.rect("met4", cx + u - inset, y, cx + px + inset, y + STRAP, "TOP")
                if r + 1 < rows and grid[r + 1][c] != DUMMY:
                    x = cx + half(u - STRAP)
                    drawing.rect("met4", x, cy + u - inset, x + STRAP, cy + py + inset, "TOP")

        # the top-most TOP unit of the middle column leaves through the gap on its right
        c = cols // 2 - (0 if cols % 2 else 1)
        r = max(r for r in range(rows) if grid[r][c] != DUMMY)
        cx, cy = c * px + ENCLOSURE, r * py + TAB
        gap_x = c * px + u + 2 * ENCLOSURE + half(PLATE_GAP)
        y = cy + half(u - EXIT)
        drawing.rect("met4", cx + u - inset - STRAP, y, gap_x + half(EXIT), y + EXIT, "TOP")
        drawing.rect("met4", gap_x - half(EXIT), y, gap_x + half(EXIT), rows * py + PLATE_GAP, "TOP")

    def _bottom_routes(self, drawing: Drawing, grid, lines: dict) -> None:
        """Column lines on met2 from the top unit down to each net's met1 bus below the array."""
        rows = len(grid)
        px, py = self.pitch
        nets = [name for name, _ in self.groups] + [DUMMY]
        bus_y = {net: -PLATE_GAP - index * BUS_PITCH for index, net in enumerate(nets)}
        via1, m1 = rule_nm("via.1a"), rule_nm("via.4a")
        spans: dict[str, list[int]] = {}
        for (c, net), x in lines.items():
            top = max(r for r in range(rows) if grid[r][c] == net) * py + rule_nm("m3.4") + VIA2 + rule_nm("via2.5")
            bottom = bus_y[net] - via1 // 2 - rule_nm("m2.5")
            drawing.rect("met2", x - LINE // 2, bottom, x + LINE // 2, top, net)
            drawing.rect("via1", x - via1 // 2, bus_y[net] - via1 // 2, x + via1 // 2, bus_y[net] + via1 // 2)
            spans.setdefault(net, []).append(x)
        for net, xs in spans.items():
            half_bus = via1 // 2 + m1
            end = via1 // 2 + rule_nm("via.5a")
            drawing.rect("met1", min(xs) - end, bus_y[net] - half_bus, max(xs) + end, bus_y[net] + half_bus, net)
