# ----------------------------------------------------------------------------
# benchrun.py : runs the primitive benches on reference netlists
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from gribo.opbench import FAULT, NUMBER, SPICEINIT

# ----------------------------------------------------------------------------
# Bench, cells and kit
# ----------------------------------------------------------------------------

ROOT    = Path(__file__).resolve().parent.parent
DECK    = ROOT / "benches" / "pair.sp"
RUNS    = ROOT / "build" / "tests" / "pair_bench"
SIMS    = ROOT / "build" / "tests"
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
FIGURE  = "offset_uv"

# Deck order, which is also the order of the printed figures
CELLS = ("pair_small", "pair_medium", "pair_large", "pair_pfet_medium", "pair_short",
         "pair_pfet_std")

VALUE = re.compile(r"\s*=\s*(\S+)\s*")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------------

def parse_figures(text, figure, cells):
    """The values printed as 'figure = number' in an ngspice log, one for each cell in order."""
    line_pattern = re.compile(rf"\s*{re.escape(figure)}\b(.*)")
    values = []
    for line in text.splitlines():
        match = line_pattern.match(line)
        if not match:
            continue
        value = VALUE.fullmatch(match[1])
        if not value or not NUMBER.fullmatch(value[1]):
            raise BenchError(f"garbled figure line: {line.strip()!r}")
        number = float(value[1])
        if not math.isfinite(number):
            raise BenchError(f"figure is not finite: {line.strip()!r}")
        values.append(number)
    if not values:
        raise BenchError(f"no line '{figure} = number' in the log")
    if len(values) != len(cells):
        raise BenchError(f"{len(values)} lines '{figure} = number' in the log, not {len(cells)}")
    return dict(zip(cells, values))


def parse_offsets(text):
    """The offset of every cell in uV, by cell, from an ngspice log."""
    return parse_figures(text, FIGURE, CELLS)


def log_faults(text):
    return [line.strip() for line in text.splitlines() if FAULT.search(line)]


# ----------------------------------------------------------------------------
# Netlist edits
# ----------------------------------------------------------------------------

def joined_lines(text):
    return re.sub(r"\n[ \t]*\+", " ", text).splitlines()


def with_source_resistor(text, cell, ohms):
    """The netlist with a resistor between the source port and every device whose gate is inp."""
    return with_resistor_in_source(text, cell, ohms, 2, "inp", "source_a")


def with_resistor_in_source(text, cell, ohms, position, net, node):
    """The netlist with every device of cell whose terminal at position (1 drain, 2 gate) is net
    moved onto the new source node, and one resistor from there to the source port."""
    terminal = {1: "drain", 2: "gate"}[position]
    lines, inside, moved, closed = [], False, 0, False
    for line in joined_lines(text):
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and inside:
            raise BenchError(f"no closed subcircuit {cell} in the netlist")
        elif first == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if "source" not in words[2:]:
                raise BenchError(f"subcircuit {cell} has no port source")
            inside = True
        elif inside and first == ".ends":
            lines.append(f"R{node} {node} source {ohms:g}")
            inside, closed = False, True
        elif inside and first[:1] in ("x", "m") and len(words) > 4 and words[position] == net:
            if words[3] != "source":
                raise BenchError(f"device {words[0]} of {cell} has its source on {words[3]}, not on the port source")
            words[3] = node
            line = " ".join(words)
            moved += 1
        lines.append(line)
    if not closed:
        raise BenchError(f"no closed subcircuit {cell} in the netlist")
    if not moved:
        raise BenchError(f"no device of {cell} has its {terminal} on {net}")
    return "\n".join(lines) + "\n"


def without_subcircuit(text, cell):
    """The netlist less the subcircuit cell, which must be there."""
    pattern = re.compile(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*\n?")
    if not pattern.search(text):
        raise BenchError(f"no closed subcircuit {cell} in the netlist")
    return pattern.sub("", text)


def with_defaults(path, **values):
    """The stand-in netlist at path with its parameters' defaults replaced by values, each
    default found exactly once on a continuation line."""
    text = Path(path).read_text()
    for name, value in values.items():
        text, count = re.subn(rf"(?m)^(\+.*\b{name}=)\S+", rf"\g<1>{value:.12g}", text)
        if count != 1:
            raise BenchError(f"the stand-in has {count} defaults of {name}, not 1")
    return text


# ----------------------------------------------------------------------------
# Shift check
# ----------------------------------------------------------------------------

def shift_ratio(shift_uv, expected_uv):
    """The measured shift over the expected one, which must be nonzero."""
    if expected_uv == 0 or not math.isfinite(expected_uv) or not math.isfinite(shift_uv):
        raise BenchError(f"shift {shift_uv} uV can't be compared with {expected_uv} uV")
    return shift_uv / expected_uv


def shift_holds(shift_uv, expected_uv, low=0.8, high=1.6):
    return low <= shift_ratio(shift_uv, expected_uv) <= high


# ----------------------------------------------------------------------------
# Agreement check
# ----------------------------------------------------------------------------

def relative_error(value, reference):
    """|value - reference| over |reference|, which must be finite and nonzero."""
    if reference == 0 or not math.isfinite(reference) or not math.isfinite(value):
        raise BenchError(f"{value} can't be compared with {reference}")
    return abs(value - reference) / abs(reference)


def agrees(value, reference, limit=0.10):
    return relative_error(value, reference) <= limit


def worst_disagreement(figures, references):
    """(cell, relative error) of the cell whose figure lies furthest from its reference."""
    if not figures or figures.keys() != references.keys():
        raise BenchError(f"figures of {sorted(figures)} can't be compared with references of {sorted(references)}")
    errors = {cell: relative_error(figures[cell], references[cell]) for cell in figures}
    cell = max(errors, key=errors.get)
    return cell, errors[cell]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def write_reference_netlists(cells):
    """Writes build/netlist afresh from the size table and returns its folder."""
    command = [sys.executable, "-c",
               "import sys; sys.path.insert(0, 'src'); from gribo.netlist import main; "
               "sys.exit(main(['--sizes', 'layout/sizes.toml', '--out', 'build/netlist']))"]
    done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"gribo netlist exited with {done.returncode}: {done.stderr.strip()}")
    folder = ROOT / "build" / "netlist"
    if missing := [cell for cell in cells if not (folder / f"{cell}.spice").is_file()]:
        raise BenchError(f"reference netlists missing in {folder}: {', '.join(missing)}")
    return folder


def deck_text(cells_text, corner="tt", vdd=1.8, temp=27):
    """The bench with the kit's library, supply, temperature and cells before its body."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    library = Path(pdk_root) / LIBRARY
    if not library.is_file():
        raise BenchError(f"the kit's library {library} is missing")
    if not DECK.is_file():
        raise BenchError(f"the bench {DECK} is missing")

    title, *body = DECK.read_text().splitlines()
    return "\n".join([title,
                      f".lib {library} {corner}",
                      f".param vdd={vdd}",
                      f".temp {temp}",
                      cells_text.rstrip(),
                      *body,
                      ""])


def run_deck(folder, deck_name, text, seconds=600):
    """Run text as deck_name, single-threaded, in folder made afresh, and return the log,
    which is also left in folder as run.log. A run that exits non-zero, reports a fault or
    outlasts seconds fails."""
    program = shutil.which("ngspice")
    if program is None:
        raise BenchError("ngspice is not on PATH")

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / deck_name).write_text(text)

    # ngspice reads .spiceinit from the working folder
    environment = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    log = folder / "run.log"
    try:
        done = subprocess.run([program, "-b", deck_name], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
                              timeout=seconds)
    except subprocess.TimeoutExpired as expired:
        output = expired.stdout or ""
        log.write_text(output if isinstance(output, str) else output.decode(errors="replace"))
        raise BenchError(f"ngspice ran longer than {seconds} s; see {log}") from None
    text = done.stdout
    log.write_text(text)
    faults = log_faults(text)
    if done.returncode != 0 or faults:
        first = faults[0] if faults else "no error line"
        raise BenchError(f"ngspice exited with {done.returncode} and reported {first!r}; see {log}")
    return text


def run_bench(name, cells_text, **corner):
    """Run the bench once in its own folder and return ({cell: offset in uV}, log text)."""
    text = run_deck(RUNS / name, "pair.sp", deck_text(cells_text, **corner))
    return parse_offsets(text), text


def run_log(folder, bench):
    """The one ngspice log that signoff sim left for bench under folder."""
    logs = sorted(Path(folder).glob(f"spec/{bench}/*/run.log"))
    if len(logs) != 1:
        raise BenchError(f"{len(logs)} run logs of bench {bench} under {folder}, not 1")
    return logs[0]


def signoff_sim(config, bench, name, corners, temps, defines=(), missed_row=False, at=()):
    """Run one bench of config on the schematics by signoff sim into build/tests/name, at
    each NAME=VALUES of at as well. With missed_row, a run whose figures miss a row (exit
    status 1) is read all the same."""
    program = shutil.which("signoff")
    if program is None:
        raise BenchError("signoff is not on PATH")

    folder = SIMS / name
    command = [program, "sim", str(config), bench, "--schematic", "--corner", ",".join(corners),
               "--at", f"temp={','.join(str(temp) for temp in temps)}", "--out", str(folder)]
    for define in defines:
        command += ["-D", define]
    for setting in at:
        command += ["--at", setting]
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    done = subprocess.run(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    if done.returncode != 0 and not (missed_row and done.returncode == 1):
        raise BenchError(f"signoff sim exited with {done.returncode}: {done.stdout.strip()}")
    return folder


def clean_log(log):
    """The text of one run log, which must hold no ngspice fault."""
    text = log.read_text(errors="replace")
    if faults := log_faults(text):
        raise BenchError(f"ngspice reported {faults[0]!r}; see {log}")
    return text


def run_signoff_sim(config, bench, name, corner="tt", temp=27, defines=(), missed_row=False, at=()):
    """Run one bench of config at one point and return its one run log."""
    folder = signoff_sim(config, bench, name, [corner], [temp], defines, missed_row, at)
    return clean_log(run_log(folder, bench))


# Nine points of the specification, as signoff sim names their run folders
NINE_POINTS = tuple((corner, temp) for corner in ("tt", "ss", "ff") for temp in (-40, 27, 125))
POINT_FOLDER = re.compile(r"(tt|ss|ff)_temp_(-?\d+)\.0")


def point_logs(folder, bench, points=NINE_POINTS):
    """{(corner, temp): run log} of every point under folder; exactly the points asked for."""
    logs = {}
    for log in sorted(Path(folder).glob(f"spec/{bench}/*/run.log")):
        match = POINT_FOLDER.fullmatch(log.parent.name)
        if not match:
            raise BenchError(f"run folder {log.parent.name} of bench {bench} names no corner and temperature")
        logs[(match[1], int(match[2]))] = log
    if missing := [point for point in points if point not in logs]:
        raise BenchError(f"no run log of bench {bench} at {', '.join(f'{c} {t} C' for c, t in missing)}")
    if extra := [point for point in logs if point not in points]:
        raise BenchError(f"run logs of bench {bench} at points not asked for: "
                         f"{', '.join(f'{c} {t} C' for c, t in extra)}")
    return logs


def run_signoff_points(config, bench, name, points=NINE_POINTS, defines=()):
    """Run one bench of config at every point and return {(corner, temp): log text}."""
    corners = list(dict.fromkeys(corner for corner, _ in points))
    temps = list(dict.fromkeys(temp for _, temp in points))
    folder = signoff_sim(config, bench, name, corners, temps, defines)
    return {point: clean_log(log) for point, log in point_logs(folder, bench, points).items()}


# ----------------------------------------------------------------------------
# Mirror hand check
# ----------------------------------------------------------------------------

def with_drain_source_resistor(text, cell, drain, ohms):
    """The netlist with a resistor between the source port and every device whose drain is drain."""
    return with_resistor_in_source(text, cell, ohms, 1, drain, "source_r")


def degeneration_drop(conductance, ohms):
    """The fractional current drop g*R/(1 + g*R) that a source resistor gives, g and R not negative."""
    if not (math.isfinite(conductance) and math.isfinite(ohms)) or conductance < 0 or ohms < 0:
        raise BenchError(f"no current drop for {conductance} S through {ohms} ohm")
    loop = conductance * ohms
    return loop / (1 + loop)


# ----------------------------------------------------------------------------
# Saturation margin
# ----------------------------------------------------------------------------

def weakest_margin(figures):
    """(name, margin) of the device with the least saturation margin, the first of a tie."""
    if not figures:
        raise BenchError("no saturation margin to judge")
    if bad := [name for name, value in figures.items() if not math.isfinite(value)]:
        raise BenchError(f"saturation margin of {bad[0]} is not finite")
    name = min(figures, key=figures.get)
    return name, figures[name]
