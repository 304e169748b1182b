"""Pair test cells: pairs of 2 and 4 fingers per side of one polarity, sharing the rail."""

from dataclasses import dataclass

from ..cell import Instance
from .pair import Pair
from .testcell import SideBySide


@dataclass(frozen=True)
class PairTestCell(SideBySide):
    polarity: str
    w: float = 2.0
    l: float = 2.0

    @property
    def pairs(self) -> tuple[Pair, Pair]:
        return (Pair(self.polarity, self.w, self.l, fingers=2), Pair(self.polarity, self.w, self.l, fingers=4))

    @property
    def rail(self) -> str:
        return self.pairs[0].rail

    @property
    def name(self) -> str:
        return f"{self.polarity}mos_pair_tc"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("DA2", "DB2", "GA2", "GB2", "S2", "DA4", "DB4", "GA4", "GB4", "S4", self.rail)

    def netlist(self) -> list[Instance]:
        return [Instance(f"PAIR{pair.fingers}", pair,
                         tuple(f"{port}{pair.fingers}" for port in pair.ports[:-1]) + (self.rail,))
                for pair in self.pairs]
