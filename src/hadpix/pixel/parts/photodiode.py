"""The photodiode: the n-well with its n-tap on PD, inside a closed p-tap guard ring on VSS."""

from dataclasses import dataclass

from ...cell import Instance
from .part import Part


@dataclass(frozen=True)
class Photodiode(Part):
    """The benches add the junction itself (pixel_photodiode), so the netlist holds no device and both ports
    reach only the drawing."""

    @property
    def name(self) -> str:
        return "photodiode"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("PD", "VSS")

    def netlist(self) -> list[Instance]:
        return []

    @property
    def bare_ports(self) -> tuple[str, ...]:
        return self.ports
