# ----------------------------------------------------------------------------
# guard.py : one transistor inside a closed tap ring
# ----------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

from ..devices import DeviceError, DeviceGeometry, Transistor
from ..geometry import Rect, bounding, centred
from ..rules import LATCHUP_REACH, VIA1_AREA_LONG, VIA1_AREA_SHORT
from ..tcl import TclWriter
from .pair import (ISLAND_GAP, RAIL_GAP, RAIL_MARGIN, RAIL_SPACE, RAIL_WIDTH, RING_CLEAR,
                   STUB_WIDTH, Layout)
from .ring import Ring, draw_ring, ring_around

PORTS = ("d", "g", "s", "body")

SD_RAILS     = ("s", "d")
GATE_RAIL    = "g"
SHORT_GATE   = 260
DEVICE_GROUP = "M1"


# ----------------------------------------------------------------------------
# Transistor row
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    content:   Rect
    diffusion: Rect
    rails:     dict[str, Rect]


def row_cells(transistor: Transistor) -> dict[str, tuple[str, dict[str, str], int]]:
    """Generated cells of one transistor: name, kit device, parameters, fingers."""
    # Below this length the generator puts every other gate contact at the bottom,
    # where the source and drain straps run, so short fingers are drawn one a call.
    if transistor.nf > 1 and transistor.l_nm < SHORT_GATE:
        return {"finger": (transistor.device, transistor.generator_params(1), 1)}
    return {"row": (transistor.device, transistor.generator_params(), transistor.nf)}


def _draw_row(tcl: TclWriter, transistor: Transistor,
              geometries: dict[str, DeviceGeometry]) -> Row:
    """Fingers with stripes alternating s and d, rails s and d below and g above."""
    [(name, (device, params, fingers))] = row_cells(transistor).items()
    if name not in geometries:
        raise DeviceError(f"no device geometry for {name}")
    geometry = geometries[name]
    if len(geometry.stripes) != fingers + 1:
        raise DeviceError(f"{name} geometry has {len(geometry.stripes)} stripes, "
                          f"{fingers + 1} expected")
    tcl.gencell(name, device, params)

    # islands side by side, diffusion bottoms on y = 0
    stripes, nets, gates, diffusions, boxes = [], [], [], [], []
    cursor = 0
    for index in range(transistor.nf // fingers):
        x = cursor - geometry.diffusion.x0
        y = -geometry.diffusion.y0
        tcl.place(name, f"{name}{index}", x, y)
        cursor = x + geometry.diffusion.x1 + ISLAND_GAP

        # neighbouring one-finger islands face each other with the same net
        stripes += [stripe.moved(x, y) for stripe in geometry.stripes]
        nets += [SD_RAILS[(k + index) % 2] for k in range(fingers + 1)]
        gates += [gate.moved(x, y) for gate in geometry.gates]
        diffusions.append(geometry.diffusion.moved(x, y))
        boxes.append(geometry.bbox.moved(x, y))

    diffusion = bounding(diffusions)
    if low := [gate for gate in gates if gate.y0 < diffusion.y1]:
        raise DeviceError(f"{device} at L = {transistor.l_nm / 1000:g} um has {len(low)} gate "
                          f"contact(s) beside or below the diffusion, where the straps run")

    # rails
    pitch = RAIL_WIDTH + RAIL_SPACE
    left = min(stripe.x0 for stripe in stripes) - RAIL_MARGIN
    right = max(stripe.x1 for stripe in stripes) + RAIL_MARGIN
    stripe_bottom = min(stripe.y0 for stripe in stripes)
    gate_top = max(gate.y1 for gate in gates)
    rails = {net: Rect(left, stripe_bottom - RAIL_GAP - k * pitch - RAIL_WIDTH,
                       right, stripe_bottom - RAIL_GAP - k * pitch)
             for k, net in enumerate(SD_RAILS)}
    rails[GATE_RAIL] = Rect(left, gate_top + RAIL_GAP, right, gate_top + RAIL_GAP + RAIL_WIDTH)
    for rail in rails.values():
        tcl.paint("metal2", rail)

    # sources and drains down, gates up
    for stripe, net in zip(stripes, nets):
        rail = rails[net]
        tcl.paint("metal1", Rect(stripe.x0, rail.y0, stripe.x1, stripe.y0 + 5))
        _via1(tcl, stripe.cx2 // 2, rail)
    rail = rails[GATE_RAIL]
    for gate in gates:
        cx = gate.cx2 // 2
        tcl.paint("metal1", Rect(cx - STUB_WIDTH // 2, gate.y0, cx + STUB_WIDTH // 2, rail.y1))
        _via1(tcl, cx, rail)

    return Row(bounding(boxes + list(rails.values())), diffusion, rails)


def _via1(tcl: TclWriter, cx: int, rail: Rect) -> None:
    tcl.paint("via1", centred(cx, rail.cy2 // 2, VIA1_AREA_SHORT, VIA1_AREA_LONG))


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

class GuardRing:
    """One transistor in a closed ring: p+ substrate tap for an nfet, n+ well tap for a pfet."""

    def __init__(self, cell: str, transistor: Transistor) -> None:
        self.cell = cell
        self.transistor = transistor
        self.kind = "n" if transistor.is_pfet else "p"

    def devices(self) -> dict[str, tuple[str, dict[str, str], int]]:
        return row_cells(self.transistor)

    def draw(self, tcl: TclWriter, geometries: dict[str, DeviceGeometry]
             ) -> tuple[Ring, list[tuple[str, str, Rect]]]:
        """Draws the transistor and its ring; returns the ring and the ports d, g, s, body."""
        row = _draw_row(tcl, self.transistor, geometries)
        ring = ring_around(row.content.grown(RING_CLEAR), self.kind)
        reach = ring.reach(row.diffusion)
        if reach > LATCHUP_REACH:
            raise DeviceError(
                f"{self.cell}: diffusion lies {reach / 1000:g} um from the ring's contacts, "
                f"over the latch-up limit of {LATCHUP_REACH / 1000:g} um; use more fingers")
        if self.transistor.is_pfet:
            tcl.paint("nwell", ring.well)
        draw_ring(tcl, ring)
        ports = [(net, "metal2", row.rails[net]) for net in ("d", "g", "s")]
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
# Ports and groups
# ----------------------------------------------------------------------------

def label_ports(out: Layout, ports: list[tuple[str, str, Rect]], order: tuple[str, ...]) -> None:
    out.ports = sorted(ports, key=lambda port: order.index(port[0]))
    for name, layer, rect in out.ports:
        out.tcl.port(name, layer, rect)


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
