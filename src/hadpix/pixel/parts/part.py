"""What the pixel's parts share: the sizing's design, one instance per finger and junction areas."""

from dataclasses import dataclass, field

from ...cell import Cell
from ...device import Mos
from ..sizing.design import Design, from_sizes, junctions


@dataclass(frozen=True)
class Part(Cell):
    design: Design = field(default_factory=from_sizes)

    @property
    def split_fingers(self) -> bool:
        return True

    def parameters(self, device) -> str:
        return junctions(device) if isinstance(device, Mos) else ""

    def draw(self):
        raise NotImplementedError(f"{self.name} is not drawn yet")
