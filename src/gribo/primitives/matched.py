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
    check_counts(first, second, count_first, count_second)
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

    # half a row, then its mirror image
    text = spread(first, second, count_first // 2, count_second // 2)
    return text + middle + text[::-1]


def crossed_orders(first: str, second: str, count_first: int, count_second: int,
                   rows: int) -> list[str]:
    """Orders of rows in pairs, the second row of each pair the first reversed.

    The letter at place k of one row of a pair is at place n - 1 - k of the other, so
    each letter's centroid lies at the middle of the row for any counts. With both
    counts odd in an odd number of rows, the places of first would have to sum to an
    odd number times an odd number over two, so no order exists.
    """
    check_counts(first, second, count_first, count_second)
    check_rows(rows)
    if rows % 2 and count_first % 2 and count_second % 2:
        raise DeviceError(
            f"{count_first} units of {first} and {count_second} of {second} are both odd in each "
            f"of an odd number of rows ({rows}), so no order of the rows shares one centroid")
    order = spread(first, second, count_first, count_second)
    return [order if row % 2 == 0 else order[::-1] for row in range(rows)]


def row_orders(first: str, second: str, count_first: int, count_second: int,
               rows: int) -> list[str]:
    """The order of every row: one palindrome in every row where a count is even, crossed
    rows in pairs where both are odd."""
    check_counts(first, second, count_first, count_second)
    check_rows(rows)
    if rows > 1 and count_first % 2 and count_second % 2:
        return crossed_orders(first, second, count_first, count_second, rows)
    return [centroid_order(first, second, count_first, count_second)] * rows


def check_counts(first: str, second: str, count_first: int, count_second: int) -> None:
    for letter, count in ((first, count_first), (second, count_second)):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise DeviceError(f"{count!r} units of {letter} is not a positive whole number")


def check_rows(rows: int) -> None:
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise DeviceError(f"rows {rows!r} is not a positive whole number")


def spread(first: str, second: str, count_first: int, count_second: int) -> str:
    """The rarer letter at the centres of equal bins, first on a tie. A count may be zero."""
    counts = {first: count_first, second: count_second}
    rare, common = sorted((first, second), key=lambda letter: counts[letter])
    total = count_first + count_second
    places = {-(-(2 * k + 1) * total // (2 * counts[rare])) - 1 for k in range(counts[rare])}
    return "".join(rare if index in places else common for index in range(total))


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

