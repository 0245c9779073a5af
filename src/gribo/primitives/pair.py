# ----------------------------------------------------------------------------
# pair.py : common-centroid differential pair with dummies
# ----------------------------------------------------------------------------

from __future__ import annotations

from ..devices import DeviceError, Transistor
from .matched import MatchedRows, crossed_orders
from .ring import Ring
from .row import Island, Row, Rows

# Ports in the order of the reference cell
PORTS = ("inp", "inn", "outp", "outn", "source", "body")

GATE_NET   = {"A": "inp", "B": "inn"}
DRAIN_NET  = {"A": "outp", "B": "outn"}
SD_RAILS   = ("source", "outp", "outn")
GATE_RAILS = ("inp", "inn")

# Matched rails change places at the middle of every row
SWAPS      = (("outp", "outn"), ("inp", "inn"))


class CommonCentroidPair(MatchedRows):
    """Two matched devices in ABBA order (ABBA over BAAB for two rows), dummies at row ends.

    Two rows of a finger count that is a multiple of 4 but not of 8 hold one unit of
    each device a row instead, crossed (AB over BA).

    Every unit is its own diffusion island with a source at both ends and its drains
    between, so that every unit is drawn alike and has sources for neighbours. A row
    shared by all units would leave the end sources beside the dummies with one finger
    each, and that unequal source resistance alone gave over 100 uV of systematic offset.
    """

    def __init__(self, cell: str, transistor: Transistor, rows: int = 1) -> None:
        if rows not in (1, 2):
            raise DeviceError(f"rows {rows} is neither 1 nor 2")
        if transistor.nf % 4:
            crossed = " nor into one such unit of each a row (AB over BA)" if rows == 2 else ""
            raise DeviceError(
                f"fingers {transistor.nf} do not split into ABBA units of an even number "
                f"of fingers over {rows} row(s){crossed}; use a multiple of 4")
        self.cell = cell
        self.transistor = transistor
        self.ports = PORTS
        self.rows = rows

        # two units of each device a row, or one over two crossed rows
        self.row_units = 2 if transistor.nf % (4 * rows) == 0 else 1
        self.unit = transistor.nf // (self.row_units * rows)

    # ------------------------------------------------------------------------
    # Finger plan
    # ------------------------------------------------------------------------

    def order(self, row: int) -> str:
        if self.row_units == 1:
            return crossed_orders("A", "B", 1, 1, self.rows)[row]
        return "ABBA" if row % 2 == 0 else "BAAB"

    def islands(self, row: int) -> list[str]:
        return ["D"] + list(self.order(row)) + ["D"]

    def unit_nets(self, device: str) -> list[str]:
        """Sources at both ends and between finger pairs, drains between."""
        return ["source" if stripe % 2 == 0 else DRAIN_NET[device]
                for stripe in range(self.unit + 1)]

    def rows_plan(self) -> Rows:
        rows = []
        for row in range(self.rows):
            units = [Island(tuple(self.unit_nets(device)), GATE_NET[device])
                     for device in self.order(row)]
            islands = [Island.dummy("source")] + units + [Island.dummy("source")]
            rows.append(Row(self.transistor, islands, SD_RAILS, GATE_RAILS, SWAPS))
        return Rows(rows)

    # ------------------------------------------------------------------------
    # Groups
    # ------------------------------------------------------------------------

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
            "wiring": [["inp", "inn"], ["outp", "outn"]],
        }
