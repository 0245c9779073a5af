# ----------------------------------------------------------------------------
# test_netlist.py : reference netlists of the primitives from xschem
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from gribo import netlist
from gribo.sizes import Size, SizesError

ROOT       = Path(__file__).resolve().parents[1]
CASES      = ROOT / "tests" / "cases" / "netlist"
SIZES      = ROOT / "layout" / "sizes.toml"
SCHEMATICS = ROOT / "xschem" / "primitives"
PORTS      = ["inp", "inn", "outp", "outn", "source", "body"]

# Ports of each primitive's reference cell
PRIMITIVE_PORTS = {
    ("pair",           "n"): PORTS,
    ("pair",           "p"): PORTS,
    ("guard_ring",     "n"): ["d", "g", "s", "body"],
    ("guard_ring",     "p"): ["d", "g", "s", "body"],
    ("isolated_well",  "n"): ["d", "g", "s", "body", "tub", "sub"],
    ("isolated_well",  "p"): ["d", "g", "s", "body", "sub"],
    ("mirror",         "n"): ["in", "out", "source", "body"],
    ("mirror",         "p"): ["in", "out", "source", "body"],
    ("cascode_mirror", "n"): ["in", "out", "cascode_gate", "source", "body"],
    ("cascode_mirror", "p"): ["in", "out", "cascode_gate", "source", "body"],
}


def run(out, *extra, sizes=SIZES):
    return netlist.main(["--sizes", str(sizes), "--out", str(out), "--schematics", str(SCHEMATICS), *extra])


def devices(text):
    found = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        if line[:1].lower() in ("x", "m"):
            words = line.split()
            first = next(index for index, word in enumerate(words) if "=" in word)
            values = dict(word.split("=", 1) for word in words[first:])
            found.append((words[0], words[1:first - 1], words[first - 1], values))
    return found


def expected_devices(size):
    """Nets, W and nf of every device of the size's reference cell, by instance name."""
    reference = (size.w, size.nf)
    output = (size.w * size.ratio, size.nf * size.ratio)
    if size.primitive == "pair":
        return {"XM1": (["outp", "inp", "source", "body"], *reference),
                "XM2": (["outn", "inn", "source", "body"], *reference)}
    if size.primitive == "mirror":
        return {"XM1": (["in", "in", "source", "body"], *reference),
                "XM2": (["out", "in", "source", "body"], *output)}
    if size.primitive == "cascode_mirror":
        return {"XM1": (["mid_in", "in", "source", "body"], *reference),
                "XM2": (["mid_out", "in", "source", "body"], *output),
                "XM3": (["in", "cascode_gate", "mid_in", "body"], *reference),
                "XM4": (["out", "cascode_gate", "mid_out", "body"], *output)}
    return {"XM1": (["d", "g", "s", "body"], *reference)}


def gate_area(size):
    return sum(w * size.l for _, w, _ in expected_devices(size).values())


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Every cell of sizes.toml, netlisted with an empty HOME and no display."""
    folder = tmp_path_factory.mktemp("netlist")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("HOME", str(folder / "empty_home"))
        patch.delenv("DISPLAY", raising=False)
        (folder / "empty_home").mkdir()
        code = run(folder / "out")
    return code, folder / "out"


# ----------------------------------------------------------------------------
# Netlists from xschem
# ----------------------------------------------------------------------------

def test_every_cell_has_its_card_and_sizes(built):
    code, out = built
    assert code == 0
    sizes = netlist.read_sizes(SIZES)
    assert sorted(path.stem for path in out.glob("*.spice")) == sorted(sizes)

    for cell, size in sizes.items():
        text = (out / f"{cell}.spice").read_text()
        ports = PRIMITIVE_PORTS[size.primitive, size.polarity]
        assert netlist.subcircuit_card(text) == (cell, ports), cell
        found = devices(text)
        expected = expected_devices(size)
        assert sorted(name for name, *_ in found) == sorted(expected), cell
        for name, nets, model, values in found:
            wanted_nets, w, nf = expected[name]
            assert nets == wanted_nets, (cell, name)
            assert model == f"sky130_fd_pr__{size.device}"
            assert float(values["W"]) == w, (cell, name)
            assert float(values["L"]) == size.l
            assert int(values["nf"]) == nf, (cell, name)
            assert int(values["m"]) == 1


def test_no_parameter_name_remains(built):
    _, out = built
    for path in out.glob("*.spice"):
        text = path.read_text()
        assert not re.search(r"=\s*[{']?(W|L|nf|mult|ratio)\b", text)
        assert not re.search(r"=\S*\*", text)
        assert ".param" not in text.lower()
        assert not re.search(r"^\s*\.end\s*$", text, re.M | re.I)


def test_chosen_cell_only(tmp_path):
    assert run(tmp_path, "pair_pfet_medium") == 0
    assert [path.name for path in tmp_path.glob("*.spice")] == ["pair_pfet_medium.spice"]
    text = (tmp_path / "pair_pfet_medium.spice").read_text()
    assert {model for _, _, model, _ in devices(text)} == {"sky130_fd_pr__pfet_01v8_lvt"}


def test_two_chosen_cells_only(tmp_path, capsys):
    assert run(tmp_path, "guard_small", "pair_small") == 0
    assert sorted(path.name for path in tmp_path.glob("*.spice")) == ["guard_small.spice",
                                                                      "pair_small.spice"]
    assert capsys.readouterr().out.split() == [str(tmp_path / "guard_small.spice"),
                                               str(tmp_path / "pair_small.spice")]


def test_unknown_cell_fails(tmp_path, capsys):
    assert run(tmp_path, "pair_huge") == 1
    assert "pair_huge" in capsys.readouterr().err


def test_unknown_cell_among_known_fails_before_any_netlist(tmp_path, capsys):
    assert run(tmp_path, "pair_small", "pair_huge") == 1
    assert "no cell pair_huge in" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.spice"))


def test_cells_option_is_refused(tmp_path, capsys):
    assert run(tmp_path, "--cells", "pair_small") == 2
    assert "unrecognized arguments: --cells" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.spice"))


# ----------------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------------

def test_missing_sizes_fails(tmp_path, capsys):
    assert run(tmp_path, sizes=tmp_path / "absent.toml") == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_sizes_fails(tmp_path, capsys):
    assert run(tmp_path, sizes=CASES / "sizes_garbled.toml") == 1
    assert "garbled" in capsys.readouterr().err


def test_unknown_device_fails(tmp_path, capsys):
    assert run(tmp_path, sizes=CASES / "sizes_nokit.toml") == 1
    assert "'nokit'" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.spice"))


@pytest.mark.parametrize("case, message", [
    ("sizes_no_primitive.toml",      "missing key primitive"),
    ("sizes_primitive_unknown.toml", "unknown primitive 'differential_pair'"),
    ("sizes_stray_key.toml",         "key rows does not belong to a guard_ring"),
    ("sizes_kind_missing.toml",      "missing key kind"),
    ("sizes_kind_unknown.toml",      "kind = 'deep' is neither"),
    ("sizes_kind_polarity.toml",     "kind n holds n-channel devices, and pfet_01v8_lvt is p-channel"),
    ("sizes_missing_nf.toml", "missing key nf"),
    ("sizes_w_infinite.toml", "w = inf"),
    ("sizes_device_list.toml", "unknown device ['nfet_01v8_lvt']"),
    ("sizes_nf_zero.toml",    "nf = 0"),
    ("sizes_w_zero.toml",     "w = 0.0"),
    ("sizes_w_text.toml",     "w = '4u'"),
    ("sizes_empty.toml",      "holds no cell"),
    ("sizes_ratio_zero.toml",        "ratio = 0 is not a positive whole number"),
    ("sizes_ratio_negative.toml",    "ratio = -1 is not a positive whole number"),
    ("sizes_ratio_fraction.toml",    "ratio = 1.5 is not a positive whole number"),
    ("sizes_ratio_text.toml",        "ratio = 'two' is not a positive whole number"),
    ("sizes_ratio_bool.toml",        "ratio = True is not a positive whole number"),
    ("sizes_ratio_missing.toml",     "cell mirror_small: missing key ratio"),
    ("sizes_ratio_on_pair.toml",     "key ratio does not belong to a pair"),
    ("sizes_mirror_nokit.toml",      "cell mirror_small: unknown device 'nokit'"),
    ("sizes_mirror_garbled.toml",    "is garbled: Expected newline"),
    ("sizes_mirror_not_table.toml",  "is garbled: mirror_small is not a table"),
])
def test_bad_sizes_fail(case, message):
    with pytest.raises(SizesError, match=re.escape(message)):
        netlist.read_sizes(CASES / case)


def test_single_finger_is_accepted():
    assert netlist.read_sizes(CASES / "sizes_nf_one.toml")["pair_small"].nf == 1


def test_unit_ratio_is_accepted():
    size = netlist.read_sizes(CASES / "sizes_ratio_one.toml")["cascode_small"]
    assert size == Size("cascode_mirror", "nfet_01v8", 4.0, 1.0, 4, 1, "", 1)
    assert size.values()["ratio"] == "1"


def test_project_sizes_are_read():
    sizes = netlist.read_sizes(SIZES)
    assert sizes["pair_large"] == Size("pair", "nfet_01v8_lvt", 16.0, 1.0, 8, 2)
    assert sizes["pair_pfet_medium"].polarity == "p"
    assert sizes["pair_large"].ratio == 1
    assert sizes["mirror_large"] == Size("mirror", "nfet_01v8", 8.0, 1.0, 4, 2, "", 4)
    assert sizes["cascode_pfet_medium"] == Size("cascode_mirror", "pfet_01v8_lvt", 8.0, 1.0, 8, 1, "", 1)
    assert sizes["cascode_pfet_medium"].polarity == "p"


def test_gate_area_counts_every_device():
    assert gate_area(Size("mirror", "nfet_01v8", 4.0, 0.5, 4, 1, "", 3)) == 8.0
    assert gate_area(Size("cascode_mirror", "nfet_01v8", 4.0, 0.5, 4, 1, "", 3)) == 16.0
    assert gate_area(Size("pair", "nfet_01v8", 4.0, 0.5, 4, 1)) == 4.0


@pytest.mark.parametrize("small, large", [
    ("mirror_small",  "mirror_large"),
    ("cascode_small", "cascode_large"),
])
def test_large_mirror_holds_four_times_the_gate_area(small, large):
    sizes = netlist.read_sizes(SIZES)
    assert sizes[small].primitive == sizes[large].primitive
    assert gate_area(sizes[large]) >= 4 * gate_area(sizes[small])


def test_cell_names_need_no_prefix():
    sizes = netlist.read_sizes(CASES / "sizes_any_name.toml")
    assert sizes["input_pair"].primitive == "pair"
    assert sizes["boost_well"] == Size("isolated_well", "nfet_01v8_lvt", 4.0, 0.5, 2, 1, "n")
    assert netlist.schematic_for("input_pair", sizes["input_pair"], SCHEMATICS).name == "pair.sch"
    assert netlist.schematic_for("boost_well", sizes["boost_well"], SCHEMATICS).name == "tub_n.sch"


def test_every_primitive_has_a_reference_schematic():
    for (primitive, polarity), (stem, ports) in netlist.SCHEMATICS.items():
        assert (SCHEMATICS / f"{stem}.sch").is_file(), stem
        assert (SCHEMATICS / f"{stem}.sym").is_file(), stem
        assert list(ports) == PRIMITIVE_PORTS[primitive, polarity]


# ----------------------------------------------------------------------------
# Subcircuit card
# ----------------------------------------------------------------------------

def test_card_of_lvs_netlist():
    assert netlist.subcircuit_card((CASES / "pair_lvs.spice").read_text()) == ("pair", PORTS)


def test_commented_card_is_refused():
    with pytest.raises(netlist.NetlistError, match="only a commented one"):
        netlist.subcircuit_card((CASES / "commented_subckt.spice").read_text())


@pytest.mark.parametrize("case, message", [
    ("end_card.spice", r"\.end card"),
    ("unclosed.spice", "never closed"),
])
def test_card_without_library_form_is_refused(case, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.subcircuit_card((CASES / case).read_text())


# ----------------------------------------------------------------------------
# Substitution
# ----------------------------------------------------------------------------

MEDIUM = Size("pair", "nfet_01v8_lvt", 8.0, 0.5, 4, 1)


def test_parameters_become_numbers():
    text = netlist.cell_netlist((CASES / "pair_lvs.spice").read_text(), "pair_medium", MEDIUM, "pair.sch")
    assert netlist.subcircuit_card(text) == ("pair_medium", PORTS)
    assert [values for *_, values in devices(text)] == [{"L": "0.5", "W": "8", "nf": "4", "m": "1"}] * 2


def test_braced_parameters_become_numbers():
    text = netlist.cell_netlist((CASES / "braced.spice").read_text(), "pair_medium", MEDIUM, "pair.sch")
    assert [values for *_, values in devices(text)] == [{"L": "0.5", "W": "8", "nf": "4", "m": "1"}] * 2


def test_standard_threshold_model_replaces_lvt():
    size = Size("pair", "nfet_01v8", 8.0, 0.5, 4, 1)
    text = netlist.cell_netlist((CASES / "pair_lvs.spice").read_text(), "pair_medium", size, "pair.sch")
    assert {model for _, _, model, _ in devices(text)} == {"sky130_fd_pr__nfet_01v8"}


MIRROR  = Size("mirror", "nfet_01v8", 4.0, 1.0, 4, 1, "", 3)
CASCODE = Size("cascode_mirror", "nfet_01v8", 4.0, 1.0, 4, 1, "", 3)


def test_summary_names_the_ratio_of_mirrors_only():
    pair = netlist.cell_netlist((CASES / "pair_lvs.spice").read_text(), "pair_medium", MEDIUM, "pair.sch")
    mirror = netlist.cell_netlist((CASES / "mirror_lvs.spice").read_text(), "mirror_medium", MIRROR, "mirror.sch")
    assert pair.splitlines()[0] == "* pair_medium : nfet_01v8_lvt pair from pair.sch, W=8 L=0.5 nf=4 mult=1"
    assert mirror.splitlines()[0] == ("* mirror_medium : nfet_01v8 mirror from mirror.sch, "
                                      "W=4 L=1 nf=4 ratio=3 mult=1")


@pytest.mark.parametrize("case", ["mirror_lvs.spice", "product_braced.spice"])
def test_products_become_numbers(case):
    text = netlist.cell_netlist((CASES / case).read_text(), "mirror_medium", MIRROR, "mirror.sch")
    assert netlist.subcircuit_card(text) == ("mirror_medium", ["in", "out", "source", "body"])
    assert [values for *_, values in devices(text)] == [{"L": "1", "W": "4", "nf": "4", "m": "1"},
                                                        {"L": "1", "W": "12", "nf": "12", "m": "1"}]


def test_product_of_a_fraction_is_rounded_to_the_number():
    size = Size("mirror", "nfet_01v8", 0.42, 1.0, 1, 1, "", 3)
    text = netlist.cell_netlist((CASES / "mirror_lvs.spice").read_text(), "mirror_tiny", size, "mirror.sch")
    assert [values["W"] for *_, values in devices(text)] == ["0.42", "1.26"]


def test_cascode_devices_follow_the_devices_below():
    text = netlist.cell_netlist((CASES / "cascode_lvs.spice").read_text(), "cascode_medium", CASCODE, "cascode.sch")
    found = devices(text)
    assert [(name, nets) for name, nets, _, _ in found] == [
        ("XM1", ["mid_in", "in", "source", "body"]),
        ("XM2", ["mid_out", "in", "source", "body"]),
        ("XM3", ["in", "cascode_gate", "mid_in", "body"]),
        ("XM4", ["out", "cascode_gate", "mid_out", "body"]),
    ]
    assert [(values["W"], values["nf"]) for *_, values in found] == [("4", "4"), ("12", "12")] * 2


@pytest.mark.parametrize("case, message", [
    ("product_unknown.spice", "left unsubstituted: W='W*gain'"),
    ("product_three.spice",   "left unsubstituted: W='W*ratio*ratio'"),
    ("product_number.spice",  "left unsubstituted: W='W*2'"),
])
def test_bad_product_is_refused(case, message):
    with pytest.raises(netlist.NetlistError, match=re.escape(message)):
        netlist.cell_netlist((CASES / case).read_text(), "mirror_medium", MIRROR, "mirror.sch")


@pytest.mark.parametrize("case, size, message", [
    ("expression.spice",       MEDIUM,                                      "left unsubstituted: W='W/2'"),
    ("full_format.spice",      MEDIUM,                                      "left unsubstituted: ad="),
    ("missing_symbol.spice",   MEDIUM,                                      "could not find"),
    ("ports_swapped.spice",    MEDIUM,                                      "has the ports inn inp"),
    ("no_length.spice",        MEDIUM,                                      "lacks the parameter l"),
    ("stray_element.spice",    MEDIUM,                                      "not a device: R1"),
    ("commented_subckt.spice", MEDIUM,                                      "only a commented one"),
    ("pair_lvs.spice",         Size("pair", "pfet_01v8_lvt", 8.0, 0.5, 4, 1), "not a p-channel device"),
    ("pair_lvs.spice",         Size("guard_ring", "nfet_01v8", 8.0, 0.5, 4), "not d g s body"),
])
def test_bad_netlist_is_refused(case, size, message):
    with pytest.raises(netlist.NetlistError, match=re.escape(message)):
        netlist.cell_netlist((CASES / case).read_text(), "pair_medium", size, "pair.sch")


# ----------------------------------------------------------------------------
# xschem faults
# ----------------------------------------------------------------------------

def with_stand_in(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "xschem").symlink_to(CASES / script)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_missing_xschem_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert run(tmp_path / "out", "pair_small") == 1
    assert "xschem is not on PATH" in capsys.readouterr().err


@pytest.mark.parametrize("script, message", [
    ("xschem_fails",      "xschem exited with 3"),
    ("xschem_silent",     "xschem wrote no netlist"),
    ("xschem_plain_deck", "only a commented one"),
])
def test_xschem_fault_fails(tmp_path, monkeypatch, capsys, script, message):
    with_stand_in(tmp_path, monkeypatch, script)
    assert run(tmp_path / "out", "pair_small") == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out" / "pair_small.spice").exists()
