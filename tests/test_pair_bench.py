# ----------------------------------------------------------------------------
# test_pair_bench.py : sign and scale of the pair offset bench
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

import benchrun
from benchrun import CELLS, ROOT, BenchError

# ----------------------------------------------------------------------------
# Limits and set-up of the hand check
# ----------------------------------------------------------------------------

CASES       = Path(__file__).resolve().parent / "cases"
LIMIT_UV    = 100.0
SOURCE_OHMS = 1000.0

TAIL_AMPS = {
    "pair_small":       20e-6,
    "pair_medium":      40e-6,
    "pair_large":       40e-6,
    "pair_pfet_medium": 40e-6,
    "pair_short":       20e-6,
    "pair_pfet_std":    40e-6,
}

# A resistor in the source lead of device A lowers its gate drive by I*R, so
# the gate of an nfet A must rise and the gate of a pfet A must fall.
SIGN = {
    "pair_small":       +1,
    "pair_pfet_medium": -1,
    "pair_pfet_std":    -1,
}

UNTOUCHED = [cell for cell in CELLS if cell not in SIGN]


def expected_shift_uv(cell):
    return SIGN[cell] * TAIL_AMPS[cell] / 2 * SOURCE_OHMS * 1e6


# ----------------------------------------------------------------------------
# Runs, once for the module
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cells_text():
    try:
        folder = benchrun.write_reference_netlists(CELLS)
    except BenchError as error:
        pytest.fail(str(error))
    return "\n".join((folder / f"{cell}.spice").read_text() for cell in CELLS)


@pytest.fixture(scope="module")
def schematic(cells_text):
    offsets, _ = benchrun.run_bench("schematic", cells_text)
    return offsets


@pytest.fixture(scope="module")
def resistor(cells_text):
    text = cells_text
    for cell in SIGN:
        text = benchrun.with_source_resistor(text, cell, SOURCE_OHMS)
    offsets, _ = benchrun.run_bench("source_resistor", text)
    return offsets


# ----------------------------------------------------------------------------
# Schematic figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_schematic_offset_within_limit(schematic, cell):
    assert abs(schematic[cell]) <= LIMIT_UV, f"{cell}: {schematic[cell]} uV"


# ----------------------------------------------------------------------------
# Source resistor shifts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", SIGN)
def test_source_resistor_shift(schematic, resistor, cell):
    shift, expected = resistor[cell] - schematic[cell], expected_shift_uv(cell)
    ratio = benchrun.shift_ratio(shift, expected)
    assert 0.8 <= ratio <= 1.6, f"{cell}: shift {shift:.1f} uV against I*R {expected:.1f} uV (ratio {ratio:.3f})"


@pytest.mark.parametrize("cell", UNTOUCHED)
def test_untouched_cells_hold(resistor, cell):
    assert abs(resistor[cell]) <= LIMIT_UV, f"{cell}: {resistor[cell]} uV"


# ----------------------------------------------------------------------------
# Shift acceptance
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("ratio, holds", [
    (1.0,   True),
    (0.81,  True),
    (1.59,  True),
    (0.79,  False),
    (1.61,  False),
    (0.0,   False),
    (-1.0,  False),
])
def test_shift_acceptance(sign, ratio, holds):
    expected = sign * 10000.0
    assert benchrun.shift_holds(ratio * expected, expected) is holds


def test_shift_against_zero_expectation_fails():
    with pytest.raises(BenchError):
        benchrun.shift_holds(5.0, 0.0)


# ----------------------------------------------------------------------------
# Log parser
# ----------------------------------------------------------------------------

def test_parser_reads_six_lines_in_cell_order():
    offsets = benchrun.parse_offsets((CASES / "pair_log_good.txt").read_text())
    assert offsets == {
        "pair_small":       -3.6382e-07,
        "pair_medium":      12.5,
        "pair_large":       -0.75,
        "pair_pfet_medium": 1.45517e-06,
        "pair_short":       4.2,
        "pair_pfet_std":    -8.25,
    }


@pytest.mark.parametrize("case, says", [
    ("pair_log_missing.txt", "no line"),
    ("pair_log_garbled.txt", "garbled"),
    ("pair_log_unset.txt",   "garbled"),
    ("pair_log_nan.txt",     "garbled"),
    ("pair_log_three.txt",   "3 lines"),
    ("pair_log_five.txt",    "5 lines"),
    ("pair_log_seven.txt",   "7 lines"),
])
def test_parser_refuses(case, says):
    with pytest.raises(BenchError, match=says):
        benchrun.parse_offsets((CASES / case).read_text())


def test_log_faults_found():
    faults = benchrun.log_faults((CASES / "pair_log_aborted.txt").read_text())
    assert any("aborted" in line for line in faults)


def test_clean_log_has_no_fault():
    assert benchrun.log_faults((CASES / "pair_log_good.txt").read_text()) == []


# ----------------------------------------------------------------------------
# Netlist edit
# ----------------------------------------------------------------------------

def test_source_resistor_moves_device_a_only():
    text = (CASES / "pair_cells.spice").read_text()
    edited = benchrun.with_source_resistor(text, "pair_small", 1000.0)
    lines = edited.splitlines()
    assert "XMA outp inp source_a body sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=4 m=1" in lines
    assert "XMB outn inn source body sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=4 m=1" in lines
    assert lines.count("Rsource_a source_a source 1000") == 1
    assert "XMA outp inp source body sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=4 m=1" in lines


def test_source_resistor_joins_continuation_lines():
    text = (CASES / "pair_cells.spice").read_text()
    edited = benchrun.with_source_resistor(text, "pair_split", 1000.0)
    assert edited.count("source_a body") == 2


@pytest.mark.parametrize("cell, says", [
    ("pair_nogate", "gate on inp"),
    ("pair_open",   "no closed subcircuit"),
    ("pair_absent", "no closed subcircuit"),
    ("pair_moved",  "not on the port source"),
])
def test_source_resistor_refuses(cell, says):
    text = (CASES / "pair_cells.spice").read_text()
    with pytest.raises(BenchError, match=says):
        benchrun.with_source_resistor(text, cell, 1000.0)


# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------

def test_run_without_a_cell_fails(cells_text):
    text = benchrun.without_subcircuit(cells_text, "pair_large")
    with pytest.raises(BenchError, match="ngspice"):
        benchrun.run_bench("missing_cell", text)
