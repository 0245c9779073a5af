# ----------------------------------------------------------------------------
# test_check.py : matched-group checker on small drawn cells
# ----------------------------------------------------------------------------

import json
import re
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from gribo import check

ROOT  = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"

# ----------------------------------------------------------------------------
# Drawn test cells
# ----------------------------------------------------------------------------
# Every transistor is one finger, 150 nm long and 1 um wide, centred on its
# (x, y). Each net is a horizontal metal 2 bus with its label, and every
# terminal reaches its bus by a metal 1 stub, so stubs of different terminals
# never touch.

class Drawn:

    def __init__(self, name="t"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.buses = {}

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*check.LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(left, bottom, right, top))

    def label(self, layer, text, x, y):
        index = self.layout.layer(check.LAYERS[layer][0], 5)
        self.cell.shapes(index).insert(db.Text(text, db.Trans(db.Point(x, y))))

    def bus(self, net, y):
        """A metal 2 bus across the cell, labelled at its left end."""
        self.buses[net] = y
        self.box("met2", -20000, y - 100, 30000, y + 100)
        self.label("met2", net, -19900, y)

    def stub(self, net, x, y):
        """From a local interconnect pad at (x, y) to the net's bus."""
        bus = self.buses[net]
        self.box("mcon", x - 50, y - 50, x + 50, y + 50)
        self.box("met1", x - 60, min(y, bus) - 60, x + 60, max(y, bus) + 60)
        self.box("via", x - 50, bus - 50, x + 50, bus + 50)

    def transistor(self, x, y, gate, left, right, kind="n"):
        self.box("diff", x - 400, y - 500, x + 400, y + 500)
        self.box("poly", x - 75, y - 800, x + 75, y + 700)
        self.box("nsdm" if kind == "n" else "psdm", x - 525, y - 625, x + 525, y + 625)
        if kind == "p":
            self.box("nwell", x - 700, y - 1300, x + 700, y + 900)

        # gate contact below the diffusion
        self.box("poly", x - 150, y - 1100, x + 150, y - 800)
        self.box("licon", x - 50, y - 1000, x + 50, y - 900)
        self.box("li", x - 100, y - 1050, x + 100, y - 850)
        self.stub(gate, x, y - 950)

        # one contact on each side
        for net, sx in ((left, x - 240), (right, x + 240)):
            self.box("licon", sx - 50, y - 50, sx + 50, y + 50)
            self.box("li", sx - 80, y - 100, sx + 80, y + 100)
            self.stub(net, sx, y)

    def ring(self, left, bottom, right, top, net="body", gap=0, kind="p"):
        """A tap ring 300 nm wide; gap cuts the left side."""
        width = 300
        sides = [(left, bottom, right, bottom + width), (left, top - width, right, top),
                 (right - width, bottom, right, top)]
        if gap:
            middle = (bottom + top) // 2
            sides += [(left, bottom, left + width, middle),
                      (left, middle + gap, left + width, top)]
        else:
            sides.append((left, bottom, left + width, top))
        for side in sides:
            self.box("tap", *side)
            self.box("li", *side)
        implant = "psdm" if kind == "p" else "nsdm"
        for side in ((left, bottom, right, bottom + width), (left, top - width, right, top),
                     (left, bottom, left + width, top), (right - width, bottom, right, top)):
            self.box(implant, side[0] - 125, side[1] - 125, side[2] + 125, side[3] + 125)
        self.box("licon", left + 100, bottom + 100, left + 200, bottom + 200)
        self.label("li", net, (left + right) // 2, bottom + width // 2)

    def write(self, path):
        self.layout.write(str(path))
        return path


def pair_groups(cell="t", rings=True, dummies="source"):
    groups = {
        "cell": cell,
        "sets": [{"name": "pair", "groups": [
            {"name": "A", "drain": "outp", "gate": "inp"},
            {"name": "B", "drain": "outn", "gate": "inn"}]}],
        "dummies": dummies,
        "rings": [{"name": "ring", "net": "body", "kind": "p", "encloses": ["A", "B"]}]
        if rings else [],
    }
    return groups


def pair_cell(a_places, b_places, dummy_gate="source", ring=True, gap=0, extra=(), b_y=0):
    """Devices A at a_places and B at b_places (x in nm, B at height b_y), with a dummy at each end."""
    drawn = Drawn()
    for net, y in (("outp", 2000), ("outn", 2400), ("source", 2800), ("inp", -3000),
                   ("inn", -3400), ("x", -3800)):
        drawn.bus(net, y)
    places = sorted(a_places + b_places)
    drawn.transistor(places[0] - 2000, 0, dummy_gate, "source", "source")
    drawn.transistor(places[-1] + 2000, 0, "source", "source", "source")
    for x in a_places:
        drawn.transistor(x, 0, "inp", "source", "outp")
    for x in b_places:
        drawn.transistor(x, b_y, "inn", "outn", "source")
    for x, gate, left, right in extra:
        drawn.transistor(x, 0, gate, left, right)
    if ring:
        drawn.ring(places[0] - 3000, -1500, places[-1] + 3000, 1500, gap=gap)
    else:
        drawn.bus("body", -4200)
    return drawn


def run(tmp_path, drawn, groups):
    gds = drawn.write(tmp_path / "t.gds") if drawn is not None else tmp_path / "t.gds"
    path = tmp_path / "t.groups.json"
    path.write_text(groups if isinstance(groups, str) else json.dumps(groups))
    return check.check(gds, path)


def messages(report):
    return "\n".join(report.errors)


def ring_line(report, name):
    return next(line for line in report.lines() if line.startswith(f"ring {name} "))


# ----------------------------------------------------------------------------
# Centroid limit
# ----------------------------------------------------------------------------

def test_common_centroid_pair_passes(tmp_path):
    report = run(tmp_path, pair_cell([0, 6000], [2000, 4000]), pair_groups())
    assert report.passed, messages(report)
    a, b = report.sets[0].groups
    assert (a.devices, b.devices, report.dummies) == (2, 2, 2)
    assert a.centroid == b.centroid == (3000, 0)
    assert report.rings[0].closed and report.rings[0].gates == 4


def test_five_nanometres_apart_passes(tmp_path):
    report = run(tmp_path, pair_cell([0, 6000], [2005, 4005]), pair_groups())
    assert report.passed, messages(report)
    assert report.sets[0].largest == pytest.approx(5.0)
    assert report.sets[0].axis == "x"


def test_ten_nanometres_apart_fails(tmp_path):
    report = run(tmp_path, pair_cell([0, 6000], [2010, 4010]), pair_groups())
    assert not report.passed
    assert "set pair is off centroid: A and B lie 10.0 nm apart in x (limit 5 nm)" in messages(report)


def test_six_nanometres_apart_fails(tmp_path):
    report = run(tmp_path, pair_cell([0, 6000], [2006, 4006]), pair_groups())
    assert "A and B lie 6.0 nm apart in x (limit 5 nm)" in messages(report)


@pytest.mark.parametrize("height,passed", [(5, True), (6, False), (-6, False)])
def test_distance_in_y_is_judged(tmp_path, height, passed):
    report = run(tmp_path, pair_cell([0, 6000], [2000, 4000], b_y=height), pair_groups())
    assert report.passed is passed, messages(report)
    assert report.sets[0].axis == "y" and report.sets[0].largest == pytest.approx(abs(height))


@pytest.mark.parametrize("dx,dy,axis", [(3, 4, "y"), (4, 3, "x")])
def test_larger_axis_is_reported(tmp_path, dx, dy, axis):
    report = run(tmp_path, pair_cell([0, 6000], [2000 + dx, 4000 + dx], b_y=dy), pair_groups())
    assert report.passed, messages(report)
    assert (report.sets[0].axis, report.sets[0].largest) == (axis, pytest.approx(4.0))


def test_abab_order_fails_by_one_pitch(tmp_path):
    report = run(tmp_path, pair_cell([0, 4000], [2000, 6000]), pair_groups())
    assert "A and B lie 2000.0 nm apart in x" in messages(report)


def test_unequal_gate_areas_weight_the_centroid(tmp_path):
    # one A device of twice the width: the area-weighted centroid moves towards it
    drawn = pair_cell([0, 6000], [2000, 4000])
    drawn.box("diff", 6000 - 400, 500, 6000 + 400, 600)
    report = run(tmp_path, drawn, pair_groups())
    a = report.sets[0].groups[0]
    assert a.centroid[0] == Fraction(0 * 1000 * 150 + 6000 * 1100 * 150, 2100 * 150)
    assert not report.passed


# ----------------------------------------------------------------------------
# Worst of two sets, in both orders
# ----------------------------------------------------------------------------

def two_sets(first_offset, second_offset):
    drawn = Drawn()
    nets = ("da", "db", "dc", "dd", "s", "ga", "gb", "gc", "gd", "body")
    for index, net in enumerate(nets):
        drawn.bus(net, 2000 + 400 * index if index < 5 else -3000 - 400 * (index - 5))
    for x, gate, drain in ((0, "ga", "da"), (6000, "ga", "da"),
                           (2000 + first_offset, "gb", "db"), (4000 + first_offset, "gb", "db"),
                           (10000, "gc", "dc"), (16000, "gc", "dc"),
                           (12000 + second_offset, "gd", "dd"), (14000 + second_offset, "gd", "dd")):
        drawn.transistor(x, 0, gate, "s", drain)
    return drawn


def set_groups(order):
    sets = {"first": [{"name": "A", "drain": "da", "gate": "ga"},
                      {"name": "B", "drain": "db", "gate": "gb"}],
            "second": [{"name": "C", "drain": "dc", "gate": "gc"},
                       {"name": "D", "drain": "dd", "gate": "gd"}]}
    return {"cell": "t", "sets": [{"name": name, "groups": sets[name]} for name in order],
            "dummies": None, "rings": []}


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_worst_set_is_named_in_both_orders(tmp_path, order):
    report = run(tmp_path, two_sets(2, 4), set_groups(order))
    assert report.passed, messages(report)
    assert report.worst().name == "second"
    assert "largest distance: set second, 4.0 nm in x" in "\n".join(report.lines())


@pytest.mark.parametrize("offsets,worst", [((10, 20), "second"), ((20, 10), "first")])
def test_worse_failing_set_is_named(tmp_path, offsets, worst):
    for order in (("first", "second"), ("second", "first")):
        report = run(tmp_path, two_sets(*offsets), set_groups(order))
        assert not report.passed
        assert report.worst().name == worst
        assert len(report.errors) == 2


# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

def test_ring_gap_of_one_grid_step_is_open(tmp_path):
    report = run(tmp_path, pair_cell([0, 6000], [2000, 4000], gap=5), pair_groups())
    assert "ring ring on net body is open: its tap has 0 holes, not one" in messages(report)


def test_ring_missing_one_gate_is_open(tmp_path):
    # one more A device, outside the ring
    drawn = pair_cell([0, 6000], [2000, 4000], extra=[(20000, "inp", "source", "outp")])
    report = run(tmp_path, drawn, pair_groups())
    assert "ring ring on net body is open: its hole misses 1 of 5 gates" in messages(report)


def test_ring_of_wrong_implant_is_open(tmp_path):
    drawn = pair_cell([0, 6000], [2000, 4000])
    groups = pair_groups()
    groups["rings"][0]["kind"] = "n"
    report = run(tmp_path, drawn, groups)
    assert "its tap is not all n+" in messages(report)


def test_ring_without_tap_is_open(tmp_path):
    drawn = pair_cell([0, 6000], [2000, 4000], ring=False)
    report = run(tmp_path, drawn, pair_groups())
    assert "ring ring on net body is open: no tap on its net" in messages(report)


def test_ring_on_a_net_without_label_fails_once(tmp_path):
    groups = pair_groups()
    groups["rings"][0]["net"] = "nobody"
    report = run(tmp_path, pair_cell([0, 6000], [2000, 4000]), groups)
    assert report.errors == ["net nobody named in the groups file has no label"]
    assert ring_line(report, "ring") == ("ring ring on net nobody: open (net has no label), "
                                         "no hole to hold its groups' 4 gates; no unassigned gate")


# ----------------------------------------------------------------------------
# Assignment
# ----------------------------------------------------------------------------

def test_dummy_on_wrong_net_is_unassigned(tmp_path):
    report = run(tmp_path, pair_cell([0, 6000], [2000, 4000], dummy_gate="x"), pair_groups())
    assert re.search(r"gate at \(-2\.0000, 0\.0000\) um on net x .* belongs to no group",
                     messages(report))
    assert report.dummies == 1


def test_group_with_no_device_fails(tmp_path):
    groups = pair_groups()
    groups["sets"][0]["groups"].append({"name": "C", "drain": "outp", "gate": "x"})
    report = run(tmp_path, pair_cell([0, 6000], [2000, 4000]), groups)
    assert "group C has no device" in messages(report)


def test_gate_of_two_groups_fails(tmp_path):
    groups = pair_groups()
    groups["sets"][0]["groups"][1] = {"name": "B", "drain": "source", "gate": "inp"}
    report = run(tmp_path, pair_cell([0, 6000], [2000, 4000]), groups)
    assert "belongs to A and B" in messages(report)


def test_set_of_mixed_devices_fails(tmp_path):
    drawn = Drawn()
    for net, y in (("da", 2000), ("db", 2400), ("s", 2800), ("ga", -3000), ("gb", -3400)):
        drawn.bus(net, y)
    drawn.transistor(0, 0, "ga", "s", "da", kind="n")
    drawn.transistor(4000, 0, "gb", "s", "db", kind="p")
    groups = {"cell": "t", "dummies": None, "rings": [], "sets": [{"name": "m", "groups": [
        {"name": "A", "drain": "da", "gate": "ga"}, {"name": "B", "drain": "db", "gate": "gb"}]}]}
    report = run(tmp_path, drawn, groups)
    assert "set m mixes devices nfet_01v8 and pfet_01v8" in messages(report)


def test_group_of_two_devices_fails(tmp_path):
    drawn = Drawn()
    for net, y in (("da", 2000), ("db", 2400), ("s", 2800), ("ga", -3000), ("gb", -3400)):
        drawn.bus(net, y)
    drawn.transistor(0, 0, "ga", "s", "da", kind="n")
    drawn.transistor(6000, 0, "ga", "s", "da", kind="p")
    drawn.transistor(2000, 0, "gb", "s", "db", kind="n")
    drawn.transistor(4000, 0, "gb", "s", "db", kind="p")
    groups = {"cell": "t", "dummies": None, "rings": [], "sets": [{"name": "m", "groups": [
        {"name": "A", "drain": "da", "gate": "ga"}, {"name": "B", "drain": "db", "gate": "gb"}]}]}
    report = run(tmp_path, drawn, groups)
    assert "set m mixes devices nfet_01v8 and pfet_01v8" in messages(report)


def test_device_kinds_from_implants_and_well(tmp_path):
    drawn = Drawn()
    for net, y in (("d", 2000), ("s", 2400), ("g", -3000)):
        drawn.bus(net, y)
    drawn.transistor(0, 0, "g", "s", "d", kind="n")
    drawn.transistor(4000, 0, "g", "s", "d", kind="p")
    drawn.box("lvtn", 3000, -1000, 5000, 1000)
    layout_path = drawn.write(tmp_path / "t.gds")
    layout, cell = check.read_layout(layout_path, "t")
    kinds = sorted(gate.kind for gate in check.Extraction(layout, cell).gates)
    assert kinds == ["nfet_01v8", "pfet_01v8_lvt"]


# ----------------------------------------------------------------------------
# Sets without a distance
# ----------------------------------------------------------------------------

def test_set_that_lost_a_group_is_not_measured(tmp_path):
    report = run(tmp_path, pair_cell([0, 6000], []), pair_groups())
    lines = report.lines()
    assert not report.passed
    assert "group B has no device" in messages(report)
    assert "set pair: distance not measured, because group B has no device" in lines
    assert "set pair: one group, no distance" not in lines
    assert lines[-1] == "largest distance: not measured, because group B has no device in set pair"


def test_set_that_lost_two_groups_is_not_measured(tmp_path):
    groups = pair_groups()
    groups["sets"][0]["groups"] += [{"name": "C", "drain": "outp", "gate": "x"},
                                    {"name": "D", "drain": "outn", "gate": "x"}]
    report = run(tmp_path, pair_cell([0, 6000], [2000, 4000]), groups)
    lines = report.lines()
    assert not report.passed
    assert "set pair: distance not measured, because groups C and D have no device" in lines
    assert lines[-1] == ("largest distance: not measured, because groups C and D have no device "
                         "in set pair")


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_unmeasured_set_closes_the_report_in_both_orders(tmp_path, order):
    # D named with A's drain net, so it holds no device
    groups = set_groups(order)
    second = next(matched for matched in groups["sets"] if matched["name"] == "second")
    second["groups"][1]["drain"] = "da"
    report = run(tmp_path, two_sets(2, 4), groups)
    lines = report.lines()
    assert not report.passed
    assert "set first: largest distance 2.0 nm in x (A to B)" in lines
    assert "set second: distance not measured, because group D has no device" in lines
    assert lines[-1] == "largest distance: not measured, because group D has no device in set second"
    assert report.worst().name == "first"


def test_sets_of_one_group_close_the_report(tmp_path):
    drawn = Drawn()
    for net, y in (("d", 2000), ("s", 2400), ("g", -3000)):
        drawn.bus(net, y)
    drawn.transistor(0, 0, "g", "s", "d")
    groups = {"cell": "t", "dummies": None, "rings": [], "sets": [
        {"name": "transistor", "groups": [{"name": "M1", "drain": "d", "gate": "g"}]}]}
    report = run(tmp_path, drawn, groups)
    assert report.passed, messages(report)
    assert report.lines() == ["set transistor group M1: 1 device, centroid (0.0000, 0.0000) um",
                              "set transistor: one group, no distance",
                              "dummies: 0 devices",
                              "largest distance: none, every set holds one group"]


# ----------------------------------------------------------------------------
# Gates of no group against the rings
# ----------------------------------------------------------------------------

def test_unassigned_gate_inside_the_ring_is_counted(tmp_path):
    drawn = pair_cell([0, 8000], [2000, 6000], extra=[(4000, "x", "source", "source")])
    report = run(tmp_path, drawn, pair_groups())
    assert re.fullmatch(r"gate at \(4\.0000, 0\.0000\) um on net x .* belongs to no group",
                        messages(report))
    assert report.rings[0].closed
    assert ring_line(report, "ring") == ("ring ring on net body: closed, hole holds 4 of its "
                                         "groups' 4 gates; 1 unassigned gate, 1 in the hole")
    assert "unassigned gate at (4.0000, 0.0000) um: in the hole of ring ring" in report.lines()


def test_unassigned_gate_outside_the_ring_is_counted(tmp_path):
    drawn = pair_cell([0, 6000], [2000, 4000], extra=[(20000, "x", "source", "source")])
    report = run(tmp_path, drawn, pair_groups())
    assert len(report.errors) == 1 and "belongs to no group" in messages(report)
    assert report.rings[0].closed
    assert ring_line(report, "ring").endswith("hole holds 4 of its groups' 4 gates; "
                                              "1 unassigned gate, 0 in the hole")
    assert "unassigned gate at (20.0000, 0.0000) um: outside ring ring" in report.lines()


def test_two_unassigned_gates_are_counted(tmp_path):
    drawn = pair_cell([0, 8000], [2000, 6000], extra=[(4000, "x", "source", "source"),
                                                      (20000, "x", "source", "source")])
    report = run(tmp_path, drawn, pair_groups())
    assert ring_line(report, "ring").endswith("; 2 unassigned gates, 1 in the hole")


def test_no_unassigned_gate_is_said(tmp_path):
    report = run(tmp_path, pair_cell([0, 6000], [2000, 4000]), pair_groups())
    assert ring_line(report, "ring") == ("ring ring on net body: closed, hole holds 4 of its "
                                         "groups' 4 gates; no unassigned gate")
    assert not any(line.startswith("unassigned gate") for line in report.lines())


@pytest.mark.parametrize("order", [("body", "sub"), ("sub", "body")])
def test_unassigned_gate_between_two_rings_opens_neither(tmp_path, order):
    # the outer ring sub holds the gate, the inner ring body does not
    drawn = pair_cell([0, 6000], [2000, 4000], extra=[(13000, "x", "source", "source")])
    drawn.ring(-6000, -5000, 16000, 4000, net="sub")
    groups = pair_groups()
    rings = {"body": {"name": "body", "net": "body", "kind": "p", "encloses": ["A", "B"]},
             "sub":  {"name": "sub", "net": "sub", "kind": "p", "encloses": ["A", "B"]}}
    groups["rings"] = [rings[name] for name in order]
    report = run(tmp_path, drawn, groups)
    assert len(report.errors) == 1 and "belongs to no group" in messages(report)
    assert all(ring.closed for ring in report.rings)
    assert ring_line(report, "body").endswith("; 1 unassigned gate, 0 in the hole")
    assert ring_line(report, "sub").endswith("; 1 unassigned gate, 1 in the hole")
    assert ("unassigned gate at (13.0000, 0.0000) um: in the hole of ring sub, outside ring body"
            in report.lines())


def test_unassigned_gate_is_not_tested_against_an_open_ring(tmp_path):
    drawn = pair_cell([0, 8000], [2000, 6000], gap=5, extra=[(4000, "x", "source", "source")])
    report = run(tmp_path, drawn, pair_groups())
    assert "ring ring on net body is open: its tap has 0 holes, not one" in messages(report)
    assert ring_line(report, "ring") == ("ring ring on net body: open (its tap has 0 holes, not one), "
                                         "no hole to hold its groups' 4 gates; "
                                         "1 unassigned gate, not tested")
    assert ("unassigned gate at (4.0000, 0.0000) um: not tested against ring ring with no hole"
            in report.lines())


# ----------------------------------------------------------------------------
# Counts in number
# ----------------------------------------------------------------------------

SINGULAR_PLURAL = re.compile(r"\b1 (devices|errors|gates|diffusions|unassigned gates)\b")


def test_single_counts_are_singular(tmp_path):
    # one device in each group, one dummy on its own net
    report = run(tmp_path, pair_cell([0], [2000], dummy_gate="x"), pair_groups())
    lines = report.lines()
    assert "set pair group A: 1 device, centroid (0.0000, 0.0000) um" in lines
    assert "dummies: 1 device" in lines
    assert not SINGULAR_PLURAL.search("\n".join(lines + report.errors))


def test_ring_of_one_group_and_one_gate_is_singular(tmp_path):
    drawn = pair_cell([0, 6000], [2000, 4000], extra=[(20000, "inp", "source", "outp")])
    groups = pair_groups()
    groups["sets"][0]["groups"].append({"name": "C", "drain": "outn", "gate": "x"})
    groups["rings"] = [{"name": "ring", "net": "body", "kind": "p", "encloses": ["A"]}]
    report = run(tmp_path, drawn, groups)
    assert "ring ring on net body is open: its hole misses 1 of 3 gates" in messages(report)

    groups["rings"][0]["encloses"] = ["C"]
    report = run(tmp_path, drawn, groups)
    assert ring_line(report, "ring") == ("ring ring on net body: closed, hole holds 0 of its "
                                         "group's 0 gates; no unassigned gate")

    groups = pair_groups()
    groups["rings"][0]["encloses"] = ["A"]
    report = run(tmp_path, pair_cell([0], [2000]), groups)
    assert ring_line(report, "ring") == ("ring ring on net body: closed, hole holds 1 of its "
                                         "group's 1 gate; no unassigned gate")


def test_gate_at_the_end_of_its_diffusion_touches_one(tmp_path):
    drawn = pair_cell([0, 6000], [2000, 4000])
    drawn.box("diff", 9000 - 400, -500, 9000 + 400, 500)
    drawn.box("nsdm", 9000 - 525, -625, 9000 + 525, 625)
    drawn.box("poly", 9000 + 300, -800, 9000 + 500, 700)
    report = run(tmp_path, drawn, pair_groups())
    assert "touches 1 diffusion, not two" in messages(report)
    assert not SINGULAR_PLURAL.search(messages(report))


# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

def test_net_with_no_label_fails(tmp_path):
    groups = pair_groups()
    groups["internal"] = ["mid_out"]
    report = run(tmp_path, pair_cell([0, 6000], [2000, 4000]), groups)
    assert "net mid_out named in the groups file has no label" in messages(report)


def test_two_labels_on_one_net_fail(tmp_path):
    drawn = pair_cell([0, 6000], [2000, 4000])
    drawn.label("met2", "outn", 10000, 2000)
    report = run(tmp_path, drawn, pair_groups())
    assert "labels outn and outp are on one net" in messages(report)


def test_label_on_nothing_fails(tmp_path):
    drawn = pair_cell([0, 6000], [2000, 4000])
    drawn.label("met1", "inp", 40000, 40000)
    report = run(tmp_path, drawn, pair_groups())
    assert "label inp at (40.0000, 40.0000) um lies on no met1" in messages(report)


def test_label_on_two_nets_fails(tmp_path):
    drawn = pair_cell([0, 6000], [2000, 4000])
    drawn.box("met2", -20000, 5000, 0, 5200)
    drawn.label("met2", "outp", -19900, 5100)
    report = run(tmp_path, drawn, pair_groups())
    assert "label outp names 2 separate nets" in messages(report)


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    with pytest.raises(check.CheckError, match="is missing"):
        run(tmp_path, None, pair_groups())


def test_zero_byte_gds_fails(tmp_path):
    (tmp_path / "t.gds").write_bytes(b"")
    with pytest.raises(check.CheckError, match="is empty"):
        run(tmp_path, None, pair_groups())


def test_gds_of_an_empty_cell_fails(tmp_path):
    with pytest.raises(check.CheckError, match="holds no shapes"):
        run(tmp_path, Drawn(), pair_groups())


def test_unreadable_gds_fails(tmp_path):
    (tmp_path / "t.gds").write_bytes(b"not a stream file at all" * 10)
    with pytest.raises(check.CheckError, match="can't be read"):
        run(tmp_path, None, pair_groups())


def test_cell_not_in_gds_fails(tmp_path):
    with pytest.raises(check.CheckError, match="holds no cell pair_medium"):
        run(tmp_path, pair_cell([0, 6000], [2000, 4000]), pair_groups(cell="pair_medium"))


def test_missing_groups_file_fails(tmp_path):
    gds = pair_cell([0, 6000], [2000, 4000]).write(tmp_path / "t.gds")
    with pytest.raises(check.CheckError, match="is missing"):
        check.check(gds, tmp_path / "absent.groups.json")


@pytest.mark.parametrize("text,message", [
    ('{"cell": "t", "sets": [', "can't be read"),
    ("[]", "holds no object"),
    ('{"cell": "t", "sets": []}', "sets is not a list"),
    ('{"cell": "t", "sets": [{"name": "p", "groups": [{"name": "A", "drain": "d"}]}]}',
     "does not hold exactly name, drain and gate"),
    ('{"cell": "t", "sets": [{"name": "p", "groups": [{"name": "A", "drain": "d", "gate": 3}]}]}',
     "group gate is not a name"),
    ('{"cell": "t", "sets": [{"name": "p", "groups": [{"name": "A", "drain": "d", "gate": "g"}]}],'
     ' "rings": [{"name": "r", "net": "b", "kind": "q", "encloses": ["A"]}]}', "neither p nor n"),
    ('{"cell": "t", "sets": [{"name": "p", "groups": [{"name": "A", "drain": "d", "gate": "g"}]}],'
     ' "rings": [{"name": "r", "net": "b", "kind": "p", "encloses": ["Z"]}]}', "unknown groups Z"),
    ('{"cell": "t", "sets": [{"name": "p", "groups": [{"name": "A", "drain": "d", "gate": "g"}]}],'
     ' "ring": []}', "unknown keys ring"),
])
def test_garbled_groups_file_fails(tmp_path, text, message):
    with pytest.raises(check.CheckError, match=re.escape(message)):
        run(tmp_path, pair_cell([0, 6000], [2000, 4000]), text)


def test_command_exit_status(tmp_path, capsys):
    good = tmp_path / "good"
    good.mkdir()
    run(good, pair_cell([0, 6000], [2000, 4000]), pair_groups())
    assert check.main([str(good / "t.gds"), "--groups", str(good / "t.groups.json")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "gribo check t: PASS"

    bad = tmp_path / "bad"
    bad.mkdir()
    run(bad, pair_cell([0, 6000], [2010, 4010]), pair_groups())
    assert check.main([str(bad / "t.gds"), "--groups", str(bad / "t.groups.json")]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "gribo check t: FAIL (1 error)"

    worse = tmp_path / "worse"
    worse.mkdir()
    run(worse, pair_cell([0, 6000], [2010, 4010], dummy_gate="x"), pair_groups())
    assert check.main([str(worse / "t.gds"), "--groups", str(worse / "t.groups.json")]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "gribo check t: FAIL (2 errors)"

    assert check.main([str(tmp_path / "none.gds"), "--groups", str(good / "t.groups.json")]) == 1
    assert "FAIL: GDS" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Polygon centroid
# ----------------------------------------------------------------------------

def test_centroid_of_an_l_shape_by_hand():
    # 4 x 2 box at the origin and a 2 x 2 box on its left half: areas 8 and 4
    polygon = db.Polygon([db.Point(0, 0), db.Point(4, 0), db.Point(4, 2), db.Point(2, 2),
                          db.Point(2, 4), db.Point(0, 4)])
    area, (x, y) = check.polygon_centroid(polygon)
    assert area == 2 * 12
    assert (x, y) == (Fraction(8 * 2 + 4 * 1, 12), Fraction(8 * 1 + 4 * 3, 12))


def test_centroid_of_a_box_with_a_hole_by_hand():
    polygon = db.Polygon(db.Box(0, 0, 10, 10))
    polygon.insert_hole(db.Box(0 + 1, 1, 5, 9))
    area, (x, y) = check.polygon_centroid(polygon)
    assert area == 2 * (100 - 32)
    assert x == Fraction(100 * 5 - 32 * 3, 68) and y == 5


def test_points_in_and_around_an_l_shaped_gate():
    polygon = db.Polygon([db.Point(0, 0), db.Point(400, 0), db.Point(400, 200), db.Point(200, 200),
                          db.Point(200, 400), db.Point(0, 400)])
    assert polygon.inside(check.inner_point(polygon))
    outside = check.outside_points(polygon)
    assert len(outside) == 6
    assert not any(polygon.inside(point) for point in outside)


# ----------------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------------
# make check runs the checker on every built cell.

def unit_places(tcl_text):
    """Origins of the placed unit cells, by row and place, from the Tcl."""
    places = {}
    pattern = re.compile(r"getcell \$unit child 0 0 parent ([-\d.]+)um ([-\d.]+)um\n"
                         r"identify row(\d+)_(\d+)")
    for x, y, row, place in pattern.findall(tcl_text):
        places[(int(row), int(place))] = (Fraction(x), Fraction(y))
    return places


@pytest.mark.build
def test_pair_large_centroids_by_hand():
    """ABBA over BAAB from the Tcl placements, against the checker's figures.

    The unit cell's gates span y from -1155 to 845 nm about its origin, so every
    gate centre lies 155 nm below the unit's origin, and the x of the two gates
    of a unit are symmetric about it.
    """
    places = unit_places((BUILD / "tcl" / "pair_large.tcl").read_text())
    assert len(places) == 8
    letters = {0: "ABBA", 1: "BAAB"}
    hand = {}
    for letter in "AB":
        spots = [places[(row, index + 1)] for row in (0, 1)
                 for index, unit in enumerate(letters[row]) if unit == letter]
        assert len(spots) == 4
        hand[letter] = (sum(x for x, _ in spots) / 4 * 1000,
                        sum(y for _, y in spots) / 4 * 1000 - 155)

    report = check.check(BUILD / "gds" / "pair_large.gds", BUILD / "tcl" / "pair_large.groups.json")
    for group in report.sets[0].groups:
        x, y = (check.nanometres(value, report.dbu) for value in group.centroid)
        assert abs(x - float(hand[group.name][0])) <= check.LIMIT_NM
        assert abs(y - float(hand[group.name][1])) <= check.LIMIT_NM
    assert hand["A"] == (Fraction(8320), Fraction(3795))
