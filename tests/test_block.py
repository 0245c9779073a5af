# ----------------------------------------------------------------------------
# test_block.py : block schematics, their netlists and size comparison
# ----------------------------------------------------------------------------

import re
import shutil
import sys
from pathlib import Path

import pytest

from gribo import netlist
from gribo.blocksizes import Difference, compare, instance_sizes
from gribo.netlist import NetlistError
from gribo.schematic import (CAPTION_DROP, CAPTION_ROOM, GRID, LABEL_ROOM, LABEL_SYMBOL, PORT_SYMBOLS,
                             ROW_ROOM, STACK_GAP, Group, Instance, Port, SchematicError, default_library,
                             find_symbol, read_symbol, schematic_text)
from gribo.sizes import SizesError

ROOT       = Path(__file__).resolve().parents[1]
CASES      = ROOT / "tests" / "cases"
PRIMITIVES = ROOT / "xschem" / "primitives"
LIBRARY    = default_library(ROOT / "xschem")
GENERATOR  = "tests/test_block.py"

# Primitive folder named in the sym_path lines of the hand-written xschem outputs
CASE_PRIMITIVES = Path("/gribo/xschem/primitives")
CASE_PORTS      = ["vdd", "vss", "inp", "inn", "out", "ibias"]

PORTS = [Port("vdd"), Port("vss"), Port("inp", "in"), Port("inn", "in"), Port("out", "out"),
         Port("ibias", "in")]

# Font size of a text of size 1, in sheet units, as measured on xschem's SVG export (a caption
# of size 0.3 is drawn at 15.6), and a character width rounded up from it
TEXT_HEIGHT = 52
CHARACTER   = 0.7 * TEXT_HEIGHT

# Room the primitives' own name and size texts take above and below their box
NAME_ROOM  = 20
VALUE_ROOM = 20


def small_block():
    """Input pair, p-channel load, n-channel tail mirror and a MIM capacitor on the output."""
    return [
        Instance("xpair", "primitives/pair.sym",
                 {"W": 8, "L": 0.5, "nf": 4, "mult": 1, "device": "nfet_01v8"},
                 {"inp": "inp", "inn": "inn", "outp": "load", "outn": "out", "source": "tail",
                  "body": "vss"}),
        Instance("xload", "primitives/mirror_pfet.sym",
                 {"W": 4, "L": 1, "nf": 2, "ratio": 1, "mult": 1, "device": "pfet_01v8"},
                 {"in": "load", "out": "out", "source": "vdd", "body": "vdd"}),
        Instance("xtail", "primitives/mirror.sym",
                 {"W": 4, "L": 1, "nf": 2, "ratio": 2, "mult": 1, "device": "nfet_01v8_lvt"},
                 {"in": "ibias", "out": "tail", "source": "vss", "body": "vss"}),
        Instance("C1", "sky130_fd_pr/cap_mim_m3_1.sym",
                 {"W": 10, "L": 10, "MF": 1, "model": "cap_mim_m3_1", "spiceprefix": "X"},
                 {"c0": "out", "c1": "vss"}),
    ]


def resistor_block():
    """The small block with an ideal resistor from the output to vdd."""
    return small_block() + [Instance("R1", "res.sym", {"value": "10k", "m": 1},
                                     {"P": "vdd", "M": "out"})]


def captioned_block():
    """The small block with a caption on every instance."""
    captions = {"xpair": "input pair", "xload": "p load mirror", "xtail": "n tail mirror, ratio 2",
                "C1": "output load"}
    return [Instance(instance.name, instance.symbol, instance.attributes, instance.pins, captions[instance.name])
            for instance in small_block()]


GROUPS = [Group("Input stage", ("xpair", "xload")), Group("Tail", ("xtail",)), Group("Output", ("C1",))]

# Case file: (instances, keyword arguments of the writer)
CASE_BLOCKS = {
    "block_small.sch":    (small_block,      {}),
    "block_resistor.sch": (resistor_block,   {}),
    "block_grouped.sch":  (captioned_block,  {"groups": GROUPS, "stacks": 2}),
}


def netlist_block(schematic, out):
    return netlist.main(["--block", str(schematic), "--out", str(out), "--schematics", str(PRIMITIVES)])


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    """block_small.sch netlisted by xschem, with an empty HOME and no display."""
    folder = tmp_path_factory.mktemp("block")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("HOME", str(folder / "empty_home"))
        patch.delenv("DISPLAY", raising=False)
        (folder / "empty_home").mkdir()
        code = netlist_block(CASES / "block_small.sch", folder / "out")
    return code, folder / "out" / "block_small.spice"


def cards(text):
    """{subcircuit: (ports, [device words])} of a netlist."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            current = found.setdefault(words[1], (words[2:], []))[1]
        elif words and words[0] == ".ends":
            current = None
        elif current is not None and words and not line.startswith("*"):
            current.append(words)
    return found


def case_netlist(name, ports=CASE_PORTS):
    text = (CASES / name).read_text()
    return netlist.block_netlist(text, "block_small", ports, CASE_PRIMITIVES, "block_small.sch")


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def case_text(case):
    block, options = CASE_BLOCKS[case]
    return schematic_text(block(), PORTS, GENERATOR, LIBRARY, **options)


def text_box(words, x, y, size):
    return (x, y, x + len(words) * CHARACTER * size, y + TEXT_HEIGHT * size)


def union(first, second):
    return (min(first[0], second[0]), min(first[1], second[1]), max(first[2], second[2]),
            max(first[3], second[3]))


def extents(text, library=LIBRARY):
    """({instance: box}, {text: box}) of a sheet, an instance's box holding its labels and caption."""
    instances, texts, last = {}, {}, None
    for line in text.splitlines():
        if placed := re.match(r"C \{(\S+)\} (\S+) (\S+) 0 0 \{name=(\w+)", line):
            symbol, name = placed.group(1), placed.group(4)
            last = None
            if symbol == LABEL_SYMBOL or symbol in PORT_SYMBOLS.values():
                continue
            x, y = float(placed.group(2)), float(placed.group(3))
            box = read_symbol(find_symbol(symbol, library)).box
            instances[name] = (x + box[0] - LABEL_ROOM, y + box[1] - NAME_ROOM,
                               x + box[2] + LABEL_ROOM, y + box[3] + VALUE_ROOM)
            last = name
        elif written := re.match(r"T \{([^}]*)\} (\S+) (\S+) 0 0 (\S+) \S+ ", line):
            box = text_box(written.group(1), float(written.group(2)), float(written.group(3)),
                           float(written.group(4)))
            if last:
                instances[last] = union(instances[last], box)
            else:
                texts[written.group(1)] = box
            last = None
    return instances, texts


def overlapping(boxes):
    """Pairs of names whose boxes overlap, touching not counted."""
    names = list(boxes)
    return [(first, second) for index, first in enumerate(names) for second in names[index + 1:]
            if boxes[first][0] < boxes[second][2] and boxes[second][0] < boxes[first][2]
            and boxes[first][1] < boxes[second][3] and boxes[second][1] < boxes[first][3]]


def group_boxes(text, groups):
    """{title: box} of every group, its title and instances together."""
    instances, texts = extents(text)
    found = {}
    for title, names in groups:
        box = texts[title]
        for name in names:
            box = union(box, instances[name])
        found[title] = box
    return found


@pytest.mark.parametrize("case", sorted(CASE_BLOCKS))
def test_case_schematics_are_the_writers_output(case):
    assert case_text(case) == (CASES / case).read_text()


def test_header_names_the_generator():
    text = schematic_text(small_block(), PORTS, "design/ota_schematic.py", LIBRARY)
    assert "T {Generated by design/ota_schematic.py. Edit that script, not this file.}" in text


def test_every_pin_gets_a_label_on_its_point():
    text = schematic_text(small_block(), PORTS, GENERATOR, LIBRARY)
    placed = re.search(r"C \{primitives/pair.sym\} (\S+) (\S+) 0 0", text)
    x, y = float(placed.group(1)), float(placed.group(2))
    pins = read_symbol(PRIMITIVES / "pair.sym").pins
    nets = small_block()[0].pins
    for pin, (pin_x, pin_y) in pins.items():
        label = rf"C \{{lab_pin.sym\}} {x + pin_x:g} {y + pin_y:g} 0 [01] \{{name=lab\d+ sig_type=std_logic lab={nets[pin]}\}}"
        assert re.search(label, text), pin
    assert len(re.findall(r"lab_pin.sym", text)) == 6 + 4 + 4 + 2


def test_ports_are_pins_of_their_direction():
    text = schematic_text(small_block(), PORTS, GENERATOR, LIBRARY)
    assert re.findall(r"C \{(\w+).sym\} \S+ \S+ 0 0 \{name=port\d+ lab=(\w+)\}", text) == [
        ("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "out"),
        ("ipin", "ibias")]


GUARD_PINS = {"d": "a", "g": "b", "s": "c", "body": "vss"}
GUARD_SIZE = {"W": 2, "L": 0.5, "nf": 2, "device": "nfet_01v8"}


def guard(pins, symbol="primitives/guard.sym", name="xg", attributes=GUARD_SIZE):
    return Instance(name, symbol, attributes, pins)


def test_attribute_with_spaces_is_quoted():
    instance = guard(GUARD_PINS, attributes={**GUARD_SIZE, "note": "two fingers"})
    assert 'note="two fingers"' in schematic_text([instance], [], GENERATOR, LIBRARY)


@pytest.mark.parametrize("instances, ports, message", [
    ([guard({"d": "a", "g": "b", "s": "c"})], [],                 "no net for the pin body"),
    ([guard({**GUARD_PINS, "gate": "b"})], [],                    "(primitives/guard.sym) has no pin gate"),
    ([guard(GUARD_PINS, "primitives/nosuch.sym")], [],            "the symbol primitives/nosuch.sym is not found"),
    ([guard(GUARD_PINS), guard(GUARD_PINS)], [],                  "the instance xg is placed twice"),
    ([guard(GUARD_PINS), guard(GUARD_PINS, name="XG")], [],       "the instance XG is placed twice"),
    ([guard({**GUARD_PINS, "d": "a b"})], [],                     "the net 'a b' on the pin d is not a net name"),
    ([guard({**GUARD_PINS, "d": "a[1:0]"})], [],                  "the net 'a[1:0]' on the pin d"),
    ([guard(GUARD_PINS, attributes={**GUARD_SIZE, "W": "{2}"})], [], "the attribute W = '{2}' can't be written"),
    ([guard(GUARD_PINS, attributes={**GUARD_SIZE, "W": True})], [],  "the attribute W = True is not a number"),
    ([guard(GUARD_PINS, attributes={**GUARD_SIZE, "name": "xh"})], [], "the name is given twice"),
    ([guard(GUARD_PINS, name="lab3")], [],                        "taken by the writer's own labels"),
    ([guard(GUARD_PINS, name="x 1")], [],                         "'x 1' is not a SPICE name"),
    ([guard(GUARD_PINS, attributes={"W": 2, "L": 0.5, "nf": 2})], [], "no value for device, and a primitive"),
    ([guard(GUARD_PINS, attributes={"device": "nfet_01v8"})], [], "no value for W, L, nf, and a primitive"),
    ([guard(GUARD_PINS)], [Port("a", "bidirectional")],           "direction 'bidirectional'"),
    ([guard(GUARD_PINS)], [Port("a"), Port("a", "in")],           "the port a is listed twice"),
    ([], [],                                                      "has no instance"),
])
def test_writer_refuses(instances, ports, message):
    with pytest.raises(SchematicError, match=re.escape(message)):
        schematic_text(instances, ports, GENERATOR, LIBRARY)


# ----------------------------------------------------------------------------
# Captions and groups
# ----------------------------------------------------------------------------

def placed_at(text, name):
    found = re.search(rf"^C \{{(\S+)\}} (\S+) (\S+) 0 0 \{{name={name} ", text, re.M)
    return read_symbol(find_symbol(found.group(1), LIBRARY)), float(found.group(2)), float(found.group(3))


def test_caption_is_written_under_its_instance():
    text = schematic_text(captioned_block(), PORTS, GENERATOR, LIBRARY)
    symbol, x, y = placed_at(text, "xtail")
    lines = text.splitlines()
    after = lines[lines.index(next(line for line in lines if "{name=xtail " in line)) + 1]
    left = -(-(x + symbol.box[0]) // GRID) * GRID
    below = -(-(y + symbol.box[3] + CAPTION_DROP) // GRID) * GRID
    assert after == f"T {{n tail mirror, ratio 2}} {left:g} {below:g} 0 0 0.3 0.3 {{}}"
    assert len(re.findall(r"^T ", text, re.M)) == 1 + 4


@pytest.mark.parametrize("caption", ["", None])
def test_no_caption_writes_no_text(caption):
    block = [Instance(instance.name, instance.symbol, instance.attributes, instance.pins, caption)
             for instance in small_block()]
    text = schematic_text(block, PORTS, GENERATOR, LIBRARY)
    assert re.findall(r"^T \{(.*?)\}", text, re.M) == [
        "Generated by tests/test_block.py. Edit that script, not this file."]


def test_one_caption_writes_one_text():
    block = small_block()
    block[1] = Instance(block[1].name, block[1].symbol, block[1].attributes, block[1].pins, "p load mirror")
    text = schematic_text(block, PORTS, GENERATOR, LIBRARY)
    assert re.findall(r"^T \{(.*?)\}", text, re.M)[1:] == ["p load mirror"]


def test_captions_make_room_between_rows():
    plain = schematic_text(small_block(), PORTS, GENERATOR, LIBRARY)
    captioned = schematic_text(captioned_block(), PORTS, GENERATOR, LIBRARY)
    rows = [placed_at(text, "xtail")[2] - placed_at(text, "xpair")[2] for text in (plain, captioned)]
    assert rows[1] - rows[0] == CAPTION_ROOM


def test_groups_are_titled_in_their_order():
    text = case_text("block_grouped.sch")
    assert re.findall(r"^T \{(.*?)\}", text, re.M)[1:4] == ["Input stage", "Tail", "Output"]


def test_groups_keep_the_order_of_the_instances():
    text = schematic_text(captioned_block(), PORTS, GENERATOR, LIBRARY, list(reversed(GROUPS)))
    assert list(extents(text)[0]) == ["xpair", "xload", "xtail", "C1"]


@pytest.mark.parametrize("options", [{}, {"stacks": 1}, {"stacks": 2}, {"stacks": 3}, {"columns": 1}])
def test_grouped_instances_do_not_overlap(options):
    text = schematic_text(captioned_block(), PORTS, GENERATOR, LIBRARY, GROUPS, **options)
    instances, texts = extents(text)
    assert len(instances) == 4
    assert overlapping(instances | texts) == []
    assert overlapping(group_boxes(text, [(group.title, group.names) for group in GROUPS])) == []


def test_overlap_is_found_when_an_instance_is_moved_onto_another():
    text = case_text("block_grouped.sch")
    _, x, y = placed_at(text, "xpair")
    moved = re.sub(r"^(C \{\S+\}) \S+ \S+ (0 0 \{name=xtail )", rf"\g<1> {x + GRID:g} {y:g} \g<2>",
                   text, flags=re.M)
    assert ("xpair", "xtail") in overlapping(extents(moved)[0])


def test_stacks_stand_side_by_side():
    text = schematic_text(captioned_block()[:3], PORTS, GENERATOR, LIBRARY, GROUPS[:2], columns=2, stacks=2)
    _, texts = extents(text)
    pitch = placed_at(text, "xload")[1] - placed_at(text, "xpair")[1]
    assert texts["Input stage"][:2] == (LABEL_ROOM, 0)
    assert texts["Tail"][:2] == (LABEL_ROOM + 2 * pitch + STACK_GAP, 0)


# pitch of a row from its tallest symbol, with the tall symbol first and last
TUB = Instance("xtub", "primitives/tub_n.sym", GUARD_SIZE,
               {"d": "a", "g": "b", "s": "c", "body": "vss", "tub": "vdd", "sub": "vss"})


@pytest.mark.parametrize("names", [("xtub", "xg", "xh"), ("xg", "xh", "xtub")])
def test_row_pitch_is_set_by_the_tallest_symbol_in_either_order(names):
    block = [TUB, guard(GUARD_PINS, name="xg"), guard(GUARD_PINS, name="xh")]
    text = schematic_text(block, [], GENERATOR, LIBRARY, [Group("Stage", names)], columns=1)
    tops = [placed_at(text, name)[2] + placed_at(text, name)[0].box[1] for name in names]
    tub = read_symbol(PRIMITIVES / "tub_n.sym").box
    pitch = -(-(tub[3] - tub[1] + ROW_ROOM) // GRID) * GRID
    assert [round(second - first) for first, second in zip(tops, tops[1:])] == [pitch, pitch]


@pytest.mark.parametrize("sizes", [(2, 1, 1, 1), (1, 1, 1, 2)])
def test_columns_are_set_by_the_largest_group_in_either_order(sizes):
    block = [guard(GUARD_PINS, name=f"xg{index}") for index in range(sum(sizes))]
    groups, start = [], 0
    for index, size in enumerate(sizes):
        groups.append(Group(f"Group {index}", tuple(f"xg{number}" for number in range(start, start + size))))
        start += size
    text = schematic_text(block, [], GENERATOR, LIBRARY, groups)
    assert len({placed_at(text, f"xg{index}")[1] for index in range(sum(sizes))}) == 2


def test_stacks_as_many_as_groups_are_drawn():
    text = schematic_text(captioned_block(), PORTS, GENERATOR, LIBRARY, GROUPS, stacks=len(GROUPS))
    titles = [extents(text)[1][group.title] for group in GROUPS]
    assert [box[1] for box in titles] == [0, 0, 0]
    assert titles[0][0] < titles[1][0] < titles[2][0]


@pytest.mark.parametrize("groups, options, message", [
    (GROUPS[:2],                              {},                "the instance C1 is in no group"),
    ([],                                      {},                "the instance xpair, xload, xtail, C1 is in no"),
    ([*GROUPS, Group("Spare", ("xspare",))],  {},                "the group 'Spare' names 'xspare', which is not"),
    ([*GROUPS, Group("Again", ("xtail",))],   {},                "the instance xtail is in the group 'Tail' and again"),
    ([Group("Input stage", ("xpair", "xpair", "xload")), *GROUPS[1:]],
                                              {},                "the instance xpair is in the group 'Input stage'"),
    ([*GROUPS, Group("Empty", ())],           {},                "the group 'Empty' holds no list of instances"),
    ([*GROUPS[:2], Group("Output", "C1")],    {},                "the group 'Output' holds no list of instances"),
    ([*GROUPS, Group("Tail", ("C1",))],       {},                "the group title 'Tail' is given twice"),
    ([*GROUPS[:2], Group("Out {n}", ("C1",))], {},               "the group title 'Out {n}' can't be written"),
    ([*GROUPS[:2], Group(" ", ("C1",))],      {},                "the group title ' ' can't be written"),
    (GROUPS,                                  {"stacks": 4},     "the stack count 4 is more than the 3 groups"),
    (GROUPS,                                  {"stacks": 0},     "the stack count 0 is not a positive"),
    (GROUPS,                                  {"columns": 0},    "the column count 0 is not a positive"),
    (GROUPS,                                  {"columns": 1.5},  "the column count 1.5 is not a positive"),
    (GROUPS,                                  {"columns": True}, "the column count True is not a positive"),
    (None,                                    {"stacks": 2},     "the stack count 2 needs groups"),
])
def test_bad_groups_are_refused(groups, options, message):
    with pytest.raises(SchematicError, match=re.escape(message)):
        schematic_text(captioned_block(), PORTS, GENERATOR, LIBRARY, groups, **options)


@pytest.mark.parametrize("caption, message", [
    ("n {tail}",     "the caption of xg 'n {tail}' can't be written"),
    ("two\nlines",   "the caption of xg 'two\\nlines' can't be written"),
    ("back\\slash",  "the caption of xg 'back\\\\slash' can't be written"),
    ("   ",          "the caption of xg '   ' can't be written"),
    (2,              "the caption of xg 2 can't be written"),
])
def test_bad_caption_is_refused(caption, message):
    with pytest.raises(SchematicError, match=re.escape(message)):
        schematic_text([Instance("xg", "primitives/guard.sym", GUARD_SIZE, GUARD_PINS, caption)], [],
                       GENERATOR, LIBRARY)


def test_unknown_symbol_names_the_folders_searched():
    with pytest.raises(SchematicError, match=re.escape(str(ROOT / "xschem"))):
        schematic_text([guard(GUARD_PINS, "primitives/nosuch.sym")], [], GENERATOR, LIBRARY)


def test_generator_with_braces_is_refused():
    with pytest.raises(SchematicError, match="can't be named"):
        schematic_text(small_block(), PORTS, "make {ota}", LIBRARY)


@pytest.mark.parametrize("case, message", [
    ("block_unclosed.sym", "is garbled: a brace block is never closed"),
    ("block_no_pin.sym",   "has no pin"),
    ("block_absent.sym",   "can't be read"),
])
def test_bad_symbol_is_refused(case, message):
    with pytest.raises(SchematicError, match=re.escape(message)):
        read_symbol(CASES / case)


def test_symbol_pins_keep_the_file_order():
    assert list(read_symbol(ROOT / "xschem" / "ota" / "gribo_ota.sym").pins) == [
        "vdd", "vss", "inp", "inn", "outp", "outn", "ibias", "vcm"]


# ----------------------------------------------------------------------------
# Block netlist from xschem
# ----------------------------------------------------------------------------

def test_block_netlist_calls_one_subcircuit_per_instance(small):
    code, path = small
    assert code == 0
    found = cards(path.read_text())
    assert list(found) == ["block_small_xpair", "block_small_xload", "block_small_xtail", "block_small"]
    assert found["block_small"] == (CASE_PORTS, [
        ["xpair", "inp", "inn", "load", "out", "tail", "vss", "block_small_xpair"],
        ["xload", "load", "out", "vdd", "vdd", "block_small_xload"],
        ["xtail", "ibias", "tail", "vss", "vss", "block_small_xtail"],
        ["XC1", "out", "vss", "sky130_fd_pr__cap_mim_m3_1", "W=10", "L=10", "m=1"],
    ])


def test_instances_carry_their_own_models_and_sizes(small):
    _, path = small
    found = cards(path.read_text())
    assert found["block_small_xpair"] == (["inp", "inn", "outp", "outn", "source", "body"], [
        ["XM1", "outp", "inp", "source", "body", "sky130_fd_pr__nfet_01v8", "L=0.5", "W=8", "nf=4", "m=1"],
        ["XM2", "outn", "inn", "source", "body", "sky130_fd_pr__nfet_01v8", "L=0.5", "W=8", "nf=4", "m=1"],
    ])
    assert found["block_small_xload"][1] == [
        ["XM1", "in", "in", "source", "body", "sky130_fd_pr__pfet_01v8", "L=1", "W=4", "nf=2", "m=1"],
        ["XM2", "out", "in", "source", "body", "sky130_fd_pr__pfet_01v8", "L=1", "W=4", "nf=2", "m=1"],
    ]
    assert found["block_small_xtail"][1] == [
        ["XM1", "in", "in", "source", "body", "sky130_fd_pr__nfet_01v8_lvt", "L=1", "W=4", "nf=2", "m=1"],
        ["XM2", "out", "in", "source", "body", "sky130_fd_pr__nfet_01v8_lvt", "L=1", "W=8", "nf=4", "m=1"],
    ]


def test_block_netlist_is_a_library(small):
    _, path = small
    text = path.read_text()
    assert not re.search(r"^\s*\.end\s*$", text, re.M | re.I)
    assert ".param" not in text.lower()
    assert not re.search(r"=\s*[{']?(W|L|nf|mult|ratio|device)\b", text)
    assert not re.search(r"^[^*]*\b(pair|mirror|mirror_pfet)\b", text, re.M)


def test_groups_and_captions_leave_the_netlist_alone(small, tmp_path):
    _, path = small
    shutil.copy(CASES / "block_small.sym", tmp_path / "block_small.sym")
    shutil.copy(CASES / "block_grouped.sch", tmp_path / "block_small.sch")
    assert netlist_block(tmp_path / "block_small.sch", tmp_path / "out") == 0
    assert (tmp_path / "out" / "block_small.spice").read_text() == path.read_text()


def test_resistor_fails_the_block(tmp_path, capsys):
    shutil.copy(CASES / "block_small.sym", tmp_path / "block_resistor.sym")
    shutil.copy(CASES / "block_resistor.sch", tmp_path / "block_resistor.sch")
    assert netlist_block(tmp_path / "block_resistor.sch", tmp_path / "out") == 1
    error = capsys.readouterr().err
    assert "no ideal element may stay in it: R1 vdd out 10k m=1" in error
    assert not (tmp_path / "out" / "block_resistor.spice").exists()


def test_block_without_symbol_fails(tmp_path, capsys):
    shutil.copy(CASES / "block_small.sch", tmp_path / "block_small.sch")
    assert netlist_block(tmp_path / "block_small.sch", tmp_path / "out") == 1
    assert "block_small.sym is missing" in capsys.readouterr().err


def test_block_with_cells_is_refused(tmp_path, capsys):
    code = netlist.main(["--block", str(CASES / "block_small.sch"), "--out", str(tmp_path), "pair_small"])
    assert code == 2
    assert "takes no cell" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Block netlist text
# ----------------------------------------------------------------------------

def test_parameters_and_kit_devices_become_numbers():
    found = cards(case_netlist("block_xschem.spice"))
    assert found["block_small"][1] == [
        ["xpair", "inp", "inn", "load", "out", "tail", "vss", "block_small_xpair"],
        ["XM5", "tail", "ibias", "vss", "vss", "sky130_fd_pr__nfet_01v8", "L=1", "W=2", "nf=1", "m=1"],
    ]
    assert [words[-3:] for words in found["block_small_xpair"][1]] == [["W=8", "nf=4", "m=1"]] * 2


@pytest.mark.parametrize("case, message", [
    ("block_param_expression.spice", "can't be resolved to a number: .param Wp='2*Wq'"),
    ("block_unknown_subckt.spice",   "calls the subcircuit amp, which is neither a primitive nor a kit device: xamp"),
    ("block_missing_symbol.spice",   "could not find: *  xm1 -  nosuch  IS MISSING !!!!"),
    ("block_foreign_symbol.spice",   "uses the symbol /elsewhere/primitives/pair.sym"),
    ("block_no_x.spice",             "no ideal element may stay in it: m1 inp inn"),
    ("block_polarity.spice",         "xpair of pair (n-channel) in block_small has the p-channel device"),
    ("block_mult.spice",             "has mult=2, and a primitive is drawn once"),
    ("block_kit_symbolic.spice",     "kit device XM5 of block_small has a parameter that is not a number: W=Wk"),
    ("block_kit_resistor.spice",     "kit cell sky130_fd_pr__res_high_po_0p35, which is neither"),
    ("block_include.spice",          "no ideal element may stay in it: .include models.spice"),
    ("block_nf_fraction.spice",      "nf = 2.5 is not a positive whole number"),
    ("block_stray_attribute.spice",  "has the attribute rows, which pair does not take"),
    ("block_nets.spice",             "has 5 nets, and pair has 6 ports"),
    ("block_commented.spice",        "only a commented one"),
    ("block_unclosed.spice",         "never closed by .ends"),
    ("block_only_kit.spice",         "holds no primitive instance"),
])
def test_bad_block_netlist_is_refused(case, message):
    with pytest.raises(NetlistError, match=re.escape(message)):
        case_netlist(case)


@pytest.mark.parametrize("line", [
    "R1 out vdd 10k",
    "C2 out vss 1p",
    "L1 out vss 1n",
    "V1 ibias vss 0.6",
    "I1 vdd ibias 10u",
    "B1 out vss V=0.9",
    "E1 out vss inp inn 100",
    "F1 out vss V1 2",
    "G1 out vss inp inn 1m",
    "H1 out vss V1 1k",
    "M1 out inp tail vss sky130_fd_pr__nfet_01v8 L=1 W=2",
    "D1 vss out diode",
])
def test_ideal_element_fails_the_block(line):
    text = (CASES / "block_xschem.spice").read_text().replace("*.PININFO", f"{line}\n*.PININFO", 1)
    with pytest.raises(NetlistError, match=re.escape(f"no ideal element may stay in it: {line}")):
        netlist.block_netlist(text, "block_small", CASE_PORTS, CASE_PRIMITIVES, "block_small.sch")


def test_ports_out_of_the_symbols_order_fail():
    with pytest.raises(NetlistError, match="not vss vdd inp inn out ibias of its symbol"):
        case_netlist("block_xschem.spice", ["vss", "vdd", "inp", "inn", "out", "ibias"])


# ----------------------------------------------------------------------------
# Sizes against the netlist
# ----------------------------------------------------------------------------

def test_equal_sizes_give_no_difference(small):
    _, path = small
    assert compare(path, CASES / "block_small.toml") == []


def test_netlist_sizes_are_read(small):
    _, path = small
    assert instance_sizes(path) == {
        "xpair": {"primitive": "pair", "device": "nfet_01v8", "w": 8.0, "l": 0.5, "nf": 4, "ratio": 1},
        "xload": {"primitive": "mirror", "device": "pfet_01v8", "w": 4.0, "l": 1.0, "nf": 2, "ratio": 1},
        "xtail": {"primitive": "mirror", "device": "nfet_01v8_lvt", "w": 4.0, "l": 1.0, "nf": 2, "ratio": 2},
    }


@pytest.mark.parametrize("case, difference", [
    ("block_sizes_primitive.toml", Difference("xload", "primitive", "mirror", "cascode_mirror")),
    ("block_sizes_device.toml",    Difference("xpair", "device", "nfet_01v8", "nfet_01v8_lvt")),
    ("block_sizes_w.toml",         Difference("xpair", "w", 8.0, 8.001)),
    ("block_sizes_w_less.toml",    Difference("xpair", "w", 8.0, 7.999)),
    ("block_sizes_l.toml",         Difference("xtail", "l", 1.0, 1.5)),
    ("block_sizes_nf.toml",        Difference("xpair", "nf", 4, 2)),
    ("block_sizes_ratio.toml",     Difference("xtail", "ratio", 2, 3)),
    ("block_sizes_short.toml",     Difference("xtail", "instance", "present", None)),
    ("block_sizes_extra.toml",     Difference("xspare", "instance", None, "present")),
])
def test_each_difference_is_named(small, case, difference):
    _, path = small
    assert compare(path, CASES / case) == [difference]


def test_differences_read_as_sentences():
    assert str(Difference("xpair", "w", 8.0, 8.001)) == "xpair: w is 8.0 in the netlist and 8.001 in the sizes file"
    assert str(Difference("xtail", "instance", "present", None)) == "xtail: only in the netlist"
    assert str(Difference("xspare", "instance", None, "present")) == "xspare: only in the sizes file"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="can't be read"):
        compare(tmp_path / "absent.spice", CASES / "block_small.toml")


@pytest.mark.parametrize("case, message", [
    ("block_garbled_summary.spice",  "has a size it can't read"),
    ("block_garbled_unclosed.spice", "never closed by .ends"),
    ("block_garbled_call.spice",     "holds a call it can't read: xload"),
    ("block_garbled_uncalled.spice", "never calls block_small_xtail"),
])
def test_garbled_netlist_fails(case, message):
    with pytest.raises(NetlistError, match=re.escape(message)):
        compare(CASES / case, CASES / "block_small.toml")


@pytest.mark.parametrize("case, message", [
    ("block_absent.toml",          "is missing"),
    ("block_sizes_garbled.toml",   "is garbled"),
])
def test_bad_sizes_file_fails(small, case, message):
    _, path = small
    with pytest.raises(SizesError, match=message):
        compare(path, CASES / case)


# ----------------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------------

if __name__ == "__main__":
    # python tests/test_block.py writes the block schematics of tests/cases again
    for case in CASE_BLOCKS:
        (CASES / case).write_text(case_text(case))
        print(CASES / case, file=sys.stderr)
