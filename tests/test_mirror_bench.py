# ----------------------------------------------------------------------------
# test_mirror_bench.py : mirror hand check and cascode saturation margin
# ----------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import pytest

import benchrun
from benchrun import BenchError

# ----------------------------------------------------------------------------
# Cells, limits and set-up of the hand check
# ----------------------------------------------------------------------------

CASES          = Path(__file__).resolve().parent / "cases"
MIRROR_CONFIG  = CASES / "mirror_op.toml"
MIRROR_BENCH   = "mirror_op"
CASCODE_CONFIG = CASES / "cascode_op.toml"
CASCODE_BENCH  = "cascode_op"
GUARD_CONFIG   = CASES / "cascode_guard.toml"
CASCODE_DECK   = Path(__file__).resolve().parent.parent / "benches" / "cascode.sp"

LIMIT          = 0.10
RATIO_LIMIT    = 0.01
MARGIN_MV      = 100.0
DRAIN_OHMS     = 1000.0
LOOP_RANGE     = (0.1, 0.3)

# Output levels of the moved copies at tt, 1.8 V (benches/mirror.sp)
RAIL_V         = 0.4
MID_V          = 0.9

# The model's V_DSAT lies under the square law's 2 I/gm by 10 to 20 % here
SQUARE_LAW_LIMIT = 0.30
MARGIN_ROUTE_MV  = 60.0

# Deck order, which is also the order of the printed figures
MIRRORS  = ("mirror_small", "mirror_medium", "mirror_large", "mirror_pfet_medium")
CASCODES = ("cascode_small", "cascode_medium", "cascode_large", "cascode_pfet_medium",
            "cascode_pfet_std")
OUTPUTS  = ("in", "rail", "mid")
DEVICES  = tuple(f"{cell}.M{index}" for cell in CASCODES for index in range(1, 5))
COPIES   = tuple(f"{cell}.{output}" for cell in CASCODES for output in OUTPUTS)
MOVED    = tuple(f"{cell}.{output}" for cell in MIRRORS for output in OUTPUTS[1:])

# Cells whose margin misses the 100 mV bar at some of the nine points. Each is
# on signoff/pending with its weakest figure, and its test must fail.
MARGIN_MISSES = {
    "cascode_pfet_medium": "the pfet_01v8_lvt threshold falls under V_DSAT1 + V_DSAT3 + 200 mV, so the "
                           "reference cascode and its lower device can't both keep 100 mV",
}

# The hand check edits mirror_small alone, whose output device drains into out
EDITED = "mirror_small"
DRAIN  = "out"

UNTOUCHED = [cell for cell in MIRRORS if cell != EDITED]


def ratio_errors(text, cells):
    return benchrun.parse_figures(text, "ratio_error_pct", cells)


def operating_point(text):
    """Output and reference current, gm and gmbs of the mirror_small output device."""
    names = ("out_current_a", "ref_current_a", "op_gm", "op_gmbs")
    return {name: benchrun.parse_figures(text, name, (EDITED,))[EDITED] for name in names}


def moved_errors(text):
    return benchrun.parse_figures(text, "ratio_error_moved_pct", MOVED)


def output_conductance(text):
    """gds of the mirror_small output device and the voltage of its in, held at mid-supply apart."""
    return {name: benchrun.parse_figures(text, name, (EDITED,))[EDITED]
            for name in ("op_gds", "in_voltage_v", "out_current_a")}


def linear_error_pct(gds, current, step):
    """The output current error in % that a constant gds gives for an output moved by step volts."""
    if not all(math.isfinite(value) for value in (gds, current, step)) or current <= 0 or gds < 0:
        raise BenchError(f"no linear error for gds {gds} S at {current} A over {step} V")
    return 100 * gds * step / current


def margins(text):
    return benchrun.parse_figures(text, "sat_margin_mv", DEVICES)


# ----------------------------------------------------------------------------
# Runs, once for the module
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlists():
    try:
        return benchrun.write_reference_netlists(MIRRORS + CASCODES)
    except BenchError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="module")
def plain(netlists):
    return benchrun.run_signoff_sim(MIRROR_CONFIG, MIRROR_BENCH, "mirror_op",
                                    defines=[f"netlists={netlists}"])


@pytest.fixture(scope="module")
def resistor(netlists):
    folder = benchrun.SIMS / "mirror_drain_resistor_netlists"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for cell in MIRRORS:
        shutil.copy(netlists / f"{cell}.spice", folder)

    netlist = folder / f"{EDITED}.spice"
    netlist.write_text(benchrun.with_drain_source_resistor(netlist.read_text(), EDITED, DRAIN, DRAIN_OHMS))
    return benchrun.run_signoff_sim(MIRROR_CONFIG, MIRROR_BENCH, "mirror_op_drain_resistor",
                                    defines=[f"netlists={folder}"])


@pytest.fixture(scope="module")
def cascode_points(netlists):
    try:
        return benchrun.run_signoff_points(CASCODE_CONFIG, CASCODE_BENCH, "cascode_op_points",
                                           defines=[f"netlists={netlists}"])
    except BenchError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="module")
def cascode_cold(cascode_points):
    return cascode_points[("ss", -40)]


# ----------------------------------------------------------------------------
# Mirror schematic at tt and 27 C
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", MIRRORS)
def test_schematic_ratio_error_nil(plain, cell):
    error = ratio_errors(plain, MIRRORS)[cell]
    assert abs(error) <= RATIO_LIMIT, f"{cell}: ratio error {error} % on the schematic"


def test_loop_gain_in_range(plain):
    point = operating_point(plain)
    loop = (point["op_gm"] + point["op_gmbs"]) * DRAIN_OHMS
    assert LOOP_RANGE[0] <= loop <= LOOP_RANGE[1], \
        f"(gm + gmbs) R is {loop:.3f} with R = {DRAIN_OHMS:g} ohm, outside {LOOP_RANGE}"


def test_drain_source_resistor_drop(plain, resistor):
    before, after = operating_point(plain), operating_point(resistor)
    gm, gmbs = before["op_gm"], before["op_gmbs"]
    drop = 1 - after["out_current_a"] / before["out_current_a"]
    hand = benchrun.degeneration_drop(gm + gmbs, DRAIN_OHMS)
    plain_hand = benchrun.degeneration_drop(gm, DRAIN_OHMS)
    error = benchrun.relative_error(drop, hand)
    assert drop > 0 and benchrun.agrees(drop, hand, LIMIT), (
        f"{EDITED}: drop {drop:.4f} against (gm + gmbs) R / (1 + (gm + gmbs) R) {hand:.4f} "
        f"({100*error:.1f} %), gm R / (1 + gm R) {plain_hand:.4f}, "
        f"gm {gm:.4g} S, gmbs {gmbs:.4g} S, R {DRAIN_OHMS:g} ohm")


def test_drain_source_resistor_holds_reference(plain, resistor):
    before, after = operating_point(plain)["ref_current_a"], operating_point(resistor)["ref_current_a"]
    assert benchrun.agrees(after, before, 1e-6), f"{EDITED}: reference {after} A against {before} A"


def test_moved_output_error_against_output_conductance(plain):
    # Output held at mid-supply, 0.1 V above in at tt and 27 C: the error must
    # follow gds times the step, sign included. At 0.4 V, 0.4 V under in, gds
    # grows as V_DS falls, so the error is larger than the linear figure.
    point = output_conductance(plain)
    moved = moved_errors(plain)
    mid_step = MID_V - point["in_voltage_v"]
    rail_step = RAIL_V - point["in_voltage_v"]
    mid_hand = linear_error_pct(point["op_gds"], point["out_current_a"], mid_step)
    rail_hand = linear_error_pct(point["op_gds"], point["out_current_a"], rail_step)
    assert mid_step > 0 > rail_step
    assert benchrun.agrees(moved["mirror_small.mid"], mid_hand, LIMIT), (
        f"mid-supply error {moved['mirror_small.mid']:.3f} % against gds step / I {mid_hand:.3f} %")
    assert moved["mirror_small.rail"] < rail_hand < 0, (
        f"rail error {moved['mirror_small.rail']:.3f} % against gds step / I {rail_hand:.3f} %")


@pytest.mark.parametrize("gds, current, step, error", [
    (1.8e-6, 20e-6, 0.1,  0.9),
    (1.8e-6, 20e-6, -0.4, -3.6),
    (0.0,    20e-6, 0.1,  0.0),
])
def test_linear_error(gds, current, step, error):
    assert linear_error_pct(gds, current, step) == pytest.approx(error)


@pytest.mark.parametrize("gds, current, step", [
    (1.8e-6,       0.0,   0.1),
    (1.8e-6,       -2e-5, 0.1),
    (-1.8e-6,      2e-5,  0.1),
    (float("nan"), 2e-5,  0.1),
    (1.8e-6,       2e-5,  float("inf")),
])
def test_linear_error_refuses(gds, current, step):
    with pytest.raises(BenchError):
        linear_error_pct(gds, current, step)


@pytest.mark.parametrize("cell", UNTOUCHED)
def test_untouched_mirrors_hold(resistor, cell):
    error = ratio_errors(resistor, MIRRORS)[cell]
    assert abs(error) <= RATIO_LIMIT, f"{cell}: ratio error {error} % beside the edited {EDITED}"


# ----------------------------------------------------------------------------
# Cascode saturation at the nine points
# ----------------------------------------------------------------------------

def margin_case(cell):
    if cell in MARGIN_MISSES:
        return pytest.param(cell, marks=pytest.mark.xfail(strict=True, reason=MARGIN_MISSES[cell]))
    return cell


def cell_margins(points, cell):
    """Margins of the cell's four devices at every point, keyed 'corner temp C M<n>'."""
    figures = {}
    for (corner, temp), text in points.items():
        for device, value in margins(text).items():
            if device.startswith(f"{cell}."):
                figures[f"{corner} {temp} C {device.split('.')[1]}"] = value
    return figures


@pytest.mark.parametrize("cell", [margin_case(cell) for cell in CASCODES])
def test_cascode_saturation_margin(cascode_points, cell):
    figures = cell_margins(cascode_points, cell)
    assert len(figures) == 4 * len(benchrun.NINE_POINTS), sorted(figures)
    name, value = benchrun.weakest_margin(figures)
    short = {device: margin for device, margin in figures.items() if margin < MARGIN_MV}
    assert not short, f"{cell}: weakest {name} at {value} mV; under {MARGIN_MV:g} mV: {short}"


def test_margin_of_one_device_by_a_second_route(cascode_cold):
    # V_DS against the node voltage over a grounded source, V_DSAT against the
    # square-law 2 I / gm; either catches a factor of 2 or a swapped sign
    names = ("check_vds", "check_vdsat", "check_id", "check_gm", "check_node")
    point = {name: benchrun.parse_figures(cascode_cold, name, ("M1",))["M1"] for name in names}
    margin = margins(cascode_cold)["cascode_small.M1"]
    square_law = 2 * point["check_id"] / point["check_gm"]
    assert abs(point["check_vds"] - point["check_node"]) <= 0.005, point
    assert benchrun.agrees(point["check_vdsat"], square_law, SQUARE_LAW_LIMIT), (
        f"V_DSAT {point['check_vdsat']:.4f} V against 2 I/gm {square_law:.4f} V")
    assert margin == pytest.approx(1000 * (point["check_node"] - square_law), abs=MARGIN_ROUTE_MV)


# ----------------------------------------------------------------------------
# Operating point outside the rails
# ----------------------------------------------------------------------------

def forced_deck(name, node, volts):
    """A copy of the cascode bench with node held at volts by one more source."""
    text = CASCODE_DECK.read_text()
    mark = "\n.control\n"
    if mark not in text:
        raise BenchError(f"{CASCODE_DECK} has no control section")
    # outside the run folder, which signoff sim empties first
    folder = benchrun.SIMS / "cascode_guard_decks"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text.replace(mark, f"\nVforce   {node}  0  {volts}\n{mark}", 1))
    return deck


@pytest.mark.parametrize("volts, outside", [
    (-0.001, True),
    (0.001,  False),
    (1.799,  False),
    (1.801,  True),
])
def test_reference_input_outside_the_rails_voids_the_run(netlists, volts, outside):
    # An ideal reference source can drive in to -141 V when the solver lands on a
    # false root, and the copy held at in still reads no error; the bench must
    # then void its run
    name = f"cascode_guard_{volts:g}"
    deck = forced_deck(name, "in_si", volts)
    # the forced copy misses the row by design, so only the log is judged
    run = lambda: benchrun.run_signoff_sim(GUARD_CONFIG, "cascode", name, missed_row=True,
                                           defines=[f"netlists={netlists}", f"deck={deck}"])
    if outside:
        with pytest.raises(BenchError, match="in_si lies outside the rails"):
            run()
    else:
        assert len(ratio_errors(run(), COPIES)) == len(COPIES)


# ----------------------------------------------------------------------------
# Acceptance helpers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reference", [0.1826, -0.1826])
@pytest.mark.parametrize("factor, holds", [
    (1.0999, True),
    (0.9001, True),
    (1.1001, False),
    (0.8999, False),
])
def test_agreement_at_the_limit(reference, factor, holds):
    assert benchrun.agrees(factor * reference, reference, LIMIT) is holds


@pytest.mark.parametrize("conductance, ohms, drop", [
    (1e-3,   1000.0, 0.5),
    (2e-4,   1000.0, 1/6),
    (2e-4,   0.0,    0.0),
])
def test_degeneration_drop(conductance, ohms, drop):
    assert benchrun.degeneration_drop(conductance, ohms) == pytest.approx(drop)


@pytest.mark.parametrize("conductance, ohms", [
    (-2e-4,        1000.0),
    (2e-4,         -1000.0),
    (float("nan"), 1000.0),
    (2e-4,         float("inf")),
])
def test_degeneration_drop_refuses(conductance, ohms):
    with pytest.raises(BenchError):
        benchrun.degeneration_drop(conductance, ohms)


@pytest.mark.parametrize("first, second, weakest", [
    (148.0, 210.5, ("cascode_small.M1", 148.0)),
    (210.5, 148.0, ("cascode_pfet_medium.M4", 148.0)),
    (148.0, 148.0, ("cascode_small.M1", 148.0)),
])
def test_weakest_margin_either_order(first, second, weakest):
    figures = {"cascode_small.M1": first, "cascode_medium.M3": 300.7, "cascode_pfet_medium.M4": second}
    assert benchrun.weakest_margin(figures) == weakest


@pytest.mark.parametrize("low, holds", [
    (99.99,  False),
    (100.0,  True),
])
def test_weakest_margin_at_the_limit(low, holds):
    figures = dict.fromkeys(DEVICES, 210.5) | {"cascode_large.M2": low}
    name, value = benchrun.weakest_margin(figures)
    assert name == "cascode_large.M2"
    assert (value >= MARGIN_MV) is holds


@pytest.mark.parametrize("figures", [
    {},
    {"cascode_small.M1": 210.5, "cascode_small.M2": math.nan},
])
def test_weakest_margin_refuses(figures):
    with pytest.raises(BenchError):
        benchrun.weakest_margin(figures)


# ----------------------------------------------------------------------------
# Log parser
# ----------------------------------------------------------------------------

def test_parser_reads_mirror_log_in_cell_order():
    text = (CASES / "mirror_log_good.txt").read_text()
    errors = ratio_errors(text, MIRRORS)
    assert list(errors) == list(MIRRORS)
    assert errors["mirror_small"] == -4.06342e-12
    assert errors["mirror_pfet_medium"] == -3.69063e-06
    assert operating_point(text) == {
        "out_current_a": 2e-05,
        "ref_current_a": 2e-05,
        "op_gm":         0.00018198,
        "op_gmbs":       4.14639e-05,
    }
    assert benchrun.log_faults(text) == []


def test_parser_reads_cascode_log_in_deck_order():
    text = (CASES / "cascode_log_good.txt").read_text()
    errors = ratio_errors(text, COPIES)
    assert list(errors) == list(COPIES)
    assert errors["cascode_small.rail"] == -0.0849144
    assert errors["cascode_pfet_medium.rail"] == -2.9499
    assert errors["cascode_pfet_std.mid"] == -0.00668976
    figures = margins(text)
    assert list(figures) == list(DEVICES)
    assert figures["cascode_large.M3"] == 376.848
    assert benchrun.weakest_margin(figures) == ("cascode_pfet_medium.M1", -40.1218)
    assert benchrun.log_faults(text) == []


@pytest.mark.parametrize("case, says", [
    ("mirror_log_missing.txt", "no line 'ratio_error_pct"),
    ("mirror_log_garbled.txt", "garbled"),
    ("mirror_log_three.txt",   "3 lines 'ratio_error_pct"),
    ("mirror_log_five.txt",    "5 lines 'ratio_error_pct"),
])
def test_parser_refuses_mirror_log(case, says):
    with pytest.raises(BenchError, match=says):
        ratio_errors((CASES / case).read_text(), MIRRORS)


@pytest.mark.parametrize("case, says", [
    ("cascode_log_missing.txt",  "no line 'ratio_error_pct"),
    ("cascode_log_garbled.txt",  "garbled"),
    ("cascode_log_fourteen.txt", "14 lines 'ratio_error_pct"),
    ("cascode_log_sixteen.txt",  "16 lines 'ratio_error_pct"),
])
def test_parser_refuses_cascode_log(case, says):
    with pytest.raises(BenchError, match=says):
        ratio_errors((CASES / case).read_text(), COPIES)


@pytest.mark.parametrize("case, says", [
    ("mirror_log_no_gmbs.txt",    "no line 'op_gmbs"),
    ("mirror_log_gm_garbled.txt", "garbled"),
])
def test_parser_refuses_operating_point(case, says):
    with pytest.raises(BenchError, match=says):
        operating_point((CASES / case).read_text())


def test_parser_refuses_nineteen_margins():
    with pytest.raises(BenchError, match="19 lines 'sat_margin_mv"):
        margins((CASES / "cascode_log_nineteen.txt").read_text())


# ----------------------------------------------------------------------------
# Netlist edit
# ----------------------------------------------------------------------------

def test_drain_source_resistor_moves_output_device_only():
    text = (CASES / "mirror_cells.spice").read_text()
    lines = benchrun.with_drain_source_resistor(text, "mirror_small", "out", 1000.0).splitlines()
    assert "XM1 in in source body sky130_fd_pr__nfet_01v8 L=1 W=4 nf=4 m=1" in lines
    assert "XM2 out in source_r body sky130_fd_pr__nfet_01v8 L=1 W=4 nf=4 m=1" in lines
    assert "XM2 out in source body sky130_fd_pr__nfet_01v8 L=1 W=8 nf=8 m=1" in lines
    assert lines.count("Rsource_r source_r source 1000") == 1
    assert lines[lines.index("Rsource_r source_r source 1000") + 1] == ".ends"


def test_drain_source_resistor_joins_continuation_lines():
    text = (CASES / "mirror_cells.spice").read_text()
    edited = benchrun.with_drain_source_resistor(text, "mirror_split", "out", 1000.0)
    assert edited.count("in source_r body") == 2
    assert edited.count("Rsource_r source_r source 1000") == 1


@pytest.mark.parametrize("cell, says", [
    ("mirror_nodrain",  "drain on out"),
    ("mirror_moved",    "not on the port source"),
    ("mirror_noport",   "no port source"),
    ("mirror_unended",  "no closed subcircuit"),
    ("mirror_open",     "no closed subcircuit"),
    ("mirror_absent",   "no closed subcircuit"),
])
def test_drain_source_resistor_refuses(cell, says):
    text = (CASES / "mirror_cells.spice").read_text()
    with pytest.raises(BenchError, match=says):
        benchrun.with_drain_source_resistor(text, cell, "out", 1000.0)


# ----------------------------------------------------------------------------
# Run folders of the nine points
# ----------------------------------------------------------------------------

def point_folders(root, names):
    for name in names:
        folder = root / "spec" / CASCODE_BENCH / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("sat_margin_mv = 1\n")
    return root


NINE_FOLDERS = [f"{corner}_temp_{temp}.0" for corner, temp in benchrun.NINE_POINTS]


def test_point_logs_by_corner_and_temperature(tmp_path):
    logs = benchrun.point_logs(point_folders(tmp_path, NINE_FOLDERS), CASCODE_BENCH)
    assert set(logs) == set(benchrun.NINE_POINTS)
    assert logs[("ff", -40)].parent.name == "ff_temp_-40.0"


@pytest.mark.parametrize("names, says", [
    (NINE_FOLDERS[:-1],                    "no run log of bench cascode_op at ff 125 C"),
    (NINE_FOLDERS + ["ff_temp_85.0"],      "at points not asked for: ff 85 C"),
    (NINE_FOLDERS[1:] + ["tt_temp_-40"],   "run folder tt_temp_-40 of bench cascode_op names no corner"),
    (NINE_FOLDERS[1:] + ["sf_temp_-40.0"], "run folder sf_temp_-40.0 of bench cascode_op names no corner"),
    ([],                                   "no run log of bench cascode_op at tt -40 C"),
])
def test_point_logs_refused(tmp_path, names, says):
    with pytest.raises(BenchError, match=says):
        benchrun.point_logs(point_folders(tmp_path, names), CASCODE_BENCH)
