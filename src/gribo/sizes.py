# ----------------------------------------------------------------------------
# sizes.py : primitive size table, read once for layout and netlist
# ----------------------------------------------------------------------------

import dataclasses
import math
import re
import tomllib
from pathlib import Path

REQUIRED_KEYS = ("device", "w", "l", "nf", "rows")
NAME          = re.compile(r"[A-Za-z_]\w*")

DEVICES = {
    "nfet_01v8":     "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8":     "p",
    "pfet_01v8_lvt": "p",
}


class SizesError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Size:
    device: str
    w:      float
    l:      float
    nf:     int
    rows:   int
    mult:   int = 1

    @property
    def polarity(self):
        return DEVICES[self.device]

    def values(self):
        return {"W": number_text(self.w), "L": number_text(self.l), "nf": str(self.nf), "mult": str(self.mult)}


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
    if missing := [key for key in REQUIRED_KEYS if key not in entry]:
        raise SizesError(f"{where}: missing key {', '.join(missing)}")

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

    mult = count("mult") if "mult" in entry else 1
    return Size(device, length("w"), length("l"), count("nf"), count("rows"), mult)
