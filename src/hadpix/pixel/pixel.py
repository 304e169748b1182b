"""The event pixel as a cell: the composition of its parts, each written from the sizing's device records."""

from dataclasses import dataclass, field

from ..cell import Cell, Instance
from .sizing.design import Design, from_sizes
from .parts.amplifier import Amplifier
from .parts.capacitors import Capacitors
from .parts.front import Front
from .parts.logic import Logic
from .parts.photodiode import Photodiode

PORTS = ("VDD", "VSS", "VPH", "PD", "PR", "CAS", "SF", "DIFF", "DCAS", "ON", "OFF", "REFR",
         "RR", "CRON", "CROFF", "RA", "CA", "GR")


@dataclass(frozen=True)
class Pixel(Cell):
    """Photoreceptor, source follower, differencing amplifier, comparators and handshake.

    The inner nets that benches probe keep their names: vp, vsf, vin, vdiff, on_out, off_out and rst,
    the NAND output that drives the reset switch."""

    design: Design = field(default_factory=from_sizes)

    @property
    def name(self) -> str:
        return "pixel"

    @property
    def ports(self) -> tuple[str, ...]:
        return PORTS

    def parts(self) -> dict[str, Cell]:
        d = self.design
        return {"PHOTODIODE": Photodiode(d), "FRONT": Front(d), "AMPLIFIER": Amplifier(d), "LOGIC": Logic(d),
                "CAPACITORS": Capacitors(d)}

    def netlist(self) -> list[Instance]:
        parts = self.parts()
        return [
            Instance("PHOTODIODE", parts["PHOTODIODE"], ("PD", "VSS")),
            Instance("FRONT", parts["FRONT"], ("VDD", "VSS", "VPH", "PD", "PR", "CAS", "SF", "vp", "vsf")),
            Instance("AMPLIFIER", parts["AMPLIFIER"],
                     ("VDD", "VSS", "vin", "vdiff", "DCAS", "CAS", "DIFF", "ON", "OFF", "on_out", "off_out", "on_n",
                      "off_req", "rst")),
            Instance("LOGIC", parts["LOGIC"],
                     ("VDD", "VSS", "vin", "vdiff", "REFR", "OFF", "RR", "CRON", "CROFF", "RA", "CA", "GR", "on_n",
                      "off_req", "rst")),
            Instance("CAPACITORS", parts["CAPACITORS"], ("vin", "vsf", "vdiff", "VSS")),
        ]

    def devices(self) -> list[tuple[str, Instance]]:
        """Every device record with the part that holds it."""
        return [(name, instance) for name, part in self.parts().items() for instance in part.netlist()]

    def views(self) -> dict[str, object]:
        """The netlist only, until the layout is drawn."""
        return {"spice": self.spice()}
