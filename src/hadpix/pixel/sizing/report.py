"""Writes doc/sizing.md and the sizes module that the pixel cell imports."""

from pathlib import Path

from ..regions import region
from .budgets import (C_REFR_CHOICES, DARK_MARGIN, DRAIN_MIN_UT, FILL_FACTOR, FRONT_SCALES, LATENCY_MAX,
                      LENGTH_MIN_UM, OVERSHOOT_MAX, OVERSHOOT_TARGET, POWER_MAX, POWER_TRIP_MAX, REFRACTORY_MAX,
                      REQUEST_LOW, SIGMA_THETA_MAX, SPREAD_MAX, STAGE_BUDGET, THETA_OFF, THETA_ON, fill_factor)
from .design import Design, masters
from .equations import closed_loop_gain
from .operating import PD_SIDES, PHOTOCURRENTS

GENERATOR = "hadpix.pixel.sizing (python -m hadpix.pixel.sizing)"
STAGES = ("photoreceptor", "follower", "differencing", "comparator", "logic")


# the study of the stretch row latency_fast: the attempts from `.venv/bin/python benches/review/latency_study.py` of
# 2026-12-20, the bench figures from `signoff run signoff/pixel.toml` and the tests of 2026-12-21
LATENCY_STUDY = """### Latency against the extracted parts

The latency by stage is the model's arrival of each node at the threshold fraction of its final change: the \
photoreceptor's loop, then the follower, C1, C2 and the amplifier as one network driven by it, then the charge that \
each comparator's excess current must carry to its first stage's trip point, which is MON1's starved trip for ON and \
the trip of the pFET that closes OFF_OUT's keeper for OFF. The ON path's logic stage adds ON_N's fall on MON1's \
starving current to the trip of the pFET that closes ON_N's keeper. The model carries the wiring budgets. Against the \
latency bench run on the extracted amplifier and capacitor array with the other parts from their schematics, at tt \
and 1 nA, the model reads 27.0 µs for ON and 32.8 µs for OFF where the parts give 32.4 and 36.9 µs, when both take \
the wiring that the wiring check reads from the same extraction (`tests/test_part_amplifier.py`, run of 2026-12-21). \
The latency_parts bench, with all four parts extracted, reads 37.0 to 46.9 µs at 1 nA over the corners \
(`signoff run signoff/pixel.toml`, 2026-12-21), within the 70 µs that the routing and the bias block leave of the \
100 µs row.

### Latency at 10 nA

The stretch row asks for 15 µs at 10 nA. The latency_parts bench reads 33.5 to 41.6 µs over the corners, set by the \
OFF event at four corners and by the ON event at ss_hot (the same run). By the model at tt, the OFF comparator takes \
16.2 µs and the differencing stage 11.9 µs: I_OFF (0.94 nA), less what MOFFp still carries, must pull OFF_OUT from \
VDD to the keeper's trip point, and the stage's time constant grows with VDIFF's load. Three attempts were evaluated \
with the sizing's model and the wiring budgets at every corner, on the design before the keepers of issue 27, whose \
restoring inverters tripped near 1.3 V (`.venv/bin/python benches/review/latency_study.py`, 2026-12-20):

| Attempt | OFF at 10 nA, tt, ss_cold, ss_hot, ff_cold, ff_hot (µs) | Power at 100 nA (nW) | Cost |
|---|---|---|---|
| sized design | 37.0, 35.6, 42.8, 32.8, 38.1 | 446 | the OFF comparator 21.4 µs, the differencing stage 11.9 µs at tt |
| MOFFp's fingers and I_OFF twice (θ_off kept) | 31.9, 29.8, 37.8, 27.4, 33.7 | 449 | 16 more gates on VDIFF: the differencing stage grows to 14.4 µs and the ON latency by 3 to 4 µs |
| I_DIFF, I_ON and I_OFF 1.5 times | 27.3, 26.3, 32.1, 23.9, 28.1 | 488 | over the 450 nW budget, 12 nW inside the 500 nW row |
| Mdp, MONp and MOFFp on a 0.42/1 finger | 32.0, 31.9, 36.8, 28.7, 32.5 | 454 | σθ_on 2.41 % at tt, over the 2.1 % stretch row |

None of them reaches 15 µs, because the OFF comparator alone took 14 to 20 µs in every one of them, so the design \
was not changed for the row. The keepers shortened OFF_OUT's swing, and the stretch row stays printed with its best \
figure, 33.5 µs at ff_hot on the extracted parts. A faster OFF path needs another comparator, for example a gain \
stage between the cascode and the restoring stages, which is left for a later issue."""


def number(value: float, digits: int = 4) -> str:
    return f"{value:.{digits}g}"


def current(value: float) -> str:
    for scale, unit in ((1e-9, "nA"), (1e-12, "pA")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value:.3g} A"


def corner_table(name: str, r: dict, design: Design) -> list[str]:
    rows = [
        ("κ of Mfb at 1 nA", number(r["kappa_fb_2"], 3), ""),
        ("follower gain ∂Vsf/∂Vp at 1 nA", number(r["follower_2"], 3), ""),
        ("Vsf per unit ln I at 1 nA (mV)", number(r["vsf_per_ln_2"] * 1e3, 3), ""),
        ("κ of MONp, MONn at the ON trip", f"{r['kappa_onp']:.3f}, {r['kappa_onn']:.3f}", ""),
        ("κ of MOFFp, MOFFn at the OFF trip", f"{r['kappa_offp']:.3f}, {r['kappa_offn']:.3f}", ""),
        ("open-loop gain A_ol", number(r["a_ol"], 4), "at least 1000"),
        ("amplifier input capacitance (fF)", number(r["c_in"] * 1e15, 3), ""),
        ("unit capacitor (fF)", number(r["c_unit"] * 1e15, 4), ""),
        ("closed-loop gain", number(r["gain"], 4), "19.5 to 20.5"),
        ("θ_on, measured", number(r["theta_on"], 3), f"{THETA_ON[0]} to {THETA_ON[2]}"),
        ("θ_off, measured", number(r["theta_off"], 3), f"{THETA_OFF[0]} to {THETA_OFF[2]}"),
        ("θ_on, θ_off from equations (3) and (4)", f"{r['theta_on_eq3']:.3f}, {r['theta_off_eq4']:.3f}", ""),
        ("Vdiff step on release by Mr, by Mgr (mV)",
         f"{r['injection_slow'] * 1e3:.1f}, {r['injection_fast'] * 1e3:.1f}", ""),
        ("photoreceptor overshoot at 1, 10, 100 nA (%)",
         ", ".join(f"{100 * r[f'overshoot_{k}']:.1f}" for k in (2, 3, 4)), f"at most {100 * OVERSHOOT_MAX:g}"),
        ("the same without C_f (%)", ", ".join(f"{100 * r[f'overshoot_bare_{k}']:.1f}" for k in (2, 3, 4)), ""),
        ("two-node model of Fig. 9(a), with and without C_f, at 10 nA (%)",
         f"{100 * r['overshoot_fig9_3']:.1f}, {100 * r['overshoot_fig9_bare_3']:.1f}", ""),
    ]
    rows.append(("load on VDIFF, ON_OUT, OFF_OUT with wiring (fF)",
                 f"{r['c_vdiff'] * 1e15:.1f}, {r['c_on'] * 1e15:.1f}, {r['c_off'] * 1e15:.1f}", ""))
    for k, level in ((2, "1 nA"), (3, "10 nA")):
        for polarity in ("on", "off"):
            stages = ", ".join(f"{r[f'latency_{polarity}_{s}_{k}'] * 1e6:.1f}" for s in STAGES)
            rows.append((f"latency {polarity.upper()} at {level}, by stage (µs)", stages, ""))
        budget = LATENCY_MAX[1e-9 if k == 2 else 10e-9] * 1e6
        rows.append((f"latency at {level} (µs)", number(r[f"latency_{k}"] * 1e6, 3), f"at most {budget:g}"))
    rows += [
        ("static power at 10 pA, 1 nA, 100 nA (nW)",
         ", ".join(f"{r[f'power_{k}'] * 1e9:.0f}" for k in (0, 2, 4)), f"at most {POWER_MAX * 1e9:g} at 100 nA"),
        ("power with a comparator held at a trip point, at 10 pA, 1 nA, 100 nA (nW)",
         ", ".join(f"{r[f'power_trip_{k}'] * 1e9:.0f}" for k in (0, 2, 4)), f"at most {POWER_TRIP_MAX * 1e9:g} at 100 nA"),
        ("trip points of MON1, of OFF_OUT's keeper pFET, of ON_N's keeper pFET (V)",
         f"{r['inverter_trip']:.2f}, {r['off_keeper_trip']:.2f}, {r['on_n_trip']:.2f}", ""),
        ("MON1's starving current, the keeper pFETs' loads on OFF_OUT and ON_N (nA)",
         f"{r['starve_on'] * 1e9:.2f}, {r['off_keeper_load'] * 1e9:.2f}, {r['on_n_load'] * 1e9:.2f}", ""),
        ("σθ_on, σθ_off (%)", f"{r['sigma_theta_on']:.2f}, {r['sigma_theta_off']:.2f}", f"at most {SIGMA_THETA_MAX:g} at tt"),
        ("V across Mb2 at 10 pA (V)", number(r["headroom"], 3), "at least 0.15"),
        ("pixel supply at rest at 1 nA, whole pixel against the stages' branches (nW)",
         f"{r['pixel_rest'] * r['vdd'] * 1e9:.1f}, {r['rest_branches'] * r['vdd'] * 1e9:.1f}", ""),
        ("V_DS of Mn, Mcas, Mdp, Mdpc, Mdnc, Mdn, and of MOFFp at its trip point, in U_T",
         ", ".join(f"{r[f'vds_{side}'] / r['ut']:.0f}" for side in ("n", "cas", "dp", "dpc", "dnc", "dn", "offp")),
         f"at least {DRAIN_MIN_UT}"),
        ("refractory period after a 1 µs reset (µs)", f"{r['refractory'] * 1e6:.1f}",
         f"at most {REFRACTORY_MAX * 1e6:g}"),
        ("stored Vdiff, 1 µs reset less 20 µs reset (mV)", f"{r['reset_spread'] * 1e3:.2f}",
         f"within {SPREAD_MAX * 1e3:g}"),
        ("stored Vdiff, after an OFF event less after a 20 µs reset (mV)", f"{r['event_spread'] * 1e3:.2f}",
         f"within {SPREAD_MAX * 1e3:g}"),
        ("OFF event at 1 nA, step to the row request and to the end of the handshake (µs)",
         f"{r['request_time'] * 1e6:.1f}, {r['event_time'] * 1e6:.1f}", ""),
        ("lowest RR, CROFF during the event (V)", f"{r['rr_low']:.3f}, {r['croff_low']:.3f}",
         f"at most {REQUEST_LOW * r['vdd']:.2f}"),
        ("NAND stack leakage (pA)", number(r["nand_leak"] * 1e12, 3), f"I_REFR / 10 = {design.i_refr * 1e11:.3g}"),
    ]
    lines = [f"### {name}", "", "| Quantity | Value | Budget |", "|---|---|---|"]
    lines += [f"| {a} | {b} | {c} |" for a, b, c in rows]
    return lines + [""]


def finger_choice(fingers: dict) -> str:
    """The comparator finger's bullet, with every candidate's figures."""
    chosen = fingers["chosen"]
    rows = []
    for (w, l), entry in fingers["candidates"].items():
        if (w, l) == chosen:
            outcome = "chosen"
        elif not entry["matched"]:
            outcome = f"rejected, σθ over {SIGMA_THETA_MAX:g} %"
        else:
            outcome = "rejected, slower"
        latencies = ", ".join(f"{value * 1e6:.1f}" for value in entry["latencies"].values())
        rows.append(f"  | {w:g}/{l:g} | {entry['sigma_on']:.2f}, {entry['sigma_off']:.2f} | {latencies} "
                    f"| {entry['vdiff'] * 1e15:.1f} | {outcome} |")
    corners = ", ".join(next(iter(fingers["candidates"].values()))["latencies"])
    return "\n".join([
        f"- Mdp, MONp and MOFFp share a finger of {chosen[0]:g}/{chosen[1]:g} µm, the candidate with the least "
        f"latency at 1 nA at its worst corner among those whose σθ by the kit's Pelgrom terms stays within "
        f"{SIGMA_THETA_MAX:g} % at tt. Each candidate is evaluated with its own I_ON and I_OFF from equations (3) and "
        f"(4) and with the wiring budgets, the amplifier's share of VIN, VDIFF and off_x scaled with the length of "
        f"its comparator rows.",
        "",
        f"  | Finger W/L (µm) | σθ on, off at tt (%) | Latency at 1 nA, {corners} (µs) | VDIFF wiring (fF) | Outcome |",
        "  |---|---|---|---|---|",
        *rows,
        "",
    ])


def wiring_section(wiring: dict) -> str:
    rows = [f"| {net} | {value * 1e15:.2f} |" for net, value in wiring["nets"].items()]
    return "\n".join([
        "### Wiring",
        "",
        f"The latency and gain models add each net's wiring from the budget table (src/hadpix/pixel/sizing/wiring.toml, "
        f"set from {wiring['set_from']}), the parts' extracted wiring with an allowance for the routing between them. "
        f"The wiring_* rows of signoff/pixel.toml hold every extracted value at or below its budget. A net's figure "
        f"holds its couplings to the other nets, and the models take vin_vdiff and vin_vsf beside C2 and C1 rather "
        f"than as load. At the chosen finger the models take:",
        "",
        "| Net | Wiring (fF) |",
        "|---|---|",
        *rows,
    ])


def front_region() -> str:
    left, bottom, right, top = region("front").box_um
    return f"{right - left:.2f} by {top - bottom:.2f} µm"


def sizing_markdown(design: Design, results: dict, found, notes) -> str:
    tt = next(iter(results))
    r = results[tt]
    missed = [c for c in found if not c.passed]
    shape = notes["array_shape"]
    paper_gain = closed_loop_gain(467 / 24, r["a_ol"], r["c_in"] / r["c_unit"])
    lines = [
        f"Generated by {GENERATOR}; do not edit.",
        "",
        "# Pixel sizing",
        "",
        "The pixel's currents, capacitors and comparator ratios below come from the sizing code, which applies the "
        "equations of section II-A of the 128×128 temporal contrast vision sensor paper to operating points that "
        "ngspice simulates with the kit's models at each corner of the specification. Thresholds are measured from "
        "the comparators' trip points with the injection of the reset switch added, and the equations are printed "
        "beside them. The photoreceptor carries a feedback capacitor C_f from Vp to PD, at least κ·C_pd/(1 − κ), "
        "whose zero cancels the input pole at every photocurrent, so the loop stays close to first order, and larger "
        "where a transient of the stage rings more than the overshoot target. The "
        "overshoot budget is judged on the loop of Fig. 9(a) with the amplifier's cascode node added, because that "
        "node's pole lies near the loop's crossover at 10 nA, and the two-node model alone reads low there. The "
        "reset's injection, the refractory period, the stored level after a reset and the request levels come from "
        "runs of the whole pixel with the benches' masters, photodiode junction and array periphery, because a stage "
        "run with an ideal Vsf misses the follower's recovery from the reset's kick (review D31, D32).",
        "",
        "## Chosen design",
        "",
        "| Device | Type | W/L (µm) | Fingers |",
        "|---|---|---|---|",
    ]
    for name, device in design.devices().items():
        kind = "nMOS" if device.model.startswith("nfet") else "pMOS"
        lines.append(f"| {device.name} | {kind} | {device.w:g}/{device.l:g} | {device.count} |")
    lines += ["", "| Bias | Current | Master |", "|---|---|---|"]
    bias = {"PR": design.i_pr, "CAS": design.i_pr, "SF": design.i_sf, "DIFF": design.i_diff, "DCAS": design.i_diff,
            "ON": design.i_on, "OFF": design.i_off, "REFR": design.i_refr}
    master_of = {"PR": "PR", "CAS": "CAS_TOP", "SF": "SF", "DIFF": "DIFF", "DCAS": "DCAS", "ON": "ON", "OFF": "OFF",
                 "REFR": "REFR"}
    all_masters = masters(design)
    for line, value in bias.items():
        m = all_masters[master_of[line]]
        lines.append(f"| {line} | {current(value)} | {m.copies} × {m.device.w:g}/{m.device.l:g} |")
    lines += [
        "",
        "| Capacitor or photodiode | Value |",
        "|---|---|",
        f"| unit of C1 and C2 | {design.unit_um:g} µm square cap_mim_m3_1, {r['c_unit'] * 1e15:.1f} fF at tt |",
        f"| C1, C2 | {design.units_c1} units, 1 unit, in a {shape[0]} × {shape[1]} grid inside a ring of dummy units |",
        f"| C_f | one {design.cf_um:g} µm square cap_mim_m3_1, {r['c_f'] * 1e15:.1f} fF at tt |",
        f"| C_refr | one {design.crefr_um:g} µm square cap_mim_m3_1 on the NAND output, "
        f"{design.refractory.capacitance_ff():.1f} fF at tt |",
        f"| photodiode | {design.pd_um:g} µm square n-well, fill factor {fill_factor(design.pd_um):.1f} % "
        f"with the shield opening 0.5 µm inside |",
        "",
        "## Choices",
        "",
        f"- I_SF and I_DIFF are the smallest currents whose stage meets its share of the 30 µs at 1 nA "
        f"({', '.join(f'{s} {v * 1e6:g} µs' for s, v in STAGE_BUDGET.items())}), with time constants simulated at "
        f"the first pass and scaled as 1/I, or else the largest that keeps the static power at 100 nA within "
        f"{POWER_MAX * 1e9:g} nW, with I_ON following I_DIFF: I_SF gives {notes['i_sf_choice'][1] * 1e6:.1f} µs and "
        f"I_DIFF {notes['i_diff_choice'][1] * 1e6:.1f} µs, both at {notes['i_diff_choice'][2]}.",
        f"- I_ON and I_OFF invert equations (3) and (4) at tt with the simulated κ values, with the reset injection "
        f"added to the target, and are then corrected on the measured thresholds until both lie within 0.002 of "
        f"{THETA_ON[1]} and {THETA_OFF[1]}.",
        f"- C1 has {design.units_c1} units, the even count (so C2 sits at the array's centre) whose closed-loop gain "
        f"lies in 19.5 to 20.5 at every corner, or else is nearest 20 at tt. The gain is N/C2'/(1 + (N + C2' + "
        f"C_in)/(C2'·A_ol)) in units, where C2' is C2 with the wiring's VIN to VDIFF coupling beside it and C_in "
        f"holds VIN's wiring.",
        finger_choice(notes["fingers"]),
        "- The unit is the largest side on a 0.05 µm step whose array and dummy ring fit the pixel beside the "
        "photodiode and its guard ring.",
        f"- C_f is {notes['cf_choice'][1]:g} µm, the smallest side on a 0.05 µm step whose photoreceptor, stepped by "
        f"+20 % at 10 nA in a transient of the stage, overshoots by at most {OVERSHOOT_TARGET * 100:g} % at every "
        f"corner ({min(notes['cf_step'].values()) * 100:.1f} to {max(notes['cf_step'].values()) * 100:.1f} %). "
        f"The search starts from {notes['cf_choice'][0]:g} µm, from κ·C_pd/(1 − κ) at 1 nA and tt. It uses the "
        f"transient because the three-node model reads the overshoot low since the fit (review D55).",
        f"- Mpr is drawn at {notes['front_scales'][0]:g} and Mb2, Mfb and Msf at {notes['front_scales'][1]:g} of "
        f"their starting W and L, with W/L kept and L at least {LENGTH_MIN_UM:g} µm: the largest of "
        f"{', '.join(f'({a:g}, {b:g})' for a, b in FRONT_SCALES)} whose front fits its region of the floorplan "
        f"(doc/floorplan.md). Their mismatch does not reach the thresholds: the differencing stage removes the "
        f"offsets of Mfb and Msf, and Mpr and Mb2 set only bias currents. The front's devices, drawn at each scale "
        f"tried, against the region's {front_region()}: "
        + "; ".join(f"({a:g}, {b:g}) {text}" for (a, b), text in notes["front_tried"].items()) + ".",
        f"- I_REFR is the smallest of {', '.join(current(i) for i in (0.1e-9, 0.2e-9, 0.5e-9, 1e-9, 2e-9))} that is "
        f"ten times the NAND stack's worst leakage ({current(notes['i_refr_choice'][1])}), so that the ramp that "
        f"releases Mr is as slow as the leakage allows.",
        f"- C_refr is the smallest of {', '.join(f'{c:g}' for c in C_REFR_CHOICES)} µm whose refractory ramp keeps Mr "
        f"conducting until the follower and the amplifier have settled after the reset's kick: the stored Vdiff after "
        f"a 1 µs reset, after a 20 µs reset and after an OFF event answered by the periphery agree within "
        f"{SPREAD_MAX * 1e3:g} mV at every corner, in runs of the whole pixel (review D31, D32).",
        f"- The photodiode is the smallest candidate well that reaches the {FILL_FACTOR} % fill factor. Its dark "
        f"current at 85 °C must leave both 20 % steps at 10 pA at least {DARK_MARGIN} above the thresholds; "
        + (f"the largest well that does is {notes['pd_dark_limit']:g} µm." if notes["pd_dark_limit"] is not None
           else "no candidate well does."),
        "",
        "## The paper's figures recomputed",
        "",
        "| Figure | Paper | Recomputed |",
        "|---|---|---|",
        f"| C1/C2 = 467 fF/24 fF, as a closed-loop gain with our A_ol and input capacitance at tt | 19.46 "
        f"| {paper_gain:.2f} (our {design.units_c1} units give {r['gain']:.2f}) |",
        f"| θ_on from equation (3), κ values at tt | κ_sf taken equal to κ_fb: {r['theta_on_eq3_kfb']:.3f} "
        f"| follower gain and trip-point κ: {r['theta_on_eq3']:.3f}; measured with injection: {r['theta_on']:.3f} |",
        "",
        "## Budgets",
        "",
    ]
    if missed:
        lines += ["These budgets are missed:", "", "| Check | Corner | Value | Budget |", "|---|---|---|---|"]
        lines += [f"| {c.name} | {c.where} | {c.value:.4g} | {c.limit} |" for c in missed]
    else:
        lines.append("Every budget is met at every corner.")
    lines += ["", wiring_section(notes["wiring"]), "", LATENCY_STUDY]
    lines += ["", f"{len(found) - len(missed)} of {len(found)} budget checks are met, after {notes['passes']} sizing passes.", "",
              "## Corners", ""]
    for name, values in results.items():
        lines += corner_table(name, values, design)
    lines += ["## Operating points over photocurrent at tt", "",
              "| Photocurrent | V(PD) (V) | Vp (V) | Vsf (V) | κ of Mfb | follower gain |", "|---|---|---|---|---|---|"]
    for k, level in enumerate(PHOTOCURRENTS):
        lines.append(f"| {current(level)} | {r[f'vpd_{k}']:.3f} | {r[f'vp_{k}']:.3f} | {r[f'vsf_{k}']:.3f} "
                     f"| {r[f'kappa_fb_{k}']:.3f} | {r[f'follower_{k}']:.3f} |")
    hot = [c for c in results if results[c]["temp"] >= 85]
    lines += ["", "## Photodiode dark current at 85 °C", "",
              "| Well (µm) | " + " | ".join(f"{c} (fA)" for c in hot) + " |", "|---|" + "---|" * len(hot)]
    for k, side in enumerate(PD_SIDES):
        cells = " | ".join(f"{results[c][f'dark_{k}'] * 1e15:.0f}" for c in hot)
        lines.append(f"| {side:g} | {cells} |")
    return "\n".join(lines) + "\n"


def sizes_module(design: Design, results: dict, notes) -> str:
    lines = [f"# Generated by {GENERATOR}; do not edit.",
             '"""The pixel\'s device records, bias currents and capacitors, as the sizing code chose them."""',
             "", "from ...device import Mos", "", "DEVICES = {"]
    for name, device in design.devices().items():
        lines.append(f'    "{device.name}": Mos("{device.model}", {device.w!r}, {device.l!r}, {device.fingers}, '
                     f'{device.multiplier}, "{device.name}"),')
    lines += ["}", "", "CURRENTS = {"]
    for line, value in (("PR", design.i_pr), ("CAS", design.i_pr), ("SF", design.i_sf), ("DIFF", design.i_diff),
                        ("DCAS", design.i_diff), ("ON", design.i_on), ("OFF", design.i_off), ("REFR", design.i_refr)):
        lines.append(f'    "{line}": {value!r},')
    lines += ["}", "", f"UNIT_UM = {design.unit_um!r}", f"UNITS_C1 = {design.units_c1}", f"CF_UM = {design.cf_um!r}",
              f"CREFR_UM = {design.crefr_um!r}", f"PD_UM = {design.pd_um!r}",
              f"ARRAY_SHAPE = {tuple(notes['array_shape'])!r}", "", "# measured ON threshold at each corner",
              "THETA_ON = {"]
    lines += [f'    "{corner}": {round(values["theta_on"], 4)!r},' for corner, values in results.items()]
    lines += ["}", "", "# measured OFF threshold at each corner", "THETA_OFF = {"]
    lines += [f'    "{corner}": {round(values["theta_off"], 4)!r},' for corner, values in results.items()]
    lines += ["}", "", "# dark current of the chosen well at the 10 pA operating point, at each corner (A); at 27 C and below",
              "# it is mostly the 1e-15 S gmin across the junction", "DARK = {"]
    well = PD_SIDES.index(design.pd_um)
    for corner, values in results.items():
        dark = float(f"{values[f'dark_{well}']:.3g}")
        lines.append(f'    "{corner}": {dark!r},')
    lines += ["}", ""]
    return "\n".join(lines)


def write_outputs(design: Design, results: dict, found, notes, build: Path) -> list[Path]:
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    document = build / "sizing.md"
    module = build / "sizes.py"
    document.write_text(sizing_markdown(design, results, found, notes))
    module.write_text(sizes_module(design, results, notes))
    return [document, module]
