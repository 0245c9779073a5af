# ----------------------------------------------------------------------------
# test_tables.py : readers of the datasheet table generator
# ----------------------------------------------------------------------------

import importlib.util
import json
import shutil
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


# ----------------------------------------------------------------------------
# Cascode and moved-copy tables
# ----------------------------------------------------------------------------

CASCODE_ROW = "cascode_mirror_ratio_error"
CASCODES    = tables.BENCH_CELLS[CASCODE_ROW]
POINTS      = ["tt -40 C", "tt 27 C", "tt 125 C", "ss -40 C", "ss 27 C", "ss 125 C",
               "ff -40 C", "ff 27 C", "ff 125 C"]


def rows_of(text):
    return [[cell.strip() for cell in line.split("|")[1:-1]] for line in text.splitlines()
            if line.startswith("|")]


def run_folders(tmp_path, prefix, suffix="", point=None, case=None):
    """Point folders as signoff leaves them, each run.log copied from PREFIX_POINT.txt.
    The log of point is taken from case instead, or left out where case is None."""
    for corner, temperature in tables.POINTS:
        name = f"{corner}_temp_{temperature}"
        if name == point and case is None:
            continue
        folder = tmp_path / prefix / f"{name}{suffix}"
        folder.mkdir(parents=True)
        shutil.copy(CASES / (case if name == point else f"{prefix}_{name}.txt"), folder / "run.log")
    return tmp_path / prefix


@pytest.fixture
def moved_runs(tmp_path):
    return run_folders(tmp_path, "mirror_moved")


@pytest.fixture
def margin_runs(tmp_path):
    return run_folders(tmp_path, "margin_log", ".0")


def test_cascode_columns_are_cell_and_output_in_print_order():
    columns = tables.bench_columns(CASCODE_ROW)
    assert len(columns) == 15
    assert columns[:4] == (("cascode_small", "in"), ("cascode_small", "rail"), ("cascode_small", "mid"),
                           ("cascode_medium", "in"))
    assert columns[-1] == ("cascode_pfet_std", "mid")
    assert tables.bench_columns(ROW) == CELLS


def test_cascode_error_table_has_a_line_a_copy_and_a_column_a_point(tmp_path):
    values = [round(-3.0 + 0.25 * k, 2) for k in range(15)]
    table = tables.read_copies(cascode_logs(tmp_path, values), CASCODE_ROW, "ratio_error_pct")
    rows = rows_of(tables.copy_table(table, tables.bench_columns(CASCODE_ROW), 4))
    assert rows[0] == ["Cell", "Output"] + POINTS
    assert len(rows) == 16
    assert rows[1] == ["``cascode_small``", "at ``in``"] + ["-3.0000"] * 9
    assert rows[11] == ["``cascode_pfet_medium``", "0.4 V from rail"] + ["-0.5000"] * 9
    assert rows[15] == ["``cascode_pfet_std``", "mid-supply"] + ["0.5000"] * 9


@pytest.mark.parametrize("value, digits, text", [
    (-3.87579e-11, 4, "0.0000"),
    (-0.00006,     4, "-0.0001"),
    (-0.4,         0, "0"),
    (-0.6,         0, "-1"),
])
def test_number_drops_the_sign_of_a_rounded_zero(value, digits, text):
    assert tables.number(value, digits) == text


def test_moved_errors_read_from_every_point(moved_runs):
    table = tables.read_moved(moved_runs)
    assert len(table) == 9 and all(len(values) == 8 for values in table.values())
    assert table[("tt", "27")][("mirror_small", "rail")] == pytest.approx(-4.7021)
    assert table[("ss", "-40")][("mirror_medium", "mid")] == pytest.approx(1.1702)
    assert table[("ff", "125")][("mirror_pfet_medium", "mid")] == pytest.approx(5.0467)


def test_moved_table_gives_two_decimals(moved_runs):
    rows = rows_of(tables.copy_table(tables.read_moved(moved_runs), tables.MOVED_COLUMNS, 2))
    assert rows[0] == ["Cell", "Output"] + POINTS
    assert len(rows) == 9
    assert rows[1] == ["``mirror_small``", "0.4 V from rail", "-5.08", "-4.70", "-4.54", "-5.24", "-4.87",
                       "-4.73", "-4.91", "-4.53", "-4.34"]
    assert rows[8] == ["``mirror_pfet_medium``", "mid-supply", "0.99", "1.86", "3.63", "0.66", "1.46",
                       "2.81", "1.34", "2.37", "5.05"]


@pytest.mark.parametrize("case, says", [
    (None,                       "no run log at tt 27 C"),
    ("mirror_moved_seven.txt",   "7 lines 'ratio_error_moved_pct = number', not 8"),
    ("mirror_moved_nine.txt",    "9 lines 'ratio_error_moved_pct = number', not 8"),
    ("mirror_moved_garbled.txt", "ratio_error_moved_pct = 0.92.64 is not a number"),
    ("mirror_moved_unit.txt",    "line can't be read: ratio_error_moved_pct = 0.9264 %"),
])
def test_moved_errors_refused(tmp_path, case, says):
    runs = run_folders(tmp_path, "mirror_moved", point="tt_temp_27", case=case)
    with pytest.raises(tables.TableError, match=says):
        tables.read_moved(runs)


def test_run_folders_of_the_other_command_are_refused(moved_runs, margin_runs):
    # signoff run names a point tt_temp_-40, signoff sim tt_temp_-40.0
    with pytest.raises(tables.TableError, match=r"no run log at tt -40 C \(tt_temp_-40\)"):
        tables.read_moved(margin_runs)
    with pytest.raises(tables.TableError, match=r"no run log at tt -40 C \(tt_temp_-40\.0\)"):
        tables.read_margins(moved_runs)


@pytest.mark.parametrize("margins, weakest", [
    ([100.0, 200.0, 300.0, 400.0], ("M1", 100.0)),
    ([400.0, 300.0, 200.0, 100.0], ("M4", 100.0)),
    ([172.2, 172.1, 300.0, 300.0], ("M2", 172.1)),
    ([172.1, 172.2, 300.0, 300.0], ("M1", 172.1)),
    ([150.0, 150.0, 300.0, 300.0], ("M1", 150.0)),
    ([300.0, 120.0, 120.0, 300.0], ("M2", 120.0)),
    ([-40.1, 172.2, -40.2, 502.0], ("M3", -40.2)),
])
def test_weakest_margin_names_the_first_device_of_a_tie(margins, weakest):
    assert tables.weakest_margin(margins) == weakest


def test_margins_read_from_every_point(margin_runs):
    table = tables.read_margins(margin_runs)
    assert len(table) == 9 and all(len(values) == 20 for values in table.values())
    assert table[("ss", "-40")][:4] == [172.2, 172.2, 386.8, 386.8]
    assert table[("ff", "125")][14] == pytest.approx(-195.2)


def test_margin_table_gives_the_weakest_device_of_each_cell(margin_runs):
    rows = rows_of(tables.margin_table(tables.read_margins(margin_runs), CASCODES))
    assert rows == [
        ["Cell"] + POINTS,
        ["``cascode_small``", "205 (M1)", "191 (M1)", "169 (M1)", "172 (M1)", "160 (M1)", "142 (M1)",
         "231 (M1)", "215 (M1)", "190 (M1)"],
        ["``cascode_medium``", "202 (M1)", "187 (M1)", "165 (M1)", "168 (M1)", "157 (M1)", "138 (M1)",
         "228 (M1)", "212 (M1)", "187 (M1)"],
        ["``cascode_large``", "220 (M4)", "207 (M4)", "188 (M4)", "174 (M4)", "164 (M4)", "147 (M4)",
         "243 (M4)", "230 (M4)", "209 (M4)"],
        ["``cascode_pfet_medium``", "141 (M3)", "99 (M3)", "-108 (M3)", "103 (M3)", "63 (M3)", "-32 (M3)",
         "130 (M4)", "85 (M3)", "-195 (M3)"],
        ["``cascode_pfet_std``", "159 (M2)", "144 (M2)", "122 (M2)", "150 (M2)", "138 (M2)", "116 (M2)",
         "176 (M2)", "159 (M2)", "134 (M2)"],
    ]


@pytest.mark.parametrize("case, says", [
    (None,                       "no run log at ss -40 C"),
    ("margin_log_nineteen.txt",  "19 lines 'sat_margin_mv = number', not 20"),
    ("margin_log_twentyone.txt", "21 lines 'sat_margin_mv = number', not 20"),
    ("margin_log_garbled.txt",   "sat_margin_mv = 1O2.6 is not a number"),
])
def test_margins_refused(tmp_path, case, says):
    runs = run_folders(tmp_path, "margin_log", ".0", point="ss_temp_-40", case=case)
    with pytest.raises(tables.TableError, match=says):
        tables.read_margins(runs)


def test_margin_table_needs_every_point_and_four_margins_a_cell(margin_runs):
    points = tables.read_margins(margin_runs)
    with pytest.raises(tables.TableError, match="no margins at ff 125 C"):
        tables.margin_table({point: values for point, values in points.items() if point != ("ff", "125")},
                            CASCODES)
    with pytest.raises(tables.TableError, match="19 margins at tt -40 C, not 20"):
        tables.margin_table(points | {("tt", "-40"): points[("tt", "-40")][:19]}, CASCODES)


# ----------------------------------------------------------------------------
# Cascode copies from the run logs
# ----------------------------------------------------------------------------

def cascode_logs(tmp_path, values, point=None, line=None):
    """A run log at every point holding values, with point's log ending in line instead."""
    for corner, temperature in tables.POINTS:
        folder = tmp_path / "cascode" / f"{corner}_temp_{temperature}"
        folder.mkdir(parents=True)
        lines = [f"ratio_error_pct = {value}" for value in values]
        if point == f"{corner}_temp_{temperature}":
            lines = lines[:-1] + ([line] if line else [])
        (folder / "run.log").write_text("\n".join(["Circuit: * run"] + lines + [""]))
    return tmp_path / "cascode"


def test_cascode_copies_keep_repeated_values(tmp_path):
    values = [-3.87579e-11, -0.0849, 0.0237] * 5
    table = tables.read_copies(cascode_logs(tmp_path, values), CASCODE_ROW, "ratio_error_pct")
    assert len(table) == 9 and all(len(row) == 15 for row in table.values())
    assert table[("ss", "-40")][("cascode_small", "in")] == -3.87579e-11
    assert table[("ss", "-40")][("cascode_pfet_std", "in")] == -3.87579e-11
    assert table[("ff", "125")][("cascode_pfet_medium", "rail")] == -0.0849


@pytest.mark.parametrize("line, says", [
    (None,                        "14 lines 'ratio_error_pct = number', not 15"),
    ("ratio_error_pct = 1e-3",    None),
    ("ratio_error_pct = 0.0.237", "ratio_error_pct = 0.0.237 is not a number"),
])
def test_cascode_copies_count_and_garble(tmp_path, line, says):
    logs = cascode_logs(tmp_path, [0.01 * k for k in range(15)], "ff_temp_125", line)
    if says is None:
        assert tables.read_copies(logs, CASCODE_ROW, "ratio_error_pct")[("ff", "125")][("cascode_pfet_std", "mid")] == 1e-3
    else:
        with pytest.raises(tables.TableError, match=says):
            tables.read_copies(logs, CASCODE_ROW, "ratio_error_pct")


def test_cascode_copies_need_every_point(tmp_path):
    logs = cascode_logs(tmp_path, [0.01 * k for k in range(15)])
    shutil.rmtree(logs / "tt_temp_27")
    with pytest.raises(tables.TableError, match="no run log at tt 27 C"):
        tables.read_copies(logs, CASCODE_ROW, "ratio_error_pct")


def test_cascode_copies_refuse_one_over(tmp_path):
    logs = cascode_logs(tmp_path, [0.01 * k for k in range(16)])
    with pytest.raises(tables.TableError, match="16 lines 'ratio_error_pct = number', not 15"):
        tables.read_copies(logs, CASCODE_ROW, "ratio_error_pct")


def test_routes_table_lists_every_comparison(tmp_path):
    record = {"comparisons": [{"route": "ft", "what": "nfet_01v8 L 0.5", "table": 4.17e9,
                               "second": 4.44e9, "limit": 0.1, "error": -0.0612, "passed": True}],
              "misses": ["nfet_01v8: |V_T| does not fall"]}
    (tmp_path / "routes.json").write_text(json.dumps(record))
    text = tables.routes_table(tmp_path / "routes.json")
    assert "-6.12 %" in text and "|V_T| does not fall" in text


@pytest.mark.parametrize("content, says", [
    ("{", "garbled"),
    ('{"comparisons": []}', "garbled"),
    ('{"comparisons": [], "misses": []}', "no comparison"),
])
def test_routes_table_refused(tmp_path, content, says):
    (tmp_path / "routes.json").write_text(content)
    with pytest.raises(tables.TableError, match=says):
        tables.routes_table(tmp_path / "routes.json")


def test_routes_table_missing_is_refused(tmp_path):
    with pytest.raises(tables.TableError):
        tables.routes_table(tmp_path / "routes.json")
