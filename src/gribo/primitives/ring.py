# ----------------------------------------------------------------------------
# ring.py : closed tap rings of tap, local interconnect and metal 1
# ----------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

from ..devices import DeviceError
from ..geometry import Rect
from ..rules import LATCHUP_REACH, MCON_M1_END, MCON_SIZE, NWELL_ENCLOSE_TAP, LICON_SIZE, TAP_WIDTH
from ..tcl import TclWriter

RING_CLEAR = 400

M1_BAND = MCON_SIZE + 2 * MCON_M1_END
LI_BAND = LICON_SIZE + 2 * 80

LAYERS = {
    "p": {"tap": "psubdiff", "contact": "psubdiffcont"},
    "n": {"tap": "nsubdiff", "contact": "nsubdiffcont"},
}


@dataclass(frozen=True)
class Ring:
    inner: Rect
    outer: Rect
    kind: str

    def sides(self, width: int, corners: bool = True) -> list[Rect]:
        """Four bands of the given width centred in the tap band, with or without the corners."""
        inset = (TAP_WIDTH - width) // 2
        x0, y0 = self.outer.x0 + inset, self.outer.y0 + inset
        x1, y1 = self.outer.x1 - inset, self.outer.y1 - inset
        end = 0 if corners else TAP_WIDTH
        return [
            Rect(x0 + end, y0, x1 - end, y0 + width),
            Rect(x0 + end, y1 - width, x1 - end, y1),
            Rect(x0, y0 + end, x0 + width, y1 - end),
            Rect(x1 - width, y0 + end, x1, y1 - end),
        ]

    @property
    def port_rect(self) -> Rect:
        return self.sides(M1_BAND)[0]

    @property
    def well(self) -> Rect:
        return self.outer.grown(NWELL_ENCLOSE_TAP + 20)

    def reach(self, rect: Rect) -> int:
        """Largest distance from a point of rect, inside the ring, to the nearest contact centre line."""
        edge = TAP_WIDTH // 2
        left, right = self.outer.x0 + edge, self.outer.x1 - edge
        bottom, top = self.outer.y0 + edge, self.outer.y1 - edge
        x = min(max((left + right) // 2, rect.x0), rect.x1)
        y = min(max((bottom + top) // 2, rect.y0), rect.y1)
        return min(x - left, right - x, y - bottom, top - y)


def ring_around(inner: Rect, kind: str) -> Ring:
    if kind not in LAYERS:
        raise ValueError(f"ring kind {kind!r} is neither 'p' nor 'n'")
    return Ring(inner, inner.grown(TAP_WIDTH), kind)


def body_ring(tcl: TclWriter, cell: str, content: Rect, diffusion: Rect, pfet: bool) -> Ring:
    """The body ring around a group of devices: a substrate tap for nfets, a well tap in
    its own n-well for pfets. Refuses devices that the ring's contacts reach too far from."""
    ring = ring_around(content.grown(RING_CLEAR), "n" if pfet else "p")
    reach = ring.reach(diffusion)
    if reach > LATCHUP_REACH:
        raise DeviceError(
            f"{cell}: diffusion lies {reach / 1000:g} um from the ring's contacts, "
            f"over the latch-up limit of {LATCHUP_REACH / 1000:g} um; use narrower fingers")
    if pfet:
        tcl.paint("nwell", ring.well)
    draw_ring(tcl, ring)
    return ring


def draw_ring(tcl: TclWriter, ring: Ring) -> None:
    layers = LAYERS[ring.kind]

    # tap band and contacts
    for side in ring.sides(TAP_WIDTH):
        tcl.paint(layers["tap"], side)
    for side in ring.sides(LI_BAND):
        tcl.paint("locali", side)

    # contacts stop short of the corners, where the kit's arrays break li.5
    for side in ring.sides(LICON_SIZE, corners=False):
        tcl.paint(layers["contact"], side)

    # metal 1 over the whole ring
    for side in ring.sides(M1_BAND):
        tcl.paint("metal1", side)
    for side in ring.sides(MCON_SIZE, corners=False):
        tcl.paint("viali", side)
