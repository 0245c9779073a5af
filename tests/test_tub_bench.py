# ----------------------------------------------------------------------------
# test_tub_bench.py : tub bench against the schematic operating point
# ----------------------------------------------------------------------------

import os
import shutil
from pathlib import Path

import pytest

import benchrun
from benchrun import ROOT, BenchError
from gribo import gmbstudy
from gribo.gmid import Tables

# ----------------------------------------------------------------------------
# Cells, limits and set-up of the hand check
# ----------------------------------------------------------------------------

CASES  = Path(__file__).resolve().parent / "cases"
CONFIG = CASES / "tub_op.toml"
BENCH  = "tub_op"
LIMIT  = 0.10

# Deck order, which is also the order of the printed figures
CELLS = ("tub_n_small", "tub_n_medium", "tub_n_large",
         "tub_p_small", "tub_p_medium", "tub_p_large")

# This variable can name other netlists, such as stand-ins. Without it the
# reference netlists are written afresh.
NETLISTS_VARIABLE = "GRIBO_TUB_NETLISTS"


def figures(text):
    return (benchrun.parse_figures(text, "gmb_ratio", CELLS),
            benchrun.parse_figures(text, "op_gmb_ratio", CELLS))


# ----------------------------------------------------------------------------
# Runs, once for the module
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlists():
    if folder := os.environ.get(NETLISTS_VARIABLE):
        folder = (ROOT / folder).resolve()
    else:
        try:
            folder = benchrun.write_reference_netlists(CELLS)
        except BenchError as error:
            pytest.fail(str(error))

    if missing := [cell for cell in CELLS if not (folder / f"{cell}.spice").is_file()]:
        pytest.fail(f"netlists missing in {folder}: {', '.join(missing)}")
    return folder


@pytest.fixture(scope="module")
def schematic(netlists):
    return benchrun.run_signoff_sim(CONFIG, BENCH, "tub_op", defines=[f"netlists={netlists}"])


# ----------------------------------------------------------------------------
# Schematic figures at tt and 27 C
# ----------------------------------------------------------------------------

@pytest.mark.build
@pytest.mark.parametrize("cell", CELLS)
def test_bench_agrees_with_operating_point(schematic, cell):
    bench, operating = figures(schematic)
    error = benchrun.relative_error(bench[cell], operating[cell])
    assert benchrun.agrees(bench[cell], operating[cell], LIMIT), \
        f"{cell}: gmb_ratio {bench[cell]} against gmbs/gm {operating[cell]} ({100*error:.1f} %)"


@pytest.mark.build
@pytest.mark.parametrize("cell", CELLS)
def test_gmid_table_agrees_with_bench(schematic, cell):
    bench, _ = figures(schematic)
    table = gmbstudy.tub_figure(Tables(ROOT / "build" / "gmid"), ROOT / "layout" / "sizes.toml", cell)
    error = benchrun.relative_error(table, bench[cell])
    assert benchrun.agrees(table, bench[cell], LIMIT), \
        f"{cell}: gm/ID table {table:.4f} against gmb_ratio {bench[cell]} ({100*error:.1f} %)"


@pytest.mark.build
@pytest.mark.parametrize("cell", CELLS)
def test_device_saturated(schematic, cell):
    margin = benchrun.parse_figures(schematic, "sat_margin_mv", CELLS)[cell]
    assert margin > 0, f"{cell}: V_DS is {-margin} mV under V_DSAT"


@pytest.mark.build
def test_swapped_gate_and_body_void_the_run(netlists):
    folder = benchrun.SIMS / "tub_swapped_netlists"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for cell in CELLS:
        shutil.copy(netlists / f"{cell}.spice", folder)
    shutil.copy(CASES / "tub_n_medium_swapped.spice", folder / "tub_n_medium.spice")

    # The forced current can't be reached through the well, so the run is voided
    with pytest.raises(BenchError, match="ngspice"):
        benchrun.run_signoff_sim(CONFIG, BENCH, "tub_swapped", defines=[f"netlists={folder}"])


# ----------------------------------------------------------------------------
# Agreement check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reference", [0.2, -0.2])
@pytest.mark.parametrize("factor, holds", [
    (1.0,   True),
    (1.099, True),
    (0.901, True),
    (1.101, False),
    (0.899, False),
    (2.0,   False),
    (0.5,   False),
    (-1.0,  False),
])
def test_agreement(reference, factor, holds):
    assert benchrun.agrees(factor * reference, reference, LIMIT) is holds


@pytest.mark.parametrize("value, reference", [
    (0.2,          0.0),
    (0.2,          float("nan")),
    (float("nan"), 0.2),
    (0.2,          float("inf")),
])
def test_agreement_refuses(value, reference):
    with pytest.raises(BenchError):
        benchrun.relative_error(value, reference)


@pytest.mark.parametrize("first, second, worst", [
    (1.05, 1.12, "tub_p_large"),
    (1.12, 1.05, "tub_n_small"),
    (0.95, 0.88, "tub_p_large"),
    (0.88, 0.95, "tub_n_small"),
])
def test_worst_disagreement_either_order(first, second, worst):
    references = {"tub_n_small": 0.2, "tub_p_large": 0.25}
    bench = {"tub_n_small": first * 0.2, "tub_p_large": second * 0.25}
    cell, error = benchrun.worst_disagreement(bench, references)
    assert cell == worst
    assert error == pytest.approx(0.12)


@pytest.mark.parametrize("bench, references", [
    ({},                   {}),
    ({"tub_n_small": 0.2}, {"tub_p_large": 0.2}),
    ({"tub_n_small": 0.2}, {"tub_n_small": 0.2, "tub_p_large": 0.2}),
])
def test_worst_disagreement_refuses(bench, references):
    with pytest.raises(BenchError):
        benchrun.worst_disagreement(bench, references)


# ----------------------------------------------------------------------------
# Log parser
# ----------------------------------------------------------------------------

def test_parser_reads_both_figures_in_cell_order():
    bench, operating = figures((CASES / "tub_log_good.txt").read_text())
    assert list(bench) == list(CELLS)
    assert bench["tub_n_small"] == 0.13945
    assert bench["tub_p_large"] == 0.254496
    assert operating["tub_n_medium"] == 0.1835
    assert operating["tub_n_large"] == 0.195077


def test_good_log_agrees_and_has_no_fault():
    text = (CASES / "tub_log_good.txt").read_text()
    cell, error = benchrun.worst_disagreement(*figures(text))
    assert (cell, round(error, 4)) == ("tub_n_small", 0.0046)
    assert benchrun.log_faults(text) == []


@pytest.mark.parametrize("case, says", [
    ("tub_log_missing.txt", "no line 'op_gmb_ratio"),
    ("tub_log_garbled.txt", "garbled"),
    ("tub_log_unset.txt",   "garbled"),
    ("tub_log_nan.txt",     "garbled"),
    ("tub_log_five.txt",    "5 lines 'gmb_ratio"),
    ("tub_log_seven.txt",   "7 lines 'gmb_ratio"),
])
def test_parser_refuses(case, says):
    with pytest.raises(BenchError, match=says):
        figures((CASES / case).read_text())


@pytest.mark.parametrize("count", [0, 2])
def test_run_log_count(tmp_path, count):
    for corner in ("tt", "ss")[:count]:
        (tmp_path / "spec" / BENCH / corner).mkdir(parents=True)
        (tmp_path / "spec" / BENCH / corner / "run.log").write_text("")
    with pytest.raises(BenchError, match=f"{count} run logs"):
        benchrun.run_log(tmp_path, BENCH)


def test_unset_log_reports_fault():
    faults = benchrun.log_faults((CASES / "tub_log_unset.txt").read_text())
    assert any("can't evaluate" in line.lower() for line in faults)
