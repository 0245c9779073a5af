# ----------------------------------------------------------------------------
# tables.py : datasheet tables from a sign-off run of the primitive library
# ----------------------------------------------------------------------------
# Writes doc/generated/*.rst from layout/sizes.toml, the report, spec values
# and mirror run logs of 'signoff run signoff/primitives.toml', the schematic
# runs of tests/test_tub_bench.py and tests/test_mirror_bench.py, and the
# extracted netlists and groups files that tests/test_wiring.py reads, the
# checker's figures of every built cell, the gm/ID tables and second routes
# of 'make gmid', the summary of 'gribo size ota --json' and the op and swing
# runs of 'signoff run signoff/ota.toml'. Run it from the project's root after
# 'make test' on a clean tree: python3 doc/tables.py

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from gribo import check, gmbstudy, opbench, wiring  # noqa: E402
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
# OTA sizing and schematic runs
# ----------------------------------------------------------------------------

# Instances whose gm/I_D at tt 27 C the sizes table gives, with the sizing's device
OTA_GMID_DEVICES = {
    "xm1":     "M1",
    "xm4":     "M4",
    "xm2p":    "M2",
    "xm3p":    "M3",
    "xan11_p": "M11n",
    "xap14_p": "M14p",
    "xan12_p": "M12",
    "xap13_p": "M13",
    "xin_n":   "n input",
    "xin_p":   "p input",
}

OTA_MARGIN_DEVICES = ("M1", "M4", "M11n", "M14p", "M12", "M13", "n lift source", "p lift source")

# Columns of the sizing's point tables: title, key, scale, digits
OTA_NODE_COLUMNS = (
    ("X (V)",                           "x",           1,    3),
    ("Y (V)",                           "y",           1,    3),
    ("``lift_n`` (V)",                  "lift_n",      1,    3),
    ("``lift_p`` (V)",                  "lift_p",      1,    3),
    ("Body bias, n (mV)",               "body_n",      1000, 0),
    ("Body bias, p (mV)",               "body_p",      1000, 0),
    ("M11n margin, gate at vcm (mV)",   "M11n at vcm", 1000, 0),
    ("M14p margin, gate at vcm (mV)",   "M14p at vcm", 1000, 0),
)
OTA_FIGURE_COLUMNS = (
    ("Gain (dB)",                       "gain_db",     1,    1),
    ("Unity-gain frequency (MHz)",      "ugf_mhz",     1,    1),
    ("Non-dominant pole (MHz)",         "pole_mhz",    1,    0),
    ("Gain loss at 0.25 V a side (dB)", "loss_db",     1,    2),
    ("Swing, peak to peak (V)",         "swing_v",     1,    2),
)

# Figures of each bench's log with the lines printed at a point, and their digits
OTA_OP_FIGURES    = (("idd_ua", 1), ("vocm_error_mv", 1), ("vbs_forward_mv", 1),
                     ("boost_n_vbs_mv", 2), ("boost_p_vsb_mv", 2), ("headroom_mv", 1))
OTA_SWING_FIGURES = (("vod_pp_v", 1), ("vod_low_v", 1), ("vod_high_v", 1), ("gain0_db", 1))
OTA_LOOP_FIGURES  = (("pm_deg", 1), ("ugf_mhz", 1), ("crossings", 1))
OTA_START_FIGURES = (("kick_still_mv", 1), ("ramp_still_mv", 1), ("down_still_mv", 1), ("kick_mv", 1),
                     ("err_mv", 1), ("down_mv", 1))
OTA_DIGITS        = {"idd_ua": 1, "vocm_error_mv": 2, "vbs_forward_mv": 1, "boost_n_vbs_mv": 1,
                     "boost_p_vsb_mv": 1, "headroom_mv": 1, "vod_pp_v": 3, "vod_low_v": 3,
                     "vod_high_v": 3, "gain0_db": 1, "pm_deg": 1, "ugf_mhz": 1, "crossings": 0,
                     "kick_still_mv": 4, "ramp_still_mv": 4, "down_still_mv": 4, "kick_mv": 4,
                     "err_mv": 4, "down_mv": 4}
OTA_BOOST_SIDES   = {"boost_n_vbs_mv": "n", "boost_p_vsb_mv": "p"}

# Run folders of the 1.8 V points, which signoff names without a vdd
OTA_RUN_FOLDER = "{corner}_cload_1p_temp_{temperature}"
OTA_OP_LOG     = "command.log"
OTA_DECK_LOG   = "run.log"
OTA_BENCH      = "xdut"
OTA_X_NODES    = ("xp", "xn")
OTA_Y_NODES    = ("yp", "yn")
BOOST_ORDER    = re.compile(r"opbench: ([np]) boost devices in order: (.*)")

# Hand check at tt 27 C
HAND_POINT         = ("tt", "27")
HAND_CURRENT_LIMIT = 0.10
HAND_VOLTAGE_LIMIT = 0.030
HAND_SWING_LIMIT   = 0.15


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_numbers(path, where, figures, names=()):
    """Refuse a part of the sizing summary that is not a table of numbers, but for the
    text fields in names."""
    if not isinstance(figures, dict) or not figures:
        raise TableError(f"{path}: {where} is not a table of figures")
    for key, value in figures.items():
        if key in names:
            if not isinstance(value, str) or not value:
                raise TableError(f"{path}: {where} {key} = {value!r} is not a name")
        elif not is_number(value):
            raise TableError(f"{path}: {where} {key} = {value!r} is not a number")


def read_size_summary(path):
    """The summary of gribo size ota --json, every figure of it checked to be a number."""
    try:
        summary = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise TableError(f"{path} is garbled: {error}") from None
    if not isinstance(summary, dict):
        raise TableError(f"{path} is garbled: not a JSON object")
    for key in ("points", "tally", "offset", "sizes"):
        if key not in summary:
            raise TableError(f"{path} has no {key}")
    if not isinstance(summary["points"], dict):
        raise TableError(f"{path}: points is not a table of points")

    # Nine points
    for corner, temperature in POINTS:
        where = f"{corner} {temperature} C"
        point = summary["points"].get(f"{corner} {temperature}")
        if not isinstance(point, dict):
            raise TableError(f"{path}: no point {where}")
        check_numbers(path, f"{where} nodes", point.get("nodes"))
        check_numbers(path, f"{where} figures", point.get("figures"))
        devices = point.get("devices")
        if not isinstance(devices, dict) or not devices:
            raise TableError(f"{path}: {where} devices is not a table of devices")
        for name, device in devices.items():
            check_numbers(path, f"{where} {name}", device, names=("name",))

    # Tally, offset and sizes
    check_numbers(path, "tally", summary["tally"])
    check_numbers(path, "offset", summary["offset"])
    sizes = summary["sizes"]
    if not isinstance(sizes, list) or not sizes:
        raise TableError(f"{path}: sizes is not a list of devices")
    for entry in sizes:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise TableError(f"{path}: a size has no name: {entry!r}")
        fields = {key: entry.get(key) for key in ("role", "primitive", "device", "w", "l", "nf", "current")}
        check_numbers(path, f"size of {entry['name']}", fields, names=("role", "primitive", "device"))
    return summary


def sizing_value(summary, point, part, key, field=None):
    """One figure of the sizing at point: a node, a predicted figure or a device's field."""
    corner, temperature = point
    entries = summary["points"][f"{corner} {temperature}"][part]
    if key not in entries:
        raise TableError(f"the sizing has no {key} at {corner} {temperature} C")
    value = entries[key]
    if field is not None:
        if field not in value:
            raise TableError(f"the sizing has no {field} of {key} at {corner} {temperature} C")
        value = value[field]
    return value


def ota_run_folder(folder, point):
    corner, temperature = point
    return Path(folder) / OTA_RUN_FOLDER.format(corner=corner, temperature=temperature)


def read_ota_runs(folder, log_name, figures):
    """Figures of one bench's 1.8 V runs by point, each a list in print order."""
    table = {}
    for point in POINTS:
        log = ota_run_folder(folder, point) / log_name
        if not log.is_file():
            raise TableError(f"{folder}: no run log at {point[0]} {point[1]} C "
                             f"({log.parent.name}/{log_name})")
        table[point] = {figure: read_log_figures(log, figure, count) for figure, count in figures}
    return table


def read_boost_order(folder):
    """{side: boost devices} in the order that the op bench prints their figures, the
    same at every point."""
    order, first = None, None
    for point in POINTS:
        log = ota_run_folder(folder, point) / OTA_OP_LOG
        found = {}
        for line_number, line in enumerate(read_text(log).splitlines(), 1):
            match = BOOST_ORDER.fullmatch(line.strip())
            if not match:
                continue
            names = [name.strip() for name in match[2].split(",")]
            if match[1] in found or not all(re.fullmatch(r"[\w.]+", name) for name in names):
                raise TableError(f"{log}:{line_number}: line can't be read: {line.strip()}")
            found[match[1]] = names
        for side in ("n", "p"):
            if side not in found:
                raise TableError(f"{log}: no order of the {side} boost devices")
        if order is None:
            order, first = found, point
        elif found != order:
            raise TableError(f"{log}: the boost devices are printed in another order than at "
                             f"{first[0]} {first[1]} C")
    return order


def read_ota_nodes(folder, point):
    """Voltages of the X and Y nodes of the op run at point, from the raw file it keeps."""
    raw = ota_run_folder(folder, point) / opbench.RAW_NAME
    if not raw.is_file():
        raise TableError(f"{raw} is missing")
    try:
        vectors = opbench.read_raw(raw)
    except opbench.BenchError as error:
        raise TableError(str(error)) from None
    volts = {}
    for net in OTA_X_NODES + OTA_Y_NODES:
        node = f"{OTA_BENCH}.{net}"
        if node not in vectors:
            raise TableError(f"{raw}: no voltage of node {node}")
        volts[net] = vectors[node]
    return volts


def ota_sizes_table(summary):
    typical = summary["points"]["tt 27"]["devices"]
    header = ["Instance", "Role", "Primitive", "Device", "W (um)", "L (um)", "Fingers", "Current (uA)",
              "gm/I_D at tt 27 C (1/V)"]
    rows, found = [], set()
    for entry in summary["sizes"]:
        title = PRIMITIVE_TITLES.get(entry["primitive"])
        if title is None:
            raise TableError(f"{entry['name']}: primitive {entry['primitive']!r} is not one of the library's")
        gm_id = ""
        if entry["name"] in OTA_GMID_DEVICES:
            device = OTA_GMID_DEVICES[entry["name"]]
            named = sizing_value(summary, HAND_POINT, "devices", device, "name")
            if named != entry["name"]:
                raise TableError(f"the sizing's {device} at tt 27 C is {named}, not {entry['name']}")
            if entry["current"] <= 0:
                raise TableError(f"{entry['name']}: current {entry['current']} uA can't give gm/I_D")
            gm_id = f"{typical[device]['gm'] / (entry['current'] * 1e-6):.1f}"
            found.add(entry["name"])
        rows.append([f"``{entry['name']}``", entry["role"], title, entry["device"], f"{entry['w']:g}",
                     f"{entry['l']:g}", f"{entry['nf']:g}", f"{entry['current']:g}", gm_id])
    if missing := [name for name in OTA_GMID_DEVICES if name not in found]:
        raise TableError(f"the sizes list has no {missing[0]} ({OTA_GMID_DEVICES[missing[0]]})")
    return grid_table(header, rows)


def ota_margins_table(summary):
    header = ["Corner", "Temperature"] + [f"{device} (mV)" for device in OTA_MARGIN_DEVICES]
    rows = [[corner, f"{temperature} C"]
            + [number(1000 * sizing_value(summary, (corner, temperature), "devices", device, "margin"), 0)
               for device in OTA_MARGIN_DEVICES]
            for corner, temperature in POINTS]
    return grid_table(header, rows)


def sizing_point_table(summary, part, columns):
    header = ["Corner", "Temperature"] + [title for title, _, _, _ in columns]
    rows = [[corner, f"{temperature} C"]
            + [number(scale * sizing_value(summary, (corner, temperature), part, key), digits)
               for _, key, scale, digits in columns]
            for corner, temperature in POINTS]
    return grid_table(header, rows)


def ota_nodes_table(summary):
    return sizing_point_table(summary, "nodes", OTA_NODE_COLUMNS)


def ota_predicted_table(summary):
    return sizing_point_table(summary, "figures", OTA_FIGURE_COLUMNS)


def ota_tally_table(summary):
    tally = summary["tally"]
    rows = [[group, f"{value:.1f}"] for group, value in tally.items()]
    rows.append(["total", f"{sum(tally.values()):.1f}"])
    return grid_table(["Group", "Current (uA)"], rows)


def ota_offset_table(summary):
    offset = summary["offset"]
    if negative := [term for term, value in offset.items() if value < 0]:
        raise TableError(f"offset term {negative[0]} is negative: {offset[negative[0]]}")
    rows = [[term, f"{1e3 * value:.2f}"] for term, value in offset.items()]
    total = 1e3 * math.sqrt(sum(value ** 2 for value in offset.values()))
    rows.append(["total, root sum of squares", f"{total:.2f}"])
    return grid_table(["Term", "3 sigma (mV)"], rows)


def ota_bench_table(runs, figures, order=None):
    """One line a figure, one column a point; a boost figure has a line for each device
    in the bench's order."""
    lines = []
    for figure, count in figures:
        side = OTA_BOOST_SIDES.get(figure)
        if side is None:
            lines.append((f"``{figure}``", figure, 0))
            continue
        names = order[side]
        if len(names) != count:
            raise TableError(f"{len(names)} {side} boost devices in the op bench's order, not {count}")
        lines += [(f"``{figure}``, ``{name.split('.')[0]}``", figure, k) for k, name in enumerate(names)]
    for corner, temperature in POINTS:
        if (corner, temperature) not in runs:
            raise TableError(f"no bench figures at {corner} {temperature} C")
    rows = [[title] + [number(runs[point][figure][k], OTA_DIGITS[figure]) for point in POINTS]
            for title, figure, k in lines]
    return grid_table(["Figure"] + point_header(), rows)


def signed(value, digits):
    text = number(value, digits)
    return text if text.startswith("-") or float(text) == 0 else "+" + text


def hand_row(title, predicted, simulated, kind, scale, digits):
    """One line of the hand check: a voltage is judged in mV, a current or swing relative
    to the prediction."""
    if kind == "voltage":
        difference = simulated - predicted
        within = abs(difference) <= HAND_VOLTAGE_LIMIT
        judged = [f"{signed(1e3 * difference, 1)} mV", f"{1e3 * HAND_VOLTAGE_LIMIT:.0f} mV"]
    else:
        limit = {"current": HAND_CURRENT_LIMIT, "swing": HAND_SWING_LIMIT}[kind]
        if predicted <= 0:
            raise TableError(f"{title}: the prediction {predicted} can't be compared by ratio")
        difference = (simulated - predicted) / predicted
        within = abs(difference) <= limit
        judged = [f"{signed(100 * difference, 1)} %", f"{100 * limit:.0f} %"]
    return ([title, number(scale * predicted, digits), number(scale * simulated, digits)] + judged
            + ["within" if within else "outside"])


def ota_hand_table(summary, op_point, swing_point, volts, order):
    """The sizing at tt 27 C against the op and swing benches and the op run's nodes."""
    nodes = summary["points"]["tt 27"]["nodes"]
    for key in ("x", "y", "body_n", "body_p"):
        if key not in nodes:
            raise TableError(f"the sizing has no {key} at tt 27 C")
    swing = sizing_value(summary, HAND_POINT, "figures", "swing_v")

    rows = [hand_row("Supply current (uA)", sum(summary["tally"].values()), op_point["idd_ua"][0],
                     "current", 1, 1)]
    for title, key, nets in (("X", "x", OTA_X_NODES), ("Y", "y", OTA_Y_NODES)):
        for net in nets:
            if net not in volts:
                raise TableError(f"no voltage of node {net} from the op run")
            rows.append(hand_row(f"{title} at ``{net}`` (V)", nodes[key], volts[net], "voltage", 1, 3))
    for key, figure, side in (("body_n", "boost_n_vbs_mv", "n"), ("body_p", "boost_p_vsb_mv", "p")):
        names, values = order[side], op_point[figure]
        if len(names) != len(values):
            raise TableError(f"{len(values)} lines of {figure} for {len(names)} {side} boost devices")
        for name, value in zip(names, values):
            rows.append(hand_row(f"Body bias of ``{name.split('.')[0]}`` (mV)", nodes[key], value / 1000,
                                 "voltage", 1000, 1))
    rows.append(hand_row("Swing, peak to peak (V)", swing, swing_point["vod_pp_v"][0], "swing", 1, 3))
    return grid_table(["Quantity", "Predicted", "Simulated", "Difference", "Limit", "Result"], rows)


def ota_block_tables(root, run):
    """OTA datasheet tables from the sizing summary and the op and swing runs of signoff."""
    summary = read_size_summary(root / "build" / "size" / "ota.json")
    build = root / "build" / "signoff" / "ota"
    report = read_report(build / "report.json")
    if report["name"] != "ota":
        raise TableError(f"{build / 'report.json'} is the report of {report['name']}, not of ota")
    op_runs = read_ota_runs(build / "spec" / "op", OTA_OP_LOG, OTA_OP_FIGURES)
    swing_runs = read_ota_runs(build / "spec" / "swing", OTA_DECK_LOG, OTA_SWING_FIGURES)
    loop_runs = read_ota_runs(build / "spec" / "loop", OTA_DECK_LOG, OTA_LOOP_FIGURES)
    start_runs = read_ota_runs(build / "spec" / "startup", OTA_DECK_LOG, OTA_START_FIGURES)
    order = read_boost_order(build / "spec" / "op")
    volts = read_ota_nodes(build / "spec" / "op", HAND_POINT)

    tables = {
        "ota_sizes":     ota_sizes_table(summary),
        "ota_margins":   ota_margins_table(summary),
        "ota_nodes":     ota_nodes_table(summary),
        "ota_predicted": ota_predicted_table(summary),
        "ota_tally":     ota_tally_table(summary),
        "ota_offset":    ota_offset_table(summary),
        "ota_op":        ota_bench_table(op_runs, OTA_OP_FIGURES, order),
        "ota_swing":     ota_bench_table(swing_runs, OTA_SWING_FIGURES),
        "ota_loop":      ota_bench_table(loop_runs, OTA_LOOP_FIGURES),
        "ota_startup":   ota_bench_table(start_runs, OTA_START_FIGURES),
        "ota_hand":      ota_hand_table(summary, op_runs[HAND_POINT], swing_runs[HAND_POINT], volts, order),
    }
    sizing = f"gribo size ota in make test at commit {run}"
    bench = f"signoff {report['version']}, signoff run signoff/ota.toml in make test at commit {run}"
    sources = {name: sizing for name in tables}
    for name in ("ota_op", "ota_swing", "ota_loop", "ota_startup"):
        sources[name] = bench
    sources["ota_hand"] = (f"gribo size ota and signoff {report['version']}, signoff run signoff/ota.toml "
                           f"at tt and 27 C in make test at commit {run}")
    return tables, sources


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
    ota_tables, ota_sources = ota_block_tables(root, run)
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
