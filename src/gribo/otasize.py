# ----------------------------------------------------------------------------
# otasize.py : sizing of the OTA from the gm/ID tables
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import dataclasses
import json
import math
import sys
import tomllib
from pathlib import Path

from . import matching
from .gmid import CORNERS, TEMPERATURES, Tables, TableError
from .ota import CELL, DEVICES, IBIAS, device
from .sizes import number_text

# ----------------------------------------------------------------------------
# Rules of the sizing
# ----------------------------------------------------------------------------

VDD         = 1.8
VCM         = 0.9
CLOAD       = 1e-12
MARGIN_M1   = 0.150     # V above saturation for M1 and M4 at every point
AUX_OFFSET  = 0.5e-3    # V, input-referred 3 sigma of both auxiliary paths
SWING_SIDE  = 0.25      # V each side for the printed gain loss
INPUT_LOW   = 0.3       # V, ends of the input common-mode range
INPUT_HIGH  = 1.5
LOSS_DB     = 1.0
SIGMAS      = 3
GENERATOR   = "gribo size ota"

POINTS = tuple((corner, temperature) for corner in CORNERS for temperature in TEMPERATURES)


class SizingError(Exception):
    """A specification that the sizing can't meet, or an input it can't read."""


class TriodeError(SizingError):
    """A device pushed under the tables' least V_DS."""


# ----------------------------------------------------------------------------
# Device operating points from the tables
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Point:
    """One device of a matched set at its bias."""
    name:  str
    vgs:   float
    vds:   float
    vdsat: float
    gm:    float
    gds:   float
    gmbs:  float
    cgg:   float
    body:  float

    @property
    def margin(self) -> float:
        return self.vds - self.vdsat


def bias(tables, corner, temperature, name, vds, body=0.0, current=None):
    """The device's operating point at its current density, V_DS and forward body bias."""
    entry = device(name)
    current = entry.current if current is None else current
    table = tables.table(entry.device, corner, temperature)
    where = f"{name} at {corner} {temperature} C"
    if vds < 0.05:
        raise TriodeError(f"{where}: V_DS of {vds * 1e3:.0f} mV is under the table's 50 mV, so it is in triode")
    try:
        values = table.at_id_w(entry.l, vds, body, current / entry.w)
    except TableError as error:
        raise SizingError(f"{where}: {error}") from None
    gm = values["gm_id"] * current * 1e-6
    return Point(name, values["vgs"], vds, values["vdsat"], gm, gm / values["gm_gds"],
                 gm * values["gmbs_gm"], gm / (2 * math.pi * values["ft"]), body)


def settle(function, start=0.2, steps=60, tolerance=1e-5):
    """Fixed point of a node voltage that depends on itself through body effect."""
    value = start
    for _ in range(steps):
        new = function(value)
        if abs(new - value) < tolerance:
            return new
        value = (value + new) / 2
    raise SizingError(f"a node voltage did not settle in {steps} steps (last {value:.4f} V)")


# ----------------------------------------------------------------------------
# Nodes at one point
# ----------------------------------------------------------------------------

def operating_point(tables, corner, temperature):
    """Node voltages and device points of one side of the OTA, from the tables."""
    b = lambda name, vds, body=0.0, current=None: bias(tables, corner, temperature, name, vds, body, current)
    nodes, points = {}, {}

    # lift and target nodes: one diode minus one follower
    lga = b("xln_a", 0.7).vgs
    lga = b("xln_a", lga).vgs
    nodes["lift_n"] = settle(lambda v: lga - b("xln_b", VDD - v, -v).vgs)
    lgr = b("xrn_a", b("xrn_a", 0.7).vgs).vgs
    nodes["x"] = settle(lambda v: lgr - b("xrn_b", VDD - v, -v).vgs)
    lgpa = b("xlp_a", b("xlp_a", 0.9).vgs).vgs
    nodes["lift_p"] = VDD - settle(lambda v: lgpa - b("xlp_b", VDD - v, -v).vgs)
    lgpr = b("xrp_a", b("xrp_a", 0.9).vgs).vgs
    nodes["y"] = VDD - settle(lambda v: lgpr - b("xrp_b", VDD - v, -v).vgs)
    x, y, lift_n, lift_p = nodes["x"], nodes["y"], nodes["lift_n"], nodes["lift_p"]
    nodes["body_n"] = x - lift_n
    nodes["body_p"] = lift_p - y

    # folding devices and cascodes
    points["M1"] = b("xm1", x)
    points["M4"] = b("xm4", VDD - y)
    points["M2"] = b("xm2p", VCM - x, -x)
    points["M3"] = b("xm3p", y - VCM, -(VDD - y))
    nodes["gn"] = x + points["M2"].vgs
    nodes["gp"] = y - points["M3"].vgs

    # auxiliary amplifier of the n cascode
    qn = settle(lambda v: b("xqn", v, -lift_n).vgs, 0.5)
    nodes["bn12"] = lift_n + qn
    an1 = settle(lambda v: nodes["bn12"] - b("xan12_p", max(nodes["gn"] - v, 0.05), -v).vgs, 0.35)
    points["M12"] = b("xan12_p", nodes["gn"] - an1, -an1)
    points["M11n"] = b("xan11_p", an1 - lift_n, nodes["body_n"])
    an13 = b("xan13_p", 0.4, -(VDD - VCM) + 0.4)
    an2 = VCM + an13.vgs
    points["M13 of A_auxn"] = b("xan13_p", an2 - nodes["gn"], -(VDD - an2))
    points["M14 of A_auxn"] = b("xan14_p", VDD - an2)

    # auxiliary amplifier of the p cascode
    qp = settle(lambda v: b("xqp", v, -(VDD - lift_p)).vgs, 0.5)
    nodes["bp13"] = lift_p - qp
    ap1 = settle(lambda v: nodes["bp13"] + b("xap13_p", max(v - nodes["gp"], 0.05), -(VDD - v)).vgs, 1.3)
    points["M13"] = b("xap13_p", ap1 - nodes["gp"], -(VDD - ap1))
    points["M14p"] = b("xap14_p", lift_p - ap1, nodes["body_p"])
    ap12 = b("xap12_p", 0.4, -0.3)
    ap2 = VCM - ap12.vgs
    points["M12 of A_auxp"] = b("xap12_p", nodes["gp"] - ap2, -ap2)
    points["M11 of A_auxp"] = b("xap11_p", ap2)

    # the same cascodes with their gates at analog ground
    an1_vcm = settle(lambda v: VCM - b("xan12_p", max(nodes["gn"] - v, 0.05), -v).vgs, 0.35)
    ap1_vcm = settle(lambda v: VCM + b("xap13_p", max(v - nodes["gp"], 0.05), -(VDD - v)).vgs, 1.3)
    nodes["M11n at vcm"] = an1_vcm - lift_n - points["M11n"].vdsat
    nodes["M14p at vcm"] = lift_p - ap1_vcm - points["M14p"].vdsat

    # lift sources
    points["n lift source"] = b("xln_s", lift_n)
    points["p lift source"] = b("xlp_s", VDD - lift_p)

    # input pairs at vcm, and at the ends of the input range, where their
    # bodies are reverse-biased by up to about 0.9 V
    points["n input"] = b("xin_n", y - 0.3, -0.3)
    points["p input"] = b("xin_p", 1.5 - x, -0.3)
    high = settle(lambda v: INPUT_HIGH - b("xin_n", max(y - v, 0.05), -v).vgs, 0.8)
    points["n input at the top"] = b("xin_n", y - high, -high)
    low = settle(lambda v: INPUT_LOW + b("xin_p", max(v - x, 0.05), -(VDD - v)).vgs, 1.1)
    points["p input at the bottom"] = b("xin_p", low - x, -(VDD - low))
    return nodes, points


# ----------------------------------------------------------------------------
# Small-signal figures
# ----------------------------------------------------------------------------

def auxiliary_gain(points, side):
    """gmb of the boost device times the output resistance of its amplifier."""
    if side == "n":
        boost, lower, upper, source = points["M11n"], points["M12"], points["M13 of A_auxn"], points["M14 of A_auxn"]
        down = lower.gm / lower.gds / boost.gds
        up = upper.gm / upper.gds / source.gds
        return boost.gmbs * (down * up / (down + up))
    boost, upper, lower, sink = points["M14p"], points["M13"], points["M12 of A_auxp"], points["M11 of A_auxp"]
    up = upper.gm / upper.gds / boost.gds
    down = lower.gm / lower.gds / sink.gds
    return boost.gmbs * (down * up / (down + up))


def output_conductance(points, m2=None, m3=None):
    """Output conductance of one side: the boosted n and p cascodes in parallel."""
    m2, m3 = m2 or points["M2"], m3 or points["M3"]
    below = points["M1"].gds + points["p input"].gds
    above = points["M4"].gds + points["n input"].gds
    boost_n = 1 + auxiliary_gain(points, "n")
    boost_p = 1 + auxiliary_gain(points, "p")
    return (m2.gds * below / ((m2.gm + m2.gmbs) * boost_n) +
            m3.gds * above / ((m3.gm + m3.gmbs) * boost_p))


def gain_db(points):
    gm = points["n input"].gm + points["p input"].gm
    return 20 * math.log10(gm / output_conductance(points))


def ugf_hz(points):
    return (points["n input"].gm + points["p input"].gm) / (2 * math.pi * CLOAD)


def pole_hz(points):
    """Non-dominant pole at X: the cascode's source against the node's capacitance.

    The tables hold gate capacitance only, so the drains of M1 and the p input
    device are taken as half their gate capacitance.
    """
    m2 = points["M2"]
    capacitance = m2.cgg + points["M1"].cgg / 2 + points["p input"].cgg / 2
    return (m2.gm + m2.gmbs) / (2 * math.pi * capacitance)


def side_conductance(tables, corner, temperature, nodes, points, out):
    """Output conductance of a side whose output sits at out."""
    x, y = nodes["x"], nodes["y"]
    m2 = bias(tables, corner, temperature, "xm2p", out - x, -x)
    m3 = bias(tables, corner, temperature, "xm3p", y - out, -(VDD - y))
    return output_conductance(points, m2, m3)


def loss_db(tables, corner, temperature, nodes, points, swing):
    """Gain loss at a differential output of swing, each side swing/2 from vcm."""
    centre = side_conductance(tables, corner, temperature, nodes, points, VCM)
    high = side_conductance(tables, corner, temperature, nodes, points, VCM + swing / 2)
    low = side_conductance(tables, corner, temperature, nodes, points, VCM - swing / 2)
    return 20 * math.log10((1 / high + 1 / low) / 2 * centre)


def predicted_swing(tables, corner, temperature, nodes, points, step=0.01):
    """Differential swing, peak to peak, at 1 dB of gain loss, or where a cascode
    reaches triode first. Any other query outside the tables fails."""
    swing = 0.0
    while True:
        trial = swing + 2 * step
        try:
            loss = loss_db(tables, corner, temperature, nodes, points, trial)
        except TriodeError:
            return swing
        if -loss >= LOSS_DB:
            return swing
        if trial >= 2 * VDD:
            raise SizingError(f"no {LOSS_DB:g} dB of gain loss within the rails at {corner} {temperature} C")
        swing = trial


# ----------------------------------------------------------------------------
# Current tally and offset budget
# ----------------------------------------------------------------------------

def supply_tally():
    """Current drawn from vdd, by group, in uA; the reference current is counted too."""
    groups = {"reference current": IBIAS}
    for entry in DEVICES:
        pins = dict(entry.pins)
        count = 2 if entry.primitive in ("pair", "mirror") else 1
        if entry.kind == "p":
            fed = pins.get("source", pins.get("s")) == "vdd"
        else:
            fed = pins.get("d") == "vdd"
        if fed:
            group = tally_group(entry.name)
            groups[group] = groups.get(group, 0.0) + count * entry.current
    return groups


def tally_group(name):
    for prefix, group in (("xm4", "folding sources M4"), ("xtail_p", "p input pair"),
                          ("xcm", "common-mode feedback"), ("xan", "auxiliary amplifiers"),
                          ("xap", "auxiliary amplifiers"), ("xrn", "replica loops"),
                          ("xrp", "replica loops"), ("xln_pair", "replica loops"),
                          ("xln_tail", "replica loops"), ("xlp_load", "replica loops"),
                          ("xln", "lift drops"), ("xlp", "lift drops"), ("xq", "cascode gate bias"),
                          ("xb_", "bias")):
        if name.startswith(prefix):
            return group
    return "other"


def offset_terms(points):
    """Input-referred sigma of each mismatch term, in volts."""
    gm_in = points["n input"].gm + points["p input"].gm

    def sigma(name):
        entry = device(name)
        return matching.sigma_vt_pair(entry.device, entry.w, entry.l, entry.nf)

    terms = {
        "n input pair":      sigma("xin_n") * points["n input"].gm / gm_in,
        "p input pair":      sigma("xin_p") * points["p input"].gm / gm_in,
        "M1 sinks":          sigma("xm1") * points["M1"].gm / gm_in,
        "M4 sources":        sigma("xm4") * points["M4"].gm / gm_in,
    }

    # an auxiliary offset moves its folding node by 1/(gmbs/gm), and the node
    # moves the folding current through the devices' output conductance
    n_input = math.hypot(sigma("xan11_p"),
                         sigma("xan14_p") * points["M14 of A_auxn"].gm / points["M11n"].gm)
    n_node = n_input * points["M11n"].gm / points["M11n"].gmbs
    terms["A_auxn"] = n_node * (points["M1"].gds + points["p input"].gds) / gm_in
    p_input = math.hypot(sigma("xap14_p"),
                         sigma("xap11_p") * points["M11 of A_auxp"].gm / points["M14p"].gm)
    p_node = p_input * points["M14p"].gm / points["M14p"].gmbs
    terms["A_auxp"] = p_node * (points["M4"].gds + points["n input"].gds) / gm_in
    return terms


# ----------------------------------------------------------------------------
# Specification and pending rows
# ----------------------------------------------------------------------------

def read_limits(path):
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SizingError(f"the limits file {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"the limits file {path} is garbled: {error}") from None
    rows = {spec.get("name"): spec for spec in table.get("spec", []) if not spec.get("stretch")}
    wanted = ("dc_gain", "unity_gain_frequency", "supply_current", "output_swing",
              "junction_forward_bias", "input_offset")
    if missing := [name for name in wanted if name not in rows]:
        raise SizingError(f"the limits file {path} lacks the row {', '.join(missing)}")
    return rows


def read_pending(path):
    """Rows of the OTA's schematic, and design rules, that the pending list holds open."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SizingError(f"the pending list {path} is missing") from None
    rows = set()
    for line in text.splitlines():
        key = line.split("#")[0].split()
        if key and key[0].startswith("ota:spec:"):
            rows.add(key[0][len("ota:spec:"):].removesuffix("/schematic"))
        elif key and key[0].startswith("gribo:design:"):
            rows.add(key[0][len("gribo:design:"):])
    return rows


def bound(rows, name, key):
    value = rows[name].get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise SizingError(f"the row {name} has no number for {key}")
    return float(value)


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Result:
    points:  dict
    tally:   dict
    offset:  dict
    misses:  list
    known:   list


def evaluate(tables, rows, pending):
    """Every figure at the nine points, and every row that the sizing misses."""
    results, misses, known = {}, [], []
    for corner, temperature in POINTS:
        nodes, points = operating_point(tables, corner, temperature)
        figures = {
            "gain_db":   gain_db(points),
            "ugf_mhz":   ugf_hz(points) / 1e6,
            "pole_mhz":  pole_hz(points) / 1e6,
            "loss_db":   loss_db(tables, corner, temperature, nodes, points, 2 * SWING_SIDE),
            "swing_v":   predicted_swing(tables, corner, temperature, nodes, points),
        }
        results[(corner, temperature)] = (nodes, points, figures)

    tally = supply_tally()
    _, typical, _ = results[("tt", 27)]
    offset = offset_terms(typical)

    def check(row, text):
        (known if row in pending else misses).append(f"{row}: {text}")

    where = lambda point: f"{point[0]} {point[1]} C"
    for point, (nodes, points, figures) in results.items():
        for name in ("M1", "M4"):
            if points[name].margin < MARGIN_M1:
                misses.append(f"margin of {name}: {points[name].margin * 1e3:.0f} mV above saturation at "
                              f"{where(point)}, under {MARGIN_M1 * 1e3:.0f} mV")
        if figures["gain_db"] < bound(rows, "dc_gain", "min"):
            check("dc_gain", f"{figures['gain_db']:.1f} dB predicted at {where(point)}")
        if figures["ugf_mhz"] < bound(rows, "unity_gain_frequency", "min"):
            check("unity_gain_frequency", f"{figures['ugf_mhz']:.1f} MHz at {where(point)}")
        if figures["swing_v"] < bound(rows, "output_swing", "min"):
            check("output_swing", f"{figures['swing_v']:.2f} V predicted at {where(point)}")
        forward = max(nodes["body_n"], nodes["body_p"]) * 1e3
        if forward > bound(rows, "junction_forward_bias", "max"):
            check("junction_forward_bias", f"{forward:.0f} mV at {where(point)}")

    total = sum(tally.values())
    if total > bound(rows, "supply_current", "max"):
        check("supply_current", f"{total:.0f} uA in the tally")
    three_sigma = SIGMAS * math.sqrt(sum(value ** 2 for value in offset.values()))
    if three_sigma > bound(rows, "input_offset", "max") * 1e-3:
        check("input_offset", f"{three_sigma * 1e3:.2f} mV 3 sigma at tt 27 C")
    auxiliary = SIGMAS * math.hypot(offset["A_auxn"], offset["A_auxp"])
    if auxiliary > AUX_OFFSET:
        check("auxiliary_offset", f"{auxiliary * 1e3:.2f} mV 3 sigma at tt 27 C, over {AUX_OFFSET * 1e3:.1f} mV")
    return Result(results, tally, offset, misses, known)


def sizes_text():
    lines = ["# " + "-" * 76,
             "# ota.sizes.toml : sizes of every matched set of gribo_ota",
             "# " + "-" * 76,
             f"# Generated by {GENERATOR} from src/gribo/ota.py. Do not edit: change the",
             "# circuit there and run the sizing again. W is the total width over nf",
             "# fingers, in um, as in layout/sizes.toml.", ""]
    for entry in DEVICES:
        lines += [f"[{entry.name}]",
                  f'primitive = "{entry.primitive}"',
                  f'device    = "{entry.device}"',
                  f"w         = {number_text(entry.w)}",
                  f"l         = {number_text(entry.l)}",
                  f"nf        = {entry.nf}"]
        if entry.primitive in ("pair", "mirror"):
            lines.append("rows      = 1")
        if entry.primitive == "mirror":
            lines.append("ratio     = 1")
        if entry.primitive == "isolated_well":
            lines.append(f'kind      = "{entry.kind}"')
        lines.append("")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(result):
    lines = []
    add = lines.append

    add("Margins above saturation, V_DS, V_DS,sat and forward body bias in mV")
    names = ("M1", "M4", "M11n", "M14p", "M12", "M13", "n lift source", "p lift source")
    add(f"{'point':<10}" + "".join(f"{name:>24}" for name in names))
    for (corner, temperature), (nodes, points, _) in result.points.items():
        cells = []
        for name in names:
            point = points[name]
            cells.append(f"{point.margin * 1e3:5.0f} ({point.vds * 1e3:4.0f}/{point.vdsat * 1e3:3.0f}/{point.body * 1e3:+4.0f})")
        add(f"{corner} {temperature:>4} C" + "".join(f"{cell:>24}" for cell in cells))

    add("")
    add("Nodes in V, and M11n and M14p margins with the cascode gates at vcm, in mV")
    for (corner, temperature), (nodes, points, _) in result.points.items():
        add(f"{corner} {temperature:>4} C  X {nodes['x']:.3f}  Y {nodes['y']:.3f}  lift_n {nodes['lift_n']:.3f}  "
            f"lift_p {nodes['lift_p']:.3f}  body n {nodes['body_n'] * 1e3:.0f}  p {nodes['body_p'] * 1e3:.0f}  "
            f"M11n at vcm {nodes['M11n at vcm'] * 1e3:.0f}  M14p at vcm {nodes['M14p at vcm'] * 1e3:.0f}  "
            f"input bodies at the range ends n {points['n input at the top'].body * 1e3:.0f}  "
            f"p {points['p input at the bottom'].body * 1e3:.0f}")

    add("")
    add("Predicted figures")
    add(f"{'point':<10}{'gain dB':>10}{'UGF MHz':>10}{'pole MHz':>10}{'loss dB':>10}{'swing V':>10}")
    for (corner, temperature), (_, _, figures) in result.points.items():
        add(f"{corner} {temperature:>4} C{figures['gain_db']:10.1f}{figures['ugf_mhz']:10.1f}"
            f"{figures['pole_mhz']:10.0f}{figures['loss_db']:10.2f}{figures['swing_v']:10.2f}")

    add("")
    add("Supply current in uA")
    for group, current in result.tally.items():
        add(f"  {group:<26}{current:8.1f}")
    add(f"  {'total':<26}{sum(result.tally.values()):8.1f}")

    add("")
    add("Offset budget at tt 27 C, input-referred 3 sigma in mV")
    for term, value in result.offset.items():
        add(f"  {term:<26}{SIGMAS * value * 1e3:8.3f}")
    add(f"  {'total':<26}{SIGMAS * math.sqrt(sum(v ** 2 for v in result.offset.values())) * 1e3:8.3f}")

    for text in result.known:
        add(f"known miss (signoff/pending): {text}")
    for text in result.misses:
        add(f"miss: {text}")
    return "\n".join(lines)


def summary(result):
    """Every printed figure, for the datasheet's tables."""
    points = {}
    for (corner, temperature), (nodes, devices, figures) in result.points.items():
        points[f"{corner} {temperature}"] = {
            "nodes":   nodes,
            "devices": {name: dataclasses.asdict(point) | {"margin": point.margin}
                        for name, point in devices.items()},
            "figures": figures,
        }
    return {"points":  points,
            "tally":   result.tally,
            "offset":  {term: SIGMAS * value for term, value in result.offset.items()},
            "sizes":   [{"name": entry.name, "role": entry.role, "primitive": entry.primitive,
                         "device": entry.device, "w": entry.w, "l": entry.l, "nf": entry.nf,
                         "current": entry.current, "density": entry.density} for entry in DEVICES],
            "known":   result.known,
            "misses":  result.misses}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gribo size", description="Size the OTA from the gm/ID tables.")
    parser.add_argument("block",     choices=["ota"])
    parser.add_argument("--tables",  default="build/gmid",                type=Path)
    parser.add_argument("--limits",  default="signoff/ota.limits.toml",   type=Path)
    parser.add_argument("--pending", default="signoff/pending",           type=Path)
    parser.add_argument("--out",     default="design/ota.sizes.toml",     type=Path)
    parser.add_argument("--json",    default=None,                        type=Path,
                        help="also write every figure to this file")
    try:
        options = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else 2

    try:
        rows = read_limits(options.limits)
        pending = read_pending(options.pending)
        result = evaluate(Tables(options.tables), rows, pending)
    except (SizingError, TableError, matching.MatchingError) as error:
        print(f"gribo size: {error}", file=sys.stderr)
        return 1
    print(report(result))
    if options.json:
        options.json.parent.mkdir(parents=True, exist_ok=True)
        options.json.write_text(json.dumps(summary(result), indent=1))
    if result.misses:
        print(f"gribo size: {CELL} misses {len(result.misses)} rule(s) or row(s)", file=sys.stderr)
        return 1
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(sizes_text())
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
