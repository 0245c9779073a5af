# ----------------------------------------------------------------------------
# gmidsweep.py : ngspice sweeps that write the gm/ID tables
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gribo.gmid import (BODY, CORNERS, KINDS, LENGTHS, PARAMETERS, TEMPERATURES, VDS, VGS,
                        WIDTH, Table, TableError, table_name)

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# raw parameters read from ngspice for each device
SAVED = ("id", "gm", "gds", "gmbs", "cgg", "cgso", "cgdo", "cgbo", "vth", "vdsat")


class SweepError(Exception):
    """A run that failed or left a point or parameter out."""


@dataclass(frozen=True)
class Run:
    device:      str
    corner:      str
    temperature: int
    lengths:     tuple[float, ...]

    @property
    def name(self) -> str:
        return table_name(self.device, self.corner, self.temperature)

    def describe(self) -> str:
        return f"{self.device} {self.corner} {self.temperature} C"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def library_path() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise SweepError(f"{path}: the kit's combined library is missing")
    return path


def instance(index: int, device: str) -> str:
    return f"m.x{index}.msky130_fd_pr__{device}"


def deck(run: Run, library: Path) -> str:
    """One deck for all lengths of a device, swept once per body bias."""
    sign = 1 if KINDS[run.device] == "n" else -1
    step_gs = VGS[1] - VGS[0]
    step_ds = VDS[1] - VDS[0]
    lines = [
        f"* gm/ID sweep of {run.device} at {run.corner} and {run.temperature} C",
        f".lib {library} {run.corner}",
        f".temp {run.temperature}",
        "",
        "vg g 0 0",
        f"vd d 0 {sign * VDS[0]}",
        "vb b 0 0",
    ]
    for index, length in enumerate(run.lengths):
        lines.append(f"x{index} d g 0 b sky130_fd_pr__{run.device} l={length} w={WIDTH} nf=1")
    saved = ["v(g)", "v(d)", "v(b)"]
    for index in range(len(run.lengths)):
        saved += [f"@{instance(index, run.device)}[{name}]" for name in SAVED]
    lines += ["", ".control", "set num_threads = 1", "set filetype = binary",
              "save " + " ".join(saved)]
    for index, body in enumerate(BODY):
        lines += [f"alter vb dc = {sign * body}",
                  f"dc vg 0 {sign * VGS[-1]} {sign * step_gs} "
                  f"vd {sign * VDS[0]} {sign * VDS[-1]} {sign * step_ds}",
                  f"write body{index}.raw",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Vectors of an ngspice binary raw file, real values only."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SweepError(f"{path}: no binary section")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        if fields["Flags"].strip() != "real":
            raise SweepError(f"{path}: flags {fields['Flags'].strip()!r}, not real")
        start = header.index("Variables:") + 1
        names = [header[start + i].split("\t")[2] for i in range(count)]
    except (KeyError, ValueError, IndexError):
        raise SweepError(f"{path}: garbled header") from None
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size != count * points:
        raise SweepError(f"{path}: {values.size} values for {count} vectors of {points} points")
    values = values.reshape(points, count)
    return {name: values[:, i] for i, name in enumerate(names)}


def vector(vectors: dict[str, np.ndarray], device: str, index: int, name: str) -> np.ndarray:
    key = f"@{instance(index, device)}[{name}]"
    for candidate in (key, f"i({key})", f"v({key})"):
        if candidate in vectors:
            return vectors[candidate]
    raise KeyError(key)


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

ERROR = re.compile(r"^\s*(error|.*could not find a valid modelname|.*simulation interrupted)", re.I)
INSTANCE = re.compile(r"\bm\.x(\d+)\.")


def check_log(text: str, run: Run) -> None:
    """Fail on any error line of ngspice, naming the length where it names a device."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if not ERROR.match(line):
            continue
        context = " ".join(lines[number:number + 2])
        found = INSTANCE.search(context)
        where = ""
        if found and int(found.group(1)) < len(run.lengths):
            where = f", L = {run.lengths[int(found.group(1))]:g} um"
        raise SweepError(f"{run.describe()}{where}: ngspice: {line.strip()}")


def collect(run: Run, folder: Path) -> Table:
    """Read the raw files of one run into a table, checking every point."""
    sign = 1 if KINDS[run.device] == "n" else -1
    grid_gs, grid_ds = np.meshgrid(np.array(VGS), np.array(VDS))
    shape = (len(run.lengths), len(BODY), len(VDS), len(VGS))
    data = {name: np.empty(shape) for name in PARAMETERS}
    for b, body in enumerate(BODY):
        vectors = read_raw(folder / f"body{b}.raw")
        expected = {"v(g)": sign * grid_gs, "v(d)": sign * grid_ds,
                    "v(b)": np.full(grid_gs.shape, sign * body)}
        for name, values in expected.items():
            if name not in vectors or vectors[name].size != values.size:
                raise SweepError(f"{run.describe()}, body bias {1000 * body:+.0f} mV: "
                                 f"sweep vector {name} missing or short")
            if np.max(np.abs(vectors[name] - values.ravel())) > 1e-6:
                raise SweepError(f"{run.describe()}, body bias {1000 * body:+.0f} mV: "
                                 f"{name} is off the grid")
        for index, length in enumerate(run.lengths):
            where = f"{run.describe()}, L = {length:g} um, body bias {1000 * body:+.0f} mV"
            values = {}
            for name in SAVED:
                try:
                    values[name] = vector(vectors, run.device, index, name).reshape(grid_gs.shape)
                except KeyError:
                    raise SweepError(f"{where}: parameter {name} missing") from None
                if not np.all(np.isfinite(values[name])):
                    raise SweepError(f"{where}: parameter {name} is not a number at some point")
            values["cgg"] = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
            for name in PARAMETERS:
                data[name][index, b] = np.abs(values[name]) if name in ("id", "vth", "vdsat") \
                    else values[name]
            if np.any(data["id"][index, b] <= 0):
                raise SweepError(f"{where}: a drain current of zero")
    meta = {"generator": "gribo gmid (src/gribo/gmidsweep.py)",
            "library": str(library_path()), "width_um": WIDTH, "nf": 1,
            "ngspice": ngspice_version()}
    return Table(run.device, run.corner, run.temperature, np.array(run.lengths),
                 np.array(BODY), np.array(VDS), np.array(VGS), data, meta)


def ngspice_version() -> str:
    try:
        text = subprocess.run(["ngspice", "--version"], capture_output=True, text=True,
                              timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SweepError(f"ngspice can't run: {error}") from None
    found = re.search(r"ngspice-\S+", text)
    if not found:
        raise SweepError("ngspice --version printed no version")
    return found.group(0)


def run_ngspice(folder: Path, name: str, text: str, run: Run) -> str:
    """One single-threaded ngspice run in a fresh folder; its log, checked."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / name).write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=env)
    log_text = (folder / "ngspice.log").read_text(errors="replace")
    check_log(log_text, run)
    if result.returncode != 0:
        raise SweepError(f"{run.describe()}: ngspice exited with {result.returncode}")
    return log_text


def simulate(run: Run, folder: Path) -> Table:
    run_ngspice(folder, "sweep.sp", deck(run, library_path()), run)
    table = collect(run, folder)
    for raw in folder.glob("body*.raw"):
        raw.unlink()
    return table


# ----------------------------------------------------------------------------
# Slice for the regression test
# ----------------------------------------------------------------------------

SLICE_VDS  = (0.05, 0.3, 0.9, 1.8)
SLICE_BODY = (-1.2, -0.1, 0.0, 0.1, 0.3)


def write_slice(table: Table, length: float, path: Path, note: str) -> None:
    """Every parameter at one length, on a few V_DS and body biases."""
    index = _grid_index(table.lengths, length, "length")
    lines = [f"# Generated by gribo gmid --slice (src/gribo/gmidsweep.py) {note}. Do not edit.",
             f"# {table.device} {table.corner} {table.temperature} C, L = {length:g} um, "
             f"W = {WIDTH:g} um, nf = 1; voltages are magnitudes, body bias is forward",
             "# body_v vds_v vgs_v " + " ".join(PARAMETERS)]
    for body in SLICE_BODY:
        b = _grid_index(table.body, body, "body bias")
        for vds in SLICE_VDS:
            d = _grid_index(table.vds, vds, "V_DS")
            for g, vgs in enumerate(table.vgs):
                values = " ".join(f"{table.data[name][index, b, d, g]:.6e}" for name in PARAMETERS)
                lines.append(f"{body:+.3f} {vds:.3f} {vgs:.3f} {values}")
    path.write_text("\n".join(lines) + "\n")


def read_slice(path: Path) -> np.ndarray:
    """The numbers of a slice, one row a point; a garbled line fails."""
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: unparsed line") from None
        if len(row) != 3 + len(PARAMETERS):
            raise TableError(f"{path}:{number}: {len(row)} fields, not {3 + len(PARAMETERS)}")
        rows.append(row)
    expected = len(SLICE_BODY) * len(SLICE_VDS) * len(VGS)
    if len(rows) != expected:
        raise TableError(f"{path}: {len(rows)} rows, not {expected}")
    return np.array(rows)


def _grid_index(grid: np.ndarray, value: float, axis: str) -> int:
    found = np.flatnonzero(np.abs(np.asarray(grid) - value) < 1e-9)
    if found.size != 1:
        raise TableError(f"{axis} {value:g} is not on the grid")
    return int(found[0])


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def plan(devices: list[str], corners: list[str], temperatures: list[int]) -> list[Run]:
    for device in devices:
        if device not in KINDS:
            raise SweepError(f"device {device!r} is not one of {', '.join(KINDS)}")
    for corner in corners:
        if corner not in CORNERS:
            raise SweepError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    for temperature in temperatures:
        if temperature not in TEMPERATURES:
            raise SweepError(f"temperature {temperature} is not one of "
                             f"{', '.join(map(str, TEMPERATURES))}")
    return [Run(device, corner, temperature, LENGTHS[device])
            for device in devices for corner in corners for temperature in temperatures]


def sweep(runs: list[Run], out: Path, jobs: int) -> list[str]:
    """Run every sweep, jobs at a time; the first failure fails the sweep."""
    def one(run: Run) -> str:
        table = simulate(run, out / "runs" / run.name)
        table.save(out / f"{run.name}.npz")
        return run.name

    failures = []
    names = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one, run) for run in runs]
        for future in futures:
            try:
                names.append(future.result())
            except (SweepError, TableError) as error:
                failures.append(str(error))
    if failures:
        raise SweepError("; ".join(failures))
    return names


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="gribo gmid",
                                     description="sweep the kit's core devices into gm/ID tables")
    parser.add_argument("--out", default="build/gmid", help="folder of the tables")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--devices", nargs="+", default=list(KINDS))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--temperatures", nargs="+", type=int, default=list(TEMPERATURES))
    parser.add_argument("--slice", nargs=5, metavar=("DEVICE", "CORNER", "TEMP", "L", "FILE"),
                        help="write one slice of a built table instead of sweeping")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        if args.slice:
            device, corner, temperature, length, target = args.slice
            table = Table.load(out, device, corner, int(temperature))
            write_slice(table, float(length), Path(target),
                        f"from {out}/{table_name(device, corner, int(temperature))}.npz, "
                        f"{table.meta['ngspice']}")
            return 0
        if args.jobs < 1:
            raise SweepError("--jobs must be at least 1")
        runs = plan(args.devices, args.corners, args.temperatures)
        print(f"gribo gmid: {len(runs)} runs ({len(args.devices)} devices, "
              f"{len(args.corners)} corners, {len(args.temperatures)} temperatures), "
              f"{args.jobs} at a time")
        start = time.monotonic()
        names = sweep(runs, out, args.jobs)
        print(f"gribo gmid: {len(names)} tables in {out} in {time.monotonic() - start:.0f} s")
        return 0
    except (SweepError, TableError) as error:
        print(f"gribo gmid: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
