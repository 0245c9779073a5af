# ----------------------------------------------------------------------------
# test_widths.py : drawn device widths against the reference netlists
# ----------------------------------------------------------------------------

import dataclasses
import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from gribo import magic

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases" / "widths"
SIZES     = ROOT / "layout" / "sizes.toml"
BUILD     = ROOT / "build"
TOLERANCE = 0.01

GATES     = {"A": "inp", "B": "inn"}
DUMMY_NET = "source"

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)u?")


class WidthError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Mos:
    name:   str
    drain:  str
    gate:   str
    source: str
    body:   str
    model:  str
    w:      float
    l:      float
    nf:     int
    m:      int


# ----------------------------------------------------------------------------
# SPICE reader
# ----------------------------------------------------------------------------

def logical_lines(text, path):
    """(line number, text) with continuation lines joined to the line they continue."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise WidthError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def length_um(value, key, where):
    match = NUMBER.fullmatch(value)
    if not match:
        raise WidthError(f"{where}: {key}={value} is not a number in um")
    result = float(match.group(1))
    if not 0 < result < math.inf:
        raise WidthError(f"{where}: {key}={value} is not positive")
    return result


def count(value, key, where):
    if not value.isdigit() or int(value) < 1:
        raise WidthError(f"{where}: {key}={value} is not a whole number")
    return int(value)


def mos(line, where):
    words = line.split()
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if first != 6:
        raise WidthError(f"{where}: a device line needs four nets and a model: {line}")
    parameters = {}
    for word in words[first:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise WidthError(f"{where}: parameter can't be read: {word}")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise WidthError(f"{where}: {words[0]} has no {key.upper()}")
    return Mos(words[0], *words[1:5], words[5],
               w=length_um(parameters["w"], "w", where),
               l=length_um(parameters["l"], "l", where),
               nf=count(parameters.get("nf", "1"), "nf", where),
               m=count(parameters.get("m", "1"), "m", where))


def read_spice(path):
    """Every MOS device of a flat netlist. Any other element or card fails."""
    path = Path(path)
    if not path.is_file():
        raise WidthError(f"netlist {path} is missing")
    devices = []
    for line_number, line in logical_lines(path.read_text(errors="replace"), path):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        word = text.split()[0].lower()
        if word in (".subckt", ".ends"):
            continue
        if word[0] in "xm":
            devices.append(mos(text, f"{path.name}:{line_number}"))
            continue
        raise WidthError(f"{path.name}:{line_number}: line can't be read: {text}")
    if not devices:
        raise WidthError(f"netlist {path} holds no device")
    return devices


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(drawn, reference):
    """Problems found between the extracted fingers and the reference devices."""
    problems = []
    nets = set(GATES.values()) | {DUMMY_NET}

    for group, gate in GATES.items():
        wanted = [device for device in reference if device.gate == gate]
        if len(wanted) != 1:
            problems.append(f"the reference has {len(wanted)} devices with the gate on {gate}")
            continue
        want = wanted[0]
        fingers = [device for device in drawn if device.gate == gate]
        if not fingers:
            problems.append(f"{group}: no drawn finger has its gate on {gate}")
            continue

        # total width, finger count, length and model
        total = sum(finger.w * finger.m for finger in fingers)
        target = want.w * want.m
        if abs(total - target) > TOLERANCE * target:
            problems.append(f"{group}: drawn W {total:.6g} um against {target:.6g} um "
                            f"in the netlist, over {TOLERANCE:.0%} apart")
        drawn_count = sum(finger.m for finger in fingers)
        if drawn_count != want.nf * want.m:
            problems.append(f"{group}: {drawn_count} fingers drawn, {want.nf * want.m} in the netlist")
        for finger in fingers:
            if not math.isclose(finger.l, want.l, rel_tol=1e-9):
                problems.append(f"{group}: {finger.name} has L {finger.l:g} um, "
                                f"the netlist {want.l:g} um")
            if finger.model != want.model:
                problems.append(f"{group}: {finger.name} is {finger.model}, the netlist {want.model}")
            if ({finger.drain, finger.source} != {want.drain, want.source} or
                    finger.body != want.body):
                problems.append(f"{group}: {finger.name} joins {finger.drain} {finger.source} "
                                f"{finger.body}, the netlist {want.drain} {want.source} {want.body}")

    # dummies and stray fingers
    dummies = [device for device in drawn if device.gate == DUMMY_NET]
    if not dummies:
        problems.append(f"no dummy has its gate on {DUMMY_NET}")
    for dummy in dummies:
        if dummy.drain != DUMMY_NET or dummy.source != DUMMY_NET:
            problems.append(f"dummy {dummy.name} joins {dummy.drain} and {dummy.source}, "
                            f"not {DUMMY_NET} alone")
    for device in drawn:
        if device.gate not in nets:
            problems.append(f"{device.name} has its gate on {device.gate}, "
                            f"none of {', '.join(sorted(nets))}")
    return problems


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def build_inputs(cell, build=BUILD):
    gds = build / "gds" / f"{cell}.gds"
    reference = build / "netlist" / f"{cell}.spice"
    for path in (gds, reference):
        if not path.is_file():
            raise WidthError(f"{path} is missing, so the build must run first")
    return gds, reference


def extract(cell, gds, folder):
    """Flat SPICE of the cell from its GDS, in a run folder of its own."""
    if folder.exists():
        shutil.rmtree(folder)
    script = "\n".join([
        f"gds read {gds.resolve()}",
        f"load {cell}",
        "extract all",
        "ext2spice lvs",
        "ext2spice hierarchy off",
        f"ext2spice -o {cell}.spice",
        "quit -noprompt",
    ]) + "\n"
    magic.run(script, folder, "extract", expect=[Path(f"{cell}.spice")])
    return folder / f"{cell}.spice"


# ----------------------------------------------------------------------------
# Reader cases
# ----------------------------------------------------------------------------

@pytest.fixture
def drawn():
    return read_spice(CASES / "extracted.spice")


@pytest.fixture
def reference():
    return read_spice(CASES / "reference.spice")


def test_reader_takes_every_finger(drawn):
    assert [device.name for device in drawn] == [f"X{index}" for index in range(10)]
    assert drawn[4].w == 1.0 and drawn[4].l == 0.5
    assert drawn[5].w == 1.0 and drawn[5].l == 0.5
    assert {device.model for device in drawn} == {"sky130_fd_pr__nfet_01v8_lvt"}


def test_reader_takes_the_reference_devices(reference):
    assert [(device.name, device.gate, device.w, device.l, device.nf, device.m)
            for device in reference] == [("XM1", "inp", 4.0, 0.5, 4, 1),
                                         ("XM2", "inn", 4.0, 0.5, 4, 1)]


def test_reader_fails_on_a_missing_file():
    with pytest.raises(WidthError, match="is missing"):
        read_spice(CASES / "no_such_file.spice")


def test_reader_fails_on_a_netlist_without_devices():
    with pytest.raises(WidthError, match="holds no device"):
        read_spice(CASES / "no_device.spice")


@pytest.mark.parametrize("case, message", [
    ("bad_width",          r"w=1x is not a number in um"),
    ("zero_width",         r"w=0 is not positive"),
    ("bad_multiplier",     r"m=1.5 is not a whole number"),
    ("few_nets",           r"needs four nets and a model"),
    ("no_length",          r"X1 has no L"),
    ("bare_word",          r"parameter can't be read: junk"),
    ("stray_element",      r":3: line can't be read: R1"),
    ("stray_continuation", r":1: continuation line"),
])
def test_reader_fails_on_a_line_it_cannot_read(case, message):
    with pytest.raises(WidthError, match=message):
        read_spice(CASES / f"{case}.spice")


# ----------------------------------------------------------------------------
# Comparison cases
# ----------------------------------------------------------------------------

def widened(devices, name, w):
    return [dataclasses.replace(device, w=w) if device.name == name else device
            for device in devices]


def test_matching_pair_has_no_problem(drawn, reference):
    assert compare(drawn, reference) == []


@pytest.mark.parametrize("total", [4.036, 3.964])
def test_width_within_the_tolerance_passes(drawn, reference, total):
    assert compare(widened(drawn, "X1", total - 3), reference) == []


@pytest.mark.parametrize("group, finger, total", [
    ("A", "X1", 4.044), ("A", "X1", 3.956),
    ("B", "X3", 4.044), ("B", "X3", 3.956),
])
def test_width_past_the_tolerance_fails(drawn, reference, group, finger, total):
    problems = compare(widened(drawn, finger, total - 3), reference)
    assert problems == [f"{group}: drawn W {total:.6g} um against 4 um in the netlist, "
                        f"over 1% apart"]


def test_netlist_width_larger_or_smaller_fails(drawn, reference):
    for w in (4.05, 3.95):
        changed = [dataclasses.replace(device, w=w) if device.gate == "inp" else device
                   for device in reference]
        assert compare(drawn, changed) == [f"A: drawn W 4 um against {w:g} um in the netlist, "
                                           f"over 1% apart"]


def test_missing_finger_fails(drawn, reference):
    fewer = [device for device in drawn if device.name != "X8"]
    problems = compare(fewer, reference)
    assert "A: 3 fingers drawn, 4 in the netlist" in problems
    assert any(problem.startswith("A: drawn W 3 um") for problem in problems)


def test_length_and_model_differences_fail(drawn, reference):
    changed = [dataclasses.replace(device, l=0.55) if device.name == "X2" else device
               for device in drawn]
    assert compare(changed, reference) == ["A: X2 has L 0.55 um, the netlist 0.5 um"]
    changed = [dataclasses.replace(device, model="sky130_fd_pr__nfet_01v8") if device.name == "X4"
               else device for device in drawn]
    assert compare(changed, reference) == [
        "B: X4 is sky130_fd_pr__nfet_01v8, the netlist sky130_fd_pr__nfet_01v8_lvt"]


def test_finger_on_the_wrong_drain_fails(drawn, reference):
    changed = [dataclasses.replace(device, drain="outn") if device.name == "X1" else device
               for device in drawn]
    assert compare(changed, reference) == [
        "A: X1 joins outn source body, the netlist outp source body"]


@pytest.mark.parametrize("terminal", ["drain", "source"])
def test_dummy_off_the_source_net_fails(drawn, reference, terminal):
    changed = [dataclasses.replace(device, **{terminal: "outp"}) if device.name == "X9" else device
               for device in drawn]
    assert compare(changed, reference) == [
        f"dummy X9 joins {'outp' if terminal == 'drain' else 'source'} and "
        f"{'outp' if terminal == 'source' else 'source'}, not source alone"]


def test_dummy_gate_on_another_net_fails(drawn, reference):
    changed = [dataclasses.replace(device, gate="a_120_n40#") if device.name == "X0" else device
               for device in drawn]
    assert compare(changed, reference) == [
        "X0 has its gate on a_120_n40#, none of inn, inp, source"]


def test_layout_without_dummies_fails(drawn, reference):
    changed = [device for device in drawn if device.gate != "source"]
    assert compare(changed, reference) == ["no dummy has its gate on source"]


def test_reference_without_device_b_fails(drawn, reference):
    assert compare(drawn, reference[:1]) == ["the reference has 0 devices with the gate on inn"]


def test_missing_build_files_fail(tmp_path):
    with pytest.raises(WidthError, match="pair_small.gds is missing"):
        build_inputs("pair_small", tmp_path)
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "pair_small.gds").write_bytes(b"\0")
    with pytest.raises(WidthError, match="pair_small.spice is missing"):
        build_inputs("pair_small", tmp_path)


def test_extraction_of_a_missing_gds_fails(tmp_path):
    with pytest.raises(magic.MagicError):
        extract("pair_small", tmp_path / "pair_small.gds", tmp_path / "run")


# ----------------------------------------------------------------------------
# Drawn widths of every size
# ----------------------------------------------------------------------------

@pytest.mark.build
@pytest.mark.parametrize("cell", list(tomllib.loads(SIZES.read_text())))
def test_drawn_widths_match_the_netlist(cell):
    gds, reference = build_inputs(cell)
    extracted = extract(cell, gds, BUILD / "tests" / "widths" / cell)
    problems = compare(read_spice(extracted), read_spice(reference))
    assert not problems, f"{cell}:\n" + "\n".join(problems)
