# ----------------------------------------------------------------------------
# test_wiring.py : wiring capacitance balance of matched nets
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gribo import wiring
from gribo.sizes import read_sizes

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "wiring"
FIXTURES = ROOT / "tests" / "fixtures" / "wiring"
FF       = 1e-15

# Primitives that draw matched nets on metal 2 rails
MATCHED_PRIMITIVES = ("pair", "mirror", "cascode_mirror")

# pair_medium as extracted at caae146, in fF
PAIR_MEDIUM = {"outp": 5.686, "outn": 4.617, "inp": 3.718, "inn": 3.972}

# Capacitors of the pair_medium fixture on outp and outn, written out for each
# net at the other terminal (four of each value), in fF
OUTPUT_HAND_SUMS = {
    "outp": {"body": 4 * 0.138178, "inn": 4 * 0.0017075, "inp": 4 * 0.0811075,
             "outn": 4 * 0.493325, "source": 4 * 0.7072},
    "outn": {"body": 4 * 0.312018, "inn": 4 * 0.07545,   "inp": 4 * 0.0071125,
             "outp": 4 * 0.493325, "source": 4 * 0.266428},
}


def run(*cells, extracted=CASES, groups=CASES):
    return wiring.main(["--extracted", str(extracted), "--groups", str(groups), *cells])


def capacitance(path, cell):
    return wiring.wiring_capacitance(Path(path).read_text(), cell)


def one_capacitor(value):
    return f".subckt probe a b\nC0 a b {value}\n.ends probe\n"


# ----------------------------------------------------------------------------
# Extracted pair_medium
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("net", PAIR_MEDIUM)
def test_pair_medium_capacitance(net):
    totals = capacitance(FIXTURES / "pair_medium.spice", "pair_medium")
    assert totals[net] == pytest.approx(PAIR_MEDIUM[net] * FF, abs=1e-18)


@pytest.mark.parametrize("net", OUTPUT_HAND_SUMS)
def test_pair_medium_outputs_against_hand_sums(net):
    totals = capacitance(FIXTURES / "pair_medium.spice", "pair_medium")
    assert totals[net] == pytest.approx(sum(OUTPUT_HAND_SUMS[net].values()) * FF, abs=1e-18)


@pytest.mark.parametrize("pair, percent", [
    (("outp", "outn"), 18.8),
    (("inp",  "inn"),  6.4),
])
def test_pair_medium_differences(pair, percent):
    totals = capacitance(FIXTURES / "pair_medium.spice", "pair_medium")
    [(_, _, _, _, found, within)] = wiring.judge([pair], totals)
    assert found == pytest.approx(percent, abs=0.05)
    assert not within


def test_pair_medium_fails_on_both_pairs(capsys):
    assert run("pair_medium", extracted=FIXTURES) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[1:3] for line in lines] == [["inp", "inn"], ["outp", "outn"]]
    assert all(line.endswith("over 5 %") for line in lines)


# ----------------------------------------------------------------------------
# Hand-summed case
# ----------------------------------------------------------------------------

def test_hand_case_sums():
    totals = capacitance(CASES / "pair_hand.spice", "pair_hand")
    assert totals["inp"] == pytest.approx(1.75 * FF, abs=1e-21)
    assert totals["inn"] == pytest.approx(1.80 * FF, abs=1e-21)
    assert totals["body"] == pytest.approx(2.70 * FF, abs=1e-21)
    assert totals["source"] == pytest.approx(0.35 * FF, abs=1e-21)
    assert "outp" not in totals


def test_hand_case_passes(capsys):
    assert run("pair_hand") == 0
    assert capsys.readouterr().out.split() == ["pair_hand", "inp", "inn", "1.750", "fF", "1.800", "fF",
                                               "2.78", "%", "ok"]


@pytest.mark.parametrize("value, farads", [
    ("4.28325e-16", 4.28325e-16),
    ("1.9733f",     1.9733e-15),
    ("1.9733fF",    1.9733e-15),
    ("0.3p",        0.3e-12),
    ("0.3PF",       0.3e-12),
    ("2F",          2e-15),
    (".5f",         0.5e-15),
    ("1meg",        1e6),
    ("0",           0.0),
])
def test_capacitor_values(value, farads):
    assert wiring.wiring_capacitance(one_capacitor(value), "probe")["a"] == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("value", ["1.2fx", "1,2f", "nan", "inf", "f", "1e", "1.2e-15.0", "--1f"])
def test_capacitor_value_not_a_number_fails(value):
    with pytest.raises(wiring.WiringError, match="not a number"):
        wiring.wiring_capacitance(one_capacitor(value), "probe")


# ----------------------------------------------------------------------------
# Limit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, within", [
    (100.0, 94.99, False),
    (94.99, 100.0, False),
    (100.0, 95.01, True),
    (95.01, 100.0, True),
    (100.0, 100.0, True),
])
def test_limit_in_both_orders(first, second, within):
    [row] = wiring.judge([("a", "b")], {"a": first * FF, "b": second * FF})
    assert row[5] is within


def test_limit_pairs_through_the_command(capsys):
    assert run("pair_edge") == 1
    rows = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert [(row[1], row[2], row[7], " ".join(row[9:])) for row in rows] == [
        ("inp",  "inn",  "5.01", "over 5 %"),
        ("inn",  "inp",  "5.01", "over 5 %"),
        ("outp", "outn", "4.99", "ok"),
        ("outn", "outp", "4.99", "ok"),
    ]


def test_lines_are_aligned(capsys):
    assert run("pair_hand", "pair_edge") == 1
    lines = capsys.readouterr().out.splitlines()
    assert len({line.index(" fF") for line in lines}) == 1
    assert len({line.rindex(" %  ") for line in lines}) == 1


# ----------------------------------------------------------------------------
# Groups file
# ----------------------------------------------------------------------------

def test_noted_cell_prints_its_note(capsys):
    assert run("pair_hand", groups=CASES / "noted") == 0
    assert capsys.readouterr().out == ("pair_hand  not compared: the reference net is also the common gate, "
                                       "so its load differs by design\n")


@pytest.mark.parametrize("folder, message", [
    ("garbled",    "is not JSON"),
    ("no_key",     "has no key wiring"),
    ("same_net",   "not two distinct nets: ['inp', 'inp']"),
    ("three_nets", "not two distinct nets: ['inp', 'inn', 'outp']"),
    ("unnoted",    "lists no wiring pair and gives no wiring_note"),
])
def test_bad_groups_file_fails(capsys, folder, message):
    assert run("pair_hand", groups=CASES / folder) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("gribo wiring: the groups file ")
    assert message in captured.err
    assert captured.out == ""


def test_missing_groups_file_fails(tmp_path, capsys):
    assert run("pair_hand", groups=tmp_path) == 1
    assert capsys.readouterr().err == f"gribo wiring: the groups file {tmp_path / 'pair_hand.groups.json'} is missing\n"


def test_net_without_capacitor_fails(capsys):
    assert run("pair_hand", groups=CASES / "bare_net") == 1
    assert "the net outp has no capacitor" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path, capsys):
    assert run("pair_hand", extracted=tmp_path) == 1
    assert capsys.readouterr().err == f"gribo wiring: the extracted netlist {tmp_path / 'pair_hand.spice'} is missing\n"


@pytest.mark.parametrize("folder, message", [
    ("garbled_value", "the capacitor value is not a number: Cw1 inn__n0 body 1.2fx"),
    ("word_count",    "the capacitor line can't be read: Cw1 inn__n0 1.2f"),
    ("negative",      "the capacitor value is negative: Cw1 inn__n0 body -1.2f"),
    ("wrong_subckt",  "no subcircuit pair_hand"),
    ("two_subckt",    "2 subcircuits pair_hand, not one"),
    ("unclosed",      "the subcircuit pair_hand is never closed by .ends"),
])
def test_bad_netlist_fails(capsys, folder, message):
    assert run("pair_hand", extracted=CASES / folder) == 1
    captured = capsys.readouterr()
    assert captured.err == f"gribo wiring: {CASES / folder / 'pair_hand.spice'}: {message}\n"
    assert captured.out == ""


def test_a_cell_is_required(capsys):
    assert wiring.main(["--extracted", str(CASES), "--groups", str(CASES)]) == 2
    assert "CELL" in capsys.readouterr().err


def test_command_is_registered():
    result = subprocess.run([sys.executable, "-m", "gribo.cli", "wiring",
                             "--extracted", str(CASES), "--groups", str(CASES), "pair_hand"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.endswith("ok\n")


# ----------------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------------

@pytest.mark.build
def test_built_cells_are_balanced():
    cells = [cell for cell, size in read_sizes(ROOT / "layout" / "sizes.toml").items()
             if size.primitive in MATCHED_PRIMITIVES]
    assert cells, "no pair or mirror in layout/sizes.toml"
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")

    extract = subprocess.run(["signoff", "extract", "signoff/primitives.toml", *cells],
                             cwd=ROOT, capture_output=True, text=True)
    assert extract.returncode == 0, extract.stdout + extract.stderr

    check = subprocess.run([sys.executable, "-m", "gribo.cli", "wiring",
                            "--extracted", "build/extracted", "--groups", "build/tcl", *cells],
                           cwd=ROOT, capture_output=True, text=True)
    assert check.returncode == 0, check.stdout + check.stderr
