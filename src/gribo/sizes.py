# ----------------------------------------------------------------------------
# sizes.py : primitive size table, read once for layout and netlist
# ----------------------------------------------------------------------------

import dataclasses
import math
import re
import tomllib
from pathlib import Path

from .devices import POLARITY as DEVICES

NAME = re.compile(r"[A-Za-z_]\w*")

# Keys of each primitive, besides "primitive" itself
KEYS = {
    "pair":           ("device", "w", "l", "nf", "rows"),
    "guard_ring":     ("device", "w", "l", "nf"),
    "isolated_well":  ("device", "w", "l", "nf", "kind"),
    "mirror":         ("device", "w", "l", "nf", "ratio", "rows"),
    "cascode_mirror": ("device", "w", "l", "nf", "ratio", "rows"),
}

WELL_KINDS = ("n", "p")


class SizesError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Size:
    primitive: str
    device:    str
    w:         float
    l:         float
    nf:        int
    rows:      int = 1
    kind:      str = ""
    ratio:     int = 1

    # Every primitive draws one instance of each device, so the netlists carry m=1
    mult = 1

    @property
    def polarity(self):
        return DEVICES[self.device]

    def values(self):
        return {"W":     number_text(self.w),
                "L":     number_text(self.l),
                "nf":    str(self.nf),
                "mult":  str(self.mult),
                "ratio": str(self.ratio)}


def number_text(value):
    return format(value, ".12g")


def read_sizes(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizesError(f"the sizes file {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SizesError(f"the sizes file {path} can't be read: {error}") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"the sizes file {path} is garbled: {error}") from None
    if not table:
        raise SizesError(f"the sizes file {path} holds no cell")
    return {cell: cell_size(path, cell, entry) for cell, entry in table.items()}


def cell_size(path, cell, entry):
    where = f"{path}, cell {cell}"
    if not isinstance(entry, dict):
        raise SizesError(f"the sizes file {path} is garbled: {cell} is not a table")
    if not NAME.fullmatch(cell):
        raise SizesError(f"{where}: the name can't be a subcircuit name")

    # primitive and its keys
    if "primitive" not in entry:
        raise SizesError(f"{where}: missing key primitive (one of {', '.join(KEYS)})")
    primitive = entry["primitive"]
    if not isinstance(primitive, str) or primitive not in KEYS:
        raise SizesError(f"{where}: unknown primitive {primitive!r} (known: {', '.join(KEYS)})")
    keys = KEYS[primitive]
    if missing := [key for key in keys if key not in entry]:
        raise SizesError(f"{where}: missing key {', '.join(missing)}")
    if stray := [key for key in entry if key != "primitive" and key not in keys]:
        raise SizesError(f"{where}: key {', '.join(stray)} does not belong to a {primitive}")

    device = entry["device"]
    if not isinstance(device, str) or device not in DEVICES:
        raise SizesError(f"{where}: unknown device {device!r} (known: {', '.join(DEVICES)})")

    def length(key):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise SizesError(f"{where}: {key} = {value!r} is not a positive length in um")
        return float(value)

    def count(key):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SizesError(f"{where}: {key} = {value!r} is not a positive whole number")
        return value

    kind = ""
    if "kind" in keys:
        kind = entry["kind"]
        if kind not in WELL_KINDS:
            raise SizesError(f"{where}: kind = {kind!r} is neither 'n' nor 'p'")
        if DEVICES[device] != kind:
            raise SizesError(f"{where}: kind {kind} holds {kind}-channel devices, "
                             f"and {device} is {DEVICES[device]}-channel")

    rows = count("rows") if "rows" in keys else 1
    ratio = count("ratio") if "ratio" in keys else 1
    return Size(primitive, device, length("w"), length("l"), count("nf"), rows, kind, ratio)
