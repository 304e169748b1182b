"""Latency at 10 nA: the sized pixel against variants that speed up the OFF path, at every corner, from the
sizing's model with the wiring budgets.

Run as `.venv/bin/python benches/review/latency_study.py` from the project's root."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hadpix.pixel.sizing.corners import SizingError, load_corners
from hadpix.pixel.sizing.design import from_sizes
from hadpix.pixel.sizing.operating import simulate
from hadpix.pixel.sizing.search import comparator_currents, derive, pelgrom, wiring_for, with_finger

STAGES = ("photoreceptor", "follower", "differencing", "comparator")


def variants():
    d = from_sizes()
    off_x2 = d.with_(moffp=d.moffp.renamed("MOFFP", fingers=2 * d.moffp.fingers), i_off=2 * d.i_off)
    return {
        "sized": d,
        "off_x2": off_x2,
        "diff_x1.5": d.with_(i_diff=1.5 * d.i_diff, i_on=1.5 * d.i_on, i_off=1.5 * d.i_off),
        "finger_0.42_1": with_finger(d, 0.42, 1.0),
    }


def main() -> int:
    corners = load_corners()
    tt = corners[0]
    mismatch = pelgrom()
    folder = Path("build/review/latency_study")

    def evaluate(item):
        name, design = item
        try:
            wiring = wiring_for(design)
            if name.startswith("finger"):
                first = derive(simulate(tt, design, folder / name / "first"), design, mismatch, wiring)
                design = design.with_(**comparator_currents(design, first))
            results = {}
            for corner in corners:
                results[corner.name] = derive(simulate(corner, design, folder / name), design, mismatch, wiring)
            return name, results
        except SizingError as error:
            return name, error

    with ThreadPoolExecutor(4) as pool:
        for name, results in pool.map(evaluate, variants().items()):
            if isinstance(results, SizingError):
                print(f"{name}: not evaluated, {results}")
                continue
            r = results[tt.name]
            off = ", ".join(f"{c} {x['latency_off_3'] * 1e6:.1f}" for c, x in results.items())
            on = ", ".join(f"{c} {x['latency_on_3'] * 1e6:.1f}" for c, x in results.items())
            stages = ", ".join(f"{r[f'latency_off_{stage}_3'] * 1e6:.1f}" for stage in STAGES)
            power = max(x["power_4"] for x in results.values())
            print(f"{name}: at 10 nA OFF {off} us; ON {on} us; OFF by stage at tt {stages} us; "
                  f"power at 100 nA at most {power * 1e9:.0f} nW; theta_on {r['theta_on']:.3f}, "
                  f"theta_off {r['theta_off']:.3f}; sigma theta {r['sigma_theta_on']:.2f}, {r['sigma_theta_off']:.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
