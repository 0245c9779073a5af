# ----------------------------------------------------------------------------
# gmbstudy.py : gmbs/gm of the boost devices from the tables
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gribo.gmid import CORNERS, TEMPERATURES, TableError, Tables
from gribo.rst import grid_table
from gribo.sizes import SizesError, read_sizes

# ----------------------------------------------------------------------------
# Bias of the boost devices
# ----------------------------------------------------------------------------
# Two fingers of 2 um at L = 0.5 um, as tub_n_medium and tub_p_medium, at the
# 6 uA share of one boost device, with V_DS as in the tub bench (drain at vdd/2,
# source lifted 0.15 V).

TUB_CURRENT = 6e-6
TUB_VDS     = 0.75
TUB_BODY    = 0.1

STUDY_DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8")
STUDY_WIDTH   = 4.0
STUDY_LENGTH  = 0.5
STUDY_CURRENT = TUB_CURRENT
STUDY_VDS     = TUB_VDS
STUDY_BODY    = (0.0, 0.1)
STUDY_DENSITY = STUDY_CURRENT / (STUDY_WIDTH * 1e-6)

READINGS = ("as_written", "reverse")

# the document's own constant in its equation (2), gamma squared over four at gamma = 1
DOCUMENT_CONSTANT = 0.25


class StudyError(Exception):
    """A fit or equation that can't be evaluated."""


# ----------------------------------------------------------------------------
# Body-effect fit
# ----------------------------------------------------------------------------
# V_T = V_T0 + gamma (sqrt(2 phi_F + s V) - sqrt(2 phi_F)), with V the forward
# bias: s = +1 reads V_BS of the document as forward bias (as written), s = -1
# reads it as reverse bias, the textbook V_SB.

@dataclass
class Fit:
    reading: str
    vt0:     float
    gamma:   float
    phi_f:   float
    rms:     float


def sense(reading: str) -> int:
    if reading not in READINGS:
        raise StudyError(f"reading {reading!r} is not one of {', '.join(READINGS)}")
    return 1 if reading == "as_written" else -1


def fit_body_effect(forward: np.ndarray, threshold: np.ndarray, reading: str) -> Fit:
    """Least squares for V_T0 and gamma at each phi_F of a 0.5 mV grid."""
    forward = np.asarray(forward, dtype=float)
    threshold = np.asarray(threshold, dtype=float)
    if forward.shape != threshold.shape or forward.size < 4:
        raise StudyError("the fit needs at least four pairs of body bias and V_T")
    if not (np.all(np.isfinite(forward)) and np.all(np.isfinite(threshold))):
        raise StudyError("the fit was given a value that is not a number")
    s = sense(reading)
    best = None
    for phi in np.arange(0.1, 1.2, 0.0005):
        argument = 2 * phi + s * forward
        if np.any(argument <= 0):
            continue
        basis = np.sqrt(argument) - math.sqrt(2 * phi)
        design = np.column_stack([np.ones_like(basis), basis])
        solution, *_ = np.linalg.lstsq(design, threshold, rcond=None)
        rms = float(np.sqrt(np.mean((design @ solution - threshold) ** 2)))
        if best is None or rms < best.rms:
            best = Fit(reading, float(solution[0]), float(solution[1]), float(phi), rms)
    if best is None:
        raise StudyError(f"no phi_F from 0.1 to 1.2 V keeps the root's argument positive "
                         f"under the {reading} reading")
    return best


def equation_one(gamma: float, phi_f: float, forward: float, reading: str) -> float:
    """gmb/gm = gamma / (2 sqrt(2 phi_F + V_BS)) of the document, section II."""
    argument = 2 * phi_f + sense(reading) * forward
    if argument <= 0:
        raise StudyError(f"2 phi_F + V_BS is {argument:.3f} V at {1000 * forward:+.0f} mV "
                         f"forward under the {reading} reading")
    return gamma / (2 * math.sqrt(argument))


def equation_two(gamma: float, phi_f: float, reading: str) -> float:
    """Forward bias at which gmb would reach gm, from equation (1) with the fitted gamma."""
    return sense(reading) * (gamma ** 2 / 4 - 2 * phi_f)


def equation_two_document(phi_f: float) -> float:
    """V_BS >= 2 phi_F - 0.25, as the document prints it."""
    return 2 * phi_f - DOCUMENT_CONSTANT


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

@dataclass
class Point:
    device:      str
    corner:      str
    temperature: int
    body:        float
    vgs:         float
    vth:         float
    gm_id:       float
    gmbs_gm:     float


def study_point(tables: Tables, device: str, corner: str, temperature: int,
                body: float) -> Point:
    table = tables.table(device, corner, temperature)
    found = table.at_id_w(STUDY_LENGTH, STUDY_VDS, body, STUDY_DENSITY)
    return Point(device, corner, temperature, body, found["vgs"], found["vth"],
                 found["gm_id"], found["gmbs_gm"])


def body_curve(tables: Tables, device: str, corner: str, temperature: int,
               quantity: str) -> tuple[np.ndarray, np.ndarray]:
    """One quantity against forward bias at the study's current, over the whole body axis."""
    table = tables.table(device, corner, temperature)
    values = [table.at_id_w(STUDY_LENGTH, STUDY_VDS, float(body), STUDY_DENSITY)[quantity]
              for body in table.body]
    return np.array(table.body), np.array(values)


def threshold_curve(tables: Tables, device: str, corner: str,
                    temperature: int) -> tuple[np.ndarray, np.ndarray]:
    return body_curve(tables, device, corner, temperature, "vth")


def ratio_curve(tables: Tables, device: str, corner: str,
                temperature: int) -> tuple[np.ndarray, np.ndarray]:
    return body_curve(tables, device, corner, temperature, "gmbs_gm")


def device_fit(tables: Tables, device: str, corner: str, temperature: int, reading: str) -> Fit:
    forward, threshold = threshold_curve(tables, device, corner, temperature)
    return fit_body_effect(forward, threshold, reading)


# ----------------------------------------------------------------------------
# Tub cells at the bench's bias
# ----------------------------------------------------------------------------

def tub_figure(tables: Tables, sizes: Path, cell: str) -> float:
    """gmbs/gm of one isolated-well cell at the tub bench's bias, tt and 27 C."""
    try:
        table = read_sizes(sizes)
    except SizesError as error:
        raise StudyError(str(error)) from None
    if cell not in table:
        raise StudyError(f"{cell}: not in {sizes}")
    size = table[cell]
    device, width, length = size.device, size.w, size.l
    found = tables.table(device, "tt", 27).at_id_w(length, TUB_VDS, TUB_BODY,
                                                  TUB_CURRENT / (width * 1e-6))
    return found["gmbs_gm"]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def points_table(tables: Tables) -> str:
    header = ["Corner", "Temperature"]
    for device in STUDY_DEVICES:
        header += [f"``{device}`` 0 mV", f"``{device}`` +100 mV"]
    rows = []
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            row = [corner, f"{temperature} C"]
            for device in STUDY_DEVICES:
                for body in STUDY_BODY:
                    row.append(f"{study_point(tables, device, corner, temperature, body).gmbs_gm:.3f}")
            rows.append(row)
    return grid_table(header, rows)


def fit_table(tables: Tables) -> str:
    header = ["Device", "Reading", "V_T0 (V)", "gamma (V^0.5)", "phi_F (V)", "Fit rms (mV)",
              "Eq. (1) at 0 mV", "Eq. (1) at +100 mV", "Operating point 0 mV",
              "Operating point +100 mV"]
    rows = []
    for device in STUDY_DEVICES:
        simulated = [study_point(tables, device, "tt", 27, body).gmbs_gm for body in STUDY_BODY]
        for reading in ("reverse", "as_written"):
            fit = device_fit(tables, device, "tt", 27, reading)
            row = [f"``{device}``", reading.replace("_", " "), f"{fit.vt0:.3f}",
                   f"{fit.gamma:.3f}", f"{fit.phi_f:.4f}", f"{1000 * fit.rms:.2f}"]
            for body in STUDY_BODY:
                row.append(f"{equation_one(fit.gamma, fit.phi_f, body, reading):.3f}")
            row += [f"{value:.3f}" for value in simulated]
            rows.append(row)
    return grid_table(header, rows)


def readings_table(tables: Tables) -> str:
    """Equation (1) with the reverse-reading fit, under both readings, against the table."""
    header = ["Device", "Operating point 0 mV", "Eq. (1) 0 mV", "Operating point +100 mV",
              "Eq. (1) as written", "Eq. (1) as reverse bias", "Rise 0 to +100 mV: operating point",
              "as written", "as reverse bias"]
    rows = []
    for device in STUDY_DEVICES:
        fit = device_fit(tables, device, "tt", 27, "reverse")
        zero, forward = (study_point(tables, device, "tt", 27, body).gmbs_gm
                         for body in STUDY_BODY)
        at_zero = equation_one(fit.gamma, fit.phi_f, 0.0, "reverse")
        written = equation_one(fit.gamma, fit.phi_f, STUDY_BODY[1], "as_written")
        reverse = equation_one(fit.gamma, fit.phi_f, STUDY_BODY[1], "reverse")
        rows.append([f"``{device}``", f"{zero:.3f}", f"{at_zero:.3f} ({percent(at_zero, zero)})",
                     f"{forward:.3f}", f"{written:.3f} ({percent(written, forward)})",
                     f"{reverse:.3f} ({percent(reverse, forward)})", percent(forward, zero),
                     percent(written, at_zero), percent(reverse, at_zero)])
    return grid_table(header, rows)


def percent(value: float, reference: float) -> str:
    return f"{100 * (value / reference - 1):+.1f} %"


def equation_two_table(tables: Tables) -> str:
    header = ["Device", "Document, 2 phi_F - 0.25", "Eq. (1) = 1, as reverse bias",
              "Eq. (1) = 1, as written", "Operating point there",
              "Largest operating-point gmbs/gm (body bias)"]
    rows = []
    for device in STUDY_DEVICES:
        fit = device_fit(tables, device, "tt", 27, "reverse")
        body, ratios = ratio_curve(tables, device, "tt", 27)
        top = int(np.argmax(ratios))
        written = equation_two(fit.gamma, fit.phi_f, "as_written")
        there = tables.table(device, "tt", 27).at_id_w(
            STUDY_LENGTH, STUDY_VDS, written, STUDY_DENSITY)["gmbs_gm"]
        rows.append([f"``{device}``", f"{1000 * equation_two_document(fit.phi_f):+.0f} mV",
                     f"{1000 * equation_two(fit.gamma, fit.phi_f, 'reverse'):+.0f} mV",
                     f"{1000 * written:+.0f} mV", f"{there:.3f}",
                     f"{ratios[top]:.3f} ({1000 * body[top]:+.0f} mV)"])
    return grid_table(header, rows)


def bias_table(tables: Tables) -> str:
    header = ["Device", "Body bias", "V_GS (V)", "V_T magnitude (V)", "gm/I_D (1/V)", "gmbs/gm"]
    rows = []
    for device in STUDY_DEVICES:
        for body in STUDY_BODY:
            point = study_point(tables, device, "tt", 27, body)
            rows.append([f"``{device}``", f"{1000 * body:+.0f} mV", f"{point.vgs:.3f}",
                         f"{point.vth:.3f}", f"{point.gm_id:.1f}", f"{point.gmbs_gm:.3f}"])
    return grid_table(header, rows)


def thresholds_table(tables: Tables) -> str:
    """|V_T| of the four devices at L = 0.5 um, V_DS = 0.9 V and no body bias."""
    header = ["Corner", "Temperature"] + [f"``{device}``" for device in STUDY_DEVICES]
    rows = []
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            row = [corner, f"{temperature} C"]
            for device in STUDY_DEVICES:
                point = tables.table(device, corner, temperature).at_vgs(0.5, 0.9, 0.0, 0.9)
                row.append(f"{point['vth']:.3f} V")
            rows.append(row)
    return grid_table(header, rows)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="gribo gmb-study",
                                     description="gmbs/gm of the boost devices from the gm/ID tables")
    parser.add_argument("--tables", default="build/gmid")
    args = parser.parse_args(argv)
    tables = Tables(args.tables)
    try:
        parts = {"ota_thresholds": thresholds_table(tables),
                 "ota_gmb_bias": bias_table(tables),
                 "ota_gmb_points": points_table(tables),
                 "ota_gmb_fit": fit_table(tables),
                 "ota_gmb_readings": readings_table(tables),
                 "ota_gmb_exceed": equation_two_table(tables)}
    except (TableError, StudyError) as error:
        print(f"gribo gmb-study: {error}", file=sys.stderr)
        return 1
    print(f"bias: W/L = {STUDY_WIDTH:g}/{STUDY_LENGTH:g} um in two fingers, "
          f"I_D = {1e6 * STUDY_CURRENT:g} uA, V_DS = {STUDY_VDS:g} V")
    for name, text in parts.items():
        print(f"\n{name}")
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
