# ----------------------------------------------------------------------------
# checkall.py : matched-group checker over every cell of a size table
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import check
from .cells import MAKERS
from .sizes import SizesError, read_sizes

# build_cell writes CELL.groups.json for every primitive that gribo layout draws
GROUPED = tuple(MAKERS)

PROGRAM = "checkall"


def expected_cells(table: dict) -> list[str]:
    """Cells of the size table whose primitive writes a groups file, in table order."""
    return [cell for cell, size in table.items() if size.primitive in GROUPED]


def groups_path(build: Path, cell: str) -> Path:
    return build / "tcl" / f"{cell}.groups.json"


def run_checks(sizes: Path, build: Path) -> int:
    """Checks every cell of the table that writes a groups file; returns the exit status."""
    failures = []

    def fail(message: str) -> None:
        failures.append(message)
        print(f"{PROGRAM}: FAIL: {message}")

    # size table and build folder
    try:
        table = read_sizes(sizes)
    except SizesError as error:
        fail(str(error))
        return 1
    cells = expected_cells(table)
    if not cells:
        fail(f"no cell of {sizes} writes a groups file")
    if not build.is_dir():
        fail(f"the build folder {build} is missing")
        return 1

    # groups files of no cell, and cells with none
    found = sorted(path for path in (build / "tcl").glob("*.groups.json") if path.is_file())
    stale = [path for path in found if path.name.removesuffix(".groups.json") not in cells]
    for path in stale:
        fail(f"{path} belongs to no cell of {sizes}")
    missing = [cell for cell in cells if not groups_path(build, cell).is_file()]
    for cell in missing:
        fail(f"cell {cell} of {sizes} has no groups file {groups_path(build, cell)}")

    # every cell that has its groups file
    failed = 0
    for cell in cells:
        path = groups_path(build, cell)
        if cell in missing:
            continue
        try:
            named = check.read_groups(path)["cell"]
        except check.CheckError:
            named = cell
        if named != cell:
            fail(f"{path} names the cell {named}, not {cell}")
            failed += 1
            continue

        # a crash in one cell is reported as its failure, so that the others still run
        try:
            status = check.main([str(build / "gds" / f"{cell}.gds"), "--groups", str(path)])
        except Exception as error:
            fail(f"the checker crashed on {cell}: {error!r}")
            status = 1
        failed += status != 0

    # verdict
    if not failures and not failed:
        print(f"{PROGRAM} {sizes} in {build}: PASS ({check.counted(len(cells), 'cell')})")
        return 0
    parts = [f"{failed} of {check.counted(len(cells), 'cell')} failed"]
    if stale:
        parts.append(check.counted(len(stale), "groups file") + " of no cell")
    if missing:
        parts.append(check.counted(len(missing), "missing groups file"))
    print(f"{PROGRAM} {sizes} in {build}: FAIL ({', '.join(parts)})")
    return 1


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=f"python -m gribo.{PROGRAM}",
                                     description="gribo check on every cell of a size table")
    parser.add_argument("--sizes", default="layout/sizes.toml", type=Path, help="size table")
    parser.add_argument("--build", default="build",             type=Path, help="build folder")
    try:
        options = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else 2
    return run_checks(options.sizes, options.build)


if __name__ == "__main__":
    sys.exit(main())
