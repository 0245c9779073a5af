# ----------------------------------------------------------------------------
# test_gmbstudy.py : body-effect fit and the document's equations
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from gribo import gmbstudy
from gribo.gmbstudy import StudyError
from gribo.gmid import BODY, Tables

ROOT = Path(__file__).resolve().parent.parent


def synthetic(forward, gamma, phi_f, reading, vt0=0.45):
    argument = 2 * phi_f + gmbstudy.sense(reading) * forward
    return vt0 + gamma * (np.sqrt(argument) - math.sqrt(2 * phi_f))


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reading, gamma, phi_f", [
    ("reverse", 0.40, 0.35),
    ("reverse", 0.31, 0.33),
    ("as_written", 0.40, 0.70),
    ("as_written", -0.45, 0.90),
])
def test_fit_recovers_known_values(reading, gamma, phi_f):
    forward = np.array(BODY)
    fit = gmbstudy.fit_body_effect(forward, synthetic(forward, gamma, phi_f, reading), reading)
    assert fit.gamma == pytest.approx(gamma, abs=2e-3)
    assert fit.phi_f == pytest.approx(phi_f, abs=1e-3)
    assert fit.vt0 == pytest.approx(0.45, abs=1e-4)
    assert fit.rms < 1e-4


def test_wrong_reading_fits_worse():
    forward = np.array(BODY)
    threshold = synthetic(forward, 0.4, 0.35, "reverse")
    right = gmbstudy.fit_body_effect(forward, threshold, "reverse")
    wrong = gmbstudy.fit_body_effect(forward, threshold, "as_written")
    assert wrong.rms > 20 * right.rms
    assert wrong.gamma < 0


@pytest.mark.parametrize("forward, threshold, message", [
    ([0.0, 0.1, 0.2], [0.5, 0.49, 0.48], "at least four pairs"),
    ([0.0, 0.1, 0.2, 0.3], [0.5, 0.49, 0.48], "at least four pairs"),
    ([0.0, 0.1, 0.2, 0.3], [0.5, math.nan, 0.48, 0.47], "not a number"),
])
def test_fit_refuses_bad_input(forward, threshold, message):
    with pytest.raises(StudyError, match=message):
        gmbstudy.fit_body_effect(np.array(forward), np.array(threshold), "reverse")


def test_unknown_reading_fails():
    with pytest.raises(StudyError, match="reading 'forward'"):
        gmbstudy.equation_one(0.4, 0.35, 0.1, "forward")


# ----------------------------------------------------------------------------
# Equations (1) and (2) against worked values
# ----------------------------------------------------------------------------

def test_equation_one_by_hand():
    # gamma 0.4, 2 phi_F 0.7: at 0 mV 0.4 / (2 sqrt 0.7) = 0.23905
    assert gmbstudy.equation_one(0.4, 0.35, 0.0, "reverse") == pytest.approx(0.23905, rel=1e-4)
    assert gmbstudy.equation_one(0.4, 0.35, 0.0, "as_written") == pytest.approx(0.23905, rel=1e-4)
    # 100 mV forward: sqrt 0.6 under the reverse reading, sqrt 0.8 as written
    assert gmbstudy.equation_one(0.4, 0.35, 0.1, "reverse") == pytest.approx(0.25820, rel=1e-4)
    assert gmbstudy.equation_one(0.4, 0.35, 0.1, "as_written") == pytest.approx(0.22361, rel=1e-4)


def test_equation_one_outside_its_root_fails():
    with pytest.raises(StudyError, match="2 phi_F \\+ V_BS is -0.100 V"):
        gmbstudy.equation_one(0.4, 0.35, 0.8, "reverse")


def test_equation_two_by_hand():
    # gamma 1 gives the document's constant of 0.25 under the reverse reading
    assert gmbstudy.equation_two(1.0, 0.35, "reverse") == pytest.approx(0.7 - 0.25)
    assert gmbstudy.equation_two_document(0.35) == pytest.approx(0.45)
    assert gmbstudy.equation_two(1.0, 0.35, "as_written") == pytest.approx(-(0.7 - 0.25))
    # at that bias equation (1) reads exactly one
    assert gmbstudy.equation_one(1.0, 0.35, 0.45, "reverse") == pytest.approx(1.0)
    assert gmbstudy.equation_one(1.0, 0.35, -0.45, "as_written") == pytest.approx(1.0)


# ----------------------------------------------------------------------------
# Tub cells
# ----------------------------------------------------------------------------

def test_tub_cell_missing_fails(tmp_path):
    with pytest.raises(StudyError, match="tub_n_huge: not in"):
        gmbstudy.tub_figure(Tables(tmp_path), ROOT / "layout" / "sizes.toml", "tub_n_huge")


def test_tub_sizes_missing_fails(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        gmbstudy.tub_figure(Tables(tmp_path), tmp_path / "none.toml", "tub_n_small")
