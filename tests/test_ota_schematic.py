# ----------------------------------------------------------------------------
# test_ota_schematic.py : the OTA schematic, its netlist and its sizes
# ----------------------------------------------------------------------------

import importlib.util
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from gribo import netlist, ota
from gribo.blocksizes import Difference, compare
from gribo.opbench import merged_count
from gribo.schematic import SchematicError
from gribo.spicenet import Netlist
from test_block import extents, group_boxes, overlapping

ROOT       = Path(__file__).resolve().parents[1]
DRAW       = ROOT / "xschem" / "ota" / "draw.py"
SCHEMATIC  = ROOT / "xschem" / "ota" / "gribo_ota.sch"
SIZES      = ROOT / "design" / "ota.sizes.toml"
PRIMITIVES = ROOT / "xschem" / "primitives"
CONFIG     = ROOT / "signoff" / "ota.toml"
OUT        = ROOT / "build" / "tests" / "ota_schematic"

# Nets of the cell that the benches and opbench read by name
BENCH_NETS = ("xp", "xn", "yp", "yn", "lift_n", "lift_p", "xr", "yr")

# Bodies of the boost devices, by channel type
BOOST_BODIES = {"n": ("xp", "xn", "xr"), "p": ("yp", "yn", "yr")}


def draw(out, sizes=SIZES):
    environment = os.environ | {"PYTHONPATH": str(ROOT / "src")}
    return subprocess.run([sys.executable, str(DRAW), "--sizes", str(sizes), "--out", str(out)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def draw_module():
    """draw.py loaded in this process, to call its functions."""
    spec = importlib.util.spec_from_file_location("ota_draw", DRAW)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def edited(tmp_path, instance, key, value):
    """A copy of the sizes file with one key of one instance set to value."""
    text = SIZES.read_text()
    section = re.search(rf"^\[{instance}\]\n(.*?)(?=^\[|\Z)", text, re.M | re.S)
    body, count = re.subn(rf"^{key}(\s*)=.*$", rf"{key}\g<1>= {value}", section.group(1), flags=re.M)
    assert count == 1
    path = tmp_path / "ota.sizes.toml"
    path.write_text(text[:section.start(1)] + body + text[section.end(1):])
    return path


@pytest.fixture(scope="module")
def block():
    """The committed schematic netlisted by xschem into build/tests."""
    code = netlist.main(["--block", str(SCHEMATIC), "--out", str(OUT), "--schematics", str(PRIMITIVES)])
    assert code == 0
    return OUT / "gribo_ota.spice"


def top_cell(path):
    """[words] of every line of the gribo_ota subcircuit."""
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", ota.CELL]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside and words:
            lines.append(words)
    raise AssertionError(f"no closed subcircuit {ota.CELL} in {path}")


# ----------------------------------------------------------------------------
# Drawing script
# ----------------------------------------------------------------------------

def test_draw_writes_the_committed_schematic(tmp_path):
    done = draw(tmp_path / "gribo_ota.sch")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "gribo_ota.sch").read_text() == SCHEMATIC.read_text()


def test_schematic_places_every_device_in_order():
    placed = re.findall(r"^C \{primitives/(\w+)\.sym\} \S+ \S+ 0 0 \{name=(\w+) ", SCHEMATIC.read_text(), re.M)
    assert placed == [(device.symbol, device.name) for device in ota.DEVICES]


def test_every_device_has_its_role_under_it():
    lines = SCHEMATIC.read_text().splitlines()
    for device in ota.DEVICES:
        index = next(number for number, line in enumerate(lines) if f"{{name={device.name} " in line)
        assert re.match(rf"T \{{{re.escape(device.role)}\}} ", lines[index + 1]), device.name


def test_groups_hold_the_devices_in_their_order():
    found = draw_module().groups(device.name for device in ota.DEVICES)
    assert len(found) == 12
    assert [name for group in found for name in group.names] == [device.name for device in ota.DEVICES]
    assert [group.names for group in found[4:7]] == [
        tuple(f"{stage}_{side}"
              for stage in ("xan11", "xan12", "xan13", "xan14", "xanc", "xap14", "xap13", "xap12", "xap11"))
        for side in "pnr"]


def test_committed_sheet_has_no_overlap():
    instances, texts = extents(SCHEMATIC.read_text())
    assert list(instances) == [device.name for device in ota.DEVICES]
    assert overlapping(instances | texts) == []
    found = draw_module().groups(device.name for device in ota.DEVICES)
    assert overlapping(group_boxes(SCHEMATIC.read_text(), [(group.title, group.names) for group in found])) == []


def test_device_in_no_group_fails(tmp_path, monkeypatch, capsys):
    spare = ota.single("xspare", "nfet_01v8", 1.0, 2, 1.0, "a", "b", "vss", "vss", "spare")
    monkeypatch.setattr(ota, "DEVICES", (*ota.DEVICES, spare))
    sizes = tmp_path / "ota.sizes.toml"
    sizes.write_text(SIZES.read_text() + '\n[xspare]\nprimitive = "guard_ring"\ndevice = "nfet_01v8"\n'
                     'w = 2\nl = 1\nnf = 1\n')
    assert draw_module().main(["--sizes", str(sizes), "--out", str(tmp_path / "gribo_ota.sch")]) == 1
    assert "the instance xspare falls in no group of the sheet" in capsys.readouterr().err
    assert not (tmp_path / "gribo_ota.sch").exists()


@pytest.mark.parametrize("table, message", [
    ((("Bias", r"xb_\w+"), ("Diodes", r"xb_n")),  "the instance xb_n falls in the groups Bias and Diodes"),
    ((("Diodes", r"xb_n"), ("Bias", r"xb_\w+")),  "the instance xb_n falls in the groups Diodes and Bias"),
    ((("Bias", r"xb_\w+"), ("Gate bias", r"xq\w*")), "the group 'Gate bias' holds no instance"),
])
def test_bad_group_table_fails(table, message):
    with pytest.raises(SchematicError, match=re.escape(message)):
        draw_module().groups(["xb_n", "xb_p"], table)


def test_missing_entry_fails(tmp_path):
    text = SIZES.read_text()
    sizes = tmp_path / "ota.sizes.toml"
    sizes.write_text(re.sub(r"^\[xqp\]\n.*", "", text, flags=re.M | re.S))
    done = draw(tmp_path / "gribo_ota.sch", sizes)
    assert done.returncode == 1
    assert "has no entry for xqp" in done.stderr
    assert not (tmp_path / "gribo_ota.sch").exists()


def test_stray_entry_fails(tmp_path):
    sizes = tmp_path / "ota.sizes.toml"
    sizes.write_text(SIZES.read_text() + '\n[xspare]\nprimitive = "guard_ring"\ndevice = "nfet_01v8"\n'
                     'w = 2\nl = 1\nnf = 1\n')
    done = draw(tmp_path / "gribo_ota.sch", sizes)
    assert done.returncode == 1
    assert "has the entry xspare, which is not a device of gribo_ota" in done.stderr


@pytest.mark.parametrize("instance, key, value, message", [
    ("xm2p", "device", '"pfet_01v8_lvt"', "pfet_01v8_lvt is p-channel, and the symbol guard is n-channel"),
    ("xm3p", "device", '"nfet_01v8_lvt"', "nfet_01v8_lvt is n-channel, and the symbol guard_pfet is p-channel"),
    ("xm1",  "nf",     "2.5",             "nf = 2.5 is not a positive whole number"),
    ("xm1",  "w",      "0",               "w = 0 is not a positive length in um"),
])
def test_bad_size_fails(tmp_path, instance, key, value, message):
    done = draw(tmp_path / "gribo_ota.sch", edited(tmp_path, instance, key, value))
    assert done.returncode == 1
    assert message in done.stderr


def test_other_primitive_fails(tmp_path):
    text = SIZES.read_text().replace('[xb_n]\nprimitive = "guard_ring"', '[xb_n]\nprimitive = "isolated_well"', 1)
    sizes = tmp_path / "ota.sizes.toml"
    sizes.write_text(re.sub(r"(\[xb_n\]\n(?:.+\n)*?nf\s*=\s*\d+\n)", r'\1kind      = "n"\n', text, count=1))
    done = draw(tmp_path / "gribo_ota.sch", sizes)
    assert done.returncode == 1
    assert "cell xb_n: the primitive is isolated_well, and gribo_ota draws a guard_ring" in done.stderr


@pytest.mark.parametrize("text, message", [
    (None,               "is missing"),
    ("[xb_n\nw = 2\n",   "is garbled"),
])
def test_unreadable_sizes_file_fails(tmp_path, text, message):
    sizes = tmp_path / "ota.sizes.toml"
    if text is not None:
        sizes.write_text(text)
    done = draw(tmp_path / "gribo_ota.sch", sizes)
    assert done.returncode == 1
    assert message in done.stderr


# ----------------------------------------------------------------------------
# Block netlist
# ----------------------------------------------------------------------------

def test_netlist_holds_the_sizes_file_and_nothing_else(block):
    assert compare(block, SIZES) == []


@pytest.mark.parametrize("instance, value, netlisted, sized", [
    ("xin_p", "64.5", 64.0, 64.5),
    ("xm2p",  "19.5", 20.0, 19.5),
])
def test_one_changed_width_is_the_one_difference(block, tmp_path, instance, value, netlisted, sized):
    assert compare(block, edited(tmp_path, instance, "w", value)) == [
        Difference(instance, "w", netlisted, sized)]


def test_netlist_calls_the_devices_in_order(block):
    assert [words[0] for words in top_cell(block)] == [device.name for device in ota.DEVICES]


def test_bench_nets_are_in_the_top_cell(block):
    pinned = {net for device in ota.DEVICES for _, net in device.pins}
    called = {net for words in top_cell(block) for net in words[1:-1]}
    assert [net for net in BENCH_NETS if net not in pinned] == []
    assert [net for net in BENCH_NETS if net not in called] == []


def test_boost_devices_sit_on_their_bodies(block):
    devices = Netlist.read(block).flatten(ota.CELL)
    for kind, bodies in BOOST_BODIES.items():
        for body in bodies:
            found = [device for device in devices if device.body == body]
            assert found and all(device.kind == kind for device in found), body


def test_gates_of_m2_carry_their_capacitors(block):
    devices = Netlist.read(block).flatten(ota.CELL)
    for net in ("gnp", "gnn", "gnr"):
        found = [device for device in devices
                 if device.gate == net and device.drain == device.source == device.body == "vss"]
        assert len(found) == 1, net


def test_op_bench_counts_the_netlists_devices(block):
    command = next(bench["command"] for bench in tomllib.loads(CONFIG.read_text())["bench"]
                   if bench["name"] == "op")
    expected = int(re.search(r"--devices (\d+)", command).group(1))
    assert merged_count(Netlist.read(block).flatten(ota.CELL)) == expected
