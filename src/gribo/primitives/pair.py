# ----------------------------------------------------------------------------
# pair.py : common-centroid differential pair with dummies
# ----------------------------------------------------------------------------

from __future__ import annotations

import json
from dataclasses import dataclass, field

from ..devices import DeviceGeometry, Transistor, DeviceError
from ..geometry import Rect, bounding, centred
from ..rules import VIA1_AREA_LONG, VIA1_AREA_SHORT, VIA2_AREA_SHORT
from ..tcl import TclWriter
from .ring import Ring, draw_ring, ring_around

# ----------------------------------------------------------------------------
# Placement constants (nm)
# ----------------------------------------------------------------------------

RAIL_WIDTH    = 300
RAIL_SPACE    = 200
RAIL_GAP      = 250
RAIL_MARGIN   = 400
STUB_WIDTH    = VIA1_AREA_SHORT
MODULE_GAP    = 600
STRAP_WIDTH   = 400
STRAP_SPACE   = 400
STRAP_GAP     = 500
STRAP_END     = 100
RING_CLEAR    = 400
ISLAND_GAP    = 400

# Ports in the order of the reference cell
PORTS = ("inp", "inn", "outp", "outn", "source", "body")

GATE_NET  = {"A": "inp", "B": "inn"}
DRAIN_NET = {"A": "outp", "B": "outn"}
SD_RAILS   = ("source", "outp", "outn")
GATE_RAILS = ("inp", "inn")


@dataclass
class Layout:
    """What a primitive hands on: its Tcl, ports and matched groups."""

    cell: str
    tcl: TclWriter
    ports: list[tuple[str, str, Rect]] = field(default_factory=list)
    groups: dict = field(default_factory=dict)
    bbox: Rect | None = None

    def groups_json(self) -> str:
        return json.dumps(self.groups, indent=2) + "\n"


class CommonCentroidPair:
    """Two matched devices in ABBA order (ABBA over BAAB for two rows), dummies at row ends.

    Every unit is its own diffusion island with the source in the middle, so that every
    source contact carries two fingers of one device. A row shared by all units would
    leave the end sources beside the dummies with one finger each, and that unequal
    source resistance alone gave over 100 uV of systematic offset.
    """

    def __init__(self, cell: str, transistor: Transistor, rows: int = 1) -> None:
        if rows not in (1, 2):
            raise DeviceError(f"rows {rows} is neither 1 nor 2")
        if transistor.nf % (4 * rows):
            raise DeviceError(
                f"fingers {transistor.nf} do not split into ABBA units of an even number "
                f"of fingers over {rows} row(s); use a multiple of {4 * rows}")
        self.cell = cell
        self.transistor = transistor
        self.rows = rows
        self.unit = transistor.nf // (2 * rows)

    # ------------------------------------------------------------------------
    # Finger plan
    # ------------------------------------------------------------------------

    def order(self, row: int) -> str:
        return "ABBA" if row % 2 == 0 else "BAAB"

    def islands(self, row: int) -> list[str]:
        return ["D"] + list(self.order(row)) + ["D"]

    def unit_nets(self, device: str) -> list[str]:
        """Drains at both ends and between finger pairs, sources between."""
        return [DRAIN_NET[device] if stripe % 2 == 0 else "source"
                for stripe in range(self.unit + 1)]

    def devices(self) -> dict[str, tuple[str, dict[str, str], int]]:
        """Generated cells this primitive places: name, kit device, parameters, fingers."""
        return {
            "unit":  (self.transistor.device, self.transistor.generator_params(self.unit),
                      self.unit),
            "dummy": (self.transistor.device, self.transistor.generator_params(1), 1),
        }

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def layout(self, geometries: dict[str, DeviceGeometry]) -> Layout:
        for name, (_, _, fingers) in self.devices().items():
            if name not in geometries:
                raise DeviceError(f"no device geometry for {name}")
            if len(geometries[name].stripes) != fingers + 1:
                raise DeviceError(
                    f"{name} geometry has {len(geometries[name].stripes)} stripes, "
                    f"{fingers + 1} expected")
        tcl = TclWriter(self.cell)
        out = Layout(self.cell, tcl)
        drawn: list[Rect] = []

        # islands of one row, diffusion bottoms aligned on y = 0
        placed = []
        cursor = 0
        for index, island in enumerate(self.islands(0)):
            geometry = geometries["dummy" if island == "D" else "unit"]
            x = cursor - geometry.diffusion.x0
            y = -geometry.diffusion.y0
            placed.append((island, geometry, x, y))
            cursor = x + geometry.diffusion.x1 + ISLAND_GAP
        stripe_bottom = min(stripe.y0 + y for _, geometry, _, y in placed
                            for stripe in geometry.stripes)
        gate_top = max(gate.y1 + y for _, geometry, _, y in placed for gate in geometry.gates)
        first = placed[0][1].stripes[0].x0 + placed[0][2]
        last = placed[-1][1].stripes[-1].x1 + placed[-1][2]

        # rails about the row
        pitch = RAIL_WIDTH + RAIL_SPACE
        sd_rail_y = {net: stripe_bottom - RAIL_GAP - k * pitch - RAIL_WIDTH
                     for k, net in enumerate(SD_RAILS)}
        gate_rail_y = {net: gate_top + RAIL_GAP + k * pitch
                       for k, net in enumerate(GATE_RAILS)}
        bottom = min(sd_rail_y.values())
        top = max(gate_rail_y.values()) + RAIL_WIDTH
        step = top - bottom + MODULE_GAP

        left = first - RAIL_MARGIN
        right = last + RAIL_MARGIN
        nets = SD_RAILS + GATE_RAILS
        strap_pitch = STRAP_WIDTH + STRAP_SPACE
        if self.rows > 1:
            left -= STRAP_GAP + len(nets) * strap_pitch
            right += STRAP_GAP + len(nets) * strap_pitch

        for name, (device, params, _) in self.devices().items():
            tcl.gencell(name, device, params)
        rails: dict[str, list[Rect]] = {net: [] for net in nets}

        for row in range(self.rows):
            origin = row * step
            for net, y in list(sd_rail_y.items()) + list(gate_rail_y.items()):
                rail = Rect(left, origin + y, right, origin + y + RAIL_WIDTH)
                rails[net].append(rail)
                tcl.paint("metal2", rail)

            for index, (island, geometry, x, y) in enumerate(placed):
                device = self.islands(row)[index]
                dy = origin + y
                tcl.place("dummy" if device == "D" else "unit", f"row{row}_{index}", x, dy)
                drawn.append(geometry.bbox.moved(x, dy))
                stripes = [stripe.moved(x, dy) for stripe in geometry.stripes]
                gates = [gate.moved(x, dy) for gate in geometry.gates]
                nets_here = (["source"] * len(stripes) if device == "D"
                             else self.unit_nets(device))

                # sources and drains down to their rails
                for stripe, net in zip(stripes, nets_here):
                    rail = rails[net][row]
                    tcl.paint("metal1", Rect(stripe.x0, rail.y0, stripe.x1, stripe.y0 + 5))
                    self._via1(tcl, stripe.cx2 // 2, rail)

                # a dummy's gate joins its outer stripe, away from the units
                if device == "D":
                    outer = stripes[0] if index == 0 else stripes[-1]
                    gate = gates[0]
                    tcl.paint("metal1", Rect(outer.x0, outer.y1 - 5, outer.x1, gate.y1))
                    tcl.paint("metal1", Rect(min(outer.x0, gate.x0), gate.y0,
                                             max(outer.x1, gate.x1), gate.y1))
                    continue

                # gates up to their rails
                rail = rails[GATE_NET[device]][row]
                for gate in gates:
                    cx = gate.cx2 // 2
                    tcl.paint("metal1", Rect(cx - STUB_WIDTH // 2, gate.y0,
                                             cx + STUB_WIDTH // 2, rail.y1))
                    self._via1(tcl, cx, rail)

        # straps joining the rows' rails
        if self.rows > 1:
            for k, net in enumerate(nets):
                for side in (-1, 1):
                    edge = left if side < 0 else right
                    cx = edge - side * (RAIL_MARGIN // 2 + k * strap_pitch + STRAP_WIDTH // 2)
                    low, high = rails[net][0], rails[net][-1]
                    tcl.paint("metal3", Rect(cx - STRAP_WIDTH // 2, low.y0 - STRAP_END,
                                             cx + STRAP_WIDTH // 2, high.y1 + STRAP_END))
                    for rail in rails[net]:
                        tcl.paint("via2", centred(cx, rail.cy2 // 2, VIA2_AREA_SHORT,
                                                  VIA2_AREA_SHORT))

        drawn += [rail for net in nets for rail in rails[net]]
        content = bounding(drawn)

        # guard ring, with its own well around p-channel devices
        ring = ring_around(content.grown(RING_CLEAR), "n" if self.transistor.is_pfet else "p")
        if self.transistor.is_pfet:
            tcl.paint("nwell", ring.well)
        draw_ring(tcl, ring)
        out.bbox = ring.well if self.transistor.is_pfet else ring.outer

        # ports on metal in the top cell
        for net in nets:
            out.ports.append((net, "metal2", rails[net][0]))
        out.ports.append(("body", "metal1", ring.port_rect))
        out.ports.sort(key=lambda port: PORTS.index(port[0]))
        for name, layer, rect in out.ports:
            tcl.port(name, layer, rect)

        out.groups = self.groups(ring)
        return out

    def _via1(self, tcl: TclWriter, cx: int, rail: Rect) -> None:
        # long sides across the rail, so that both metals overlap the cut by 85 nm
        tcl.paint("via1", centred(cx, rail.cy2 // 2, VIA1_AREA_SHORT, VIA1_AREA_LONG))

    def groups(self, ring: Ring) -> dict:
        return {
            "cell": self.cell,
            "sets": [{
                "name": "pair",
                "groups": [
                    {"name": "A", "drain": DRAIN_NET["A"], "gate": GATE_NET["A"]},
                    {"name": "B", "drain": DRAIN_NET["B"], "gate": GATE_NET["B"]},
                ],
            }],
            "dummies": "source",
            "rings": [{"name": "ring", "net": "body", "kind": ring.kind,
                       "encloses": ["A", "B"]}],
        }
