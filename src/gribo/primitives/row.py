# ----------------------------------------------------------------------------
# row.py : rows of device islands with their metal 2 rails
# ----------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

from ..devices import DeviceGeometry, DeviceError, Transistor
from ..geometry import GRID_NM, Rect, bounding, centred
from ..rules import M2_SPACE, VIA1_AREA_LONG, VIA1_AREA_SHORT, VIA2_AREA_SHORT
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
CROSS_OFFSET  = 600
CROSS_STEP    = 800
CROSS_END     = 200
CROSS_GAP     = 250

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
    """Islands of one transistor side by side, with rails below and above, nearest first.

    Stripes reach the rails below and gates the rails above, so a net may have a
    rail on each side. Each pair in swaps names two neighbouring rails of one side
    that change places at the middle of the row, so that two matched nets each run
    once near the row and once far from it.

    A short-gate unit of several fingers is drawn as one island a finger, each
    keeping its own stripe nets, because the generator would put some of its
    gate contacts under the diffusion, where the source and drain straps run.
    """

    transistor: Transistor
    islands: list[Island]
    below: tuple[str, ...]
    above: tuple[str, ...]
    swaps: tuple[tuple[str, str], ...] = ()
    unit_cell: str = "unit"
    dummy_cell: str = "dummy"

    def __post_init__(self) -> None:
        if not self.islands:
            raise DeviceError("a row needs at least one island")
        for side, nets in (("below", self.below), ("above", self.above)):
            if len(set(nets)) != len(nets):
                raise DeviceError(f"rails {side} the row name a net twice: {', '.join(nets)}")
        for island in self.islands:
            if island.fingers < 1:
                raise DeviceError(f"island {island.nets} has no finger")
            if island.is_dummy and island.fingers != 1:
                raise DeviceError(f"dummy island {island.nets} has more than one finger")
            missing = [net for net in island.nets if net not in self.below]
            if not island.is_dummy and island.gate not in self.above:
                missing.append(island.gate)
            if missing:
                raise DeviceError(f"island {island.nets} reaches no rail for {', '.join(missing)}")
        units = {island.fingers for island in self.islands if not island.is_dummy}
        if len(units) > 1:
            raise DeviceError(f"units of one row differ in fingers: {sorted(units)}")
        self.swap_sides = [self.side_of_swap(pair) for pair in self.swaps]
        self.drawn = [part for island in self.islands for part in self._split(island)]

    def side_of_swap(self, pair: tuple[str, str]) -> str:
        sides = [side for side, nets in (("below", self.below), ("above", self.above))
                 if all(net in nets for net in pair)
                 and abs(nets.index(pair[0]) - nets.index(pair[1])) == 1]
        if len(pair) != 2 or len(sides) != 1:
            raise DeviceError(f"swapped rails {pair} are not two neighbouring rails of one side")
        return sides[0]

    def _split(self, island: Island) -> list[Island]:
        if island.is_dummy or not self.transistor.short_gate:
            return [island]
        return [Island(island.nets[k:k + 2], island.gate) for k in range(island.fingers)]

    @property
    def rails(self) -> tuple[tuple[str, str], ...]:
        """Every rail of the row as (side, net)."""
        return tuple(("below", net) for net in self.below) + tuple(("above", net) for net in self.above)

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
# Swapped rails
# ----------------------------------------------------------------------------

def crossover(tcl: TclWriter, mid: int, offset: int, jog: int, near: Rect, far: Rect,
              bridge_near_left: bool) -> tuple[list[Rect], list[Rect]]:
    """Two neighbouring rails that change places at x = mid. Returns the metal 2
    segments of the bridged net and of the jogged net.

    The jogged net steps from one rail to the other in metal 2, jog either side of
    the middle. The bridged net climbs to metal 3 at mid - offset, runs along the
    far rail and comes down at mid + offset (mirrored when it starts on the far rail).
    """
    sign = 1 if bridge_near_left else -1
    left, right = near.x0, near.x1
    inner = offset - CROSS_END

    def span(rail: Rect, x0: int, x1: int) -> Rect:
        return Rect(max(left, x0), rail.y0, min(right, x1), rail.y1)

    if sign > 0:
        bridged = [span(near, left, mid - inner), span(far, mid + inner, right)]
        jogged = [span(far, left, mid + jog), span(near, mid - jog, right)]
    else:
        bridged = [span(far, left, mid - inner), span(near, mid + inner, right)]
        jogged = [span(near, left, mid + jog), span(far, mid - jog, right)]
    for rect in bridged + jogged:
        tcl.paint("metal2", rect)

    # jog at the middle
    tcl.paint("metal2", Rect(mid - jog, min(near.y0, far.y0), mid + jog, max(near.y1, far.y1)))

    # bridge: up at the near rail, along the far rail, down again
    up, down = mid - sign * offset, mid + sign * offset
    half = STRAP_WIDTH // 2
    far_cy = far.cy2 // 2
    tcl.paint("metal3", Rect(up - half, min(near.cy2 // 2, far_cy) - half,
                             up + half, max(near.cy2 // 2, far_cy) + half))
    tcl.paint("metal3", Rect(min(up, down) - half, far_cy - half, max(up, down) + half, far_cy + half))
    via2_on_rail(tcl, up, near)
    via2_on_rail(tcl, down, far)
    return bridged, jogged


def crossover_reach(offset: int) -> int:
    """Half-width of the span about the middle where the bridged net can have no via."""
    return offset - CROSS_END + VIA1_AREA_SHORT // 2


def jog_half_width(mid: int, terminals: list[int]) -> int:
    """Half-width of the jog, grown over the jogged net's vias near the middle.

    A via pokes 10 nm out of its rail, and one a little way from the jog would leave
    a notch under the metal 2 spacing, so the jog is widened to take it in.
    """
    half = RAIL_WIDTH // 2
    near = half + M2_SPACE + VIA1_AREA_SHORT // 2
    return max([half] + [abs(x - mid) + VIA1_AREA_SHORT // 2 for x in terminals if abs(x - mid) < near])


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
    """Rows stacked upwards. A net with rails in more than one place is joined by metal 3 straps
    at both ends of the rails."""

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
        order = [net for row in self.rows for _, net in row.rails]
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
            heights = {("below", net): stripe_bottom - RAIL_GAP - k * RAIL_PITCH - RAIL_WIDTH
                       for k, net in enumerate(row.below)}
            heights |= {("above", net): gate_top + RAIL_GAP + k * RAIL_PITCH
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
        bridges = self._bridges(placed)
        for number, (row, islands, frame, origin) in enumerate(zip(self.rows, placed, frames, origins)):
            full = {key: Rect(left, origin + height, right, origin + height + RAIL_WIDTH)
                    for key, height in frame[0].items()}
            here = self._rails(tcl, row, islands, full, bridges[number])
            for (_, net), segments in here.items():
                rails.setdefault(net, []).extend(segments)
            for index, item in enumerate(islands):
                drawn.append(self._island(tcl, number, index, item, origin, here, len(islands)))

        # straps joining a net's rails at both ends, swapped nets in mirrored places on the right
        mirrored = list(straps)
        pairs = {tuple(sorted(pair)) for row in self.rows for pair in row.swaps}
        for a, b in sorted(pairs):
            if a in mirrored and b in mirrored:
                i, j = mirrored.index(a), mirrored.index(b)
                mirrored[i], mirrored[j] = b, a
        for side, order in ((-1, straps), (1, mirrored)):
            for k, net in enumerate(order):
                edge = left if side < 0 else right
                cx = edge - side * (RAIL_MARGIN // 2 + k * STRAP_PITCH + STRAP_WIDTH // 2)
                ends = [rail for rail in rails[net] if rail.x0 <= cx - STRAP_WIDTH and cx + STRAP_WIDTH <= rail.x1]
                if len(ends) < 2:
                    raise DeviceError(f"the strap of {net} at x {cx} nm meets {len(ends)} rail(s)")
                tcl.paint("metal3", Rect(cx - STRAP_WIDTH // 2, min(rail.y0 for rail in ends) - STRAP_END,
                                         cx + STRAP_WIDTH // 2, max(rail.y1 for rail in ends) + STRAP_END))
                for rail in ends:
                    via2_on_rail(tcl, cx, rail)

        drawn += [rail for net_rails in rails.values() for rail in net_rails]
        return Drawing(bounding(drawn), bounding(diffusions), rails)

    def _crossings(self, row: Row, islands: list[_Placed], prefer: dict[tuple[str, str], str]
                   ) -> tuple[int, list[tuple[tuple[str, str], str, list[str], tuple[str, str, int, int]]]]:
        """The row's middle and, for every swapped pair, its side, the nets that can take
        the bridge and the crossing chosen: bridged net, jogged net, jog half-width, offset."""
        stripes = [(net, stripe.moved(item.x, 0)) for item in islands
                   for net, stripe in zip(item.island.nets, item.geometry.stripes)]
        gates = [(item.island.gate, gate.moved(item.x, 0)) for item in islands
                 if not item.island.is_dummy for gate in item.geometry.gates]
        mid = (stripes[0][1].x0 + stripes[-1][1].x1) // 2
        mid -= mid % GRID_NM

        plans = []
        earlier: list[tuple[str, set[int], int]] = []
        for pair, side in zip(row.swaps, row.swap_sides):
            terminals = stripes if side == "below" else gates

            # a crossing on the next tracks keeps its metal 3 clear of the one before
            nets = row.below if side == "below" else row.above
            tracks = {nets.index(net) for net in pair}
            least = max([CROSS_OFFSET] + [offset + CROSS_STEP for other, used, offset in earlier
                                          if other == side and min(abs(a - b) for a in used for b in tracks) <= 1])
            places = {net: [rect.cx2 // 2 for name, rect in terminals if name == net] for net in pair}

            # the bridged net must keep its vias off the crossing
            options = {}
            for bridge, jogged in (pair, pair[::-1]):
                jog = jog_half_width(mid, places[jogged])
                offset = max(least, jog + CROSS_GAP + CROSS_END)
                if all(abs(x - mid) > crossover_reach(offset) for x in places[bridge]):
                    options[bridge] = bridge, jogged, jog, offset
            if not options:
                raise DeviceError(
                    f"both swapped nets {pair[0]} and {pair[1]} have terminals near the row's "
                    f"middle, where their rails cross")
            chosen = options.get(prefer.get(pair, ""), next(iter(options.values())))
            earlier.append((side, tracks, chosen[3]))
            plans.append((pair, side, list(options), chosen))
        return mid, plans

    def _bridges(self, placed: list[list[_Placed]]) -> list[dict[tuple[str, str], str]]:
        """The bridged net of every crossing, by row. A crossing that either net can take
        goes to the net with fewer bridges so far, so that matched nets carry equal metal 3."""
        first = [self._crossings(row, islands, {})[1] for row, islands in zip(self.rows, placed)]
        count: dict[str, int] = {}
        for plans in first:
            for _, _, options, _ in plans:
                if len(options) == 1:
                    count[options[0]] = count.get(options[0], 0) + 1
        prefer: list[dict[tuple[str, str], str]] = []
        for plans in first:
            chosen = {}
            for pair, _, options, _ in plans:
                if len(options) > 1:
                    net = min(options, key=lambda name: (count.get(name, 0), options.index(name)))
                    count[net] = count.get(net, 0) + 1
                    chosen[pair] = net
            prefer.append(chosen)
        return prefer

    def _rails(self, tcl: TclWriter, row: Row, islands: list[_Placed],
               full: dict[tuple[str, str], Rect], prefer: dict[tuple[str, str], str]
               ) -> dict[tuple[str, str], list[Rect]]:
        """Metal 2 rails of one row, with the swapped pairs crossed over at the row's middle."""
        mid, plans = self._crossings(row, islands, prefer)
        segments: dict[tuple[str, str], list[Rect]] = {}
        for pair, side, _, (bridge, jogged, jog, offset) in plans:
            nets = row.below if side == "below" else row.above
            near, far = sorted(pair, key=nets.index)
            bridged, jogs = crossover(tcl, mid, offset, jog, full[side, near], full[side, far],
                                      bridge_near_left=bridge == near)
            segments[side, bridge] = bridged
            segments[side, jogged] = jogs

        for key, rect in full.items():
            if key not in segments:
                tcl.paint("metal2", rect)
                segments[key] = [rect]
        return segments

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
                origin: int, rails: dict[tuple[str, str], list[Rect]], count: int) -> Rect:
        x, y = item.x, origin + item.y
        tcl.place(item.cell, f"row{number}_{index}", x, y)
        stripes = [stripe.moved(x, y) for stripe in item.geometry.stripes]
        gates = [gate.moved(x, y) for gate in item.geometry.gates]

        # sources and drains down to their rails
        for stripe, net in zip(stripes, item.island.nets):
            rail = rail_at(rails["below", net], stripe.cx2 // 2, net)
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
            for gate in gates:
                cx = gate.cx2 // 2
                rail = rail_at(rails["above", item.island.gate], cx, item.island.gate)
                tcl.paint("metal1", Rect(cx - STUB_WIDTH // 2, gate.y0,
                                         cx + STUB_WIDTH // 2, rail.y1))
                via1_on_rail(tcl, cx, rail)

        return item.geometry.bbox.moved(x, y)


def rail_at(segments: list[Rect], cx: int, net: str) -> Rect:
    """The segment of a net's rail that holds a via centred at cx."""
    half = VIA1_AREA_SHORT // 2
    for rail in segments:
        if rail.x0 <= cx - half and cx + half <= rail.x1:
            return rail
    raise DeviceError(f"no rail segment of {net} holds a via at x {cx} nm")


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
