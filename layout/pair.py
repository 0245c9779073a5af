#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pair.py : common-centroid pair cells at every size
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from gribo.build import build_cell, transistor_of
from gribo.devices import DeviceError
from gribo.primitives.pair import CommonCentroidPair
from gribo.sizes import SizesError, read_sizes


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Draws the pair cells.")
    parser.add_argument("--sizes", default="layout/sizes.toml", type=Path)
    parser.add_argument("--build", default="build", type=Path)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    try:
        sizes = read_sizes(args.sizes)
    except SizesError as error:
        print(f"pair.py: {error}", file=sys.stderr)
        return 1
    cells = args.cells or [name for name in sizes if name.startswith("pair_")]
    for cell in cells:
        if cell not in sizes:
            print(f"pair.py: no cell {cell} in {args.sizes}", file=sys.stderr)
            return 1
        size = sizes[cell]
        try:
            pair = CommonCentroidPair(cell, transistor_of(size), size.rows)
        except DeviceError as error:
            print(f"pair.py: {cell}: {error}", file=sys.stderr)
            return 1
        gds = build_cell(pair, args.build)
        print(f"pair.py: wrote {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
