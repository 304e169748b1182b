"""Latency at 10 nA: the sized pixel against variants that speed up the OFF path, at tt, from the sizing's model.

Run as `.venv/bin/python benches/review/latency_study.py` from the project's root."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hadpix.pixel.sizing.corners import SizingError, load_corners
from hadpix.pixel.sizing.design import PFET, from_sizes, mos
from hadpix.pixel.sizing.operating import simulate
from hadpix.pixel.sizing.search import derive, pelgrom

STAGES = ("photoreceptor", "follower", "differencing", "comparator")


def short_fingers(design, moffp_fingers, off_scale):
    """Mdp, MONp and MOFFp on a 1/1 finger in place of 1/4, so that their gates load Vdiff a quarter as much."""
    return design.with_(mdp=mos("MDP", PFET, 1.0, 1.0, design.mdp.fingers),
                        monp=mos("MONP", PFET, 1.0, 1.0, design.monp.fingers),
                        moffp=mos("MOFFP", PFET, 1.0, 1.0, moffp_fingers), i_off=off_scale * design.i_off)


def variants():
    d = from_sizes()
    return {
        "sized": d,
        "off_x4": d.with_(moffp=d.moffp.renamed("MOFFP", fingers=4 * d.moffp.fingers), i_off=4 * d.i_off),
        "finger_1_1": short_fingers(d, d.moffp.fingers, 1),
        "finger_1_1_off_x2": short_fingers(d, 2 * d.moffp.fingers, 2),
        "diff_x2": d.with_(i_diff=2 * d.i_diff, i_on=2 * d.i_on, i_off=2 * d.i_off),
    }


def main() -> int:
    tt = load_corners()[0]
    mismatch = pelgrom()

    def evaluate(item):
        name, design = item
        try:
            return name, derive(simulate(tt, design, Path("build/review/latency_study") / name), design, mismatch)
        except SizingError as error:
            return name, error

    with ThreadPoolExecutor(5) as pool:
        for name, r in pool.map(evaluate, variants().items()):
            if isinstance(r, SizingError):
                print(f"{name}: not evaluated, {r}")
                continue
            stages = ", ".join(f"{r[f'latency_off_{stage}_3'] * 1e6:.1f}" for stage in STAGES)
            print(f"{name}: latency at 10 nA ON {r['latency_on_3'] * 1e6:.1f} us, OFF {r['latency_off_3'] * 1e6:.1f} us "
                  f"(OFF by stage {stages}), power at 100 nA {r['power_4'] * 1e9:.0f} nW, theta_on {r['theta_on']:.3f}, "
                  f"sigma theta_on {r['sigma_theta_on']:.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
