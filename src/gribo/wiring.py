# ----------------------------------------------------------------------------
# wiring.py : wiring capacitance balance of matched nets
# ----------------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path

from .netlist import joined_lines

# ----------------------------------------------------------------------------
# Limit and values
# ----------------------------------------------------------------------------

LIMIT_PERCENT = 5

# SPICE scale factors. A lone F is femto, as in SPICE, and an F after a
# scale factor is the unit.
SCALES = {
    "":    1.0,
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
    "a":   1e-18,
}

VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.I)


class WiringError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist and groups file
# ----------------------------------------------------------------------------

def wiring_capacitance(text, cell):
    """Capacitance in farads on every net of the cell's subcircuit, from capacitors with one terminal on it."""
    lines = [line.strip() for line in joined_lines(text)]
    starts = [index for index, line in enumerate(lines)
              if re.match(r"\.subckt\s", line, re.I) and line.split()[1:2] == [cell]]
    if not starts:
        raise WiringError(f"no subcircuit {cell}")
    if len(starts) > 1:
        raise WiringError(f"{len(starts)} subcircuits {cell}, not one")

    totals = {}
    for line in lines[starts[0] + 1:]:
        if re.match(r"\.ends\b", line, re.I):
            return totals
        if line[:1] not in ("C", "c"):
            continue

        words = line.split()
        if len(words) != 4:
            raise WiringError(f"the capacitor line can't be read: {line}")
        match = VALUE.fullmatch(words[3])
        if not match:
            raise WiringError(f"the capacitor value is not a number: {line}")
        farads = float(match[1]) * SCALES[(match[2] or "").lower()]
        if farads < 0:
            raise WiringError(f"the capacitor value is negative: {line}")

        first, second = (node.split("__")[0] for node in words[1:3])
        if first != second:
            totals[first]  = totals.get(first, 0.0) + farads
            totals[second] = totals.get(second, 0.0) + farads
    raise WiringError(f"the subcircuit {cell} is never closed by .ends")


def wiring_pairs(path):
    """(pairs, note) of a groups file. The note is given only when no pair is listed."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WiringError(f"the groups file {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WiringError(f"the groups file {path} can't be read: {error}") from None
    try:
        groups = json.loads(text)
    except json.JSONDecodeError as error:
        raise WiringError(f"the groups file {path} is not JSON: {error}") from None
    if not isinstance(groups, dict) or "wiring" not in groups:
        raise WiringError(f"the groups file {path} has no key wiring")

    pairs = groups["wiring"]
    if not isinstance(pairs, list):
        raise WiringError(f"the groups file {path} has a wiring that is not a list: {pairs!r}")
    for pair in pairs:
        names = isinstance(pair, list) and len(pair) == 2 and all(isinstance(net, str) and net for net in pair)
        if not names or pair[0] == pair[1]:
            raise WiringError(f"the groups file {path} has a wiring pair that is not two distinct nets: {pair!r}")
    if pairs:
        return [tuple(pair) for pair in pairs], None

    note = groups.get("wiring_note")
    if not isinstance(note, str) or not note.strip():
        raise WiringError(f"the groups file {path} lists no wiring pair and gives no wiring_note")
    return [], note.strip()


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def judge(pairs, capacitance):
    """(net a, net b, Ca, Cb, difference in percent, within the limit) of every pair."""
    rows = []
    for first, second in pairs:
        for net in (first, second):
            if net not in capacitance:
                raise WiringError(f"the net {net} has no capacitor")
        larger = max(capacitance[first], capacitance[second])
        if larger <= 0:
            raise WiringError(f"the nets {first} and {second} have only capacitors of zero value")
        percent = 100 * abs(capacitance[first] - capacitance[second]) / larger
        rows.append((first, second, capacitance[first], capacitance[second], percent, percent <= LIMIT_PERCENT))
    return rows


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="gribo wiring",
                                     description="Wiring capacitance balance of matched nets in extracted netlists.")
    parser.add_argument("--extracted", default="build/extracted", type=Path, help="folder of CELL.spice from signoff extract")
    parser.add_argument("--groups",    default="build/tcl",       type=Path, help="folder of CELL.groups.json")
    parser.add_argument("cells",       nargs="+", metavar="CELL",            help="cells to check")
    try:
        options = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else 2

    results = {}
    try:
        for cell in options.cells:
            pairs, note = wiring_pairs(options.groups / f"{cell}.groups.json")
            path = options.extracted / f"{cell}.spice"
            if not path.is_file():
                raise WiringError(f"the extracted netlist {path} is missing")
            try:
                results[cell] = judge(pairs, wiring_capacitance(path.read_text(), cell)), note
            except (OSError, UnicodeDecodeError) as error:
                raise WiringError(f"the extracted netlist {path} can't be read: {error}") from None
            except WiringError as error:
                raise WiringError(f"{path}: {error}") from None
    except WiringError as error:
        print(f"gribo wiring: {error}", file=sys.stderr)
        return 1

    # one aligned line a pair, one a cell without pairs
    cell_width = max(len(cell) for cell in results)
    net_width  = max([len(net) for rows, _ in results.values() for row in rows for net in row[:2]], default=0)
    for cell, (rows, note) in results.items():
        if note is not None:
            print(f"{cell:<{cell_width}}  not compared: {note}")
        for first, second, first_farads, second_farads, percent, within in rows:
            verdict = "ok" if within else f"over {LIMIT_PERCENT} %"
            print(f"{cell:<{cell_width}}  {first:<{net_width}}  {second:<{net_width}}"
                  f"  {first_farads * 1e15:8.3f} fF  {second_farads * 1e15:8.3f} fF"
                  f"  {percent:6.2f} %  {verdict}")
    return 0 if all(row[5] for rows, _ in results.values() for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
