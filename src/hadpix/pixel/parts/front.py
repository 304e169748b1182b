"""The front end: the photoreceptor with its cascoded amplifier and feedback capacitor, and the source follower."""

from dataclasses import dataclass

from ...cell import Instance
from .part import Part


@dataclass(frozen=True)
class Front(Part):
    @property
    def name(self) -> str:
        return "front"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("VDD", "VSS", "VPH", "PD", "PR", "CAS", "SF", "VP", "VSF")

    def netlist(self) -> list[Instance]:
        d = self.design
        return [
            Instance("MFB", d.mfb, ("VPH", "VP", "PD", "VSS")),
            Instance("MN", d.mn, ("pr_x", "PD", "VSS", "VSS")),
            Instance("MCAS", d.mcas, ("VP", "CAS", "pr_x", "VSS")),
            Instance("MPR", d.mpr, ("VP", "PR", "VDD", "VDD")),
            Instance("CF", d.feedback, ("PD", "VP")),
            Instance("MSF", d.msf, ("VDD", "VP", "VSF", "VSS")),
            Instance("MB2", d.mb2, ("VSF", "SF", "VSS", "VSS")),
        ]
