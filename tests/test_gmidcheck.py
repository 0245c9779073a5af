# ----------------------------------------------------------------------------
# test_gmidcheck.py : second routes to the gm/ID tables
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

import gmid_synthetic
from gribo import gmidcheck
from gribo.gmid import TableError
from gribo.gmidcheck import Comparison, Slope

# ----------------------------------------------------------------------------
# Tolerances, just inside and just outside, both senses
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("limit", [gmidcheck.DIFFERENCE_LIMIT, gmidcheck.SLOPE_LIMIT,
                                   gmidcheck.FT_LIMIT])
def test_tolerance_edges(limit):
    assert Comparison("r", "x", 1 + 0.99 * limit, 1.0, limit).passed
    assert Comparison("r", "x", 1 - 0.99 * limit, 1.0, limit).passed
    assert not Comparison("r", "x", 1 + 1.01 * limit, 1.0, limit).passed
    assert not Comparison("r", "x", 1 - 1.01 * limit, 1.0, limit).passed


def test_comparison_without_second_value_fails():
    assert not Comparison("r", "x", 1.0, 0.0, 0.1).passed
    assert not Comparison("r", "x", math.nan, 1.0, 0.1).passed


# ----------------------------------------------------------------------------
# Finite differences
# ----------------------------------------------------------------------------

def test_differences_agree_on_consistent_table():
    table = gmid_synthetic.table()
    found = gmidcheck.differences(table, 1.0, 0.9, 0.0, 10)
    assert [c.what.split()[0] for c in found] == ["gm", "gds", "gmbs"]
    assert all(c.passed for c in found), [c.line() for c in found]


def test_differences_catch_swapped_body_sense():
    found = gmidcheck.differences(gmid_synthetic.table(gmbs_sign=-1), 1.0, 0.9, 0.0, 10)
    assert [c.passed for c in found] == [True, True, False]


def test_differences_catch_factor_of_two():
    found = gmidcheck.differences(gmid_synthetic.table(gm_scale=2), 1.0, 0.9, 0.0, 10)
    assert not found[0].passed


def test_differences_refuse_table_edge():
    with pytest.raises(TableError, match="edge"):
        gmidcheck.differences(gmid_synthetic.table(), 1.0, 1.8, 0.0, 10)


# ----------------------------------------------------------------------------
# Weak inversion
# ----------------------------------------------------------------------------

def test_slope_gives_model_factor_at_both_temperatures():
    cold = gmidcheck.slope(gmid_synthetic.table(temperature=-40), 1.0, 0.9, 0.0)
    hot = gmidcheck.slope(gmid_synthetic.table(temperature=125), 1.0, 0.9, 0.0)
    assert cold.factor == pytest.approx(1.4, rel=0.01)
    assert hot.factor == pytest.approx(1.4, rel=0.01)
    comparisons, misses = gmidcheck.slope_checks(cold, hot)
    assert all(c.passed for c in comparisons) and not misses


def test_temperature_that_never_reached_the_model_shows():
    cold = gmidcheck.slope(gmid_synthetic.table(temperature=-40, simulated_at=27), 1.0, 0.9, 0.0)
    hot = gmidcheck.slope(gmid_synthetic.table(temperature=125, simulated_at=27), 1.0, 0.9, 0.0)
    _, misses = gmidcheck.slope_checks(cold, hot)
    assert any("a ratio over" in miss for miss in misses)


def test_current_not_positive_fails():
    table = gmid_synthetic.table()
    table.data["id"][1, 3, 3, 4] = 0.0
    with pytest.raises(TableError, match="not positive"):
        gmidcheck.slope(table, 1.0, 0.9, 0.0)


@pytest.mark.parametrize("cold_factor, hot_factor", [(1.2, 1.6), (1.6, 1.2)])
def test_factor_spread_fails_in_both_orders(cold_factor, hot_factor):
    def made(temperature, factor):
        thermal = gmidcheck.thermal_voltage(temperature)
        return Slope("nfet_01v8", temperature, factor * thermal * math.log(10), 1 / (factor * thermal))
    _, misses = gmidcheck.slope_checks(made(-40, cold_factor), made(125, hot_factor))
    assert any("a ratio over" in miss for miss in misses)


@pytest.mark.parametrize("factor, expected", [(0.99, False), (1.01, True), (1.99, True), (2.01, False)])
def test_factor_range_edges(factor, expected):
    thermal = gmidcheck.thermal_voltage(27)
    made = Slope("nfet_01v8", 27, factor * thermal * math.log(10), 1 / (factor * thermal))
    _, misses = gmidcheck.slope_checks(made, made)
    assert (not misses) == expected


def test_thermal_voltage_in_kelvin():
    assert gmidcheck.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert gmidcheck.thermal_voltage(-40) == pytest.approx(0.020092, rel=1e-4)


# ----------------------------------------------------------------------------
# Forward body bias
# ----------------------------------------------------------------------------

def test_direction_passes_on_model():
    assert gmidcheck.body_direction(gmid_synthetic.table(), 1.0, 0.9, 10) == []


@pytest.mark.parametrize("thresholds, ratios, count", [
    ([0.60, 0.55, 0.50], [0.20, 0.21, 0.22], 0),
    ([0.60, 0.61, 0.50], [0.20, 0.21, 0.22], 1),
    ([0.60, 0.55, 0.56], [0.20, 0.21, 0.22], 1),
    ([0.60, 0.55, 0.50], [0.22, 0.21, 0.22], 1),
    ([0.60, 0.55, 0.50], [0.20, 0.22, 0.21], 1),
    ([0.50, 0.55, 0.60], [0.22, 0.21, 0.20], 4),
])
def test_direction_misses(thresholds, ratios, count):
    assert len(gmidcheck.direction_misses("pfet_01v8", [-0.1, 0.0, 0.1], thresholds, ratios)) == count


# ----------------------------------------------------------------------------
# Transit frequency run
# ----------------------------------------------------------------------------

def test_ft_measures_parse():
    text = "Circuit: x\nft0                 =  4.291158e+10\nft1 = 1.2e9\n"
    assert gmidcheck.parse_ft(text, 2) == [4.291158e10, 1.2e9]


def test_ft_missing_measure_fails():
    with pytest.raises(TableError, match="no crossing for device 1"):
        gmidcheck.parse_ft("ft0 = 1e9\nError: ft1 failed\n", 2)


def test_ft_garbled_measure_fails():
    with pytest.raises(TableError, match="unparsed measure line"):
        gmidcheck.parse_ft("ft0 = failed\n", 1)


def test_ft_deck_drives_each_gate():
    text = gmidcheck.ft_deck([("nfet_01v8", 0.5, 0.8), ("pfet_01v8_lvt", 0.5, 0.5)], 0.9)
    assert "vg0 g0 0 dc 0.800000 ac 1" in text
    assert "vg1 g1 0 dc -0.500000 ac 1" in text
    assert "vd1 d1 0 -0.9" in text
    assert "meas ac ft1 when ratio1 = 1" in text


@pytest.mark.parametrize("steep_first", [True, False])
def test_slope_takes_steepest_segment(steep_first):
    table = gmid_synthetic.table()
    vgs = table.vgs
    # two straight decades a volt, one of them three times as steep
    slopes = np.where(vgs < 0.9, 3.0, 1.0) if steep_first else np.where(vgs < 0.9, 1.0, 3.0)
    logs = np.concatenate([[0.0], np.cumsum(slopes[1:] * np.diff(vgs))]) - 12
    table.data["id"][1, 3, 3] = 10 ** logs
    found = gmidcheck.slope(table, 1.0, 0.9, 0.0)
    assert found.swing == pytest.approx(1 / 3.0, rel=1e-6)
