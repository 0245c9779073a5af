# ----------------------------------------------------------------------------
# tables.py : datasheet tables from a sign-off run of the primitive library
# ----------------------------------------------------------------------------
# Writes doc/generated/*.rst from layout/sizes.toml, the report and spec values
# of 'signoff run signoff/primitives.toml' and the tub operating-point run of
# tests/test_tub_bench.py. Run it from the project's root after 'make test' on
# a clean tree: python3 doc/tables.py

import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Cells in the order that each bench prints them
BENCH_CELLS = {
    "pair_systematic_offset": ("pair_small", "pair_medium", "pair_large", "pair_pfet_medium",
                               "pair_short", "pair_pfet_std"),
    "tub_body_transconductance": ("tub_n_small", "tub_n_medium", "tub_n_large",
                                  "tub_p_small", "tub_p_medium", "tub_p_large"),
}

CORNERS      = ("tt", "ss", "ff")
TEMPERATURES = ("-40", "27", "125")
WHERE        = re.compile(r"(tt|ss|ff) temp=(-?\d+)")
NUMBER       = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

PRIMITIVE_TITLES = {"pair": "pair", "guard_ring": "guard ring", "isolated_well": "isolated well"}


class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise TableError(f"{path} is missing") from None


def read_report(path):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise TableError(f"{path} is garbled: {error}") from None
    for key in ("version", "name", "figures"):
        if key not in report:
            raise TableError(f"{path} has no {key}")
    return report


def read_values(path, row):
    """Values of one row by (corner, temperature), each a list in print order."""
    text = read_text(path)
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise TableError(f"{path} does not start with the header row,where,value")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) < 3:
            raise TableError(f"{path}:{number}: line can't be read: {','.join(line)}")
        if line[0] != row:
            continue
        where = WHERE.fullmatch(line[1])
        if not where:
            raise TableError(f"{path}:{number}: point {line[1]!r} can't be read")
        if not NUMBER.fullmatch(line[2]):
            raise TableError(f"{path}:{number}: value {line[2]!r} is not a number")
        found.setdefault(where.groups(), []).append(float(line[2]))
    cells = BENCH_CELLS[row]
    table = {}
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            values = found.get((corner, temperature))
            if values is None:
                raise TableError(f"{path}: no value of {row} at {corner} {temperature} C")
            if len(values) != len(cells):
                raise TableError(f"{path}: {len(values)} values of {row} at {corner} {temperature} C, "
                                 f"not {len(cells)}")
            table[(corner, temperature)] = dict(zip(cells, values))
    return table


def read_log_figures(path, figure, count):
    values = []
    for line in read_text(path).splitlines():
        match = re.fullmatch(rf"\s*{figure}\s*=\s*(\S+)\s*", line)
        if match:
            if not NUMBER.fullmatch(match[1]):
                raise TableError(f"{path}: {figure} = {match[1]} is not a number")
            values.append(float(match[1]))
    if len(values) != count:
        raise TableError(f"{path}: {len(values)} lines '{figure} = number', not {count}")
    return values


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def grid_table(header, rows):
    """A reStructuredText grid table."""
    widths = [max(len(str(row[k])) for row in [header] + rows) for k in range(len(header))]

    def line(char):
        return "+" + "+".join(char * (width + 2) for width in widths) + "+"

    def cells(row):
        return "|" + "|".join(f" {str(value):<{width}} " for value, width in zip(row, widths)) + "|"

    out = [line("-"), cells(header), line("=")]
    for row in rows:
        out += [cells(row), line("-")]
    return "\n".join(out) + "\n"


def number(value, digits):
    return f"{value:.{digits}f}"


def point_table(table, cells, digits):
    header = ["Corner", "Temperature"] + [f"``{cell}``" for cell in cells]
    rows = [[corner, f"{temperature} C"] + [number(table[(corner, temperature)][cell], digits)
                                            for cell in cells]
            for corner in CORNERS for temperature in TEMPERATURES]
    return grid_table(header, rows)


def sizes_table(sizes, figures, primitive):
    header = ["Cell", "Device", "W (um)", "L (um)", "Fingers", "Gate area (um2)", "Area (um2)"]
    if primitive == "pair":
        header.insert(5, "Rows")
    if primitive == "isolated_well":
        header.insert(1, "Kind")
    rows = []
    for cell, size in sizes.items():
        if size["primitive"] != primitive:
            continue
        key = f"{cell}.area_um2"
        if key not in figures:
            raise TableError(f"the report has no figure {key}")
        row = [f"``{cell}``", size["device"], f"{size['w']:g}", f"{size['l']:g}", str(size["nf"]),
               f"{size['w'] * size['l']:.3g}", f"{figures[key]:.1f}"]
        if primitive == "pair":
            row.insert(5, str(size["rows"]))
        if primitive == "isolated_well":
            row.insert(1, size["kind"])
        rows.append(row)
    if not rows:
        raise TableError(f"the size table has no {PRIMITIVE_TITLES[primitive]} cell")
    return grid_table(header, rows)


def op_table(bench, operating, cells):
    header = ["Cell", "``gmb_ratio`` (bench)", "gmbs/gm (operating point)", "Difference"]
    rows = []
    for cell, measured, expected in zip(cells, bench, operating):
        if expected == 0:
            raise TableError(f"{cell}: operating-point gmbs/gm is zero")
        rows.append([f"``{cell}``", f"{measured:.4f}", f"{expected:.4f}",
                     f"{100 * (measured - expected) / expected:+.2f} %"])
    return grid_table(header, rows)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def commit_of(root):
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise TableError(f"git can't name the commit: {done.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


def write_tables(root, out, run):
    build = root / "build" / "signoff" / "primitives"
    report = read_report(build / "report.json")
    sizes = tomllib.loads(read_text(root / "layout" / "sizes.toml"))
    values = build / "spec" / "values.csv"
    op_log = root / "build" / "tests" / "tub_op" / "spec" / "tub_op" / "tt_temp_27.0" / "run.log"
    tub_cells = BENCH_CELLS["tub_body_transconductance"]

    source = (f"signoff {report['version']}, signoff run signoff/primitives.toml in make test "
              f"at commit {run}")
    tables = {
        "pair_sizes":  sizes_table(sizes, report["figures"], "pair"),
        "guard_sizes": sizes_table(sizes, report["figures"], "guard_ring"),
        "tub_sizes":   sizes_table(sizes, report["figures"], "isolated_well"),
        "pair_offset": point_table(read_values(values, "pair_systematic_offset"),
                                   BENCH_CELLS["pair_systematic_offset"], 1),
        "tub_gmb":     point_table(read_values(values, "tub_body_transconductance"), tub_cells, 3),
        "tub_op":      op_table(read_log_figures(op_log, "gmb_ratio", len(tub_cells)),
                                read_log_figures(op_log, "op_gmb_ratio", len(tub_cells)), tub_cells),
    }
    sources = {name: source for name in tables}
    sources["tub_op"] = (f"signoff {report['version']}, signoff sim tests/cases/tub_op.toml tub_op "
                         f"--schematic at tt and 27 C in make test (tests/test_tub_bench.py) "
                         f"at commit {run}")

    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, table in tables.items():
        path = out / f"{name}.rst"
        path.write_text(f".. Generated by doc/tables.py from {sources[name]}. Do not edit.\n\n"
                        + table)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet tables from a sign-off run.")
    parser.add_argument("--root", default=ROOT, type=Path, help="project root")
    parser.add_argument("--out", default=ROOT / "doc" / "generated", type=Path, help="folder for the tables")
    options = parser.parse_args(argv)
    try:
        for path in write_tables(options.root, options.out, commit_of(options.root)):
            print(f"tables.py: wrote {path}")
    except TableError as error:
        print(f"tables.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
