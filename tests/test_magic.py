# ----------------------------------------------------------------------------
# test_magic.py : batch Magic runner
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from gribo import magic
from gribo.magic import MagicError

TINY = "\n".join([
    "load tiny -silent",
    "box 0 0 1um 1um",
    "paint metal1",
    "gds write tiny.gds",
    "quit -noprompt",
]) + "\n"


# ----------------------------------------------------------------------------
# Good run
# ----------------------------------------------------------------------------

def test_tiny_script_leaves_its_gds(tmp_path):
    output = magic.run(TINY, tmp_path, "tiny", expect=[Path("tiny.gds")])
    assert (tmp_path / "tiny.gds").stat().st_size > 0
    assert (tmp_path / "tiny.tcl").read_text() == TINY
    assert (tmp_path / "tiny.magic.log").read_text() == output
    assert "Generating output for cell tiny" in output


def test_expected_file_may_be_given_absolute(tmp_path):
    magic.run(TINY, tmp_path, "tiny", expect=[tmp_path / "tiny.gds"])


def test_script_loading_a_new_cell_without_silent_passes(tmp_path):
    script = TINY.replace("load tiny -silent", "load tiny")
    magic.run(script, tmp_path, "tiny", expect=[Path("tiny.gds")])


# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------

def test_unknown_command_fails(tmp_path):
    with pytest.raises(MagicError, match='invalid command name "nonsense_command_xyz"'):
        magic.run("nonsense_command_xyz\nquit -noprompt\n", tmp_path, "nonsense")


def test_reading_a_missing_gds_fails(tmp_path):
    script = "load tiny -silent\ngds read no_such_file.gds\nquit -noprompt\n"
    with pytest.raises(MagicError, match="Cannot open no_such_file"):
        magic.run(script, tmp_path, "tiny")


def test_unclosed_brace_fails(tmp_path):
    with pytest.raises(MagicError, match="missing close-brace"):
        magic.run("set value {\nquit -noprompt\n", tmp_path, "brace")


def test_run_without_the_expected_gds_fails(tmp_path):
    script = TINY.replace("gds write tiny.gds\n", "")
    with pytest.raises(MagicError, match="Magic left no tiny.gds"):
        magic.run(script, tmp_path, "tiny", expect=[Path("tiny.gds")])


def test_empty_expected_file_fails(tmp_path):
    script = TINY.replace("gds write tiny.gds\n", "close [open empty.gds w]\n")
    with pytest.raises(MagicError, match="Magic left no empty.gds"):
        magic.run(script, tmp_path, "tiny", expect=[Path("empty.gds")])


def test_non_zero_exit_fails(tmp_path):
    with pytest.raises(MagicError, match="Magic exited 3"):
        magic.run("exit 3\n", tmp_path, "exit")


def test_error_text_in_the_output_fails(tmp_path):
    with pytest.raises(MagicError, match="Error: drawn by the test"):
        magic.run('puts "Error: drawn by the test"\nquit -noprompt\n', tmp_path, "marker")


def test_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(magic, "TIME_LIMIT_S", 2)
    with pytest.raises(MagicError, match="Magic ran over 2 s"):
        magic.run("after 20000\nquit -noprompt\n", tmp_path, "slow")


def test_missing_magic_fails(tmp_path):
    with pytest.raises(MagicError, match="no_such_magic is not on PATH"):
        magic.run(TINY, tmp_path, "tiny", magic="no_such_magic")
    assert not (tmp_path / "tiny.tcl").exists()


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MagicError, match="PDK_ROOT is not set"):
        magic.run(TINY, tmp_path, "tiny", expect=[Path("tiny.gds")])
    assert not (tmp_path / "tiny.gds").exists()


def test_pdk_root_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MagicError, match="sky130A.magicrc is missing"):
        magic.run(TINY, tmp_path / "run", "tiny")
