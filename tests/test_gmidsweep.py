# ----------------------------------------------------------------------------
# test_gmidsweep.py : sweep deck, logs, raw files and slices
# ----------------------------------------------------------------------------

import os
import stat
from pathlib import Path

import numpy as np
import pytest

from gribo import gmidsweep
from gribo.gmid import BODY, VDS, VGS, TableError
from gribo.gmidsweep import SAVED, Run, SweepError

CASES = Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_holds_every_length_and_body_step():
    run = Run("nfet_01v8", "ss", -40, (0.15, 4.0))
    text = gmidsweep.deck(run, Path("/kit/sky130.lib.spice"))
    assert ".lib /kit/sky130.lib.spice ss" in text
    assert ".temp -40" in text
    assert "x0 d g 0 b sky130_fd_pr__nfet_01v8 l=0.15 w=2.0 nf=1" in text
    assert "x1 d g 0 b sky130_fd_pr__nfet_01v8 l=4.0 w=2.0 nf=1" in text
    assert text.count("\ndc vg 0 1.8 0.025 vd 0.05 1.8 0.05") == len(BODY)
    assert "alter vb dc = 0.3" in text and "alter vb dc = -1.2" in text


def test_pfet_deck_turns_every_voltage_round():
    run = Run("pfet_01v8_lvt", "tt", 27, (0.35,))
    text = gmidsweep.deck(run, Path("/kit/sky130.lib.spice"))
    assert "dc vg 0 -1.8 -0.025 vd -0.05 -1.8 -0.05" in text
    # forward bias of a pfet puts the well below its source
    assert "alter vb dc = -0.3" in text and "alter vb dc = 1.2" in text


def test_plan_refuses_unknown_names():
    with pytest.raises(SweepError, match="device 'nokit'"):
        gmidsweep.plan(["nokit"], ["tt"], [27])
    with pytest.raises(SweepError, match="corner 'sf'"):
        gmidsweep.plan(["nfet_01v8"], ["sf"], [27])
    with pytest.raises(SweepError, match="temperature 85"):
        gmidsweep.plan(["nfet_01v8"], ["tt"], [85])
    assert len(gmidsweep.plan(["nfet_01v8", "pfet_01v8"], ["tt", "ss", "ff"], [-40, 27, 125])) == 18


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def test_log_without_bin_names_device_and_length():
    run = Run("nfet_01v8_lvt", "tt", 27, (0.5, 0.1))
    text = (CASES / "gmid_log_nobin.txt").read_text()
    with pytest.raises(SweepError, match=r"nfet_01v8_lvt tt 27 C, L = 0.1 um: ngspice: Error on line"):
        gmidsweep.check_log(text, run)


def test_clean_log_passes():
    run = Run("nfet_01v8_lvt", "tt", 27, (0.15, 0.25, 0.5, 1.0, 2.0, 4.0))
    gmidsweep.check_log((CASES / "gmid_log_good.txt").read_text(), run)


def test_error_line_without_device_fails():
    run = Run("pfet_01v8", "ff", 125, (0.15,))
    with pytest.raises(SweepError, match="pfet_01v8 ff 125 C: ngspice: Error: no such vector"):
        gmidsweep.check_log("Note: fine\nError: no such vector\n", run)


def test_failed_ngspice_fails_sweep(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'ngspice-45'\nexit 3\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    run = Run("nfet_01v8", "tt", 27, (0.5,))
    with pytest.raises(SweepError, match="nfet_01v8 tt 27 C: ngspice exited with 3"):
        gmidsweep.simulate(run, tmp_path / "run")


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def write_raw(path, vectors, flags="real", points=None, cut=0):
    names = list(vectors)
    points = len(next(iter(vectors.values()))) if points is None else points
    header = [f"Title: test", "Plotname: DC transfer characteristic", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    body = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])


def sweep_vectors(run, skip=None, nan=None, off_grid=False, body=0.0):
    grid_gs, grid_ds = np.meshgrid(np.array(VGS), np.array(VDS))
    vectors = {"v(g)": grid_gs.ravel(), "v(d)": grid_ds.ravel() + (0.01 if off_grid else 0),
               "v(b)": np.full(grid_gs.size, body)}
    for index in range(len(run.lengths)):
        for name in SAVED:
            if name == skip:
                continue
            values = 1e-6 * (1 + grid_gs.ravel()) if name == "id" else np.full(grid_gs.size, 1e-5)
            if name == nan:
                values = values.copy()
                values[7] = np.nan
            key = f"@{gmidsweep.instance(index, run.device)}[{name}]"
            vectors[f"i({key})" if name == "id" else key] = values
    return vectors


def fill(folder, run, **options):
    folder.mkdir(parents=True, exist_ok=True)
    for index, body in enumerate(BODY):
        write_raw(folder / f"body{index}.raw", sweep_vectors(run, body=body, **options))


def test_collect_reads_every_point(tmp_path):
    run = Run("nfet_01v8", "tt", 27, (0.5,))
    fill(tmp_path, run)
    table = gmidsweep.collect(run, tmp_path)
    assert table.data["id"].shape == (1, len(BODY), len(VDS), len(VGS))
    assert table.data["cgg"][0, 0, 0, 0] == pytest.approx(4e-5)


def test_collect_missing_parameter_names_length(tmp_path):
    run = Run("nfet_01v8", "tt", 27, (0.5,))
    fill(tmp_path, run, skip="gmbs")
    with pytest.raises(SweepError, match="nfet_01v8 tt 27 C, L = 0.5 um, body bias -1200 mV: "
                                         "parameter gmbs missing"):
        gmidsweep.collect(run, tmp_path)


def test_collect_value_not_a_number_fails(tmp_path):
    run = Run("nfet_01v8", "tt", 27, (0.5,))
    fill(tmp_path, run, nan="vth")
    with pytest.raises(SweepError, match="parameter vth is not a number"):
        gmidsweep.collect(run, tmp_path)


def test_collect_off_grid_fails(tmp_path):
    run = Run("nfet_01v8", "tt", 27, (0.5,))
    fill(tmp_path, run, off_grid=True)
    with pytest.raises(SweepError, match="v\\(d\\) is off the grid"):
        gmidsweep.collect(run, tmp_path)


def test_collect_missing_raw_fails(tmp_path):
    run = Run("nfet_01v8", "tt", 27, (0.5,))
    fill(tmp_path, run)
    (tmp_path / "body3.raw").unlink()
    with pytest.raises(SweepError, match="body3.raw"):
        gmidsweep.collect(run, tmp_path)


def test_raw_without_binary_section_fails(tmp_path):
    (tmp_path / "a.raw").write_text("Title: x\nNo. Variables: 1\n")
    with pytest.raises(SweepError, match="no binary section"):
        gmidsweep.read_raw(tmp_path / "a.raw")


def test_short_raw_fails(tmp_path):
    write_raw(tmp_path / "a.raw", {"v(g)": np.arange(5.0)}, cut=8)
    with pytest.raises(SweepError, match="4 values for 1 vectors of 5 points"):
        gmidsweep.read_raw(tmp_path / "a.raw")


def test_complex_raw_fails(tmp_path):
    write_raw(tmp_path / "a.raw", {"v(g)": np.arange(4.0)}, flags="complex")
    with pytest.raises(SweepError, match="not real"):
        gmidsweep.read_raw(tmp_path / "a.raw")


# ----------------------------------------------------------------------------
# Slices
# ----------------------------------------------------------------------------

def test_committed_slice_reads():
    rows = gmidsweep.read_slice(CASES / "gmid_slice.txt")
    assert rows.shape == (len(gmidsweep.SLICE_BODY) * len(gmidsweep.SLICE_VDS) * len(VGS), 10)


def test_garbled_slice_fails(tmp_path):
    lines = (CASES / "gmid_slice.txt").read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    (tmp_path / "slice.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="slice.txt:11: unparsed line"):
        gmidsweep.read_slice(tmp_path / "slice.txt")


def test_short_slice_fails(tmp_path):
    lines = (CASES / "gmid_slice.txt").read_text().splitlines()
    (tmp_path / "slice.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(TableError, match="rows, not"):
        gmidsweep.read_slice(tmp_path / "slice.txt")


def test_missing_slice_fails(tmp_path):
    with pytest.raises(TableError, match="No such file"):
        gmidsweep.read_slice(tmp_path / "none.txt")
