"""The event pixel as a cell: its netlist from the sizing's device records."""

from dataclasses import dataclass, field

from ..cell import Cell, Instance
from ..device import Mos
from .design import Design, from_sizes, junctions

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

    def netlist(self) -> list[Instance]:
        d = self.design
        inverter = (d.minvp, d.minvn)
        instances = [
            # photoreceptor and source follower
            Instance("MFB", d.mfb, ("VPH", "vp", "PD", "VSS")),
            Instance("MN", d.mn, ("pr_x", "PD", "VSS", "VSS")),
            Instance("MCAS", d.mcas, ("vp", "CAS", "pr_x", "VSS")),
            Instance("MPR", d.mpr, ("vp", "PR", "VDD", "VDD")),
            Instance("CF", d.feedback, ("PD", "vp")),
            Instance("MSF", d.msf, ("VDD", "vp", "vsf", "VSS")),
            Instance("MB2", d.mb2, ("vsf", "SF", "VSS", "VSS")),

            # differencing amplifier with C1 and C2, top plates on vin
            Instance("C1", d.unit_array(d.units_c1), ("vin", "vsf")),
            Instance("C2", d.unit, ("vin", "vdiff")),
            Instance("MDP", d.mdp, ("dp_a", "vin", "VDD", "VDD")),
            Instance("MDPC", d.mdpc, ("vdiff", "DCAS", "dp_a", "VDD")),
            Instance("MDNC", d.mdnc, ("vdiff", "CAS", "dn_b", "VSS")),
            Instance("MDN", d.mdn, ("dn_b", "DIFF", "VSS", "VSS")),

            # comparators
            Instance("MONP", d.monp, ("on_out", "vdiff", "VDD", "VDD")),
            Instance("MONN", d.monn, ("on_out", "ON", "VSS", "VSS")),
            Instance("MOFFP", d.moffp, ("off_out", "vdiff", "VDD", "VDD")),
            Instance("MOFFN", d.moffn, ("off_out", "OFF", "VSS", "VSS")),

            # reset switches, starved NAND and its refractory capacitor
            Instance("MR", d.mr, ("vin", "rst", "vdiff", "VDD")),
            Instance("MGR", d.mgr, ("vin", "grb", "vdiff", "VDD")),
            Instance("MREF", d.mref, ("rst", "REFR", "VDD", "VDD")),
            Instance("MRA", d.mra, ("rst", "RA", "nand_x", "VSS")),
            Instance("MCA", d.mca, ("nand_x", "CA", "VSS", "VSS")),
            Instance("CREFR", d.refractory, ("rst", "VSS")),
        ]

        # restoring inverters: ON twice so that both requests are active high, OFF once
        for name, source, sink in (("MGRI", "GR", "grb"), ("MON1", "on_out", "on_n"), ("MON2", "on_n", "on_req"),
                                   ("MOFF1", "off_out", "off_req")):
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

    @property
    def split_fingers(self) -> bool:
        return True

    def parameters(self, device) -> str:
        return junctions(device) if isinstance(device, Mos) else ""

    def views(self) -> dict[str, object]:
        """The netlist only, until the layout is drawn."""
        return {"spice": self.spice()}
