"""Matched pairs with a common source, cross-coupled over two rows (A B above B A).

Two rows cancel a linear gradient in both directions, which one row cannot do in the direction
across it. The lower row carries A then B and the upper row, drawn mirrored, B then A. Tracks run
in the opposite order in the two rows, so each side's drain and gate wiring has the same length:
where A's drain strips are short in one row, B's are short in the other. Links between the rows
run at the sides, A's on the left and B's on the right, at mirrored positions, and the two rows'
rails are joined there on metal too."""

from dataclasses import dataclass, field

import klayout.db as db

from ..cell import Cell, Instance
from ..device import Mos
from ..draw import TRACK_PITCH, VIA, VIA_END, WIRE, Row
from ..geometry import Drawing
from .mirror import MODELS
from .mos import label_ports

JUMPER_OFFSET = 500


@dataclass(frozen=True)
class Pair(Cell):
    """Devices A and B, each of `fingers` fingers of W/L, split evenly over the two rows."""

    polarity: str
    w: float
    l: float
    fingers: int = 2
    cell_name: str = ""
    unit: Mos = field(init=False, repr=False)

    def __post_init__(self):
        if self.polarity not in MODELS:
            raise ValueError(f"pair polarity '{self.polarity}' is not one of {sorted(MODELS)}")
        if self.fingers < 2 or self.fingers % 2:
            raise ValueError(f"a pair splits its fingers over two rows, so {self.fingers} must be even")
        object.__setattr__(self, "unit", Mos(MODELS[self.polarity], self.w, self.l, self.fingers, 1, "MA"))

    @property
    def rail(self) -> str:
        return "VSS" if self.polarity == "n" else "VDD"

    @property
    def name(self) -> str:
        return self.cell_name or f"{self.polarity}mos_pair_f{self.fingers}_w{self.unit.w_nm}_l{self.unit.l_nm}"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("DA", "DB", "GA", "GB", "S", self.rail)

    # ROWS
    def _side(self, drain: str) -> list[str]:
        """Diffusion nets of one side's fingers in a row, from its outer end to the middle."""
        per_row = self.fingers // 2
        first = drain if per_row % 2 else "S"
        nets = [first]
        for _ in range(per_row):
            nets.append("S" if nets[-1] == drain else drain)
        return nets

    def row_nets(self, left: str, right: str) -> tuple[list[str], list[str]]:
        rail = self.rail
        per_row = self.fingers // 2
        regions = [rail] + self._side("D" + left) + self._side("D" + right)[::-1][1:] + [rail]
        gates = [rail] + ["G" + left] * per_row + ["G" + right] * per_row + [rail]
        return regions, gates

    def netlist(self) -> list[Instance]:
        rail, unit = self.rail, self.unit
        instances = [
            Instance("MA", unit.renamed("MA"), ("DA", "GA", "S", rail)),
            Instance("MB", unit.renamed("MB"), ("DB", "GB", "S", rail)),
        ]

        # a dummy's inner side is the diffusion next to it, at both ends of both rows
        ends: dict[str, int] = {}
        for left, right in (("A", "B"), ("B", "A")):
            regions, _ = self.row_nets(left, right)
            for net in (regions[1], regions[-2]):
                ends[net] = ends.get(net, 0) + 1
        for net, count in sorted(ends.items()):
            dummy = Mos(unit.model, unit.w, unit.l, count, 1, f"MDUMMY{net}")
            instances.append(Instance(f"MDUMMY{net}", dummy, (net, rail, rail, rail)))
        return instances

    # LAYOUT
    def draw(self) -> Drawing:
        rail = self.rail
        left_links, right_links = ["S", "DA", "GA", rail], ["S", "DB", "GB", rail]
        lower_regions, lower_gates = self.row_nets("A", "B")
        upper_regions, upper_gates = self.row_nets("B", "A")
        probe = Row(self.polarity, self.unit.w_nm, self.unit.l_nm, lower_regions, lower_gates, rail)
        left_x = [-JUMPER_OFFSET - index * TRACK_PITCH for index in range(len(left_links))]
        right_x = [probe.length + JUMPER_OFFSET + index * TRACK_PITCH for index in range(len(right_links))]
        span = (left_x[-1] - WIRE // 2 - VIA_END, right_x[-1] + WIRE // 2 + VIA_END)

        # lower row upright, upper row mirrored about its diffusion with its gates facing down
        lower = Row(self.polarity, self.unit.w_nm, self.unit.l_nm, lower_regions, lower_gates, rail,
                    lower=["S", "DA", "DB"], upper=["GA", "GB"], span=span)
        upper = Row(self.polarity, self.unit.w_nm, self.unit.l_nm, upper_regions, upper_gates, rail,
                    lower=["S", "DB", "DA"], upper=["GB", "GA"], span=span)
        drawing = Drawing()
        lower.draw(drawing)
        upper_drawing = Drawing()
        upper.draw(upper_drawing)
        shift = 2 * lower.upper_y[-1] + 2 * TRACK_PITCH  # gate stubs of the two rows face each other
        drawing.place(upper_drawing, 0, shift, {net: net for net in self.ports}, "upper", flip=db.Trans.M0)

        # links between the rows at the sides
        def track(row: Row, net: str, flipped: bool) -> int:
            if net == rail:
                y = row.rail_y
            else:
                y = row.track_y[net] if net in row.track_y else row.upper_y[row.upper.index(net)]
            return shift - y if flipped else y

        for nets, xs in ((left_links, left_x), (right_links, right_x)):
            for net, x in zip(nets, xs):
                low, high = track(lower, net, False), track(upper, net, True)
                drawing.rect("met1", x - WIRE // 2, low - VIA // 2 - VIA_END, x + WIRE // 2,
                             high + VIA // 2 + VIA_END, net)
                for y in (low, high):
                    drawing.rect("via1", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

        for layer in ("hvi", "nwell"):
            drawing.merge_layer(layer)
        label_ports(drawing, self.ports)
        return drawing
