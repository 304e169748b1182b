"""Sizes the pixel: currents, capacitor units, comparator ratios and photodiode, at every corner.

The equations are those of section II-A of the 128x128 temporal contrast vision sensor paper, fed with
operating points that ngspice simulates with the kit's models. Run as `python -m hadpix.pixel.sizing`."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ...device import DeviceError, Mos
from .. import floorplan, regions
from ..parts.front import Front
from ..pixel import Pixel
from .budgets import (A_OL_MIN, ARRAY_PITCH_EXTRA, C1_UNIT_CHOICES, C_REFR_CHOICES, DARK_MARGIN, DRAIN_MIN_UT,
                      FILL_FACTOR, FRONT_SCALES, GAIN, HEADROOM_MIN, I_DIFF_CHOICES, I_REFR_CHOICES, I_SF_CHOICES,
                      FINGER_CHOICES, INVERTER_INPUT, LATENCY_MAX, LEAKAGE_MARGIN, LENGTH_MIN_UM, ON_N_LOAD,
                      OVERSHOOT_MAX, OVERSHOOT_TARGET, PASSES, PD_CLEARANCE_UM, PIXEL_UM, POWER_MAX, POWER_TRIP_MAX,
                      REFRACTORY_MAX, REQUEST_LOW, SIGMA_THETA_MAX, SPREAD_MAX, STAGE_BUDGET, STEP_OFF, STEP_ON, THETA_OFF,
                      THETA_ON, WIDTH_MIN_UM, fill_factor)
from .corners import Corner, SizingError, load_corners, pdk_root
from .design import NFET, PFET, Design, mos
from .equations import (Loop, cascade, closed_loop_gain, first_order_time, photoreceptor,
                        ratio_for_theta, theta_from_ratio, worst)
from ..parts.amplifier import ARRANGEMENT, comparator_strips
from .operating import PD_SIDES, PHOTOCURRENTS, STEP, Figures, simulate, step_overshoot
from .report import write_outputs
from .wiring import TABLE, budgets, routing
from .wiring import read as read_wiring


def initial_design() -> Design:
    return Design(
        mfb=mos("MFB", NFET, 4, 2), mn=mos("MN", NFET, 2, 1), mcas=mos("MCAS", NFET, 2, 1), mpr=mos("MPR", PFET, 2, 8),
        msf=mos("MSF", NFET, 4, 1), mb2=mos("MB2", NFET, 2, 4),
        mdp=mos("MDP", PFET, 1, 4, 8), mdpc=mos("MDPC", PFET, 2, 2), mdnc=mos("MDNC", NFET, 2, 2), mdn=mos("MDN", NFET, 2, 4),
        monp=mos("MONP", PFET, 1, 4), monn=mos("MONN", NFET, 2, 4), moffp=mos("MOFFP", PFET, 1, 4, 8),
        moffn=mos("MOFFN", NFET, 2, 4), moffc=mos("MOFFC", PFET, 0.42, 8),
        mr=mos("MR", PFET, 0.42, 0.5), mgr=mos("MGR", PFET, 0.42, 0.5), mref=mos("MREF", PFET, 0.42, 4),
        mra=mos("MRA", NFET, 0.42, 0.5), mca=mos("MCA", NFET, 0.42, 0.5),
        minvp=mos("MINVP", PFET, 0.42, 1), minvn=mos("MINVN", NFET, 0.42, 1), mpull=mos("MPULL", NFET, 0.42, 0.5),
        mkeep=mos("MKEEP", NFET, 0.42, 2),
        i_pr=3e-9, i_sf=4e-9, i_diff=10e-9, i_on=18e-9, i_off=2.6e-9, i_refr=0.5e-9,
        unit_um=2.9, units_c1=20, cf_um=5.3, crefr_um=C_REFR_CHOICES[0], pd_um=13.0,
    )


# DRAWN AREA
def scaled(device: Mos, factor: float) -> Mos:
    """The device with W and L times factor, W/L kept, and L no shorter than the kit allows."""
    length = max(LENGTH_MIN_UM, round(device.l * factor, 3))
    width = round(device.w * length / device.l, 3)
    if width < WIDTH_MIN_UM:
        raise SizingError(f"{device.name} at {factor:g} of its size would be {width:g} um wide")
    return mos(device.name, device.model, width, length, device.count)


def front_scaled(design: Design, scales: tuple[float, float]) -> Design:
    load, rest = scales
    return design.with_(mpr=scaled(design.mpr, load), mb2=scaled(design.mb2, rest), mfb=scaled(design.mfb, rest),
                        msf=scaled(design.msf, rest))


def misfits(design: Design) -> dict[str, list[str]]:
    """Each part drawn from the design, against its regions of the floorplan; a part that cannot be drawn
    does not fit."""
    found = {}
    for part in Pixel(design).parts().values():
        try:
            found[part.name] = floorplan.outside(part.name, part.drawing)
        except ValueError as error:
            found[part.name] = [f"{part.name} cannot be drawn: {error}"]
    return found


def fit_front(design: Design) -> tuple[Design, tuple[float, float], dict[tuple[float, float], str]]:
    """The largest of FRONT_SCALES whose front's devices fit their region, and the size of each one tried.
    C_f is sized after this, so its region is judged with the other parts at the end."""
    layers = regions.region("front").layers
    tried = {}
    for scales in FRONT_SCALES:
        candidate = front_scaled(design, scales)
        try:
            drawing = Front(candidate).drawing
        except ValueError as error:
            tried[scales] = f"cannot be drawn ({error})"
            continue
        box = drawing.bbox(layers)
        tried[scales] = f"{box.width() / 1000:.2f} by {box.height() / 1000:.2f} µm"
        if not floorplan.outside("front", drawing, ("front",)):
            return candidate, scales, tried
    raise SizingError("no scale of Mpr, Mb2, Mfb and Msf fits the front's region: "
                      + "; ".join(f"{scales}: {text}" for scales, text in tried.items()))


# CHECKS
@dataclass(frozen=True)
class Check:
    name: str
    value: float
    limit: str
    passed: bool
    where: str = ""


def window(name, value, low, high, where="") -> Check:
    return Check(name, value, f"{low:g} to {high:g}", low <= value <= high, where)


def at_most(name, value, high, where="") -> Check:
    return Check(name, value, f"at most {high:g}", value <= high, where)


def at_least(name, value, low, where="") -> Check:
    return Check(name, value, f"at least {low:g}", value >= low, where)


# KIT MISMATCH
def pelgrom() -> dict[str, float]:
    """A_VT in V um for each polarity, from the kit's global model parameters."""
    text = (pdk_root() / "continuous" / "models_global.spice").read_text()
    coefficients = {}
    for model in (NFET, PFET):
        match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{model}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise SizingError(f"the kit's models_global.spice has no mismatch coefficient for {model}")
        coefficients[model] = float(match.group(1))
    return coefficients


def setting(current: float) -> float:
    """A bias current to three significant digits, as a bias generator would be set."""
    return float(f"{current:.3g}")


def capability(device, reference) -> float:
    """Current of a comparator pFET over Mdp's at the same gate voltage: both are made of one unit finger."""
    if (device.w, device.l) != (reference.w, reference.l):
        raise SizingError(f"{device.name} and {reference.name} must share one finger size to keep their ratio")
    return device.count / reference.count


# QUANTITIES DERIVED AT ONE CORNER
# the nets whose wiring the models take, and VIN's coupling to VDIFF beside C2
WIRED = ("vp", "vsf", "vin", "vdiff", "on_out", "off_out", "off_x", "vin_vdiff", "vin_vsf")
SCALED = ("vin", "vdiff", "off_x", "vin_vdiff")   # the amplifier's tracks along its comparator rows
NO_WIRING = dict.fromkeys(WIRED, 0.0)   # the schematic's


def derive(figures: Figures, design: Design, mismatch: dict[str, float], wiring: dict[str, float]) -> dict[str, float]:
    """wiring holds each net of WIRED in F."""
    f, ut, vdd = figures, figures.ut, figures.corner.vdd
    out: dict[str, float] = {"ut": ut, "vdd": vdd, "temp": figures.corner.temp}

    # photoreceptor and follower at each photocurrent
    for k, current in enumerate(PHOTOCURRENTS):
        vp_step = f[f"vp_{k}b"] - f[f"vp_{k}a"]
        vsf_step = f[f"vsf_{k}b"] - f[f"vsf_{k}a"]
        out[f"kappa_fb_{k}"] = ut * STEP / vp_step
        out[f"follower_{k}"] = vsf_step / vp_step
        out[f"vsf_per_ln_{k}"] = vsf_step / STEP
        out[f"vpd_{k}"], out[f"vp_{k}"], out[f"vsf_{k}"] = f[f"vpd_{k}a"], f[f"vp_{k}a"], f[f"vsf_{k}a"]
        coupling = abs(f[f"fb_cgs_{k}"])
        c_pd = f[f"cpd_{k}"] + f[f"n_cgg_{k}"] + f[f"fb_capbs_{k}"] + f[f"fb_css_{k}"] - coupling
        c_p = (f[f"fb_cgg_{k}"] - coupling + f[f"sf_cgg_{k}"] * (1 - out[f"follower_{k}"])
               + f[f"pr_cdd_{k}"] + f[f"pr_capbd_{k}"] + f[f"cas_cdd_{k}"] + f[f"cas_capbd_{k}"] + wiring["vp"])
        g_mn = f[f"n_gm_{k}"]
        loop = dict(c_pd=c_pd, c_p=c_p, g_mfb=f[f"fb_gm_{k}"],
                    g_sfb=f[f"fb_gm_{k}"] + f[f"fb_gmbs_{k}"] + f[f"fb_gds_{k}"], g_mn=g_mn, g_out=g_mn / f[f"apr_{k}"])
        out[f"c_pd_{k}"], out[f"c_p_{k}"] = c_pd, c_p
        # the two-node model of Fig. 9(a), with and without C_f
        out[f"overshoot_fig9_bare_{k}"] = Loop(c_f=coupling, **loop).overshoot()
        out[f"overshoot_fig9_{k}"] = Loop(c_f=coupling + f["c_f"], **loop).overshoot()
        # the same loop with the cascode node, which adds a pole near the crossover at high photocurrent
        c_x = f[f"n_cdd_{k}"] + f[f"n_capbd_{k}"] + f[f"cas_css_{k}"] + f[f"cas_capbs_{k}"]
        cascode = dict(c_pd=c_pd, c_x=c_x, c_p=c_p, g_mfb=loop["g_mfb"], g_sfb=loop["g_sfb"], g_mn=g_mn,
                       g_dsn=f[f"n_gds_{k}"], g_cas=f[f"cas_gm_{k}"] + f[f"cas_gmbs_{k}"] + f[f"cas_gds_{k}"],
                       g_dscas=f[f"cas_gds_{k}"], g_dspr=f[f"pr_gds_{k}"])
        out[f"overshoot_bare_{k}"] = photoreceptor(c_f=coupling, **cascode).overshoot()
        with_feedback = photoreceptor(c_f=coupling + f["c_f"], **cascode)
        out[f"overshoot_{k}"] = with_feedback.overshoot()
        out[f"_loop_{k}"] = with_feedback  # kept for the latency below
        out[f"a_pr_{k}"] = f[f"apr_{k}"]
    out["headroom"] = f["vsf_0a"]

    # differencing amplifier and the closed-loop gain
    c_unit = f["c_unit"]
    # the wiring's couplings from VIN to VSF and to VDIFF lie beside C1 and C2, the rest of each net's wiring
    # loads it to ground
    c_in = (f["dp_cgg"] + f["r_capbd"] + abs(f["r_cgd"]) + f["gr_capbd"] + abs(f["gr_cgd"])
            + wiring["vin"] - wiring["vin_vdiff"] - wiring["vin_vsf"])
    n = design.units_c1
    c_1, c_2 = n * c_unit + wiring["vin_vsf"], c_unit + wiring["vin_vdiff"]
    out["a_ol"], out["c_in"], out["c_unit"], out["c_f"] = f["a_ol"], c_in, c_unit, f["c_f"]
    out["c1_units"], out["c2_units"] = c_1 / c_unit, c_2 / c_unit
    out["gain"] = closed_loop_gain(out["c1_units"], f["a_ol"], c_in / c_unit, out["c2_units"])
    out["v_reset"] = f["v_reset"]
    beta = c_2 / (c_1 + c_2 + c_in)
    c_output = (f["dpc_cdd"] + f["dpc_capbd"] + f["dnc_cdd"] + f["dnc_capbd"] + f["onp_cgg"] + f["offp_cgg"]
                + wiring["vdiff"] - wiring["vin_vdiff"])
    c_load = c_output + c_2 * (c_1 + c_in) / (c_1 + c_2 + c_in)
    out["tau_differencing"] = c_load / (beta * f["dp_gm"])

    # thresholds: trip points less the injection of the slow release, and from equations (3) and (4)
    reference = 2  # 1 nA
    per_ln = out[f"vsf_per_ln_{reference}"] * out["gain"]
    injection = f["injection_slow"]
    out["injection_slow"], out["injection_fast"] = injection, f["injection_fast"]
    out["theta_on"] = (-f["on_trip"] + injection) / per_ln
    out["theta_off"] = (f["off_trip"] - injection) / per_ln
    out["theta_on_gr"] = (-f["on_trip"] + f["injection_fast"]) / per_ln
    # slopes of the comparator devices where they decide, saturated at the trip point
    for side in ("onp", "onn", "offp", "offn"):
        out[f"kappa_{side}"] = f[f"{side}_trip_gm"] * ut / f[f"{side}_trip_id"]
    out["i_onp_reset"] = f["onp_id"]
    kappa_fb, follower = out[f"kappa_fb_{reference}"], out[f"follower_{reference}"]
    ratio_on = design.i_on / f["onp_id"]
    ratio_off = design.i_diff * capability(design.moffp, design.mdp) / design.i_off
    out["ratio_on"], out["ratio_off"] = ratio_on, ratio_off
    out["theta_on_eq3"] = theta_from_ratio(kappa_fb, follower, out["kappa_onp"], out["gain"], ratio_on)
    out["theta_off_eq4"] = theta_from_ratio(kappa_fb, follower, out["kappa_offp"], out["gain"], ratio_off)
    out["theta_on_eq3_kfb"] = theta_from_ratio(kappa_fb, kappa_fb, out["kappa_onp"], out["gain"], ratio_on)

    # reset, refractory period and requests, from the whole pixel
    for name in ("refractory", "reset_spread", "event_spread", "event_time", "request_time", "rr_low", "croff_low",
                 "nand_leak",
                 "rst_slope", "pixel_rest"):
        out[name] = f[name]
    out["c_rst"] = design.i_refr / f["rst_slope"]

    # drain-source voltages that keep the cascoded devices saturated (review D26)
    for side in ("dp", "dpc", "dnc", "dn"):
        out[f"vds_{side}"] = abs(f[f"{side}_vds"])
    out["vds_offp"] = abs(f["offp_trip_vds"])   # under the cascode, where the OFF comparator decides
    for side in ("n", "cas"):
        out[f"vds_{side}"] = min(abs(f[f"{side}_vds_{k}"]) for k in range(len(PHOTOCURRENTS)))

    # latency per stage at 1 nA and 10 nA, ON and OFF: the follower, C1, C2 and the amplifier as one network
    # driven by the photoreceptor, and each comparator output charged by its excess current from its rest
    # level to the restoring inverter's trip point. MOFFp's drains sit under the cascode, whose source node
    # settles in well under a microsecond, so OFF_OUT carries only the cascode's drain
    c_sf = c_1 + f[f"sf_css_{reference}"] + f[f"sf_capbs_{reference}"] + wiring["vsf"] - wiring["vin_vsf"]
    c_on = (f["onp_trip_cdd"] + f["onp_trip_capbd"] + f["onn_trip_cdd"] + f["onn_trip_capbd"] + INVERTER_INPUT
            + wiring["on_out"])
    c_off = (f["offc_trip_cdd"] + f["offc_trip_capbd"] + f["offn_trip_cdd"] + f["offn_trip_capbd"] + 2 * INVERTER_INPUT
             + wiring["off_out"])
    out["c_on"], out["c_off"], out["c_vdiff"] = c_on, c_off, c_output
    out["inverter_trip"] = f["inv_trip"]
    for name in ("starve_on", "off_keeper_trip", "off_keeper_load", "on_n_trip", "on_n_load"):
        out[name] = abs(f[name])
    # ON_OUT rises to MON1's starved trip and OFF_OUT falls to the pFET that closes its keeper; ON_N then falls
    # on MON1's starving current to the pFET that closes ON_N's keeper
    swing = {"on": f["inv_trip"], "off": vdd - f["off_keeper_trip"]}
    out["on_n_fall"] = ON_N_LOAD * (vdd - f["on_n_trip"]) / out["starve_on"]
    for k, current in ((2, 1e-9), (3, 10e-9)):
        loop = out[f"_loop_{k}"]
        g_sf = f[f"sf_gm_{k}"] + f[f"sf_gmbs_{k}"]
        if k == 2:
            out["tau_follower"] = c_sf / g_sf
        network = dict(c_sf=f[f"sf_css_{k}"] + f[f"sf_capbs_{k}"] + wiring["vsf"] - wiring["vin_vsf"], c1=c_1, c2=c_2,
                       c_in=c_in,
                       c_load=c_output, g_sf=g_sf, gm=f["dp_gm"])
        final = loop.final()
        for polarity, step, theta in (("on", STEP_ON, out["theta_on"]), ("off", STEP_OFF, out["theta_off"])):
            fraction = min(0.99, theta / step)
            volts = step * per_ln
            if polarity == "on":
                def excess(x, kappa=out["kappa_onp"]):
                    return design.i_on * (math.exp(kappa * (x - fraction) * volts / ut) - 1)
                charge = c_on * swing["on"]
            else:
                def excess(x, kappa=out["kappa_offp"]):
                    return design.i_off * (1 - math.exp(-kappa * (x - fraction) * volts / ut))
                charge = c_off * swing["off"]
            stages = cascade(lambda t: loop.value(t) / final, network, fraction, excess, charge, loop.span)
            stages["logic"] = 0.1e-6 + (out["on_n_fall"] if polarity == "on" else 0.0)
            for stage, value in stages.items():
                out[f"latency_{polarity}_{stage}_{k}"] = value
            out[f"latency_{polarity}_{k}"] = sum(stages.values())
        out[f"latency_{k}"] = max(out[f"latency_on_{k}"], out[f"latency_off_{k}"])
    for k in range(len(PHOTOCURRENTS)):
        del out[f"_loop_{k}"]

    # static power with the ON comparator at its threshold current (review D18), and whatever the whole
    # pixel draws at rest beyond the stages' own branches (the restoring inverters and the junctions)
    def branches(k):
        return PHOTOCURRENTS[k] + f[f"pr_id_{k}"] + f[f"sf_id_{k}"] + f["dp_id"] + f["offn_id"]

    out["rest_branches"] = branches(reference) + f["onp_id"]
    out["logic_rest"] = max(0.0, f["pixel_rest"] - out["rest_branches"])
    for k in range(len(PHOTOCURRENTS)):
        out[f"power_{k}"] = vdd * (branches(k) + design.i_on + out["logic_rest"])

    # with a comparator output held at a trip point, the stages there draw at most their loads: MON1 its
    # starving current and MON2 what ON_N's keeper pFET carries, or MOFF1 and MOFFK's pFET each the keeper's load
    trip_extra = max(out["starve_on"] + out["on_n_load"], 2 * out["off_keeper_load"])
    for k in range(len(PHOTOCURRENTS)):
        out[f"power_trip_{k}"] = out[f"power_{k}"] + vdd * trip_extra

    # threshold mismatch from the kit's Pelgrom coefficients
    def sigma_vt(device):
        return mismatch[device.model] / math.sqrt(device.w * device.l * device.count)

    ratio_np = out["kappa_onn"] / out["kappa_onp"]
    sigma_on = math.sqrt(sigma_vt(design.mdp) ** 2 + sigma_vt(design.monp) ** 2
                         + ratio_np ** 2 * (sigma_vt(design.mdn) ** 2 + sigma_vt(design.monn) ** 2))
    ratio_np = out["kappa_offn"] / out["kappa_offp"]
    sigma_off = math.sqrt(sigma_vt(design.mdp) ** 2 + sigma_vt(design.moffp) ** 2
                          + ratio_np ** 2 * (sigma_vt(design.mdn) ** 2 + sigma_vt(design.moffn) ** 2))
    out["sigma_theta_on"] = 100 * sigma_on / per_ln
    out["sigma_theta_off"] = 100 * sigma_off / per_ln

    # dark current of the photodiode candidates
    for k, side in enumerate(PD_SIDES):
        out[f"dark_{k}"] = f[f"dark_{k}"]
    return out


# EVALUATION OVER THE CORNERS
def evaluate(design: Design, corners: list[Corner], folder: Path, mismatch, wiring) -> dict[str, dict[str, float]]:
    workers = max(1, min(len(corners), os.cpu_count() or 1))
    with ThreadPoolExecutor(workers) as pool:
        figures = list(pool.map(lambda c: simulate(c, design, folder), corners))
    return {f.corner.name: derive(f, design, mismatch, wiring) for f in figures}


# CHOICES
def unit_for_area(units_c1: int, pd_um: float) -> tuple[float, tuple[int, int]]:
    """The largest unit side, on a 0.05 um step, whose array with its dummy ring fits beside the photodiode."""
    total = units_c1 + 1
    height = PIXEL_UM - pd_um - 2 * PD_CLEARANCE_UM
    best = None
    for rows in range(1, total + 1):
        cols = -(-total // rows)
        for inner in ((rows, cols), (cols, rows)):
            if inner[0] * inner[1] < total:
                continue
            if (inner[0] % 2 == 0 or inner[1] % 2 == 0) and total % 2:
                continue  # an odd unit count needs a centre unit for C2
            across, up = inner[1] + 2, inner[0] + 2
            side = min(PIXEL_UM / across - ARRAY_PITCH_EXTRA[0], height / up - ARRAY_PITCH_EXTRA[1])
            side = math.floor(side / 0.05) * 0.05
            if best is None or side > best[0]:
                best = (round(side, 2), inner)
    if best is None or best[0] < 1.0:
        raise SizingError(f"no capacitor array of {total} units fits beside a {pd_um} um photodiode")
    return best


def feedback_for_step(design: Design, corners: list[Corner], folder: Path, low: float,
                      high: float = 10.0) -> tuple[float, dict[str, float]]:
    """The smallest C_f side on a 0.05 um step from low to high whose photoreceptor, stepped by +20 % at 10 nA
    in a transient, overshoots by at most OVERSHOOT_TARGET at every corner, by bisection; and the overshoot at
    each corner with that side. The model reads the overshoot low since the fit (review D55), so the side is
    taken from the transient."""
    def overshoots(side):
        candidate = design.with_(cf_um=round(side, 2))
        with ThreadPoolExecutor(max(1, min(len(corners), os.cpu_count() or 1))) as pool:
            values = list(pool.map(lambda c: step_overshoot(c, candidate, folder / f"cf_{side:.2f}"), corners))
        return {c.name: v for c, v in zip(corners, values)}

    lowest, highest = round(low / 0.05), round(high / 0.05)
    found = overshoots(highest * 0.05)
    if max(found.values()) > OVERSHOOT_TARGET:
        raise SizingError(f"a C_f of {high:g} um still overshoots by {max(found.values()):.3f}")
    at_low = overshoots(lowest * 0.05)
    if max(at_low.values()) <= OVERSHOOT_TARGET:
        return round(lowest * 0.05, 2), at_low
    while highest - lowest > 1:
        middle = (lowest + highest) // 2
        trial = overshoots(middle * 0.05)
        if max(trial.values()) <= OVERSHOOT_TARGET:
            highest, found = middle, trial
        else:
            lowest = middle
    return round(highest * 0.05, 2), found


def feedback_side(kappa: float, c_pd: float) -> float:
    """Capm side for C_f = kappa C_pd / (1 - kappa), where the zero at g_mfb/C_f meets the pole at
    g_sfb/(C_pd + C_f) at every photocurrent, at 2 fF/um2 with the model's 0.15 um edge."""
    target = kappa * c_pd / (1 - kappa)
    side = math.sqrt(target / 2e-15) - 0.15
    return max(1.0, math.ceil(side / 0.05) * 0.05)


def pd_for_fill_factor() -> float:
    """The smallest candidate well whose shield opening reaches the fill factor."""
    for side in PD_SIDES:
        if fill_factor(side) >= FILL_FACTOR:
            return side
    raise SizingError(f"no photodiode candidate reaches a fill factor of {FILL_FACTOR} %")


def dark_margins(results: dict, corners: list[Corner]) -> dict[tuple[float, str], tuple[float, float]]:
    """Contrast of the 20 % steps at 10 pA over each threshold, with each candidate's dark current at 85 C."""
    margins = {}
    for k, side in enumerate(PD_SIDES):
        for corner in corners:
            if corner.temp < 85:
                continue
            r = results[corner.name]
            dark = r[f"dark_{k}"]
            on = math.log((1.2 * 10e-12 + dark) / (10e-12 + dark)) - r["theta_on"]
            off = math.log((10e-12 + dark) / (0.8 * 10e-12 + dark)) - r["theta_off"]
            margins[(side, corner.name)] = (on, off)
    return margins


def largest_dark_pd(margins) -> float | None:
    allowed = [side for side in PD_SIDES
               if all(min(m) >= DARK_MARGIN for (s, _), m in margins.items() if s == side)]
    return max(allowed) if allowed else None


def stage_current(choices: list[float], time_at, budget: float, power_at) -> float:
    """The smallest of choices whose stage time meets budget, among those that keep the power within POWER_MAX;
    else the largest of those, or the smallest choice if none does."""
    allowed = [current for current in choices if power_at(current) <= POWER_MAX] or choices[:1]
    return next((current for current in allowed if time_at(current) <= budget), allowed[-1])


def comparator_currents(design: Design, r: dict[str, float]) -> dict[str, float]:
    """I_ON and I_OFF for the target thresholds from equations (3) and (4), with the injection of the slow
    release, on the figures r at tt."""
    per_ln = r["vsf_per_ln_2"] * r["gain"]
    injection = r["injection_slow"] / per_ln
    ratio_on = ratio_for_theta(THETA_ON[1] - injection, r["kappa_fb_2"], r["follower_2"], r["kappa_onp"], r["gain"])
    ratio_off = ratio_for_theta(THETA_OFF[1] + injection, r["kappa_fb_2"], r["follower_2"], r["kappa_offp"], r["gain"])
    return {"i_on": setting(ratio_on * r["i_onp_reset"]),
            "i_off": setting(design.i_diff * capability(design.moffp, design.mdp) / ratio_off)}


def with_finger(design: Design, w: float, l: float) -> Design:
    """Mdp, MONp and MOFFp on another shared finger, each keeping its count."""
    return design.with_(**{name: mos(getattr(design, name).name, PFET, w, l, getattr(design, name).count)
                           for name in ("mdp", "monp", "moffp")})


def row_length(design: Design) -> int:
    """The longest comparator row as the amplifier draws it (nm)."""
    return max(strip.length for strip in comparator_strips(ARRANGEMENT, design.mdp.w_nm, design.mdp.l_nm))


def wiring_for(design: Design, path: Path = TABLE) -> dict[str, float]:
    """Each net's wiring in F for the design, the parts' budgets and the routing summed. The amplifier's tracks
    run along its comparator rows, so its share of SCALED grows with the rows' length against the finger that
    the table was set from."""
    scale = row_length(design) / row_length(with_finger(design, *read_wiring(path).finger_um))
    found = dict(NO_WIRING)
    for net, value in routing(path).items():
        found[net] += value
    for part, nets in budgets(path).items():
        for net, value in nets.items():
            found[net] += value * (scale if part == "amplifier" and net in SCALED else 1)
    return found


def choose_finger(design: Design, corners: list[Corner], folder: Path, mismatch, log=print) -> tuple[Design, dict]:
    """Of FINGER_CHOICES, the finger with the least latency at 1 nA at its worst corner, among those whose
    sigma-theta by the kit's Pelgrom terms is within SIGMA_THETA_MAX at tt; each is evaluated with its comparator
    currents set for the target thresholds."""
    tt = corners[0].name
    found = {}
    for w, l in FINGER_CHOICES:
        log(f"sizing: comparator finger {w:g}/{l:g}")
        candidate = with_finger(design, w, l)
        wiring = wiring_for(candidate)
        where = folder / f"{w:g}_{l:g}"
        first = evaluate(candidate, corners, where / "first", mismatch, wiring)
        candidate = candidate.with_(**comparator_currents(candidate, first[tt]))
        results = evaluate(candidate, corners, where / "second", mismatch, wiring)
        corner, latency = worst({name: r["latency_2"] for name, r in results.items()})
        sigma = max(results[tt]["sigma_theta_on"], results[tt]["sigma_theta_off"])
        found[(w, l)] = dict(design=candidate, latency=latency, corner=corner, sigma_on=results[tt]["sigma_theta_on"],
                             sigma_off=results[tt]["sigma_theta_off"], latencies={n: r["latency_2"] for n, r in results.items()},
                             vdiff=wiring["vdiff"], matched=sigma <= SIGMA_THETA_MAX)
    matched = [key for key in FINGER_CHOICES if found[key]["matched"]]
    if not matched:
        raise SizingError(f"no comparator finger of {FINGER_CHOICES} keeps sigma-theta within {SIGMA_THETA_MAX} %")
    best = min(matched, key=lambda key: found[key]["latency"])
    notes = {key: {name: value for name, value in entry.items() if name != "design"} for key, entry in found.items()}
    return with_finger(design, *best), {"chosen": best, "candidates": notes}


def size(folder: Path, corners: list[Corner] | None = None, log=print) -> tuple[Design, dict, list[Check], dict]:
    corners = corners or load_corners()
    tt = corners[0].name
    mismatch = pelgrom()
    notes: dict[str, object] = {}
    design = initial_design().with_(pd_um=pd_for_fill_factor())

    # the drawn area first, since every operating point depends on the devices' sizes
    design, notes["front_scales"], notes["front_tried"] = fit_front(design)
    log(f"sizing: front drawn at {notes['front_scales']} of Mpr's and the others' sizes")

    # pass 1: the initial design, for I_DIFF, C_f, the unit and the photodiode
    log("sizing: pass 1, initial design")
    results = evaluate(design, corners, folder / "pass1", mismatch, wiring_for(design))
    # follower and differencing currents from their latency shares at the target thresholds, each
    # stage's time constant scaling as 1/I
    fraction = max(THETA_ON[1] / STEP_ON, THETA_OFF[1] / STEP_OFF)
    # within the power budget at 100 nA, where I_ON follows I_DIFF because their ratio sets the ON threshold
    chosen = {}
    vdd = max(r["vdd"] for r in results.values())
    i_on = comparator_currents(design, results[tt])["i_on"]
    power = max(r["power_4"] for r in results.values()) + vdd * (i_on - design.i_on)
    for stage, attribute, choices in (("follower", "i_sf", I_SF_CHOICES), ("differencing", "i_diff", I_DIFF_CHOICES)):
        corner, tau = worst({c: r[f"tau_{stage}"] for c, r in results.items()})
        present = getattr(design, attribute)
        follow = 1 + i_on / design.i_diff if attribute == "i_diff" else 1

        def power_with(i):
            return power + vdd * (i - present) * follow

        current = stage_current(choices, lambda i: first_order_time(tau * present / i, fraction), STAGE_BUDGET[stage],
                                power_with)
        power = power_with(current)
        chosen[attribute] = current
        notes[f"{attribute}_choice"] = (current, first_order_time(tau * present / current, fraction), corner)
    kappa = results[tt]["kappa_fb_2"]
    cf_pole = feedback_side(kappa, results[tt]["c_pd_2"])
    # the stage is stepped with the follower's chosen current, as in the pixel
    cf_um, notes["cf_step"] = feedback_for_step(design.with_(**chosen), corners, folder / "cf_steps", cf_pole)
    notes["cf_choice"] = (cf_pole, cf_um)
    unit_um, shape = unit_for_area(design.units_c1, design.pd_um)
    notes["array_shape"] = shape
    design = design.with_(cf_um=cf_um, unit_um=unit_um, **chosen)

    # the comparators' shared finger, on the latency with the wiring budgets
    design, notes["fingers"] = choose_finger(design, corners, folder / "fingers", mismatch, log)

    # pass 2 onwards: comparator currents from equations (3) and (4), refined on the measured thresholds,
    # and the refractory capacitor grown until the stored level no longer depends on how the reset ended
    for attempt in range(1, PASSES):
        log(f"sizing: pass {attempt + 1}")
        results = evaluate(design, corners, folder / f"pass{attempt + 1}", mismatch, wiring_for(design))
        r = results[tt]
        per_ln = r["vsf_per_ln_2"] * r["gain"]
        changes = {}
        spread = max(max(abs(x["reset_spread"]), abs(x["event_spread"])) for x in results.values())
        if spread > SPREAD_MAX and design.crefr_um < C_REFR_CHOICES[-1]:
            changes["crefr_um"] = next(side for side in C_REFR_CHOICES if side > design.crefr_um)
        if attempt == 1:
            def gain(n, x):
                return closed_loop_gain(n + x["c1_units"] - design.units_c1, x["a_ol"], x["c_in"] / x["c_unit"],
                                        x["c2_units"])

            units = min(C1_UNIT_CHOICES, key=lambda n: (not all(GAIN[0] <= gain(n, x) <= GAIN[1] for x in results.values()),
                                                        abs(gain(n, r) - 20)))
            # the slowest refractory ramp (least injection) that beats the leakage; the capacitor sets its length
            leak = max(x["nand_leak"] for x in results.values())
            i_refr = next((i for i in I_REFR_CHOICES if i >= LEAKAGE_MARGIN * leak), I_REFR_CHOICES[-1])
            notes["i_refr_choice"] = (i_refr, leak)
            changes.update(comparator_currents(design, r), units_c1=units, i_refr=i_refr)
        else:
            error_on = r["theta_on"] - THETA_ON[1]
            error_off = r["theta_off"] - THETA_OFF[1]
            if abs(error_on) >= 0.002 or abs(error_off) >= 0.002:
                ut = r["ut"]
                changes.update(i_on=setting(design.i_on * math.exp(-error_on * per_ln * r["kappa_onp"] / ut)),
                               i_off=setting(design.i_off * math.exp(error_off * per_ln * r["kappa_offp"] / ut)))
        if not changes or attempt == PASSES - 1:
            break
        design = design.with_(**changes)
    notes["passes"] = attempt + 1
    extraction = read_wiring().extraction
    notes["wiring"] = {"set_from": f"`{extraction['command']}` on {extraction['tree']}, {extraction['date']}",
                       "nets": wiring_for(design)}

    # the photodiode against its dark current at 85 C, with the thresholds the pixel now has
    margins = dark_margins(results, corners)
    notes["pd_margins"] = margins
    notes["pd_dark_limit"] = largest_dark_pd(margins)
    found = checks(design, results, tt)
    for name, value in notes["cf_step"].items():
        found.append(at_most("overshoot_step_1e-08", value, OVERSHOOT_MAX, name))
    for part, problems in misfits(design).items():
        found.append(Check(f"floorplan_{part}", len(problems), "no overrun", not problems, "layout"))
    for (side, name), (on, off) in margins.items():
        if side == design.pd_um:
            found.append(at_least("dark_margin_on", on, DARK_MARGIN, name))
            found.append(at_least("dark_margin_off", off, DARK_MARGIN, name))
    return design, results, found, notes


def checks(design: Design, results: dict, tt: str) -> list[Check]:
    found: list[Check] = []
    for name, r in results.items():
        found.append(window("theta_on", r["theta_on"], THETA_ON[0], THETA_ON[2], name))
        found.append(window("theta_off", r["theta_off"], THETA_OFF[0], THETA_OFF[2], name))
        found.append(window("closed_loop_gain", r["gain"], *GAIN, name))
        found.append(at_least("open_loop_gain", r["a_ol"], A_OL_MIN, name))
        for k in (2, 3, 4):
            found.append(at_most(f"overshoot_{PHOTOCURRENTS[k]:.0e}", r[f"overshoot_{k}"], OVERSHOOT_MAX, name))
        for k, current in ((2, 1e-9), (3, 10e-9)):
            found.append(at_most(f"latency_{current:.0e}_us", r[f"latency_{k}"] * 1e6, LATENCY_MAX[current] * 1e6, name))
        found.append(at_most("power_100n_nw", r["power_4"] * 1e9, POWER_MAX * 1e9, name))
        found.append(at_most("power_trip_100n_nw", r["power_trip_4"] * 1e9, POWER_TRIP_MAX * 1e9, name))
        found.append(at_least("headroom_mb2_v", r["headroom"], HEADROOM_MIN, name))
        found.append(at_most("reset_spread_mv", abs(r["reset_spread"]) * 1e3, SPREAD_MAX * 1e3, name))
        found.append(at_most("event_spread_mv", abs(r["event_spread"]) * 1e3, SPREAD_MAX * 1e3, name))
        found.append(at_most("refractory_us", r["refractory"] * 1e6, REFRACTORY_MAX * 1e6, name))
        found.append(at_most("request_low_v", max(r["rr_low"], r["croff_low"]), REQUEST_LOW * r["vdd"], name))
        for side in ("n", "cas", "dp", "dpc", "dnc", "dn", "offp"):
            found.append(at_least(f"vds_m{side}_ut", r[f"vds_{side}"] / r["ut"], DRAIN_MIN_UT, name))
        found.append(at_least("refr_over_leakage", design.i_refr / r["nand_leak"], LEAKAGE_MARGIN, name))
    found.append(at_most("sigma_theta_on_pct", results[tt]["sigma_theta_on"], SIGMA_THETA_MAX, tt))
    found.append(at_most("sigma_theta_off_pct", results[tt]["sigma_theta_off"], SIGMA_THETA_MAX, tt))
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hadpix.pixel.sizing")
    parser.add_argument("--build", type=Path, default=Path("build/sizing"))
    args = parser.parse_args(argv)
    try:
        design, results, found, notes = size(args.build / "runs")
    except (SizingError, DeviceError, ValueError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1
    paths = write_outputs(design, results, found, notes, args.build)
    missed = [c for c in found if not c.passed]
    for check in missed:
        print(f"sizing: budget missed: {check.name} = {check.value:.4g} ({check.limit}) at {check.where}")
    print(f"sizing: {len(found) - len(missed)} of {len(found)} budget checks met; wrote {', '.join(map(str, paths))}")
    return 0
