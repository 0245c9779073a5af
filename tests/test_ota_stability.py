# ----------------------------------------------------------------------------
# test_ota_stability.py : loop margin by a second route, start-up off the table
# ----------------------------------------------------------------------------

import pytest

import benchrun
from benchrun import ROOT
from test_startup_bench import row_limit

OTA       = ROOT / "signoff" / "ota.toml"
STABILITY = ROOT / "tests" / "cases" / "ota_stability.toml"
AT        = ("vdd=1.8", "cload=1p")

# Agreement of the probe with the loaded open loop
DEG_BAR = 1.0
UGF_BAR = 0.02


def figure(text, name):
    return benchrun.parse_figures(text, name, ("gribo_ota",))["gribo_ota"]


@pytest.mark.build
def test_probe_agrees_with_loaded_open_loop():
    probe = benchrun.run_signoff_sim(OTA, "loop", "stability_probe", missed_row=True, at=AT)
    open_loop = benchrun.run_signoff_sim(STABILITY, "open_loop", "stability_open_loop", at=AT)
    assert figure(probe, "crossings") == 1
    assert figure(probe, "pm_deg") == pytest.approx(figure(open_loop, "open_pm_deg"), abs=DEG_BAR)
    assert figure(probe, "ugf_mhz") == pytest.approx(figure(open_loop, "open_ugf_mhz"), rel=UGF_BAR)


@pytest.mark.build
@pytest.mark.xfail(strict=True, reason="at sf and -40 C the ramped buffer ends in a limit cycle that no "
                   "kick from the operating point reaches: the n replica loop crosses above the boost loop "
                   "nested in it (design review R32, R44), and sf lies outside the specification's corners")
def test_supply_ramp_settles_at_sf_minus_40():
    text = benchrun.run_signoff_sim(STABILITY, "startup", "stability_sf", corner="sf", temp=-40, at=AT)
    for row in ("startup_stillness", "startup_error"):
        name, limit = row_limit(row)
        assert figure(text, name) <= limit, row
