# ----------------------------------------------------------------------------
# test_tables.py : readers of the datasheet table generator
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tables"

spec = importlib.util.spec_from_file_location("tables", ROOT / "doc" / "tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

ROW   = "tub_body_transconductance"
CELLS = tables.BENCH_CELLS[ROW]


def test_values_read_by_point_in_print_order():
    table = tables.read_values(CASES / "values_good.csv", ROW)
    assert len(table) == 9
    assert table[("tt", "-40")] == dict(zip(CELLS, (0.101, 0.102, 0.103, 0.104, 0.105, 0.106)))
    assert table[("ff", "125")]["tub_p_large"] == pytest.approx(0.154)


@pytest.mark.parametrize("case, says", [
    ("values_five.csv",       "5 values of tub_body_transconductance at ff 125 C, not 6"),
    ("values_no_ff_125.csv",  "no value of tub_body_transconductance at ff 125 C"),
    ("values_garbled.csv",    "value 'nan0' is not a number"),
    ("values_bad_point.csv",  "point 'corner tt at 27' can't be read"),
    ("values_no_header.csv",  "does not start with the header"),
    ("values_missing.csv",    "is missing"),
])
def test_values_refused(case, says):
    with pytest.raises(tables.TableError, match=says):
        tables.read_values(CASES / case, ROW)


def test_row_without_values_is_refused():
    with pytest.raises(tables.TableError, match="no value of pair_systematic_offset at tt -40 C"):
        tables.read_values(CASES / "values_good.csv", "pair_systematic_offset")


def test_log_figures_read_in_order():
    values = tables.read_log_figures(CASES / "op_log_good.txt", "op_gmb_ratio", 6)
    assert values[:2] == [0.13946, 0.184]
    assert tables.read_log_figures(CASES / "op_log_good.txt", "gmb_ratio", 6) == values


@pytest.mark.parametrize("case, says", [
    ("op_log_five.txt",    "5 lines 'op_gmb_ratio = number', not 6"),
    ("op_log_garbled.txt", "op_gmb_ratio = 0.184x is not a number"),
    ("op_log_missing.txt", "is missing"),
])
def test_log_figures_refused(case, says):
    with pytest.raises(tables.TableError, match=says):
        tables.read_log_figures(CASES / case, "op_gmb_ratio", 6)


def test_op_table_gives_the_signed_difference():
    text = tables.op_table([0.22, 0.18], [0.20, 0.20], ("a", "b"))
    assert "+10.00 %" in text and "-10.00 %" in text


def test_op_table_refuses_a_zero_operating_point():
    with pytest.raises(tables.TableError, match="gmbs/gm is zero"):
        tables.op_table([0.2], [0.0], ("a",))


def test_sizes_table_needs_every_area():
    sizes = {"guard_small": {"primitive": "guard_ring", "device": "nfet_01v8", "w": 2.0, "l": 0.5, "nf": 2}}
    assert "21.8" in tables.sizes_table(sizes, {"guard_small.area_um2": 21.773}, "guard_ring")
    with pytest.raises(tables.TableError, match="no figure guard_small.area_um2"):
        tables.sizes_table(sizes, {}, "guard_ring")
    with pytest.raises(tables.TableError, match="no isolated well cell"):
        tables.sizes_table(sizes, {}, "isolated_well")


def test_garbled_report_is_refused():
    with pytest.raises(tables.TableError, match="is garbled"):
        tables.read_report(CASES / "values_good.csv")


def test_report_without_figures_is_refused():
    with pytest.raises(tables.TableError, match="has no figures"):
        tables.read_report(CASES / "report_no_figures.json")
