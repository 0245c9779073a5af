# ----------------------------------------------------------------------------
# test_gmid_built.py : built gm/ID tables against the committed slice
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from gribo import gmbstudy, gmidsweep
from gribo.gmid import Table, Tables

ROOT   = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"
SLICE  = Path(__file__).resolve().parent / "cases" / "gmid_slice.txt"
LIMIT  = 1e-3


@pytest.mark.build
def test_slice_regenerates(tmp_path):
    table = Table.load(TABLES, "nfet_01v8_lvt", "tt", 27)
    gmidsweep.write_slice(table, 0.5, tmp_path / "slice.txt", "in the test")
    fresh = gmidsweep.read_slice(tmp_path / "slice.txt")
    committed = gmidsweep.read_slice(SLICE)
    assert np.array_equal(fresh[:, :3], committed[:, :3])
    error = np.abs(fresh[:, 3:] / committed[:, 3:] - 1)
    worst = np.unravel_index(np.argmax(error), error.shape)
    assert error[worst] <= LIMIT, \
        f"row {worst[0] + 1}, {gmidsweep.PARAMETERS[worst[1]]}: {100 * error[worst]:.3f} % off"


@pytest.mark.build
@pytest.mark.parametrize("device", gmbstudy.STUDY_DEVICES)
def test_threshold_follows_reverse_reading(device):
    tables = Tables(TABLES)
    right = gmbstudy.device_fit(tables, device, "tt", 27, "reverse")
    wrong = gmbstudy.device_fit(tables, device, "tt", 27, "as_written")
    assert right.rms < 1e-3 and wrong.rms > 10 * right.rms
    assert 0.2 < right.gamma < 0.6 and 0.25 < right.phi_f < 0.5
