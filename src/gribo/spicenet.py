# ----------------------------------------------------------------------------
# spicenet.py : SPICE netlists flattened into MOS devices
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

# ----------------------------------------------------------------------------
# Kit and SPICE cards
# ----------------------------------------------------------------------------

KIT_PREFIX = "sky130_fd_pr__"
GROUND     = ("0", "gnd")

# Element letters of ngspice other than X and M, read and passed over
OTHER_ELEMENTS = set("abcdefghijklnopqrstuvwyz")

# Dot cards that hold no device or subcircuit
PASSED_CARDS = {".param", ".option", ".options", ".temp", ".include", ".inc", ".lib", ".endl",
                ".op", ".dc", ".ac", ".tran", ".noise", ".tf", ".sens", ".pz", ".disto", ".four",
                ".save", ".print", ".plot", ".probe", ".meas", ".measure", ".ic", ".nodeset",
                ".func", ".csparam", ".title", ".width", ".data", ".enddata"}

MODEL_KINDS = {"nmos": "n", "pmos": "p"}

INLINE_COMMENT = re.compile(r"\s[$;](\s.*)?$")
AROUND_EQUALS  = re.compile(r"\s*=\s*")
BIN_SUFFIX     = re.compile(r"\.\d+$")


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Line:
    source: str
    number: int
    text:   str

    def where(self):
        return f"{self.source}:{self.number}: {self.text.strip()!r}"


@dataclass(frozen=True)
class Device:
    """A MOS device of a flattened cell; nets are named from the cell down."""
    path:   tuple
    kind:   str
    model:  str
    drain:  str
    gate:   str
    source: str
    body:   str
    kit:    bool
    line:   Line = field(compare=False)

    @property
    def name(self):
        return ".".join(self.path)


@dataclass
class Subcircuit:
    name:  str
    ports: tuple
    card:  Line
    lines: list = field(default_factory=list)


@dataclass(frozen=True)
class Instance:
    name:   str
    nets:   tuple
    target: str
    line:   Line


# ----------------------------------------------------------------------------
# Lines and words
# ----------------------------------------------------------------------------

def logical_lines(text, source, deck=False):
    """Lines with their '+' continuations joined, comments and blank lines dropped. The first
    line of a deck is its title."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if deck and number == 1:
            continue
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: a continuation with no line before it: {stripped!r}")
            last = lines[-1]
            lines[-1] = Line(source, last.number, f"{last.text} {stripped[1:].strip()}")
            continue
        lines.append(Line(source, number, stripped))
    return lines


def words_of(line):
    """The words of a line, lower case; quoted and braced values stay whole."""
    text = INLINE_COMMENT.sub("", line.text)
    text = AROUND_EQUALS.sub("=", text).lower()
    words, current, closing = [], "", []
    for char in text:
        if closing and char == closing[-1]:
            closing.pop()
        elif char in "'\"" and not (closing and closing[-1] in "'\""):
            closing.append(char)
        elif char == "{" and not (closing and closing[-1] in "'\""):
            closing.append("}")
        elif char == "}" and not closing:
            raise NetlistError(f"{line.where()}: unbalanced brace")
        if char.isspace() and not closing:
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if closing:
        raise NetlistError(f"{line.where()}: unclosed quote or brace")
    if current:
        words.append(current)
    return words


def connection_words(words):
    """The words before the first parameter: name, nets and model or subcircuit."""
    for index, word in enumerate(words):
        if "=" in word or word == "params:":
            return words[:index]
    return words


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

class Netlist:
    """The subcircuits, top-level lines and model polarities of one SPICE text; a deck's
    first line is its title, a library's is not."""

    def __init__(self, text, source="netlist", deck=False):
        self.source      = source
        self.subcircuits = {}
        self.top         = []
        self.models      = {}
        self.globals     = set()
        self._read(logical_lines(text, source, deck))

    @classmethod
    def read(cls, path, deck=False):
        try:
            text = Path(path).read_text(errors="replace")
        except OSError as error:
            raise NetlistError(f"{path}: {error.strerror}") from None
        return cls(text, str(path), deck)

    def _read(self, lines):
        open_subcircuit = None
        control = None
        for line in lines:
            words = words_of(line)
            first = words[0]

            # control blocks
            if control is not None:
                if first == ".endc":
                    control = None
                continue
            if first == ".control":
                control = line
                continue
            if first == ".endc":
                raise NetlistError(f"{line.where()}: .endc with no .control")

            # subcircuit blocks
            if first == ".subckt":
                if open_subcircuit is not None:
                    raise NetlistError(f"{line.where()}: .subckt inside subcircuit {open_subcircuit.name}")
                header = connection_words(words)
                if len(header) < 2:
                    raise NetlistError(f"{line.where()}: .subckt names no subcircuit")
                name = header[1]
                if name in self.subcircuits:
                    raise NetlistError(f"{line.where()}: subcircuit {name} is defined twice")
                open_subcircuit = Subcircuit(name, tuple(header[2:]), line)
                self.subcircuits[name] = open_subcircuit
                continue
            if first == ".ends":
                if open_subcircuit is None:
                    raise NetlistError(f"{line.where()}: .ends with no .subckt")
                if len(words) > 1 and words[1] != open_subcircuit.name:
                    raise NetlistError(f"{line.where()}: .ends of {words[1]} closes {open_subcircuit.name}")
                open_subcircuit = None
                continue
            if first == ".end":
                break

            # other dot cards
            if first == ".model":
                self._read_model(line, words)
                continue
            if first == ".global":
                self.globals.update(words[1:])
                continue
            if first.startswith("."):
                if first not in PASSED_CARDS:
                    raise NetlistError(f"{line.where()}: unknown card {first}")
                continue

            # elements
            letter = first[0]
            if letter not in OTHER_ELEMENTS | {"x", "m"}:
                raise NetlistError(f"{line.where()}: no element or card")
            if letter in OTHER_ELEMENTS and len(words) < 3:
                raise NetlistError(f"{line.where()}: too short for an element")
            if letter == "x" and len(connection_words(words)) < 2:
                raise NetlistError(f"{line.where()}: the call names no subcircuit")
            if letter == "m" and len(connection_words(words)) != 6:
                raise NetlistError(f"{line.where()}: a MOS line needs drain, gate, source, body and model")
            (open_subcircuit.lines if open_subcircuit is not None else self.top).append(line)

        if control is not None:
            raise NetlistError(f"{control.where()}: .control is never closed by .endc")
        if open_subcircuit is not None:
            raise NetlistError(f"{open_subcircuit.card.where()}: subcircuit {open_subcircuit.name} "
                               f"is never closed by .ends")

    def _read_model(self, line, words):
        if len(words) < 3:
            raise NetlistError(f"{line.where()}: .model needs a name and a type")
        name, kind = words[1], words[2].split("(")[0]
        if kind in MODEL_KINDS:
            self.models[name] = MODEL_KINDS[kind]
            self.models[BIN_SUFFIX.sub("", name)] = MODEL_KINDS[kind]

    # ------------------------------------------------------------------------
    # Instances of a cell
    # ------------------------------------------------------------------------

    def instances(self, cell):
        """Every top-level call of cell."""
        found = []
        for line in self.top:
            words = connection_words(words_of(line))
            if words[0][0] == "x" and words[-1] == cell.lower():
                found.append(Instance(words[0], tuple(words[1:-1]), words[-1], line))
        return found

    # ------------------------------------------------------------------------
    # Flattening
    # ------------------------------------------------------------------------

    def flatten(self, cell):
        """Every MOS device of cell, with nets named from the cell down (xm1.mid)."""
        cell = cell.lower()
        if cell not in self.subcircuits:
            raise NetlistError(f"{self.source}: no subcircuit {cell}")
        subcircuit = self.subcircuits[cell]
        devices = []
        self._expand(subcircuit, {port: port for port in subcircuit.ports}, (), (cell,), devices)
        return devices

    def _net(self, net, mapping, prefix):
        if net in mapping:
            return mapping[net]
        if net in GROUND:
            return "0"
        if net in self.globals:
            return net
        return ".".join(prefix + (net,))

    def _expand(self, subcircuit, mapping, prefix, stack, devices):
        for line in subcircuit.lines:
            words = connection_words(words_of(line))
            name = words[0]
            path = prefix + (name,)
            if name[0] == "m":
                model = words[5]
                nets = [self._net(net, mapping, prefix) for net in words[1:5]]
                devices.append(Device(path, self._model_kind(model, line), model, *nets, False, line))
            elif name[0] == "x":
                target, nets = words[-1], words[1:-1]
                if target.startswith(KIT_PREFIX):
                    self._kit_call(target, nets, path, mapping, prefix, line, devices)
                    continue
                if target not in self.subcircuits:
                    raise NetlistError(f"{line.where()}: calls unknown subcircuit {target}")
                inner = self.subcircuits[target]
                if len(nets) != len(inner.ports):
                    raise NetlistError(f"{line.where()}: {len(nets)} nets for subcircuit {target}, "
                                       f"which has {len(inner.ports)} ports")
                if target in stack:
                    raise NetlistError(f"{line.where()}: subcircuit {target} calls itself")
                inner_mapping = {port: self._net(net, mapping, prefix) for port, net in zip(inner.ports, nets)}
                self._expand(inner, inner_mapping, path, stack + (target,), devices)

    def _kit_call(self, target, nets, path, mapping, prefix, line, devices):
        device = target[len(KIT_PREFIX):]
        kinds = [kind for kind in ("n", "p") if f"{kind}fet" in device]
        if not kinds:
            return
        if len(kinds) > 1:
            raise NetlistError(f"{line.where()}: kit device {target} names both nfet and pfet")
        if len(nets) != 4:
            raise NetlistError(f"{line.where()}: {len(nets)} nets for kit device {target}, which has 4")
        flat = [self._net(net, mapping, prefix) for net in nets]
        devices.append(Device(path, kinds[0], target, *flat, True, line))

    def _model_kind(self, model, line):
        if model in self.models:
            return self.models[model]
        kinds = [kind for kind in ("n", "p") if f"{kind}fet" in model]
        if len(kinds) != 1:
            raise NetlistError(f"{line.where()}: the polarity of model {model} is not known")
        return kinds[0]


def flatten(path, cell):
    """Every MOS device of cell in the netlist at path."""
    return Netlist.read(path).flatten(cell)
