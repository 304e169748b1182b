"""The pixel's devices, currents and capacitors, and the SPICE of its stages for the sizing runs."""

import math
from dataclasses import dataclass, fields, replace

from ...device import MimCap, Mos
from ...units import fmt_um

NFET, PFET = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
SOURCE_DRAIN_UM = 0.3   # diffusion length the row draws beside each gate
MASTER_AREA_UM2 = 100   # bias masters are shared by the array, so they are drawn large
MASTER_MULT = "1e12"    # the kit's mult, which scales only the mismatch term


def mos(name: str, model: str, w: float, l: float, fingers: int = 1) -> Mos:
    return Mos(model, w, l, fingers, 1, name)


@dataclass(frozen=True)
class Design:
    # photoreceptor and source follower
    mfb: Mos
    mn: Mos
    mcas: Mos
    mpr: Mos
    msf: Mos
    mb2: Mos
    # differencing amplifier, both sides cascoded
    mdp: Mos
    mdpc: Mos
    mdnc: Mos
    mdn: Mos
    # comparators
    monp: Mos
    monn: Mos
    moffp: Mos
    moffn: Mos
    moffc: Mos      # cascode between MOFFp's drains and OFF_OUT, gate on DCAS (review D56)
    # reset switches and the starved NAND
    mr: Mos
    mgr: Mos
    mref: Mos
    mra: Mos
    mca: Mos
    # handshake: restoring and GR inverters, request pull-downs
    minvp: Mos
    minvn: Mos
    mpull: Mos
    mkeep: Mos      # ON_N keeper and its RST switch, weaker than MON1's pFET fully on
    # bias currents (A)
    i_pr: float
    i_sf: float
    i_diff: float
    i_on: float
    i_off: float
    i_refr: float
    # capacitors: C2 is one unit and C1 units_c1 units of unit_um square; the photoreceptor's feedback
    # capacitor and the refractory capacitor on the NAND output are one square each
    unit_um: float
    units_c1: int
    cf_um: float
    crefr_um: float
    # photodiode n-well side (um)
    pd_um: float

    def devices(self) -> dict[str, Mos]:
        return {f.name: getattr(self, f.name) for f in fields(self) if isinstance(getattr(self, f.name), Mos)}

    def with_(self, **changes) -> "Design":
        return replace(self, **changes)

    @property
    def unit(self) -> MimCap:
        return MimCap("cap_mim_m3_1", self.unit_um, self.unit_um, 1, "CUNIT")

    def unit_array(self, units: int) -> MimCap:
        return MimCap("cap_mim_m3_1", self.unit_um, self.unit_um, units, "CUNIT")

    @property
    def feedback(self) -> MimCap:
        return MimCap("cap_mim_m3_1", self.cf_um, self.cf_um, 1, "CF")

    @property
    def refractory(self) -> MimCap:
        return MimCap("cap_mim_m3_1", self.crefr_um, self.crefr_um, 1, "CREFR")

    @property
    def pd_area_um2(self) -> float:
        return self.pd_um ** 2

    @property
    def pd_perimeter_um(self) -> float:
        return 4 * self.pd_um


def from_sizes() -> Design:
    """The design that the sizing code chose, from its generated module."""
    from . import sizes
    d = {name.lower(): device for name, device in sizes.DEVICES.items()}
    c = sizes.CURRENTS
    return Design(**d, i_pr=c["PR"], i_sf=c["SF"], i_diff=c["DIFF"], i_on=c["ON"], i_off=c["OFF"], i_refr=c["REFR"],
                  unit_um=sizes.UNIT_UM, units_c1=sizes.UNITS_C1, cf_um=sizes.CF_UM, crefr_um=sizes.CREFR_UM,
                  pd_um=sizes.PD_UM)


# MASTERS
@dataclass(frozen=True)
class Master:
    """A diode-connected bias master: copies of a device, so that short-channel effects match, fed by
    copies times the device's current."""

    device: Mos
    copies: int


def master(device: Mos, name: str) -> Master:
    copies = max(1, math.ceil(MASTER_AREA_UM2 / (device.w * device.l * device.count)))
    return Master(device.renamed(name), copies)


def masters(design: Design) -> dict[str, Master]:
    return {
        "PR": master(design.mpr, "MPRM"),
        "CAS_TOP": master(design.mcas, "MCASM1"),
        "CAS_BOTTOM": master(design.mn, "MCASM2"),
        "SF": master(design.mb2, "MSFM"),
        "DIFF": master(design.mdn, "MDIFFM"),
        "DCAS": Master(mos("MDCASM", PFET, 0.42, 13.44), 1),   # W/L of Mdpc over 32, so Mdp keeps about 0.15 V
        "ON": master(design.monn, "MONM"),
        "OFF": master(design.moffn, "MOFFM"),
        "REFR": master(design.mref, "MREFM"),
    }


# SPICE OF THE STAGES, with the junctions the row draws
def junctions(device: Mos) -> str:
    """Source and drain areas and perimeters of one finger, for junction capacitance and leakage."""
    area = SOURCE_DRAIN_UM * device.w
    perimeter = 2 * (SOURCE_DRAIN_UM + device.w)
    return f" ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def line(name: str, nets: str, device: Mos) -> str:
    return (f"X{name} {nets} {device.spice_model} w={fmt_um(device.w_nm)} l={fmt_um(device.l_nm)} "
            f"m={device.count}{junctions(device)}")


def mim(name: str, top: str, bottom: str, unit: MimCap, units: int) -> str:
    return f"X{name} {top} {bottom} {unit.spice_model} w={fmt_um(unit.w_nm)} l={fmt_um(unit.l_nm)} m={units}"


def receptor(design: Design) -> str:
    """Photoreceptor with cascoded amplifier, its feedback capacitor, and the source follower."""
    d = design
    return "\n".join([
        ".subckt receptor pd vp vsf vdd vss pr cas sf",
        line("MFB", "vdd vp pd vss", d.mfb),
        line("MN", "x pd vss vss", d.mn),
        line("MCAS", "vp cas x vss", d.mcas),
        line("MPR", "vp pr vdd vdd", d.mpr),
        mim("CF", "pd", "vp", d.feedback, 1),
        line("MSF", "vdd vp vsf vss", d.msf),
        line("MB2", "vsf sf vss vss", d.mb2),
        ".ends receptor",
    ])


def pr_amp(design: Design) -> str:
    """The photoreceptor's amplifier alone, for its open-loop gain."""
    d = design
    return "\n".join([
        ".subckt pr_amp pd vp vdd vss pr cas",
        line("MN", "x pd vss vss", d.mn),
        line("MCAS", "vp cas x vss", d.mcas),
        line("MPR", "vp pr vdd vdd", d.mpr),
        ".ends pr_amp",
    ])


def amp(design: Design) -> str:
    d = design
    return "\n".join([
        ".subckt amp vin vdiff vdd vss diff dcas cas",
        line("MDP", "a vin vdd vdd", d.mdp),
        line("MDPC", "vdiff dcas a vdd", d.mdpc),
        line("MDNC", "vdiff cas b vss", d.mdnc),
        line("MDN", "b diff vss vss", d.mdn),
        ".ends amp",
    ])


def comparators(design: Design) -> str:
    d = design
    return "\n".join([
        ".subckt comparators vdiff on_out off_out vdd vss on off dcas",
        line("MONP", "on_out vdiff vdd vdd", d.monp),
        line("MONN", "on_out on vss vss", d.monn),
        line("MOFFP", "off_x vdiff vdd vdd", d.moffp),
        line("MOFFC", "off_out dcas off_x vdd", d.moffc),
        line("MOFFN", "off_out off vss vss", d.moffn),
        ".ends comparators",
    ])


def reset(design: Design) -> str:
    """Mr shorts Vin to Vdiff while the NAND output is low; Mgr while the inverted GR is low."""
    d = design
    return "\n".join([
        ".subckt reset vin vdiff rst grb vdd vss ra ca refr",
        line("MR", "vin rst vdiff vdd", d.mr),
        line("MGR", "vin grb vdiff vdd", d.mgr),
        line("MREF", "rst refr vdd vdd", d.mref),
        line("MRA", "rst ra mid vss", d.mra),
        line("MCA", "mid ca vss vss", d.mca),
        ".ends reset",
    ])


def bias(design: Design, name: str = "bias") -> str:
    """Masters fed by the bias currents, as the benches' bias generator; each current is a parameter."""
    d, m = design, masters(design)

    def master_line(device, nets, copies):
        return f"{line(device.name, nets, replace(device, multiplier=copies))} mult={MASTER_MULT}"

    def fed(key, nets, current, source):
        copies = m[key].copies
        lines = [master_line(m[key].device, nets, copies)]
        if source:
            lines.append(f"{source} {{{copies}*{current}}}")
        return lines

    cas_copies = m["CAS_TOP"].copies
    return "\n".join(
        [f".subckt {name} pr cas sf diff dcas on off refr vdd vss ipr={d.i_pr:.6g} isf={d.i_sf:.6g} "
         f"idiff={d.i_diff:.6g} ion={d.i_on:.6g} ioff={d.i_off:.6g} irefr={d.i_refr:.6g}",
         "* every pixel shares these masters, so their mismatch is common to the array and a large mult, which "
         "scales only the kit's mismatch term, keeps it out of a pixel Monte Carlo"]
        + fed("PR", "pr pr vdd vdd", "ipr", "IPR pr vss")
        + fed("CAS_TOP", "cas cas c1 vss", "ipr", "ICAS vdd cas")
        + [master_line(m["CAS_BOTTOM"].device, "c1 c1 vss vss", cas_copies)]
        + fed("SF", "sf sf vss vss", "isf", "ISF vdd sf")
        + fed("DIFF", "diff diff vss vss", "idiff", "IDIFF vdd diff")
        + fed("DCAS", "dcas dcas vdd vdd", "idiff", "IDCAS dcas vss")
        + fed("ON", "on on vss vss", "ion", "ION vdd on")
        + fed("OFF", "off off vss vss", "ioff", "IOFF vdd off")
        + fed("REFR", "refr refr vdd vdd", "irefr", "IREFR refr vss")
        + [f".ends {name}"])


def subcircuits(design: Design) -> str:
    return "\n\n".join([receptor(design), pr_amp(design), amp(design), comparators(design), reset(design),
                         bias(design)]) + "\n"
