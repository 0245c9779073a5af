# ----------------------------------------------------------------------------
# charts.py : design charts of the gm/ID tables
# ----------------------------------------------------------------------------

import argparse
import io
import subprocess
import sys
import zipfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "src"))

from gribo.gmbstudy import (STUDY_CURRENT, STUDY_DEVICES, STUDY_LENGTH,  # noqa: E402
                            STUDY_VDS, STUDY_WIDTH, StudyError, device_fit,
                            equation_one, ratio_curve)
from gribo.gmid import LENGTHS, WIDTH, TableError, Tables, table_name  # noqa: E402

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image
except ImportError:
    plt = None

# ----------------------------------------------------------------------------
# Chart settings
# ----------------------------------------------------------------------------

CORNER      = "tt"
TEMPERATURE = 27
CHART_VDS   = 0.9
CHART_BODY  = 0.0
DPI         = 100

# lower ends of the log axes, GHz and A/m
FT_FLOOR      = 1e-4
DENSITY_FLOOR = 1e-4

# forward body bias marked on the gmb charts, in mV
MARKS = ((0, "0 mV"), (100, "+100 mV"), (300, "+300 mV junction limit"))

TEMPERATURE_LINES = ((-40, "tab:blue"), (125, "tab:red"))
EQUATION_STEP     = 0.005
NOTE_SIZE         = 7.5
PALETTE           = 128

PAPER = "Cascode Bulk Driven Operational Amplifier with Improved Gain"


class ChartError(Exception):
    """A chart that can't be drawn from the tables."""


# ----------------------------------------------------------------------------
# Run record
# ----------------------------------------------------------------------------

def commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", "doc/figures/charts.py",
                                  "src/gribo"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ChartError(f"no git commit to name in the footer ({error})") from None
    return f"{head} with uncommitted changes" if changes else head


def sweep_name(tables: Tables, used: list[tuple[str, str, int]]) -> str:
    """Generator and simulator of every table read, as 'gribo gmid, ngspice-45'."""
    names = set()
    for device, corner, temperature in used:
        meta = tables.table(device, corner, temperature).meta
        generator = str(meta.get("generator", "")).split(" (")[0]
        simulator = str(meta.get("ngspice", ""))
        if not generator or not simulator:
            raise ChartError(f"table {device} {corner} {temperature} C names no generator "
                             f"or simulator")
        names.add(f"{generator}, {simulator}")
    return "; ".join(sorted(names))


def footer_text(figure, tables: Tables, used: list[tuple[str, str, int]], head: str,
                notes: list[str]) -> float:
    """Write the notes and the run record below the axes, and return the height they take."""
    row = 1.45 * NOTE_SIZE / (72 * figure.get_figheight())
    record = (f"doc/figures/charts.py at commit {head}, "
              f"tables of make gmid ({sweep_name(tables, used)})")
    figure.text(0.995, 0.006, record, ha="right", va="bottom", fontsize=NOTE_SIZE, color="0.4")
    for number, line in enumerate(reversed(notes), start=1):
        figure.text(0.008, 0.006 + number * row, line, ha="left", va="bottom",
                    fontsize=NOTE_SIZE, color="0.15")
    return 0.006 + (len(notes) + 1) * row + 0.01


def save(figure, path: Path) -> None:
    """Write the figure as a palette PNG, to keep it small."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        palette = image.convert("RGB").quantize(colors=PALETTE, method=Image.Quantize.MEDIANCUT,
                                                dither=Image.Dither.NONE)
    palette.save(path, optimize=True)


# ----------------------------------------------------------------------------
# gm/ID charts
# ----------------------------------------------------------------------------

def strong_side(gm_id: np.ndarray) -> int:
    """First index of the part from the largest V_GS down to the first peak of gm/I_D.

    Walking down in V_GS stops where gm/I_D first stops rising. Where a model's
    gm/I_D dips and rises again in weak inversion, the points below that first
    peak are left off, because the curve would fold back over itself.
    """
    start = len(gm_id) - 1
    while start > 0 and gm_id[start - 1] > gm_id[start]:
        start -= 1
    return start


def gmid_chart(tables: Tables, device: str, head: str):
    table = tables.table(device, CORNER, TEMPERATURE)
    figure, axes = plt.subplots(1, 3, figsize=(13.0, 4.8))
    colours = plt.cm.viridis(np.linspace(0.0, 0.9, len(LENGTHS[device])))
    cut = []

    # Curves, one a length
    for length, colour in zip(LENGTHS[device], colours):
        curve = table.curve(length, CHART_VDS, CHART_BODY)
        start = strong_side(curve["gm_id"])
        if curve["gm_id"][start] < np.max(curve["gm_id"]):
            cut.append((length, curve["gm_id"][start], curve["vgs"][start]))
        gm_id = curve["gm_id"][start:]
        label = f"L = {length:g} µm"
        axes[0].plot(gm_id, curve["gm_gds"][start:], color=colour, label=label)
        axes[1].plot(gm_id, curve["ft"][start:] / 1e9, color=colour)
        axes[2].plot(gm_id, curve["id_w"][start:], color=colour)

    # Axes and labels
    axes[0].set_ylabel(r"$g_m/g_{ds}$")
    axes[0].set_ylim(bottom=0)
    axes[1].set_ylabel(r"$f_T$ (GHz)")
    axes[2].set_ylabel(r"$I_D/W$ (A/m = µA/µm)")
    for axis, floor in ((axes[1], FT_FLOOR), (axes[2], DENSITY_FLOOR)):
        axis.set_yscale("log")
        axis.set_ylim(bottom=max(floor, axis.get_ylim()[0]))
    for axis in axes:
        axis.set_xlabel(r"$g_m/I_D$ (1/V)")
        axis.set_xlim(left=0)
        axis.grid(True, which="major", color="0.85", linewidth=0.6)
    figure.suptitle(f"{device}, {CORNER}, {TEMPERATURE} °C, $V_{{DS}}$ = {CHART_VDS:g} V, "
                    f"body bias {1000 * CHART_BODY:.0f} mV, one finger of W = {WIDTH:g} µm",
                    fontsize=11, y=0.985)
    figure.legend(*axes[0].get_legend_handles_labels(), loc="upper center",
                  ncol=len(LENGTHS[device]), fontsize=9, frameon=False,
                  bbox_to_anchor=(0.5, 0.935))

    # Notes below the axes
    notes = [f"Each curve runs from $V_{{GS}}$ = {table.vgs[-1]:g} V down to where $g_m/I_D$ "
             f"first stops rising."]
    if cut:
        names = [f"{length:g}" for length, _, _ in cut]
        lengths = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
        peaks = ", ".join(f"{value:.1f}" for _, value, _ in cut)
        starts = ", ".join(f"{vgs:.3f}" for _, _, vgs in cut)
        notes.append(f"At L = {lengths} µm the model's $g_m/I_D$ dips and rises again below that "
                     f"point, so those curves end at {peaks} /V ($V_{{GS}}$ = {starts} V).")

    bottom = footer_text(figure, tables, [(device, CORNER, TEMPERATURE)], head, notes)
    figure.tight_layout(rect=(0, bottom, 1, 0.90))
    return figure


# ----------------------------------------------------------------------------
# gmb/gm charts
# ----------------------------------------------------------------------------

def equation_curve(gamma: float, phi_f: float, body: np.ndarray,
                   reading: str) -> tuple[np.ndarray, np.ndarray]:
    """Equation (1) along forward bias, without the points where its root is undefined."""
    kept, values = [], []
    for forward in body:
        try:
            values.append(equation_one(gamma, phi_f, float(forward), reading))
        except StudyError:
            continue
        kept.append(forward)
    if not kept:
        raise ChartError(f"equation (1) under the {reading} reading is undefined over the "
                         f"whole body axis")
    return np.array(kept), np.array(values)


def gmb_chart(tables: Tables, device: str, head: str):
    figure, axis = plt.subplots(figsize=(8.6, 5.8))
    used = [(device, CORNER, TEMPERATURE)]

    # Operating points from the tables
    body, ratio = ratio_curve(tables, device, CORNER, TEMPERATURE)
    axis.plot(1000 * body, ratio, color="black", linewidth=2.0,
              label=f"Operating point, {CORNER} {TEMPERATURE} °C")
    top = float(np.max(ratio))
    for temperature, colour in TEMPERATURE_LINES:
        other_body, other_ratio = ratio_curve(tables, device, CORNER, temperature)
        axis.plot(1000 * other_body, other_ratio, color=colour, linewidth=1.0,
                  label=f"Operating point, {CORNER} {temperature} °C".replace("-", "−"))
        used.append((device, CORNER, temperature))
        top = max(top, float(np.max(other_ratio)))

    # Equation (1) with the reverse-bias fit
    fit = device_fit(tables, device, CORNER, TEMPERATURE, "reverse")
    dense = np.arange(body[0], body[-1] + EQUATION_STEP / 2, EQUATION_STEP)
    forward, values = equation_curve(fit.gamma, fit.phi_f, dense, "as_written")
    axis.plot(1000 * forward, values, color="tab:orange", linestyle="--", linewidth=1.6,
              label=r"Eq. (1), $V_{BS}$ read as forward bias (as written)")
    forward, values = equation_curve(fit.gamma, fit.phi_f, dense, "reverse")
    axis.plot(1000 * forward, values, color="tab:green", linestyle=":", linewidth=2.0,
              label=r"Eq. (1), $V_{BS}$ read as reverse bias")

    # Marks at 0, +100 mV and the junction limit
    for mark, text in MARKS:
        axis.axvline(mark, color="0.55", linewidth=0.8, linestyle=(0, (6, 3)), zorder=2)
        axis.text(mark - 10, 0.015 * top, text, rotation=90, ha="right", va="bottom",
                  fontsize=8, color="0.35")

    # Axes and labels
    axis.set_xlim(1000 * body[0], 1000 * body[-1] + 40)
    axis.set_ylim(0, 1.6 * top)
    axis.set_xlabel("Forward body bias (mV)")
    axis.set_ylabel(r"$g_{mbs}/g_m$")
    axis.grid(True, color="0.92", linewidth=0.6)
    axis.legend(fontsize=8, loc="upper left")
    axis.set_title(f"{device}, W/L = {STUDY_WIDTH:g}/{STUDY_LENGTH:g} µm in two fingers, "
                   f"$I_D$ = {1e6 * STUDY_CURRENT:g} µA, $V_{{DS}}$ = {STUDY_VDS:g} V",
                   fontsize=11)
    notes = [f"Eq. (1) of {PAPER}, section II,",
             f"with γ = {fit.gamma:.3f} V$^{{1/2}}$ and $φ_F$ = {fit.phi_f:.3f} V "
             f"from the reverse-bias fit of $V_T$ at {CORNER} {TEMPERATURE} °C. "
             f"Read as written, it has no value below −{2000 * fit.phi_f:.0f} mV."]

    bottom = footer_text(figure, tables, used, head, notes)
    figure.tight_layout(rect=(0, bottom, 1, 1))
    return figure


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def load_tables(tables: Tables) -> None:
    needed = [(device, CORNER, TEMPERATURE) for device in LENGTHS]
    needed += [(device, CORNER, temperature) for device in STUDY_DEVICES
               for temperature, _ in TEMPERATURE_LINES]
    for device, corner, temperature in needed:

        # The reader lets a truncated npz file through as BadZipFile, so it is caught here.
        try:
            tables.table(device, corner, temperature)
        except zipfile.BadZipFile as error:
            path = tables.folder / f"{table_name(device, corner, temperature)}.npz"
            raise ChartError(f"{path}: unreadable table ({error})") from None


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="charts.py",
                                     description="design charts of the gm/ID tables")
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--out", default="doc/figures")
    args = parser.parse_args(argv)
    if plt is None:
        print("charts.py: matplotlib is not installed (pip install -e '.[doc]')", file=sys.stderr)
        return 1
    tables = Tables(args.tables)
    charts = {}
    try:
        head = commit()
        load_tables(tables)
        for device in LENGTHS:
            charts[f"gmid_{device}.png"] = gmid_chart(tables, device, head)
        for device in STUDY_DEVICES:
            charts[f"gmb_{device}.png"] = gmb_chart(tables, device, head)
    except (TableError, StudyError, ChartError) as error:
        plt.close("all")
        print(f"charts.py: {error}", file=sys.stderr)
        return 1

    # Files, once every chart is drawn
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, figure in charts.items():
        save(figure, out / name)
        print(f"{out / name}  {(out / name).stat().st_size / 1000:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
