# ----------------------------------------------------------------------------
# check.py : matched-group centroids and closed rings on the GDS
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Limit and layers
# ----------------------------------------------------------------------------

LIMIT_NM = 5

LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "via4":   (71, 44),
    "met5":   (72, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "lvtn":   (125, 44),
    "hvtp":   (78, 44),
}

# Conductors from bottom to top, each joined to the next by its cut
STACK = ("li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")

# Text of labels and of pins, on the layer they name
LABEL_DATATYPES = (5, 16)
LABELLED = ("poly", "li", "met1", "met2", "met3", "met4", "met5")

GROUPS_KEYS = {"cell", "sets", "dummies", "internal", "rings", "wiring", "wiring_note"}


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Groups file
# ----------------------------------------------------------------------------

def _names(value, where):
    if not isinstance(value, str) or not value:
        raise CheckError(f"{where} is not a name: {value!r}")
    return value


def read_groups(path: Path) -> dict:
    """The groups file, refused when any part is missing or of the wrong kind."""
    try:
        groups = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CheckError(f"groups file {path} is missing") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"groups file {path} can't be read: {error}") from None
    if not isinstance(groups, dict):
        raise CheckError(f"groups file {path} holds no object")
    if unknown := sorted(set(groups) - GROUPS_KEYS):
        raise CheckError(f"groups file {path} has unknown keys {', '.join(unknown)}")

    _names(groups.get("cell"), "cell")
    sets = groups.get("sets")
    if not isinstance(sets, list) or not sets:
        raise CheckError("sets is not a list of matched sets")
    seen = set()
    for matched in sets:
        if not isinstance(matched, dict) or set(matched) != {"name", "groups"}:
            raise CheckError(f"set {matched!r} does not hold exactly name and groups")
        _names(matched["name"], "set name")
        if not isinstance(matched["groups"], list) or not matched["groups"]:
            raise CheckError(f"set {matched['name']} has no groups")
        for group in matched["groups"]:
            if not isinstance(group, dict) or set(group) != {"name", "drain", "gate"}:
                raise CheckError(f"group {group!r} does not hold exactly name, drain and gate")
            for key in ("name", "drain", "gate"):
                _names(group[key], f"group {key}")
            if group["name"] in seen:
                raise CheckError(f"group {group['name']} is named twice")
            seen.add(group["name"])

    dummies = groups.get("dummies")
    if dummies is not None:
        _names(dummies, "dummies")
    internal = groups.get("internal", [])
    if not isinstance(internal, list):
        raise CheckError("internal is not a list of nets")
    for net in internal:
        _names(net, "internal net")

    rings = groups.get("rings", [])
    if not isinstance(rings, list):
        raise CheckError("rings is not a list")
    for ring in rings:
        if not isinstance(ring, dict) or set(ring) != {"name", "net", "kind", "encloses"}:
            raise CheckError(f"ring {ring!r} does not hold exactly name, net, kind and encloses")
        _names(ring["name"], "ring name")
        _names(ring["net"], "ring net")
        if ring["kind"] not in ("p", "n"):
            raise CheckError(f"ring {ring['name']} has kind {ring['kind']!r}, neither p nor n")
        if not isinstance(ring["encloses"], list) or not ring["encloses"]:
            raise CheckError(f"ring {ring['name']} encloses no group")
        if stray := [name for name in ring["encloses"] if name not in seen]:
            raise CheckError(f"ring {ring['name']} encloses unknown groups {', '.join(map(str, stray))}")
    return groups


def named_nets(groups: dict) -> list[str]:
    """Every net that the groups file names, each once."""
    nets = []
    for matched in groups["sets"]:
        for group in matched["groups"]:
            nets += [group["drain"], group["gate"]]
    nets += [groups["dummies"]] if groups.get("dummies") else []
    nets += groups.get("internal", [])
    nets += [ring["net"] for ring in groups.get("rings", [])]
    return list(dict.fromkeys(nets))


# ----------------------------------------------------------------------------
# Counts and lists in words
# ----------------------------------------------------------------------------

def counted(number: int, noun: str) -> str:
    """The number with its noun, plural unless the number is one."""
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def listed(names: list[str]) -> str:
    """Names joined by commas and a final "and"."""
    if len(names) < 2:
        return "".join(names)
    return f"{', '.join(names[:-1])} and {names[-1]}"


def named(noun: str, names: list[str]) -> str:
    """Noun and names, as in "group B" or "groups B and C"."""
    return f"{noun if len(names) == 1 else noun + 's'} {listed(names)}"


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

@dataclass
class Gate:
    polygon:   db.Polygon
    area:      int
    centroid:  tuple[Fraction, Fraction]
    gate:      str | None
    terminals: list[str | None]
    kind:      str | None


def read_layout(path: Path, cell_name: str) -> tuple[db.Layout, db.Cell]:
    """The layout and its named cell, flattened."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"GDS {path} is missing")
    if path.stat().st_size == 0:
        raise CheckError(f"GDS {path} is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"GDS {path} can't be read: {error}") from None
    if layout.cells() == 0:
        raise CheckError(f"GDS {path} is empty")
    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(c.name for c in layout.top_cells())
        raise CheckError(f"GDS {path} holds no cell {cell_name} (top cells: {names})")
    cell.flatten(-1, True)
    if cell.bbox().empty():
        raise CheckError(f"cell {cell_name} in {path} holds no shapes")
    return layout, cell


def polygon_centroid(polygon: db.Polygon) -> tuple[int, tuple[Fraction, Fraction]]:
    """Twice the area and the exact centroid of a polygon with holes, in database units.

    Each contour is oriented on its own, so that the hull counts positive and
    every hole negative, whichever way the file winds them.
    """
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
    total, mx, my = 0, 0, 0
    for index, points in enumerate(contours):
        area, sx, sy = 0, 0, 0
        for a, b in zip(points, points[1:] + points[:1]):
            cross = a.x * b.y - b.x * a.y
            area += cross
            sx += (a.x + b.x) * cross
            sy += (a.y + b.y) * cross
        sign = (1 if area > 0 else -1) * (1 if index == 0 else -1)
        total += sign * area
        mx += sign * sx
        my += sign * sy
    if total <= 0:
        raise CheckError(f"polygon {polygon} has no area")
    return total, (Fraction(mx, 3 * total), Fraction(my, 3 * total))


def inner_point(polygon: db.Polygon) -> db.Point:
    """A point inside the polygon, off its edges."""
    if polygon.is_box():
        return polygon.bbox().center()
    trapezoid = polygon.decompose_trapezoids()[0]
    return trapezoid.bbox().center()


def outside_points(polygon: db.Polygon) -> list[db.Point]:
    """For every edge, a point one database unit outside its middle."""
    points = []
    for edge in polygon.each_edge():
        middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
        dx, dy = edge.dx(), edge.dy()
        step = db.Vector((dy > 0) - (dy < 0), (dx < 0) - (dx > 0))
        point = middle + step
        if polygon.inside(point):
            point = middle - step
        points.append(point)
    return points


class Extraction:
    """Gates, labelled nets and tap of one flattened cell."""

    def __init__(self, layout: db.Layout, cell: db.Cell) -> None:
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.errors: list[str] = []
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.l2n = l2n
        layer = {name: l2n.make_layer(layout.layer(*pair), name) for name, pair in LAYERS.items()}

        # diffusion split by the gates
        sd = layer["diff"] - layer["poly"]
        l2n.register(sd, "sd")
        self.layer = dict(layer, sd=sd)

        # connectivity up the stack
        conductors = ["poly", "sd", "tap", "licon"] + list(STACK)
        for name in conductors:
            l2n.connect(self.layer[name])
        for name in ("poly", "sd", "tap", "li"):
            l2n.connect(self.layer[name], layer["licon"])
        for lower, upper in zip(STACK, STACK[1:]):
            l2n.connect(layer[lower], layer[upper])

        # label text on the layer it names
        self.texts = []
        for name in LABELLED:
            number = LAYERS[name][0]
            for datatype in LABEL_DATATYPES:
                text = l2n.make_text_layer(layout.layer(number, datatype), f"{name}_{datatype}")
                l2n.connect(layer[name], text)
                self.texts.append(text)
        l2n.extract_netlist()
        self.circuit = l2n.netlist().circuit_by_name(cell.name)

        self.flat = {name: db.Region(cell.begin_shapes_rec(layout.layer(*pair)))
                     for name, pair in LAYERS.items()}
        self.nets = self._label_nets()
        self.gates = self._gates()

    # ------------------------------------------------------------------------
    # Labels
    # ------------------------------------------------------------------------

    def _label_nets(self) -> dict[str, object]:
        """The one net of every label, with shorts, opens and stray labels as errors."""
        names: dict[str, list] = {}
        attached = set()
        for net in self.circuit.each_net() if self.circuit else []:
            found = set()
            for text_layer in self.texts:
                for text in self.l2n.shapes_of_net(net, text_layer, True).each():
                    found.add(text.string)
                    attached.add((text.string, text.x, text.y))
            if len(found) > 1:
                self.errors.append(f"labels {' and '.join(sorted(found))} are on one net")
            for name in found:
                names.setdefault(name, []).append(net)

        # a label that names nothing
        for name in LABELLED:
            for datatype in LABEL_DATATYPES:
                index = self.layout.find_layer(LAYERS[name][0], datatype)
                if index is None:
                    continue
                for shape in self.cell.shapes(index).each():
                    text = shape.text if shape.is_text() else None
                    if text and (text.string, text.x, text.y) not in attached:
                        self.errors.append(f"label {text.string} at "
                                           f"{self.um(db.Point(text.x, text.y))} lies on no {name}")
        for name, nets in names.items():
            if len(nets) > 1:
                self.errors.append(f"label {name} names {len(nets)} separate nets")
        return {name: nets[0] for name, nets in names.items()}

    def net_name(self, net) -> str | None:
        if net is None:
            return None
        for name, labelled in self.nets.items():
            if labelled.cluster_id == net.cluster_id:
                return name
        return None

    def um(self, point) -> str:
        return f"({point.x * self.dbu:.4f}, {point.y * self.dbu:.4f}) um"

    # ------------------------------------------------------------------------
    # Gates
    # ------------------------------------------------------------------------

    def _kind(self, polygon: db.Polygon) -> str | None:
        """Kit device of a gate from its implants and well, or None when they disagree."""
        region = db.Region(polygon)

        def over(name):
            return not self.flat[name].interacting(region).is_empty()

        n_implant, p_implant, well = over("nsdm"), over("psdm"), over("nwell")
        if n_implant and not p_implant and not well:
            return "nfet_01v8_lvt" if over("lvtn") else "nfet_01v8"
        if p_implant and not n_implant and well:
            if over("lvtn"):
                return "pfet_01v8_lvt"
            return "pfet_01v8_hvt" if over("hvtp") else "pfet_01v8"
        return None

    def _gates(self) -> list[Gate]:
        gates = []
        for polygon in (self.flat["poly"] & self.flat["diff"]).merged().each():
            area, centroid = polygon_centroid(polygon)
            gate_net = self.l2n.probe_net(self.layer["poly"], inner_point(polygon))
            terminals = []
            for point in outside_points(polygon):
                net = self.l2n.probe_net(self.layer["sd"], point)
                if net is not None:
                    terminals.append(self.net_name(net))
            gate = Gate(polygon, area, centroid, self.net_name(gate_net), terminals,
                        self._kind(polygon))
            where = self.um(inner_point(polygon))
            if len(terminals) != 2:
                self.errors.append(f"gate at {where} touches "
                                   f"{counted(len(terminals), 'diffusion')}, not two")
            if gate.kind is None:
                self.errors.append(f"gate at {where} is neither an nfet nor a pfet "
                                   f"by its implants and well")
            gates.append(gate)
        return gates


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

@dataclass
class GroupFigure:
    name:     str
    devices:  int
    centroid: tuple[Fraction, Fraction] | None


@dataclass
class SetFigure:
    name:    str
    groups:  list[GroupFigure]
    largest: float = 0.0
    axis:    str = ""
    between: tuple[str, str] | None = None

    @property
    def empty(self) -> list[str]:
        """Groups that hold no device."""
        return [group.name for group in self.groups if group.centroid is None]

    @property
    def unmeasured(self) -> bool:
        """A set of two or more groups whose distance can't be measured."""
        return len(self.groups) > 1 and bool(self.empty)

    def absence(self) -> str:
        verb = "has" if len(self.empty) == 1 else "have"
        return f"{named('group', self.empty)} {verb} no device"


@dataclass
class RingFigure:
    name:              str
    net:               str
    closed:            bool
    gates:             int
    reason:            str = ""
    hole:              bool = False
    groups:            int = 0
    enclosed:          int = 0
    unassigned:        int = 0
    unassigned_inside: int = 0

    def holds(self) -> str:
        owner = "group's" if self.groups == 1 else "groups'"
        own = f"its {owner} {counted(self.enclosed, 'gate')}"
        held = f"hole holds {self.gates} of {own}" if self.hole else f"no hole to hold {own}"
        if not self.unassigned:
            return f"{held}; no unassigned gate"
        stray = counted(self.unassigned, "unassigned gate")
        if not self.hole:
            return f"{held}; {stray}, not tested"
        return f"{held}; {stray}, {self.unassigned_inside} in the hole"


@dataclass
class UnassignedFigure:
    where:    str
    inside:   list[str] = field(default_factory=list)
    outside:  list[str] = field(default_factory=list)
    untested: list[str] = field(default_factory=list)

    def places(self) -> str:
        places = []
        if self.inside:
            places.append(f"in the hole of {named('ring', self.inside)}")
        if self.outside:
            places.append(f"outside {named('ring', self.outside)}")
        if self.untested:
            places.append(f"not tested against {named('ring', self.untested)} with no hole")
        return ", ".join(places)


@dataclass
class Report:
    cell:       str
    dbu:        float = 0.001
    sets:       list[SetFigure] = field(default_factory=list)
    rings:      list[RingFigure] = field(default_factory=list)
    unassigned: list[UnassignedFigure] = field(default_factory=list)
    dummies:    int = 0
    errors:     list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.errors

    def worst(self) -> SetFigure | None:
        """The measured set whose groups lie furthest apart, the first of equals."""
        spread = [matched for matched in self.sets if matched.between and not matched.unmeasured]
        return max(spread, key=lambda matched: matched.largest, default=None)

    def lines(self) -> list[str]:
        out = []

        # groups and sets
        for matched in self.sets:
            for group in matched.groups:
                where = "no centroid" if group.centroid is None else (
                    f"centroid ({float(group.centroid[0]) * self.dbu:.4f}, "
                    f"{float(group.centroid[1]) * self.dbu:.4f}) um")
                out.append(f"set {matched.name} group {group.name}: "
                           f"{counted(group.devices, 'device')}, {where}")
            if matched.unmeasured:
                out.append(f"set {matched.name}: distance not measured, because "
                           f"{matched.absence()}")
            elif matched.between:
                first, second = matched.between
                out.append(f"set {matched.name}: largest distance {matched.largest:.1f} nm "
                           f"in {matched.axis} ({first} to {second})")
            else:
                out.append(f"set {matched.name}: one group, no distance")
        out.append(f"dummies: {counted(self.dummies, 'device')}")

        # rings and the gates of no group
        for ring in self.rings:
            state = "closed" if ring.closed else f"open ({ring.reason})"
            out.append(f"ring {ring.name} on net {ring.net}: {state}, {ring.holds()}")
        if self.rings:
            for gate in self.unassigned:
                out.append(f"unassigned gate at {gate.where}: {gate.places()}")

        # closing line
        unmeasured = [matched for matched in self.sets if matched.unmeasured]
        if unmeasured:
            reasons = " and ".join(f"{matched.absence()} in set {matched.name}"
                                   for matched in unmeasured)
            out.append(f"largest distance: not measured, because {reasons}")
        elif worst := self.worst():
            out.append(f"largest distance: set {worst.name}, {worst.largest:.1f} nm "
                       f"in {worst.axis} (limit {LIMIT_NM} nm)")
        else:
            out.append("largest distance: none, every set holds one group")
        return out


def nanometres(value: Fraction, dbu: float) -> float:
    return float(value) * dbu * 1000


def judge_sets(groups: dict, found: Extraction, report: Report
               ) -> tuple[dict[str, list[Gate]], list[Gate]]:
    """Assigns every gate to one group or to the dummies, and measures each set.

    Returns the gates of every group and the gates of no group.
    """
    members: dict[str, list[Gate]] = {group["name"]: []
                                      for matched in groups["sets"] for group in matched["groups"]}
    unassigned: list[Gate] = []
    every = [group for matched in groups["sets"] for group in matched["groups"]]
    dummies = groups.get("dummies")
    for gate in found.gates:
        owners = [group["name"] for group in every
                  if gate.gate == group["gate"] and group["drain"] in gate.terminals]
        if dummies and gate.gate == dummies:
            owners.append("dummies")
        where = found.um(inner_point(gate.polygon))
        nets = ", ".join(net or "unlabelled" for net in gate.terminals) or "none"
        if not owners:
            report.errors.append(f"gate at {where} on net {gate.gate or 'unlabelled'} "
                                 f"(diffusion {nets}) belongs to no group")
            unassigned.append(gate)
            report.unassigned.append(UnassignedFigure(where))
        elif len(owners) > 1:
            report.errors.append(f"gate at {where} belongs to {' and '.join(owners)}")
        elif owners[0] == "dummies":
            report.dummies += 1
        else:
            members[owners[0]].append(gate)

    for matched in groups["sets"]:
        figures = []
        for group in matched["groups"]:
            gates = members[group["name"]]
            if not gates:
                report.errors.append(f"group {group['name']} has no device")
                figures.append(GroupFigure(group["name"], 0, None))
                continue
            area = sum(gate.area for gate in gates)
            x = sum(gate.area * gate.centroid[0] for gate in gates) / area
            y = sum(gate.area * gate.centroid[1] for gate in gates) / area
            figures.append(GroupFigure(group["name"], len(gates), (x, y)))
        figure = SetFigure(matched["name"], figures)
        report.sets.append(figure)

        # every gate of the set, so that a group of two devices is seen too
        kinds = {gate.kind for group in matched["groups"] for gate in members[group["name"]]
                 if gate.kind}
        if len(kinds) > 1:
            report.errors.append(f"set {matched['name']} mixes devices {' and '.join(sorted(kinds))}")
        placed = [group for group in figures if group.centroid is not None]
        for index, first in enumerate(placed):
            for second in placed[index + 1:]:
                for axis, k in (("x", 0), ("y", 1)):
                    distance = abs(nanometres(first.centroid[k] - second.centroid[k], found.dbu))
                    if figure.between is None or distance > figure.largest:
                        figure.largest, figure.axis = distance, axis
                        figure.between = (first.name, second.name)
                    if distance > LIMIT_NM:
                        report.errors.append(
                            f"set {matched['name']} is off centroid: {first.name} and "
                            f"{second.name} lie {distance:.1f} nm apart in {axis} "
                            f"(limit {LIMIT_NM} nm)")
    return members, unassigned


def judge_rings(groups: dict, found: Extraction, members: dict[str, list[Gate]],
                unassigned: list[Gate], report: Report) -> None:
    """Each ring's tap is one polygon with one hole that holds every gate of its groups.

    The gates of no group are tested against every hole too. They fail the cell
    already, so where they lie is reported and no ring is opened by them.
    """
    for ring in groups.get("rings", []):
        name, net_name = ring["name"], ring["net"]
        gates = [gate for group in ring["encloses"] for gate in members.get(group, [])]
        figure = RingFigure(name, net_name, False, 0, groups=len(ring["encloses"]),
                            enclosed=len(gates), unassigned=len(unassigned))
        report.rings.append(figure)
        net = found.nets.get(net_name)
        tap = db.Region()
        if net is not None:
            tap = found.l2n.shapes_of_net(net, found.layer["tap"], True).merged()
        polygons = list(tap.each())
        implant = found.flat["psdm" if ring["kind"] == "p" else "nsdm"]
        if net is None:
            figure.reason = "net has no label"
        elif not polygons:
            figure.reason = "no tap on its net"
        elif len(polygons) > 1:
            figure.reason = f"its tap is {len(polygons)} pieces"
        elif polygons[0].holes() != 1:
            figure.reason = f"its tap has {polygons[0].holes()} holes, not one"
        else:
            hole = db.Region(db.Polygon(list(polygons[0].each_point_hole(0))))
            inside = db.Region([gate.polygon for gate in gates]).inside(hole)
            figure.hole = True
            figure.gates = inside.count()

            # gates of no group, each on its own
            for gate, stray in zip(unassigned, report.unassigned):
                if db.Region(gate.polygon).inside(hole).is_empty():
                    stray.outside.append(name)
                else:
                    stray.inside.append(name)
                    figure.unassigned_inside += 1

            if figure.gates < len(gates):
                figure.reason = (f"its hole misses {len(gates) - figure.gates} of "
                                 f"{counted(len(gates), 'gate')}")
            elif not (tap - implant).is_empty():
                figure.reason = f"its tap is not all {ring['kind']}+"
            else:
                figure.closed = True
        if not figure.hole:
            for stray in report.unassigned:
                stray.untested.append(name)

        # a ring net with no label already fails the label check
        if not figure.closed and net is not None:
            report.errors.append(f"ring {name} on net {net_name} is open: {figure.reason}")


def check(gds: Path, groups_path: Path) -> Report:
    """Reads the cell and its groups file and judges every set and ring."""
    groups = read_groups(groups_path)
    report = Report(groups["cell"])
    layout, cell = read_layout(gds, groups["cell"])
    found = Extraction(layout, cell)
    report.dbu = found.dbu
    report.errors += found.errors
    for net in named_nets(groups):
        if net not in found.nets:
            report.errors.append(f"net {net} named in the groups file has no label")
    members, unassigned = judge_sets(groups, found, report)
    judge_rings(groups, found, members, unassigned, report)
    return report


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="gribo check",
                                     description="matched-group centroids and closed rings")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--groups", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        report = check(args.gds, args.groups)
    except CheckError as error:
        print(f"gribo check: FAIL: {error}")
        return 1
    for line in report.lines():
        print(f"{report.cell}: {line}")
    for error in report.errors:
        print(f"{report.cell}: FAIL: {error}")
    verdict = "PASS" if report.passed else f"FAIL ({counted(len(report.errors), 'error')})"
    print(f"gribo check {report.cell}: {verdict}")
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
