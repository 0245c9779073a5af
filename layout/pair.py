#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pair.py : common-centroid pair cells at every size
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from gribo.build import build_cell, read_sizes, transistor_of
from gribo.primitives.pair import CommonCentroidPair


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Draws the pair cells.")
    parser.add_argument("--sizes", default="layout/sizes.toml", type=Path)
    parser.add_argument("--build", default="build", type=Path)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    sizes = read_sizes(args.sizes)
    cells = args.cells or [name for name in sizes if name.startswith("pair_")]
    for cell in cells:
        if cell not in sizes:
            print(f"pair.py: no cell {cell} in {args.sizes}", file=sys.stderr)
            return 1
        entry = sizes[cell]
        pair = CommonCentroidPair(cell, transistor_of(cell, entry), entry.get("rows", 1))
        gds = build_cell(pair, args.build)
        print(f"pair.py: wrote {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
