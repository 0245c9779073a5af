# ----------------------------------------------------------------------------
# tables.py : datasheet tables from a sign-off run of the primitive library
# ----------------------------------------------------------------------------
# Writes doc/generated/*.rst from layout/sizes.toml, the report, spec values
# and mirror run logs of 'signoff run signoff/primitives.toml', the schematic
# runs of tests/test_tub_bench.py and tests/test_mirror_bench.py, and the
# extracted netlists and groups files that tests/test_wiring.py reads, the
# checker's figures of every built cell, and the gm/ID tables and second
# routes of 'make gmid'. Run it from the project's root after 'make test' on a
# clean tree: python3 doc/tables.py

import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from gribo import check, gmbstudy, wiring  # noqa: E402
from gribo.rst import grid_table  # noqa: E402
from gribo.gmid import TableError as GmidError, Tables  # noqa: E402

# Cells in the order that each bench prints them
BENCH_CELLS = {
    "pair_systematic_offset": ("pair_small", "pair_medium", "pair_large", "pair_pfet_medium",
                               "pair_short", "pair_pfet_std"),
    "tub_body_transconductance": ("tub_n_small", "tub_n_medium", "tub_n_large",
                                  "tub_p_small", "tub_p_medium", "tub_p_large"),
    "mirror_ratio_error": ("mirror_small", "mirror_medium", "mirror_large", "mirror_pfet_medium"),
    "cascode_mirror_ratio_error": ("cascode_small", "cascode_medium", "cascode_large",
                                   "cascode_pfet_medium", "cascode_pfet_std"),
}

# Copies of each cell that a bench places, in print order
BENCH_OUTPUTS = {
    "cascode_mirror_ratio_error": ("in", "rail", "mid"),
}

# Copies of each mirror printed as ratio_error_moved_pct
MOVED_COLUMNS = tuple((cell, output) for cell in BENCH_CELLS["mirror_ratio_error"]
                      for output in ("rail", "mid"))

OUTPUT_TITLES = {"in": "at ``in``", "rail": "0.4 V from rail", "mid": "mid-supply"}

# Devices of a cascode cell in the order that cascode_op prints their margins
MARGIN_DEVICES = ("M1", "M2", "M3", "M4")

# Cells whose matched nets are compared for wiring capacitance
MATCHED_PRIMITIVES = ("pair", "mirror", "cascode_mirror")

# Source resistor of the mirror hand check, in ohms (tests/test_mirror_bench.py)
HAND_OHMS = 1000.0

CORNERS      = ("tt", "ss", "ff")
TEMPERATURES = ("-40", "27", "125")
POINTS       = tuple((corner, temperature) for corner in CORNERS for temperature in TEMPERATURES)
WHERE        = re.compile(r"(tt|ss|ff) temp=(-?\d+)")
NUMBER       = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

PRIMITIVE_TITLES = {"pair": "pair", "guard_ring": "guard ring", "isolated_well": "isolated well",
                    "mirror": "mirror", "cascode_mirror": "cascode mirror"}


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


def bench_columns(row):
    """What one point of a row holds in print order: cells, or (cell, output) pairs."""
    cells = BENCH_CELLS[row]
    if row not in BENCH_OUTPUTS:
        return cells
    return tuple((cell, output) for cell in cells for output in BENCH_OUTPUTS[row])


def read_values(path, row):
    """Values of one row by (corner, temperature), each keyed by its cell."""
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
    for number, line in enumerate(read_text(path).splitlines(), 1):
        named = re.match(rf"\s*{re.escape(figure)}\b(.*)", line)
        if not named:
            continue
        # Refuse any other line under the figure's name, because a skipped line
        # could hide behind a full count
        match = re.fullmatch(r"\s*=\s*(\S+)\s*", named[1])
        if not match:
            raise TableError(f"{path}:{number}: line can't be read: {line.strip()}")
        if not NUMBER.fullmatch(match[1]):
            raise TableError(f"{path}: {figure} = {match[1]} is not a number")
        values.append(float(match[1]))
    if len(values) != count:
        raise TableError(f"{path}: {len(values)} lines '{figure} = number', not {count}")
    return values


def read_point_logs(folder, figure, count, suffix=""):
    """Figures of one bench's run logs by (corner, temperature), each a list in print order."""
    table = {}
    for corner, temperature in POINTS:
        log = Path(folder) / f"{corner}_temp_{temperature}{suffix}" / "run.log"
        if not log.is_file():
            raise TableError(f"{folder}: no run log at {corner} {temperature} C ({log.parent.name})")
        table[(corner, temperature)] = read_log_figures(log, figure, count)
    return table


def read_moved(folder):
    """Errors of the moved mirror copies by point, keyed (cell, output), from signoff run."""
    points = read_point_logs(folder, "ratio_error_moved_pct", len(MOVED_COLUMNS))
    return {point: dict(zip(MOVED_COLUMNS, values)) for point, values in points.items()}


def read_copies(folder, row, figure):
    """One row's figures by point, keyed by bench column, from its bench's run logs.

    signoff's values.csv keeps each distinct value once a point, so copies that
    print one value (the copies held at in, on a schematic) can't be told apart there.
    """
    columns = bench_columns(row)
    points = read_point_logs(folder, figure, len(columns))
    return {point: dict(zip(columns, values)) for point, values in points.items()}


def read_margins(folder):
    """Saturation margins of cascode_op by point, M1 to M4 cell by cell, from signoff sim."""
    count = len(MARGIN_DEVICES) * len(BENCH_CELLS["cascode_mirror_ratio_error"])
    return read_point_logs(folder, "sat_margin_mv", count, suffix=".0")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def number(value, digits):
    # Print a rounded zero without its sign
    text = f"{value:.{digits}f}"
    return text.lstrip("-") if float(text) == 0 else text


def point_header():
    return [f"{corner} {temperature} C" for corner, temperature in POINTS]


def point_table(table, cells, digits):
    header = ["Corner", "Temperature"] + [f"``{cell}``" for cell in cells]
    rows = [[corner, f"{temperature} C"] + [number(table[(corner, temperature)][cell], digits)
                                            for cell in cells]
            for corner in CORNERS for temperature in TEMPERATURES]
    return grid_table(header, rows)


def gate_area(size):
    """Gate area in um2: of one device, or of every device of a mirror."""
    area = size["w"] * size["l"]
    if size["primitive"] == "mirror":
        return area * (1 + size["ratio"])
    if size["primitive"] == "cascode_mirror":
        return 2 * area * (1 + size["ratio"])
    return area


def sizes_table(sizes, figures, primitive):
    mirrors = primitive in ("mirror", "cascode_mirror")
    header = ["Cell", "Device", "W (um)", "L (um)", "Fingers", "Gate area (um2)", "Area (um2)"]
    if primitive == "pair":
        header.insert(5, "Rows")
    if mirrors:
        header[5:6] = ["Ratio", "Rows", "Gate area, all devices (um2)"]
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
               f"{gate_area(size):.3g}", f"{figures[key]:.1f}"]
        if primitive == "pair":
            row.insert(5, str(size["rows"]))
        if mirrors:
            row[5:5] = [f"1:{size['ratio']}", str(size["rows"])]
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


def copy_table(table, columns, digits):
    """One line for each (cell, output) copy, one column for each point."""
    header = ["Cell", "Output"] + point_header()
    rows = [[f"``{cell}``", OUTPUT_TITLES[output]]
            + [number(table[point][(cell, output)], digits) for point in POINTS]
            for cell, output in columns]
    return grid_table(header, rows)


def weakest_margin(margins):
    """(device, margin) of the least margin among M1 to M4, the first of a tie."""
    device, least = MARGIN_DEVICES[0], margins[0]
    for name, value in zip(MARGIN_DEVICES[1:], margins[1:]):
        if value < least:
            device, least = name, value
    return device, least


def margin_table(points, cells):
    """The weakest saturation margin of each cell at each point, with its device."""
    count = len(MARGIN_DEVICES)
    for corner, temperature in POINTS:
        margins = points.get((corner, temperature))
        if margins is None:
            raise TableError(f"no margins at {corner} {temperature} C")
        if len(margins) != count * len(cells):
            raise TableError(f"{len(margins)} margins at {corner} {temperature} C, not {count * len(cells)}")

    def weakest(point, k):
        device, least = weakest_margin(points[point][count * k:count * k + count])
        return f"{number(least, 0)} ({device})"

    rows = [[f"``{cell}``"] + [weakest(point, k) for point in POINTS] for k, cell in enumerate(cells)]
    return grid_table(["Cell"] + point_header(), rows)


def hand_table(plain, resistor, ohms):
    """The mirror's output current with and without a source resistor against the hand figure."""
    gm, gmbs = plain["op_gm"], plain["op_gmbs"]
    before, after = plain["out_current_a"], resistor["out_current_a"]
    if before <= 0 or gm <= 0 or gmbs < 0:
        raise TableError(f"operating point can't be used: I {before} A, gm {gm} S, gmbs {gmbs} S")
    loop = (gm + gmbs) * ohms
    header = ["R (ohm)", "g_m (uS)", "g_mbs (uS)", "I without R (uA)", "I with R (uA)",
              "Drop (%)", "Hand figure (%)", "Difference"]
    drop, hand = 1 - after / before, loop / (1 + loop)
    row = [f"{ohms:g}", f"{gm * 1e6:.1f}", f"{gmbs * 1e6:.1f}", f"{before * 1e6:.3f}",
           f"{after * 1e6:.3f}", f"{100 * drop:.2f}", f"{100 * hand:.2f}",
           f"{100 * (drop - hand) / hand:+.1f} %"]
    return grid_table(header, [row])


def wiring_table(root, sizes):
    """Wiring capacitance of every matched pair of nets, read from the extracted netlists."""
    header = ["Cell", "Nets", "Capacitance (fF)", "Difference"]
    rows = []
    for cell, size in sizes.items():
        if size["primitive"] not in MATCHED_PRIMITIVES:
            continue
        try:
            pairs, note = wiring.wiring_pairs(root / "build" / "tcl" / f"{cell}.groups.json")
            if note is not None:
                rows.append([f"``{cell}``", "none of equal load", "", "not compared"])
                continue
            text = read_text(root / "build" / "extracted" / f"{cell}.spice")
            judged = wiring.judge(pairs, wiring.wiring_capacitance(text, cell))
        except wiring.WiringError as error:
            raise TableError(f"{cell}: {error}") from None
        for first, second, first_farads, second_farads, percent, _ in judged:
            rows.append([f"``{cell}``", f"``{first}``, ``{second}``",
                         f"{first_farads * 1e15:.3f}, {second_farads * 1e15:.3f}", f"{percent:.2f} %"])
    return grid_table(header, rows)


def check_tables(root, sizes):
    """The checker's sets and rings of every cell, read from the built GDS and groups files."""
    set_rows, ring_rows = [], []
    for cell in sizes:
        try:
            report = check.check(root / "build" / "gds" / f"{cell}.gds",
                                 root / "build" / "tcl" / f"{cell}.groups.json")
        except check.CheckError as error:
            raise TableError(f"{cell}: {error}") from None
        if not report.passed:
            raise TableError(f"{cell}: the checker fails: {report.errors[0]}")
        for matched in report.sets:
            devices = ", ".join(f"{group.name} {group.devices}" for group in matched.groups)
            x, y = (float(value) * report.dbu for value in matched.groups[0].centroid)
            largest = f"{matched.largest:.1f}" if matched.between else "one group"
            set_rows.append([f"``{cell}``", matched.name, devices, f"{x:.4f}, {y:.4f}", largest])
        for ring in report.rings:
            ring_rows.append([f"``{cell}``", ring.name, f"``{ring.net}``",
                              "closed" if ring.closed else "open", str(ring.gates)])
    sets = grid_table(["Cell", "Set", "Devices", "Centroid of the first group (um)",
                       "Largest distance (nm)"], set_rows)
    rings = grid_table(["Cell", "Ring", "Net", "State", "Gates in the hole"], ring_rows)
    return sets, rings


def log_point(path, names):
    return {name: read_log_figures(path, name, 1)[0] for name in names}


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def gmid_tables(root, op_log, run):
    """OTA datasheet tables from the gm/ID tables, their routes and the tub run."""
    tables = Tables(root / "build" / "gmid")
    tub_cells = BENCH_CELLS["tub_body_transconductance"]
    bench = read_log_figures(op_log, "gmb_ratio", len(tub_cells))
    try:
        parts = {
            "ota_thresholds":   gmbstudy.thresholds_table(tables),
            "ota_gmb_bias":     gmbstudy.bias_table(tables),
            "ota_gmb_points":   gmbstudy.points_table(tables),
            "ota_gmb_fit":      gmbstudy.fit_table(tables),
            "ota_gmb_readings": gmbstudy.readings_table(tables),
            "ota_gmb_exceed":   gmbstudy.equation_two_table(tables),
        }
        rows = []
        for cell, measured in zip(tub_cells, bench):
            figure = gmbstudy.tub_figure(tables, root / "layout" / "sizes.toml", cell)
            rows.append([f"``{cell}``", f"{figure:.4f}", f"{measured:.4f}",
                         f"{100 * (figure - measured) / measured:+.2f} %"])
    except (GmidError, gmbstudy.StudyError) as error:
        raise TableError(str(error)) from None
    tables_out = dict(parts)
    tables_out["ota_gmb_tub"] = grid_table(["Cell", "gm/ID table", "``gmb_ratio`` (bench)", "Difference"],
                                           rows)
    tables_out["ota_gmid_routes"] = routes_table(root / "build" / "gmid" / "check" / "routes.json")
    source = f"gribo gmb-study on the tables of make gmid in make test at commit {run}"
    sources = {name: source for name in tables_out}
    sources["ota_gmb_tub"] = (f"the tables of make gmid and signoff sim tests/cases/tub_op.toml tub_op "
                              f"--schematic at tt and 27 C in make test (tests/test_tub_bench.py) at commit {run}")
    sources["ota_gmid_routes"] = f"gribo gmid-check in make gmid in make test at commit {run}"
    return tables_out, sources


def routes_table(path):
    try:
        record = json.loads(read_text(path))
        comparisons, misses = record["comparisons"], record["misses"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{path}: garbled ({error})") from None
    if not comparisons:
        raise TableError(f"{path}: no comparison")
    header = ["Route", "Quantity and point", "Table", "Second route", "Difference", "Limit"]
    rows = [[c["route"], c["what"], f"{c['table']:.4g}", f"{c['second']:.4g}",
             f"{100 * c['error']:+.2f} %", f"{100 * c['limit']:.0f} %"] for c in comparisons]
    rows += [["miss", miss, "", "", "", ""] for miss in misses]
    return grid_table(header, rows)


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
    tests = root / "build" / "tests"
    plain_log = tests / "mirror_op" / "spec" / "mirror_op" / "tt_temp_27.0" / "run.log"
    resistor_log = tests / "mirror_op_drain_resistor" / "spec" / "mirror_op" / "tt_temp_27.0" / "run.log"
    margin_runs = tests / "cascode_op_points" / "spec" / "cascode_op"
    mirror_runs = build / "spec" / "mirror"
    cascode_runs = build / "spec" / "cascode"
    cascode_cells = BENCH_CELLS["cascode_mirror_ratio_error"]
    point = ("out_current_a", "op_gm", "op_gmbs")
    check_sets, check_rings = check_tables(root, sizes)

    tables = {
        "pair_sizes":  sizes_table(sizes, report["figures"], "pair"),
        "mirror_sizes":   sizes_table(sizes, report["figures"], "mirror"),
        "cascode_sizes":  sizes_table(sizes, report["figures"], "cascode_mirror"),
        "mirror_error":   point_table(read_values(values, "mirror_ratio_error"),
                                      BENCH_CELLS["mirror_ratio_error"], 4),
        "mirror_moved":   copy_table(read_moved(mirror_runs), MOVED_COLUMNS, 2),
        "cascode_error":  copy_table(read_copies(cascode_runs, "cascode_mirror_ratio_error", "ratio_error_pct"),
                                     bench_columns("cascode_mirror_ratio_error"), 4),
        "cascode_margin": margin_table(read_margins(margin_runs), cascode_cells),
        "mirror_hand":    hand_table(log_point(plain_log, point), log_point(resistor_log, point[:1]),
                                     HAND_OHMS),
        "wiring":         wiring_table(root, sizes),
        "check_sets":     check_sets,
        "check_rings":    check_rings,
        "guard_sizes": sizes_table(sizes, report["figures"], "guard_ring"),
        "tub_sizes":   sizes_table(sizes, report["figures"], "isolated_well"),
        "pair_offset": point_table(read_values(values, "pair_systematic_offset"),
                                   BENCH_CELLS["pair_systematic_offset"], 1),
        "tub_gmb":     point_table(read_values(values, "tub_body_transconductance"), tub_cells, 3),
        "tub_op":      op_table(read_log_figures(op_log, "gmb_ratio", len(tub_cells)),
                                read_log_figures(op_log, "op_gmb_ratio", len(tub_cells)), tub_cells),
    }
    sources = {name: source for name in tables}
    sources["cascode_error"] = (f"signoff {report['version']}, run logs of the cascode bench of signoff run "
                                f"signoff/primitives.toml in make test at commit {run}")
    sources["mirror_moved"] = (f"signoff {report['version']}, run logs of the mirror bench of signoff run "
                               f"signoff/primitives.toml in make test at commit {run}")
    sources["cascode_margin"] = (f"signoff {report['version']}, signoff sim tests/cases/cascode_op.toml "
                                 f"cascode_op --schematic at tt, ss and ff and -40, 27 and 125 C in make test "
                                 f"(tests/test_mirror_bench.py) at commit {run}")
    sources["mirror_hand"] = (f"signoff {report['version']}, signoff sim tests/cases/mirror_op.toml mirror_op "
                              f"--schematic at tt and 27 C, with and without the source resistor, in make test "
                              f"(tests/test_mirror_bench.py) at commit {run}")
    sources["wiring"] = (f"signoff {report['version']}, signoff extract signoff/primitives.toml in make test "
                         f"(tests/test_wiring.py) at commit {run}")
    for name in ("check_sets", "check_rings"):
        sources[name] = f"gribo check on the GDS and groups files of make test at commit {run}"
    sources["tub_op"] = (f"signoff {report['version']}, signoff sim tests/cases/tub_op.toml tub_op "
                         f"--schematic at tt and 27 C in make test (tests/test_tub_bench.py) "
                         f"at commit {run}")
    ota_tables, ota_sources = gmid_tables(root, op_log, run)
    tables.update(ota_tables)
    sources.update(ota_sources)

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
