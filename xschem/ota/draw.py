# ----------------------------------------------------------------------------
# draw.py : writes the gribo_ota schematic from its size table
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from gribo import ota
from gribo.schematic import (PIN_LAYER, Group, Instance, Port, SchematicError, attributes_of,
                             default_library, read_symbol, records, write_schematic)
from gribo.sizes import KEYS, SizesError, read_sizes

ROOT      = Path(__file__).resolve().parents[2]
SIZES     = ROOT / "design" / "ota.sizes.toml"
SYMBOL    = ROOT / "xschem" / "ota" / "gribo_ota.sym"
OUT       = ROOT / "xschem" / "ota" / "gribo_ota.sch"
GENERATOR = "xschem/ota/draw.py"
COLUMNS   = 4
STACKS    = 2

# Groups of the sheet, in the order of gribo.ota.DEVICES
GROUPS = (
    ("Bias",                                   r"xb_\w+"),
    ("Input pairs and tails",                  r"xin_[np]|xtail_[np]"),
    ("Folded cascode (M1 to M4)",              r"xm[1-4][pn]?"),
    ("Common-mode feedback",                   r"xcm_\w+"),
    ("Auxiliary amplifiers of side p",         r"xa[np]1[1-4]_p|xanc_p"),
    ("Auxiliary amplifiers of side n",         r"xa[np]1[1-4]_n|xanc_n"),
    ("Auxiliary amplifiers of the replica",    r"xa[np]1[1-4]_r|xanc_r"),
    ("n replica loop",                         r"xrn[12]|xln_(pair|tail|load)"),
    ("p replica loop",                         r"xrp[34]|xlp_(pair|tail|load)"),
    ("n lift and replica target",              r"x[lr]n_(asrc|a|b|s)"),
    ("p lift and replica target",              r"x[lr]p_(asnk|a|b|s)"),
    ("Cascode gate bias of A_auxn and A_auxp", r"xqn|xqn_src|xqp|xqp_snk"),
)


def ports(symbol):
    """The ports of gribo.ota.PORTS, each with the direction of its pin on the block's symbol."""
    if list(read_symbol(symbol).pins) != list(ota.PORTS):
        raise SchematicError(f"the pins of {symbol} are not {' '.join(ota.PORTS)} in that order")
    directions = {}
    for tag, words in records(symbol.read_text()):
        if tag == "B" and words and words[0] == PIN_LAYER:
            pin = attributes_of(words[-1])
            directions[pin["name"]] = pin.get("dir", "inout")
    return [Port(name, directions[name]) for name in ota.PORTS]


def instances(sizes):
    """One primitive instance of each matched set, in the order of gribo.ota.DEVICES."""
    table = read_sizes(sizes)
    names = [device.name for device in ota.DEVICES]
    if missing := [name for name in names if name not in table]:
        raise SizesError(f"{sizes} has no entry for {', '.join(missing)}")
    if stray := [name for name in table if name not in names]:
        raise SizesError(f"{sizes} has the entry {', '.join(stray)}, which is not a device of {ota.CELL}")

    placed = []
    for device in ota.DEVICES:
        size = table[device.name]
        if size.primitive != device.primitive:
            raise SizesError(f"{sizes}, cell {device.name}: the primitive is {size.primitive}, "
                             f"and {ota.CELL} draws a {device.primitive}")
        if size.polarity != device.kind:
            raise SizesError(f"{sizes}, cell {device.name}: {size.device} is {size.polarity}-channel, "
                             f"and the symbol {device.symbol} is {device.kind}-channel")

        attributes = {"W": size.w, "L": size.l, "nf": size.nf}
        if "ratio" in KEYS[size.primitive]:
            attributes["ratio"] = size.ratio
        attributes |= {"mult": size.mult, "device": size.device}
        placed.append(Instance(device.name, f"primitives/{device.symbol}.sym", attributes, dict(device.pins),
                               device.role))
    return placed


def groups(names, table=GROUPS):
    """The groups of the sheet, each instance name in exactly one of them."""
    members = {title: [] for title, _ in table}
    for name in names:
        found = [title for title, pattern in table if re.fullmatch(pattern, name)]
        if not found:
            raise SchematicError(f"the instance {name} falls in no group of the sheet")
        if len(found) > 1:
            raise SchematicError(f"the instance {name} falls in the groups {' and '.join(found)}")
        members[found[0]].append(name)
    if empty := [title for title, listed in members.items() if not listed]:
        raise SchematicError(f"the group {empty[0]!r} holds no instance")
    return [Group(title, tuple(listed)) for title, listed in members.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="xschem/ota/draw.py", description=f"Writes the {ota.CELL} schematic.")
    parser.add_argument("--sizes", default=SIZES, type=Path, help="size table of the matched sets")
    parser.add_argument("--out",   default=OUT,   type=Path, help="schematic to write")
    options = parser.parse_args(argv)

    try:
        placed = instances(options.sizes)
        path = write_schematic(options.out, placed, ports(SYMBOL), GENERATOR, default_library(ROOT / "xschem"),
                               groups(instance.name for instance in placed), COLUMNS, STACKS)
    except (SchematicError, SizesError) as error:
        print(f"draw.py: {error}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
