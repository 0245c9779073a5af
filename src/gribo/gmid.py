# ----------------------------------------------------------------------------
# gmid.py : gm/ID tables of the kit's four core devices
# ----------------------------------------------------------------------------

from __future__ import annotations

import json
import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
# Voltages are magnitudes for both kinds, and body bias is forward bias: body
# above source for an nfet, source above well for a pfet.

KINDS = {
    "nfet_01v8":     "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8":     "p",
    "pfet_01v8_lvt": "p",
}

LENGTHS = {
    "nfet_01v8":     (0.15, 0.25, 0.5, 1.0, 2.0, 4.0),
    "nfet_01v8_lvt": (0.15, 0.25, 0.5, 1.0, 2.0, 4.0),
    "pfet_01v8":     (0.15, 0.25, 0.5, 1.0, 2.0, 4.0),
    "pfet_01v8_lvt": (0.35, 0.5, 1.0, 1.5, 2.0, 4.0),
}

CORNERS      = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 125)

# one finger 2 um wide, inside the kit's 1 to 3 um bins at every length
WIDTH = 2.0

VGS  = tuple(round(0.025 * step, 3) for step in range(73))
VDS  = tuple(round(0.05 * step, 3) for step in range(1, 37))
BODY = (-1.2, -1.0, -0.8, -0.6, -0.4, -0.2,
        -0.1, -0.05, 0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3)

# operating-point parameters kept for every point; cgg is the intrinsic gate
# capacitance plus the three overlaps, since ngspice reports them apart
PARAMETERS = ("id", "gm", "gds", "gmbs", "cgg", "vth", "vdsat")

QUANTITIES = ("vgs", "id_w", "gm_id", "gm_gds", "ft", "gmbs_gm", "vth", "vdsat")

class TableError(Exception):
    """A table that is missing or unreadable, or a query outside it."""


def table_name(device: str, corner: str, temperature: int) -> str:
    return f"{device}_{corner}_{temperature_tag(temperature)}"


def temperature_tag(temperature: int) -> str:
    return f"m{-temperature}" if temperature < 0 else str(temperature)


def check_device(device: str) -> None:
    if device not in KINDS:
        raise TableError(f"device {device!r} is not swept (devices: {', '.join(KINDS)})")


# ----------------------------------------------------------------------------
# One table: a device at one corner and temperature
# ----------------------------------------------------------------------------

@dataclass
class Table:
    device:      str
    corner:      str
    temperature: int
    lengths:     np.ndarray
    body:        np.ndarray
    vds:         np.ndarray
    vgs:         np.ndarray
    data:        dict[str, np.ndarray]     # each (length, body, vds, vgs)
    meta:        dict

    # ------------------------------------------------------------------------
    # File
    # ------------------------------------------------------------------------

    def save(self, path: Path) -> None:
        path.parent.mkdir(parents=True, exist_ok=True)
        arrays = {f"p_{name}": self.data[name].astype(np.float32) for name in PARAMETERS}
        meta = dict(self.meta, device=self.device, corner=self.corner,
                    temperature=self.temperature)
        tmp = path.with_name(path.name + ".part.npz")
        np.savez_compressed(tmp, lengths=self.lengths, body=self.body, vds=self.vds,
                            vgs=self.vgs, meta=np.array(json.dumps(meta)), **arrays)
        tmp.replace(path)

    @classmethod
    def load(cls, folder: Path | str, device: str, corner: str, temperature: int) -> "Table":
        check_device(device)
        if corner not in CORNERS:
            raise TableError(f"corner {corner!r} is not swept (corners: {', '.join(CORNERS)})")
        if temperature not in TEMPERATURES:
            raise TableError(f"temperature {temperature} C is not swept "
                             f"(temperatures: {', '.join(map(str, TEMPERATURES))} C)")
        path = Path(folder) / f"{table_name(device, corner, temperature)}.npz"
        if not path.is_file():
            raise TableError(f"{path}: no table (run make gmid)")
        try:
            with np.load(path, allow_pickle=False) as store:
                meta = json.loads(str(store["meta"]))
                axes = [np.asarray(store[name], dtype=float)
                        for name in ("lengths", "body", "vds", "vgs")]
                data = {name: np.asarray(store[f"p_{name}"], dtype=float)
                        for name in PARAMETERS}
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path}: unreadable table ({error})") from None
        table = cls(device, corner, temperature, *axes, data, meta)
        table.validate(path)
        return table

    def validate(self, where: Path | str) -> None:
        if (self.meta.get("device"), self.meta.get("corner"), self.meta.get("temperature")) != \
                (self.device, self.corner, self.temperature):
            raise TableError(f"{where}: holds {self.meta.get('device')} "
                             f"{self.meta.get('corner')} {self.meta.get('temperature')} C")
        shape = (len(self.lengths), len(self.body), len(self.vds), len(self.vgs))
        for name in PARAMETERS:
            if self.data[name].shape != shape:
                raise TableError(f"{where}: {name} has shape {self.data[name].shape}, "
                                 f"the axes give {shape}")
            if not np.all(np.isfinite(self.data[name])):
                raise TableError(f"{where}: {name} holds a value that is not a number")

    # ------------------------------------------------------------------------
    # Curves along V_GS
    # ------------------------------------------------------------------------

    def curve(self, length: float, vds: float, body: float) -> dict[str, np.ndarray]:
        """Every quantity against V_GS at one length, V_DS and body bias."""
        weights = (_weights("length", self.lengths, length, log=True),
                   _weights("body bias", self.body, body),
                   _weights("V_DS", self.vds, vds))
        raw = {}
        for name in PARAMETERS:
            total = np.zeros(len(self.vgs))
            for i, wi in weights[0]:
                for j, wj in weights[1]:
                    for k, wk in weights[2]:
                        total += wi * wj * wk * self.data[name][i, j, k]
            raw[name] = total
        return derived(raw, self.vgs)

    def at_gmid(self, length: float, vds: float, body: float, gm_id: float) -> dict[str, float]:
        """Every quantity at one gm/I_D, at the crossing nearest strong inversion."""
        curve = self.curve(length, vds, body)
        return interpolate_gmid(curve, gm_id, self.describe(length, vds, body))

    def at_id_w(self, length: float, vds: float, body: float, id_w: float) -> dict[str, float]:
        """Every quantity at one current density (A/m, the same as uA/um)."""
        curve = self.curve(length, vds, body)
        return interpolate_rising(curve, "id_w", id_w, self.describe(length, vds, body))

    def at_vgs(self, length: float, vds: float, body: float, vgs: float) -> dict[str, float]:
        curve = self.curve(length, vds, body)
        weights = _weights("V_GS", self.vgs, vgs)
        return {name: sum(w * curve[name][i] for i, w in weights) for name in QUANTITIES}

    def describe(self, length: float, vds: float, body: float) -> str:
        return (f"{self.device} {self.corner} {self.temperature} C, L = {length:g} um, "
                f"V_DS = {vds:g} V, body bias {1000 * body:+.0f} mV")


# ----------------------------------------------------------------------------
# Derived quantities and interpolation
# ----------------------------------------------------------------------------

def derived(raw: dict[str, np.ndarray], vgs: np.ndarray) -> dict[str, np.ndarray]:
    current = raw["id"]
    if np.any(current <= 0):
        raise TableError("a drain current that is not positive")
    return {
        "vgs":     np.asarray(vgs, dtype=float),
        "id_w":    current / (WIDTH * 1e-6),
        "gm_id":   raw["gm"] / current,
        "gm_gds":  raw["gm"] / raw["gds"],
        "ft":      raw["gm"] / (2 * math.pi * raw["cgg"]),
        "gmbs_gm": raw["gmbs"] / raw["gm"],
        "vth":     raw["vth"],
        "vdsat":   raw["vdsat"],
    }


def interpolate_gmid(curve: dict[str, np.ndarray], gm_id: float, where: str) -> dict[str, float]:
    """Interpolate at the crossing of gm/I_D nearest strong inversion.

    Deep in weak inversion gm/I_D is flat, and at strong reverse bias some
    models give it a bump on the way up, so the crossing with the highest
    V_GS is taken.
    """
    ratio = curve["gm_id"]
    if not math.isfinite(gm_id) or not ratio[-1] <= gm_id <= np.max(ratio):
        raise TableError(f"{where}: gm/I_D of {gm_id:g} /V is not reached "
                         f"(the table spans {ratio[-1]:.3g} to {np.max(ratio):.3g} /V)")
    above = np.flatnonzero(ratio >= gm_id)
    upper = int(above[-1])
    if upper == len(ratio) - 1:
        return {name: float(curve[name][upper]) for name in QUANTITIES}
    share = (ratio[upper] - gm_id) / (ratio[upper] - ratio[upper + 1])
    return {name: float(curve[name][upper] + share * (curve[name][upper + 1] - curve[name][upper]))
            for name in QUANTITIES}


def interpolate_rising(curve: dict[str, np.ndarray], key: str, value: float,
                       where: str) -> dict[str, float]:
    """Interpolate where a quantity that rises with V_GS, such as I_D/W, equals value."""
    rising = curve[key]
    if np.any(np.diff(rising) <= 0):
        raise TableError(f"{where}: {key} does not rise steadily with V_GS")
    if not math.isfinite(value) or not rising[0] <= value <= rising[-1]:
        raise TableError(f"{where}: {key} of {value:g} is not reached "
                         f"(the table spans {rising[0]:.3g} to {rising[-1]:.3g})")
    return {name: float(np.interp(value, rising, curve[name])) for name in QUANTITIES}


def _weights(axis: str, grid: np.ndarray, value: float, log: bool = False) -> list[tuple[int, float]]:
    grid = np.asarray(grid, dtype=float)
    if not math.isfinite(value) or value < grid[0] - 1e-9 or value > grid[-1] + 1e-9:
        raise TableError(f"{axis} {value:g} is outside the table ({grid[0]:g} to {grid[-1]:g})")
    upper = int(np.searchsorted(grid, value - 1e-9))
    if upper < len(grid) and abs(grid[upper] - value) <= 1e-9:
        return [(upper, 1.0)]
    lower = upper - 1
    if log:
        share = (math.log(value) - math.log(grid[lower])) / (math.log(grid[upper]) - math.log(grid[lower]))
    else:
        share = (value - grid[lower]) / (grid[upper] - grid[lower])
    return [(lower, 1.0 - share), (upper, share)]


# ----------------------------------------------------------------------------
# Folder of tables
# ----------------------------------------------------------------------------

class Tables:
    """The tables of one sweep, loaded on first use."""

    def __init__(self, folder: Path | str = "build/gmid"):
        self.folder = Path(folder)
        self._cache: dict[tuple[str, str, int], Table] = {}

    def table(self, device: str, corner: str, temperature: int) -> Table:
        key = (device, corner, temperature)
        if key not in self._cache:
            self._cache[key] = Table.load(self.folder, device, corner, temperature)
        return self._cache[key]

    def at_gmid(self, device: str, corner: str, temperature: int, length: float,
                vds: float, body: float, gm_id: float) -> dict[str, float]:
        return self.table(device, corner, temperature).at_gmid(length, vds, body, gm_id)

    def curve(self, device: str, corner: str, temperature: int, length: float,
              vds: float, body: float) -> dict[str, np.ndarray]:
        return self.table(device, corner, temperature).curve(length, vds, body)
