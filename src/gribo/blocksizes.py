# ----------------------------------------------------------------------------
# blocksizes.py : block netlist sizes against a size table
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .netlist import PRIMITIVE_OF, NetlistError, joined_lines
from .sizes import read_sizes

COMPARED = ("primitive", "device", "w", "l", "nf", "ratio")

SUMMARY = re.compile(r"\* (?P<cell>\S+) : (?P<device>\S+) (?P<stem>\S+) from \S+, "
                     r"W=(?P<w>\S+) L=(?P<l>\S+) nf=(?P<nf>\d+)(?: ratio=(?P<ratio>\d+))? mult=1")


@dataclass(frozen=True)
class Difference:
    instance: str
    key:      str
    netlist:  object
    sizes:    object

    def __str__(self):
        if self.key == "instance":
            side = "netlist" if self.sizes is None else "sizes file"
            return f"{self.instance}: only in the {side}"
        return f"{self.instance}: {self.key} is {self.netlist} in the netlist and {self.sizes} in the sizes file"


# ----------------------------------------------------------------------------
# Block netlist
# ----------------------------------------------------------------------------

def instance_sizes(path):
    """{instance: {key: value}} of the primitive instances of a block netlist, in its order."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"the block netlist {path} can't be read: {error}") from None

    # summaries and subcircuits
    summaries, subcircuits, current = {}, {}, None
    for line in (line.strip() for line in joined_lines(text)):
        words = line.split()
        if match := SUMMARY.fullmatch(line):
            summaries[match.group("cell")] = match
        elif words and words[0].lower() == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"the block netlist {path} is garbled at: {line}")
            current = subcircuits.setdefault(words[1], [])
        elif words and words[0].lower() == ".ends":
            if current is None:
                raise NetlistError(f"the block netlist {path} is garbled at: {line}")
            current = None
        elif current is not None and words and not line.startswith("*"):
            current.append(words)
    if current is not None:
        raise NetlistError(f"the block netlist {path} has a subcircuit never closed by .ends")

    blocks = [name for name in subcircuits if name not in summaries]
    if len(blocks) != 1:
        raise NetlistError(f"the block netlist {path} holds {len(blocks)} subcircuits without a size "
                           f"summary ({' '.join(blocks) or 'none'}), not the one block")
    if missing := [cell for cell in summaries if cell not in subcircuits]:
        raise NetlistError(f"the block netlist {path} sums up {', '.join(missing)} but never defines it")

    # instances of the block
    found, called = {}, set()
    for words in subcircuits[blocks[0]]:
        if any("=" in word for word in words):
            continue
        cell = words[-1]
        if len(words) < 3 or cell not in summaries or cell in called:
            raise NetlistError(f"the block netlist {path} holds a call it can't read: {' '.join(words)}")
        called.add(cell)
        summary = summaries[cell]
        if summary.group("stem") not in PRIMITIVE_OF:
            raise NetlistError(f"the block netlist {path} names {summary.group('stem')}, no primitive")
        try:
            w, l = float(summary.group("w")), float(summary.group("l"))
        except ValueError:
            raise NetlistError(f"the block netlist {path} has a size it can't read: {summary.group(0)}") from None
        found[words[0]] = {"primitive": PRIMITIVE_OF[summary.group("stem")][0],
                           "device":    summary.group("device"),
                           "w":         w,
                           "l":         l,
                           "nf":        int(summary.group("nf")),
                           "ratio":     int(summary.group("ratio") or 1)}
    if unused := [cell for cell in summaries if cell not in called]:
        raise NetlistError(f"the block netlist {path} never calls {', '.join(unused)}")
    if not found:
        raise NetlistError(f"the block netlist {path} holds no primitive instance")
    return found


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def same(first, second):
    if isinstance(first, float) or isinstance(second, float):
        return math.isclose(first, second, rel_tol=1e-9, abs_tol=0.0)
    return first == second


def compare(netlist_path, sizes_path):
    """Every difference between the block netlist's instances and the sizes file, keyed by instance."""
    netlist = instance_sizes(netlist_path)
    table = read_sizes(sizes_path)

    differences = []
    for instance, values in netlist.items():
        if instance not in table:
            differences.append(Difference(instance, "instance", "present", None))
            continue
        size = table[instance]
        for key in COMPARED:
            if not same(values[key], getattr(size, key)):
                differences.append(Difference(instance, key, values[key], getattr(size, key)))
    for instance in table:
        if instance not in netlist:
            differences.append(Difference(instance, "instance", None, "present"))
    return differences
