# ----------------------------------------------------------------------------
# test_gmid.py : gm/ID table file and reader
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

import gmid_synthetic
from gribo.gmid import Table, TableError, Tables, table_name


@pytest.fixture()
def folder(tmp_path):
    gmid_synthetic.table().save(tmp_path / f"{table_name('nfet_01v8', 'tt', 27)}.npz")
    return tmp_path


# ----------------------------------------------------------------------------
# File
# ----------------------------------------------------------------------------

def test_round_trip(folder):
    table = Table.load(folder, "nfet_01v8", "tt", 27)
    original = gmid_synthetic.table()
    for name in ("id", "gm", "gmbs"):
        assert np.allclose(table.data[name], original.data[name], rtol=1e-6)


def test_missing_table_fails(folder):
    with pytest.raises(TableError, match="no table"):
        Table.load(folder, "nfet_01v8", "ss", 27)


def test_garbled_table_fails(folder):
    (folder / "nfet_01v8_tt_27.npz").write_text("not a table\n")
    with pytest.raises(TableError, match="unreadable"):
        Table.load(folder, "nfet_01v8", "tt", 27)


def test_table_of_another_point_fails(folder):
    gmid_synthetic.table(corner="ff").save(folder / "nfet_01v8_ss_27.npz")
    with pytest.raises(TableError, match="holds nfet_01v8 ff"):
        Table.load(folder, "nfet_01v8", "ss", 27)


def test_value_not_a_number_fails(tmp_path):
    table = gmid_synthetic.table()
    table.data["gm"][0, 0, 0, 5] = math.nan
    table.save(tmp_path / "nfet_01v8_tt_27.npz")
    with pytest.raises(TableError, match="gm holds a value that is not a number"):
        Table.load(tmp_path, "nfet_01v8", "tt", 27)


def test_wrong_shape_fails(tmp_path):
    table = gmid_synthetic.table()
    table.data["vth"] = table.data["vth"][:, :, :, :10]
    with pytest.raises(TableError, match="vth has shape"):
        table.validate("synthetic")


@pytest.mark.parametrize("device, corner, temperature, message", [
    ("nokit", "tt", 27, "device 'nokit' is not swept"),
    ("nfet_01v8", "fs", 27, "corner 'fs' is not swept"),
    ("nfet_01v8", "tt", 30, "temperature 30 C is not swept"),
])
def test_unswept_point_fails(folder, device, corner, temperature, message):
    with pytest.raises(TableError, match=message):
        Tables(folder).table(device, corner, temperature)


# ----------------------------------------------------------------------------
# Queries
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("length, vds, body, axis", [
    (0.49, 0.9, 0.0, "length 0.49"),
    (2.01, 0.9, 0.0, "length 2.01"),
    (1.0, 0.09, 0.0, "V_DS 0.09"),
    (1.0, 1.81, 0.0, "V_DS 1.81"),
    (1.0, 0.9, -0.201, "body bias -0.201"),
    (1.0, 0.9, 0.301, "body bias 0.301"),
])
def test_query_outside_fails_naming_axis(folder, length, vds, body, axis):
    with pytest.raises(TableError, match=axis):
        Tables(folder).at_gmid("nfet_01v8", "tt", 27, length, vds, body, 10)


def test_query_at_edges_passes(folder):
    tables = Tables(folder)
    for length, body in ((0.5, -0.2), (2.0, 0.3)):
        assert tables.at_gmid("nfet_01v8", "tt", 27, length, 0.9, body, 10)["gm_id"] == \
            pytest.approx(10, rel=1e-6)


def test_gmid_not_reached_fails(folder):
    tables = Tables(folder)
    curve = tables.curve("nfet_01v8", "tt", 27, 1.0, 0.9, 0.0)
    top = float(np.max(curve["gm_id"]))
    bottom = float(curve["gm_id"][-1])
    with pytest.raises(TableError, match="not reached"):
        tables.at_gmid("nfet_01v8", "tt", 27, 1.0, 0.9, 0.0, top * 1.001)
    with pytest.raises(TableError, match="not reached"):
        tables.at_gmid("nfet_01v8", "tt", 27, 1.0, 0.9, 0.0, bottom * 0.999)
    assert tables.at_gmid("nfet_01v8", "tt", 27, 1.0, 0.9, 0.0, top * 0.999)["gm_id"] == \
        pytest.approx(top * 0.999, rel=1e-9)


def test_interpolation_between_grid_points(folder):
    table = Tables(folder).table("nfet_01v8", "tt", 27)
    low = table.curve(1.0, 0.85, 0.0)["id_w"]
    high = table.curve(1.0, 0.95, 0.0)["id_w"]
    middle = table.curve(1.0, 0.9, 0.0)["id_w"]
    assert np.allclose(table.curve(1.0, 0.875, 0.0)["id_w"], (low + middle) / 2, rtol=1e-6)
    assert np.all(high > low)


def test_length_interpolates_in_log(folder):
    table = Tables(folder).table("nfet_01v8", "tt", 27)
    short = table.curve(0.5, 0.9, 0.0)["id_w"]
    long = table.curve(2.0, 0.9, 0.0)["id_w"]
    assert np.allclose(table.curve(1.0, 0.9, 0.0)["id_w"],
                       table.data["id"][1, 3, 3] / 2e-6, rtol=1e-6)
    between = table.curve(math.sqrt(0.5), 0.9, 0.0)["id_w"]
    assert np.allclose(between, 0.5 * short + 0.5 * table.curve(1.0, 0.9, 0.0)["id_w"], rtol=1e-6)
    assert not np.allclose(short, long)


def test_current_density_query(folder):
    table = Tables(folder).table("nfet_01v8", "tt", 27)
    point = table.at_id_w(1.0, 0.9, 0.0, 1.5)
    assert point["id_w"] == pytest.approx(1.5, rel=1e-9)
    with pytest.raises(TableError, match="id_w of 1e\\+06 is not reached"):
        table.at_id_w(1.0, 0.9, 0.0, 1e6)


def test_forward_bias_raises_current_in_model(folder):
    table = Tables(folder).table("nfet_01v8", "tt", 27)
    assert table.at_vgs(1.0, 0.9, 0.1, 0.6)["id_w"] > table.at_vgs(1.0, 0.9, 0.0, 0.6)["id_w"]


@pytest.mark.parametrize("bump_first", [True, False])
def test_gmid_takes_crossing_nearest_strong_inversion(bump_first):
    from gribo.gmid import QUANTITIES, interpolate_gmid
    vgs = np.linspace(0, 1.0, 11)
    # gm/I_D crosses 20 twice: once on a bump low in V_GS, once on the way down
    ratio = np.array([25, 19, 22, 24, 21, 18, 15, 12, 9, 6, 3], dtype=float)
    if not bump_first:
        ratio = np.array([25, 24, 23, 22, 21, 19, 22, 12, 9, 6, 3], dtype=float)
    curve = {name: vgs.copy() for name in QUANTITIES}
    curve["gm_id"] = ratio
    found = interpolate_gmid(curve, 20.0, "synthetic")
    upper = np.flatnonzero(ratio >= 20)[-1]
    expected = vgs[upper] + (ratio[upper] - 20) / (ratio[upper] - ratio[upper + 1]) * 0.1
    assert found["vgs"] == pytest.approx(expected)
    assert found["gm_id"] == pytest.approx(20.0)


def test_cut_short_table_fails(folder):
    path = folder / "nfet_01v8_tt_27.npz"
    path.write_bytes(path.read_bytes()[:5000])
    with pytest.raises(TableError, match="unreadable"):
        Table.load(folder, "nfet_01v8", "tt", 27)
