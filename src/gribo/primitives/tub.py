# ----------------------------------------------------------------------------
# tub.py : transistor in a well of its own
# ----------------------------------------------------------------------------

from __future__ import annotations

from ..devices import POLARITY, DeviceError, DeviceGeometry, Transistor
from ..geometry import Rect
from ..rules import DNWELL_OVER_NWELL, NWELL_OVER_DNWELL, PTAP_NWELL_SPACE, TAP_WIDTH
from ..tcl import TclWriter
from .guard import GuardRing, ring_groups
from .layout import Layout, label_ports
from .ring import draw_ring, ring_around

# Kit devices that each kind holds: its own channel type
KINDS = {kind: tuple(device for device, polarity in POLARITY.items() if polarity == kind)
         for kind in ("n", "p")}

PORTS = {
    "n": ("d", "g", "s", "body", "tub", "sub"),
    "p": ("d", "g", "s", "body", "sub"),
}


def frame(outer: Rect, inner: Rect) -> list[Rect]:
    """Four rectangles covering outer less inner."""
    return [
        Rect(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect(inner.x1, inner.y0, outer.x1, inner.y1),
    ]


class IsolatedWell:
    """Kind n: an nfet in a p-well of its own inside deep n-well. Kind p: a pfet in its own n-well.

    The device's well is tapped by the body ring. A substrate ring outside everything keeps
    the substrate a net of its own (sub), and kind n adds the n-well ring of the deep n-well (tub).
    """

    def __init__(self, cell: str, transistor: Transistor, kind: str) -> None:
        if kind not in KINDS:
            raise DeviceError(f"unknown isolated-well kind {kind!r} (known: {', '.join(KINDS)})")
        if transistor.device not in KINDS[kind]:
            raise DeviceError(f"{transistor.device} does not fit an isolated well of kind "
                              f"{kind!r}, which takes {' or '.join(KINDS[kind])}")
        self.cell = cell
        self.transistor = transistor
        self.kind = kind
        self.guard = GuardRing(cell, transistor)

    def devices(self) -> dict[str, tuple[str, dict[str, str], int]]:
        return self.guard.devices()

    def layout(self, geometries: dict[str, DeviceGeometry]) -> Layout:
        tcl = TclWriter(self.cell)
        out = Layout(self.cell, tcl)
        body, ports = self.guard.draw(tcl, geometries)
        rings = [("body", body)]
        edge = body.well if self.kind == "p" else body.outer

        # deep n-well under an n-well ring, with the tub tap centred in that ring
        if self.kind == "n":
            hole = body.outer.grown(PTAP_NWELL_SPACE)
            deep = hole.grown(DNWELL_OVER_NWELL)
            edge = deep.grown(NWELL_OVER_DNWELL)
            inset = (DNWELL_OVER_NWELL + NWELL_OVER_DNWELL - TAP_WIDTH) // 2
            tub = ring_around(hole.grown(inset), "n")
            tcl.paint("dnwell", deep)
            for band in frame(edge, hole):
                tcl.paint("nwell", band)
            draw_ring(tcl, tub)
            ports.append(("tub", "metal1", tub.port_rect))
            rings.append(("tub", tub))

        # substrate ring outside every well
        sub = ring_around(edge.grown(PTAP_NWELL_SPACE), "p")
        draw_ring(tcl, sub)
        ports.append(("sub", "metal1", sub.port_rect))
        rings.append(("sub", sub))

        out.bbox = sub.outer
        label_ports(out, ports, PORTS[self.kind])
        out.groups = ring_groups(self.cell, rings)
        return out
