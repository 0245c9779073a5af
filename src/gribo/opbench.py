# ----------------------------------------------------------------------------
# opbench.py : op bench of gribo_ota with junction and headroom figures
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .spicenet import Netlist, NetlistError

# ----------------------------------------------------------------------------
# Cell, nets and files
# ----------------------------------------------------------------------------

CELL           = "gribo_ota"
N_BOOST_BODIES = ("xp", "xn")
P_BOOST_BODIES = ("yp", "yn")
SCRIPT_FIGURES = ("vbs_forward_mv", "boost_n_vbs_mv", "boost_p_vsb_mv", "headroom_mv")
ENVIRONMENT    = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")

DECK_NAME = "opbench.sp"
RAW_NAME  = "opbench.raw"
LOG_NAME  = "ngspice.log"

SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")

FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
FAULT  = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no simulations run|"
                    r"timestep too small|unable to open|undefined parameter|no such vector|"
                    r"could not find a valid modelname|too (few|many) parameters", re.I | re.M)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

def base_net(net):
    """The net that a piece belongs to: an rc extraction names pieces NET__*."""
    return net.split("__", 1)[0] or net


def same_net(first, second):
    """Equal nets, read the same in a flattened schematic (x1.n) and an extraction (x1_n)."""
    return base_net(first).replace(".", "_") == base_net(second).replace(".", "_")


def is_diode(device):
    """A gate on either diffusion net, because an extraction names drain and source of a
    finger as it finds them."""
    return same_net(device.gate, device.drain) or same_net(device.gate, device.source)


def is_shorted(device):
    return same_net(device.drain, device.source)


def is_dummy(device):
    """Drain, gate and source on one net, as the dummies at the ends of a row are drawn."""
    return is_shorted(device) and same_net(device.gate, device.drain)


def is_capacitor(device):
    """A MOS capacitor: drain and source on one net and the gate on another."""
    return is_shorted(device) and not same_net(device.gate, device.drain)


def parse_exempt(text):
    """(drain net, source net) of an exemption written D:S."""
    parts = text.lower().split(":")
    if len(parts) != 2 or not all(part.strip() for part in parts):
        raise BenchError(f"exemption {text!r} is not DRAIN:SOURCE")
    return parts[0].strip(), parts[1].strip()


def merged_count(devices):
    """Devices left once parallel ones are merged and shorted dummies dropped, as LVS counts
    them; an extraction has one device a finger and dummies that the schematic does not.
    A MOS capacitor is counted."""
    keys = set()
    for device in devices:
        if is_dummy(device):
            continue
        ends = tuple(sorted(base_net(net).replace(".", "_") for net in (device.drain, device.source)))
        keys.add((device.kind, device.model, base_net(device.gate).replace(".", "_"),
                  base_net(device.body).replace(".", "_"), ends))
    return len(keys)


# ----------------------------------------------------------------------------
# Junction figures
# ----------------------------------------------------------------------------

def voltage(volts, net, device):
    if net not in volts:
        raise BenchError(f"no voltage of net {net} of device {device.name}")
    value = volts[net]
    if not math.isfinite(value):
        raise BenchError(f"voltage of net {net} of device {device.name} is not a number")
    return value


def forward_bias_mv(device, volts):
    """The larger forward bias of the body against either diffusion, in mV, signed: body
    above drain or source for an nfet, drain or source above the well for a pfet."""
    drain  = voltage(volts, device.drain, device)
    source = voltage(volts, device.source, device)
    body   = voltage(volts, device.body, device)
    if device.kind == "n":
        return 1e3 * (body - min(drain, source))
    if device.kind == "p":
        return 1e3 * (max(drain, source) - body)
    raise BenchError(f"device {device.name} is of kind {device.kind!r}, neither n nor p")


def largest_forward_bias(devices, volts):
    """(device, mV) of the device with the largest forward bias, the first of a tie. A
    reverse-biased junction is forward-biased by 0 mV, so the figure never reads negative."""
    if not devices:
        raise BenchError("no MOS device to judge")
    biases = [(device, forward_bias_mv(device, volts)) for device in devices]
    device, largest = max(biases, key=lambda pair: pair[1])
    return device, max(largest, 0.0)


def boost_biases(devices, volts):
    """([(device, V_BS in mV)] of the n boost devices, [(device, V_SB in mV)] of the p boost
    devices), found by body net; source is the lower diffusion of an nfet, the higher of a pfet."""
    n_side = [(device, forward_bias_mv(device, volts)) for device in devices
              if device.kind == "n" and not is_shorted(device)
              and any(same_net(device.body, net) for net in N_BOOST_BODIES)]
    p_side = [(device, forward_bias_mv(device, volts)) for device in devices
              if device.kind == "p" and not is_shorted(device)
              and any(same_net(device.body, net) for net in P_BOOST_BODIES)]
    if not n_side:
        raise BenchError(f"no nfet with its body on {' or '.join(N_BOOST_BODIES)}: no n boost device found")
    if not p_side:
        raise BenchError(f"no pfet with its body on {' or '.join(P_BOOST_BODIES)}: no p boost device found")
    return n_side, p_side


# ----------------------------------------------------------------------------
# Headroom
# ----------------------------------------------------------------------------

def exempted(device, pair):
    """Whether the device lies between the nets of an exemption, either way round."""
    drain, source = pair
    return (same_net(device.drain, drain) and same_net(device.source, source)
            or same_net(device.drain, source) and same_net(device.source, drain))


def stack_devices(devices, exempt=()):
    """(devices judged for headroom, [(device, reason)] left out). Diode-connected devices,
    shorted dummies, MOS capacitors and exempted devices are left out; an exemption that
    matches no device fails."""
    judged, left_out = [], []
    used = set()
    for device in devices:
        matches = [pair for pair in exempt if exempted(device, pair)]
        if matches:
            used.update(matches)
            left_out.append((device, f"exempted {matches[0][0]}:{matches[0][1]}"))
        elif is_diode(device):
            left_out.append((device, "diode-connected"))
        elif is_capacitor(device):
            left_out.append((device, "MOS capacitor"))
        else:
            judged.append(device)
    if unused := [pair for pair in exempt if pair not in used]:
        raise BenchError(f"exemption {unused[0][0]}:{unused[0][1]} matches no device's drain and source")
    if not judged:
        raise BenchError("no device is left to judge for headroom")
    return judged, left_out


def headroom(device, vds, vdsat):
    """|V_DS| - |V_DS,sat| of one device in mV."""
    for name, table in (("V_DS", vds), ("V_DS,sat", vdsat)):
        if device.name not in table:
            raise BenchError(f"no {name} of device {device.name}")
        if not math.isfinite(table[device.name]):
            raise BenchError(f"{name} of device {device.name} is not a number")
    return 1e3 * (abs(vds[device.name]) - abs(vdsat[device.name]))


def least_headroom(devices, vds, vdsat):
    """(device, mV) of the device with the least headroom, the first of a tie."""
    if not devices:
        raise BenchError("no device to judge for headroom")
    margins = [(device, headroom(device, vds, vdsat)) for device in devices]
    return min(margins, key=lambda pair: pair[1])


# ----------------------------------------------------------------------------
# ngspice log and raw file
# ----------------------------------------------------------------------------

def log_faults(text):
    return [line.strip() for line in text.splitlines() if FAULT.search(line)]


def deck_figures(text):
    """[(name, value text)] of every 'name = number' line of an ngspice log, in order."""
    figures = []
    for line in text.splitlines():
        match = FIGURE.fullmatch(line)
        if not match:
            continue
        name, value = match[1], match[2]
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise BenchError(f"figure {name} is not a number: {line.strip()!r}")
        figures.append((name, value))
    if not figures:
        raise BenchError("the deck printed no figure 'name = number'")
    if clashes := [name for name, _ in figures if name in SCRIPT_FIGURES]:
        raise BenchError(f"the deck prints {clashes[0]}, which this script computes")
    return figures


def read_raw(path):
    """{vector: value} of an ngspice ASCII raw file of one real point; voltages lose their v()."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    lines = text.splitlines()
    try:
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except ValueError:
        raise BenchError(f"{path}: no Variables or Values section") from None
    fields = dict(line.split(":", 1) for line in lines[:start] if ":" in line)
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"].strip()
    except (KeyError, ValueError):
        raise BenchError(f"{path}: garbled header") from None
    if flags != "real" or points != 1:
        raise BenchError(f"{path}: {points} points of flags {flags!r}, not one real point")

    names = []
    for line in lines[start + 1:values_at]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise BenchError(f"{path}: garbled variable line {line.strip()!r}")
        name = words[1].lower()
        if words[2] == "voltage" and name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    if len(names) != count:
        raise BenchError(f"{path}: {len(names)} variables, not {count}")

    words = " ".join(lines[values_at + 1:]).split()
    if len(words) != count + 1 or words[0] != "0":
        raise BenchError(f"{path}: {len(words) - 1} values for {count} variables")
    vectors = {}
    for name, word in zip(names, words[1:]):
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"{path}: value {word!r} of {name} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}: value of {name} is not finite")
        vectors[name] = value
    return vectors


# ----------------------------------------------------------------------------
# Names in the simulation
# ----------------------------------------------------------------------------

def vector_stem(instance, device):
    """ngspice's name of a device's MOS element: m.xdut.xm1.xm1a.msky130_fd_pr__nfet_01v8
    for a kit device, m.xdut.xm1.m5 for an M line."""
    path = (instance.name,) + device.path
    if device.kit:
        path += (f"m{device.model}",)
    return "m." + ".".join(path)


def node_of(instance, ports, net):
    """The bench's node of a net of the cell."""
    if net in ports:
        return instance.nets[ports.index(net)]
    if net == "0":
        return "0"
    return f"{instance.name}.{net}"


def cell_voltages(devices, instance, ports, vectors):
    """{net: volts} of every net on a device terminal."""
    volts = {}
    for device in devices:
        for net in (device.drain, device.gate, device.source, device.body):
            node = node_of(instance, ports, net)
            if node in ("0", "gnd"):
                volts[net] = 0.0
            elif node in vectors:
                volts[net] = vectors[node]
            else:
                raise BenchError(f"no voltage of node {node} (net {net} of device {device.name}) in the raw file")
    return volts


def device_parameters(devices, instance, vectors, name):
    """{device name: value} of one saved parameter of every device."""
    values = {}
    for device in devices:
        key = f"@{vector_stem(instance, device)}[{name}]"
        if key not in vectors:
            raise BenchError(f"no {name} of device {device.name} ({key}) in the raw file")
        values[device.name] = vectors[key]
    return values


# ----------------------------------------------------------------------------
# Deck and run
# ----------------------------------------------------------------------------

def deck_text(header, netlist, bench, saved):
    """The bench with the header and cells before it and the saves around it."""
    lines = ["* gribo.opbench : benches/op.sp with the junction and headroom saves",
             f".include {header}",
             f".include {netlist}",
             "",
             ".control",
             "set num_threads = 1",
             "set filetype = ascii",
             "save all"]
    lines += [f"save {vector}" for vector in saved]
    lines += [".endc",
              "",
              f".include {bench}",
              "",
              ".control",
              f"write {RAW_NAME}",
              ".endc",
              "",
              ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, text):
    """One single-threaded batch run in folder; the log, which must hold no fault."""
    program = shutil.which("ngspice")
    if program is None:
        raise BenchError("ngspice is not on PATH")
    folder = Path(folder)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / DECK_NAME).write_text(text)
    raw = folder / RAW_NAME
    if raw.exists():
        raw.unlink()

    # ngspice reads .spiceinit from SPICE_USERINIT_DIR
    environment = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    try:
        done = subprocess.run([program, "-b", DECK_NAME], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        raise BenchError(f"ngspice could not be started: {error}") from None
    log = folder / LOG_NAME
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {log}")
    if faults := log_faults(done.stdout):
        raise BenchError(f"ngspice reported {faults[0]!r}; see {log}")
    return done.stdout


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def environment_paths():
    paths = {}
    for name in ENVIRONMENT:
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set; signoff sets it for a command bench")
        if not Path(value).exists():
            raise BenchError(f"{name} names {value}, which does not exist")
        paths[name] = Path(value).resolve()
    return paths


def the_instance(bench):
    instances = bench.instances(CELL)
    if len(instances) != 1:
        raise BenchError(f"{bench.source}: {len(instances)} instances of {CELL}, not 1")
    return instances[0]


def note(text):
    print(f"opbench: {text}", file=sys.stderr)


def run(deck, devices_expected, exempt):
    """Every figure as (name, value text), in the order printed."""
    paths = environment_paths()
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"the bench deck {deck} is missing")

    # cell and bench
    netlist = Netlist.read(paths["SIGNOFF_NETLIST"])
    devices = netlist.flatten(CELL)
    if not devices:
        raise BenchError(f"no MOS device in {CELL} of {paths['SIGNOFF_NETLIST']}")
    count = merged_count(devices)
    note(f"{len(devices)} MOS devices in {CELL}, {count} once parallel devices are merged "
         f"and shorted dummies dropped")
    if count != devices_expected:
        raise BenchError(f"{count} MOS devices in {CELL}, not the {devices_expected} of --devices")
    judged, left_out = stack_devices(devices, exempt)
    for device, reason in left_out:
        note(f"headroom leaves out {device.name} ({reason})")
    instance = the_instance(Netlist.read(deck, deck=True))
    ports = netlist.subcircuits[CELL].ports
    if len(instance.nets) != len(ports):
        raise BenchError(f"{instance.line.where()}: {len(instance.nets)} nets for {CELL}, "
                         f"which has {len(ports)} ports")

    # simulation
    saved = [f"@{vector_stem(instance, device)}[{name}]" for device in devices for name in ("vds", "vdsat")]
    folder = paths["SIGNOFF_DIR"]
    log = run_ngspice(folder, deck_text(paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"],
                                        deck.resolve(), saved))
    figures = deck_figures(log)
    vectors = read_raw(folder / RAW_NAME)
    volts = cell_voltages(devices, instance, ports, vectors)
    vds = device_parameters(devices, instance, vectors, "vds")
    vdsat = device_parameters(devices, instance, vectors, "vdsat")

    # junctions
    device, forward = largest_forward_bias(devices, volts)
    note(f"vbs_forward_mv set by {device.name} ({device.kind}fet, body {device.body}, "
         f"drain {device.drain}, source {device.source})")
    figures.append(("vbs_forward_mv", f"{forward:.3f}"))
    n_side, p_side = boost_biases(devices, volts)
    figures += [("boost_n_vbs_mv", f"{value:.3f}") for _, value in n_side]
    figures += [("boost_p_vsb_mv", f"{value:.3f}") for _, value in p_side]
    for label, side in (("n boost", n_side), ("p boost", p_side)):
        note(f"{label} devices in order: {', '.join(device.name for device, _ in side)}")

    # headroom
    device, margin = least_headroom(judged, vds, vdsat)
    note(f"headroom_mv set by {device.name} (|V_DS| {1e3 * abs(vds[device.name]):.1f} mV, "
         f"|V_DS,sat| {1e3 * abs(vdsat[device.name]):.1f} mV)")
    figures.append(("headroom_mv", f"{margin:.3f}"))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gribo.opbench",
                                     description=f"op bench of {CELL} for signoff")
    parser.add_argument("deck", help="the bench deck, benches/op.sp")
    parser.add_argument("--devices", type=int, required=True,
                        help="MOS devices of the schematic, parallel ones merged")
    parser.add_argument("--exempt", action="append", default=[], metavar="D:S",
                        help="drain and source nets of devices meant to work in triode")
    args = parser.parse_args(argv)
    try:
        if args.devices < 1:
            raise BenchError("--devices must be at least 1")
        exempt = [parse_exempt(text) for text in args.exempt]
        figures = run(args.deck, args.devices, exempt)
    except (BenchError, NetlistError) as error:
        print(f"opbench: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
