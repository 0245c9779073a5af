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


# ----------------------------------------------------------------------------
# OTA sizing tables
# ----------------------------------------------------------------------------

OTA_CASES = ROOT / "tests" / "cases"


@pytest.fixture
def summary():
    return tables.read_size_summary(OTA_CASES / "ota_tables_size_good.json")


def row_of(text, first):
    return next(row for row in rows_of(text) if row[0] == first)


def test_sizes_table_gives_gm_id_of_the_named_devices_only(summary):
    text = tables.ota_sizes_table(summary)
    rows = rows_of(text)
    assert rows[0][-1] == "gm/I_D at tt 27 C (1/V)"
    assert len(rows) == 13
    assert row_of(text, "``xm1``") == ["``xm1``", "M1, n folding sinks", "pair", "nfet_01v8", "80", "2",
                                       "40", "40", "20.0"]
    assert row_of(text, "``xan11_p``")[2:] == ["isolated well", "nfet_01v8_lvt", "64", "0.5", "32", "6", "25.0"]
    assert row_of(text, "``xm3p``")[-1] == "12.0"
    assert row_of(text, "``xm2n``")[-1] == ""
    assert row_of(text, "``xln_s``")[-1] == ""


def test_sizes_table_refuses_a_device_of_another_instance(summary):
    summary["points"]["tt 27"]["devices"]["M2"]["name"] = "xm2n"
    with pytest.raises(tables.TableError, match="the sizing's M2 at tt 27 C is xm2n, not xm2p"):
        tables.ota_sizes_table(summary)


def test_sizes_table_needs_every_named_instance(summary):
    summary["sizes"] = [entry for entry in summary["sizes"] if entry["name"] != "xin_p"]
    with pytest.raises(tables.TableError, match=r"the sizes list has no xin_p \(p input\)"):
        tables.ota_sizes_table(summary)


def test_sizes_table_refuses_an_unknown_primitive(summary):
    summary["sizes"][0]["primitive"] = "resistor"
    with pytest.raises(tables.TableError, match="primitive 'resistor' is not one of the library's"):
        tables.ota_sizes_table(summary)


@pytest.mark.parametrize("case, says", [
    ("ota_tables_size_no_point.json", "no point ss 125 C"),
    ("ota_tables_size_garbled.json",  "ff 27 C M4 margin = '0.1z7' is not a number"),
    ("ota_tables_size_broken.json",   "is garbled"),
    ("ota_tables_size_missing.json",  "is missing"),
])
def test_size_summary_refused(case, says):
    with pytest.raises(tables.TableError, match=says):
        tables.read_size_summary(OTA_CASES / case)


@pytest.mark.parametrize("part, key, value", [
    ("nodes",   "x",       None),
    ("figures", "gain_db", float("nan")),
    ("figures", "ugf_mhz", True),
])
def test_size_summary_refuses_a_value_that_is_not_a_number(tmp_path, part, key, value):
    summary = json.loads((OTA_CASES / "ota_tables_size_good.json").read_text())
    summary["points"]["ss -40"][part][key] = value
    (tmp_path / "ota.json").write_text(json.dumps(summary))
    with pytest.raises(tables.TableError, match=f"ss -40 C {part} {key} = .* is not a number"):
        tables.read_size_summary(tmp_path / "ota.json")


def test_margins_table_in_millivolts_at_every_point(summary):
    rows = rows_of(tables.ota_margins_table(summary))
    assert rows[0] == ["Corner", "Temperature", "M1 (mV)", "M4 (mV)", "M11n (mV)", "M14p (mV)", "M12 (mV)",
                       "M13 (mV)", "n lift source (mV)", "p lift source (mV)"]
    assert len(rows) == 10
    assert rows[2] == ["tt", "27 C", "101", "121", "181", "201", "221", "241", "301", "321"]
    assert rows[9] == ["ff", "125 C", "108", "128", "188", "208", "228", "248", "308", "328"]


def test_margins_table_needs_every_device(summary):
    del summary["points"]["tt -40"]["devices"]["M13"]
    with pytest.raises(tables.TableError, match="the sizing has no M13 at tt -40 C"):
        tables.ota_margins_table(summary)


def test_nodes_table_gives_volts_and_millivolts(summary):
    rows = rows_of(tables.ota_nodes_table(summary))
    assert rows[2] == ["tt", "27 C", "0.235", "1.475", "0.163", "1.647", "72", "172", "51", "130"]
    assert rows[9][:3] == ["ff", "125 C", "0.270"]


def test_predicted_table_rounds_each_figure(summary):
    rows = rows_of(tables.ota_predicted_table(summary))
    assert rows[0][2:] == ["Gain (dB)", "Unity-gain frequency (MHz)", "Non-dominant pole (MHz)",
                           "Gain loss at 0.25 V a side (dB)", "Swing, peak to peak (V)"]
    assert rows[9] == ["ff", "125 C", "108.0", "98.0", "128", "-1.58", "0.48"]


def test_predicted_table_needs_every_figure(summary):
    del summary["points"]["ss 27"]["figures"]["pole_mhz"]
    with pytest.raises(tables.TableError, match="the sizing has no pole_mhz at ss 27 C"):
        tables.ota_predicted_table(summary)


def test_tally_and_offset_totals(summary):
    assert rows_of(tables.ota_tally_table(summary))[-1] == ["total", "130.0"]
    rows = rows_of(tables.ota_offset_table(summary))
    assert rows[1:] == [["n input pair", "3.00"], ["p input pair", "4.00"],
                        ["total, root sum of squares", "5.00"]]


def test_offset_table_refuses_a_negative_term(summary):
    summary["offset"]["p input pair"] = -0.004
    with pytest.raises(tables.TableError, match="offset term p input pair is negative"):
        tables.ota_offset_table(summary)


# ----------------------------------------------------------------------------
# OTA op and swing runs
# ----------------------------------------------------------------------------

def ota_runs(tmp_path, bench, log_name, point=None, case=None):
    """1.8 V point folders as signoff leaves them, tt 27 C from its own case, the log of
    point taken from case instead or left out where case is None; a 1.2 V folder of
    garbled figures beside them must not be read."""
    for corner, temperature in tables.POINTS:
        name = f"{corner}_cload_1p_temp_{temperature}"
        source = f"ota_tables_{bench}_{'tt_27' if name == 'tt_cload_1p_temp_27' else 'good'}.txt"
        if name == point:
            if case is None:
                continue
            source = case
        folder = tmp_path / bench / name
        folder.mkdir(parents=True)
        shutil.copy(OTA_CASES / source, folder / log_name)
        decoy = tmp_path / bench / f"{name}_vdd_1.2"
        decoy.mkdir()
        shutil.copy(OTA_CASES / f"ota_tables_{bench}_garbled.txt", decoy / log_name)
    return tmp_path / bench


@pytest.fixture
def op_runs(tmp_path):
    runs = ota_runs(tmp_path, "op", "command.log")
    shutil.copy(OTA_CASES / "ota_tables_raw_good.txt", runs / "tt_cload_1p_temp_27" / "opbench.raw")
    return runs


@pytest.fixture
def swing_runs(tmp_path):
    return ota_runs(tmp_path, "swing", "run.log")


def test_op_runs_read_at_the_nine_1v8_points(op_runs):
    runs = tables.read_ota_runs(op_runs, "command.log", tables.OTA_OP_FIGURES)
    assert len(runs) == 9
    assert runs[("tt", "27")]["idd_ua"] == [300.586]
    assert runs[("tt", "27")]["boost_n_vbs_mv"] == [80.0, 84.189]
    assert runs[("ss", "125")]["boost_p_vsb_mv"] == [120.0, 121.0]


def test_op_table_has_a_line_for_each_boost_device(op_runs):
    runs = tables.read_ota_runs(op_runs, "command.log", tables.OTA_OP_FIGURES)
    text = tables.ota_bench_table(runs, tables.OTA_OP_FIGURES, tables.read_boost_order(op_runs))
    rows = rows_of(text)
    assert rows[0] == ["Figure"] + POINTS
    assert [row[0] for row in rows[1:]] == [
        "``idd_ua``", "``vocm_error_mv``", "``vbs_forward_mv``", "``boost_n_vbs_mv``, ``xan11_p``",
        "``boost_n_vbs_mv``, ``xan11_n``", "``boost_p_vsb_mv``, ``xap14_p``",
        "``boost_p_vsb_mv``, ``xap14_n``", "``headroom_mv``"]
    assert rows[1][1:4] == ["290.5", "300.6", "290.5"]
    assert rows[2][1] == "-2.50"
    assert rows[5][1:4] == ["81.0", "84.2", "81.0"]


@pytest.mark.parametrize("case, says", [
    (None,                        r"no run log at ss 125 C \(ss_cload_1p_temp_125/command.log\)"),
    ("ota_tables_op_garbled.txt", "idd_ua = 29O.5 is not a number"),
    ("ota_tables_op_short.txt",   "1 lines 'boost_p_vsb_mv = number', not 2"),
])
def test_op_runs_refused(tmp_path, case, says):
    runs = ota_runs(tmp_path, "op", "command.log", "ss_cload_1p_temp_125", case)
    with pytest.raises(tables.TableError, match=says):
        tables.read_ota_runs(runs, "command.log", tables.OTA_OP_FIGURES)


def test_boost_order_read_from_every_point(op_runs):
    assert tables.read_boost_order(op_runs) == {"n": ["xan11_p.xm1", "xan11_n.xm1"],
                                                "p": ["xap14_p.xm1", "xap14_n.xm1"]}


@pytest.mark.parametrize("case, says", [
    ("ota_tables_op_order.txt",    "printed in another order than at tt -40 C"),
    ("ota_tables_op_no_order.txt", "no order of the n boost devices"),
    (None,                         "ff_cload_1p_temp_-40/command.log is missing"),
])
def test_boost_order_refused(tmp_path, case, says):
    runs = ota_runs(tmp_path, "op", "command.log", "ff_cload_1p_temp_-40", case)
    with pytest.raises(tables.TableError, match=says):
        tables.read_boost_order(runs)


def test_op_table_refuses_an_order_of_another_count(op_runs):
    runs = tables.read_ota_runs(op_runs, "command.log", tables.OTA_OP_FIGURES)
    order = {"n": ["xan11_p.xm1"], "p": ["xap14_p.xm1", "xap14_n.xm1"]}
    with pytest.raises(tables.TableError, match="1 n boost devices in the op bench's order, not 2"):
        tables.ota_bench_table(runs, tables.OTA_OP_FIGURES, order)


def test_swing_table_at_every_point(swing_runs):
    runs = tables.read_ota_runs(swing_runs, "run.log", tables.OTA_SWING_FIGURES)
    rows = rows_of(tables.ota_bench_table(runs, tables.OTA_SWING_FIGURES))
    assert [row[0] for row in rows] == ["Figure", "``vod_pp_v``", "``vod_low_v``", "``vod_high_v``",
                                        "``gain0_db``"]
    assert rows[1][1:4] == ["1.200", "1.243", "1.200"]
    assert rows[2][2] == "-0.621"
    assert rows[4][2] == "107.1"


@pytest.mark.parametrize("case, says", [
    (None,                           "no run log at tt -40 C"),
    ("ota_tables_swing_garbled.txt", "vod_pp_v = 1.24.274 is not a number"),
])
def test_swing_runs_refused(tmp_path, case, says):
    runs = ota_runs(tmp_path, "swing", "run.log", "tt_cload_1p_temp_-40", case)
    with pytest.raises(tables.TableError, match=says):
        tables.read_ota_runs(runs, "run.log", tables.OTA_SWING_FIGURES)


def test_loop_table_at_every_point(tmp_path):
    runs = tables.read_ota_runs(ota_runs(tmp_path, "loop", "run.log"), "run.log", tables.OTA_LOOP_FIGURES)
    rows = rows_of(tables.ota_bench_table(runs, tables.OTA_LOOP_FIGURES))
    assert [row[0] for row in rows] == ["Figure", "``pm_deg``", "``ugf_mhz``", "``crossings``"]
    assert rows[1][1:4] == ["66.1", "65.7", "66.1"]
    assert rows[2][2] == "66.6"
    assert rows[3][1:] == ["1"] * 9


def test_startup_table_at_every_point(tmp_path):
    runs = tables.read_ota_runs(ota_runs(tmp_path, "startup", "run.log"), "run.log", tables.OTA_START_FIGURES)
    rows = rows_of(tables.ota_bench_table(runs, tables.OTA_START_FIGURES))
    assert [row[0] for row in rows] == ["Figure", "``kick_still_mv``", "``ramp_still_mv``", "``down_still_mv``",
                                        "``kick_mv``", "``err_mv``", "``down_mv``"]
    assert rows[3][1:4] == ["0.0005", "0.0002", "0.0005"]
    assert rows[6][2] == "0.0009"
    assert rows[1][2] == "0.0000"


@pytest.mark.parametrize("bench, figures, says", [
    ("loop",    tables.OTA_LOOP_FIGURES,  "pm_deg = 65.6.72 is not a number"),
    ("startup", tables.OTA_START_FIGURES, "ramp_still_mv = five is not a number"),
])
def test_loop_and_startup_runs_refused(tmp_path, bench, figures, says):
    garbled = ota_runs(tmp_path / "garbled", bench, "run.log", "tt_cload_1p_temp_27",
                       f"ota_tables_{bench}_garbled.txt")
    with pytest.raises(tables.TableError, match=says):
        tables.read_ota_runs(garbled, "run.log", figures)
    missing = ota_runs(tmp_path / "missing", bench, "run.log", "ff_cload_1p_temp_125")
    with pytest.raises(tables.TableError, match="no run log at ff 125 C"):
        tables.read_ota_runs(missing, "run.log", figures)


def test_bench_table_needs_every_point(swing_runs):
    runs = tables.read_ota_runs(swing_runs, "run.log", tables.OTA_SWING_FIGURES)
    del runs[("ff", "27")]
    with pytest.raises(tables.TableError, match="no bench figures at ff 27 C"):
        tables.ota_bench_table(runs, tables.OTA_SWING_FIGURES)


def test_nodes_read_from_the_raw_file(op_runs):
    assert tables.read_ota_nodes(op_runs, ("tt", "27")) == {"xp": 0.2931, "xn": 0.2925,
                                                            "yp": 1.4962, "yn": 1.4967}


@pytest.mark.parametrize("case, says", [
    ("ota_tables_raw_no_yp.txt",   "no voltage of node xdut.yp"),
    ("ota_tables_raw_garbled.txt", "value '2.9x31e-01' of xdut.xp is not a number"),
    (None,                         "opbench.raw is missing"),
])
def test_nodes_refused(op_runs, case, says):
    raw = op_runs / "tt_cload_1p_temp_27" / "opbench.raw"
    raw.unlink()
    if case is not None:
        shutil.copy(OTA_CASES / case, raw)
    with pytest.raises(tables.TableError, match=says):
        tables.read_ota_nodes(op_runs, ("tt", "27"))


# ----------------------------------------------------------------------------
# OTA hand check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, predicted, simulated, difference, result", [
    ("current", 100.0, 109.9,  "+9.9 %",   "within"),
    ("current", 100.0, 110.1,  "+10.1 %",  "outside"),
    ("current", 100.0, 90.1,   "-9.9 %",   "within"),
    ("current", 100.0, 89.9,   "-10.1 %",  "outside"),
    ("voltage", 0.300, 0.3299, "+29.9 mV", "within"),
    ("voltage", 0.300, 0.3301, "+30.1 mV", "outside"),
    ("voltage", 0.300, 0.2701, "-29.9 mV", "within"),
    ("voltage", 0.300, 0.2699, "-30.1 mV", "outside"),
    ("swing",   1.000, 1.149,  "+14.9 %",  "within"),
    ("swing",   1.000, 1.151,  "+15.1 %",  "outside"),
    ("swing",   1.000, 0.851,  "-14.9 %",  "within"),
    ("swing",   1.000, 0.849,  "-15.1 %",  "outside"),
])
def test_hand_row_judges_each_limit(kind, predicted, simulated, difference, result):
    row = tables.hand_row("quantity", predicted, simulated, kind, 1, 4)
    assert row[3] == difference and row[5] == result
    assert row[4] == {"current": "10 %", "voltage": "30 mV", "swing": "15 %"}[kind]


@pytest.mark.parametrize("kind", ["current", "swing"])
def test_hand_row_refuses_a_prediction_of_zero(kind):
    with pytest.raises(tables.TableError, match="can't be compared by ratio"):
        tables.hand_row("quantity", 0.0, 1.0, kind, 1, 3)


def test_hand_table_sets_the_sizing_against_the_benches(summary, op_runs, swing_runs):
    op = tables.read_ota_runs(op_runs, "command.log", tables.OTA_OP_FIGURES)
    swing = tables.read_ota_runs(swing_runs, "run.log", tables.OTA_SWING_FIGURES)
    volts = tables.read_ota_nodes(op_runs, ("tt", "27"))
    rows = rows_of(tables.ota_hand_table(summary, op[("tt", "27")], swing[("tt", "27")], volts,
                                         tables.read_boost_order(op_runs)))
    assert rows[0] == ["Quantity", "Predicted", "Simulated", "Difference", "Limit", "Result"]
    assert rows[1] == ["Supply current (uA)", "130.0", "300.6", "+131.2 %", "10 %", "outside"]
    assert rows[2] == ["X at ``xp`` (V)", "0.235", "0.293", "+58.1 mV", "30 mV", "outside"]
    assert [row[0] for row in rows[3:]] == [
        "X at ``xn`` (V)", "Y at ``yp`` (V)", "Y at ``yn`` (V)", "Body bias of ``xan11_p`` (mV)",
        "Body bias of ``xan11_n`` (mV)", "Body bias of ``xap14_p`` (mV)", "Body bias of ``xap14_n`` (mV)",
        "Swing, peak to peak (V)"]
    assert rows[4] == ["Y at ``yp`` (V)", "1.475", "1.496", "+21.2 mV", "30 mV", "within"]
    assert rows[7] == ["Body bias of ``xan11_n`` (mV)", "72.0", "84.2", "+12.2 mV", "30 mV", "within"]
    assert rows[10] == ["Swing, peak to peak (V)", "0.410", "1.243", "+203.1 %", "15 %", "outside"]


def test_hand_table_needs_a_line_for_each_boost_device(summary, op_runs, swing_runs):
    op = tables.read_ota_runs(op_runs, "command.log", tables.OTA_OP_FIGURES)
    swing = tables.read_ota_runs(swing_runs, "run.log", tables.OTA_SWING_FIGURES)
    volts = tables.read_ota_nodes(op_runs, ("tt", "27"))
    order = {"n": ["xan11_p.xm1", "xan11_n.xm1", "xan11_r.xm1"], "p": ["xap14_p.xm1", "xap14_n.xm1"]}
    with pytest.raises(tables.TableError, match="2 lines of boost_n_vbs_mv for 3 n boost devices"):
        tables.ota_hand_table(summary, op[("tt", "27")], swing[("tt", "27")], volts, order)


def ota_root(tmp_path, report="ota_tables_report.json"):
    runs = tmp_path / "build" / "signoff" / "ota"
    (runs / "spec").mkdir(parents=True)
    (tmp_path / "build" / "size").mkdir(parents=True)
    shutil.copy(OTA_CASES / "ota_tables_size_good.json", tmp_path / "build" / "size" / "ota.json")
    shutil.copy(OTA_CASES / report, runs / "report.json")
    op = ota_runs(runs / "spec", "op", "command.log")
    shutil.copy(OTA_CASES / "ota_tables_raw_good.txt", op / "tt_cload_1p_temp_27" / "opbench.raw")
    for bench in ("swing", "loop", "startup"):
        ota_runs(runs / "spec", bench, "run.log")
    return tmp_path


def test_block_tables_name_their_runs(tmp_path):
    written, sources = tables.ota_block_tables(ota_root(tmp_path), "abc1234")
    assert sorted(written) == ["ota_hand", "ota_loop", "ota_margins", "ota_nodes", "ota_offset", "ota_op",
                               "ota_predicted", "ota_sizes", "ota_startup", "ota_swing", "ota_tally"]
    assert sources["ota_sizes"] == "gribo size ota in make test at commit abc1234"
    for name in ("ota_op", "ota_swing", "ota_loop", "ota_startup"):
        assert sources[name] == "signoff 1.6c, signoff run signoff/ota.toml in make test at commit abc1234"
    assert sources["ota_hand"].startswith("gribo size ota and signoff 1.6c")


def test_block_tables_refuse_the_report_of_another_configuration(tmp_path):
    with pytest.raises(tables.TableError, match="is the report of primitives, not of ota"):
        tables.ota_block_tables(ota_root(tmp_path, "ota_tables_report_primitives.json"), "abc1234")


# ----------------------------------------------------------------------------
# Schematic figure
# ----------------------------------------------------------------------------

figure_spec = importlib.util.spec_from_file_location("schematic", ROOT / "doc" / "figures" / "schematic.py")
schematic = importlib.util.module_from_spec(figure_spec)
figure_spec.loader.exec_module(schematic)

SCH = """v {xschem version=3.4.7 file_version=1.2}
C {primitives/guard.sym} 340 60 0 0 {name=xb_n W=10 L=1 nf=5 mult=1 device=nfet_01v8}
C {lab_pin.sym} 460 20 0 1 {name=lab1 sig_type=std_logic lab=ibias}
C {primitives/pair_pfet.sym} 340 260 0 0 {name=xin_p W=64 L=1 nf=32 mult=1 device=pfet_01v8_lvt}
"""

SVG = ('<svg xmlns="http://www.w3.org/2000/svg" width="10" height="10">'
       '<text transform="translate(1, 1)">{first}</text><text>{second}</text></svg>')


def test_instance_names_are_the_primitive_cells():
    assert schematic.instance_names(SCH) == ["xb_n", "xin_p"]
    with pytest.raises(schematic.FigureError, match="no instance of a primitive cell"):
        schematic.instance_names(SCH.splitlines()[0])


@pytest.mark.parametrize("text, says", [
    (SVG.format(first="xb_n", second="xin_p"),                 None),
    (SVG.format(first="xb_n", second="---MISSING SYMBOL---"),  "drew a missing symbol"),
    (SVG.format(first="xb_n", second="xin_n"),                 "instance xin_p is not drawn"),
    (SVG.format(first="xb_n", second="xin_p")[:-3],            "garbled SVG"),
    ("<html><body>xb_n xin_p</body></html>",                   "html document, not SVG"),
])
def test_figure_checked(text, says):
    if says is None:
        schematic.check_svg(text, ["xb_n", "xin_p"])
    else:
        with pytest.raises(schematic.FigureError, match=says):
            schematic.check_svg(text, ["xb_n", "xin_p"])


@pytest.mark.parametrize("program, says", [
    ("false",             "xschem failed with exit code 1"),
    ("true",              "xschem wrote nothing"),
    ("gribo-no-xschem",   "gribo-no-xschem is not on the PATH"),
])
def test_export_fails_without_a_figure(tmp_path, program, says):
    (tmp_path / "cell.sch").write_text(SCH)
    with pytest.raises(schematic.FigureError, match=says):
        schematic.export(tmp_path / "cell.sch", tmp_path / "cell.svg", xschem=program)
    assert not (tmp_path / "cell.svg").exists()


def test_export_needs_the_schematic(tmp_path):
    with pytest.raises(schematic.FigureError, match="cell.sch is missing"):
        schematic.export(tmp_path / "cell.sch", tmp_path / "cell.svg")


def test_export_draws_the_ota(tmp_path):
    size = schematic.export(schematic.SCHEMATIC, tmp_path / "gribo_ota.svg")
    assert 0 < size <= schematic.MAX_BYTES
    assert size == (tmp_path / "gribo_ota.svg").stat().st_size
