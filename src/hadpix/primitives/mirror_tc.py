"""Mirror test cells: a 1:1 and a 1:4 mirror of one polarity side by side, sharing the rail."""

from dataclasses import dataclass

from ..cell import Instance
from .mirror import Mirror
from .testcell import SideBySide


@dataclass(frozen=True)
class MirrorTestCell(SideBySide):
    polarity: str
    w: float = 2.0
    l: float = 2.0

    @property
    def mirrors(self) -> tuple[Mirror, Mirror]:
        return (Mirror(self.polarity, self.w, self.l, ratio=1, units=2),
                Mirror(self.polarity, self.w, self.l, ratio=4, units=1))

    @property
    def rail(self) -> str:
        return self.mirrors[0].rail

    @property
    def name(self) -> str:
        return f"{self.polarity}mos_mirror_tc"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("IN1", "OUT1", "IN4", "OUT4", self.rail)

    def netlist(self) -> list[Instance]:
        one, four = self.mirrors
        return [Instance("MIRROR1", one, ("IN1", "OUT1", self.rail)),
                Instance("MIRROR4", four, ("IN4", "OUT4", self.rail))]
