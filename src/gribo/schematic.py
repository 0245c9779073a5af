# ----------------------------------------------------------------------------
# schematic.py : label-connected xschem schematics from instance lists
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from .sizes import number_text

# ----------------------------------------------------------------------------
# Format and placement
# ----------------------------------------------------------------------------

VERSION      = "v {xschem version=3.4.7 file_version=1.2}"
KIT          = "sky130A"
PIN_LAYER    = "5"
PORT_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
LABEL_SYMBOL = "lab_pin.sym"

GRID         = 20
LABEL_ROOM   = 200
ROW_ROOM     = 120
PORT_PITCH   = 40
HEADER_ROOM  = 120
TEXT_SIZE    = 0.4

CAPTION_SIZE = 0.3
CAPTION_DROP = 30
CAPTION_ROOM = 40
TITLE_SIZE   = 0.6
TITLE_ROOM   = 80
GROUP_GAP    = 120
STACK_GAP    = 240

NET       = re.compile(r"[A-Za-z_]\w*")
KEY       = re.compile(r"[A-Za-z_]\w*")
ATTRIBUTE = re.compile(r'(\w+)=("(?:\\.|[^"\\])*"|\S*)')

# Names the writer gives its own labels and port pins
LABEL_NAME = re.compile(r"(lab|port)\d+")


class SchematicError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    """One symbol placed in the block, with its attributes, a net for every pin and a caption."""

    name:       str
    symbol:     str
    attributes: dict = field(default_factory=dict)
    pins:       dict = field(default_factory=dict)
    caption:    str  = ""


@dataclass(frozen=True)
class Group:
    """Instances placed together in their own rows under a title."""

    title: str
    names: tuple


@dataclass(frozen=True)
class Port:
    name:      str
    direction: str = "inout"


@dataclass(frozen=True)
class Symbol:
    path:      Path
    pins:      dict
    box:       tuple
    netlisted: tuple = ()

    @property
    def centre_x(self):
        return (self.box[0] + self.box[2]) / 2


# ----------------------------------------------------------------------------
# Symbol files
# ----------------------------------------------------------------------------

def records(text):
    """Records of an xschem file as (tag, words), a brace block being one word."""
    found, words, index, line_start = [], [], 0, True
    while index < len(text):
        character = text[index]
        if character == "\n":
            line_start = True
            index += 1
            continue
        if character in " \t\r":
            index += 1
            continue
        if character == "{":
            depth, end = 1, index + 1
            while end < len(text) and depth:
                if text[end] == "\\":
                    end += 1
                elif text[end] == "{":
                    depth += 1
                elif text[end] == "}":
                    depth -= 1
                end += 1
            if depth:
                raise SchematicError("a brace block is never closed")
            words.append(text[index + 1:end - 1])
            index, line_start = end, False
            continue
        end = index
        while end < len(text) and text[end] not in " \t\r\n{":
            end += 1
        word = text[index:end]
        if line_start and len(word) == 1 and word.isalpha():
            words = [word]
            found.append(words)
        else:
            words.append(word)
        index, line_start = end, False
    return [(words[0], words[1:]) for words in found]


def attributes_of(block):
    return {key: value[1:-1] if value.startswith('"') else value
            for key, value in ATTRIBUTE.findall(block)}


def read_symbol(path):
    """Pins (name to centre point, in file order) and drawn extent of one symbol."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SchematicError(f"the symbol {path} can't be read: {error}") from None
    try:
        found = records(text)
    except SchematicError as error:
        raise SchematicError(f"the symbol {path} is garbled: {error}") from None

    pins, xs, ys, netlisted = {}, [], [], ()
    for tag, words in found:
        if tag == "K" and words:
            properties = attributes_of(words[0])
            template = attributes_of(properties.get("template", ""))
            netlisted = tuple(key for key in template if f"@{key}" in properties.get("format", ""))
        if tag not in "LBPA" or not words:
            continue
        numbers = words[1:-1]
        try:
            values = [float(word) for word in numbers]
        except ValueError:
            raise SchematicError(f"the symbol {path} has a {tag} record that can't be read: "
                                 f"{tag} {' '.join(numbers)}") from None
        if tag in "LB" and len(values) == 4:
            xs += values[0::2]
            ys += values[1::2]
        elif tag == "P" and len(values) >= 3:
            xs += values[1::2]
            ys += values[2::2]
        elif tag == "A" and len(values) >= 3:
            xs += [values[0] - values[2], values[0] + values[2]]
            ys += [values[1] - values[2], values[1] + values[2]]
        else:
            raise SchematicError(f"the symbol {path} has a {tag} record that can't be read: "
                                 f"{tag} {' '.join(words)}")

        # pin boxes
        if tag == "B" and words[0] == PIN_LAYER:
            name = attributes_of(words[-1]).get("name")
            if not name:
                raise SchematicError(f"the symbol {path} has a pin box with no name")
            if name in pins:
                raise SchematicError(f"the symbol {path} has the pin {name} twice")
            pins[name] = ((values[0] + values[2]) / 2, (values[1] + values[3]) / 2)

    if not pins:
        raise SchematicError(f"the symbol {path} has no pin")
    return Symbol(path, pins, (min(xs), min(ys), max(xs), max(ys)), netlisted)


def default_library(project="xschem"):
    """Symbol folders in xschem's own search order, the project's last."""
    folders = []
    program = shutil.which("xschem")
    if program:
        share = Path(program).resolve().parents[1] / "share" / "xschem" / "xschem_library"
        folders += [share / "devices", share]
    pdk_root = os.environ.get("PDK_ROOT")
    if pdk_root:
        folders.append(Path(pdk_root) / KIT / "libs.tech" / "xschem")
    folders.append(Path(project))
    return folders


def find_symbol(symbol, library):
    for folder in library:
        path = Path(folder) / symbol
        if path.is_file():
            return path
    searched = ", ".join(str(folder) for folder in library) or "no folder"
    raise SchematicError(f"the symbol {symbol} is not found in {searched}")


# ----------------------------------------------------------------------------
# Text of the schematic
# ----------------------------------------------------------------------------

def value_text(key, value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise SchematicError(f"{where}: the attribute {key} = {value!r} is not a number or text")
    text = number_text(value) if isinstance(value, float) else str(value)
    if not text or any(character in text for character in '{}"\\\n'):
        raise SchematicError(f"{where}: the attribute {key} = {text!r} can't be written")
    return f'"{text}"' if re.search(r"\s", text) else text


def free_text(text, what):
    if not isinstance(text, str) or not text.strip() or any(character in text for character in '{}\\\n'):
        raise SchematicError(f"the {what} {text!r} can't be written as a text")
    return text


def coordinate(value):
    return number_text(float(value))


def snapped(value):
    return math.ceil(value / GRID) * GRID


def checked(instances, ports, library):
    """The symbol of every instance, after every name, pin and net is checked."""
    names = set()
    for port in ports:
        if not NET.fullmatch(port.name):
            raise SchematicError(f"the port {port.name!r} is not a net name")
        if port.direction not in PORT_SYMBOLS:
            raise SchematicError(f"the port {port.name} has the direction {port.direction!r}, "
                                 f"not one of {', '.join(PORT_SYMBOLS)}")
        if port.name in names:
            raise SchematicError(f"the port {port.name} is listed twice")
        names.add(port.name)

    symbols, seen = {}, set()
    for instance in instances:
        where = f"instance {instance.name} ({instance.symbol})"
        if not KEY.fullmatch(instance.name):
            raise SchematicError(f"the instance name {instance.name!r} is not a SPICE name")
        if LABEL_NAME.fullmatch(instance.name):
            raise SchematicError(f"the instance name {instance.name} is taken by the writer's own labels")
        if instance.name.lower() in seen:
            raise SchematicError(f"the instance {instance.name} is placed twice")
        seen.add(instance.name.lower())
        if "name" in instance.attributes:
            raise SchematicError(f"{where}: the name is given twice, once as an attribute")
        if instance.caption not in ("", None):
            free_text(instance.caption, f"caption of {instance.name}")
        for key in instance.attributes:
            if not KEY.fullmatch(str(key)):
                raise SchematicError(f"{where}: the attribute name {key!r} can't be written")

        if instance.symbol not in symbols:
            symbols[instance.symbol] = read_symbol(find_symbol(instance.symbol, library))
        pins, netlisted = symbols[instance.symbol].pins, symbols[instance.symbol].netlisted

        # a primitive takes no size or device from its symbol's defaults
        if "device" in netlisted:
            if missing := [key for key in netlisted if key not in ("name", "mult", *instance.attributes)]:
                raise SchematicError(f"{where}: no value for {', '.join(missing)}, and a primitive "
                                     f"instance takes none from its symbol")
        if unknown := [pin for pin in instance.pins if pin not in pins]:
            raise SchematicError(f"{where} has no pin {', '.join(map(str, unknown))} "
                                 f"(its pins: {', '.join(pins)})")
        if missing := [pin for pin in pins if pin not in instance.pins]:
            raise SchematicError(f"{where}: no net for the pin {', '.join(missing)}")
        for pin, net in instance.pins.items():
            if not isinstance(net, str) or not NET.fullmatch(net):
                raise SchematicError(f"{where}: the net {net!r} on the pin {pin} is not a net name")
    return symbols


def grouped(groups, instances):
    """[(title, [instance])] of the groups, after every instance is found in exactly one."""
    by_name = {instance.name: instance for instance in instances}
    found, titles, owner = [], set(), {}
    for group in groups:
        title = free_text(group.title, "group title")
        if title in titles:
            raise SchematicError(f"the group title {title!r} is given twice")
        titles.add(title)
        if isinstance(group.names, str) or not group.names:
            raise SchematicError(f"the group {title!r} holds no list of instances")
        names = list(group.names)
        for name in names:
            if name not in by_name:
                raise SchematicError(f"the group {title!r} names {name!r}, which is not an instance of the block")
            if name in owner:
                raise SchematicError(f"the instance {name} is in the group {owner[name]!r} "
                                     f"and again in the group {title!r}")
            owner[name] = title
        found.append((title, [by_name[name] for name in names]))
    if loose := [instance.name for instance in instances if instance.name not in owner]:
        raise SchematicError(f"the instance {', '.join(loose)} is in no group")
    return found


def placements(blocks, symbols, columns, stacks):
    """Points of the instances and of the titles, the blocks stacked down the sheet side by side."""
    width = max(symbol.box[2] - symbol.box[0] for symbol in symbols.values())
    pitch_x = snapped(width + 2 * LABEL_ROOM)

    # row pitch of each block from its own largest symbol
    pitches, heights = [], []
    for title, members in blocks:
        height = max(symbols[instance.symbol].box[3] - symbols[instance.symbol].box[1] for instance in members)
        room = CAPTION_ROOM if any(instance.caption for instance in members) else 0
        pitches.append(snapped(height + ROW_ROOM + room))
        heights.append((TITLE_ROOM if title else 0) + math.ceil(len(members) / columns) * pitches[-1] + GROUP_GAP)

    # blocks split in order into stacks of about equal height
    total, reached, stack_of = sum(heights), 0, []
    for height in heights:
        stack_of.append(min(stacks - 1, int(stacks * (reached + height / 2) / total)))
        reached += height

    points, titles = {}, []
    left, top, last = LABEL_ROOM - columns * pitch_x - STACK_GAP, 0, None
    for (title, members), pitch_y, height, stack in zip(blocks, pitches, heights, stack_of):
        if stack != last:
            left, top, last = left + columns * pitch_x + STACK_GAP, 0, stack
        if title:
            titles.append((title, left, top))
        rows_top = top + (TITLE_ROOM if title else 0)
        for index, instance in enumerate(members):
            symbol = symbols[instance.symbol]
            row, column = divmod(index, columns)
            points[instance.name] = (snapped(left + column * pitch_x - symbol.box[0]),
                                     snapped(rows_top + row * pitch_y - symbol.box[1]))
        top += height
    return points, titles


def layout(count, blocks, columns, stacks, grouped_sheet):
    """Columns and stacks of the sheet, after both are checked."""
    if columns is None:
        columns = math.ceil(math.sqrt(count))
        if grouped_sheet:
            columns = min(columns, max(len(members) for _, members in blocks))
    for value, what in ((columns, "column count"), (stacks, "stack count")):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SchematicError(f"the {what} {value!r} is not a positive whole number")
    if stacks > 1 and not grouped_sheet:
        raise SchematicError(f"the stack count {stacks} needs groups, and the sheet has none")
    if stacks > len(blocks):
        raise SchematicError(f"the stack count {stacks} is more than the {len(blocks)} groups")
    return columns, stacks


def schematic_text(instances, ports, generator, library=None, groups=None, columns=None, stacks=1):
    """The xschem schematic of the instances, each pin joined to its net by a label."""
    instances, ports = list(instances), list(ports)
    if not instances:
        raise SchematicError("the block has no instance")
    if not generator or any(character in generator for character in '{}\\\n'):
        raise SchematicError(f"the generator {generator!r} can't be named in the header")
    symbols = checked(instances, ports, default_library() if library is None else library)
    blocks = [("", instances)] if groups is None else grouped(list(groups), instances)
    columns, stacks = layout(len(instances), blocks, columns, stacks, groups is not None)
    points, titles = placements(blocks, symbols, columns, stacks)

    lines = [VERSION, "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{Generated by {generator}. Edit that script, not this file.}} "
             f"0 {-HEADER_ROOM} 0 0 {TEXT_SIZE} {TEXT_SIZE} {{}}"]

    # group titles
    for title, x, y in titles:
        lines.append(f"T {{{title}}} {x} {y} 0 0 {TITLE_SIZE} {TITLE_SIZE} {{}}")

    # instances, their captions and pin labels
    labels = 0
    for instance in instances:
        symbol = symbols[instance.symbol]
        x, y = points[instance.name]
        where = f"instance {instance.name} ({instance.symbol})"
        attributes = " ".join([f"name={instance.name}",
                               *(f"{key}={value_text(key, value, where)}"
                                 for key, value in instance.attributes.items())])
        lines.append(f"C {{{instance.symbol}}} {x} {y} 0 0 {{{attributes}}}")
        if instance.caption:
            lines.append(f"T {{{instance.caption}}} {snapped(x + symbol.box[0])} "
                         f"{snapped(y + symbol.box[3] + CAPTION_DROP)} 0 0 {CAPTION_SIZE} {CAPTION_SIZE} {{}}")
        for pin, (pin_x, pin_y) in symbol.pins.items():
            labels += 1
            flip = 0 if pin_x < symbol.centre_x else 1
            lines.append(f"C {{{LABEL_SYMBOL}}} {coordinate(x + pin_x)} {coordinate(y + pin_y)} 0 {flip} "
                         f"{{name=lab{labels} sig_type=std_logic lab={instance.pins[pin]}}}")

    # block ports, in a column left of the grid
    for index, port in enumerate(ports, start=1):
        lines.append(f"C {{{PORT_SYMBOLS[port.direction]}}} 0 {(index - 1) * PORT_PITCH} 0 0 "
                     f"{{name=port{index} lab={port.name}}}")
    return "\n".join(lines) + "\n"


def write_schematic(path, instances, ports, generator, library=None, groups=None, columns=None, stacks=1):
    """Write the schematic to path and return the path."""
    text = schematic_text(instances, ports, generator, library, groups, columns, stacks)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
