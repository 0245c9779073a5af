# ----------------------------------------------------------------------------
# test_startup_bench.py : startup bench on behavioral stand-ins of the OTA
# ----------------------------------------------------------------------------

import re
import tomllib

import pytest

import benchrun
from benchrun import ROOT, BenchError
from gribo import ota

# ----------------------------------------------------------------------------
# Bench, stand-ins and hand calculation
# ----------------------------------------------------------------------------

DECK    = ROOT / "benches" / "startup.sp"
RUNS    = ROOT / "build" / "tests" / "startup"
CASES   = ROOT / "tests" / "cases"
STANDIN = CASES / "startup_standin.spice"
CONFIG  = ROOT / "signoff" / "ota.toml"
CLOAD   = 1e-12
SECONDS = 120

FIGURES = ("kick_still_mv", "ramp_still_mv", "down_still_mv", "kick_mv", "err_mv", "down_mv")
STILL   = {"kick": "kick_still_mv", "ramp": "ramp_still_mv", "down": "down_still_mv"}
ERROR   = {"kick": "kick_mv", "ramp": "err_mv", "down": "down_mv"}

# Deck timing
STOP_S   = 4e-6
WINDOW_S = 500e-9

# Memory nets of each copy, and what moves them. The kick is 2 uA for 1 ns.
# The ramp takes v(vdd) from 0.45 V to 0.9 V, the stand-in's window, in 250 ns
# of its 1 us to 1.8 V. v(ibias) lies under 0.3 V from 105 ns to 1.105 us.
MEMORY        = {"kick": ("xp", "yp"), "ramp": ("cmfb", "lift_p"), "down": ("nbias", "ref_n")}
KICK_COULOMB  = 2e-15
RAMP_WINDOW_S = 250e-9
DOWN_S        = 1e-6
CMEM          = 1e-12
HOLD_OHMS     = 1e12

# Readings
QUIET_MV = 1e-3
RELATIVE = 0.02
MARGIN   = 0.01

# Step of the net-by-net run
STEP_V      = -7e-3
STEP_TIME_S = 2e-6


def row_limit(name, config=CONFIG):
    """(figure, max) of the startup row name of the sign-off configuration."""
    rows = [row for row in tomllib.loads(config.read_text()).get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise BenchError(f"{len(rows)} rows {name} in {config.name}, not 1")
    bench, _, figure = rows[0].get("figure", "").partition(".")
    if bench != "startup" or figure not in FIGURES:
        raise BenchError(f"row {name} judges {rows[0].get('figure')!r}, not a figure of the startup bench")
    return figure, rows[0]["max"]


def standin(**values):
    """The stand-in with its parameters' defaults replaced by values."""
    return benchrun.with_defaults(STANDIN, **values)


def displaced(copy, net, millivolts):
    """Stand-in values that leave net of copy displaced by millivolts at the end of the run."""
    volts = millivolts * 1e-3
    if copy == "kick":
        return {f"hold_{net}": HOLD_OHMS, f"cap_{net}": KICK_COULOMB / volts}
    if copy == "ramp":
        return {f"ramp_{net}": CMEM * volts / RAMP_WINDOW_S}
    return {f"down_{net}": CMEM * volts / DOWN_S}


def renamed(text, net, new):
    """The stand-in with net renamed to new after its .subckt line, so that the ports stay."""
    header = re.match(r"(?s).*?^\.subckt\b[^\n]*\n(?:\+[^\n]*\n)*", text, re.M)
    if not header:
        raise BenchError("the stand-in has no .subckt line")
    body, count = re.subn(rf"\b{re.escape(net)}\b", new, text[header.end():])
    if count == 0:
        raise BenchError(f"the stand-in has no net {net}")
    return text[:header.end()] + body


def with_step(text, net, volts):
    """The stand-in with net moved behind a source that steps it by volts at STEP_TIME_S."""
    text = renamed(text, net, f"{net}_inner")
    step = f"Bstep    {net}  {net}_inner  v = time > {STEP_TIME_S:g} ? {volts:g} : 0\n"
    if text.count("\n.ends") != 1:
        raise BenchError("the stand-in has no single .ends line")
    return text.replace("\n.ends", "\n" + step + ".ends")


def cut_off(text):
    """The stand-in without its .ends line."""
    if text.count("\n.ends") != 1:
        raise BenchError("the stand-in has no single .ends line")
    return text[:text.index("\n.ends") + 1]


def internal_nets():
    """Every net of gribo_ota that is not a port, from the circuit's devices."""
    return sorted({net for device in ota.DEVICES for _, net in device.pins} - set(ota.PORTS))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def deck_text(cells_text):
    """The bench with supply, load and cells before its body."""
    title, *body = DECK.read_text().splitlines()
    return "\n".join([title, ".param vdd=1.8", f".param cload={CLOAD:g}", cells_text.rstrip(), *body, ""])


def run_startup(name, cells_text):
    """Run the bench once in its own folder and return {figure: value}."""
    text = benchrun.run_deck(RUNS / name, "startup.sp", deck_text(cells_text), SECONDS)
    return {figure: benchrun.parse_figures(text, figure, ("gribo_ota",))["gribo_ota"] for figure in FIGURES}


def printed_figures(name):
    """The figures that the run name printed, whether it failed or not."""
    text = (RUNS / name / "run.log").read_text()
    return [figure for figure in FIGURES if re.search(rf"(?m)^\s*{figure}\s*=", text)]


def assert_fails(name, cells_text, says):
    """Run, expect a BenchError matching says, and return the figures that the log holds all the same."""
    with pytest.raises(BenchError, match=says):
        run_startup(name, cells_text)
    return printed_figures(name)


def assert_quiet(figures, names):
    for name in names:
        assert abs(figures[name]) < QUIET_MV, name


# ----------------------------------------------------------------------------
# Quiet stand-in
# ----------------------------------------------------------------------------

def test_quiet_standin_reads_still_and_home():
    figures = run_startup("quiet", standin())
    assert_quiet(figures, FIGURES)


# ----------------------------------------------------------------------------
# Stillness
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("net", ["xp", "xn", "xr", "out"])
def test_oscillation_on_each_still_net(net):
    amplitude = 4e-3
    figures = run_startup(f"still_{net}", standin(**{f"osc_{net}": amplitude}))
    for name in STILL.values():
        assert figures[name] == pytest.approx(2e3 * amplitude, rel=RELATIVE), name


@pytest.mark.parametrize("on_xp, on_xr", [(5e-3, 3e-3), (3e-3, 5e-3)])
def test_stillness_picks_the_largest(on_xp, on_xr):
    figures = run_startup(f"still_xp_{on_xp * 1e3:g}_xr_{on_xr * 1e3:g}", standin(osc_xp=on_xp, osc_xr=on_xr))
    for name in STILL.values():
        assert figures[name] == pytest.approx(2e3 * max(on_xp, on_xr), rel=RELATIVE), name


def test_oscillation_stopped_before_the_window_reads_still():
    figures = run_startup("window_off_before", standin(osc_xp=5e-3, osc_off=STOP_S - WINDOW_S - 20e-9))
    assert_quiet(figures, FIGURES)


def test_oscillation_stopped_inside_the_window_reads_its_swing():
    figures = run_startup("window_off_inside", standin(osc_xp=5e-3, osc_off=STOP_S - WINDOW_S + 20e-9))
    for name in STILL.values():
        assert figures[name] == pytest.approx(10, rel=RELATIVE), name


def test_oscillation_started_before_the_end_reads_its_swing():
    figures = run_startup("window_on_end", standin(osc_xp=5e-3, osc_on=STOP_S - 20e-9))
    for name in STILL.values():
        assert figures[name] == pytest.approx(10, rel=RELATIVE), name


@pytest.mark.parametrize("margin, holds", [(-MARGIN, True), (MARGIN, False)])
def test_stillness_just_past_the_limit(margin, holds):
    rows = [row_limit(name) for name in ("kick_stillness", "startup_stillness", "power_down_stillness")]
    limits = {limit for _, limit in rows}
    assert len(limits) == 1
    swing_mv = limits.pop() * (1 + margin)
    figures = run_startup(f"still_limit_{margin:+g}", standin(osc_xp=swing_mv * 1e-3 / 2))
    for figure, limit in rows:
        assert figures[figure] == pytest.approx(swing_mv, rel=RELATIVE), figure
        assert (figures[figure] <= limit) is holds, figure


# ----------------------------------------------------------------------------
# End error
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("copy", ["kick", "ramp", "down"])
@pytest.mark.parametrize("first_mv, second_mv", [(5, 15), (15, 5)])
def test_error_picks_the_largest_of_its_own_copy(copy, first_mv, second_mv):
    first, second = MEMORY[copy]
    values = displaced(copy, first, first_mv) | displaced(copy, second, second_mv)
    figures = run_startup(f"error_{copy}_{first_mv}_{second_mv}", standin(**values))
    assert figures[ERROR[copy]] == pytest.approx(max(first_mv, second_mv), rel=RELATIVE)
    assert_quiet(figures, [ERROR[other] for other in ERROR if other != copy])


@pytest.mark.parametrize("name", ["kick_error", "startup_error", "power_down_error"])
@pytest.mark.parametrize("margin, holds", [(-MARGIN, True), (MARGIN, False)])
def test_error_just_past_the_limit(name, margin, holds):
    figure, limit = row_limit(name)
    copy = next(copy for copy, error in ERROR.items() if error == figure)
    millivolts = limit * (1 + margin)
    figures = run_startup(f"error_limit_{name}_{margin:+g}", standin(**displaced(copy, MEMORY[copy][0], millivolts)))
    assert figures[figure] == pytest.approx(millivolts, rel=RELATIVE)
    assert (figures[figure] <= limit) is holds


# The law is off, so that a step at one output is not shared with the other
# by the loop. The step reaches all three copies alike.
@pytest.mark.parametrize("net", internal_nets() + ["outp", "outn"])
def test_error_reads_every_net(net):
    figures = run_startup(f"net_{net}", with_step(standin(gain=0), net, STEP_V))
    for name in ERROR.values():
        assert figures[name] == pytest.approx(abs(STEP_V) * 1e3, rel=RELATIVE), name


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------
# Where a vector is missing, ngspice prints an error line for each read of it,
# goes on with the last value it held, exits with 0 and prints all six
# figures. Only the error line voids such a run.

def test_missing_error_net_fails():
    printed = assert_fails("missing_lift_n", renamed(standin(), "lift_n", "lift_gone"), r"xkick\.lift_n")
    assert printed == list(FIGURES)


def test_missing_still_net_fails():
    printed = assert_fails("missing_xr", renamed(standin(), "xr", "xr_gone"), r"xkick\.xr")
    assert printed == list(FIGURES)


def test_cut_off_cell_fails():
    printed = assert_fails("cut_off", cut_off(standin()), r"Mismatch of \.subckt")
    assert printed == []


def test_missing_cell_fails():
    printed = assert_fails("missing", "", "unknown subckt")
    assert printed == []


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def test_standin_refuses_unknown_parameter():
    with pytest.raises(BenchError, match="0 defaults of slope"):
        standin(slope=1)


def test_renamed_refuses_unknown_net():
    with pytest.raises(BenchError, match="no net nowhere"):
        renamed(standin(), "nowhere", "elsewhere")


def test_renamed_keeps_the_ports():
    text = renamed(standin(), "outp", "outp_inner")
    assert ".subckt gribo_ota vdd vss inp inn outp outn ibias vcm\n" in text
    assert re.search(r"(?m)^Boutp\s+outp_inner\s", text)


def test_cut_off_drops_only_ends():
    text = cut_off(standin())
    assert ".ends" not in text
    assert standin().startswith(text)


@pytest.mark.parametrize("rows", ["", "[[spec]]\nname = \"kick_error\"\nfigure = \"startup.kick_mv\"\nmax = 10\n" * 2])
def test_row_limit_refuses_other_than_one_row(tmp_path, rows):
    config = tmp_path / "ota.toml"
    config.write_text("include = \"none\"\n" + rows)
    with pytest.raises(BenchError, match="rows kick_error"):
        row_limit("kick_error", config)


def test_row_limit_refuses_a_figure_of_another_bench(tmp_path):
    config = tmp_path / "ota.toml"
    config.write_text("[[spec]]\nname = \"kick_error\"\nfigure = \"op.kick_mv\"\nmax = 10\n")
    with pytest.raises(BenchError, match="not a figure of the startup bench"):
        row_limit("kick_error", config)
