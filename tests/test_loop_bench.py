# ----------------------------------------------------------------------------
# test_loop_bench.py : loop bench on behavioral stand-ins of the OTA
# ----------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

import benchrun
from benchrun import ROOT, BenchError

# ----------------------------------------------------------------------------
# Bench, stand-ins and bars
# ----------------------------------------------------------------------------

DECK    = ROOT / "benches" / "loop.sp"
RUNS    = ROOT / "build" / "tests" / "loop"
CASES   = ROOT / "tests" / "cases"
STANDIN = CASES / "loop_standin.spice"
FIGURES = ("pm_deg", "ugf_mhz", "crossings")
VDD     = 1.8
CLOAD   = 1e-12
SECONDS = 60

# Sweep of the bench, and the agreement asked of it
START_HZ = 1
STOP_HZ  = 10e9
HZ_BAR   = 0.01
DEG_BAR  = 0.5

# Grid of the hand calculation, 0.12 % a step
PER_DECADE = 2000

CROSSING = re.compile(r"\s*loop: crossing at (\S+) Hz with (\S+) degrees of margin\s*")
DEFAULT  = re.compile(r"\b(\w+)=(\S+)")


def defaults(text=None):
    """{name: value} of the stand-in's parameter defaults, each a plain number."""
    text = STANDIN.read_text() if text is None else text
    values = {}
    for line in text.splitlines():
        if not line.startswith("+"):
            continue
        for name, value in DEFAULT.findall(line):
            if not benchrun.NUMBER.fullmatch(value):
                raise BenchError(f"the stand-in's default {name}={value} is not a plain number")
            values[name] = float(value)
    if not values:
        raise BenchError("the stand-in has no parameter defaults")
    return values


def standin(**values):
    """The stand-in with its parameters' defaults replaced by values."""
    return benchrun.with_defaults(STANDIN, **values)


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

def loop_gain(hz, **values):
    """The loop gain of the stand-in in the bench at hz, with values in place of its defaults.
    It is the stand-in's own gain behind the pole of rout into the bench's load and the
    input capacitance, which the feedback wire puts in parallel."""
    p = defaults()
    if unknown := sorted(values.keys() - p.keys()):
        raise BenchError(f"the stand-in has no parameter {unknown[0]}")
    p |= values
    s = 2j * np.pi * np.asarray(hz, dtype=float)
    main = p["gain"] / ((1 + s / (2 * np.pi * p["pole1"])) * (1 + s / (2 * np.pi * p["pole2"])))
    x = s / (2 * np.pi * p["center"])
    band = p["boost"] * (x / p["q"]) / (1 + x / p["q"] + x * x)
    after = (1 + s / (2 * np.pi * p["pole3"])) * (1 + s / (2 * np.pi * p["pole4"]))
    return p["polarity"] * (main + band) / after / (1 + s * p["rout"] * (CLOAD + p["cin"]))


def hand_loop(**values):
    """(crossings, dB at START_HZ, degrees at START_HZ, dB at STOP_HZ) of the loop gain.
    Each crossing is (Hz, margin in degrees), the margin being 180 plus the phase
    unwrapped from START_HZ, where it is brought within [-180, 180)."""
    decades = math.log10(STOP_HZ / START_HZ)
    hz = np.logspace(math.log10(START_HZ), math.log10(STOP_HZ), round(decades * PER_DECADE) + 1)
    gain = loop_gain(hz, **values)
    degrees = np.degrees(np.unwrap(np.angle(gain)))
    degrees -= 360 * math.floor((degrees[0] + 180) / 360)
    above = np.abs(gain) >= 1

    # Each crossing by bisection on the logarithm of frequency
    crossings = []
    for k in np.flatnonzero(above[:-1] != above[1:]):
        low, high = math.log10(hz[k]), math.log10(hz[k + 1])
        for _ in range(60):
            middle = (low + high) / 2
            if (abs(loop_gain(10 ** middle, **values)) >= 1) == above[k]:
                low = middle
            else:
                high = middle
        cross_hz = 10 ** ((low + high) / 2)
        turn = math.degrees(np.angle(loop_gain(cross_hz, **values) / gain[k]))
        crossings.append((cross_hz, 180 + degrees[k] + turn))

    low_db, high_db = 20 * np.log10(np.abs(gain[[0, -1]]))
    return crossings, float(low_db), float(degrees[0]), float(high_db)


def least(crossings):
    """Index of the crossing with the least margin."""
    return min(range(len(crossings)), key=lambda k: crossings[k][1])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def deck_text(cells_text):
    """The bench with supply, load and cells before its body."""
    title, *body = DECK.read_text().splitlines()
    return "\n".join([title, f".param vdd={VDD}", f".param cload={CLOAD}", cells_text.rstrip(), *body, ""])


def parse_crossings(text):
    """[(Hz, margin)] of every line 'loop: crossing at F Hz with M degrees of margin'."""
    crossings = []
    for line in text.splitlines():
        if not line.lstrip().startswith("loop: crossing"):
            continue
        match = CROSSING.fullmatch(line)
        if not match or not all(benchrun.NUMBER.fullmatch(value) for value in match.groups()):
            raise BenchError(f"garbled crossing line: {line.strip()!r}")
        crossings.append((float(match[1]), float(match[2])))
    return crossings


def run_loop(name, cells_text):
    """Run the bench once in its own folder and return (figures, crossings, log text)."""
    text = benchrun.run_deck(RUNS / name, "loop.sp", deck_text(cells_text), SECONDS)
    figures = {figure: benchrun.parse_figures(text, figure, ("gribo_ota",))["gribo_ota"] for figure in FIGURES}
    return figures, parse_crossings(text), text


def printed_figures(name):
    """The figures that the run name printed, whether it failed or not."""
    text = (RUNS / name / "run.log").read_text()
    return [figure for figure in FIGURES if re.search(rf"(?m)^\s*{figure}\b", text)]


def assert_fails(name, cells_text, says):
    """The run must fail, its log must hold a line matching says, and it must print no figure."""
    with pytest.raises(BenchError):
        run_loop(name, cells_text)
    assert re.search(says, (RUNS / name / "run.log").read_text(), re.M)
    assert printed_figures(name) == []


def assert_agrees(name, **values):
    """Run the stand-in with values and hold every figure to the hand calculation.
    Returns the hand calculation's crossings and the bench's figures."""
    hand, *_ = hand_loop(**values)
    figures, crossings, _ = run_loop(name, standin(**values))
    assert figures["crossings"] == len(hand)
    assert len(crossings) == len(hand)
    for (cross_hz, margin), (hand_hz, hand_margin) in zip(crossings, hand):
        assert cross_hz == pytest.approx(hand_hz, rel=HZ_BAR)
        assert margin == pytest.approx(hand_margin, abs=DEG_BAR)
    assert figures["ugf_mhz"] == pytest.approx(hand[0][0] / 1e6, rel=HZ_BAR)
    assert figures["pm_deg"] == pytest.approx(hand[least(hand)][1], abs=DEG_BAR)
    return hand, figures


# ----------------------------------------------------------------------------
# Margins against the hand calculation
# ----------------------------------------------------------------------------

def test_two_poles_near_60_degrees():
    hand, figures = assert_agrees("two_poles", pole2=1.5e7)
    assert len(hand) == 1
    assert hand[0][1] == pytest.approx(60, abs=0.1)
    assert figures["crossings"] == 1


# The band-pass path lifts the gain above 0 dB again after the main path's
# crossing. Poles 3 and 4 at its center give the last crossing the least
# margin in the first case, and pole 3 near the first crossing gives the
# first crossing the least margin in the second.
@pytest.mark.parametrize("name, values, lowest", [
    ("later_least", dict(boost=3, center=3e8, q=2, pole3=3e8, pole4=3e8), 2),
    ("first_least", dict(boost=5, center=1e8, q=0.5, pole3=1.5e7), 0),
])
def test_least_margin_of_three_crossings(name, values, lowest):
    hand, figures = assert_agrees(name, **values)
    assert len(hand) == 3
    assert least(hand) == lowest
    others = [margin for k, (_, margin) in enumerate(hand) if k != lowest]
    assert min(others) - hand[lowest][1] > 10
    assert figures["pm_deg"] == pytest.approx(hand[lowest][1], abs=DEG_BAR)


# Two poles at 2.3 MHz take the single crossing to -20 degrees. The boosted
# loop with a second main pole reaches its third crossing after more than a
# whole turn of lag, at -240 degrees of margin.
@pytest.mark.parametrize("name, values, margin", [
    ("negative_single", dict(pole2=2.3e6, pole3=2.3e6), -20),
    ("negative_boosted", dict(pole2=1.5e7, boost=2, center=2e8, q=2), -240),
])
def test_negative_margin_is_not_wrapped(name, values, margin):
    hand, figures = assert_agrees(name, **values)
    assert hand[least(hand)][1] == pytest.approx(margin, abs=1)
    assert figures["pm_deg"] == pytest.approx(margin, abs=1)


# The bench's loads are 1 pF, so 10 kohm of output resistance adds a pole at
# 15.9 MHz, which takes about 24 degrees from the two-pole loop. With 2 pF at
# each input as well the pole moves to 5.3 MHz. The input capacitance draws
# its current through the probe, which the voltage injection alone would
# misread.
@pytest.mark.parametrize("name, cin, loss", [("output_resistance", 0, 20), ("input_capacitance", 2e-12, 40)])
def test_loading_is_seen_by_the_loop(name, cin, loss):
    unloaded, *_ = hand_loop(pole2=1.5e7)
    hand, _ = assert_agrees(name, pole2=1.5e7, rout=1e4, cin=cin)
    assert len(hand) == 1
    assert unloaded[0][1] - hand[0][1] > loss


# A peak of the band-pass path 1 % wide, between two sweep points, lifts the
# gain above 0 dB for less than one step of the sweep (4.7 %). The poles at
# 100 MHz give its upper crossing the least margin.
@pytest.mark.xfail(strict=True, reason="benches/loop.sp looks for crossings only between its sweep points, "
                   "100 a decade, so a peak above 0 dB narrower than one step is never judged: it reads "
                   "one crossing, where the loop crosses three times and has its least margin at the third")
def test_narrow_peak_between_sweep_points():
    values = dict(boost=2.4, center=10 ** (8 + 0.5 / 100), q=100, pole3=1e8, pole4=1e8)
    hand, *_ = hand_loop(**values)
    assert len(hand) == 3 and least(hand) == 2
    assert_agrees("narrow_peak", **values)


# ----------------------------------------------------------------------------
# Bounds of the sweep
# ----------------------------------------------------------------------------

# A gain of exactly 1 reads -4e-12 dB at 1 Hz, from its pole at 1 MHz.
@pytest.mark.parametrize("gain, holds", [(1.01, True), (1.0, False), (0.99, False)])
def test_gain_at_the_start(gain, holds):
    name = f"start_gain_{gain:g}"
    values = dict(gain=gain, pole1=1e6)
    _, low_db, _, _ = hand_loop(**values)
    assert (low_db > 0) is holds
    if holds:
        assert_agrees(name, **values)
    else:
        assert_fails(name, standin(**values),
                     r"^Error: loop gain is \S+ dB at 1 Hz, so the loop has no unity crossing$")


def start_values(side, degrees):
    """Stand-in values whose loop phase at START_HZ is degrees of lag or lead.
    Lag comes from two equal poles near START_HZ. Lead up to 90 degrees comes
    from the band-pass path alone, and lead past 90 from the reversed two poles."""
    if side == "lag" or degrees > 90:
        lag = degrees if side == "lag" else 180 - degrees
        pole = START_HZ / math.tan(math.radians(lag / 2))
        return dict(gain=1e6, pole1=pole, pole2=pole, polarity=1 if side == "lag" else -1)
    slope = math.tan(math.radians(90 - degrees))
    center = START_HZ * (1 + math.sqrt(1 + 4 * slope ** 2)) / (2 * slope)
    return dict(gain=0, boost=1e4, center=center, q=1)


@pytest.mark.parametrize("side", ["lag", "lead"])
@pytest.mark.parametrize("degrees, holds", [(89.5, True), (90.5, False)])
def test_phase_at_the_start(side, degrees, holds):
    name = f"start_{side}_{degrees:g}"
    values = start_values(side, degrees)
    _, _, low_deg, _ = hand_loop(**values)
    assert low_deg == pytest.approx(degrees if side == "lead" else -degrees, abs=1e-6)
    if holds:
        assert_agrees(name, **values)
    else:
        assert_fails(name, standin(**values),
                     r"^Error: loop phase is \S+ degrees at 1 Hz, so the feedback is not negative$")


def test_reversed_polarity_fails():
    assert_fails("reversed", standin(polarity=-1),
                 r"^Error: loop phase is \S+ degrees at 1 Hz, so the feedback is not negative$")


@pytest.mark.parametrize("stop_db, holds", [(-0.1, True), (0.1, False)])
def test_gain_at_the_stop(stop_db, holds):
    name = f"stop_gain_{stop_db:+g}"
    gain = 1e3
    values = dict(gain=gain, pole1=STOP_HZ / math.sqrt((gain / 10 ** (stop_db / 20)) ** 2 - 1))
    _, _, _, high_db = hand_loop(**values)
    assert high_db == pytest.approx(stop_db, abs=1e-3)
    if holds:
        assert_agrees(name, **values)
    else:
        assert_fails(name, standin(**values),
                     r"^Error: loop gain is still \S+ dB at \S+ Hz, the end of the sweep$")


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gain, says", [
    (0.5, r"^Error: loop gain is \S+ dB at 1 Hz, so the loop has no unity crossing$"),
    (10, r"^Error: loop gain is still \S+ dB at \S+ Hz, the end of the sweep$"),
])
def test_no_crossing_fails(gain, says):
    values = dict(gain=gain, pole1=1e15)
    assert hand_loop(**values)[0] == []
    assert_fails(f"no_crossing_{gain:g}", standin(**values), says)


# With no gain at all the probe readings make the deck's loop-gain formula
# divide by zero.
def test_unreadable_loop_gain_fails():
    assert_fails("no_gain", standin(gain=0), r"^Error: loop ")


def test_garbled_cell_fails():
    assert_fails("garbled", (CASES / "loop_garbled.spice").read_text(), r"Mismatch of \.subckt")


def test_missing_cell_fails():
    assert_fails("missing", "", "unknown subckt")


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def test_standin_refuses_unknown_parameter():
    with pytest.raises(BenchError, match="0 defaults of slope"):
        standin(slope=1)


def test_defaults_refuse_a_suffixed_value():
    with pytest.raises(BenchError, match="rout=1m is not a plain number"):
        defaults(".subckt gribo_ota a b\n+ gain=1e4 rout=1m\n.ends\n")


def test_hand_calculation_of_one_pole():
    crossings, low_db, low_deg, _ = hand_loop(gain=1e4, pole1=1e3)
    ugf = 1e3 * math.sqrt(1e8 - 1)
    assert len(crossings) == 1
    assert crossings[0][0] == pytest.approx(ugf, rel=1e-6)
    assert crossings[0][1] == pytest.approx(90 + math.degrees(math.atan(1e3 / ugf)), abs=1e-3)
    assert low_db == pytest.approx(80 - 10 * math.log10(1 + 1e-6), abs=1e-6)
    assert low_deg == pytest.approx(-math.degrees(math.atan(1e-3)), abs=1e-6)


def test_hand_calculation_keeps_lag_past_180_degrees():
    crossings, *_ = hand_loop(gain=1e4, pole1=1e3, pole2=2.3e6, pole3=2.3e6)
    cross_hz, margin = crossings[0]
    lag = math.degrees(math.atan(cross_hz / 1e3) + 2 * math.atan(cross_hz / 2.3e6))
    assert len(crossings) == 1
    assert lag > 180
    assert margin == pytest.approx(180 - lag, abs=1e-3)


def test_hand_calculation_refuses_unknown_parameter():
    with pytest.raises(BenchError, match="no parameter slope"):
        loop_gain(1, slope=1)
