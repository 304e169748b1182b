"""A thick-oxide nFET or pFET: fingers on one diffusion, optional dummies, body tap and tracks."""

from dataclasses import dataclass, replace

from ..cell import Cell, Instance
from ..device import Mos as MosRecord
from ..draw import Row
from ..geometry import Drawing


@dataclass(frozen=True)
class Mos(Cell):
    device: MosRecord
    dummies: bool = True
    cell_name: str = ""

    @property
    def rail(self) -> str:
        return "B"

    @property
    def name(self) -> str:
        if self.cell_name:
            return self.cell_name
        d = self.device
        tag = f"{d.polarity}mos_w{d.w_nm}_l{d.l_nm}_f{d.fingers}"
        return tag + ("_d" if self.dummies else "")

    @property
    def ports(self) -> tuple[str, ...]:
        return ("D", "G", "S", "B")

    def _regions(self) -> list[str]:
        return ["S" if index % 2 == 0 else "D" for index in range(self.device.fingers + 1)]

    def netlist(self) -> list[Instance]:
        main = replace(self.device, multiplier=1, name="M1")
        instances = [Instance("M1", main, ("D", "G", "S", "B"))]
        if self.dummies:
            regions = self._regions()
            one = replace(self.device, fingers=1, multiplier=1)
            instances.append(Instance("MDUMMY1", replace(one, name="MDUMMY1"), (regions[0], "B", "B", "B")))
            instances.append(Instance("MDUMMY2", replace(one, name="MDUMMY2"), (regions[-1], "B", "B", "B")))
        return instances

    def draw(self) -> Drawing:
        if self.device.multiplier != 1:
            raise ValueError(f"{self.name}: a Mos cell draws one row, so its multiplier must be 1")
        regions = self._regions()
        gates = ["G"] * self.device.fingers
        if self.dummies:
            regions = ["B"] + regions + ["B"]
            gates = ["B"] + gates + ["B"]
        drawing = Drawing()
        row = Row(self.device.polarity, self.device.w_nm, self.device.l_nm, regions, gates, "B",
                  lower=["D", "S"])
        row.draw(drawing)
        label_ports(drawing, self.ports)
        return drawing


def label_ports(drawing: Drawing, ports, layer: str = "met2", layers: dict[str, str] | None = None) -> None:
    """Label each port on the first of its wires on a layer, in the top cell."""
    for port in ports:
        layer_of_port = (layers or {}).get(port, layer)
        boxes = drawing.boxes(layer_of_port, port)
        if not boxes:
            raise ValueError(f"port {port} has no {layer_of_port} to carry its label")
        centre = boxes[0].center()
        drawing.label(layer_of_port, port, centre.x, centre.y)
