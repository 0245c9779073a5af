# ----------------------------------------------------------------------------
# pair.py : common-centroid differential pair with dummies
# ----------------------------------------------------------------------------

from __future__ import annotations

from ..devices import DeviceError, Transistor
from .matched import MatchedRows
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
        self.ports = PORTS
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
