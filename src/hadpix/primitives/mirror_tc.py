"""Mirror test cells: a 1:1 and a 1:4 mirror of one polarity side by side, sharing the rail."""

from dataclasses import dataclass

from ..cell import Cell, Instance
from ..geometry import Drawing
from .mirror import Mirror
from .mos import label_ports

GAP = 1000  # between the two mirrors' outlines


@dataclass(frozen=True)
class MirrorTestCell(Cell):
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

    def draw(self) -> Drawing:
        drawing = Drawing()
        x = 0
        rails = []
        for instance in self.netlist():
            child = instance.target.draw()
            box = child.bbox()
            dx = x - box.left
            drawing.place(child, dx, 0, dict(zip(instance.target.ports, instance.nets)), instance.name)
            rails.append([b.moved(dx, 0) for b in child.boxes("met2", instance.target.rail)][0])
            x = box.right + dx + GAP

        # join the rails and cover both rows with one well and one marker
        left, right = rails
        drawing.rect("met2", left.right - 5, left.bottom, right.left + 5, left.top, self.rail)
        for layer in ("hvi", "nwell"):
            drawing.merge_layer(layer)
        label_ports(drawing, self.ports)
        return drawing
