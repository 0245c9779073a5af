# ----------------------------------------------------------------------------
# test_build.py : sizes file reading and the cell build
# ----------------------------------------------------------------------------

import json
import subprocess
import sys
from pathlib import Path

import pytest

from gribo.build import build_cell, transistor_of
from gribo.devices import DeviceError
from gribo.magic import MagicError
from gribo.primitives.pair import CommonCentroidPair
from gribo.sizes import Size, read_sizes

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist"


# ----------------------------------------------------------------------------
# Sizes file to transistors
# ----------------------------------------------------------------------------

def test_project_sizes_give_transistors():
    small = transistor_of(read_sizes(ROOT / "layout" / "sizes.toml")["pair_small"])
    assert (small.device, small.w_nm, small.l_nm, small.nf) == ("nfet_01v8_lvt", 4000, 500, 4)


def test_finger_under_the_limit_is_refused():
    with pytest.raises(DeviceError, match="finger width 0.415 um is under the minimum"):
        transistor_of(Size("pair", "nfet_01v8_lvt", 0.83, 0.5, 2, 1))


def layout_command(*arguments):
    return subprocess.run([sys.executable, "-m", "gribo.cli", "layout", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("case, message", [
    ("sizes_garbled.toml",           "is garbled"),
    ("sizes_nokit.toml",             "unknown device 'nokit'"),
    ("sizes_primitive_unknown.toml", "unknown primitive 'differential_pair'"),
])
def test_layout_command_refuses_a_bad_sizes_file(case, message):
    result = layout_command("--sizes", str(CASES / case))
    assert result.returncode == 1
    assert message in result.stderr


def test_layout_command_refuses_a_missing_sizes_file(tmp_path):
    result = layout_command("--sizes", str(tmp_path / "none.toml"))
    assert result.returncode == 1
    assert "is missing" in result.stderr


def test_layout_command_refuses_an_unknown_cell():
    result = layout_command("pair_none")
    assert result.returncode == 1
    assert "no cell pair_none" in result.stderr


def test_layout_command_refuses_a_size_it_cannot_draw(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text((CASES / "sizes_nf_one.toml").read_text())
    result = layout_command("--sizes", str(sizes), "--build", str(tmp_path / "build"))
    assert result.returncode == 1
    assert "pair_small: fingers 1 do not split into ABBA units" in result.stderr
    assert not (tmp_path / "build").exists()


# ----------------------------------------------------------------------------
# Cell build through Magic
# ----------------------------------------------------------------------------

def test_small_pair_builds(tmp_path):
    sizes = read_sizes(ROOT / "layout" / "sizes.toml")
    pair = CommonCentroidPair("pair_small", transistor_of(sizes["pair_small"]))
    gds = build_cell(pair, tmp_path)
    assert gds.stat().st_size > 0
    groups = json.loads((tmp_path / "tcl" / "pair_small.groups.json").read_text())
    assert groups["dummies"] == "source"


def test_build_fails_when_magic_is_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    sizes = read_sizes(ROOT / "layout" / "sizes.toml")
    pair = CommonCentroidPair("pair_small", transistor_of(sizes["pair_small"]))
    with pytest.raises(MagicError, match="not on PATH"):
        build_cell(pair, tmp_path / "build")
