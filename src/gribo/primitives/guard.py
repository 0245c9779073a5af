# ----------------------------------------------------------------------------
# guard.py : one transistor inside a closed tap ring
# ----------------------------------------------------------------------------

from __future__ import annotations

from ..devices import DeviceGeometry, Transistor
from ..geometry import Rect
from ..tcl import TclWriter
from .layout import Layout, label_ports
from .ring import Ring, body_ring
from .row import SingleTransistor

PORTS = ("d", "g", "s", "body")

DEVICE_GROUP = "M1"


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

class GuardRing:
    """One transistor in a closed ring: p+ substrate tap for an nfet, n+ well tap for a pfet."""

    def __init__(self, cell: str, transistor: Transistor) -> None:
        self.cell = cell
        self.transistor = transistor
        self.kind = "n" if transistor.is_pfet else "p"
        self.device = SingleTransistor(transistor)

    def devices(self) -> dict[str, tuple[str, dict[str, str], int]]:
        return self.device.devices()

    def draw(self, tcl: TclWriter, geometries: dict[str, DeviceGeometry]
             ) -> tuple[Ring, list[tuple[str, str, Rect]]]:
        """Draws the transistor and its ring; returns the ring and the ports d, g, s, body."""
        drawing = self.device.draw(tcl, geometries)
        ring = body_ring(tcl, self.cell, drawing.content, drawing.diffusion, self.transistor.is_pfet)
        rails = drawing.port_rects()
        ports = [(net, "metal2", rails[net]) for net in ("d", "g", "s")]
        ports.append(("body", "metal1", ring.port_rect))
        return ring, ports

    def layout(self, geometries: dict[str, DeviceGeometry]) -> Layout:
        tcl = TclWriter(self.cell)
        out = Layout(self.cell, tcl)
        ring, ports = self.draw(tcl, geometries)
        out.bbox = ring.well if self.transistor.is_pfet else ring.outer
        label_ports(out, ports, PORTS)
        out.groups = ring_groups(self.cell, [("body", ring)])
        return out


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

def ring_groups(cell: str, rings: list[tuple[str, Ring]]) -> dict:
    """Groups file of a one-transistor cell, rings listed from the inside out."""
    return {
        "cell": cell,
        "sets": [{
            "name": "transistor",
            "groups": [{"name": DEVICE_GROUP, "drain": "d", "gate": "g"}],
        }],
        "dummies": None,
        "rings": [{"name": name, "net": name, "kind": ring.kind, "encloses": [DEVICE_GROUP]}
                  for name, ring in rings],
    }
