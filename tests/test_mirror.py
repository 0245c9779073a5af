# ----------------------------------------------------------------------------
# test_mirror.py : mirror plans, crossed rails and their refusals
# ----------------------------------------------------------------------------

import json
import re
from fractions import Fraction
from itertools import product
from pathlib import Path

import pytest

from gribo.devices import DeviceError, DeviceGeometry, Transistor, load_geometry
from gribo.geometry import Rect
from gribo.primitives.matched import (centroid_order, crossed_orders, draw_matched, row_orders,
                                      spread)
from gribo.primitives.mirror import CascodeMirror, InterdigitatedMirror
from gribo.primitives.ring import ring_around
from gribo.tcl import TclWriter
from gribo.primitives.row import (CROSS_OFFSET, Island, Row, Rows, crossover_reach,
                                  jog_half_width)

TESTS = Path(__file__).resolve().parent
KIT   = TESTS / "fixtures" / "kit_cells"

# Kit cells generated with w 1 l 0.5; the plans below only need their geometry
UNIT  = KIT / "sky130_fd_pr__nfet_01v8_lvt_CNDXGL.mag"
DUMMY = KIT / "sky130_fd_pr__nfet_01v8_lvt_35FXM2.mag"


def geometries(primitive):
    files = {"unit": (UNIT, 2), "dummy": (DUMMY, 1)}
    return {name: load_geometry(*files[name]) for name in primitive.devices()}


def mirror(ratio=1, nf=4, rows=1, kind=InterdigitatedMirror, cell="mirror_test"):
    return kind(cell, Transistor.from_um("nfet_01v8", nf * 1.0, 0.5, nf), ratio, rows)


def centroid(order, letter):
    places = [index for index, found in enumerate(order) if found == letter]
    return sum(places) / len(places)


def array_centroid(orders, letter):
    """Exact (place, row) centroid of a letter over rows of equal units."""
    places = [(index, row) for row, order in enumerate(orders)
              for index, found in enumerate(order) if found == letter]
    return (Fraction(sum(x for x, _ in places), len(places)),
            Fraction(sum(y for _, y in places), len(places)))


# ----------------------------------------------------------------------------
# Common-centroid order
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reference, output, order", [
    (2, 2, "ROOR"),
    (2, 4, "OROORO"),
    (1, 4, "OOROO"),
    (1, 2, "ORO"),
    (2, 8, "OOROOOOROO"),
])
def test_orders_of_the_library_ratios(reference, output, order):
    assert centroid_order("R", "O", reference, output) == order


@pytest.mark.parametrize("reference", range(1, 7))
@pytest.mark.parametrize("ratio", range(1, 7))
def test_every_order_shares_one_centroid(reference, ratio):
    output = reference * ratio
    if reference % 2 and output % 2:
        with pytest.raises(DeviceError, match="both odd"):
            centroid_order("R", "O", reference, output)
        return
    order = centroid_order("R", "O", reference, output)
    assert order == order[::-1]
    assert (order.count("R"), order.count("O")) == (reference, output)
    assert centroid(order, "R") == centroid(order, "O")


@pytest.mark.parametrize("reference, output", [(1, 1), (1, 3), (3, 9)])
def test_odd_counts_have_no_order(reference, output):
    with pytest.raises(DeviceError, match=f"{reference} units of R and {output} of O are both odd"):
        centroid_order("R", "O", reference, output)


@pytest.mark.parametrize("count", [0, -1, 1.5, True, "2"])
def test_counts_that_are_not_positive_whole_numbers_are_refused(count):
    with pytest.raises(DeviceError, match="is not a positive whole number"):
        centroid_order("R", "O", count, 2)
    with pytest.raises(DeviceError, match="is not a positive whole number"):
        centroid_order("R", "O", 2, count)
    with pytest.raises(DeviceError, match="is not a positive whole number"):
        crossed_orders("R", "O", count, 1, 2)
    with pytest.raises(DeviceError, match="is not a positive whole number"):
        row_orders("R", "O", 1, count, 2)


# ----------------------------------------------------------------------------
# Crossed rows
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reference, output, rows, orders", [
    (1, 1, 2, ["RO", "OR"]),
    (1, 1, 4, ["RO", "OR", "RO", "OR"]),
    (1, 3, 2, ["OROO", "OORO"]),
    (3, 1, 2, ["RORR", "RROR"]),
    (3, 3, 2, ["RORORO", "OROROR"]),
    (1, 5, 2, ["OOROOO", "OOOROO"]),
])
def test_crossed_orders(reference, output, rows, orders):
    assert crossed_orders("R", "O", reference, output, rows) == orders
    assert row_orders("R", "O", reference, output, rows) == orders


def test_one_unit_each_crossed_by_hand():
    # R at place 0 of row 0 and place 1 of row 1: (0 + 1) / 2 = 0.5, the middle of two places
    orders = crossed_orders("R", "O", 1, 1, 2)
    assert array_centroid(orders, "R") == (Fraction(1, 2), Fraction(1, 2))
    assert array_centroid(orders, "O") == (Fraction(1, 2), Fraction(1, 2))


@pytest.mark.parametrize("reference", [1, 3, 5, 7])
@pytest.mark.parametrize("output", [1, 3, 5, 7])
@pytest.mark.parametrize("rows", [2, 4, 6])
def test_every_crossed_order_shares_one_centroid(reference, output, rows):
    orders = crossed_orders("R", "O", reference, output, rows)
    assert len(orders) == rows
    assert all((order.count("R"), order.count("O")) == (reference, output) for order in orders)
    assert all(second == first[::-1] for first, second in zip(orders[::2], orders[1::2]))
    middle = (Fraction(reference + output - 1, 2), Fraction(rows - 1, 2))
    assert array_centroid(orders, "R") == array_centroid(orders, "O") == middle


@pytest.mark.parametrize("reference, output", [(1, 1), (1, 3), (3, 1)])
@pytest.mark.parametrize("rows", [1, 3])
def test_odd_counts_in_an_odd_number_of_rows_have_no_order_at_all(reference, output, rows):
    # every order of every row, not only those the functions would give
    places = reference + output
    candidates = sorted({"".join(order) for order in product("RO", repeat=places)
                         if order.count("R") == reference})
    assert not [orders for orders in product(candidates, repeat=rows)
                if array_centroid(orders, "R")[0] == array_centroid(orders, "O")[0]]


@pytest.mark.parametrize("reference, output", [(1, 1), (1, 3), (3, 1), (3, 5)])
def test_odd_counts_in_one_row_are_refused(reference, output):
    with pytest.raises(DeviceError, match=f"{reference} units of R and {output} of O are both odd, "
                                          f"so no row order shares one centroid"):
        row_orders("R", "O", reference, output, 1)


@pytest.mark.parametrize("reference, output", [(1, 1), (1, 3), (3, 1)])
@pytest.mark.parametrize("rows", [1, 3, 5])
def test_odd_counts_in_an_odd_number_of_rows_are_refused(reference, output, rows):
    message = (rf"{reference} units of R and {output} of O are both odd in each of an odd number "
               rf"of rows \({rows}\), so no order of the rows shares one centroid")
    with pytest.raises(DeviceError, match=message):
        crossed_orders("R", "O", reference, output, rows)
    if rows > 1:
        with pytest.raises(DeviceError, match=message):
            row_orders("R", "O", reference, output, rows)


def test_even_count_keeps_one_palindrome_in_every_row():
    assert row_orders("R", "O", 2, 4, 2) == ["OROORO"] * 2
    assert row_orders("R", "O", 1, 2, 3) == ["ORO"] * 3
    assert row_orders("R", "O", 2, 2, 1) == ["ROOR"]


@pytest.mark.parametrize("rows", [0, -2, 1.0, True, "2"])
def test_rows_of_an_order_that_are_not_a_positive_whole_number_are_refused(rows):
    with pytest.raises(DeviceError, match="rows .* is not a positive whole number"):
        crossed_orders("R", "O", 1, 1, rows)
    with pytest.raises(DeviceError, match="rows .* is not a positive whole number"):
        row_orders("R", "O", 1, 1, rows)
    with pytest.raises(DeviceError, match="rows .* is not a positive whole number"):
        row_orders("R", "O", 2, 2, rows)


@pytest.mark.parametrize("first, second, counts, text", [
    ("R", "O", (1, 3), "OROO"),
    ("R", "O", (3, 1), "RORR"),
    ("O", "R", (3, 1), "OROO"),
    ("O", "R", (1, 3), "RORR"),
    ("R", "O", (2, 2), "RORO"),
    ("O", "R", (2, 2), "OROR"),
    ("R", "O", (0, 2), "OO"),
    ("R", "O", (2, 0), "RR"),
])
def test_spread_picks_the_rarer_letter_in_both_orders(first, second, counts, text):
    assert spread(first, second, *counts) == text


# ----------------------------------------------------------------------------
# Sizes that the mirror refuses
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [0, -1, 1.5, True, "2"])
def test_ratio_that_is_not_a_positive_whole_number_is_refused(ratio):
    with pytest.raises(DeviceError, match="ratio .* is not a positive whole number"):
        mirror(ratio=ratio)


@pytest.mark.parametrize("nf, rows", [(3, 1), (6, 2), (2, 2), (10, 4)])
def test_fingers_that_do_not_split_into_units_are_refused(nf, rows):
    with pytest.raises(DeviceError, match=f"fingers {nf} do not split into units of 2 fingers"):
        mirror(nf=nf, rows=rows)


@pytest.mark.parametrize("ratio, nf, rows", [(1, 2, 1), (3, 2, 1)])
def test_ratio_without_a_common_centroid_order_is_refused(ratio, nf, rows):
    with pytest.raises(DeviceError, match="both odd, so no row order shares one centroid"):
        mirror(ratio=ratio, nf=nf, rows=rows)


@pytest.mark.parametrize("kind", [InterdigitatedMirror, CascodeMirror])
@pytest.mark.parametrize("ratio, nf, rows", [(1, 6, 3), (3, 6, 3), (1, 10, 5)])
def test_odd_units_in_an_odd_number_of_rows_are_refused(kind, ratio, nf, rows):
    with pytest.raises(DeviceError, match=rf"both odd in each of an odd number of rows \({rows}\)"):
        mirror(ratio=ratio, nf=nf, rows=rows, kind=kind)


def test_ratio_just_inside_an_order_is_drawn():
    assert mirror(ratio=3, nf=4).orders == ["OROOOORO"]


@pytest.mark.parametrize("ratio, nf, rows, orders", [
    (1, 4, 2, ["RO", "OR"]),
    (3, 4, 2, ["OROO", "OORO"]),
    (5, 4, 2, ["OOROOO", "OOOROO"]),   # refused before the crossed rows
    (1, 8, 4, ["RO", "OR", "RO", "OR"]),
    (2, 8, 2, ["OROORO"] * 2),
])
def test_odd_units_in_an_even_number_of_rows_are_crossed(ratio, nf, rows, orders):
    assert mirror(ratio=ratio, nf=nf, rows=rows).orders == orders


@pytest.mark.parametrize("rows", [0, -2, 1.0])
def test_rows_that_are_not_a_positive_whole_number_are_refused(rows):
    with pytest.raises(DeviceError, match="rows .* is not a positive whole number"):
        mirror(rows=rows)


def test_unknown_device_is_refused():
    with pytest.raises(DeviceError, match="unknown device 'nokit'"):
        Transistor.from_um("nokit", 4.0, 0.5, 4)


# ----------------------------------------------------------------------------
# Drawn mirror
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def small():
    primitive = mirror()
    return primitive, primitive.layout(geometries(primitive))


def test_mirror_ports_in_the_reference_order(small):
    _, layout = small
    ports = re.findall(r"^port (\w+) make (\d+)$", layout.tcl.text(), re.M)
    assert ports == [("in", "1"), ("out", "2"), ("source", "3"), ("body", "4")]


def test_in_has_a_drain_rail_and_a_gate_rail_joined_by_straps(small):
    _, layout = small
    lows = {rail.y0 for rail in layout.rails["in"]}
    assert len(lows) == 3   # two drain rail halves on crossed tracks, one gate rail
    straps = [line for line in layout.tcl.lines if line == "paint metal3"]
    assert len(straps) == 2 + 2   # one strap at each end, one crossing of two pieces


def test_mirror_groups(small):
    _, layout = small
    groups = json.loads(layout.groups_json())
    assert [group["drain"] for group in groups["sets"][0]["groups"]] == ["in", "out"]
    assert {group["gate"] for group in groups["sets"][0]["groups"]} == {"in"}
    assert groups["dummies"] == "source"
    assert groups["rings"][0]["encloses"] == ["R", "O"]
    assert groups["wiring"] == [] and "common gate" in groups["wiring_note"]


def test_cascode_labels_its_inner_nets_without_ports():
    primitive = mirror(kind=CascodeMirror, cell="cascode_test")
    layout = primitive.layout(geometries(primitive))
    text = layout.tcl.text()
    ports = [name for name, _ in re.findall(r"^port (\w+) make (\d+)$", text, re.M)]
    assert ports == ["in", "out", "cascode_gate", "source", "body"]
    labels = re.findall(r"^label (\w+) FreeSans", text, re.M)
    assert {"mid_in", "mid_out"} <= set(labels)
    groups = json.loads(layout.groups_json())
    assert groups["internal"] == ["mid_in", "mid_out"]
    assert groups["wiring"] == [["mid_in", "mid_out"]]
    assert [group["drain"] for one in groups["sets"] for group in one["groups"]] == \
        ["mid_in", "mid_out", "in", "out"]


def placements(layout):
    """Origin of every placed unit in nm by row and place, read back from the Tcl."""
    found, origin = {}, None
    for line in layout.tcl.lines:
        if match := re.match(r"getcell \$unit child 0 0 parent (\S+)um (\S+)um$", line):
            origin = tuple(round(float(value) * 1000) for value in match.groups())
        elif match := re.match(r"identify row(\d+)_(\d+)$", line):
            if origin is not None:
                found[int(match[1]), int(match[2])] = origin
            origin = None
    return found


def drawn_centroid(layout, orders, letter, first_row=0):
    """Mean unit origin of a letter in nm; every unit is symmetric about its origin."""
    units = placements(layout)
    origins = [units[first_row + row, place + 1] for row, order in enumerate(orders)
               for place, found in enumerate(order) if found == letter]
    return (Fraction(sum(x for x, _ in origins), len(origins)),
            Fraction(sum(y for _, y in origins), len(origins)))


def test_crossed_mirror_is_drawn_with_one_centroid():
    primitive = mirror(nf=4, rows=2)
    layout = primitive.layout(geometries(primitive))
    assert len(placements(layout)) == 4
    assert drawn_centroid(layout, primitive.orders, "R") == drawn_centroid(layout, primitive.orders, "O")
    assert json.loads(layout.groups_json())["wiring"] == []


def test_crossed_cascode_rows_change_inner_tracks_instead_of_crossing():
    primitive = mirror(nf=4, rows=2, kind=CascodeMirror, cell="cascode_test")
    rows = primitive.rows_plan().rows
    assert [row.below for row in rows] == [
        ("source", "mid_in", "mid_out"), ("source", "mid_in", "mid_out"),
        ("in", "out", "source", "mid_in", "mid_out"), ("in", "out", "source", "mid_out", "mid_in")]
    assert [row.swaps for row in rows] == [(("mid_in", "mid_out"),)] * 2 + [(("in", "out"),)] * 2


def test_palindrome_cascode_rows_cross_both_pairs():
    rows = mirror(nf=8, rows=2, kind=CascodeMirror, cell="cascode_test").rows_plan().rows
    assert [row.swaps for row in rows[2:]] == [(("in", "out"), ("mid_in", "mid_out"))] * 2
    assert {row.below for row in rows[2:]} == {("in", "out", "source", "mid_in", "mid_out")}


def test_crossed_cascode_is_drawn_with_one_centroid_a_set():
    primitive = mirror(nf=4, rows=2, kind=CascodeMirror, cell="cascode_test")
    layout = primitive.layout(geometries(primitive))
    assert len(placements(layout)) == 8
    for first_row in (0, 2):
        assert drawn_centroid(layout, primitive.orders, "R", first_row) == \
            drawn_centroid(layout, primitive.orders, "O", first_row)
    assert json.loads(layout.groups_json())["wiring"] == [["mid_in", "mid_out"]]


def test_cascode_of_unequal_ratio_notes_its_wiring():
    primitive = mirror(ratio=2, kind=CascodeMirror, cell="cascode_test")
    groups = primitive.groups(ring_around(Rect(0, 0, 1000, 1000), "p"))
    assert groups["wiring"] == [] and "2 times" in groups["wiring_note"]


# ----------------------------------------------------------------------------
# Crossed rails
# ----------------------------------------------------------------------------

def test_jog_grows_over_a_via_just_inside_its_reach():
    # a via 420 nm from the middle leaves 140 nm of metal 2 spacing to the plain jog
    assert jog_half_width(0, [419]) == 419 + 130
    assert jog_half_width(0, [420]) == 150
    assert jog_half_width(0, [-419, 300]) == 549
    assert jog_half_width(0, [300, -419]) == 549
    assert jog_half_width(0, []) == 150


def test_crossing_reach():
    assert crossover_reach(CROSS_OFFSET) == CROSS_OFFSET - 200 + 130


def fake(pitch, fingers, height=1000):
    """A device geometry of evenly spaced stripes with the gates above."""
    width = pitch * fingers + 200
    return DeviceGeometry(
        stripes=tuple(Rect(pitch * k, 0, pitch * k + 200, height) for k in range(fingers + 1)),
        gates=tuple(Rect(pitch * k + pitch // 2, height + 100, pitch * k + pitch // 2 + 200, height + 300)
                    for k in range(fingers)),
        diffusion=Rect(0, 0, width, height),
        bbox=Rect(0, 0, width, height + 300))


def crossed_row(pitch):
    # the end stripes of a lie one pitch from the middle; the bridge keeps its vias 530 nm off
    transistor = Transistor.from_um("nfet_01v8", 2.0, 0.5, 2)
    row = Row(transistor, [Island(("a", "b", "a"), "g")], ("a", "b"), ("g",), (("a", "b"),))
    return Rows([row]), {"unit": fake(pitch, 2)}


@pytest.mark.parametrize("pitch, refused", [(530, True), (540, False)])
def test_swapped_nets_both_near_the_middle_are_refused(pitch, refused):
    rows, devices = crossed_row(pitch)
    if refused:
        with pytest.raises(DeviceError, match="both swapped nets a and b have terminals near"):
            rows.draw(TclWriter("crossed_test"), devices)
    else:
        drawing = rows.draw(TclWriter("crossed_test"), devices)
        assert len(drawing.rails["a"]) == len(drawing.rails["b"]) == 2


def test_swap_of_rails_that_are_not_neighbours_is_refused():
    transistor = Transistor.from_um("nfet_01v8", 2.0, 0.5, 2)
    with pytest.raises(DeviceError, match="not two neighbouring rails of one side"):
        Row(transistor, [Island(("a", "b", "c"), "g")], ("a", "b", "c"), ("g",), (("a", "c"),))


def test_rail_net_that_is_neither_port_nor_internal_is_refused():
    primitive = mirror()
    with pytest.raises(DeviceError, match="rail net out is neither a port nor internal"):
        draw_matched("mirror_test", primitive.transistor, primitive.rows_plan(),
                     geometries(primitive), ("in", "source", "body"))


def test_port_without_a_rail_is_refused():
    primitive = mirror()
    with pytest.raises(DeviceError, match="port cascode_gate has no rail"):
        draw_matched("mirror_test", primitive.transistor, primitive.rows_plan(),
                     geometries(primitive), ("in", "out", "cascode_gate", "source", "body"))
