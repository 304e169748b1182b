"""Operating points of the pixel's stages at one corner, from two short ngspice runs."""

import math
from dataclasses import dataclass, field
from pathlib import Path

from .corners import Corner, SizingError, header
from .design import Design, line, subcircuits
from .equations import thermal_voltage
from .ngspice import run

PHOTOCURRENTS = [10e-12, 100e-12, 1e-9, 10e-9, 100e-9]
STEP = 0.05                                   # ln I between the two copies at each photocurrent
OPEN_LOOP = 10e-6                             # input offset for the open-loop gains (V)
PD_SIDES = [6.0 + 0.5 * k for k in range(17)] # photodiode candidates (um)
NFET_OP = "msky130_fd_pr__nfet_g5v0d10v5"
PFET_OP = "msky130_fd_pr__pfet_g5v0d10v5"


def _op(instance: str, device: str, parameter: str) -> str:
    return f"@m.{instance}.{device}[{parameter}]"


@dataclass
class Figures:
    corner: Corner
    values: dict[str, float] = field(default_factory=dict)

    def __getitem__(self, name: str) -> float:
        try:
            return self.values[name]
        except KeyError as error:
            raise SizingError(f"{self.corner.name}: no figure {name}") from error

    @property
    def ut(self) -> float:
        return thermal_voltage(self.corner.temp)


class Deck:
    """A deck whose control section echoes each figure as 'name = value'."""

    def __init__(self, title: str, corner: Corner, design: Design):
        self.lines = [title, header(corner), subcircuits(design), f"VDD vdd 0 {corner.vdd:g}",
                      "XBIAS pr cas sf diff dcas on off refr vdd 0 bias"]
        self.control: list[str] = []
        self.names: list[str] = []

    def figure(self, name: str, expression: str) -> None:
        self.control += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
        self.names.append(name)

    def text(self) -> str:
        return "\n".join(self.lines + [".control", "set num_threads=1"] + self.control + [".endc", ".end", ""])


def operating_deck(corner: Corner, design: Design) -> Deck:
    deck = Deck(f"pixel operating points at {corner.name}", corner, design)
    pd_area, pd_perimeter = design.pd_area_um2, design.pd_perimeter_um

    # photoreceptor and follower, two copies a step of ln I apart at each photocurrent
    for k, current in enumerate(PHOTOCURRENTS):
        for copy, value in (("a", current), ("b", current * math.exp(STEP))):
            tag = f"{k}{copy}"
            deck.lines += [f"XF{tag} pd{tag} vp{tag} vsf{tag} vdd 0 pr cas sf front",
                           f"XD{tag} 0 pd{tag} sky130_fd_pr__model__parasitic__diode_pd2nw area={pd_area:.4g} perim={pd_perimeter:.4g}",
                           f"IPH{tag} pd{tag} 0 {value:.6g}"]
        # the amplifier alone, its input a little above and below the closed-loop PD voltage
        for sign, name in ((1, "p"), (-1, "m")):
            deck.lines += [f"EPR{k}{name} pdo{k}{name} 0 pd{k}a 0 1",
                           f"VPR{k}{name} pdi{k}{name} pdo{k}{name} {sign * OPEN_LOOP:g}",
                           f"XA{k}{name} pdi{k}{name} vpo{k}{name} vdd 0 pr cas pr_amp"]

    # differencing amplifier in unity feedback with the comparators and switches on its nodes
    deck.lines += ["XAMP vin vdiff vdd 0 diff dcas cas amp", "VFB vin vdiff 0",
                   "XCMP vdiff on_out off_out vdd 0 on off comparators",
                   "XRST vin vdiff vdd vdd vdd 0 0 0 refr reset"]
    for sign, name in ((1, "p"), (-1, "m")):
        deck.lines += [f"EAMP{name} ino{name} 0 vin 0 1", f"VAMP{name} ini{name} ino{name} {sign * OPEN_LOOP:g}",
                       f"XAMP{name} ini{name} out{name} vdd 0 diff dcas cas amp"]

    # each comparator's input held where its output sits at half the supply, by a high-gain loop:
    # a rising input lowers both outputs, so the loop is negative
    deck.lines += [f"VMID mid 0 {corner.vdd / 2:g}",
                   "ETON onin vdiff son mid 1000", "XCMPON onin son son_off vdd 0 on off comparators",
                   "ETOFF offin vdiff soff mid 1000", "XCMPOFF offin soff_on soff vdd 0 on off comparators"]

    # NAND stack off, output held high: its leakage is what the refractory pull-up must beat
    deck.lines += ["VNAND nand_out 0 {vdd}", line("MRAL", "nand_out 0 nand_mid 0", design.mra),
                   line("MCAL", "nand_mid 0 0 0", design.mca)]

    # dark current of photodiode candidates at the 10 pA operating point's reverse bias
    for k, side in enumerate(PD_SIDES):
        deck.lines += [f"EPD{k} pdc{k} 0 pd0a 0 1", f"VPD{k} pdc{k} pdd{k} 0",
                       f"XPDC{k} 0 pdd{k} sky130_fd_pr__model__parasitic__diode_pd2nw area={side * side:.4g} perim={4 * side:.4g}"]

    deck.control.append("op")
    for k in range(len(PHOTOCURRENTS)):
        for copy in "ab":
            tag = f"{k}{copy}"
            deck.figure(f"vpd_{tag}", f"v(pd{tag})")
            deck.figure(f"vp_{tag}", f"v(vp{tag})")
            deck.figure(f"vsf_{tag}", f"v(vsf{tag})")
        tag = f"{k}a"
        for device, op in (("xmfb", NFET_OP), ("xmn", NFET_OP), ("xmcas", NFET_OP), ("xmpr", PFET_OP), ("xmsf", NFET_OP)):
            for parameter in ("gm", "gds", "gmbs", "id", "cgg", "cgs", "cdd", "css", "capbd", "capbs"):
                deck.figure(f"{device[2:]}_{parameter}_{k}", _op(f"xf{tag}.{device}", op, parameter))
        deck.figure(f"cpd_{k}", f"@d.xd{tag}.dsky130_fd_pr__model__parasitic__diode_pd2nw[cd]")
        deck.figure(f"apr_{k}", f"(v(vpo{k}m) - v(vpo{k}p)) / {2 * OPEN_LOOP:g}")
    for device, op in (("xmdp", PFET_OP), ("xmdpc", PFET_OP), ("xmdnc", NFET_OP), ("xmdn", NFET_OP)):
        for parameter in ("gm", "gds", "id", "cgg", "cdd", "capbd", "vds"):
            deck.figure(f"{device[2:]}_{parameter}", _op(f"xamp.{device}", op, parameter))
    for device, op in (("xmonp", PFET_OP), ("xmonn", NFET_OP), ("xmoffp", PFET_OP), ("xmoffn", NFET_OP)):
        for parameter in ("gm", "id", "cgg", "cdd", "capbd"):
            deck.figure(f"{device[2:]}_{parameter}", _op(f"xcmp.{device}", op, parameter))
    for device in ("xmr", "xmgr"):
        for parameter in ("cgs", "capbs", "capbd", "cgd"):
            deck.figure(f"{device[2:]}_{parameter}", _op(f"xrst.{device}", PFET_OP, parameter))
    deck.figure("v_reset", "v(vdiff)")
    deck.figure("v_a", "v(xamp.a)")
    deck.figure("v_b", "v(xamp.b)")
    deck.figure("a_ol", f"(v(outm) - v(outp)) / {2 * OPEN_LOOP:g}")
    deck.figure("v_cas", "v(cas)")
    deck.figure("v_dcas", "v(dcas)")
    deck.figure("nand_leak", "abs(i(vnand))")
    deck.figure("on_trip", "v(onin) - v(vdiff)")
    for side, instance, op in (("onp", "xcmpon.xmonp", PFET_OP), ("onn", "xcmpon.xmonn", NFET_OP),
                               ("offp", "xcmpoff.xmoffp", PFET_OP), ("offn", "xcmpoff.xmoffn", NFET_OP)):
        for parameter in ("gm", "id", "cdd", "capbd"):
            deck.figure(f"{side}_trip_{parameter}", _op(instance, op, parameter))
    deck.figure("off_trip", "v(offin) - v(vdiff)")
    for k in range(len(PD_SIDES)):
        deck.figure(f"dark_{k}", f"abs(i(vpd{k}))")

    return deck


def transient_deck(corner: Corner, design: Design) -> Deck:
    """The handshake's reset released by the refractory ramp (Mr), a displacement reset again, then GR
    held long enough to settle and released on a fast edge (Mgr)."""
    deck = Deck(f"pixel reset and refractory period at {corner.name}", corner, design)
    unit = design.unit
    vdd = corner.vdd
    deck.lines += [
        "XAMP vin vdiff vdd 0 diff dcas cas amp",
        "XCMP vdiff on_out off_out vdd 0 on off comparators",
        "XRST vin vdiff rst grb vdd 0 ra ca refr reset",
        f"XC1 vin vsf {unit.spice_model} w={unit.w} l={unit.l} m={design.units_c1}",
        f"XC2 vin vdiff {unit.spice_model} w={unit.w} l={unit.l} m=1",
        # acknowledges high at the start and again at 350 us; Vsf rises 5 mV at 300 us; GR 600 to 640 us
        "VSF vsf 0 pwl(0 1.2 300u 1.2 300.1u 1.205)",
        f"VRA ra 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 350u 0 350.01u {vdd} 350.5u {vdd} 350.51u 0)",
        f"VCA ca 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 350u 0 350.01u {vdd} 350.5u {vdd} 350.51u 0)",
        f"VGRB grb 0 pwl(0 {vdd} 600u {vdd} 600.001u 0 640u 0 640.001u {vdd})",
        # one unit and the feedback capacitor on a voltage ramp, for their values at this corner
        "VCU cu 0 pwl(0 0 1u 0 11u 1)", f"XCU cu 0 {unit.spice_model} w={unit.w} l={unit.l} m=1",
        "VCF cf 0 pwl(0 0 1u 0 11u 1)", f"XCF cf 0 {unit.spice_model} w={design.cf_um} l={design.cf_um} m=1",
    ]
    deck.control += [
        "tran 20n 700u 0 100n",
        "meas tran level find v(vdiff) at=1.9u",
        "meas tran released when v(rst)=v(vdiff) rise=1 td=2.01u",
        "let refractory = released - 2.01u",
        "let later = released + 20u",
        "meas tran after_slow find v(vdiff) at=$&later",
        "let early = 2.01u + refractory / 4",
        "let late = 2.01u + refractory / 2",
        "meas tran rst_early find v(rst) at=$&early",
        "meas tran rst_late find v(rst) at=$&late",
        "let slope = (rst_late - rst_early) / (late - early)",
        "meas tran shifted find v(vdiff) at=349u",
        "let target = level - 0.005",
        "meas tran settled when v(vdiff)=$&target rise=1 td=350u",
        "meas tran during_gr find v(vdiff) at=639.9u",
        "meas tran after_fast find v(vdiff) at=660u",
        "meas tran unit_current find i(vcu) at=6u",
        "meas tran cf_current find i(vcf) at=6u",
    ]
    for name, expression in (("refractory", "refractory"), ("injection_slow", "after_slow - level"),
                             ("injection_fast", "after_fast - during_gr"), ("rst_slope", "slope"),
                             ("excursion", "level - shifted"), ("reset_settling", "settled - 350u"),
                             ("c_unit", "-unit_current / 1e5"), ("c_f", "-cf_current / 1e5")):
        deck.figure(name, expression)
    return deck


def simulate(corner: Corner, design: Design, folder: Path) -> Figures:
    figures = Figures(corner)
    for kind, deck in (("operating", operating_deck(corner, design)), ("transient", transient_deck(corner, design))):
        figures.values.update(run(deck.text(), Path(folder) / corner.name / kind, deck.names))
    return figures
