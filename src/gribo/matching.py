# ----------------------------------------------------------------------------
# matching.py : threshold mismatch of the core devices from the kit
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import ast
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
PREFIX  = "sky130_fd_pr__"

DEFAULT_KIT      = "sky130A"
COMBINED         = Path("libs.tech") / "combined"
LIBRARY_FILE     = "sky130.lib.spice"
GLOBAL_FILE      = Path("continuous") / "models_global.spice"
FET_FILE         = Path("continuous") / "models_fet.spice"
MISMATCH_SECTION = "tt_mm"

CONSTANT_PREFIX = "sw_mm_vth0_" + PREFIX
SWITCH          = "mc_mm_switch"
FACTOR          = "mismatch_factor"
GAUSSIAN        = "agauss"
TARGET          = "delvto"
DIMENSIONS      = ("l", "w", "mult")
GEOMETRY        = ("l", "w")

# ngspice bins a size by lmin <= L < lmax and wmin <= W/nf < wmax
BIN_TOLERANCE = 1e-9


class MatchingError(Exception):
    """A kit file, device or size the matching model can't be read for."""


# ----------------------------------------------------------------------------
# SPICE text
# ----------------------------------------------------------------------------

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.I)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
PAIR   = re.compile(r"([a-z_]\w*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+)?", re.I)


def spice_number(text: str) -> float:
    found = NUMBER.fullmatch(text.strip())
    if not found:
        raise ValueError(text)
    value = float(found.group(1)) * SUFFIX.get((found.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def statements(text: str) -> list[str]:
    """Cards with their continuation lines joined and comments removed, in lower case."""
    cards: list[str] = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.split(r";|\s\$\s", stripped, maxsplit=1)[0].rstrip()
        if stripped.startswith("+"):
            if cards:
                cards[-1] += " " + stripped[1:].strip()
            continue
        cards.append(stripped)
    return [card.lower() for card in cards]


def assignments(card: str) -> list[tuple[str, str | None]]:
    """name = value pairs of a card, the value without braces or quotes."""
    pairs = []
    for name, value in PAIR.findall(card):
        if value and value[0] in "{'":
            value = value[1:-1]
        pairs.append((name, value.strip() if value else None))
    return pairs


def assigned(card: str, name: str) -> list[str]:
    """Every value that a card gives a name, as written: a garbled value is kept whole."""
    values = []
    for found in re.finditer(rf"(?<![\w.]){re.escape(name)}\s*=\s*", card):
        rest = card[found.end():]
        if rest[:1] in ("{", "'"):
            close = rest.find("}" if rest[0] == "{" else "'", 1)
            value = rest[:close + 1] if close > 0 else rest
        else:
            value = rest[:re.search(r"\s+[a-z_]\w*\s*=|$", rest).start()]
        values.append(value.strip())
    return values


def read_text(path: Path, what: str) -> str:
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise MatchingError(f"{path}: {what} can't be read ({error.strerror})") from None


# ----------------------------------------------------------------------------
# Matching constants and the mismatch switch
# ----------------------------------------------------------------------------

def constant_name(device: str) -> str:
    return CONSTANT_PREFIX + device


def read_constants(path: Path, devices: tuple[str, ...] = DEVICES) -> dict[str, float]:
    """Matching constant of each device in V um, from the kit's global parameters."""
    wanted = {constant_name(device): device for device in devices}
    found: dict[str, list[str]] = {name: [] for name in wanted}
    for card in statements(read_text(path, "the global model parameters")):
        if card.startswith(".param"):
            for name in wanted:
                found[name] += assigned(card, name)
    constants = {}
    for name, device in wanted.items():
        values = found[name]
        if not values:
            raise MatchingError(f"{path}: {name} is missing")
        if len(values) > 1:
            raise MatchingError(f"{path}: {name} is defined {len(values)} times")
        try:
            constants[device] = spice_number(values[0])
        except ValueError:
            raise MatchingError(f"{path}: {name} = {values[0]!r} is not a number") from None
        if constants[device] <= 0:
            raise MatchingError(f"{path}: {name} = {values[0]} is not positive")
    return constants


def read_scale(path: Path) -> float:
    """Instance dimensions are multiplied by the kit's scale option (1u: micrometres)."""
    scales = []
    for card in statements(read_text(path, "the global model parameters")):
        if card.startswith(".option"):
            scales += assigned(card, "scale")
    if not scales:
        raise MatchingError(f"{path}: option scale is missing")
    try:
        values = {spice_number(value) for value in scales}
    except ValueError:
        raise MatchingError(f"{path}: option scale = {scales!r} is not a number") from None
    if len(values) != 1 or min(values) <= 0:
        raise MatchingError(f"{path}: option scale is set to {sorted(values)}, not one positive value")
    return values.pop()


def read_switch(path: Path, section: str = MISMATCH_SECTION) -> float:
    """mismatch_factor of a section of the combined library, which must set MC_MM_SWITCH to 1."""
    text = read_text(path, "the combined library")
    found = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\b", text)
    if not found:
        raise MatchingError(f"{path}: section {section} is missing")
    values: dict[str, list[str]] = {SWITCH: [], FACTOR: []}
    for card in statements(found.group(1)):
        if card.startswith(".param"):
            for name in values:
                values[name] += assigned(card, name)
    numbers = {}
    for name, listed in values.items():
        label = "MC_MM_SWITCH" if name == SWITCH else name
        if len(listed) != 1:
            raise MatchingError(f"{path}: section {section} sets {label} {len(listed)} times, not once")
        try:
            numbers[name] = spice_number(listed[0])
        except ValueError:
            raise MatchingError(f"{path}: section {section}: {label} = {listed[0]!r} "
                                f"is not a number") from None
    if numbers[SWITCH] != 1:
        raise MatchingError(f"{path}: section {section} sets MC_MM_SWITCH = {numbers[SWITCH]:g}, "
                            f"so it draws no mismatch")
    if numbers[FACTOR] <= 0:
        raise MatchingError(f"{path}: section {section}: {FACTOR} = {numbers[FACTOR]:g} is not positive")
    return numbers[FACTOR]


# ----------------------------------------------------------------------------
# Expressions of the device subcircuits
# ----------------------------------------------------------------------------
# The mismatch term of each core device reads
#   sw_mm_vth0_DEVICE * mismatch_factor * MC_MM_SWITCH * AGAUSS(0, a, n) / sqrt(l * w * mult)
# with a standard deviation of a/n. It is added to delvto either alone, or
# inside a subcircuit parameter (swx_vth) that delvto multiplies by factors of
# the form (c / l + d), (c / w + d) and (c / (w * l) + d), which are the
# geometry factor. The sign of either term leaves the spread unchanged.

def parse_expression(text: str, where: str) -> ast.expr:
    try:
        return ast.parse(text.strip(), mode="eval").body
    except SyntaxError:
        raise MatchingError(f"{where}: {text!r} can't be parsed") from None


def additive_terms(node: ast.expr, sign: int = 1) -> list[tuple[int, ast.expr]]:
    if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub)):
        right = sign if isinstance(node.op, ast.Add) else -sign
        return additive_terms(node.left, sign) + additive_terms(node.right, right)
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        return additive_terms(node.operand, -sign)
    return [(sign, node)]


def product_factors(node: ast.expr) -> tuple[list[ast.expr], list[ast.expr]]:
    """Numerator and denominator factors of a chain of products and quotients."""
    if isinstance(node, ast.BinOp) and isinstance(node.op, ast.Mult):
        top_left, bottom_left = product_factors(node.left)
        top_right, bottom_right = product_factors(node.right)
        return top_left + top_right, bottom_left + bottom_right
    if isinstance(node, ast.BinOp) and isinstance(node.op, ast.Div):
        top_left, bottom_left = product_factors(node.left)
        top_right, bottom_right = product_factors(node.right)
        return top_left + bottom_right, bottom_left + top_right
    return [node], []


def numeric(node: ast.expr) -> float | None:
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
            and not isinstance(node.value, bool):
        return float(node.value)
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        inner = numeric(node.operand)
        if inner is not None:
            return -inner if isinstance(node.op, ast.USub) else inner
    return None


def names_in(node: ast.expr) -> list[str]:
    return [child.id for child in ast.walk(node) if isinstance(child, ast.Name)]


def count_name(text: str, name: str) -> int:
    return len(re.findall(rf"(?<![\w.]){re.escape(name)}(?![\w.])", text))


def call_name(node: ast.expr) -> str | None:
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
        return node.func.id
    return None


def mismatch_spread(node: ast.expr, constant: str) -> float | None:
    """Standard deviation a/n of the term, or None where the term has another form."""
    top, bottom = product_factors(node)
    plain = sorted(factor.id for factor in top if isinstance(factor, ast.Name))
    calls = [factor for factor in top if call_name(factor) == GAUSSIAN]
    if plain != sorted([constant, FACTOR, SWITCH]) or len(calls) != 1 \
            or len(plain) + len(calls) != len(top):
        return None
    arguments = [numeric(argument) for argument in calls[0].args]
    if len(arguments) != 3 or None in arguments or arguments[0] != 0 or arguments[2] <= 0 \
            or arguments[1] <= 0:
        return None
    if len(bottom) != 1 or call_name(bottom[0]) != "sqrt" or len(bottom[0].args) != 1:
        return None
    inner_top, inner_bottom = product_factors(bottom[0].args[0])
    inner = sorted(factor.id for factor in inner_top if isinstance(factor, ast.Name))
    if inner_bottom or len(inner) != len(inner_top) or inner != sorted(DIMENSIONS):
        return None
    return arguments[1] / arguments[2]


@dataclass(frozen=True)
class Scaling:
    """One factor (coefficient / product of the dimensions over + offset)."""
    coefficient: float
    over:        tuple[str, ...]
    offset:      float

    def value(self, w: float, l: float) -> float:
        sizes = {"w": w, "l": l}
        return self.coefficient / math.prod(sizes[name] for name in self.over) + self.offset


def scaling(node: ast.expr) -> Scaling | None:
    if not (isinstance(node, ast.BinOp) and isinstance(node.op, ast.Add)):
        return None
    for varying, fixed in ((node.left, node.right), (node.right, node.left)):
        offset = numeric(fixed)
        if offset is None:
            continue
        top, bottom = product_factors(varying)
        numbers = [numeric(factor) for factor in top]
        over = [factor.id for factor in bottom if isinstance(factor, ast.Name)]
        if None in numbers or len(over) != len(bottom) or not over \
                or len(set(over)) != len(over) or not set(over) <= set(GEOMETRY):
            continue
        return Scaling(math.prod(numbers), tuple(sorted(over)), offset)
    return None


# ----------------------------------------------------------------------------
# Device model
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Bin:
    name: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    def holds(self, length: float, finger: float) -> bool:
        def within(value, low, high):
            return value >= low * (1 - BIN_TOLERANCE) and value < high * (1 - BIN_TOLERANCE)
        return within(length, self.lmin, self.lmax) and within(finger, self.wmin, self.wmax)


@dataclass(frozen=True)
class DeviceModel:
    device:   str
    constant: float
    spread:   float
    carrier:  str | None
    scale:    float
    scalings: tuple[Scaling, ...]
    bins:     tuple[Bin, ...]

    def geometry(self, w: float, l: float) -> float:
        return self.scale * math.prod(factor.value(w, l) for factor in self.scalings)

    def expression(self) -> str:
        factors = [f"({factor.coefficient:.6g}/({'*'.join(factor.over)}) + {factor.offset:.6g})"
                   for factor in self.scalings]
        if self.scale != 1 or not factors:
            factors.insert(0, f"{self.scale:g}")
        where = f"inside {self.carrier}" if self.carrier else f"added to {TARGET}"
        return (f"sigma(V_T) = mismatch_factor * {constant_name(self.device)} * {self.spread:g} * G"
                f" / sqrt(l*w*mult), term {where}, G = {' * '.join(factors)}")


def subcircuit_block(text: str, device: str, path: Path) -> str:
    name = PREFIX + device
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", text)
    if not found:
        raise MatchingError(f"{path}: subcircuit {name} is missing")
    return found.group(0)


def read_device(text: str, device: str, constant: float, path: Path) -> DeviceModel:
    """The mismatch term, geometry factor and bins of one device's subcircuit."""
    name = constant_name(device)
    where = f"{path}: subcircuit {PREFIX + device}"
    cards = statements(subcircuit_block(text, device, path))

    # parameters and the transistor card
    parameters: dict[str, str] = {}
    transistor = None
    for card in cards:
        if card.startswith(".param") or card.startswith(".subckt"):
            for key, value in assignments(card):
                if value is not None:
                    parameters[key] = value
        elif card.startswith("m") and transistor is None:
            transistor = card
    if transistor is None:
        raise MatchingError(f"{where}: no transistor card")
    words = transistor.split()
    if len(words) < 6:
        raise MatchingError(f"{where}: transistor card {transistor[:60]!r} names no model")
    model_name = words[5]
    target = dict(assignments(transistor)).get(TARGET)
    if not target:
        raise MatchingError(f"{where}: the transistor card sets no {TARGET}")

    # the term, in delvto or in the one parameter that carries it
    body = " ".join(card for card in cards if not card.startswith(".model"))
    switches = count_name(body, SWITCH)
    if switches != 1:
        raise MatchingError(f"{where}: MC_MM_SWITCH enters {switches} terms, not the one threshold term")
    uses = count_name(body, name)
    if uses != 1:
        raise MatchingError(f"{where}: {name} is used {uses} times, not once")
    in_target = count_name(target, name) == 1
    mentions = [key for key, value in parameters.items() if count_name(value, name)]
    if not in_target and not mentions:
        raise MatchingError(f"{where}: {name} enters neither {TARGET} nor a subcircuit parameter")
    carrier = None if in_target else mentions[0]
    holder = target if in_target else parameters[carrier]
    terms = [(sign, term) for sign, term in additive_terms(parse_expression(holder, where))
             if name in names_in(term)]
    spread = mismatch_spread(terms[0][1], name) if len(terms) == 1 else None
    if spread is None:
        raise MatchingError(f"{where}: {name} enters {carrier or TARGET} in no form this reader knows "
                            f"({holder!r})")

    # geometry factor of the carrier
    scale, scalings = 1.0, ()
    if carrier is not None:
        elsewhere = count_name(body, carrier) - 1 - count_name(target, carrier)
        if elsewhere:
            raise MatchingError(f"{where}: {carrier} is used {elsewhere} times besides {TARGET}")
        terms = [(sign, term) for sign, term in additive_terms(parse_expression(target, where))
                 if carrier in names_in(term)]
        if len(terms) != 1:
            raise MatchingError(f"{where}: {carrier} enters {TARGET} in {len(terms)} terms, not one")
        top, bottom = product_factors(terms[0][1])
        rest = [factor for factor in top if not (isinstance(factor, ast.Name) and factor.id == carrier)]
        numbers = [numeric(factor) for factor in rest]
        found = [scaling(factor) for factor in rest if numeric(factor) is None]
        if bottom or len(rest) != len(top) - 1 or None in found:
            raise MatchingError(f"{where}: {TARGET} scales {carrier} by a factor this reader doesn't know "
                                f"({target!r})")
        scale = math.prod(number for number in numbers if number is not None)
        scalings = tuple(found)

    # model bins
    bins = []
    for card in cards:
        words = card.split()
        if words[0] != ".model" or len(words) < 3 or not words[1].startswith(model_name + "."):
            continue
        limits = [assigned(card, key) for key in ("lmin", "lmax", "wmin", "wmax")]
        try:
            if any(len(values) != 1 for values in limits):
                raise ValueError(card)
            bins.append(Bin(words[1], *(spice_number(values[0]) for values in limits)))
        except ValueError:
            raise MatchingError(f"{where}: model {words[1]} has no readable lmin, lmax, wmin "
                                f"and wmax") from None
    if not bins:
        raise MatchingError(f"{where}: no bin of model {model_name}")
    return DeviceModel(device, constant, spread, carrier, scale, scalings, tuple(bins))


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Kit:
    name:    str
    factor:  float
    scale:   float
    devices: dict[str, DeviceModel]

    def model(self, device: str) -> DeviceModel:
        short = device[len(PREFIX):] if device.startswith(PREFIX) else device
        if short not in self.devices:
            raise MatchingError(f"device {device!r} is not one of {', '.join(self.devices)}")
        return self.devices[short]


def kit_folder(kit: str | Path | None) -> Path:
    """The combined model folder of a kit named under $PDK_ROOT, or of a kit folder."""
    if kit is None:
        kit = DEFAULT_KIT
    if isinstance(kit, Path) or "/" in str(kit):
        return Path(kit) / COMBINED
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / str(kit) / COMBINED


def read_files(global_file: Path, fet_file: Path, library_file: Path,
               name: str = "") -> Kit:
    constants = read_constants(global_file)
    scale = read_scale(global_file)
    factor = read_switch(library_file)
    text = read_text(fet_file, "the transistor models")
    devices = {device: read_device(text, device, constants[device], fet_file) for device in DEVICES}
    return Kit(name or str(fet_file), factor, scale, devices)


@lru_cache(maxsize=8)
def cached_kit(folder: str, stamps: tuple[float, ...]) -> Kit:
    root = Path(folder)
    return read_files(root / GLOBAL_FILE, root / FET_FILE, root / LIBRARY_FILE, folder)


def read_kit(kit: str | Path | Kit | None = None) -> Kit:
    if isinstance(kit, Kit):
        return kit
    folder = kit_folder(kit)
    stamps = []
    for part in (GLOBAL_FILE, FET_FILE, LIBRARY_FILE):
        path = folder / part
        if not path.is_file():
            raise MatchingError(f"kit {kit or DEFAULT_KIT}: {path} is missing")
        stamps.append(path.stat().st_mtime)
    return cached_kit(str(folder), tuple(stamps))


# ----------------------------------------------------------------------------
# Sigma of V_T
# ----------------------------------------------------------------------------

def checked_size(model: DeviceModel, w: float, l: float, nf: int, mult: int,
                 scale: float) -> tuple[float, float]:
    """Instance W and L, after the size is checked against the bins."""
    for label, value in (("W", w), ("L", l)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) \
                or not math.isfinite(value) or value <= 0:
            raise MatchingError(f"{model.device}: {label} = {value!r} um is not a positive size")
    for label, value in (("nf", nf), ("mult", mult)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise MatchingError(f"{model.device}: {label} = {value!r} is not a whole number of 1 or more")
    length = l * 1e-6
    finger = w / nf * 1e-6
    if not any(item.holds(length, finger) for item in model.bins):
        lengths = (min(item.lmin for item in model.bins) * 1e6, max(item.lmax for item in model.bins) * 1e6)
        widths = (min(item.wmin for item in model.bins) * 1e6, max(item.wmax for item in model.bins) * 1e6)
        raise MatchingError(f"{model.device}: no bin of the kit holds L = {l:g} um and W/nf = {w / nf:g} um "
                            f"(L from {lengths[0]:g} to below {lengths[1]:g} um, W/nf from "
                            f"{widths[0]:g} to below {widths[1]:g} um)")
    return w * 1e-6 / scale, l * 1e-6 / scale


def geometry_factor(device: str, w: float, l: float, nf: int = 1,
                    kit: str | Path | Kit | None = None) -> float:
    found = read_kit(kit)
    model = found.model(device)
    width, length = checked_size(model, w, l, nf, 1, found.scale)
    return model.geometry(width, length)


def sigma_vt(device: str, w: float, l: float, nf: int = 1, mult: int = 1,
             kit: str | Path | Kit | None = None) -> float:
    """Standard deviation of one device's threshold in volts, for W (total) and L in um.

    mult is the kit subcircuit's own parameter. An instance multiplier m on the
    calling line does not reach the mismatch term.
    """
    found = read_kit(kit)
    model = found.model(device)
    width, length = checked_size(model, w, l, nf, mult, found.scale)
    return (found.factor * model.constant * model.spread * abs(model.geometry(width, length))
            / math.sqrt(length * width * mult))


def sigma_vt_pair(device: str, w: float, l: float, nf: int = 1, mult: int = 1,
                  kit: str | Path | Kit | None = None) -> float:
    """Standard deviation of V_T1 - V_T2 of two equal devices, in volts."""
    return math.sqrt(2) * sigma_vt(device, w, l, nf, mult, kit)


# ----------------------------------------------------------------------------
# Second route: pairs drawn by ngspice
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class PairSize:
    device: str
    w:      float
    l:      float
    nf:     int
    seed:   int


# The OTA's sizes, and the shortest narrow size of each kind, where the
# geometry factors of the subcircuits differ most from one.
PAIR_SIZES = (
    PairSize("nfet_01v8_lvt",  8.0, 0.5,  4, 11),
    PairSize("pfet_01v8_lvt",  8.0, 0.5,  4, 12),
    PairSize("nfet_01v8",     20.0, 1.0,  4, 13),
    PairSize("pfet_01v8",      8.0, 1.0,  4, 14),
    PairSize("nfet_01v8_lvt",  1.0, 0.15, 1, 15),
    PairSize("pfet_01v8_lvt",  1.0, 0.35, 1, 16),
    PairSize("nfet_01v8",      1.0, 0.15, 1, 17),
    PairSize("pfet_01v8",      1.0, 0.15, 1, 18),
)

PAIRS       = 200
PAIR_LIMIT  = 0.15
SUPPLY      = 1.8
GATE        = 0.9
TEMPERATURE = 27

SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")
FAULT     = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no simulations run|"
                       r"timestep too small|unable to open|undefined parameter|"
                       r"could not find a valid modelname|too (few|many) parameters", re.I | re.M)
READING   = re.compile(r"^\s*@m\.x(\d+)([ab])\.m(\w+)\[vth\]\s*=\s*(\S+)\s*$", re.I)


def library_path(kit: str | Path | None = None) -> Path:
    path = kit_folder(kit) / LIBRARY_FILE
    if not path.is_file():
        raise MatchingError(f"kit {kit or DEFAULT_KIT}: {path} is missing")
    return path


def pairs_deck(size: PairSize, pairs: int, library: Path) -> str:
    """Pairs of one size between ideal sources, each device drawing its own mismatch."""
    name = PREFIX + size.device
    supply = 0.0 if size.device.startswith("n") else SUPPLY
    lines = [f"* mismatch_pairs : threshold of {pairs} pairs of {size.device} "
             f"W={size.w:g} L={size.l:g} nf={size.nf}",
             f".lib {library} {MISMATCH_SECTION}",
             f".option seed={size.seed}",
             f".temp {TEMPERATURE}",
             "",
             f"vsupply supply 0 {supply:g}",
             f"vgate   gate   0 {GATE:g}",
             f"vdrain  drain  0 {GATE:g}",
             ""]
    for index in range(1, pairs + 1):
        for side in "ab":
            lines.append(f"x{index}{side} drain gate supply supply {name} "
                         f"w={size.w:g} l={size.l:g} nf={size.nf} mult=1")
    lines += ["", ".control", "set num_threads = 1", "op"]
    for index in range(1, pairs + 1):
        for side in "ab":
            lines.append(f"print @m.x{index}{side}.m{name}[vth]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def log_fault(text: str) -> str | None:
    """The first line of an ngspice log that voids its results."""
    fault = FAULT.search(text)
    return text[fault.start():].splitlines()[0].strip() if fault else None


def parse_thresholds(text: str, device: str, pairs: int) -> np.ndarray:
    """Thresholds of the log as an array of pairs by side, every one present once."""
    name = PREFIX + device
    values = np.full((pairs, 2), np.nan)
    for line in text.splitlines():
        if not line.lstrip().lower().startswith("@m."):
            continue
        found = READING.match(line)
        if not found or found.group(3).lower() != name:
            raise MatchingError(f"garbled threshold line: {line.strip()!r}")
        index, side = int(found.group(1)), "ab".index(found.group(2).lower())
        try:
            value = float(found.group(4))
        except ValueError:
            raise MatchingError(f"garbled threshold line: {line.strip()!r}") from None
        if not 1 <= index <= pairs or not math.isfinite(value) or not np.isnan(values[index - 1, side]):
            raise MatchingError(f"threshold line out of place: {line.strip()!r}")
        values[index - 1, side] = value
    missing = int(np.isnan(values).sum())
    if missing:
        raise MatchingError(f"{missing} of {2 * pairs} thresholds of {device} are missing from the log")
    return values


@dataclass(frozen=True)
class PairResult:
    size:      PairSize
    pairs:     int
    predicted: float
    measured:  float
    mean:      float

    @property
    def error(self) -> float:
        return self.measured / self.predicted - 1

    @property
    def passed(self) -> bool:
        return judge(self.predicted, self.measured)

    def line(self) -> str:
        size = self.size
        return (f"{size.device:<14} W={size.w:<5g} L={size.l:<4g} nf={size.nf}  "
                f"predicted {1000 * self.predicted:7.3f} mV  measured {1000 * self.measured:7.3f} mV  "
                f"{100 * self.error:+6.1f} %  mean {1000 * self.mean:+7.3f} mV  "
                f"{'pass' if self.passed else 'MISS'}")


def judge(predicted: float, measured: float, limit: float = PAIR_LIMIT) -> bool:
    if not (math.isfinite(predicted) and math.isfinite(measured)) or predicted <= 0:
        return False
    return abs(measured / predicted - 1) <= limit


def pair_result(size: PairSize, thresholds: np.ndarray, kit: str | Path | Kit | None = None) -> PairResult:
    differences = thresholds[:, 0] - thresholds[:, 1]
    if differences.size < 2:
        raise MatchingError(f"{size.device}: {differences.size} pairs give no standard deviation")
    predicted = sigma_vt_pair(size.device, size.w, size.l, size.nf, 1, kit)
    return PairResult(size, differences.size, predicted, float(np.std(differences, ddof=1)),
                      float(np.mean(differences)))


def run_pairs(size: PairSize, folder: Path, pairs: int = PAIRS,
              kit: str | Path | None = None) -> PairResult:
    """One single-threaded ngspice run of one size; its log is kept in the folder."""
    deck = pairs_deck(size, pairs, library_path(kit))
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "mismatch_pairs.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    try:
        with open(folder / "ngspice.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "mismatch_pairs.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, env=environment)
    except OSError as error:
        raise MatchingError(f"{size.device}: ngspice can't run ({error.strerror})") from None
    text = (folder / "ngspice.log").read_text(errors="replace")
    fault = log_fault(text)
    if fault:
        raise MatchingError(f"{size.device}: ngspice: {fault} (see {folder / 'ngspice.log'})")
    if result.returncode != 0:
        raise MatchingError(f"{size.device}: ngspice exited with {result.returncode}")
    return pair_result(size, parse_thresholds(text, size.device, pairs), kit)


def run_folder(size: PairSize) -> str:
    return f"{size.device}_w{size.w:g}_l{size.l:g}_nf{size.nf}"


def run_all(folder: Path, jobs: int = 3, pairs: int = PAIRS,
            kit: str | Path | None = None) -> list[PairResult]:
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(run_pairs, size, folder / run_folder(size), pairs, kit) for size in PAIR_SIZES]
        return [future.result() for future in futures]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def prediction_lines(kit: str | Path | None = None) -> list[str]:
    found = read_kit(kit)
    lines = [f"kit {found.name}, section {MISMATCH_SECTION}: mismatch_factor {found.factor:g}"]
    for device in DEVICES:
        model = found.model(device)
        lines.append(f"{device:<14} constant {1000 * model.constant:6.3f} mV um  {model.expression()}")
    for size in PAIR_SIZES:
        factor = geometry_factor(size.device, size.w, size.l, size.nf, found)
        pair = sigma_vt_pair(size.device, size.w, size.l, size.nf, 1, found)
        lines.append(f"{size.device:<14} W={size.w:<5g} L={size.l:<4g} nf={size.nf}  G {factor:.4f}  "
                     f"pair sigma {1000 * pair:.3f} mV")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gribo.matching",
                                     description="threshold mismatch of the core devices")
    parser.add_argument("--kit", default=None, help="kit name under $PDK_ROOT (default sky130A)")
    parser.add_argument("--pairs", type=Path, default=None,
                        help="folder for the ngspice runs of the second route")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at once")
    args = parser.parse_args(argv)
    try:
        for line in prediction_lines(args.kit):
            print(line)
        if args.pairs is None:
            return 0
        results = run_all(args.pairs, args.jobs, PAIRS, args.kit)
    except MatchingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"second route: {PAIRS} pairs a kind, limit {100 * PAIR_LIMIT:.0f} %")
    for result in results:
        print(result.line())
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
