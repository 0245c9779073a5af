# ----------------------------------------------------------------------------
# mirror.py : interdigitated and cascoded current mirrors
# ----------------------------------------------------------------------------

from __future__ import annotations

from ..devices import DeviceError, Transistor
from .matched import MatchedRows, row_orders
from .ring import Ring
from .row import Island, Row, Rows

MIRROR_PORTS  = ("in", "out", "source", "body")
CASCODE_PORTS = ("in", "out", "cascode_gate", "source", "body")

# Fingers in every unit: source, drain, source
UNIT_FINGERS = 2

UNEQUAL_LOADS = ("in is the reference drain and the common gate, so it carries the gate "
                 "rail that out does not")


class InterdigitatedMirror(MatchedRows):
    """Reference R and output O of ratio 1:N in units of two fingers, with a dummy at both
    ends of every row.

    Every row is one palindrome when a row holds an even number of units of R or of O.
    When both counts of a row are odd, the rows go in pairs, the second row of each pair
    the first reversed (R O over O R for 1:1), and an odd number of rows is refused.

    w, l and nf are the reference device's. Every unit is its own diffusion island with
    the drain in the middle and a source at each end, so that every unit's neighbours are
    sources whatever its place in the row.
    """

    ports = MIRROR_PORTS

    def __init__(self, cell: str, transistor: Transistor, ratio: int, rows: int = 1) -> None:
        if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
            raise DeviceError(f"ratio {ratio!r} is not a positive whole number")
        if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
            raise DeviceError(f"rows {rows!r} is not a positive whole number")
        if transistor.nf % (UNIT_FINGERS * rows):
            raise DeviceError(
                f"fingers {transistor.nf} do not split into units of {UNIT_FINGERS} fingers "
                f"over {rows} row(s); use a multiple of {UNIT_FINGERS * rows}")
        self.cell = cell
        self.transistor = transistor
        self.ratio = ratio
        self.rows = rows
        self.reference_units = transistor.nf // (UNIT_FINGERS * rows)
        self.orders = row_orders("R", "O", self.reference_units, self.reference_units * ratio, rows)

    # ------------------------------------------------------------------------
    # Finger plan
    # ------------------------------------------------------------------------

    def mirror_row(self, order: str, drains: dict[str, str]) -> Row:
        units = {letter: Island(("source", drain, "source"), "in") for letter, drain in drains.items()}
        islands = [Island.dummy("source")] + [units[letter] for letter in order] + \
                  [Island.dummy("source")]
        below = ("source", drains["R"], drains["O"])
        return Row(self.transistor, islands, below, ("in",), ((drains["R"], drains["O"]),))

    def rows_plan(self) -> Rows:
        return Rows([self.mirror_row(order, {"R": "in", "O": "out"}) for order in self.orders])

    # ------------------------------------------------------------------------
    # Groups
    # ------------------------------------------------------------------------

    def groups(self, ring: Ring) -> dict:
        return {
            "cell": self.cell,
            "sets": [{
                "name": "mirror",
                "groups": [
                    {"name": "R", "drain": "in", "gate": "in"},
                    {"name": "O", "drain": "out", "gate": "in"},
                ],
            }],
            "dummies": "source",
            "internal": list(self.internal),
            "rings": [{"name": "ring", "net": "body", "kind": ring.kind, "encloses": ["R", "O"]}],
            "wiring": [],
            "wiring_note": UNEQUAL_LOADS,
        }


class CascodeMirror(InterdigitatedMirror):
    """The interdigitated mirror under rows of cascode devices in the same orders.

    The cascode devices have the reference's width and fingers. The nets between the
    two rows (mid_in under the reference, mid_out under the output) are internal and
    carry plain text labels.
    """

    ports = CASCODE_PORTS
    internal = ("mid_in", "mid_out")

    def cascode_row(self, order: str, number: int) -> Row:
        units = {"R": Island(("mid_in", "in", "mid_in"), "cascode_gate"),
                 "O": Island(("mid_out", "out", "mid_out"), "cascode_gate")}
        islands = [Island.dummy("source")] + [units[letter] for letter in order] + \
                  [Island.dummy("source")]
        if order == order[::-1]:
            # source between the two crossed pairs keeps their crossings apart
            below = ("in", "out", "source", "mid_in", "mid_out")
            return Row(self.transistor, islands, below, ("cascode_gate",),
                       (("in", "out"), ("mid_in", "mid_out")))

        # Crossed rows put an end stripe of mid_in and one of mid_out beside the middle,
        # where their rails would cross, so the two rails change tracks between the rows
        # of a pair instead.
        inner = ("mid_in", "mid_out") if number % 2 == 0 else ("mid_out", "mid_in")
        below = ("in", "out", "source") + inner
        return Row(self.transistor, islands, below, ("cascode_gate",), (("in", "out"),))

    def rows_plan(self) -> Rows:
        lower = [self.mirror_row(order, {"R": "mid_in", "O": "mid_out"}) for order in self.orders]
        return Rows(lower + [self.cascode_row(order, number) for number, order in enumerate(self.orders)])

    def groups(self, ring: Ring) -> dict:
        equal = self.ratio == 1
        groups = {
            "cell": self.cell,
            "sets": [
                {"name": "mirror", "groups": [
                    {"name": "R", "drain": "mid_in", "gate": "in"},
                    {"name": "O", "drain": "mid_out", "gate": "in"},
                ]},
                {"name": "cascode", "groups": [
                    {"name": "RC", "drain": "in", "gate": "cascode_gate"},
                    {"name": "OC", "drain": "out", "gate": "cascode_gate"},
                ]},
            ],
            "dummies": "source",
            "internal": list(self.internal),
            "rings": [{"name": "ring", "net": "body", "kind": ring.kind,
                       "encloses": ["R", "O", "RC", "OC"]}],
            "wiring": [list(self.internal)] if equal else [],
        }
        if not equal:
            groups["wiring_note"] = (f"mid_out carries {self.ratio} times the units of mid_in; "
                                     + UNEQUAL_LOADS)
        return groups
