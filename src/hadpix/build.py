"""Writes every cell's SPICE, GDS and LEF under build/, and with --views the committed copies."""

import argparse
import shutil
import sys
from pathlib import Path

from .pixel.parts.amplifier import Amplifier
from .pixel.parts.capacitors import Capacitors
from .pixel.parts.front import Front
from .pixel.parts.logic import Logic
from .pixel.parts.photodiode import Photodiode
from .pixel.pixel import Pixel
from .primitives.cap_array import CapArray
from .primitives.mirror_tc import MirrorTestCell
from .primitives.pair_tc import PairTestCell
from .primitives.ring_tc import RingTestCell

# C2 and C1 of the pixel's differencing amplifier, one unit against twenty
MIM_ARRAY_TC = CapArray((("C2", 1), ("C1", 20)), unit=3.5, cell_name="mim_array_tc")

CELLS = [MirrorTestCell("n"), MirrorTestCell("p"), PairTestCell("n"), PairTestCell("p"), MIM_ARRAY_TC,
         RingTestCell("ptap"), RingTestCell("nwell")]

# the pixel's parts, each drawn and signed off on its own
PARTS = [Photodiode(), Front(), Amplifier(), Logic(), Capacitors()]

# cells with a netlist and no layout yet
SCHEMATICS = [Pixel()]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hadpix.build")
    parser.add_argument("--build", default="build", type=Path)
    parser.add_argument("--views", type=Path, help="copy SPICE and LEF into this folder too")
    args = parser.parse_args(argv)

    for cell in CELLS + PARTS + SCHEMATICS:
        paths = cell.write(args.build)
        print(f"{cell.name}: {', '.join(str(p) for p in paths.values())}")
        if args.views:
            for kind in ("spice", "lef"):
                if kind not in paths:
                    continue
                target = args.views / kind / paths[kind].name
                target.parent.mkdir(parents=True, exist_ok=True)
                shutil.copyfile(paths[kind], target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
