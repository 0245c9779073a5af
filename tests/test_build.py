# ----------------------------------------------------------------------------
# test_build.py : sizes file reading and the cell build
# ----------------------------------------------------------------------------

import json
import subprocess
import sys
from pathlib import Path

import pytest

from gribo.build import build_cell, read_sizes, transistor_of
from gribo.devices import DeviceError
from gribo.magic import MagicError
from gribo.primitives.pair import CommonCentroidPair

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist"


# ----------------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------------

def test_project_sizes_give_transistors():
    sizes = read_sizes(ROOT / "layout" / "sizes.toml")
    small = transistor_of("pair_small", sizes["pair_small"])
    assert (small.device, small.w_nm, small.l_nm, small.nf) == ("nfet_01v8_lvt", 4000, 500, 4)


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(DeviceError, match="is missing"):
        read_sizes(tmp_path / "none.toml")


@pytest.mark.parametrize("case, message", [
    ("sizes_garbled.toml", "is garbled"),
    ("sizes_empty.toml",   "holds no cell"),
])
def test_bad_sizes_file_fails(case, message):
    with pytest.raises(DeviceError, match=message):
        read_sizes(CASES / case)


def test_missing_key_fails():
    sizes = read_sizes(CASES / "sizes_missing_nf.toml")
    cell, entry = next(iter(sizes.items()))
    with pytest.raises(DeviceError, match="lacks 'nf'"):
        transistor_of(cell, entry)


def test_unknown_device_fails():
    sizes = read_sizes(CASES / "sizes_nokit.toml")
    cell, entry = next(iter(sizes.items()))
    with pytest.raises(DeviceError, match="unknown device 'nokit'"):
        transistor_of(cell, entry)


def test_layout_script_refuses_an_unknown_cell():
    result = subprocess.run([sys.executable, "layout/pair.py", "pair_none"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no cell pair_none" in result.stderr


# ----------------------------------------------------------------------------
# Cell build through Magic
# ----------------------------------------------------------------------------

def test_small_pair_builds(tmp_path):
    sizes = read_sizes(ROOT / "layout" / "sizes.toml")
    pair = CommonCentroidPair("pair_small", transistor_of("pair_small", sizes["pair_small"]))
    gds = build_cell(pair, tmp_path)
    assert gds.stat().st_size > 0
    groups = json.loads((tmp_path / "tcl" / "pair_small.groups.json").read_text())
    assert groups["dummies"] == "source"


def test_build_fails_when_magic_is_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    sizes = read_sizes(ROOT / "layout" / "sizes.toml")
    pair = CommonCentroidPair("pair_small", transistor_of("pair_small", sizes["pair_small"]))
    with pytest.raises(MagicError, match="not on PATH"):
        build_cell(pair, tmp_path / "build")
