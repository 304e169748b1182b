"""Writes every cell's SPICE, GDS and LEF under build/, and with --views the committed copies."""

import argparse
import shutil
import sys
from pathlib import Path

from .primitives.mirror_tc import MirrorTestCell

CELLS = [MirrorTestCell("n"), MirrorTestCell("p")]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hadpix.build")
    parser.add_argument("--build", default="build", type=Path)
    parser.add_argument("--views", type=Path, help="copy SPICE and LEF into this folder too")
    args = parser.parse_args(argv)

    for cell in CELLS:
        paths = cell.write(args.build)
        print(f"{cell.name}: {', '.join(str(p) for p in paths.values())}")
        if args.views:
            for kind in ("spice", "lef"):
                target = args.views / kind / paths[kind].name
                target.parent.mkdir(parents=True, exist_ok=True)
                shutil.copyfile(paths[kind], target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
