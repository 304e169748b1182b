"""Current mirrors 1:N with unit devices interdigitated in one row and dummies at both ends."""

from dataclasses import dataclass, field

from ..cell import Cell, Instance
from ..device import Mos
from ..draw import Row, centroid_order
from ..geometry import Drawing
from .mos import label_ports

MODELS = {"n": "nfet_g5v0d10v5", "p": "pfet_g5v0d10v5"}
FINGERS_PER_UNIT = 2  # source, drain, source: neighbouring units share a source


@dataclass(frozen=True)
class Mirror(Cell):
    """Reference of `units` unit devices, output of ratio × units. A unit is two fingers of W/L."""

    polarity: str
    w: float
    l: float
    ratio: int = 1
    units: int = 1
    cell_name: str = ""
    unit: Mos = field(init=False, repr=False)

    def __post_init__(self):
        if self.polarity not in MODELS:
            raise ValueError(f"mirror polarity '{self.polarity}' is not one of {sorted(MODELS)}")
        for what, count in (("ratio", self.ratio), ("units", self.units)):
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise ValueError(f"{self.polarity}mos_mirror: {what} = {count!r} must be a whole number of at least 1, "
                                 f"because the mirror is built from whole unit devices")
        object.__setattr__(self, "unit", Mos(MODELS[self.polarity], self.w, self.l, FINGERS_PER_UNIT, 1, "MUNIT"))

    @property
    def rail(self) -> str:
        return "VSS" if self.polarity == "n" else "VDD"

    @property
    def name(self) -> str:
        return self.cell_name or (f"{self.polarity}mos_mirror_1x{self.ratio}_u{self.units}"
                                  f"_w{self.unit.w_nm}_l{self.unit.l_nm}")

    @property
    def ports(self) -> tuple[str, ...]:
        return ("IN", "OUT", self.rail)

    def order(self) -> list[str]:
        return centroid_order({"IN": self.units, "OUT": self.units * self.ratio})

    def netlist(self) -> list[Instance]:
        unit, rail = self.unit, self.rail
        reference = Mos(unit.model, unit.w, unit.l, FINGERS_PER_UNIT * self.units, 1, "MREF")
        output = Mos(unit.model, unit.w, unit.l, FINGERS_PER_UNIT * self.units * self.ratio, 1, "MOUT")
        dummy = Mos(unit.model, unit.w, unit.l, 1, 1, "MDUMMY")
        return [
            Instance("MREF", reference, ("IN", "IN", rail, rail)),
            Instance("MOUT", output, ("OUT", "IN", rail, rail)),
            Instance("MDUMMY1", dummy, (rail, rail, rail, rail)),
            Instance("MDUMMY2", dummy, (rail, rail, rail, rail)),
        ]

    def draw(self) -> Drawing:
        rail = self.rail
        regions, gates = [rail, rail], [rail]
        for drain in self.order():
            gates += ["IN", "IN"]
            regions += [drain, rail]
        gates.append(rail)
        regions.append(rail)
        drawing = Drawing()
        Row(self.polarity, self.unit.w_nm, self.unit.l_nm, regions, gates, rail, lower=["OUT", "IN"]).draw(drawing)
        label_ports(drawing, self.ports)
        return drawing
