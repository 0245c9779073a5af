# ----------------------------------------------------------------------------
# gmidcheck.py : second routes to the gm/ID tables
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gribo.gmid import KINDS, WIDTH, Table, TableError, Tables
from gribo.gmidsweep import Run, SweepError, library_path, run_ngspice

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

# tolerances of the routes
DIFFERENCE_LIMIT = 0.02
SLOPE_LIMIT      = 0.03
SLOPE_FACTOR     = (1.0, 2.0)
SLOPE_SPREAD     = 1.25
FT_LIMIT         = 0.10

# points of the routes, at tt and 27 C unless named
POINT_LENGTH = 1.0
POINT_VDS    = 0.9
POINT_GMID   = 10.0
FT_LENGTH    = 0.5


@dataclass
class Comparison:
    route:  str
    what:   str
    table:  float
    second: float
    limit:  float

    @property
    def error(self) -> float:
        if self.second == 0 or not math.isfinite(self.second) or not math.isfinite(self.table):
            return math.inf
        return self.table / self.second - 1

    @property
    def passed(self) -> bool:
        return abs(self.error) <= self.limit

    def line(self) -> str:
        verdict = "pass" if self.passed else "MISS"
        return (f"{self.route:<10} {self.what:<52} table {self.table:11.4g}  "
                f"second {self.second:11.4g}  {100 * self.error:+7.2f} % "
                f"(limit {100 * self.limit:.0f} %)  {verdict}")


def thermal_voltage(celsius: float) -> float:
    return BOLTZMANN * (celsius + 273.15) / CHARGE


# ----------------------------------------------------------------------------
# Finite differences of I_D
# ----------------------------------------------------------------------------

def nearest(grid: np.ndarray, value: float) -> int:
    return int(np.argmin(np.abs(np.asarray(grid) - value)))


def differences(table: Table, length: float, vds: float, body: float,
                gm_id: float) -> list[Comparison]:
    """gm, gds and gmbs against central differences of I_D on the grid."""
    i = nearest(table.lengths, length)
    b = nearest(table.body, body)
    d = nearest(table.vds, vds)
    curve = table.curve(table.lengths[i], table.vds[d], table.body[b])
    g = nearest(curve["gm_id"], gm_id)
    if not (0 < g < len(table.vgs) - 1 and 0 < d < len(table.vds) - 1
            and 0 < b < len(table.body) - 1):
        raise TableError("the point of the differences sits on an edge of the table")
    current = table.data["id"][i]
    fd = {
        "gm":   (current[b, d, g + 1] - current[b, d, g - 1]) / (table.vgs[g + 1] - table.vgs[g - 1]),
        "gds":  (current[b, d + 1, g] - current[b, d - 1, g]) / (table.vds[d + 1] - table.vds[d - 1]),
        "gmbs": (current[b + 1, d, g] - current[b - 1, d, g]) / (table.body[b + 1] - table.body[b - 1]),
    }
    where = (f"{table.device} L {table.lengths[i]:g} V_GS {table.vgs[g]:.3f} "
             f"V_DS {table.vds[d]:g} body {1000 * table.body[b]:+.0f} mV")
    return [Comparison("difference", f"{name} {where}", float(table.data[name][i, b, d, g]),
                       float(fd[name]), DIFFERENCE_LIMIT) for name in ("gm", "gds", "gmbs")]


# ----------------------------------------------------------------------------
# Weak inversion
# ----------------------------------------------------------------------------

@dataclass
class Slope:
    device:      str
    temperature: float
    swing:       float           # V per decade, steepest along V_GS
    largest:     float           # largest gm/I_D of the operating points

    @property
    def factor(self) -> float:
        return self.swing / (thermal_voltage(self.temperature) * math.log(10))

    @property
    def predicted(self) -> float:
        return 1 / (self.factor * thermal_voltage(self.temperature))


def slope(table: Table, length: float, vds: float, body: float) -> Slope:
    i = nearest(table.lengths, length)
    b = nearest(table.body, body)
    d = nearest(table.vds, vds)
    current = table.data["id"][i, b, d]
    if not np.all(np.isfinite(current) & (current > 0)):
        raise TableError(f"{table.device}: a drain current that is not positive")
    decades = np.diff(np.log10(current)) / np.diff(table.vgs)
    if np.max(decades) <= 0:
        raise TableError(f"{table.device}: drain current never rises with V_GS")
    ratio = table.data["gm"][i, b, d] / current
    return Slope(table.device, table.temperature, 1 / float(np.max(decades)), float(np.max(ratio)))


def slope_checks(cold: Slope, hot: Slope) -> tuple[list[Comparison], list[str]]:
    """Largest gm/I_D against 1/(n U_T), and n plausible at both temperatures."""
    comparisons = [Comparison("weak", f"largest gm/I_D, {s.device} at {s.temperature:g} C, "
                              f"n {s.factor:.3f}",
                              s.largest, s.predicted, SLOPE_LIMIT) for s in (cold, hot)]
    misses = []
    for s in (cold, hot):
        if not SLOPE_FACTOR[0] <= s.factor <= SLOPE_FACTOR[1]:
            misses.append(f"{s.device} at {s.temperature:g} C: slope factor n = {s.factor:.3f}, "
                          f"outside {SLOPE_FACTOR[0]:g} to {SLOPE_FACTOR[1]:g}")
    spread = max(cold.factor, hot.factor) / min(cold.factor, hot.factor)
    if not spread <= SLOPE_SPREAD:
        misses.append(f"{cold.device}: n is {cold.factor:.3f} at {cold.temperature:g} C and "
                      f"{hot.factor:.3f} at {hot.temperature:g} C, a ratio over {SLOPE_SPREAD:g}")
    return comparisons, misses


# ----------------------------------------------------------------------------
# Forward body bias
# ----------------------------------------------------------------------------

def body_direction(table: Table, length: float, vds: float, gm_id: float) -> list[str]:
    """|V_T| must fall and gmbs/gm rise with forward bias along the whole body axis."""
    thresholds = []
    ratios = []
    for body in table.body:
        point = table.at_gmid(length, vds, float(body), gm_id)
        thresholds.append(point["vth"])
        ratios.append(point["gmbs_gm"])
    return direction_misses(table.device, list(table.body), thresholds, ratios)


def direction_misses(device: str, body: list[float], thresholds: list[float],
                     ratios: list[float]) -> list[str]:
    misses = []
    for k in range(1, len(body)):
        step = f"{1000 * body[k - 1]:+.0f} to {1000 * body[k]:+.0f} mV"
        if not thresholds[k] < thresholds[k - 1]:
            misses.append(f"{device}: |V_T| does not fall from {step} "
                          f"({thresholds[k - 1]:.4f} to {thresholds[k]:.4f} V)")
        if not ratios[k] > ratios[k - 1]:
            misses.append(f"{device}: gmbs/gm does not rise from {step} "
                          f"({ratios[k - 1]:.4f} to {ratios[k]:.4f})")
    return misses


# ----------------------------------------------------------------------------
# Transit frequency by AC run
# ----------------------------------------------------------------------------

def ft_deck(points: list[tuple[str, float, float]], vds: float) -> str:
    """One device a gate; the drain is held, so i(vd) is the small-signal drain current."""
    lines = ["* transit frequency of the swept devices by AC run",
             f".lib {library_path()} tt", ".temp 27", ""]
    for index, (device, length, vgs) in enumerate(points):
        sign = 1 if KINDS[device] == "n" else -1
        lines += [f"vg{index} g{index} 0 dc {sign * vgs:.6f} ac 1",
                  f"vd{index} d{index} 0 {sign * vds}",
                  f"x{index} d{index} g{index} 0 0 sky130_fd_pr__{device} l={length} w={WIDTH} nf=1"]
    lines += ["", ".control", "set num_threads = 1", "ac dec 400 1e6 1e12"]
    for index in range(len(points)):
        lines += [f"let ratio{index} = abs(i(vd{index})) / abs(i(vg{index}))",
                  f"meas ac ft{index} when ratio{index} = 1"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


MEASURE = re.compile(r"^\s*ft(\d+)\s*=\s*(\S+)")


def parse_ft(text: str, count: int) -> list[float]:
    found: dict[int, float] = {}
    for line in text.splitlines():
        if match := MEASURE.match(line):
            try:
                found[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise TableError(f"unparsed measure line: {line.strip()}") from None
    missing = [str(index) for index in range(count) if index not in found]
    if missing:
        raise TableError(f"AC run measured no crossing for device {', '.join(missing)}")
    return [found[index] for index in range(count)]


def ft_route(tables: Tables, folder: Path) -> list[Comparison]:
    points = []
    expected = []
    for device in KINDS:
        table = tables.table(device, "tt", 27)
        point = table.at_gmid(FT_LENGTH, POINT_VDS, 0.0, POINT_GMID)
        points.append((device, FT_LENGTH, point["vgs"]))
        expected.append(point["ft"])
    text = run_ngspice(folder, "ft.sp", ft_deck(points, POINT_VDS),
                       Run("transit frequency run", "tt", 27, tuple(FT_LENGTH for _ in points)))
    measured = parse_ft(text, len(points))
    return [Comparison("ft", f"{device} L {FT_LENGTH:g} gm/I_D {POINT_GMID:g} V_DS {POINT_VDS:g}",
                       table_ft, run_ft, FT_LIMIT)
            for (device, _, _), table_ft, run_ft in zip(points, expected, measured)]


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def run_checks(tables: Tables, folder: Path) -> tuple[list[Comparison], list[str]]:
    comparisons: list[Comparison] = []
    misses: list[str] = []
    for device in KINDS:
        comparisons += differences(tables.table(device, "tt", 27), POINT_LENGTH, POINT_VDS, 0.0,
                                   POINT_GMID)
        cold = slope(tables.table(device, "tt", -40), POINT_LENGTH, POINT_VDS, 0.0)
        hot = slope(tables.table(device, "tt", 125), POINT_LENGTH, POINT_VDS, 0.0)
        found, missed = slope_checks(cold, hot)
        comparisons += found
        misses += missed
        misses += body_direction(tables.table(device, "tt", 27), POINT_LENGTH, POINT_VDS,
                                 POINT_GMID)
    comparisons += ft_route(tables, folder)
    return comparisons, misses


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="gribo gmid-check",
                                     description="second routes to the gm/ID tables")
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--run", default="build/gmid/check", help="folder of the AC run")
    args = parser.parse_args(argv)
    try:
        comparisons, misses = run_checks(Tables(args.tables), Path(args.run))
    except (TableError, SweepError) as error:
        print(f"gribo gmid-check: {error}", file=sys.stderr)
        return 1
    for comparison in comparisons:
        print(comparison.line())
    for miss in misses:
        print(f"MISS {miss}")
    record = {"comparisons": [dict(vars(c), error=c.error, passed=c.passed) for c in comparisons],
              "misses": misses}
    (Path(args.run) / "routes.json").write_text(json.dumps(record, indent=1) + "\n")
    failed = [c for c in comparisons if not c.passed]
    print(f"gribo gmid-check: {len(comparisons)} comparisons, {len(failed)} outside their limit, "
          f"{len(misses)} other misses")
    return 1 if failed or misses else 0


if __name__ == "__main__":
    sys.exit(main())
