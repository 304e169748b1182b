"""C1 and C2 of the differencing amplifier in one array of identical units, inside a ring of dummy units."""

from dataclasses import dataclass

from ...cell import Instance
from ...device import MimCap
from ...geometry import Drawing
from ...primitives.cap_array import DUMMY, ENCLOSURE, STRAP, TAB, VIA2, VIA3, CapArray, top_plate
from ...primitives.mos import label_ports
from ...tech import rule_nm
from ...units import half
from ..sizing import sizes
from .part import Part

STRAP3 = 600          # met3 between neighbouring bottom plates, kept clear of the met4 straps
STRAP3_OFFSET = 450   # a vertical strap's distance from the plate's left edge, so that it keeps met3.3c
                      # from the horizontal strap that leaves the next plate's lower left corner


@dataclass(frozen=True)
class Capacitors(Part):
    """Top plates on VIN, the floating amplifier input; bottom plates on VSF (C1) and VDIFF (C2). The
    dummies' plates are tied together and to VSS, except the middle dummy of the bottom row, whose plates
    both belong to VIN and carry it down to met2.

    The transistors lie under the array, so it keeps to met3 and met4: neighbouring bottom plates of
    one net are joined by met3 straps, the top plates by met4 straps, and each of VIN, VSF and VDIFF
    reaches met2 once, through a via2 in a unit's tab."""

    @property
    def name(self) -> str:
        return "capacitors"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("VIN", "VSF", "VDIFF", "VSS")

    @property
    def array(self) -> CapArray:
        rows, columns = sizes.ARRAY_SHAPE
        placement = ["B" * columns for _ in range(rows)]
        middle = list(placement[rows // 2])
        middle[columns // 2] = "A"
        placement[rows // 2] = "".join(middle)
        return CapArray((("C2", 1), ("C1", self.design.units_c1)), unit=self.design.unit_um,
                        placement=tuple(placement))

    def nets(self) -> list[list[str]]:
        """Bottom-plate net of every unit, row 0 at the bottom."""
        names = {"C1": "VSF", "C2": "VDIFF", DUMMY: "VSS"}
        grid = [[names[net] for net in row] for row in self.array.grid()]
        grid[0][self.drop_column] = "VIN"
        return grid

    @property
    def drop_column(self) -> int:
        return len(self.array.grid()[0]) // 2

    def netlist(self) -> list[Instance]:
        d = self.design
        unit = d.unit_um
        dummies = sum(row.count("VSS") for row in self.nets())
        return [
            Instance("C1", d.unit_array(d.units_c1), ("VIN", "VSF")),
            Instance("C2", d.unit, ("VIN", "VDIFF")),
            Instance("CDUMMY", MimCap("cap_mim_m3_1", unit, unit, dummies, "CDUMMY"), ("VSS", "VSS")),
            Instance("CDROP", MimCap("cap_mim_m3_1", unit, unit, 1, "CDROP"), ("VIN", "VIN")),
        ]

    # DRAWING
    def draw(self) -> Drawing:
        array = self.array
        grid = self.nets()
        rows, columns = len(grid), len(grid[0])
        drawing = Drawing()
        middle = self.drop_column
        landings = {(0, middle), (1, middle), (rows // 2, middle)}
        for r in range(rows):
            for c in range(columns):
                self._unit(drawing, array, grid, r, c, (r, c) in landings)
        self._bottom_straps(drawing, array, grid)
        self._top_straps(drawing, array, grid)
        label_ports(drawing, self.ports, layers={"VIN": "met2", "VSF": "met2", "VDIFF": "met2", "VSS": "met3"})
        return drawing

    def _unit(self, drawing: Drawing, array: CapArray, grid, r: int, c: int, landing: bool) -> None:
        u = array.record.w_nm
        px, py = array.pitch
        net = grid[r][c]
        tied = net in ("VSS", "VIN") and not (r > 0 and net == "VIN")
        x0, y0 = c * px, r * py
        cx, cy = x0 + ENCLOSURE, y0 + TAB
        drawing.rect("met3", x0, y0, x0 + u + 2 * ENCLOSURE, cy + u + ENCLOSURE, net)
        drawing.rect("capm", cx, cy, cx + u, cy + u)

        inset = top_plate(drawing, cx, cy, u, net if tied else "VIN")

        # a dummy's top plate tied to its own bottom plate by a via3 in the tab
        vy = y0 + rule_nm("m3.4")
        if tied:
            vx = x0 + rule_nm("via3.5")
            drawing.rect("via3", vx, vy, vx + VIA3, vy + VIA3)
            m4 = rule_nm("m4.3")
            drawing.rect("met4", vx - m4, vy - m4, vx + VIA3 + m4, cy + inset + STRAP, net)

        # landing: a via2 in the tab's middle onto a met2 pad
        if landing:
            x = x0 + ENCLOSURE + half(u)
            drawing.rect("via2", x - VIA2 // 2, vy, x + VIA2 // 2, vy + VIA2)
            enclosure = rule_nm("via2.5")
            drawing.rect("met2", x - VIA2 // 2 - enclosure, vy - enclosure, x + VIA2 // 2 + enclosure,
                         vy + VIA2 + enclosure, net)

    def _bottom_straps(self, drawing: Drawing, array: CapArray, grid) -> None:
        """met3 between neighbours of one net, near the plates' lower left corners, clear of the met4 straps."""
        rows, columns = len(grid), len(grid[0])
        u = array.record.w_nm
        px, py = array.pitch
        width = u + 2 * ENCLOSURE
        height = TAB + u + ENCLOSURE
        for r in range(rows):
            for c in range(columns):
                net = grid[r][c]
                if net not in ("VSF", "VSS"):
                    continue
                x0, y0 = c * px, r * py
                if c + 1 < columns and grid[r][c + 1] == net:
                    drawing.rect("met3", x0 + width - 5, y0, x0 + px + 5, y0 + STRAP3, net)
                if r + 1 < rows and grid[r + 1][c] == net:
                    x = x0 + STRAP3_OFFSET
                    drawing.rect("met3", x, y0 + height - 5, x + STRAP3, y0 + py + 5, net)

    def _top_straps(self, drawing: Drawing, array: CapArray, grid) -> None:
        """met4 between the top plates of VIN, including the drop in the bottom row."""
        rows, columns = len(grid), len(grid[0])
        u = array.record.w_nm
        px, py = array.pitch
        inset = rule_nm("capm.4") - rule_nm("m4.3")

        def on_vin(r, c):
            return grid[r][c] in ("VSF", "VDIFF") or (r, c) == (0, self.drop_column)

        for r in range(rows):
            for c in range(columns):
                if not on_vin(r, c):
                    continue
                cx, cy = c * px + ENCLOSURE, r * py + TAB
                if c + 1 < columns and on_vin(r, c + 1) and r > 0:
                    y = cy + half(u - STRAP)
                    drawing.rect("met4", cx + u - inset, y, cx + px + inset, y + STRAP, "VIN")
                if r + 1 < rows and on_vin(r + 1, c):
                    x = cx + half(u - STRAP)
                    drawing.rect("met4", x, cy + u - inset, x + STRAP, cy + py + inset, "VIN")
