# ----------------------------------------------------------------------------
# test_matching.py : threshold mismatch read from the kit's models
# ----------------------------------------------------------------------------

import math
import os
from pathlib import Path

import numpy as np
import pytest

from gribo import matching
from gribo.matching import MatchingError, PairSize

CASES    = Path(__file__).resolve().parent / "cases"
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
GLOBAL   = COMBINED / "continuous" / "models_global.spice"
FET      = COMBINED / "continuous" / "models_fet.spice"
LIBRARY  = COMBINED / "sky130.lib.spice"

# the four constants of the kit, in V um
KIT_CONSTANTS = {
    "nfet_01v8":     3.356e-3,
    "nfet_01v8_lvt": 5.456e-3,
    "pfet_01v8":     5.856e-3,
    "pfet_01v8_lvt": 10.89e-3,
}


def case_kit(global_file=GLOBAL, library_file=LIBRARY):
    return matching.read_files(global_file, FET, library_file)


def case_model(name, device):
    path = CASES / name
    return matching.read_device(path.read_text(), device, 1e-3, path)


# ----------------------------------------------------------------------------
# Matching constants
# ----------------------------------------------------------------------------

def test_constants_of_the_kit():
    constants = matching.read_constants(GLOBAL)
    assert constants == pytest.approx(KIT_CONSTANTS, rel=1e-12)


def test_constants_of_a_copy():
    assert matching.read_constants(CASES / "matching_global_good.spice") == \
        matching.read_constants(GLOBAL)


@pytest.mark.parametrize("name, message", [
    ("matching_global_garbled.spice",
     r"sw_mm_vth0_sky130_fd_pr__pfet_01v8 = '5\.8x56e-03' is not a number"),
    ("matching_global_split.spice",
     r"sw_mm_vth0_sky130_fd_pr__pfet_01v8 = '5\.856 e-03' is not a number"),
    ("matching_global_missing.spice", r"sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt is missing"),
    ("matching_global_twice.spice", r"sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt is defined 2 times"),
    ("matching_no_such_file.spice", r"can't be read"),
])
def test_bad_constants_fail(name, message):
    with pytest.raises(MatchingError, match=rf"{name}: .*{message}|{name}: {message}"):
        matching.read_constants(CASES / name)


def test_bad_constant_fails_the_kit():
    with pytest.raises(MatchingError, match="matching_global_garbled.spice"):
        case_kit(CASES / "matching_global_garbled.spice")


def test_scale_option():
    assert matching.read_scale(CASES / "matching_global_good.spice") == 1e-6
    with pytest.raises(MatchingError, match="matching_global_no_scale.spice: option scale is missing"):
        matching.read_scale(CASES / "matching_global_no_scale.spice")


def test_constant_reaches_sigma():
    doubled = case_kit(CASES / "matching_global_doubled.spice")
    for device in matching.DEVICES:
        ratio = matching.sigma_vt_pair(device, 4, 0.5, kit=doubled) / matching.sigma_vt_pair(device, 4, 0.5)
        assert ratio == pytest.approx(2.0 if device == "nfet_01v8" else 1.0, rel=1e-12)


# ----------------------------------------------------------------------------
# Mismatch section of the combined library
# ----------------------------------------------------------------------------

def test_mismatch_section_of_the_kit():
    assert matching.read_switch(LIBRARY) == 1.0
    with pytest.raises(MatchingError, match="section tt sets MC_MM_SWITCH = 0"):
        matching.read_switch(LIBRARY, "tt")


@pytest.mark.parametrize("name, section, message", [
    ("matching_library_off.spice", "tt_mm", "section tt_mm sets MC_MM_SWITCH = 0"),
    ("matching_library_garbled.spice", "tt_mm", "mismatch_factor = '1x' is not a number"),
    ("matching_library_good.spice", "ff_mm", "section ff_mm is missing"),
])
def test_bad_mismatch_section_fails(name, section, message):
    with pytest.raises(MatchingError, match=f"{name}: {message}|{name}: section {section}: {message}"):
        matching.read_switch(CASES / name, section)


def test_mismatch_factor_reaches_sigma():
    assert matching.read_switch(CASES / "matching_library_good.spice") == 1.0
    half = case_kit(library_file=CASES / "matching_library_half.spice")
    ratio = matching.sigma_vt("pfet_01v8", 8, 1, 4, kit=half) / matching.sigma_vt("pfet_01v8", 8, 1, 4)
    assert ratio == pytest.approx(0.5, rel=1e-12)


# ----------------------------------------------------------------------------
# Expression in the subcircuits
# ----------------------------------------------------------------------------

def test_term_inside_the_carrier():
    model = case_model("matching_fet_good.spice", "nfet_01v8")
    assert model.carrier == "swx_vth"
    assert model.spread == 1.0
    assert len(model.bins) == 2
    # (0.064/0.15 + 0.992) (0.245/1 + 0.965) (0.056/0.15 + 0.999) = 1.41867 x 1.21 x 1.37233
    assert model.geometry(1, 0.15) == pytest.approx(2.35573, rel=1e-5)
    # (0.064 + 0.992) (0.01225 + 0.965) (0.0028 + 0.999) = 1.056 x 0.97725 x 1.0018
    assert model.geometry(20, 1) == pytest.approx(1.03383, rel=1e-5)


def test_term_added_to_delvto():
    model = case_model("matching_fet_good.spice", "pfet_01v8")
    assert model.carrier is None
    assert model.geometry(1, 0.15) == 1.0


def test_subtracted_term_has_the_same_spread():
    good = case_model("matching_fet_good.spice", "pfet_01v8")
    assert case_model("matching_fet_subtracted.spice", "pfet_01v8") == good


@pytest.mark.parametrize("name, device, message", [
    ("matching_fet_two_terms.spice", "nfet_01v8", "MC_MM_SWITCH enters 2 terms"),
    ("matching_fet_no_mult.spice", "pfet_01v8", "in no form this reader knows"),
    ("matching_fet_factor_nf.spice", "nfet_01v8", "by a factor this reader doesn't know"),
    ("matching_fet_squared.spice", "nfet_01v8", "by a factor this reader doesn't know"),
    ("matching_fet_bin_garbled.spice", "nfet_01v8",
     "model nshort_model.2 has no readable lmin, lmax, wmin and wmax"),
    ("matching_fet_good.spice", "nfet_01v8_lvt", "subcircuit sky130_fd_pr__nfet_01v8_lvt is missing"),
])
def test_bad_subcircuit_fails(name, device, message):
    with pytest.raises(MatchingError, match=f"{name}: .*{message}"):
        case_model(name, device)


def test_expressions_of_the_kit():
    kit = matching.read_kit()
    assert kit.model("nfet_01v8").carrier == "swx_vth"
    assert len(kit.model("nfet_01v8").scalings) == 3
    for device in ("nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"):
        assert kit.model(device).carrier is None
        assert kit.model(device).scalings == ()
    for device in matching.DEVICES:
        assert kit.model(device).spread == 1.0
        assert kit.model(device).constant == pytest.approx(KIT_CONSTANTS[device], rel=1e-12)


@pytest.mark.parametrize("device, w, l, nf, factor", [
    ("nfet_01v8",      1.0, 0.15, 1, 2.35573),
    ("nfet_01v8",     20.0, 1.0,  4, 1.03383),
    ("nfet_01v8_lvt",  8.0, 0.5,  4, 1.0),
    ("pfet_01v8_lvt",  8.0, 0.5,  4, 1.0),
    ("pfet_01v8",      8.0, 1.0,  4, 1.0),
])
def test_geometry_factors_of_the_kit(device, w, l, nf, factor):
    assert matching.geometry_factor(device, w, l, nf) == pytest.approx(factor, rel=1e-5)


def test_pair_sigma_by_hand():
    # sqrt(2) x 5.456 mV um / sqrt(8 x 0.5 um2) = 3.858 mV
    assert matching.sigma_vt_pair("nfet_01v8_lvt", 8, 0.5, 4) == pytest.approx(3.8580e-3, rel=1e-4)
    # sqrt(2) x 3.356 mV um x 1.03383 / sqrt(20 um2) = 1.0971 mV
    assert matching.sigma_vt_pair("nfet_01v8", 20, 1, 4) == pytest.approx(1.0971e-3, rel=1e-4)


# ----------------------------------------------------------------------------
# Scaling with W, L, nf and mult
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"])
def test_four_times_the_area_halves_sigma(device):
    base = matching.sigma_vt(device, 2, 0.5)
    assert matching.sigma_vt(device, 8, 0.5) == pytest.approx(base / 2, rel=1e-12)
    assert matching.sigma_vt(device, 2, 2.0) == pytest.approx(base / 2, rel=1e-12)
    assert matching.sigma_vt(device, 4, 1.0) == pytest.approx(base / 2, rel=1e-12)


def test_four_times_the_area_follows_the_geometry_factor():
    base = matching.sigma_vt("nfet_01v8", 2, 0.5)
    wider = matching.sigma_vt("nfet_01v8", 8, 0.5)
    factors = matching.geometry_factor("nfet_01v8", 8, 0.5) / matching.geometry_factor("nfet_01v8", 2, 0.5)
    assert wider == pytest.approx(base / 2 * factors, rel=1e-12)
    assert wider < base / 2


@pytest.mark.parametrize("device", matching.DEVICES)
def test_mult_and_nf(device):
    base = matching.sigma_vt(device, 8, 0.5)
    assert matching.sigma_vt(device, 8, 0.5, mult=4) == pytest.approx(base / 2, rel=1e-12)
    assert matching.sigma_vt(device, 8, 0.5, nf=4) == base
    assert matching.sigma_vt_pair(device, 8, 0.5) == pytest.approx(math.sqrt(2) * base, rel=1e-12)


def test_full_device_name():
    assert matching.sigma_vt("sky130_fd_pr__pfet_01v8", 8, 1) == matching.sigma_vt("pfet_01v8", 8, 1)


# ----------------------------------------------------------------------------
# Unknown kits, devices and sizes
# ----------------------------------------------------------------------------

def test_unknown_kit_fails():
    with pytest.raises(MatchingError, match=r"kit nokit: .*/nokit/libs\.tech/combined/continuous/"
                                            r"models_global\.spice is missing"):
        matching.sigma_vt_pair("nfet_01v8", 8, 1, kit="nokit")


def test_unknown_device_fails():
    with pytest.raises(MatchingError, match="'nfet_01v9' is not one of nfet_01v8, nfet_01v8_lvt"):
        matching.sigma_vt_pair("nfet_01v9", 8, 1)


@pytest.mark.parametrize("device, w, l, nf", [
    ("nfet_01v8",     1.0,    0.15,    1),
    ("nfet_01v8",     1.0,    20.19,   1),
    ("nfet_01v8",     0.42,   1.0,     1),
    ("nfet_01v8",     1.6,    1.0,     1),
    ("nfet_01v8",     1009.0, 1.0,     1),
    ("pfet_01v8_lvt", 1.0,    0.35,    1),
    ("nfet_01v8_lvt", 0.42,   0.15,    1),
])
def test_sizes_inside_the_bins(device, w, l, nf):
    assert matching.sigma_vt_pair(device, w, l, nf) > 0


@pytest.mark.parametrize("device, w, l, nf", [
    ("nfet_01v8",     1.0,    0.1499,  1),
    ("nfet_01v8",     1.0,    20.2,    1),
    ("nfet_01v8",     0.4199, 1.0,     1),
    ("nfet_01v8",     1.6,    1.0,     4),
    ("nfet_01v8",     1010.0, 1.0,     1),
    ("pfet_01v8_lvt", 1.0,    0.34,    1),
    ("nfet_01v8_lvt", 0.4199, 0.15,    1),
])
def test_sizes_with_no_bin_fail(device, w, l, nf):
    with pytest.raises(MatchingError, match=f"{device}: no bin of the kit holds"):
        matching.sigma_vt_pair(device, w, l, nf)


def test_bin_range_in_either_order():
    short = matching.Bin("m.2", 0.15e-6, 1e-6, 1e-6, 3e-6)
    long = matching.Bin("m.1", 1e-6, 2e-6, 0.5e-6, 1e-6)
    messages = []
    for bins in ((short, long), (long, short)):
        model = matching.DeviceModel("nfet_01v8", 1e-3, 1.0, None, 1.0, (), bins)
        assert matching.checked_size(model, 2.0, 0.5, 1, 1, 1e-6) == pytest.approx((2.0, 0.5))
        with pytest.raises(MatchingError) as error:
            matching.checked_size(model, 0.8, 0.5, 1, 1, 1e-6)
        messages.append(str(error.value))
    assert messages[0] == messages[1]
    assert "L from 0.15 to below 2 um, W/nf from 0.5 to below 3 um" in messages[0]


@pytest.mark.parametrize("w, l, nf, mult, message", [
    (0.0,      1.0, 1,   1, "W = 0.0 um is not a positive size"),
    (-1.0,     1.0, 1,   1, "W = -1.0 um is not a positive size"),
    (math.nan, 1.0, 1,   1, "W = nan um is not a positive size"),
    (1.0,      0.0, 1,   1, "L = 0.0 um is not a positive size"),
    (1.0,      1.0, 0,   1, "nf = 0 is not a whole number"),
    (1.0,      1.0, 1.5, 1, "nf = 1.5 is not a whole number"),
    (1.0,      1.0, 1,   0, "mult = 0 is not a whole number"),
])
def test_bad_arguments_fail(w, l, nf, mult, message):
    with pytest.raises(MatchingError, match=message):
        matching.sigma_vt("nfet_01v8", w, l, nf, mult)


# ----------------------------------------------------------------------------
# Second route: limit, deck and log
# ----------------------------------------------------------------------------

def test_pair_limit_edges():
    assert matching.judge(1.0, 1.1499)
    assert not matching.judge(1.0, 1.1501)
    assert matching.judge(1.0, 0.8501)
    assert not matching.judge(1.0, 0.8499)


def test_pair_limit_without_values_fails():
    assert not matching.judge(1.0, math.nan)
    assert not matching.judge(0.0, 0.0)
    assert not matching.judge(math.inf, 1.0)


def test_deck():
    size = PairSize("pfet_01v8", 8.0, 1.0, 4, 14)
    deck = matching.pairs_deck(size, 3, Path("/kit/sky130.lib.spice"))
    lines = deck.splitlines()
    assert lines[0].startswith("* mismatch_pairs")
    assert ".lib /kit/sky130.lib.spice tt_mm" in lines
    assert ".option seed=14" in lines
    assert "vsupply supply 0 1.8" in lines
    instances = [line for line in lines if line.startswith("x")]
    assert len(instances) == 6
    assert instances[0] == "x1a drain gate supply supply sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 mult=1"
    prints = [line for line in lines if line.startswith("print")]
    assert prints[-1] == "print @m.x3b.msky130_fd_pr__pfet_01v8[vth]"
    assert "vsupply supply 0 0" in matching.pairs_deck(PairSize("nfet_01v8", 20, 1, 4, 13), 1, Path("k"))


def test_log_good():
    values = matching.parse_thresholds((CASES / "matching_log_good.txt").read_text(), "nfet_01v8", 3)
    assert values.shape == (3, 2)
    assert values[0, 0] == 0.5887771
    assert values[2, 1] == 0.5886421


@pytest.mark.parametrize("name, message", [
    ("matching_log_garbled.txt", "garbled threshold line: '@m.x3a"),
    ("matching_log_other_device.txt", "garbled threshold line: '@m.x1b"),
    ("matching_log_missing.txt", "1 of 6 thresholds of nfet_01v8 are missing"),
    ("matching_log_twice.txt", "threshold line out of place: '@m.x2a"),
    ("matching_log_nan.txt", "threshold line out of place: '@m.x3b"),
    ("matching_log_fault.txt", "6 of 6 thresholds of nfet_01v8 are missing"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(MatchingError, match=message):
        matching.parse_thresholds((CASES / name).read_text(), "nfet_01v8", 3)


def test_log_with_more_pairs_than_asked_fails():
    with pytest.raises(MatchingError, match="out of place: '@m.x3a"):
        matching.parse_thresholds((CASES / "matching_log_good.txt").read_text(), "nfet_01v8", 2)


def test_log_faults():
    assert matching.log_fault((CASES / "matching_log_fault.txt").read_text()) == \
        "Error on line 52820 or its substitute:"
    assert matching.log_fault((CASES / "matching_log_good.txt").read_text()) is None


def test_pair_result():
    thresholds = np.array([[0.500, 0.501], [0.502, 0.500], [0.499, 0.500]])
    size = PairSize("nfet_01v8", 20.0, 1.0, 4, 13)
    result = matching.pair_result(size, thresholds)
    # differences -1, +2, -1 mV: mean 0, sample sigma sqrt(6/2) = 1.732 mV
    assert result.mean == pytest.approx(0.0, abs=1e-12)
    assert result.measured == pytest.approx(math.sqrt(3) * 1e-3, rel=1e-9)
    assert result.predicted == matching.sigma_vt_pair("nfet_01v8", 20, 1, 4)
    assert result.pairs == 3


def test_pair_result_needs_two_pairs():
    with pytest.raises(MatchingError, match="1 pairs give no standard deviation"):
        matching.pair_result(PairSize("nfet_01v8", 20.0, 1.0, 4, 13), np.array([[0.5, 0.501]]))


# ----------------------------------------------------------------------------
# Second route: ngspice runs
# ----------------------------------------------------------------------------

@pytest.mark.build
def test_second_route(tmp_path):
    results = matching.run_all(tmp_path, jobs=3)
    assert [result.size for result in results] == list(matching.PAIR_SIZES)
    for result in results:
        assert result.pairs == matching.PAIRS
        assert result.passed, result.line()


@pytest.mark.build
def test_second_route_without_a_bin_fails(tmp_path):
    with pytest.raises(MatchingError, match="nfet_01v8: ngspice: .*Error"):
        matching.run_pairs(PairSize("nfet_01v8", 1.6, 1.0, 4, 1), tmp_path / "nobin", pairs=2)
