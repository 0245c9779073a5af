# ----------------------------------------------------------------------------
# cells.py : draws every cell of the size table
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .build import build_cell, transistor_of
from .devices import DeviceError
from .magic import MagicError
from .primitives.guard import GuardRing
from .primitives.mirror import CascodeMirror, InterdigitatedMirror
from .primitives.pair import CommonCentroidPair
from .primitives.tub import IsolatedWell
from .sizes import SizesError, read_sizes


class CellError(Exception):
    pass


# Primitive objects by the size table's primitive key
MAKERS = {
    "pair":           lambda cell, size: CommonCentroidPair(cell, transistor_of(size), size.rows),
    "guard_ring":     lambda cell, size: GuardRing(cell, transistor_of(size)),
    "isolated_well":  lambda cell, size: IsolatedWell(cell, transistor_of(size), size.kind),
    "mirror":         lambda cell, size: InterdigitatedMirror(cell, transistor_of(size), size.ratio, size.rows),
    "cascode_mirror": lambda cell, size: CascodeMirror(cell, transistor_of(size), size.ratio, size.rows),
}


def primitive_of(cell, size):
    """The primitive object that draws one cell of the size table."""
    if size.primitive not in MAKERS:
        raise CellError(f"{cell}: no generator for the primitive {size.primitive}")
    try:
        return MAKERS[size.primitive](cell, size)
    except DeviceError as error:
        raise CellError(f"{cell}: {error}") from None


def draw(sizes, root, cells=None, jobs=1):
    """Builds the chosen cells (all by default) and returns their GDS paths in table order."""
    table = read_sizes(sizes)
    chosen = list(cells) if cells else list(table)
    if unknown := [cell for cell in chosen if cell not in table]:
        raise CellError(f"no cell {', '.join(unknown)} in {sizes}")
    primitives = [primitive_of(cell, table[cell]) for cell in chosen]

    # every cell runs Magic in its own folder, so cells build side by side
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(build_cell, primitive, Path(root)) for primitive in primitives]
        results, failures = [], []
        for cell, future in zip(chosen, futures):
            try:
                results.append(future.result())
            except (MagicError, DeviceError) as error:
                failures.append(f"{cell}: {error}")
    if failures:
        raise CellError("\n".join(failures))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gribo layout", description="Draws the cells of the size table.")
    parser.add_argument("--sizes", default="layout/sizes.toml", type=Path, help="sizes of every cell")
    parser.add_argument("--build", default="build",             type=Path, help="build folder")
    parser.add_argument("--jobs",  default=len(os.sched_getaffinity(0)), type=int,
                        help="cells drawn at once (default: the usable cores)")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to draw (all by default)")
    try:
        options = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else 2

    try:
        written = draw(options.sizes, options.build, options.cells, options.jobs)
    except (CellError, SizesError) as error:
        print(f"gribo layout: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"gribo layout: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
