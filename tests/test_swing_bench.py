# ----------------------------------------------------------------------------
# test_swing_bench.py : swing bench on behavioral stand-ins of the OTA
# ----------------------------------------------------------------------------

import math
import re
import tomllib

import pytest

import benchrun
from benchrun import ROOT, BenchError

# ----------------------------------------------------------------------------
# Bench, stand-ins and hand calculation
# ----------------------------------------------------------------------------

DECK    = ROOT / "benches" / "swing.sp"
RUNS    = ROOT / "build" / "tests" / "swing"
CASES   = ROOT / "tests" / "cases"
STANDIN = CASES / "swing_standin.spice"
LIMITS  = ROOT / "signoff" / "ota.limits.toml"
FIGURES = ("vod_pp_v", "vod_high_v", "vod_low_v", "gain0_db")

# For vod = vs*tanh(gain*vid/vs) the incremental gain is gain*(1 - (vod/vs)^2),
# so it is 1 dB down at vod = EDGE*vs.
EDGE  = math.sqrt(1 - 10 ** (-1 / 20))
STEP  = 0.01
GAIN  = 1e5
CINT  = 1e-9
CLOAD = 1e-12

# Frequencies of the gain reading and of its check, and the check's bar
READ_HZ  = 0.01
CHECK_HZ = 0.001
CHECK_DB = 0.01


def swing_limit(limits=LIMITS):
    """The least peak-to-peak swing of the specification's output_swing row."""
    rows = [row for row in tomllib.loads(limits.read_text()).get("spec", []) if row.get("name") == "output_swing"]
    if len(rows) != 1:
        raise BenchError(f"{len(rows)} rows output_swing in {limits.name}, not 1")
    return rows[0]["min"]


def standin(**values):
    """The stand-in with its parameters' defaults replaced by values."""
    return benchrun.with_defaults(STANDIN, **values)


def pole_for_change(change_db):
    """The stand-in's pole parameter at which the gain read moves by change_db from READ_HZ
    to CHECK_HZ. The parameter counts cint alone, and the bench's load adds to it."""
    ratio = 10 ** (change_db / 10)
    square = (ratio - 1) / (1 - ratio * (CHECK_HZ / READ_HZ) ** 2)
    return READ_HZ / math.sqrt(square) * (CINT + CLOAD) / CINT


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def deck_text(cells_text, vdd, edits):
    """The bench with supply, load and cells before its body, and each (old, new) of edits made once."""
    title, *body = DECK.read_text().splitlines()
    body = "\n".join(body)
    for old, new in edits:
        if body.count(old) != 1:
            raise BenchError(f"the bench holds {body.count(old)} copies of {old!r}, not 1")
        body = body.replace(old, new)
    return "\n".join([title, f".param vdd={vdd}", f".param cload={CLOAD}", cells_text.rstrip(), body, ""])


def run_swing(name, cells_text, vdd=1.8, edits=()):
    """Run the bench once in its own folder and return (figures, log text)."""
    text = benchrun.run_deck(RUNS / name, "swing.sp", deck_text(cells_text, vdd, edits))
    figures = {figure: benchrun.parse_figures(text, figure, ("gribo_ota",))["gribo_ota"] for figure in FIGURES}
    return figures, text


def printed_figures(name):
    """The figures that the run name printed, whether it failed or not."""
    text = (RUNS / name / "run.log").read_text()
    return [figure for figure in FIGURES if re.search(rf"(?m)^\s*{figure}\b", text)]


def assert_fails(name, cells_text, says, **run):
    with pytest.raises(BenchError, match=says):
        run_swing(name, cells_text, **run)
    assert printed_figures(name) == []


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

def test_symmetric_law_meets_hand_calculation():
    figures, _ = run_swing("symmetric", standin(vs_high=2, vs_low=2))
    assert figures["vod_high_v"] == pytest.approx(EDGE * 2, abs=STEP)
    assert figures["vod_low_v"] == pytest.approx(-EDGE * 2, abs=STEP)
    assert figures["vod_pp_v"] == pytest.approx(figures["vod_high_v"] - figures["vod_low_v"], abs=1e-5)
    assert figures["gain0_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)


@pytest.mark.parametrize("vs_high, vs_low", [(1.5, 2.5), (2.5, 1.5)])
def test_each_edge_from_its_own_side(vs_high, vs_low):
    figures, _ = run_swing(f"asymmetric_{vs_high:g}_{vs_low:g}", standin(vs_high=vs_high, vs_low=vs_low))
    assert figures["vod_high_v"] == pytest.approx(EDGE * vs_high, abs=STEP)
    assert figures["vod_low_v"] == pytest.approx(-EDGE * vs_low, abs=STEP)
    assert figures["vod_pp_v"] == pytest.approx(EDGE * (vs_high + vs_low), abs=STEP)


@pytest.mark.parametrize("margin, holds", [(0.005, True), (-0.005, False)])
def test_swing_just_past_the_limit(margin, holds):
    limit = swing_limit()
    swing = limit + margin
    figures, _ = run_swing(f"limit_{margin:+g}", standin(vs_high=swing / (2 * EDGE), vs_low=swing / (2 * EDGE)))
    assert figures["vod_pp_v"] == pytest.approx(swing, abs=STEP)
    assert (figures["vod_pp_v"] >= limit) is holds


def test_hard_clip_puts_edges_on_last_point_within():
    figures, _ = run_swing("clip", standin(vs_high=2, vs_low=2, clip=0.505))
    assert figures["vod_high_v"] == pytest.approx(0.505, abs=STEP)
    assert figures["vod_low_v"] == pytest.approx(-0.505, abs=STEP)
    assert figures["vod_high_v"] <= 0.505 and figures["vod_low_v"] >= -0.505


def test_lower_frequency_reads_the_same():
    cells_text = standin(vs_high=1.5, vs_low=2.5)
    figures, _ = run_swing("read_hz", cells_text)
    lowered, _ = run_swing("read_hz_lowered", cells_text, edits=[
        (f"let read_hz     = {READ_HZ:g}", f"let read_hz     = {READ_HZ / 10:g}"),
        (f"let check_hz    = {CHECK_HZ:g}", f"let check_hz    = {CHECK_HZ / 10:g}"),
    ])
    assert lowered["gain0_db"] == pytest.approx(figures["gain0_db"], abs=1e-4)
    assert lowered["vod_high_v"] == pytest.approx(figures["vod_high_v"], abs=1e-5)
    assert lowered["vod_low_v"] == pytest.approx(figures["vod_low_v"], abs=1e-5)


# ----------------------------------------------------------------------------
# Bounds of the sweep
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vdd", [1.8, 1.2])
@pytest.mark.parametrize("margin, holds", [(-0.005, True), (0.005, False)])
def test_edge_just_inside_and_outside_vdd(vdd, margin, holds):
    name = f"rail_{vdd:g}_{margin:+g}"
    edge = vdd + margin
    cells_text = standin(vs_high=edge / EDGE, vs_low=2)
    if holds:
        figures, _ = run_swing(name, cells_text, vdd=vdd)
        assert figures["vod_high_v"] == pytest.approx(edge, abs=STEP)
    else:
        assert_fails(name, cells_text, f"no 1 dB gain loss between 0 and {vdd:g} V", vdd=vdd)


@pytest.mark.parametrize("change_db, holds", [(0.9 * CHECK_DB, True), (1.1 * CHECK_DB, False)])
def test_pole_near_the_reading(change_db, holds):
    name = f"pole_{change_db:g}"
    cells_text = standin(pole=pole_for_change(change_db))
    if holds:
        figures, _ = run_swing(name, cells_text)
        assert figures["vod_pp_v"] == pytest.approx(4 * EDGE, abs=STEP)
    else:
        assert_fails(name, cells_text, "moves by more than")


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vs_high, vs_low, side", [(1e3, 1e3, ""), (1e3, 2, ""), (2, 1e3, "-")])
def test_no_loss_within_vdd_fails(vs_high, vs_low, side):
    assert_fails(f"no_loss_{vs_high:g}_{vs_low:g}", standin(vs_high=vs_high, vs_low=vs_low),
                 f"no 1 dB gain loss between 0 and {side}1.8 V")


# With vs = 2 the 1 dB edge lies at vid = 2 atanh(EDGE)/gain, so the inputs
# sit 0.3425/gain from vcm there, inside the rails of 1.8 V for a gain of
# 0.3806 or more. One step past the edge moves them by about 1 %.
@pytest.mark.parametrize("gain, holds", [(0.45, True), (0.33, False)])
def test_input_beyond_the_rails_voids_the_run(gain, holds):
    name = f"low_gain_{gain:g}"
    cells_text = standin(gain=gain)
    if holds:
        figures, _ = run_swing(name, cells_text)
        assert figures["vod_pp_v"] == pytest.approx(4 * EDGE, abs=STEP)
    else:
        assert_fails(name, cells_text, "drives an input beyond the rails at a target")


def test_input_beyond_the_rails_at_zero_voids_the_run():
    assert_fails("offset_beyond_rails", standin(gain=1e5), "beyond the rails at zero",
                 edits=[("Vvcm     vcm    0      {vdd/2}", "Vvcm     vcm    0      {vdd + 0.1}")])


def test_unreadable_centre_gain_fails():
    assert_fails("no_gain", standin(gain=0), "can't read the gain at zero")


def test_garbled_cell_fails():
    assert_fails("garbled", (CASES / "swing_garbled.spice").read_text(), "Mismatch of .subckt")


def test_missing_cell_fails():
    assert_fails("missing", "", "unknown subckt")


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def test_standin_refuses_unknown_parameter():
    with pytest.raises(BenchError, match="0 defaults of slope"):
        standin(slope=1)


@pytest.mark.parametrize("rows", ["", "[[spec]]\nname = \"output_swing\"\nmin = 1.0\n" * 2])
def test_swing_limit_refuses_other_than_one_row(tmp_path, rows):
    limits = tmp_path / "ota.limits.toml"
    limits.write_text("kind = \"analog\"\n" + rows)
    with pytest.raises(BenchError, match="rows output_swing"):
        swing_limit(limits)


def test_deck_edit_refuses_missing_text():
    with pytest.raises(BenchError, match="0 copies"):
        deck_text("", 1.8, [("let no_such_line = 0", "")])


def test_pole_formula_at_its_own_reading():
    pole = pole_for_change(CHECK_DB) * CINT / (CINT + CLOAD)
    change = 10 * math.log10((1 + (READ_HZ / pole) ** 2) / (1 + (CHECK_HZ / pole) ** 2))
    assert change == pytest.approx(CHECK_DB, rel=1e-9)
