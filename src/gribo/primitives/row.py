# ----------------------------------------------------------------------------
# row.py : rows of device islands with their metal 2 rails
# ----------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

from ..devices import DeviceGeometry, DeviceError, Transistor
from ..geometry import Rect, bounding, centred
from ..rules import VIA1_AREA_LONG, VIA1_AREA_SHORT, VIA2_AREA_SHORT
from ..tcl import TclWriter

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
ISLAND_GAP    = 400

RAIL_PITCH    = RAIL_WIDTH + RAIL_SPACE
STRAP_PITCH   = STRAP_WIDTH + STRAP_SPACE


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Island:
    """One diffusion island: the net of every source/drain stripe, left to right, and its gate.

    A dummy has no gate net. Its gate joins its outer stripe, the one away from the
    middle of the row.
    """

    nets: tuple[str, ...]
    gate: str | None

    @classmethod
    def dummy(cls, net: str) -> Island:
        return cls((net, net), None)

    @property
    def fingers(self) -> int:
        return len(self.nets) - 1

    @property
    def is_dummy(self) -> bool:
        return self.gate is None


@dataclass
class Row:
    """Islands of one transistor side by side, rails below and above, nearest first.

    A short-gate unit of several fingers is drawn as one island a finger, each
    keeping its own stripe nets, because the generator would put some of its
    gate contacts under the diffusion, where the source and drain straps run.
    """

    transistor: Transistor
    islands: list[Island]
    below: tuple[str, ...]
    above: tuple[str, ...]
    unit_cell: str = "unit"
    dummy_cell: str = "dummy"

    def __post_init__(self) -> None:
        if not self.islands:
            raise DeviceError("a row needs at least one island")
        for island in self.islands:
            if island.fingers < 1:
                raise DeviceError(f"island {island.nets} has no finger")
            if island.is_dummy and island.fingers != 1:
                raise DeviceError(f"dummy island {island.nets} has more than one finger")
            missing = [net for net in self.nets_of(island) if net not in self.rails]
            if missing:
                raise DeviceError(f"island {island.nets} reaches no rail for {', '.join(missing)}")
        units = {island.fingers for island in self.islands if not island.is_dummy}
        if len(units) > 1:
            raise DeviceError(f"units of one row differ in fingers: {sorted(units)}")
        self.drawn = [part for island in self.islands for part in self._split(island)]

    def _split(self, island: Island) -> list[Island]:
        if island.is_dummy or not self.transistor.short_gate:
            return [island]
        return [Island(island.nets[k:k + 2], island.gate) for k in range(island.fingers)]

    @property
    def rails(self) -> tuple[str, ...]:
        return self.below + self.above

    def nets_of(self, island: Island) -> list[str]:
        return list(island.nets) + ([] if island.is_dummy else [island.gate])

    def cell_of(self, island: Island) -> str:
        return self.dummy_cell if island.is_dummy else self.unit_cell

    def devices(self) -> dict[str, tuple[str, dict[str, str], int]]:
        """Generated cells of this row: name, kit device, parameters, fingers."""
        cells = {}
        for island in sorted(self.drawn, key=lambda island: island.is_dummy):
            name = self.cell_of(island)
            if name not in cells:
                cells[name] = (self.transistor.device,
                               self.transistor.generator_params(island.fingers), island.fingers)
        return cells


@dataclass
class Drawing:
    """What the rows leave for the primitive: content bounds and every rail by row."""

    content: Rect
    diffusion: Rect
    rails: dict[str, list[Rect]]

    def port_rects(self) -> dict[str, Rect]:
        """The first row's rail of every net, where its port label goes."""
        return {net: rails[0] for net, rails in self.rails.items()}


# ----------------------------------------------------------------------------
# Geometry checks
# ----------------------------------------------------------------------------

def check_contacts_on_top(name: str, geometry: DeviceGeometry) -> None:
    """Refuses a device with a gate contact that is not wholly above its diffusion."""
    for gate in geometry.gates:
        if gate.y0 < geometry.diffusion.y1:
            raise DeviceError(
                f"{name} has a gate contact at y {gate.y0} nm, under the top of its "
                f"diffusion at {geometry.diffusion.y1} nm; the straps would short it")


# ----------------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------------

def via1_on_rail(tcl: TclWriter, cx: int, rail: Rect) -> None:
    # long sides across the rail, so that both metals overlap the cut by 85 nm
    tcl.paint("via1", centred(cx, rail.cy2 // 2, VIA1_AREA_SHORT, VIA1_AREA_LONG))


def via2_on_rail(tcl: TclWriter, cx: int, rail: Rect) -> None:
    tcl.paint("via2", centred(cx, rail.cy2 // 2, VIA2_AREA_SHORT, VIA2_AREA_SHORT))


# ----------------------------------------------------------------------------
# Stacked rows
# ----------------------------------------------------------------------------

@dataclass
class _Placed:
    island: Island
    cell: str
    geometry: DeviceGeometry
    x: int
    y: int


class Rows:
    """Rows stacked upwards. Rails of a net in more than one row are joined by metal 3 straps."""

    def __init__(self, rows: list[Row]) -> None:
        if not rows:
            raise DeviceError("no row to draw")
        self.rows = rows

    def devices(self) -> dict[str, tuple[str, dict[str, str], int]]:
        cells: dict[str, tuple[str, dict[str, str], int]] = {}
        for row in self.rows:
            for name, device in row.devices().items():
                if cells.setdefault(name, device) != device:
                    raise DeviceError(f"cell {name} is asked for with two sets of parameters")
        return cells

    def strap_nets(self) -> list[str]:
        order = [net for row in self.rows for net in row.rails]
        return [net for index, net in enumerate(order)
                if order.index(net) == index and order.count(net) > 1]

    def check(self, geometries: dict[str, DeviceGeometry]) -> None:
        for name, (_, _, fingers) in self.devices().items():
            if name not in geometries:
                raise DeviceError(f"no device geometry for {name}")
            if len(geometries[name].stripes) != fingers + 1:
                raise DeviceError(
                    f"{name} geometry has {len(geometries[name].stripes)} stripes, "
                    f"{fingers + 1} expected")
            check_contacts_on_top(name, geometries[name])

    def draw(self, tcl: TclWriter, geometries: dict[str, DeviceGeometry]) -> Drawing:
        self.check(geometries)
        for name, (device, params, _) in self.devices().items():
            tcl.gencell(name, device, params)

        # islands of every row, diffusion bottoms on y = 0
        placed = [self._place(row, geometries) for row in self.rows]

        # rail heights and extent of each row
        frames = []
        for row, islands in zip(self.rows, placed):
            stripe_bottom = min(stripe.y0 + item.y for item in islands
                                for stripe in item.geometry.stripes)
            gate_top = max(gate.y1 + item.y for item in islands for gate in item.geometry.gates)
            heights = {net: stripe_bottom - RAIL_GAP - k * RAIL_PITCH - RAIL_WIDTH
                       for k, net in enumerate(row.below)}
            heights |= {net: gate_top + RAIL_GAP + k * RAIL_PITCH
                        for k, net in enumerate(row.above)}
            bottom = min([item.geometry.bbox.y0 + item.y for item in islands] +
                         list(heights.values()))
            top = max([item.geometry.bbox.y1 + item.y for item in islands] +
                      [height + RAIL_WIDTH for height in heights.values()])
            frames.append((heights, bottom, top))

        # rows stacked upwards, one module gap apart
        origins = [0]
        for below, above in zip(frames, frames[1:]):
            origins.append(origins[-1] + below[2] + MODULE_GAP - above[1])

        # rail extents, widened for the straps
        straps = self.strap_nets()
        left = min(items[0].geometry.stripes[0].x0 + items[0].x for items in placed) - RAIL_MARGIN
        right = max(items[-1].geometry.stripes[-1].x1 + items[-1].x for items in placed) + RAIL_MARGIN
        if straps:
            left -= STRAP_GAP + len(straps) * STRAP_PITCH
            right += STRAP_GAP + len(straps) * STRAP_PITCH

        drawn: list[Rect] = []
        diffusions = [item.geometry.diffusion.moved(item.x, origin + item.y)
                      for islands, origin in zip(placed, origins) for item in islands]
        rails: dict[str, list[Rect]] = {}
        for number, (row, islands, frame, origin) in enumerate(zip(self.rows, placed, frames, origins)):
            here = {}
            for net in row.rails:
                height = origin + frame[0][net]
                here[net] = Rect(left, height, right, height + RAIL_WIDTH)
                rails.setdefault(net, []).append(here[net])
                tcl.paint("metal2", here[net])
            for index, item in enumerate(islands):
                drawn.append(self._island(tcl, number, index, item, origin, here, len(islands)))

        # straps joining the rows' rails
        for k, net in enumerate(straps):
            for side in (-1, 1):
                edge = left if side < 0 else right
                cx = edge - side * (RAIL_MARGIN // 2 + k * STRAP_PITCH + STRAP_WIDTH // 2)
                low, high = rails[net][0], rails[net][-1]
                tcl.paint("metal3", Rect(cx - STRAP_WIDTH // 2, low.y0 - STRAP_END,
                                         cx + STRAP_WIDTH // 2, high.y1 + STRAP_END))
                for rail in rails[net]:
                    via2_on_rail(tcl, cx, rail)

        drawn += [rail for net_rails in rails.values() for rail in net_rails]
        return Drawing(bounding(drawn), bounding(diffusions), rails)

    def _place(self, row: Row, geometries: dict[str, DeviceGeometry]) -> list[_Placed]:
        placed = []
        cursor = 0
        for island in row.drawn:
            cell = row.cell_of(island)
            geometry = geometries[cell]
            x = cursor - geometry.diffusion.x0
            placed.append(_Placed(island, cell, geometry, x, -geometry.diffusion.y0))
            cursor = x + geometry.diffusion.x1 + ISLAND_GAP
        return placed

    def _island(self, tcl: TclWriter, number: int, index: int, item: _Placed,
                origin: int, rails: dict[str, Rect], count: int) -> Rect:
        x, y = item.x, origin + item.y
        tcl.place(item.cell, f"row{number}_{index}", x, y)
        stripes = [stripe.moved(x, y) for stripe in item.geometry.stripes]
        gates = [gate.moved(x, y) for gate in item.geometry.gates]

        # sources and drains down to their rails
        for stripe, net in zip(stripes, item.island.nets):
            rail = rails[net]
            tcl.paint("metal1", Rect(stripe.x0, rail.y0, stripe.x1, stripe.y0 + 5))
            via1_on_rail(tcl, stripe.cx2 // 2, rail)

        # a dummy's gate joins its outer stripe
        if item.island.is_dummy:
            outer = stripes[0] if 2 * index < count - 1 else stripes[-1]
            gate = gates[0]
            tcl.paint("metal1", Rect(outer.x0, outer.y1 - 5, outer.x1, gate.y1))
            tcl.paint("metal1", Rect(min(outer.x0, gate.x0), gate.y0,
                                     max(outer.x1, gate.x1), gate.y1))

        # gates up to their rail
        else:
            rail = rails[item.island.gate]
            for gate in gates:
                cx = gate.cx2 // 2
                tcl.paint("metal1", Rect(cx - STUB_WIDTH // 2, gate.y0,
                                         cx + STUB_WIDTH // 2, rail.y1))
                via1_on_rail(tcl, cx, rail)

        return item.geometry.bbox.moved(x, y)


# ----------------------------------------------------------------------------
# One transistor
# ----------------------------------------------------------------------------

class SingleTransistor:
    """One transistor with stripes alternating s and d, rails s and d below and g above.

    The outer stripes are sources, so that an even finger count leaves the drain
    with the fewer stripes and the smaller junction capacitance.
    """

    def __init__(self, transistor: Transistor) -> None:
        nets = tuple("s" if stripe % 2 == 0 else "d" for stripe in range(transistor.nf + 1))
        self.transistor = transistor
        self.rows = Rows([Row(transistor, [Island(nets, "g")], below=("s", "d"), above=("g",))])

    def devices(self) -> dict[str, tuple[str, dict[str, str], int]]:
        return self.rows.devices()

    def draw(self, tcl: TclWriter, geometries: dict[str, DeviceGeometry]) -> Drawing:
        """Draws the transistor; the first rail of d, g and s is its port."""
        return self.rows.draw(tcl, geometries)
