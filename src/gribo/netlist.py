# ----------------------------------------------------------------------------
# netlist.py : reference LVS netlists of the primitives and blocks
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .schematic import SchematicError, read_symbol
from .sizes import DEVICES, KEYS, NAME, SizesError, cell_size, number_text, read_sizes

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

def run_xschem(schematic, folder, library=None):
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
    # a block names the primitives' symbols below library (primitives/pair.sym)
    setup = "set undo_type memory; set lvs_netlist 1"
    if library is not None:
        setup += f"; append XSCHEM_LIBRARY_PATH {{:{Path(library).resolve()}}}"
    command = [program, "-x", "-q", "-n", "-s",
               "--rcfile", str(rcfile),
               "--tcl", setup,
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
# Blocks of primitive instances
# ----------------------------------------------------------------------------

# Kit capacitors that a block may hold beside the MOS devices
KIT_PASSIVES = ("cap_mim_m3_1", "cap_mim_m3_2")

# Primitive and channel type of each reference schematic
PRIMITIVE_OF = {stem: key for key, (stem, _) in SCHEMATICS.items()}

INSTANCE_KEYS = ("W", "L", "nf", "mult", "device")
SYMBOL_PATH   = re.compile(r"\*\*\s*sym_path:\s*(\S+)")


def block_sections(text, block):
    """Lines of the block's own subcircuit, and each subcircuit xschem wrote after it by name."""
    escaped = re.escape(block)
    if not re.search(rf"^[ \t]*\.subckt[ \t]+{escaped}\b", text, re.M | re.I):
        if re.search(rf"^[ \t]*\*+[ \t]*\.subckt[ \t]+{escaped}\b", text, re.M | re.I):
            raise NetlistError(f"the netlist of {block} has no subcircuit card, only a commented one "
                               f"(xschem netlisted the top level as a plain deck)")
        raise NetlistError(f"the netlist of {block} has no subcircuit card {block}")

    top, chunks, current, symbol, outside = None, {}, None, None, []
    for line in (line.strip() for line in joined_lines(text)):
        word = line.split()[0].lower() if line else ""
        if "IS MISSING" in line.upper():
            raise NetlistError(f"the block {block} uses a symbol that xschem could not find: {line}")
        if match := SYMBOL_PATH.match(line):
            symbol = match.group(1)

        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"a subcircuit opens inside another in the netlist of {block}: {line}")
            name = line.split()[1] if len(line.split()) > 1 else ""
            if top is None:
                if name != block:
                    raise NetlistError(f"the netlist of {block} begins with the subcircuit {name}, "
                                       f"not with {block}")
                top = current = [line]
            else:
                if name in chunks or name == block:
                    raise NetlistError(f"the netlist of {block} defines the subcircuit {name} twice")
                current = [line]
                chunks[name] = (symbol, current)
            symbol = None
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"the netlist of {block} closes a subcircuit it never opened")
            current.append(line)
            current = None
        elif current is not None:
            current.append(line)
        elif line and not line.startswith("*") and word != ".end":
            outside.append(line)

    if current is not None:
        raise NetlistError(f"a subcircuit of the netlist of {block} is never closed by .ends")
    if outside:
        raise NetlistError(f"the netlist of {block} holds a line outside every subcircuit: {outside[0]}")
    return top, {name: (symbol, "\n".join(lines) + "\n") for name, (symbol, lines) in chunks.items()}


def block_parameters(lines, block):
    """Values of the .param cards of the block, each of which must be a number."""
    values = {}
    for line in lines:
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        body = re.sub(r"\s*=\s*", "=", line.split(None, 1)[1]) if len(words) > 1 else ""
        pairs = [word.partition("=") for word in body.split()]
        if not pairs or any(not key or not equals for key, equals, _ in pairs):
            raise NetlistError(f"the block {block} holds a .param card that can't be read: {line}")
        for key, _, value in pairs:
            value = value.strip("{}'\"")
            if not NUMBER.fullmatch(value):
                raise NetlistError(f"the block {block} holds a .param card that can't be resolved "
                                   f"to a number: {line}")
            values[key] = value
    return values


def call_words(line, block):
    """(name, nets, subcircuit, {key: value}) of one subcircuit call of the block."""
    words = line.split()
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if first < 3:
        raise NetlistError(f"the block {block} holds a call that names no subcircuit: {line}")
    parameters = {}
    for word in words[first:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"the block {block} has a parameter that can't be read: {word} in {line}")
        parameters[key] = value
    return words[0], words[1:first - 1], words[first - 1], parameters


def resolved(value, parameters):
    bare = value.strip("{}'\"")
    return parameters.get(bare, value)


def kit_device_line(line, block, parameters):
    name, nets, model, values = call_words(line, block)
    texts = []
    for key, value in values.items():
        value = resolved(value, parameters)
        if not NUMBER.fullmatch(value):
            raise NetlistError(f"the kit device {name} of {block} has a parameter that is not a number: "
                               f"{key}={value}")
        texts.append(f"{key}={value}")
    return " ".join([name, *nets, model, *texts])


def instance_size(name, stem, values, block, parameters):
    """The size of one primitive instance from its attributes."""
    primitive, polarity = PRIMITIVE_OF[stem]
    wanted = INSTANCE_KEYS + (("ratio",) if "ratio" in KEYS[primitive] else ())
    if missing := [key for key in wanted if key not in values]:
        raise NetlistError(f"the instance {name} of {stem} in {block} lacks the attribute {', '.join(missing)}")
    if stray := [key for key in values if key not in wanted]:
        raise NetlistError(f"the instance {name} of {stem} in {block} has the attribute "
                           f"{', '.join(stray)}, which {stem} does not take")

    def number(key):
        value = resolved(values[key], parameters)
        if re.fullmatch(r"\d+", value):
            return int(value)
        if NUMBER.fullmatch(value):
            return float(value)
        raise NetlistError(f"the instance {name} of {stem} in {block} has {key}={value}, not a number")

    if number("mult") != 1:
        raise NetlistError(f"the instance {name} of {stem} in {block} has mult={values['mult']}, "
                           f"and a primitive is drawn once (mult=1)")
    entry = {"primitive": primitive, "device": values["device"], "w": number("W"), "l": number("L"),
             "nf": number("nf"), "rows": 1, "kind": polarity}
    if "ratio" in wanted:
        entry["ratio"] = number("ratio")
    try:
        size = cell_size(block, name, {key: value for key, value in entry.items()
                                       if key == "primitive" or key in KEYS[primitive]})
    except SizesError as error:
        raise NetlistError(str(error)) from None
    if size.polarity != polarity:
        raise NetlistError(f"the instance {name} of {stem} ({polarity}-channel) in {block} has the "
                           f"{size.polarity}-channel device {size.device}")
    return size


def block_netlist(text, block, ports, primitives, source):
    """The block's netlist: one subcircuit per primitive instance, then the block calling them."""
    top, chunks = block_sections(text, block)
    card, body = top[0], top[1:-1]
    _, found = subcircuit_card(card + "\n.ends\n")
    if found != list(ports):
        raise NetlistError(f"the subcircuit {block} has the ports {' '.join(found)}, "
                           f"not {' '.join(ports)} of its symbol")
    parameters = block_parameters(body, block)
    primitives = Path(primitives).resolve()

    cells, calls, seen = [], [], set()
    for line in body:
        word = line.split()[0].lower() if line else ""
        if not line or line.startswith("*") or word == ".param":
            continue
        if word[0] != "x":
            raise NetlistError(f"the block {block} holds a line that is no call of a primitive "
                               f"or a kit device, and no ideal element may stay in it: {line}")
        instance, nets, subcircuit, values = call_words(line, block)
        if instance.lower() in seen:
            raise NetlistError(f"the block {block} holds the instance {instance} twice")
        seen.add(instance.lower())

        # kit device, passed through
        if subcircuit.lower().startswith(MODEL_PREFIX):
            device = subcircuit.lower()[len(MODEL_PREFIX):]
            if device not in DEVICES and device not in KIT_PASSIVES:
                raise NetlistError(f"the block {block} calls the kit cell {subcircuit}, which is neither "
                                   f"a core MOS device nor a MIM capacitor: {line}")
            calls.append(kit_device_line(line, block, parameters))
            continue

        # primitive instance
        if subcircuit not in PRIMITIVE_OF:
            raise NetlistError(f"the block {block} calls the subcircuit {subcircuit}, which is neither "
                               f"a primitive nor a kit device: {line}")
        symbol, reference = chunks.get(subcircuit, (None, None))
        if reference is None:
            raise NetlistError(f"xschem wrote no subcircuit {subcircuit} for the instance {instance} of {block}")
        if symbol is None or Path(symbol).resolve().parent != primitives:
            raise NetlistError(f"the instance {instance} of {block} uses the symbol {symbol}, "
                               f"not the primitive's own in {primitives}")
        if not NAME.fullmatch(instance):
            raise NetlistError(f"the instance {instance} of {block} can't name a subcircuit")
        size = instance_size(instance, subcircuit, values, block, parameters)
        cell = f"{block}_{instance}"
        wanted = reference_of(cell, size)[1]
        if len(nets) != len(wanted):
            raise NetlistError(f"the instance {instance} of {block} has {len(nets)} nets, "
                               f"and {subcircuit} has {len(wanted)} ports")
        cells.append(cell_netlist(reference, cell, size, f"{subcircuit}.sch"))
        calls.append(" ".join([instance, *nets, cell]))

    if not cells:
        raise NetlistError(f"the block {block} holds no primitive instance")
    header = f"* {block} : block from {source}, one subcircuit per primitive instance\n"
    return "\n".join([header, *cells, "\n".join([f".subckt {block} {' '.join(found)}", *calls, ".ends", ""])])


def build_block(schematic, out, primitives):
    """Write out/BLOCK.spice for a block schematic of primitive instances and return its path."""
    schematic = Path(schematic)
    block = schematic.stem
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{block}.spice"
    path.unlink(missing_ok=True)

    symbol = schematic.with_suffix(".sym")
    if not symbol.is_file():
        raise NetlistError(f"the block's symbol {symbol} is missing, and it sets the port order")
    try:
        ports = list(read_symbol(symbol).pins)
    except SchematicError as error:
        raise NetlistError(str(error)) from None

    primitives = Path(primitives)
    text = run_xschem(schematic, out / "xschem" / block, library=primitives.resolve().parent)
    path.write_text(block_netlist(text, block, ports, primitives, schematic.name))
    return path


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
    parser = argparse.ArgumentParser(prog="gribo netlist", description="Reference LVS netlists of the primitives and of blocks made of them.")
    parser.add_argument("--sizes",      default="layout/sizes.toml", type=Path, help="sizes of every cell")
    parser.add_argument("--out",        default="build/netlist",     type=Path, help="folder for CELL.spice")
    parser.add_argument("--schematics", default="xschem/primitives", type=Path, help="folder of the reference schematics")
    parser.add_argument("--block",      type=Path,                              help="block schematic of primitive instances")
    parser.add_argument("cells",        nargs="*", metavar="CELL",              help="cells to netlist (all by default)")
    try:
        options = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else 2
    if options.block and options.cells:
        print("gribo netlist: --block netlists one block and takes no cell", file=sys.stderr)
        return 2

    try:
        if options.block:
            written = [build_block(options.block, options.out, options.schematics)]
        else:
            written = build(options.sizes, options.out, options.schematics, options.cells)
    except (NetlistError, SizesError, SchematicError) as error:
        print(f"gribo netlist: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
