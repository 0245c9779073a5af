# ----------------------------------------------------------------------------
# devices.py : kit transistors, their limits and drawn geometry
# ----------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .geometry import GRID_NM, Rect, bounding, nm_to_um, um_to_nm, GridError

# ----------------------------------------------------------------------------
# Device limits
# ----------------------------------------------------------------------------

MIN_FINGER_WIDTH_NM = 420

MIN_LENGTH_NM = {
    "nfet_01v8":     150,
    "nfet_01v8_lvt": 150,
    "pfet_01v8":     150,
    "pfet_01v8_lvt": 350,
}

# Channel type of each kit device
POLARITY = {device: "p" if device.startswith("pfet") else "n" for device in MIN_LENGTH_NM}

MAGIC_UNIT_NM = 5

# The kit's generator draws a finger about its centre lines, so it rounds the
# finger width and the length up to whole multiples of 10 nm.
DEVICE_GRID_NM = 10

# With one finger over 28 um both wide and long, the generator's tap-spacing
# estimate sets the width to 29 um (mos_check in its Tcl).
MAX_SIDE_NM = 28000

# Below this length the kit's generator puts the poly contacts of a device with
# more than one finger alternately above and below the diffusion, whatever topc
# and botc say (min_allc in its Tcl). Such devices are drawn one finger a call.
INTERLEAVED_CONTACT_LENGTH_NM = 260


class DeviceError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    """A kit MOS device. w_nm is the total width over all fingers, as in the schematic."""

    device: str
    w_nm: int
    l_nm: int
    nf: int

    def __post_init__(self) -> None:
        if self.device not in MIN_LENGTH_NM:
            known = ", ".join(MIN_LENGTH_NM)
            raise DeviceError(f"unknown device {self.device!r} (known: {known})")
        if isinstance(self.nf, bool) or not isinstance(self.nf, int):
            raise DeviceError(f"fingers {self.nf!r} is not a whole number")
        if self.nf < 1:
            raise DeviceError(f"fingers {self.nf} below the minimum of 1")
        if self.w_nm % self.nf:
            raise DeviceError(
                f"W {nm_to_um_safe(self.w_nm)} um does not divide into {self.nf} equal fingers")
        finger = self.w_nm // self.nf
        if finger < MIN_FINGER_WIDTH_NM:
            raise DeviceError(
                f"finger width {finger / 1000:g} um is under the minimum of "
                f"{MIN_FINGER_WIDTH_NM / 1000:g} um")
        if finger % DEVICE_GRID_NM:
            raise DeviceError(
                f"finger width {finger} nm (W {nm_to_um_safe(self.w_nm)} um over {self.nf} fingers) "
                f"is off the generator's {DEVICE_GRID_NM} nm grid")
        minimum = MIN_LENGTH_NM[self.device]
        if self.l_nm < minimum:
            raise DeviceError(
                f"length {self.l_nm / 1000:g} um of {self.device} is under the minimum of "
                f"{minimum / 1000:g} um")
        if self.l_nm % DEVICE_GRID_NM:
            raise DeviceError(f"length {self.l_nm} nm is off the generator's {DEVICE_GRID_NM} nm grid")
        if finger > MAX_SIDE_NM and self.l_nm > MAX_SIDE_NM:
            raise DeviceError(
                f"finger width {finger / 1000:g} um and length {self.l_nm / 1000:g} um are both over "
                f"{MAX_SIDE_NM / 1000:g} um, and the kit's generator would shrink the finger to "
                f"29 um for its tap spacing; use more fingers")

    @classmethod
    def from_um(cls, device: str, w: float, l: float, nf: int) -> Transistor:
        try:
            w_nm = round(w * 1000)
            if abs(w_nm - w * 1000) > 1e-6:
                raise DeviceError(f"W {w} um is not a whole number of nm")
            l_nm = um_to_nm(l, "length")
        except (TypeError, GridError) as error:
            raise DeviceError(str(error)) from None
        return cls(device, w_nm, l_nm, nf)

    @property
    def finger_nm(self) -> int:
        return self.w_nm // self.nf

    @property
    def is_pfet(self) -> bool:
        return self.device.startswith("pfet")

    @property
    def short_gate(self) -> bool:
        return self.l_nm < INTERLEAVED_CONTACT_LENGTH_NM

    @property
    def gate_area_um2(self) -> float:
        return self.w_nm * self.l_nm / 1e6

    def generator_params(self, fingers: int | None = None) -> dict[str, str]:
        """Parameters of the kit's generator. Its w is the width of one finger."""
        return {
            "w":     nm_to_um(self.finger_nm),
            "l":     nm_to_um(self.l_nm),
            "nf":    str(fingers if fingers is not None else self.nf),
            "m":     "1",
            "guard": "0",
            "topc":  "1",
            "botc":  "0",
        }


def nm_to_um_safe(value: int) -> str:
    return f"{value / 1000:g}"


# ----------------------------------------------------------------------------
# Drawn geometry of a generated device cell
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class DeviceGeometry:
    """Metal 1 terminals of a generated row, in nm about the cell's origin."""

    stripes: tuple[Rect, ...]
    gates: tuple[Rect, ...]
    diffusion: Rect
    bbox: Rect


def read_mag(text: str) -> dict[str, list[Rect]]:
    """Rectangles by layer from a Magic .mag file (magscale 1 2, 5 nm units)."""
    if not text.startswith("magic"):
        raise DeviceError("not a Magic cell: first line is not 'magic'")
    layers: dict[str, list[Rect]] = {}
    layer = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("magscale") and line.split()[1:] != ["1", "2"]:
            raise DeviceError(f"line {number}: unexpected scale {line!r}")
        if line.startswith("<< "):
            layer = line.strip("<> ")
        elif line.startswith("rect "):
            fields = line.split()
            if len(fields) != 5 or layer is None:
                raise DeviceError(f"line {number}: garbled rectangle {line!r}")
            try:
                x0, y0, x1, y1 = (int(value) * MAGIC_UNIT_NM for value in fields[1:])
            except ValueError:
                raise DeviceError(f"line {number}: garbled rectangle {line!r}") from None
            layers.setdefault(layer, []).append(Rect(x0, y0, x1, y1))
    return layers


def _merged_over(cuts: list[Rect], metal: list[Rect]) -> list[Rect]:
    shapes = []
    for cut in cuts:
        pieces = [piece for piece in metal if piece.touches(cut)]
        if not pieces:
            raise DeviceError(f"contact {cut} has no metal 1 over it")
        shape = bounding(pieces)
        grown = True
        while grown:
            more = [piece for piece in metal if piece.touches(shape) and
                    piece.x0 >= shape.x0 and piece.x1 <= shape.x1]
            new = bounding(pieces + more)
            grown = new != shape
            shape = new
            pieces = pieces + more
        shapes.append(shape)
    return sorted(set(shapes), key=lambda rect: (rect.x0, rect.y0))


def device_geometry(text: str, nf: int) -> DeviceGeometry:
    layers = read_mag(text)
    diffusions = layers.get("ndiff", []) + layers.get("pdiff", [])
    contacts = layers.get("ndiffc", []) + layers.get("pdiffc", [])
    polycuts = layers.get("polycont", [])
    metal = layers.get("metal1", [])
    if not diffusions or not contacts or not polycuts or not metal:
        raise DeviceError("device cell lacks diffusion, contacts or metal 1")

    stripes = _merged_over(contacts, metal)
    gates = _merged_over(polycuts, metal)
    if len(stripes) != nf + 1:
        raise DeviceError(f"expected {nf + 1} source/drain stripes, found {len(stripes)}")
    if len(gates) != nf:
        raise DeviceError(f"expected {nf} gate contacts, found {len(gates)}")

    everything = [rect for layer, rects in layers.items() if layer != "checkpaint"
                  for rect in rects]
    return DeviceGeometry(tuple(stripes), tuple(gates), bounding(diffusions),
                          bounding(everything))


def load_geometry(path: Path, nf: int) -> DeviceGeometry:
    if not path.is_file():
        raise DeviceError(f"device cell {path} is missing")
    return device_geometry(path.read_text(), nf)
