# ----------------------------------------------------------------------------
# netlist.py : reference LVS netlists of the primitives, one per size
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .sizes import DEVICES, KEYS, SizesError, number_text, read_sizes

# ----------------------------------------------------------------------------
# Kit, devices and cells
# ----------------------------------------------------------------------------

KIT            = "sky130A"
MODEL_PREFIX   = "sky130_fd_pr__"
DEVICE_KEYS    = ("l", "w", "nf", "m")
XSCHEM_SECONDS = 300

# Reference schematic and port order by primitive and channel type
SCHEMATICS = {
    ("pair",           "n"): ("pair",         ("inp", "inn", "outp", "outn", "source", "body")),
    ("pair",           "p"): ("pair_pfet",    ("inp", "inn", "outp", "outn", "source", "body")),
    ("guard_ring",     "n"): ("guard",        ("d", "g", "s", "body")),
    ("guard_ring",     "p"): ("guard_pfet",   ("d", "g", "s", "body")),
    ("isolated_well",  "n"): ("tub_n",        ("d", "g", "s", "body", "tub", "sub")),
    ("isolated_well",  "p"): ("tub_p",        ("d", "g", "s", "body", "sub")),
    ("mirror",         "n"): ("mirror",       ("in", "out", "source", "body")),
    ("mirror",         "p"): ("mirror_pfet",  ("in", "out", "source", "body")),
    ("cascode_mirror", "n"): ("cascode",      ("in", "out", "cascode_gate", "source", "body")),
    ("cascode_mirror", "p"): ("cascode_pfet", ("in", "out", "cascode_gate", "source", "body")),
}

NUMBER  = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
PRODUCT = re.compile(r"(\w+)\*(\w+)")


class NetlistError(Exception):
    pass


def reference_of(cell, size):
    """(schematic stem, ports) of the cell's primitive."""
    key = (size.primitive, size.polarity)
    if key not in SCHEMATICS:
        raise NetlistError(f"no reference schematic for cell {cell} "
                           f"({size.primitive}, {size.polarity}-channel)")
    return SCHEMATICS[key]


def schematic_for(cell, size, folder):
    return Path(folder) / f"{reference_of(cell, size)[0]}.sch"


# ----------------------------------------------------------------------------
# xschem
# ----------------------------------------------------------------------------

def run_xschem(schematic, folder):
    """Netlist one schematic in batch, with the top level as a subcircuit and the kit's LVS format."""
    program = shutil.which("xschem")
    if program is None:
        raise NetlistError("xschem is not on PATH")
    if not schematic.is_file():
        raise NetlistError(f"the schematic {schematic} is missing")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / KIT / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise NetlistError(f"the kit's xschemrc {rcfile} is missing")

    # fresh run folder
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    home, output = folder / "home", folder / "netlist"
    home.mkdir(parents=True)
    output.mkdir()
    log = folder / "xschem.log"

    # xschem keeps its state in $HOME/.xschem, so every run gets an empty home of its own
    environment = {key: value for key, value in os.environ.items() if key != "DISPLAY"}
    environment |= {"HOME": str(home), "PDK_ROOT": pdk_root, "PDK": KIT}
    command = [program, "-x", "-q", "-n", "-s",
               "--rcfile", str(rcfile),
               "--tcl", "set undo_type memory; set lvs_netlist 1",
               "-o", str(output),
               str(schematic.resolve())]
    try:
        with log.open("w") as stream:
            done = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                  stdout=stream, stderr=subprocess.STDOUT, timeout=XSCHEM_SECONDS)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"xschem ran past {XSCHEM_SECONDS} s on {schematic}; see {log}") from None
    except OSError as error:
        raise NetlistError(f"xschem could not be started: {error}") from None
    if done.returncode != 0:
        raise NetlistError(f"xschem exited with {done.returncode} on {schematic}; see {log}")

    netlist = output / f"{schematic.stem}.spice"
    if not netlist.is_file() or not netlist.read_text(errors="replace").strip():
        raise NetlistError(f"xschem wrote no netlist for {schematic}; see {log}")
    return netlist.read_text(errors="replace")


# ----------------------------------------------------------------------------
# Netlist text
# ----------------------------------------------------------------------------

def joined_lines(text):
    return re.sub(r"\n[ \t]*\+", " ", text).splitlines()


def subcircuit_card(text):
    """(name, ports) of the one .subckt card in text, which must close with .ends."""
    lines = [line.strip() for line in joined_lines(text)]
    cards = [line for line in lines if re.match(r"\.subckt\b", line, re.I)]
    if not cards:
        if any(re.match(r"\*+\s*\.subckt\b", line, re.I) for line in lines):
            raise NetlistError("the netlist has no subcircuit card, only a commented one "
                               "(xschem netlisted the top level as a plain deck)")
        raise NetlistError("the netlist has no subcircuit card")
    if len(cards) > 1:
        raise NetlistError(f"the netlist has {len(cards)} subcircuit cards, not one")
    if any(re.fullmatch(r"\.end\b.*", line, re.I) for line in lines):
        raise NetlistError("the netlist holds an .end card, so it can't be read as a library")
    start = lines.index(cards[0])
    if not any(re.match(r"\.ends\b", line, re.I) for line in lines[start + 1:]):
        raise NetlistError("the subcircuit card is never closed by .ends")

    words = cards[0].split()
    if len(words) < 2 or "=" in words[1]:
        raise NetlistError(f"the subcircuit card names no subcircuit: {cards[0]}")
    ports = []
    for word in words[2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    return words[1], ports


def parameter_value(value, values):
    """value with a size parameter, or the product of two, replaced by its number."""
    bare = value.strip("{}'\"")
    if bare in values:
        return values[bare]
    product = PRODUCT.fullmatch(bare)
    if product and all(name in values for name in product.groups()):
        first, second = (float(values[name]) for name in product.groups())
        return number_text(first * second)
    return value


def device_line(line, size):
    """The device line with the kit model of size.device and every parameter as a number."""
    words = line.split()
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if first < 3:
        raise NetlistError(f"the device line names no model: {line}")
    name, nets, model = words[0], words[1:first - 1], words[first - 1].lower()

    known = model.startswith(MODEL_PREFIX) and model[len(MODEL_PREFIX):] in DEVICES
    if not known or DEVICES[model[len(MODEL_PREFIX):]] != size.polarity:
        raise NetlistError(f"{name} uses {model}, not a {size.polarity}-channel device of the kit")

    values, parameters = size.values(), []
    for word in words[first:]:
        key, equals, value = word.partition("=")
        if not equals or not key:
            raise NetlistError(f"{name} has a parameter that can't be read: {word}")
        value = parameter_value(value, values)
        if not NUMBER.fullmatch(value):
            raise NetlistError(f"{name} has a parameter left unsubstituted: {key}={value}")
        parameters.append(f"{key}={value}")
    if missing := [key for key in DEVICE_KEYS if key not in {word.split('=')[0].lower() for word in parameters}]:
        raise NetlistError(f"{name} lacks the parameter {', '.join(missing)}")
    return " ".join([name, *nets, MODEL_PREFIX + size.device, *parameters])


def cell_netlist(text, cell, size, source):
    """The subcircuit library of one cell from the schematic's netlist text."""
    name, ports = subcircuit_card(text)
    wanted = list(reference_of(cell, size)[1])
    if ports != wanted:
        raise NetlistError(f"the subcircuit {name} has the ports {' '.join(ports)}, not {' '.join(wanted)}")

    devices, inside = [], False
    for line in (line.strip() for line in joined_lines(text)):
        word = line.split()[0].lower() if line else ""
        if "IS MISSING" in line.upper():
            raise NetlistError(f"the schematic {source} uses a symbol that xschem could not find: {line}")
        if not line or line.startswith("*"):
            continue
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif inside and word[0] in "xm":
            devices.append(device_line(line, size))
        else:
            raise NetlistError(f"the netlist of {name} holds a line that is not a device: {line}")
    if not devices:
        raise NetlistError(f"the subcircuit {name} holds no device")

    ratio = f" ratio={size.ratio}" if "ratio" in KEYS[size.primitive] else ""
    summary = f"W={number_text(size.w)} L={number_text(size.l)} nf={size.nf}{ratio} mult={size.mult}"
    return "\n".join([f"* {cell} : {size.device} {name} from {source}, {summary}",
                      f".subckt {cell} {' '.join(wanted)}",
                      *devices,
                      ".ends",
                      ""])


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def build(sizes, out, schematics, cells=None):
    """Write out/CELL.spice for the chosen cells and return their paths."""
    table = read_sizes(sizes)
    chosen = list(cells) if cells else list(table)
    if unknown := [cell for cell in chosen if cell not in table]:
        raise NetlistError(f"no cell {', '.join(unknown)} in {sizes}")

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in chosen:
        (out / f"{cell}.spice").unlink(missing_ok=True)

    # one xschem run per schematic
    texts, written = {}, []
    for cell in chosen:
        schematic = schematic_for(cell, table[cell], schematics)
        if schematic not in texts:
            texts[schematic] = run_xschem(schematic, out / "xschem" / schematic.stem)
        text = cell_netlist(texts[schematic], cell, table[cell], schematic.name)
        path = out / f"{cell}.spice"
        path.write_text(text)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gribo netlist", description="Reference LVS netlists of the primitives.")
    parser.add_argument("--sizes",      default="layout/sizes.toml", type=Path, help="sizes of every cell")
    parser.add_argument("--out",        default="build/netlist",     type=Path, help="folder for CELL.spice")
    parser.add_argument("--schematics", default="xschem/primitives", type=Path, help="folder of the reference schematics")
    parser.add_argument("cells",        nargs="*", metavar="CELL",              help="cells to netlist (all by default)")
    try:
        options = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else 2

    try:
        written = build(options.sizes, options.out, options.schematics, options.cells)
    except (NetlistError, SizesError) as error:
        print(f"gribo netlist: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
