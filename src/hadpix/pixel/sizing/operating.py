"""Operating points of the pixel's stages at one corner, from two short ngspice runs."""

import math
from dataclasses import dataclass, field
from pathlib import Path

from ..benchparts import periphery, photodiode
from ..pixel import Pixel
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
            deck.lines += [f"XF{tag} pd{tag} vp{tag} vsf{tag} vdd 0 pr cas sf receptor",
                           f"XD{tag} 0 pd{tag} sky130_fd_pr__model__parasitic__diode_pd2nw area={pd_area:.6g} perim={pd_perimeter:.6g}",
                           f"IPH{tag} pd{tag} 0 {value:.6g}"]
        # the amplifier alone, its input a little above and below the closed-loop PD voltage
        for sign, name in ((1, "p"), (-1, "m")):
            deck.lines += [f"EPR{k}{name} pdo{k}{name} 0 pd{k}a 0 1",
                           f"VPR{k}{name} pdi{k}{name} pdo{k}{name} {sign * OPEN_LOOP:g}",
                           f"XA{k}{name} pdi{k}{name} vpo{k}{name} vdd 0 pr cas pr_amp"]

    # differencing amplifier in unity feedback with the comparators and switches on its nodes
    deck.lines += ["XAMP vin vdiff vdd 0 diff dcas cas amp", "VFB vin vdiff 0",
                   "XCMP vdiff on_out off_out vdd 0 on off dcas comparators",
                   "XRST vin vdiff vdd vdd vdd 0 0 0 refr reset"]
    for sign, name in ((1, "p"), (-1, "m")):
        deck.lines += [f"EAMP{name} ino{name} 0 vin 0 1", f"VAMP{name} ini{name} ino{name} {sign * OPEN_LOOP:g}",
                       f"XAMP{name} ini{name} out{name} vdd 0 diff dcas cas amp"]

    # each comparator's input held where its output sits at half the supply, by a high-gain loop:
    # a rising input lowers both outputs, so the loop is negative
    deck.lines += [f"VMID mid 0 {corner.vdd / 2:g}",
                   "ETON onin vdiff son mid 1000", "XCMPON onin son son_off vdd 0 on off dcas comparators",
                   "ETOFF offin vdiff soff mid 1000", "XCMPOFF offin soff_on soff vdd 0 on off dcas comparators"]

    # first restoring stages with their inputs on their outputs, at their trip points: MON1 with its nFET starved
    # on OFF's bias, and the pFETs on OFF_OUT and on ON_N that close the keepers, each loaded by a finger on
    # OFF's bias
    deck.lines += [line("MTRIPP", "vtrip vtrip vdd vdd", design.minvp), line("MTRIPN", "vtrip vtrip trip_s 0", design.minvn),
                   line("MTRIPS", "trip_s off 0 0", design.minvn),
                   line("MOFFKP", "voffk voffk vdd vdd", design.minvp), line("MOFFKN", "voffk off 0 0", design.minvn),
                   line("MONKP", "vonk vonk vdd vdd", design.minvp), line("MONKN", "vonk off 0 0", design.minvn)]

    # NAND stack off, output held high: its leakage is what the refractory pull-up must beat
    deck.lines += ["VNAND nand_out 0 {vdd}", line("MRAL", "nand_out 0 nand_mid 0", design.mra),
                   line("MCAL", "nand_mid 0 0 0", design.mca)]

    # dark current of photodiode candidates at the 10 pA operating point's reverse bias
    for k, side in enumerate(PD_SIDES):
        deck.lines += [f"EPD{k} pdc{k} 0 pd0a 0 1", f"VPD{k} pdc{k} pdd{k} 0",
                       f"XPDC{k} 0 pdd{k} sky130_fd_pr__model__parasitic__diode_pd2nw area={side * side:.6g} perim={4 * side:.6g}"]

    deck.control.append("op")
    for k in range(len(PHOTOCURRENTS)):
        for copy in "ab":
            tag = f"{k}{copy}"
            deck.figure(f"vpd_{tag}", f"v(pd{tag})")
            deck.figure(f"vp_{tag}", f"v(vp{tag})")
            deck.figure(f"vsf_{tag}", f"v(vsf{tag})")
        tag = f"{k}a"
        for device, op in (("xmfb", NFET_OP), ("xmn", NFET_OP), ("xmcas", NFET_OP), ("xmpr", PFET_OP), ("xmsf", NFET_OP)):
            for parameter in ("gm", "gds", "gmbs", "id", "cgg", "cgs", "cdd", "css", "capbd", "capbs", "vds"):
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
    deck.figure("inv_trip", "v(vtrip)")
    deck.figure("starve_on", _op("xmtrips", NFET_OP, "id"))
    deck.figure("off_keeper_trip", "v(voffk)")
    deck.figure("off_keeper_load", _op("xmoffkn", NFET_OP, "id"))
    deck.figure("on_n_trip", "v(vonk)")
    deck.figure("on_n_load", _op("xmonkn", NFET_OP, "id"))
    deck.figure("v_dcas", "v(dcas)")
    deck.figure("nand_leak", "abs(i(vnand))")
    deck.figure("on_trip", "v(onin) - v(vdiff)")
    for side, instance, op in (("onp", "xcmpon.xmonp", PFET_OP), ("onn", "xcmpon.xmonn", NFET_OP),
                               ("offp", "xcmpoff.xmoffp", PFET_OP), ("offn", "xcmpoff.xmoffn", NFET_OP),
                               ("offc", "xcmpoff.xmoffc", PFET_OP)):
        for parameter in ("gm", "id", "cdd", "capbd", "vds"):
            deck.figure(f"{side}_trip_{parameter}", _op(instance, op, parameter))
    deck.figure("off_trip", "v(offin) - v(vdiff)")
    for k in range(len(PD_SIDES)):
        deck.figure(f"dark_{k}", f"abs(i(vpd{k}))")

    return deck


# WHOLE-PIXEL RUN at 1 nA: GR, a short and a long forced reset, then an OFF event answered by the periphery
GR_RELEASE = 20e-6
SHORT_RESET = (150e-6, 1e-6)
LONG_RESET = (400e-6, 20e-6)
OFF_STEP = 700e-6
SETTLE = 200e-6          # from a release to the reading of the stored level
STOP = 1.3e-3


def pixel_deck(corner: Corner, design: Design) -> Deck:
    """The whole pixel with its bench parts. Vdiff is read SETTLE after each release, so the leakage drift
    at 85 C adds the same amount to every reading."""
    deck = Deck(f"whole pixel resets and an OFF event at {corner.name}", corner, design)
    vdd, unit = corner.vdd, design.unit
    short_end = sum(SHORT_RESET)
    long_end = sum(LONG_RESET)

    def pulse(start, width):
        return f"{start:g} 0 {start + 10e-9:g} {vdd:g} {start + width:g} {vdd:g} {start + width + 10e-9:g} 0"

    # trapezoidal steps of 200 ns let the NAND output jump by 2 V when the acknowledges fall
    deck.lines += [
        ".option method=gear reltol=1e-5",
        Pixel(design).spice(), photodiode(design), periphery(),
        f"VPIX vpix 0 {vdd:g}", f"VPH vph 0 {vdd:g}",
        "XDUT vpix 0 vph pd pr cas sf diff dcas on off refr rr cron croff ra ca gr pixel",
        "XPD pd 0 pixel_photodiode",
        f"IPH pd 0 pwl(0 1n {OFF_STEP:g} 1n {OFF_STEP + 1e-6:g} 0.8n)",
        f"VGR gr 0 pwl(0 {vdd:g} {GR_RELEASE:g} {vdd:g} {GR_RELEASE + 1e-9:g} 0)",
        f"VFORCE force 0 pwl(0 0 {pulse(*SHORT_RESET)} {pulse(*LONG_RESET)})",
        "XPER rr cron croff ra ca force vdd pixel_periphery",
        # one unit and the feedback capacitor on a voltage ramp, for their values at this corner
        "VCU cu 0 pwl(0 0 1u 0 11u 1)", f"XCU cu 0 {unit.spice_model} w={unit.w} l={unit.l} m=1",
        "VCF cf 0 pwl(0 0 1u 0 11u 1)", f"XCF cf 0 {unit.spice_model} w={design.cf_um} l={design.cf_um} m=1",
    ]
    deck.control += [
        f"tran 20n {STOP:g} 0 200n",
        f"meas tran gr_level find v(xdut.vdiff) at={GR_RELEASE - 0.1e-6:g}",
        f"meas tran after_gr find v(xdut.vdiff) at={SHORT_RESET[0] - 1e-6:g}",
        f"meas tran level_short find v(xdut.vdiff) at={short_end - 0.05e-6:g}",
        f"meas tran after_short find v(xdut.vdiff) at={short_end + SETTLE:g}",
        f"meas tran level_long find v(xdut.vdiff) at={long_end - 0.05e-6:g}",
        f"meas tran after_long find v(xdut.vdiff) at={long_end + SETTLE:g}",
        f"meas tran released when v(xdut.rst)=v(xdut.vdiff) rise=1 td={short_end:g}",
        f"let refractory = released - {short_end:g}",
        f"let early = {short_end:g} + refractory / 4",
        f"let late = {short_end:g} + refractory / 2",
        "meas tran rst_early find v(xdut.rst) at=$&early",
        "meas tran rst_late find v(xdut.rst) at=$&late",
        "let slope = (rst_late - rst_early) / (late - early)",
        f"meas tran supply_rest avg i(vpix) from={short_end + 150e-6:g} to={LONG_RESET[0] - 1e-6:g}",
        f"meas tran photo_rest avg i(vph) from={short_end + 150e-6:g} to={LONG_RESET[0] - 1e-6:g}",
        f"meas tran requested when v(rr)={vdd / 3:g} fall=1 td={OFF_STEP:g}",
        f"meas tran acknowledged when v(ra)={vdd / 2:g} fall=1 td={OFF_STEP:g}",
        f"let stored_at = acknowledged + {SETTLE:g}",
        "meas tran stored find v(xdut.vdiff) at=$&stored_at",
        f"meas tran rr_low min v(rr) from={OFF_STEP:g} to={STOP:g}",
        f"meas tran croff_low min v(croff) from={OFF_STEP:g} to={STOP:g}",
        "meas tran unit_current find i(vcu) at=6u",
        "meas tran cf_current find i(vcf) at=6u",
    ]
    for name, expression in (("refractory", "refractory"), ("injection_slow", "after_long - level_long"),
                             ("injection_fast", "after_gr - gr_level"), ("rst_slope", "slope"),
                             ("reset_spread", "after_short - after_long"), ("event_spread", "stored - after_long"),
                             ("event_time", f"acknowledged - {OFF_STEP:g}"),
                             ("request_time", f"requested - {OFF_STEP:g}"), ("rr_low", "rr_low"),
                             ("croff_low", "croff_low"), ("pixel_rest", "-supply_rest - photo_rest"),
                             ("c_unit", "-unit_current / 1e5"), ("c_f", "-cf_current / 1e5")):
        deck.figure(name, expression)
    return deck


def step_deck(corner: Corner, design: Design, current: float = 10e-9) -> Deck:
    """The photoreceptor and follower with the well's junction, stepped by +20 % from current; the overshoot of
    Vp over its rise, read 75 us after the step."""
    deck = Deck(f"photoreceptor step at {current:g} A at {corner.name}", corner, design)
    deck.lines += [photodiode(design), "XF pd vp vsf vdd 0 pr cas sf receptor", "XPD pd 0 pixel_photodiode",
                   f"IPH pd 0 pwl(0 {current:g} 25u {current:g} 25.001u {1.2 * current:g})"]
    deck.control += ["tran 20n 100u", "meas tran before_step find v(vp) at=24u",
                     "meas tran peak_step max v(vp) from=25u to=100u", "meas tran after_step find v(vp) at=99.9u"]
    for name in ("before", "peak", "after"):
        deck.figure(name, f"{name}_step")
    return deck


RISE_MIN = 1e-3   # V; a +20 % step moves Vp by about U_T ln 1.2 / kappa, some 10 mV


def overshoot(before: float, peak: float, after: float) -> float:
    """Vp's peak over its settled rise; a step that does not raise Vp by RISE_MIN is an error, not a zero."""
    rise = after - before
    if not rise >= RISE_MIN:
        raise SizingError(f"Vp rises by {rise * 1e3:.3g} mV after the step, short of {RISE_MIN * 1e3:g} mV")
    return (peak - after) / rise


def step_overshoot(corner: Corner, design: Design, folder: Path, current: float = 10e-9) -> float:
    deck = step_deck(corner, design, current)
    figures = run(deck.text(), Path(folder) / corner.name, deck.names)
    return overshoot(figures["before"], figures["peak"], figures["after"])


def simulate(corner: Corner, design: Design, folder: Path) -> Figures:
    figures = Figures(corner)
    for kind, deck in (("operating", operating_deck(corner, design)), ("pixel", pixel_deck(corner, design))):
        figures.values.update(run(deck.text(), Path(folder) / corner.name / kind, deck.names))
    return figures
