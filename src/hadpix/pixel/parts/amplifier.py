"""The cascoded differencing amplifier and the two comparators."""

from dataclasses import dataclass

from ...cell import Instance
from .part import Part


@dataclass(frozen=True)
class Amplifier(Part):
    @property
    def name(self) -> str:
        return "amplifier"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("VDD", "VSS", "VIN", "VDIFF", "DCAS", "CAS", "DIFF", "ON", "OFF", "ON_OUT", "OFF_OUT")

    def netlist(self) -> list[Instance]:
        d = self.design
        return [
            Instance("MDP", d.mdp, ("dp_a", "VIN", "VDD", "VDD")),
            Instance("MDPC", d.mdpc, ("VDIFF", "DCAS", "dp_a", "VDD")),
            Instance("MDNC", d.mdnc, ("VDIFF", "CAS", "dn_b", "VSS")),
            Instance("MDN", d.mdn, ("dn_b", "DIFF", "VSS", "VSS")),
            Instance("MONP", d.monp, ("ON_OUT", "VDIFF", "VDD", "VDD")),
            Instance("MONN", d.monn, ("ON_OUT", "ON", "VSS", "VSS")),
            Instance("MOFFP", d.moffp, ("OFF_OUT", "VDIFF", "VDD", "VDD")),
            Instance("MOFFN", d.moffn, ("OFF_OUT", "OFF", "VSS", "VSS")),
        ]
