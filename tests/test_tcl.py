# ----------------------------------------------------------------------------
# test_tcl.py : Magic Tcl of a small common-centroid pair
# ----------------------------------------------------------------------------

import json
import re
from decimal import Decimal
from fractions import Fraction
from pathlib import Path

import pytest

from gribo.devices import DeviceError, Transistor, load_geometry
from gribo.geometry import Rect
from gribo.primitives.pair import PORTS, CommonCentroidPair
from gribo.tcl import TclWriter

TESTS    = Path(__file__).resolve().parent
KIT      = TESTS / "fixtures" / "kit_cells"
EXPECTED = TESTS / "cases" / "pair_test.tcl"

# Kit cells generated with w 1 l 0.5
CELLS = {
    "nfet_01v8_lvt": {"unit":  "sky130_fd_pr__nfet_01v8_lvt_CNDXGL.mag",
                      "dummy": "sky130_fd_pr__nfet_01v8_lvt_35FXM2.mag"},
    "pfet_01v8_lvt": {"unit":  "sky130_fd_pr__pfet_01v8_lvt_MKZNH2.mag",
                      "dummy": "sky130_fd_pr__pfet_01v8_lvt_MMZNH2.mag"},
}

GRID_UM = Decimal("0.005")


def geometries(pair):
    cells = CELLS[pair.transistor.device]
    return {name: load_geometry(KIT / cells[name], fingers)
            for name, (_, _, fingers) in pair.devices().items()}


def drawn(device="nfet_01v8_lvt", w=4.0, nf=4, rows=1, cell="pair_test"):
    pair = CommonCentroidPair(cell, Transistor.from_um(device, w, 0.5, nf), rows)
    layout = pair.layout(geometries(pair))
    layout.tcl.write_gds(f"{cell}.gds")
    return layout


@pytest.fixture(scope="module")
def small():
    return drawn()


# ----------------------------------------------------------------------------
# Frozen text
# ----------------------------------------------------------------------------

def test_small_pair_text_matches_the_frozen_file(small):
    produced = small.tcl.text().splitlines()
    expected = [line for line in EXPECTED.read_text().splitlines() if not line.startswith("#")]
    for number, (line, frozen) in enumerate(zip(produced, expected), 1):
        assert line == frozen, f"line {number} of the Tcl differs"
    assert len(produced) == len(expected)


# ----------------------------------------------------------------------------
# Structure
# ----------------------------------------------------------------------------

def test_devices_come_from_the_generator_at_one_finger_width(small):
    calls = [line for line in small.tcl.lines if "gencell_makecell" in line]
    assert calls == [
        "set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt "
        "w 1 l 0.5 nf 2 m 1 guard 0 topc 1 botc 0]",
        "set dummy [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt "
        "w 1 l 0.5 nf 1 m 1 guard 0 topc 1 botc 0]",
    ]


def test_six_ports_in_the_reference_order(small):
    ports = [line.split() for line in small.tcl.lines if line.startswith("port ")]
    assert [(words[1], words[3]) for words in ports] == [
        (name, str(number)) for number, name in enumerate(PORTS, 1)]
    assert all(words[2] == "make" and len(words) == 4 for words in ports)
    assert [name for name, _, _ in small.ports] == list(PORTS)


def test_every_box_is_on_the_grid_in_um(small):
    boxes = [line.split()[1:] for line in small.tcl.lines if line.startswith("box ")]
    assert boxes[0] == ["0", "0", "0", "0"]
    for values in boxes[1:]:
        assert len(values) == 4
        for value in values:
            assert value.endswith("um"), value
            assert Decimal(value[:-2]) % GRID_UM == 0, value


def test_groups_name_both_devices_and_the_dummies(small):
    groups = json.loads(small.groups_json())
    assert groups["cell"] == "pair_test"
    members = {group["name"]: group for group in groups["sets"][0]["groups"]}
    assert members["A"]["drain"] == "outp" and members["A"]["gate"] == "inp"
    assert members["B"]["drain"] == "outn" and members["B"]["gate"] == "inn"
    assert groups["dummies"] == "source"
    assert groups["rings"][0]["net"] == "body"


def test_abba_order_between_dummies(small):
    pair = CommonCentroidPair("pair_test", Transistor.from_um("nfet_01v8_lvt", 4.0, 0.5, 4))
    assert pair.islands(0) == ["D", "A", "B", "B", "A", "D"]
    cells = [line.split()[1] for line in small.tcl.lines if line.startswith("getcell ")]
    assert cells == ["$dummy", "$unit", "$unit", "$unit", "$unit", "$dummy"]


# ----------------------------------------------------------------------------
# Tap ring and well
# ----------------------------------------------------------------------------

def painted(layout, layer):
    return sum(1 for line in layout.tcl.lines if line == f"paint {layer}")


def test_nfet_pair_has_a_psubdiff_ring_and_no_well(small):
    assert painted(small, "psubdiff") == 4
    assert painted(small, "psubdiffcont") == 4
    assert painted(small, "nsubdiff") == 0
    assert painted(small, "nwell") == 0


def test_pfet_pair_has_an_nsubdiff_ring_in_an_nwell():
    layout = drawn("pfet_01v8_lvt", 8.0, 4, cell="pair_pfet_test")
    assert painted(layout, "nsubdiff") == 4
    assert painted(layout, "nsubdiffcont") == 4
    assert painted(layout, "psubdiff") == 0
    assert painted(layout, "nwell") == 1
    assert json.loads(layout.groups_json())["rings"][0]["kind"] == "n"
    assert layout.bbox.width > 0


# ----------------------------------------------------------------------------
# Rows and finger counts
# ----------------------------------------------------------------------------

def test_two_rows_place_twelve_islands():
    layout = drawn(w=8.0, nf=8, rows=2, cell="pair_rows_test")
    names = [line.split()[1] for line in layout.tcl.lines if line.startswith("identify ")]
    assert names == [f"row{row}_{index}" for row in range(2) for index in range(6)]
    assert sum(1 for line in layout.tcl.lines if line.startswith("getcell ")) == 12

    # five nets strapped at both ends, and two crossings of two metal 3 pieces in each row
    assert painted(layout, "metal3") == 5 * 2 + 2 * 2 * 2


def test_second_row_is_baab():
    pair = CommonCentroidPair("pair_rows_test", Transistor.from_um("nfet_01v8_lvt", 8.0, 0.5, 8), 2)
    assert pair.islands(1) == ["D", "B", "A", "A", "B", "D"]
    assert pair.unit == 2


@pytest.mark.parametrize("nf, rows, crossed", [
    (6,  1, ""),
    (2,  1, ""),
    (10, 1, ""),
    (6,  2, r" nor into one such unit of each a row \(AB over BA\)"),
    (2,  2, r" nor into one such unit of each a row \(AB over BA\)"),
    (10, 2, r" nor into one such unit of each a row \(AB over BA\)"),
])
def test_fingers_that_do_not_split_into_abba_units_are_rejected(nf, rows, crossed):
    message = (rf"fingers {nf} do not split into ABBA units of an even number of fingers "
               rf"over {rows} row\(s\){crossed}; use a multiple of 4$")
    with pytest.raises(DeviceError, match=message):
        CommonCentroidPair("pair_test", Transistor.from_um("nfet_01v8_lvt", nf * 1.0, 0.5, nf), rows)


# ----------------------------------------------------------------------------
# Crossed rows
# ----------------------------------------------------------------------------

def pair_of(nf, rows):
    return CommonCentroidPair("pair_quad_test", Transistor.from_um("nfet_01v8_lvt", nf * 1.0, 0.5, nf), rows)


@pytest.mark.parametrize("nf, unit", [(4, 2), (12, 6), (20, 10)])
def test_two_rows_of_one_unit_each_are_crossed(nf, unit):
    # (4, 2) and (12, 2) were refused before the crossed rows
    pair = pair_of(nf, 2)
    assert pair.islands(0) == ["D", "A", "B", "D"]
    assert pair.islands(1) == ["D", "B", "A", "D"]
    assert pair.unit == unit
    assert pair.unit_nets("A") == ["source", "outp"] * (unit // 2) + ["source"]


@pytest.mark.parametrize("nf, rows, first", [
    (4,  1, "ABBA"),
    (4,  2, "AB"),
    (8,  2, "ABBA"),
    (12, 2, "AB"),
    (16, 2, "ABBA"),
])
def test_abba_is_kept_wherever_it_splits(nf, rows, first):
    assert pair_of(nf, rows).order(0) == first


def test_crossed_pair_shares_one_centroid_by_hand():
    # A at place 0 of row 0 and place 1 of row 1, B the other way about
    pair = pair_of(4, 2)
    places = {letter: [(index, row) for row in range(2) for index, found in enumerate(pair.order(row))
                       if found == letter] for letter in "AB"}
    assert places == {"A": [(0, 0), (1, 1)], "B": [(1, 0), (0, 1)]}
    sums = {letter: tuple(sum(axis) for axis in zip(*found)) for letter, found in places.items()}
    assert sums["A"] == sums["B"] == (1, 1)


def test_crossed_pair_is_drawn_with_one_centroid():
    layout = drawn(w=4.0, nf=4, rows=2, cell="pair_quad_test")
    places, origin = {}, None
    for line in layout.tcl.lines:
        if match := PLACE_LINE.match(line):
            origin = (match[1], nm(match[2]), nm(match[3]))
        elif line.startswith("identify row"):
            places[line.split()[1]] = origin
    assert [name for name, (cell, _, _) in places.items() if cell == "unit"] == \
        ["row0_1", "row0_2", "row1_1", "row1_2"]

    # units are symmetric about their origin, so their origins stand for their gates
    def mean(units):
        return tuple(Fraction(sum(axis), len(units)) for axis in list(zip(*units))[1:])

    assert mean([places["row0_1"], places["row1_2"]]) == mean([places["row0_2"], places["row1_1"]])
    assert places["row0_1"][1] == places["row1_1"][1] < places["row0_2"][1] == places["row1_2"][1]

    groups = json.loads(layout.groups_json())
    assert groups["wiring"] == [["inp", "inn"], ["outp", "outn"]]
    assert [group["name"] for group in groups["sets"][0]["groups"]] == ["A", "B"]


@pytest.mark.parametrize("rows", [0, 3])
def test_rows_other_than_one_or_two_are_rejected(rows):
    with pytest.raises(DeviceError, match=rf"rows {rows} is neither 1 nor 2"):
        CommonCentroidPair("pair_test", Transistor.from_um("nfet_01v8_lvt", 12.0, 0.5, 12), rows)


def test_missing_device_geometry_fails():
    pair = CommonCentroidPair("pair_test", Transistor.from_um("nfet_01v8_lvt", 4.0, 0.5, 4))
    found = geometries(pair)
    del found["dummy"]
    with pytest.raises(DeviceError, match="no device geometry for dummy"):
        pair.layout(found)


def test_geometry_with_the_wrong_finger_count_fails():
    pair = CommonCentroidPair("pair_test", Transistor.from_um("nfet_01v8_lvt", 4.0, 0.5, 4))
    found = geometries(pair)
    found["unit"], found["dummy"] = found["dummy"], found["unit"]
    with pytest.raises(DeviceError, match="unit geometry has 2 stripes, 3 expected"):
        pair.layout(found)


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def test_writer_numbers_ports_and_ends_with_quit():
    tcl = TclWriter("cell_test")
    tcl.port("a", "metal1", Rect(0, 0, 100, 100))
    tcl.port("b", "metal2", Rect(-5, 0, 5, 10))
    text = tcl.text()
    assert re.findall(r"^port (\w+) make (\d+)$", text, re.M) == [("a", "1"), ("b", "2")]
    assert "box -0.005um 0um 0.005um 0.01um\n" in text
    assert text.endswith("quit -noprompt\n")


# ----------------------------------------------------------------------------
# Short gates
# ----------------------------------------------------------------------------
# The generator puts every other poly contact of a short multi-finger device
# under its diffusion, where the straps run. These cells are the generator's
# own at L = 0.15 um.

SHORT_FINGER = KIT / "sky130_fd_pr__nfet_01v8_P23XDU.mag"
SHORT_PAIR   = KIT / "sky130_fd_pr__nfet_01v8_723XQ7.mag"

BOX_LINE   = re.compile(r"box (\S+)um (\S+)um (\S+)um (\S+)um$")
PLACE_LINE = re.compile(r"getcell \$(\w+) child 0 0 parent (\S+)um (\S+)um$")


def nm(text):
    return int(Decimal(text) * 1000)


def metal1_nets(layout, geometries):
    """Rail nets reached through via 1 by each gate contact, read back from the Tcl."""
    import klayout.db as db

    rails = [(net, rect) for net, rects in layout.rails.items() for rect in rects]
    metal, vias, gates, box = db.Region(), [], [], None
    for line in layout.tcl.lines:
        if match := BOX_LINE.match(line):
            box = tuple(nm(value) for value in match.groups())
        elif line == "paint metal1":
            metal.insert(db.Box(*box))
        elif line == "paint via1":
            vias.append(db.Box(*box))
        elif match := PLACE_LINE.match(line):
            geometry = geometries[match[1]]
            x, y = nm(match[2]), nm(match[3])
            for rect in geometry.stripes + geometry.gates:
                metal.insert(db.Box(rect.x0 + x, rect.y0 + y, rect.x1 + x, rect.y1 + y))
            gates += [db.Box(gate.x0 + x, gate.y0 + y, gate.x1 + x, gate.y1 + y)
                      for gate in geometry.gates]
    pieces = list(metal.merged().each())

    def reached(piece):
        nets = set()
        for via in vias:
            if piece.bbox().contains(via.center()) and piece.inside(via.center()):
                nets |= {net for net, rail in rails
                         if rail.y0 < via.center().y < rail.y1 and rail.x0 < via.center().x < rail.x1}
        return nets

    found = []
    for gate in gates:
        [piece] = [piece for piece in pieces if piece.inside(gate.center())]
        found.append((gate.center().x, reached(piece)))
    return sorted(found)


def short_pair():
    pair = CommonCentroidPair("pair_short_test", Transistor.from_um("nfet_01v8", 4.0, 0.15, 4))
    finger = load_geometry(SHORT_FINGER, 1)
    return pair, {name: finger for name in pair.devices()}


def test_short_gate_units_are_drawn_one_finger_a_call():
    pair, _ = short_pair()
    assert {name: fingers for name, (_, _, fingers) in pair.devices().items()} == {"unit": 1, "dummy": 1}


def test_every_short_gate_contact_reaches_only_its_own_gate_rail():
    pair, geometries = short_pair()
    layout = pair.layout(geometries)
    found = metal1_nets(layout, geometries)
    gate_nets = [nets for _, nets in found]

    # dummies tie their gates to source; ABBA gives two fingers of A, four of B, two of A
    assert gate_nets == ([{"source"}] + [{"inp"}] * 2 + [{"inn"}] * 4 + [{"inp"}] * 2 +
                         [{"source"}])


def test_a_strap_onto_a_gate_contact_is_seen_as_a_short():
    pair, geometries = short_pair()
    layout = pair.layout(geometries)
    rails = {net: rect for net, _, rect in layout.ports}
    [(x, _), *_] = metal1_nets(layout, geometries)[1:2]
    # deliberate damage in the test's copy: metal 1 and a via from the first A gate to the outp rail
    outp = rails["outp"]
    layout.tcl.paint("metal1", Rect(x - 100, outp.y0, x + 100, rails["inp"].y1))
    layout.tcl.paint("via1", Rect(x - 75, (outp.y0 + outp.y1) // 2 - 75, x + 75, (outp.y0 + outp.y1) // 2 + 75))
    assert {"inp", "outp"} <= metal1_nets(layout, geometries)[1][1]


def test_two_finger_short_gate_cell_is_refused():
    geometry = load_geometry(SHORT_PAIR, 2)
    assert min(gate.y0 for gate in geometry.gates) < geometry.diffusion.y1
    pair = CommonCentroidPair("pair_short_test", Transistor.from_um("nfet_01v8_lvt", 4.0, 0.5, 4))
    with pytest.raises(DeviceError, match="gate contact"):
        pair.layout({"unit": geometry, "dummy": load_geometry(SHORT_FINGER, 1)})


# ----------------------------------------------------------------------------
# Latch-up reach
# ----------------------------------------------------------------------------

def tall_device(height, fingers):
    """A geometry with a tall diffusion, a stripe between fingers and the gates above."""
    from gribo.devices import DeviceGeometry
    width = 600 * fingers + 200
    return DeviceGeometry(
        stripes=tuple(Rect(600 * k, 0, 600 * k + 200, height) for k in range(fingers + 1)),
        gates=tuple(Rect(600 * k + 300, height + 100, 600 * k + 500, height + 300)
                    for k in range(fingers)),
        diffusion=Rect(0, 0, width, height),
        bbox=Rect(0, 0, width, height + 300))


@pytest.mark.parametrize("height, refused", [(20000, False), (40000, True)])
def test_pair_too_far_from_its_ring_is_refused(height, refused):
    # units of 24 fingers make the row over 30 um long, so the height decides
    pair = CommonCentroidPair("pair_tall", Transistor.from_um("nfet_01v8", 48.0, 0.5, 48))
    devices = {"unit": tall_device(height, 24), "dummy": tall_device(height, 1)}
    if refused:
        with pytest.raises(DeviceError, match="over the latch-up limit of 15 um"):
            pair.layout(devices)
    else:
        assert pair.layout(devices).ports
