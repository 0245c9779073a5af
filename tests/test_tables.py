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


# ----------------------------------------------------------------------------
# Mirror tables
# ----------------------------------------------------------------------------

MIRROR = {"primitive": "mirror", "device": "nfet_01v8", "w": 4.0, "l": 1.0, "nf": 4, "ratio": 2, "rows": 1}


def test_mirror_gate_area_counts_every_device():
    assert tables.gate_area(MIRROR) == pytest.approx(12.0)
    assert tables.gate_area(MIRROR | {"primitive": "cascode_mirror"}) == pytest.approx(24.0)
    assert tables.gate_area(MIRROR | {"primitive": "pair"}) == pytest.approx(4.0)


def test_mirror_sizes_table_gives_ratio_and_rows():
    text = tables.sizes_table({"mirror_medium": MIRROR}, {"mirror_medium.area_um2": 152.17}, "mirror")
    assert "| 1:2 " in text and "| 12  " in text and "152.2" in text


def test_margin_table_needs_four_margins_a_cell():
    text = tables.margin_table([100.4, 101.0, 250.6, 99.5], ("cascode_small",))
    assert "| 100 " in text and "| 251 " in text
    with pytest.raises(tables.TableError, match="3 margins, not 4"):
        tables.margin_table([1.0, 2.0, 3.0], ("cascode_small",))


def test_hand_table_compares_the_drop_with_the_hand_figure():
    # (gm + gmbs) R = 0.25 gives a drop of 20 %; the run shows 19 %
    plain = {"out_current_a": 20e-6, "op_gm": 200e-6, "op_gmbs": 50e-6}
    text = tables.hand_table(plain, {"out_current_a": 16.2e-6}, 1000.0)
    assert "| 19.00 " in text and "| 20.00 " in text and "-5.0 %" in text


@pytest.mark.parametrize("plain", [
    {"out_current_a": 0.0,   "op_gm": 200e-6, "op_gmbs": 50e-6},
    {"out_current_a": 20e-6, "op_gm": 0.0,    "op_gmbs": 50e-6},
    {"out_current_a": 20e-6, "op_gm": 200e-6, "op_gmbs": -1e-6},
])
def test_hand_table_refuses_an_unusable_operating_point(plain):
    with pytest.raises(tables.TableError, match="operating point can't be used"):
        tables.hand_table(plain, {"out_current_a": 16e-6}, 1000.0)


def test_wiring_table_needs_the_extracted_netlist(tmp_path):
    (tmp_path / "build" / "tcl").mkdir(parents=True)
    (tmp_path / "build" / "tcl" / "pair_test.groups.json").write_text('{"wiring": [["inp", "inn"]]}')
    sizes = {"pair_test": {"primitive": "pair"}}
    with pytest.raises(tables.TableError, match="pair_test.spice is missing"):
        tables.wiring_table(tmp_path, sizes)


def test_wiring_table_reads_the_fixture_pair(tmp_path):
    (tmp_path / "build" / "tcl").mkdir(parents=True)
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "tcl" / "pair_medium.groups.json").write_text('{"wiring": [["inp", "inn"]]}')
    fixture = ROOT / "tests" / "fixtures" / "wiring" / "pair_medium.spice"
    (tmp_path / "build" / "extracted" / "pair_medium.spice").write_text(fixture.read_text())
    text = tables.wiring_table(tmp_path, {"pair_medium": {"primitive": "pair"}})
    assert "3.718, 3.972" in text and "6.40 %" in text


def test_check_tables_need_the_groups_file(tmp_path):
    with pytest.raises(tables.TableError, match="pair_small: groups file .* is missing"):
        tables.check_tables(tmp_path, {"pair_small": {"primitive": "pair"}})


@pytest.mark.build
def test_check_tables_refuse_a_failing_cell(tmp_path):
    groups = tmp_path / "build" / "tcl"
    groups.mkdir(parents=True)
    (groups / "pair_small.groups.json").write_text(
        '{"cell": "pair_small", "sets": [{"name": "p", "groups": '
        '[{"name": "A", "drain": "nowhere", "gate": "g"}]}]}')
    built = ROOT / "build" / "gds" / "pair_small.gds"
    (tmp_path / "build" / "gds").mkdir()
    (tmp_path / "build" / "gds" / "pair_small.gds").write_bytes(built.read_bytes())
    with pytest.raises(tables.TableError, match="pair_small: the checker fails"):
        tables.check_tables(tmp_path, {"pair_small": {"primitive": "pair"}})
