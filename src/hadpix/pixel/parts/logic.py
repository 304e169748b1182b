"""The reset switches, the starved NAND with its refractory capacitor, and the handshake gates."""

from dataclasses import dataclass

from ...cell import Instance
from .part import Part


@dataclass(frozen=True)
class Logic(Part):
    @property
    def name(self) -> str:
        return "logic"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("VDD", "VSS", "VIN", "VDIFF", "REFR", "RR", "CRON", "CROFF", "RA", "CA", "GR", "ON_OUT", "OFF_OUT",
                "RST")

    def netlist(self) -> list[Instance]:
        d = self.design
        instances = [
            Instance("MR", d.mr, ("VIN", "RST", "VDIFF", "VDD")),
            Instance("MGR", d.mgr, ("VIN", "grb", "VDIFF", "VDD")),
            Instance("MREF", d.mref, ("RST", "REFR", "VDD", "VDD")),
            Instance("MRA", d.mra, ("RST", "RA", "nand_x", "VSS")),
            Instance("MCA", d.mca, ("nand_x", "CA", "VSS", "VSS")),
            Instance("CREFR", d.refractory, ("RST", "VSS")),
        ]

        # restoring inverters: ON twice so that both requests are active high, OFF once
        inverter = (d.minvp, d.minvn)
        for name, source, sink in (("MGRI", "GR", "grb"), ("MON1", "ON_OUT", "on_n"), ("MON2", "on_n", "on_req"),
                                   ("MOFF1", "OFF_OUT", "off_req")):
            instances += [Instance(f"{name}P", inverter[0], (sink, source, "VDD", "VDD")),
                          Instance(f"{name}N", inverter[1], (sink, source, "VSS", "VSS"))]

        # open-drain requests: RR on either event, the column request once RA arrives
        pull = d.mpull
        instances += [
            Instance("MRRON", pull, ("RR", "on_req", "VSS", "VSS")),
            Instance("MRROFF", pull, ("RR", "off_req", "VSS", "VSS")),
            Instance("MCRONA", pull, ("CRON", "RA", "cron_x", "VSS")),
            Instance("MCRON", pull, ("cron_x", "on_req", "VSS", "VSS")),
            Instance("MCROFFA", pull, ("CROFF", "RA", "croff_x", "VSS")),
            Instance("MCROFF", pull, ("croff_x", "off_req", "VSS", "VSS")),
        ]
        return instances
