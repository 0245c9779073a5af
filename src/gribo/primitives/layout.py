# ----------------------------------------------------------------------------
# layout.py : what every primitive hands on, and its port labels
# ----------------------------------------------------------------------------

from __future__ import annotations

import json
from dataclasses import dataclass, field

from ..geometry import Rect
from ..tcl import TclWriter


@dataclass
class Layout:
    """What a primitive hands on: its Tcl, ports and matched groups."""

    cell: str
    tcl: TclWriter
    ports: list[tuple[str, str, Rect]] = field(default_factory=list)
    groups: dict = field(default_factory=dict)
    bbox: Rect | None = None
    rails: dict[str, list[Rect]] = field(default_factory=dict)

    def groups_json(self) -> str:
        return json.dumps(self.groups, indent=2) + "\n"


def label_ports(out: Layout, ports: list[tuple[str, str, Rect]], order: tuple[str, ...]) -> None:
    """Labels the ports on metal in the order of the reference cell."""
    out.ports = sorted(ports, key=lambda port: order.index(port[0]))
    for name, layer, rect in out.ports:
        out.tcl.port(name, layer, rect)
