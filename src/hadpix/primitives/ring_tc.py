"""Guard-ring test cells: a p-tap ring around an nFET, and an n-well ring around a pFET."""

from dataclasses import dataclass

from ..cell import Instance
from ..device import Mos as MosRecord
from ..draw import VIA, VIA_END
from ..geometry import Drawing
from ..tech import rule_nm
from ..units import to_um
from .guard_ring import GuardRing
from .mos import Mos, label_ports
from .testcell import SideBySide

# the body tap's implant and the ring's, each 0.125 um beyond its tap, keep their spacing
CLEARANCE = rule_nm("nsdm.1") + 2 * rule_nm("psd.5a")
DEVICE_LAYERS = ["diff", "tap", "poly", "li", "met1", "met2"]


@dataclass(frozen=True)
class RingTestCell(SideBySide):
    kind: str

    @property
    def device(self) -> Mos:
        model = "nfet_g5v0d10v5" if self.kind == "ptap" else "pfet_g5v0d10v5"
        return Mos(MosRecord(model, 2.0, 1.0, fingers=2, name="M1"), dummies=True)

    @property
    def rail(self) -> str:
        return "VSS" if self.kind == "ptap" else "VDD"

    @property
    def name(self) -> str:
        return f"{self.kind}_ring_tc"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("D", "G", "S", self.rail)

    def netlist(self) -> list[Instance]:
        return [Instance("MOS", self.device, ("D", "G", "S", self.rail))]

    def ring(self, device: Drawing) -> tuple[GuardRing, int, int]:
        box = device.bbox(DEVICE_LAYERS).enlarged(CLEARANCE)
        return GuardRing(self.kind, to_um(box.width()), to_um(box.height())), box.left, box.bottom

    def draw(self) -> Drawing:
        device = self.device.draw()
        drawing = Drawing()
        drawing.place(device, 0, 0, dict(zip(self.device.ports, ("D", "G", "S", self.rail))), "MOS")
        ring, x0, y0 = self.ring(device)
        ring.draw_into(drawing, self.rail, x0, y0)

        # tie the device's body rail to the ring on metal, at its left end
        rail = min(drawing.boxes("met2", self.rail), key=lambda b: b.left)
        middle = x0 - ring.width * 500
        drawing.rect("met2", middle - VIA // 2 - VIA_END, rail.bottom, rail.left + 5, rail.top, self.rail)
        y = rail.center().y
        drawing.rect("via1", middle - VIA // 2, y - VIA // 2, middle + VIA // 2, y + VIA // 2)

        for layer in ("hvi", "nwell"):
            drawing.merge_layer(layer)
        label_ports(drawing, self.ports, layers={self.rail: "met2"})
        return drawing
