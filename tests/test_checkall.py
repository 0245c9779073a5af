# ----------------------------------------------------------------------------
# test_checkall.py : the checker over the cells of a size table
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from gribo import check, checkall
from gribo.cells import MAKERS
from gribo.sizes import KEYS
from test_check import pair_cell, pair_groups

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "checkall"

# ----------------------------------------------------------------------------
# Built folders of drawn cells
# ----------------------------------------------------------------------------

def build_cell(build, cell, offset=0, groups_cell=None):
    """Writes build/gds/CELL.gds and build/tcl/CELL.groups.json of a drawn pair.

    offset moves both B devices in x, so any offset over 5 nm fails the cell.
    """
    (build / "gds").mkdir(parents=True, exist_ok=True)
    (build / "tcl").mkdir(parents=True, exist_ok=True)
    drawn = pair_cell([0, 6000], [2000 + offset, 4000 + offset])
    drawn.cell.name = cell
    drawn.write(build / "gds" / f"{cell}.gds")
    groups = pair_groups(cell=groups_cell or cell)
    (build / "tcl" / f"{cell}.groups.json").write_text(json.dumps(groups))


def run(build, table, capsys):
    status = checkall.main(["--sizes", str(CASES / table), "--build", str(build)])
    return status, capsys.readouterr().out.splitlines()


# ----------------------------------------------------------------------------
# Cells of the table
# ----------------------------------------------------------------------------

def test_every_primitive_writes_a_groups_file():
    assert set(checkall.GROUPED) == set(MAKERS) == set(KEYS)


def test_cells_of_the_table_pass(tmp_path, capsys):
    for cell in ("t", "u"):
        build_cell(tmp_path, cell)
    status, lines = run(tmp_path, "sizes_two.toml", capsys)
    assert status == 0, lines
    assert "gribo check t: PASS" in lines and "gribo check u: PASS" in lines
    assert lines[-1] == f"checkall {CASES / 'sizes_two.toml'} in {tmp_path}: PASS (2 cells)"


def test_one_cell_passes_in_the_singular(tmp_path, capsys):
    build_cell(tmp_path, "t")
    status, lines = run(tmp_path, "sizes_one.toml", capsys)
    assert status == 0, lines
    assert lines[-1].endswith(": PASS (1 cell)")


@pytest.mark.parametrize("table", ["sizes_two.toml", "sizes_two_reversed.toml"])
def test_failing_cell_fails_in_either_order(tmp_path, capsys, table):
    build_cell(tmp_path, "t", offset=10)
    build_cell(tmp_path, "u")
    status, lines = run(tmp_path, table, capsys)
    assert status == 1
    assert "t: FAIL: set pair is off centroid: A and B lie 10.0 nm apart in x (limit 5 nm)" in lines
    assert "gribo check u: PASS" in lines
    assert lines[-1].endswith(": FAIL (1 of 2 cells failed)")


def test_stale_groups_file_fails(tmp_path, capsys):
    build_cell(tmp_path, "t")
    build_cell(tmp_path, "u")
    status, lines = run(tmp_path, "sizes_one.toml", capsys)
    assert status == 1
    assert f"checkall: FAIL: {tmp_path / 'tcl' / 'u.groups.json'} belongs to no cell of " \
           f"{CASES / 'sizes_one.toml'}" in lines
    assert "gribo check t: PASS" in lines
    assert "gribo check u: PASS" not in lines
    assert lines[-1].endswith(": FAIL (0 of 1 cell failed, 1 groups file of no cell)")


def test_missing_groups_file_fails(tmp_path, capsys):
    build_cell(tmp_path, "t")
    status, lines = run(tmp_path, "sizes_two.toml", capsys)
    assert status == 1
    assert f"checkall: FAIL: cell u of {CASES / 'sizes_two.toml'} has no groups file " \
           f"{tmp_path / 'tcl' / 'u.groups.json'}" in lines
    assert "gribo check t: PASS" in lines
    assert lines[-1].endswith(": FAIL (0 of 2 cells failed, 1 missing groups file)")


def test_missing_gds_fails(tmp_path, capsys):
    build_cell(tmp_path, "t")
    (tmp_path / "gds" / "t.gds").unlink()
    status, lines = run(tmp_path, "sizes_one.toml", capsys)
    assert status == 1
    assert f"gribo check: FAIL: GDS {tmp_path / 'gds' / 't.gds'} is missing" in lines


def test_groups_file_of_another_cell_fails(tmp_path, capsys):
    build_cell(tmp_path, "t", groups_cell="u")
    status, lines = run(tmp_path, "sizes_one.toml", capsys)
    assert status == 1
    assert f"checkall: FAIL: {tmp_path / 'tcl' / 't.groups.json'} names the cell u, not t" in lines


def test_garbled_groups_file_fails(tmp_path, capsys):
    build_cell(tmp_path, "t")
    (tmp_path / "tcl" / "t.groups.json").write_text('{"cell": "t", "sets": [')
    status, lines = run(tmp_path, "sizes_one.toml", capsys)
    assert status == 1
    assert any("can't be read" in line for line in lines)


def test_crash_of_the_checker_fails(tmp_path, capsys, monkeypatch):
    def crash(argv):
        raise RuntimeError("extraction ran out of memory")

    build_cell(tmp_path, "t")
    build_cell(tmp_path, "u")
    monkeypatch.setattr(check, "main", crash)
    status, lines = run(tmp_path, "sizes_two.toml", capsys)
    assert status == 1
    assert ("checkall: FAIL: the checker crashed on t: "
            "RuntimeError('extraction ran out of memory')") in lines
    assert any(line.startswith("checkall: FAIL: the checker crashed on u") for line in lines)
    assert lines[-1].endswith(": FAIL (2 of 2 cells failed)")


def test_cell_of_a_primitive_without_groups_is_not_expected(tmp_path, capsys, monkeypatch):
    build_cell(tmp_path, "t")
    build_cell(tmp_path, "g")
    monkeypatch.setattr(checkall, "GROUPED", ("pair",))
    status, lines = run(tmp_path, "sizes_guard.toml", capsys)
    assert status == 1
    assert any(line.endswith(f"g.groups.json belongs to no cell of {CASES / 'sizes_guard.toml'}")
               for line in lines)

    (tmp_path / "tcl" / "g.groups.json").unlink()
    status, lines = run(tmp_path, "sizes_guard.toml", capsys)
    assert status == 0, lines
    assert lines[-1].endswith(": PASS (1 cell)")


def test_table_of_no_grouped_cell_fails(tmp_path, capsys, monkeypatch):
    build_cell(tmp_path, "t")
    (tmp_path / "tcl" / "t.groups.json").unlink()
    monkeypatch.setattr(checkall, "GROUPED", ())
    status, lines = run(tmp_path, "sizes_one.toml", capsys)
    assert status == 1
    assert f"checkall: FAIL: no cell of {CASES / 'sizes_one.toml'} writes a groups file" in lines


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_unknown_table_fails(tmp_path, capsys):
    build_cell(tmp_path, "t")
    status, lines = run(tmp_path, "sizes_absent.toml", capsys)
    assert status == 1
    assert lines == [f"checkall: FAIL: the sizes file {CASES / 'sizes_absent.toml'} is missing"]


def test_garbled_table_fails(tmp_path, capsys):
    build_cell(tmp_path, "t")
    status, lines = run(tmp_path, "sizes_garbled.toml", capsys)
    assert status == 1
    assert len(lines) == 1 and "is garbled" in lines[0]


def test_missing_build_folder_fails(tmp_path, capsys):
    status, lines = run(tmp_path / "absent", "sizes_one.toml", capsys)
    assert status == 1
    assert f"checkall: FAIL: the build folder {tmp_path / 'absent'} is missing" in lines


def test_empty_build_folder_fails(tmp_path, capsys):
    status, lines = run(tmp_path, "sizes_two.toml", capsys)
    assert status == 1
    assert lines[-1].endswith(": FAIL (0 of 2 cells failed, 2 missing groups files)")


def test_unknown_option_fails(capsys):
    assert checkall.main(["--table", "layout/sizes.toml"]) == 2
