# ----------------------------------------------------------------------------
# matched.py : matched device rows inside one body ring
# ----------------------------------------------------------------------------

from __future__ import annotations

from ..devices import DeviceError, DeviceGeometry, Transistor
from ..tcl import TclWriter
from .layout import Layout, label_ports
from .ring import Ring, body_ring
from .row import Rows


# ----------------------------------------------------------------------------
# Common-centroid order
# ----------------------------------------------------------------------------

def centroid_order(first: str, second: str, count_first: int, count_second: int) -> str:
    """A palindrome of count_first units of first and count_second of second, spread evenly.

    A palindrome puts the centroid of each letter at the middle. It needs at
    least one even count, because an odd count must hold the single middle place.
    """
    for letter, count in ((first, count_first), (second, count_second)):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise DeviceError(f"{count!r} units of {letter} is not a positive whole number")
    if count_first % 2 and count_second % 2:
        raise DeviceError(
            f"{count_first} units of {first} and {count_second} of {second} are both odd, "
            f"so no row order shares one centroid")

    # the middle place, if any, goes to the odd count
    middle = ""
    if count_first % 2:
        middle, count_first = first, count_first - 1
    elif count_second % 2:
        middle, count_second = second, count_second - 1

    # half a row, the rarer letter at the centres of equal bins
    halves = {first: count_first // 2, second: count_second // 2}
    rare, common = sorted((first, second), key=lambda letter: halves[letter])
    total = halves[rare] + halves[common]
    places = {-(-(2 * k + 1) * total // (2 * halves[rare])) - 1 for k in range(halves[rare])}
    text = "".join(rare if index in places else common for index in range(total))
    return text + middle + text[::-1]


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def draw_matched(cell: str, transistor: Transistor, rows: Rows,
                 geometries: dict[str, DeviceGeometry], ports: tuple[str, ...],
                 internal: tuple[str, ...] = ()) -> tuple[Layout, Ring]:
    """Draws the rows inside the body ring and labels every rail net.

    Ports are labelled on their first rail, in the order of the reference cell,
    and the ring carries the body port. Internal nets get plain text labels, which
    name them for the matched-group checker without making them ports.
    """
    tcl = TclWriter(cell)
    out = Layout(cell, tcl)
    drawing = rows.draw(tcl, geometries)

    # guard ring, with its own well around p-channel devices
    ring = body_ring(tcl, cell, drawing.content, drawing.diffusion, transistor.is_pfet)
    out.bbox = ring.well if transistor.is_pfet else ring.outer
    out.rails = drawing.rails

    # every rail net is a port or an internal net
    rails = drawing.port_rects()
    if stray := [net for net in rails if net not in ports and net not in internal]:
        raise DeviceError(f"{cell}: rail net {', '.join(stray)} is neither a port nor internal")
    if missing := [net for net in ports if net != "body" and net not in rails]:
        raise DeviceError(f"{cell}: port {', '.join(missing)} has no rail")

    for net in internal:
        tcl.label(net, "metal2", rails[net])
    labelled = [(net, "metal2", rect) for net, rect in rails.items() if net in ports]
    label_ports(out, labelled + [("body", "metal1", ring.port_rect)], ports)
    return out, ring


class MatchedRows:
    """A primitive of matched rows in one body ring. Its subclass gives cell, transistor,
    ports, internal nets, rows_plan() and groups(ring)."""

    ports: tuple[str, ...] = ()
    internal: tuple[str, ...] = ()

    def devices(self) -> dict[str, tuple[str, dict[str, str], int]]:
        """Generated cells this primitive places: name, kit device, parameters, fingers."""
        return self.rows_plan().devices()

    def layout(self, geometries: dict[str, DeviceGeometry]) -> Layout:
        out, ring = draw_matched(self.cell, self.transistor, self.rows_plan(), geometries,
                                 self.ports, self.internal)
        out.groups = self.groups(ring)
        return out

