# ----------------------------------------------------------------------------
# ota.py : circuit of the gain-boosted folded-cascode OTA
# ----------------------------------------------------------------------------

from __future__ import annotations

import dataclasses

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

CELL  = "gribo_ota"
PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "ibias", "vcm")

# reference current into ibias, in uA
IBIAS = 10.0

# width of one finger, as in the gm/ID tables
FINGER = 2.0

# symbol of each primitive by kind of channel
SYMBOLS = {
    ("pair",          "n"): "pair",
    ("pair",          "p"): "pair_pfet",
    ("mirror",        "n"): "mirror",
    ("mirror",        "p"): "mirror_pfet",
    ("guard_ring",    "n"): "guard",
    ("guard_ring",    "p"): "guard_pfet",
    ("isolated_well", "n"): "tub_n",
    ("isolated_well", "p"): "tub_p",
}

KIND = {"nfet_01v8": "n", "nfet_01v8_lvt": "n", "pfet_01v8": "p", "pfet_01v8_lvt": "p"}


@dataclasses.dataclass(frozen=True)
class Device:
    """One matched set: a primitive instance, its role, bias and pins."""
    name:      str
    primitive: str
    device:    str
    l:         float
    current:   float          # uA in each device of the set
    density:   float          # uA per um of width
    pins:      tuple
    role:      str = ""
    finger:    float = FINGER  # um
    width:     float = 0.0     # um, drawn as given where no current sets it

    @property
    def kind(self) -> str:
        return KIND[self.device]

    @property
    def symbol(self) -> str:
        return SYMBOLS[(self.primitive, self.kind)]

    @property
    def w(self) -> float:
        if self.width:
            return self.width
        return round(self.current / self.density, 2)

    @property
    def nf(self) -> int:
        return max(1, round(self.w / self.finger))

    def pin(self, name: str) -> str:
        return dict(self.pins)[name]


def pair(name, device, l, current, density, inp, inn, outp, outn, source, body, role=""):
    pins = (("inp", inp), ("inn", inn), ("outp", outp), ("outn", outn), ("source", source), ("body", body))
    return Device(name, "pair", device, l, current, density, pins, role)


def single(name, device, l, current, density, d, g, s, body, role="", finger=FINGER):
    pins = (("d", d), ("g", g), ("s", s), ("body", body))
    return Device(name, "guard_ring", device, l, current, density, pins, role, finger)


def mirror(name, device, l, current, density, into, out, source, body, role=""):
    pins = (("in", into), ("out", out), ("source", source), ("body", body))
    return Device(name, "mirror", device, l, current, density, pins, role)


def capacitor(name, device, w, l, node, rail, role=""):
    """A MOS capacitor: its gate on node, and drain, source and body on rail."""
    pins = (("d", rail), ("g", node), ("s", rail), ("body", rail))
    return Device(name, "guard_ring", device, l, 0.0, 0.0, pins, role, width=w)


def tub(name, device, l, current, density, d, g, s, body, role=""):
    if KIND[device] == "n":
        pins = (("d", d), ("g", g), ("s", s), ("body", body), ("tub", "vdd"), ("sub", "vss"))
    else:
        pins = (("d", d), ("g", g), ("s", s), ("body", body), ("sub", "vss"))
    return Device(name, "isolated_well", device, l, current, density, pins, role)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Currents are per device at the operating point; densities set each device's
# inversion level, and the gm/ID tables give its gm/I_D, V_GS and V_DS,sat.
# The gate of M2 is the only high-impedance node of the loop of A_auxn, so the
# loop is compensated there by an nfet_01v8_lvt capacitor to vss, which puts
# its crossing below the main loop's. The capacitor's gate sits near 0.9 V, in
# strong inversion at every corner.
# Net names follow the datasheet: x and y are the folding nodes, lift_n and
# lift_p the shared sources of the boost devices, ref_n and ref_p the replica
# loops' targets, vnrepl and vprepl the boost devices' gate bias.

N, NL, P, PL = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"


def auxiliary(side, x, y, gn, gp):
    """The n and p auxiliary amplifiers of one side (Figure 5 of the first document)."""
    return [
        tub(f"xan11_{side}",    NL, 0.5, 6, 0.09375,    f"an1_{side}", "vnrepl", "lift_n", x,   "M11n, n boost device"),
        single(f"xan12_{side}", NL, 0.5, 6, 1.5,    gn, "bn12", f"an1_{side}", "vss",      "M12, n cascode of A_auxn"),
        single(f"xan13_{side}", PL, 0.5, 6, 0.75,   gn, "vcm", f"an2_{side}", "vdd",       "M13, p cascode of A_auxn"),
        single(f"xan14_{side}", P,  2.0, 6, 0.25,   f"an2_{side}", "pbiasl", "vdd", "vdd",  "M14, source of A_auxn"),
        capacitor(f"xanc_{side}", NL, 8.0, 2.0, gn, "vss",                                "compensation of A_auxn"),
        tub(f"xap14_{side}",    PL, 0.5, 6, 0.09375, f"ap1_{side}", "vprepl", "lift_p", y,   "M14p, p boost device"),
        single(f"xap13_{side}", PL, 0.5, 6, 0.1875, gp, "bp13", f"ap1_{side}", "vdd",      "M13, p cascode of A_auxp"),
        single(f"xap12_{side}", NL, 0.5, 6, 1.5,    gp, "vcm", f"ap2_{side}", "vss",       "M12, n cascode of A_auxp"),
        single(f"xap11_{side}", N,  2.0, 6, 0.5,    f"ap2_{side}", "nbias", "vss", "vss",  "M11, sink of A_auxp"),
    ]


DEVICES = (
    # bias
    single("xb_n",      N,  1.0, 10, 1.0,   "ibias", "ibias", "vss", "vss",   "reference diode"),
    single("xb_psink",  N,  1.0, 10, 1.0,   "pbias", "ibias", "vss", "vss",   "p reference current"),
    single("xb_p",      P,  1.0, 10, 0.5,   "pbias", "pbias", "vdd", "vdd",   "p reference diode"),
    single("xb_nsrc",   P,  1.0, 10, 0.5,   "nbias", "pbias", "vdd", "vdd",   "long n reference current"),
    single("xb_nl",     N,  2.0, 10, 0.5,   "nbias", "nbias", "vss", "vss",   "long n reference diode"),
    single("xb_plsnk",  N,  2.0, 5, 0.5,    "pbiasl", "nbias", "vss", "vss",  "long p reference current"),
    single("xb_pl",     P,  2.0, 5, 0.25,   "pbiasl", "pbiasl", "vdd", "vdd", "long p reference diode"),

    # input pairs and tails
    pair("xin_n",       NL, 1.0, 20, 1.25,   "inp", "inn", "yn", "yp", "tn", "vss", "n input pair"),
    single("xtail_n",   N,  1.0, 40, 1.0,   "tn", "ibias", "vss", "vss",      "n pair tail"),
    pair("xin_p",       PL, 1.0, 20, 0.3125, "inp", "inn", "xn", "xp", "tp", "vdd", "p input pair"),
    single("xtail_p",   P,  1.0, 40, 0.5,   "tp", "pbias", "vdd", "vdd",      "p pair tail"),

    # folded cascode
    pair("xm1",         N,  2.0, 40, 0.5,   "nbias", "nbias", "xp", "xn", "vss", "vss", "M1, n folding sinks"),
    single("xm2p",      NL, 0.5, 20, 1.0,   "outp", "gnp", "xp", "vss",       "M2, n cascode"),
    single("xm2n",      NL, 0.5, 20, 1.0,   "outn", "gnn", "xn", "vss",       "M2, n cascode"),
    single("xm3p",      PL, 1.0, 20, 1 / 6, "outp", "gpp", "yp", "vdd",       "M3, p cascode", 10),
    single("xm3n",      PL, 1.0, 20, 1 / 6, "outn", "gpn", "yn", "vdd",       "M3, p cascode", 10),
    pair("xm4",         P,  2.0, 40, 0.25,   "cmfb", "cmfb", "yp", "yn", "vdd", "vdd", "M4, p folding sources"),

    # common-mode feedback: two sense pairs, all of M4 under feedback
    pair("xcm_a",       NL, 0.5, 5, 1.25,   "outp", "vcm", "cmd", "cmfb", "ca", "vss", "sense pair of outp"),
    pair("xcm_b",       NL, 0.5, 5, 1.25,   "outn", "vcm", "cmd", "cmfb", "cb", "vss", "sense pair of outn"),
    single("xcm_ta",    N,  1.0, 10, 1.0,   "ca", "ibias", "vss", "vss",      "sense tail"),
    single("xcm_tb",    N,  1.0, 10, 1.0,   "cb", "ibias", "vss", "vss",      "sense tail"),
    single("xcm_d",     P,  2.0, 10, 0.25,   "cmfb", "cmfb", "vdd", "vdd",     "feedback diode"),
    single("xcm_e",     P,  2.0, 10, 0.25,   "cmd", "cmd", "vdd", "vdd",       "balancing diode"),

    # auxiliary amplifiers of both sides and of the replicas
    *auxiliary("p", "xp", "yp", "gnp", "gpp"),
    *auxiliary("n", "xn", "yn", "gnn", "gpn"),
    *auxiliary("r", "xr", "yr", "gnr", "gpr"),

    # n replica loop
    single("xrn1",      N,  2.0, 10, 0.5,   "xr", "nbias", "vss", "vss",      "replica of M1"),
    single("xrn2",      NL, 0.5, 10, 1.0,   "vdd", "gnr", "xr", "vss",        "replica of M2"),
    pair("xln_pair",    P,  1.0, 5, 0.625,  "xr", "ref_n", "lna", "vnrepl", "lnt", "vdd", "n loop amplifier pair"),
    single("xln_tail",  P,  1.0, 10, 0.5,   "lnt", "pbias", "vdd", "vdd",     "n loop amplifier tail"),
    mirror("xln_load",  N,  1.0, 5, 1.25,   "lna", "vnrepl", "vss", "vss",    "n loop amplifier load"),

    # p replica loop
    single("xrp4",      P,  2.0, 10, 0.25,   "yr", "cmfb", "vdd", "vdd",       "replica of M4"),
    single("xrp3",      PL, 1.0, 10, 1 / 6, "vss", "gpr", "yr", "vdd",        "replica of M3", 10),
    pair("xlp_pair",    N,  1.0, 5, 1.25,   "yr", "ref_p", "lpa", "vprepl", "lpt", "vss", "p loop amplifier pair"),
    single("xlp_tail",  N,  1.0, 10, 1.0,   "lpt", "ibias", "vss", "vss",     "p loop amplifier tail"),
    mirror("xlp_load",  PL, 1.0, 5, 0.5,    "lpa", "vprepl", "vdd", "vdd",    "p loop amplifier load"),

    # n lift and replica target: lift_n = V_GS(ln_a) - V_GS(ln_b)
    single("xln_asrc",  P,  1.0, 8, 0.5,    "lga", "pbias", "vdd", "vdd",     "n lift diode source"),
    single("xln_a",     N,  1.0, 8, 6.0,    "lga", "lga", "vss", "vss",       "n lift diode"),
    single("xln_b",     N,  1.0, 6, 0.25,   "vdd", "lga", "lift_n", "vss",    "n lift follower"),
    single("xln_s",     N,  1.0, 28, 1.0,   "lift_n", "ibias", "vss", "vss",  "n lift source"),
    single("xrn_asrc",  P,  1.0, 8, 0.5,    "lgr", "pbias", "vdd", "vdd",     "n target diode source"),
    single("xrn_a",     N,  1.0, 8, 13.0,   "lgr", "lgr", "vss", "vss",       "n target diode"),
    single("xrn_b",     N,  1.0, 6, 0.25,   "vdd", "lgr", "ref_n", "vss",     "n target follower"),
    single("xrn_s",     N,  1.0, 6, 1.0,    "ref_n", "ibias", "vss", "vss",   "n target source"),

    # p lift and replica target: vdd - lift_p = V_SG(lp_a) - V_SG(lp_b)
    single("xlp_asnk",  N,  1.0, 6, 1.0,    "lgpa", "ibias", "vss", "vss",    "p lift diode sink"),
    single("xlp_a",     P,  1.0, 6, 2.3,    "lgpa", "lgpa", "vdd", "vdd",     "p lift diode"),
    single("xlp_b",     P,  1.0, 6, 0.2,    "vss", "lgpa", "lift_p", "vdd",   "p lift follower"),
    single("xlp_s",     P,  1.0, 28, 0.5,   "lift_p", "pbias", "vdd", "vdd",  "p lift source"),
    single("xrp_asnk",  N,  1.0, 6, 1.0,    "lgpr", "ibias", "vss", "vss",    "p target diode sink"),
    single("xrp_a",     P,  1.0, 6, 7.5,    "lgpr", "lgpr", "vdd", "vdd",     "p target diode"),
    single("xrp_b",     P,  1.0, 6, 0.2,    "vss", "lgpr", "ref_p", "vdd",    "p target follower"),
    single("xrp_s",     P,  1.0, 6, 0.5,    "ref_p", "pbias", "vdd", "vdd",   "p target source"),

    # cascode gate bias of A_auxn and A_auxp from the lift nodes
    single("xqn_src",   P,  1.0, 4, 0.5,    "bn12", "pbias", "vdd", "vdd",    "M12 gate bias source"),
    single("xqn",       NL, 1.0, 4, 8.0,    "bn12", "bn12", "lift_n", "vss",  "M12 gate bias, replica V_GS"),
    single("xqp_snk",   N,  1.0, 4, 1.0,    "bp13", "ibias", "vss", "vss",    "M13 gate bias sink"),
    single("xqp",       PL, 0.5, 4, 1.6,    "bp13", "bp13", "lift_p", "vdd",  "M13 gate bias, replica V_SG"),
)


def device(name: str) -> Device:
    for entry in DEVICES:
        if entry.name == name:
            return entry
    raise KeyError(f"no device {name} in the OTA")
