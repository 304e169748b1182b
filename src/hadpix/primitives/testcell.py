"""Test cells that place primitives side by side, with their rails joined on met2."""

from ..cell import Cell, Instance
from ..geometry import Drawing
from .mos import label_ports

GAP = 1000  # between neighbouring outlines


class SideBySide(Cell):
    """Subclasses give name, ports, rail and netlist(); the members sit left to right in that order."""

    rail: str

    def draw(self) -> Drawing:
        drawing = Drawing()
        x = 0
        previous_rails = None
        for instance in self.netlist():
            child = instance.target.draw()
            box = child.bbox()
            dx = x - box.left
            drawing.place(child, dx, 0, dict(zip(instance.target.ports, instance.nets)), instance.name)
            rails = [b.moved(dx, 0) for b in child.boxes("met2", instance.target.rail)]
            if previous_rails is not None:
                self._join(drawing, previous_rails, rails)
            previous_rails = rails
            x = box.right + dx + GAP

        for layer in ("hvi", "nwell"):
            drawing.merge_layer(layer)
        label_ports(drawing, self.ports)
        return drawing

    def _join(self, drawing: Drawing, left: list, right: list) -> None:
        """Bridge each rail track of the left member to the right member's track at the same height."""
        joined = 0
        for a in left:
            for b in right:
                if (a.bottom, a.top) == (b.bottom, b.top) and a.right < b.left:
                    drawing.rect("met2", a.right - 5, a.bottom, b.left + 5, a.top, self.rail)
                    joined += 1
        if not joined:
            raise ValueError(f"{self.name}: no rail tracks line up between neighbouring members")

    def netlist(self) -> list[Instance]:
        raise NotImplementedError
