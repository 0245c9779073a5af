# ----------------------------------------------------------------------------
# test_wells.py : guard ring and isolated well cells
# ----------------------------------------------------------------------------

import dataclasses
import re
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import klayout.db as db
import pytest

from gribo.build import build_cell
from gribo.devices import DeviceError, DeviceGeometry, Transistor, load_geometry
from gribo.geometry import Rect
from gribo.netlist import run_xschem, subcircuit_card
from gribo.primitives import guard, tub
from gribo.primitives.guard import GuardRing
from gribo.primitives.ring import ring_around
from gribo.primitives.tub import IsolatedWell
from gribo.rules import (DNWELL_OVER_NWELL, DNWELL_WIDTH, LATCHUP_REACH, NWELL_ENCLOSE_TAP,
                         NWELL_OVER_DNWELL, PTAP_NWELL_SPACE)

ROOT       = Path(__file__).resolve().parents[1]
KIT        = ROOT / "tests" / "fixtures" / "kit_cells"
SCHEMATICS = ROOT / "xschem" / "primitives"
FAULT      = ROOT / "tests" / "faults" / "tub_no_deep_nwell.patch"

# Kit cells generated with w 1 l 0.5, by fingers
CELLS = {
    "nfet": {2: "sky130_fd_pr__nfet_01v8_lvt_CNDXGL.mag", 1: "sky130_fd_pr__nfet_01v8_lvt_35FXM2.mag"},
    "pfet": {2: "sky130_fd_pr__pfet_01v8_lvt_MKZNH2.mag", 1: "sky130_fd_pr__pfet_01v8_lvt_MMZNH2.mag"},
}

BOX = re.compile(r"box (\S+)um (\S+)um (\S+)um (\S+)um$")

# cell, primitive, device, kind, reference schematic, tap layer of each ring from the inside out
SHAPES = {
    "guard_n": (GuardRing,    "nfet_01v8",     None, "guard",      ["psubdiff"]),
    "guard_p": (GuardRing,    "pfet_01v8",     None, "guard_pfet", ["nsubdiff"]),
    "tub_n":   (IsolatedWell, "nfet_01v8_lvt", "n",  "tub_n",      ["psubdiff", "nsubdiff", "psubdiff"]),
    "tub_p":   (IsolatedWell, "pfet_01v8_lvt", "p",  "tub_p",      ["nsubdiff", "psubdiff"]),
}


# ----------------------------------------------------------------------------
# Drawn shapes
# ----------------------------------------------------------------------------

def geometries(primitive):
    cells = CELLS["pfet" if primitive.transistor.is_pfet else "nfet"]
    return {name: load_geometry(KIT / cells[fingers], fingers)
            for name, (_, _, fingers) in primitive.devices().items()}


def primitive_of(shape, l=0.5, nf=2, cell=None):
    kind_class, device, kind, _, _ = SHAPES[shape]
    transistor = Transistor.from_um(device, nf * 1.0, l, nf)
    cell = cell or shape
    return GuardRing(cell, transistor) if kind is None else IsolatedWell(cell, transistor, kind)


def drawn(shape, **options):
    primitive = primitive_of(shape, **options)
    return primitive.layout(geometries(primitive))


def nm(text):
    return int(Decimal(text) * 1000)


def painted(layout):
    """Rectangles by layer, read back from the Tcl."""
    layers, box = {}, None
    for line in layout.tcl.lines:
        if match := BOX.match(line):
            box = tuple(nm(value) for value in match.groups())
        elif line.startswith("paint "):
            layers.setdefault(line.split()[1], []).append(box)
    return layers


def region(rects):
    shapes = db.Region()
    for x0, y0, x1, y1 in rects:
        shapes.insert(db.Box(x0, y0, x1, y1))
    return shapes.merged()


def box_of(rect):
    return db.Box(rect.x0, rect.y0, rect.x1, rect.y1)


def closed_rings(rects):
    """(outer, hole) boxes of every merged shape with one hole, from the inside out."""
    rings = []
    for polygon in region(rects).each():
        assert polygon.holes() <= 1, "a merged ring shape has more than one hole"
        if polygon.holes() == 1:
            hole = db.Polygon([point for point in polygon.each_point_hole(0)]).bbox()
            rings.append((polygon.bbox(), hole))
    return sorted(rings, key=lambda ring: ring[0].width())


def without_side(rects, side):
    """The rectangles less every one inside the given band."""
    return [rect for rect in rects
            if not (side.x0 <= rect[0] and rect[2] <= side.x1 and side.y0 <= rect[1] and rect[3] <= side.y1)]


@pytest.fixture(scope="module", params=list(SHAPES))
def shape(request):
    return request.param, drawn(request.param)


# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

def test_rings_are_closed_in_tap_li_and_metal1(shape):
    name, layout = shape
    layers = painted(layout)
    taps = SHAPES[name][4]
    device = box_of(dict((port, rect) for port, _, rect in layout.ports)["g"])

    for layer in sorted(set(taps)):
        assert len(closed_rings(layers[layer])) == taps.count(layer), layer
    for layer in ("locali", "metal1"):
        rings = closed_rings(layers[layer])
        assert len(rings) == len(taps), layer
        for (outer, hole), (next_outer, next_hole) in zip(rings, rings[1:]):
            assert next_hole.contains(outer.p1) and next_hole.contains(outer.p2)
        assert all(hole.contains(device.p1) and hole.contains(device.p2) for _, hole in rings)


@pytest.mark.parametrize("layer", ["psubdiff", "locali", "metal1"])
def test_ring_with_one_side_removed_is_open(layer):
    layout = drawn("guard_n")
    body = dict((port, rect) for port, _, rect in layout.ports)["body"]
    bottom = Rect(body.x0 - 200, body.y0 - 200, body.x1 + 200, body.y1 + 200)
    rects = painted(layout)[layer]
    assert len(closed_rings(rects)) == 1
    assert len(closed_rings(without_side(rects, bottom))) == 0


@pytest.mark.parametrize("name", ["tub_n", "tub_p"])
def test_substrate_ring_is_outside_every_other_ring_and_well(name):
    layout = drawn(name)
    layers = painted(layout)
    inner = closed_rings(layers["psubdiff"])[:-1] + closed_rings(layers["nsubdiff"])
    outer, hole = closed_rings(layers["psubdiff"])[-1]
    assert layout.bbox == Rect(outer.left, outer.bottom, outer.right, outer.top)

    for ring_outer, _ in inner:
        assert hole.contains(ring_outer.p1) and hole.contains(ring_outer.p2)
    clear = hole.enlarged(-PTAP_NWELL_SPACE, -PTAP_NWELL_SPACE)
    for layer in ("nwell", "dnwell"):
        for rect in layers.get(layer, []):
            assert clear.contains(db.Box(*rect).p1) and clear.contains(db.Box(*rect).p2), layer


def test_deep_nwell_is_enclosed_by_its_nwell_ring_in_kind_n():
    layers = painted(drawn("tub_n"))
    [deep] = [db.Box(*rect) for rect in layers["dnwell"]]
    wells = list(region(layers["nwell"]).each())
    assert len(wells) == 1 and wells[0].holes() == 1
    well = wells[0].bbox()
    hole = db.Polygon([point for point in wells[0].each_point_hole(0)]).bbox()

    assert min(deep.width(), deep.height()) >= DNWELL_WIDTH
    assert deep.enlarged(NWELL_OVER_DNWELL, NWELL_OVER_DNWELL) == well
    assert hole.enlarged(DNWELL_OVER_NWELL, DNWELL_OVER_NWELL) == deep

    # tub tap inside the n-well band, body tap clear of it
    [(tap_outer, tap_hole)] = closed_rings(layers["nsubdiff"])
    assert well.enlarged(-NWELL_ENCLOSE_TAP, -NWELL_ENCLOSE_TAP).contains(tap_outer.p2)
    assert tap_hole.enlarged(-NWELL_ENCLOSE_TAP, -NWELL_ENCLOSE_TAP).contains(hole.p2)
    body_outer, _ = closed_rings(layers["psubdiff"])[0]
    assert body_outer.enlarged(PTAP_NWELL_SPACE, PTAP_NWELL_SPACE) == hole


@pytest.mark.parametrize("name", ["guard_n", "guard_p", "tub_p"])
def test_no_deep_nwell_outside_kind_n(name):
    assert "dnwell" not in painted(drawn(name))


def test_pfet_wells_cover_the_body_ring():
    for name in ("guard_p", "tub_p"):
        layers = painted(drawn(name))
        [well] = [polygon.bbox() for polygon in region(layers["nwell"]).each()]
        outer, _ = closed_rings(layers["nsubdiff"])[0]
        assert well.enlarged(-NWELL_ENCLOSE_TAP, -NWELL_ENCLOSE_TAP).contains(outer.p1)
        assert well.enlarged(-NWELL_ENCLOSE_TAP, -NWELL_ENCLOSE_TAP).contains(outer.p2)


# ----------------------------------------------------------------------------
# Ports and groups
# ----------------------------------------------------------------------------

def schematic_ports(stem):
    text = (SCHEMATICS / f"{stem}.sch").read_text()
    return tuple(re.findall(r"^C \{(?:i|o|io)pin\.sym\} .*lab=(\w+)\}", text, re.M))


def test_ports_follow_the_reference_cell_and_sit_on_metal(shape):
    name, layout = shape
    kind = SHAPES[name][2]
    order = guard.PORTS if kind is None else tub.PORTS[kind]
    assert tuple(port for port, _, _ in layout.ports) == order
    assert schematic_ports(SHAPES[name][3]) == order

    layers = painted(layout)
    for port, layer, rect in layout.ports:
        assert layer in ("metal1", "metal2")
        assert (db.Region(box_of(rect)) - region(layers[layer])).is_empty(), port

    numbered = [line for line in layout.tcl.lines if line.startswith("port ")]
    assert numbered == [f"port {port} make {k}" for k, port in enumerate(order, 1)]


def test_groups_name_every_ring_from_the_inside_out():
    assert [ring["name"] for ring in drawn("tub_n").groups["rings"]] == ["body", "tub", "sub"]
    assert [ring["kind"] for ring in drawn("tub_n").groups["rings"]] == ["p", "n", "p"]
    assert [ring["name"] for ring in drawn("tub_p").groups["rings"]] == ["body", "sub"]
    groups = drawn("guard_p").groups
    assert groups["rings"] == [{"name": "body", "net": "body", "kind": "n", "encloses": ["M1"]}]
    assert groups["sets"][0]["groups"] == [{"name": "M1", "drain": "d", "gate": "g"}]


@pytest.mark.parametrize("stem, order", [
    ("guard",      guard.PORTS),
    ("guard_pfet", guard.PORTS),
    ("tub_n",      tub.PORTS["n"]),
    ("tub_p",      tub.PORTS["p"]),
])
def test_reference_netlist_has_the_ports_in_order(tmp_path, monkeypatch, stem, order):
    monkeypatch.delenv("DISPLAY", raising=False)
    text = run_xschem(SCHEMATICS / f"{stem}.sch", tmp_path / stem)
    assert subcircuit_card(text)[1] == list(order)
    [device] = [line.split() for line in text.splitlines() if line.startswith("XM")]
    assert device[1:5] == ["d", "g", "s", "body"]


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device, kind", [
    ("pfet_01v8",     "n"),
    ("pfet_01v8_lvt", "n"),
    ("nfet_01v8",     "p"),
    ("nfet_01v8_lvt", "p"),
])
def test_wrong_polarity_for_the_kind_is_refused(device, kind):
    with pytest.raises(DeviceError, match=f"{device} does not fit an isolated well of kind '{kind}'"):
        IsolatedWell("cell", Transistor.from_um(device, 2, 0.5, 2), kind)


@pytest.mark.parametrize("kind", ["", "N", "np", "deep", None])
def test_unknown_kind_is_refused(kind):
    with pytest.raises(DeviceError, match="unknown isolated-well kind"):
        IsolatedWell("cell", Transistor.from_um("nfet_01v8", 2, 0.5, 2), kind)


def test_nokit_is_refused():
    with pytest.raises(DeviceError, match="unknown device 'nokit'"):
        IsolatedWell("cell", Transistor.from_um("nokit", 2, 0.5, 2), "n")
    with pytest.raises(DeviceError, match="unknown device 'nokit'"):
        GuardRing("cell", Transistor.from_um("nokit", 2, 0.5, 2))


@pytest.mark.parametrize("device, w, l, nf, message", [
    ("nfet_01v8",     0.83, 0.5,   2, "finger width 0.415 um is under the minimum"),
    ("nfet_01v8_lvt", 2,    0.145, 2, "length 0.145 um of nfet_01v8_lvt is under the minimum"),
    ("pfet_01v8_lvt", 2,    0.345, 2, "length 0.345 um of pfet_01v8_lvt is under the minimum"),
])
def test_size_under_the_limits_is_refused(device, w, l, nf, message):
    with pytest.raises(DeviceError, match=message):
        Transistor.from_um(device, w, l, nf)


@pytest.mark.parametrize("device, w, l, kind", [
    ("nfet_01v8",     0.84, 0.15, "n"),
    ("pfet_01v8_lvt", 0.84, 0.35, "p"),
])
def test_size_at_the_limits_is_drawn(device, w, l, kind):
    primitive = IsolatedWell("cell", Transistor.from_um(device, w, l, 2), kind)
    assert primitive.layout(geometries(primitive)).ports


# ----------------------------------------------------------------------------
# Transistor row
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("l, nf, fingers", [
    (0.15,  2, "1"),
    (0.25,  2, "1"),
    (0.26,  2, "2"),
    (0.15,  1, "1"),
])
def test_short_gates_take_one_generator_call_a_finger(l, nf, fingers):
    found = GuardRing("cell", Transistor.from_um("nfet_01v8", nf * 1.0, l, nf)).devices()
    assert {name: params["nf"] for name, (_, params, _) in found.items()} == {"unit": fingers}


@pytest.mark.parametrize("l, nf, nets", [
    (0.15, 4, "s d d s s d d s"),
    (0.5,  2, "s d s"),
])
def test_stripes_alternate_source_and_drain(l, nf, nets):
    layout = drawn("tub_n", l=l, nf=nf)
    rails = dict((port, rect) for port, _, rect in layout.ports)
    found = []
    for x0, y0, x1, y1 in painted(layout)["via1"]:
        net = [net for net in ("s", "d", "g") if rails[net].y0 < (y0 + y1) // 2 < rails[net].y1]
        found.append(((x0 + x1) // 2, net[0]))
    assert " ".join(net for _, net in sorted(found) if net != "g") == nets
    assert sum(net == "g" for _, net in found) == nf


def test_gate_contact_under_the_diffusion_is_refused():
    primitive = primitive_of("guard_n")
    found = geometries(primitive)
    row = found["unit"]
    axis = (row.diffusion.y0 + row.diffusion.y1) // 2
    found["unit"] = dataclasses.replace(row, gates=tuple(gate.mirrored_y(axis) for gate in row.gates))
    with pytest.raises(DeviceError, match="gate contact"):
        primitive.layout(found)


def square_device(side):
    """A one-finger geometry with a square diffusion, stripes at its sides and the gate above."""
    return DeviceGeometry(
        stripes=(Rect(0, 0, 200, side), Rect(side - 200, 0, side, side)),
        gates=(Rect(side // 2 - 100, side + 100, side // 2 + 100, side + 300),),
        diffusion=Rect(0, 0, side, side),
        bbox=Rect(0, 0, side, side + 300))


@pytest.mark.parametrize("side, refused", [(27990, False), (28000, True)])
def test_latch_up_reach_is_held(side, refused):
    primitive = GuardRing("cell", Transistor.from_um("nfet_01v8", 1, 0.5, 1))
    if refused:
        with pytest.raises(DeviceError, match="over the latch-up limit of 15 um"):
            primitive.layout({"unit": square_device(side)})
    else:
        assert primitive.layout({"unit": square_device(side)}).ports


@pytest.mark.parametrize("width, height, reach", [
    (40000, 10000, 5205),
    (10000, 40000, 5205),
    (40000, 40000, 20205),
])
def test_ring_reach_is_the_nearest_side(width, height, reach):
    ring = ring_around(Rect(0, 0, width, height), "p")
    centre = Rect(width // 2 - 50, height // 2 - 50, width // 2 + 50, height // 2 + 50)
    assert ring.reach(centre) == reach
    assert ring.reach(Rect(0, 0, 1000, 1000)) == 1205
    assert LATCHUP_REACH == 15000


# ----------------------------------------------------------------------------
# Planted fault
# ----------------------------------------------------------------------------

def test_fault_patch_draws_no_deep_nwell(tmp_path):
    assert FAULT.read_text().splitlines()[0].startswith("Deliberate test bug")
    shutil.copytree(ROOT / "src", tmp_path / "src")
    done = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    script = "\n".join([
        "import gribo",
        "from gribo.devices import Transistor, load_geometry",
        "from gribo.primitives.tub import IsolatedWell",
        f"row = load_geometry(__import__('pathlib').Path('{KIT / CELLS['nfet'][2]}'), 2)",
        "cell = IsolatedWell('tub', Transistor.from_um('nfet_01v8_lvt', 2, 0.5, 2), 'n')",
        "text = cell.layout({'unit': row}).tcl.text()",
        "print(gribo.__file__)",
        "print('paint dnwell' in text, 'paint nwell' in text)",
    ])
    done = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True,
                          env={"PYTHONPATH": str(tmp_path / "src")})
    assert done.returncode == 0, done.stderr
    where, found = done.stdout.splitlines()
    assert where.startswith(str(tmp_path))
    assert found == "False True"


# ----------------------------------------------------------------------------
# Cell build through Magic
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, deep, labels", [
    ("n", 1, {"d", "g", "s", "body", "tub", "sub"}),
    ("p", 0, {"d", "g", "s", "body", "sub"}),
])
def test_isolated_well_builds(tmp_path, kind, deep, labels):
    device = "nfet_01v8_lvt" if kind == "n" else "pfet_01v8_lvt"
    cell = IsolatedWell(f"tub_{kind}_test", Transistor.from_um(device, 2, 0.35, 2), kind)
    layout = db.Layout()
    layout.read(str(build_cell(cell, tmp_path)))
    top = layout.top_cell()
    assert top.name == f"tub_{kind}_test"
    assert top.shapes(layout.layer(64, 18)).size() == deep
    texts = {shape.text.string for number in (68, 69)
             for shape in top.shapes(layout.layer(number, 5)).each() if shape.is_text()}
    assert texts == labels
