"""C1 and C2 of the differencing amplifier in one array of identical units, inside a ring of dummy units."""

from dataclasses import dataclass

from ...cell import Instance
from ...device import MimCap
from .. import sizes
from .part import Part


@dataclass(frozen=True)
class Capacitors(Part):
    """Top plates on VIN, the floating amplifier input; bottom plates on VSF (C1) and VDIFF (C2). The
    dummies' plates are tied together and to VSS."""

    @property
    def name(self) -> str:
        return "capacitors"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("VIN", "VSF", "VDIFF", "VSS")

    def dummies(self) -> int:
        rows, columns = sizes.ARRAY_SHAPE
        return (rows + 2) * (columns + 2) - rows * columns

    def netlist(self) -> list[Instance]:
        d = self.design
        unit = d.unit_um
        return [
            Instance("C1", d.unit_array(d.units_c1), ("VIN", "VSF")),
            Instance("C2", d.unit, ("VIN", "VDIFF")),
            Instance("CDUMMY", MimCap("cap_mim_m3_1", unit, unit, self.dummies(), "CDUMMY"), ("VSS", "VSS")),
        ]
