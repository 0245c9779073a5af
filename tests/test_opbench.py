# ----------------------------------------------------------------------------
# test_opbench.py : op bench script and its netlist reader
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from gribo import opbench
from gribo.opbench import BenchError
from gribo.spicenet import Device, Line, Netlist, NetlistError

ROOT    = Path(__file__).resolve().parent.parent
CASES   = Path(__file__).resolve().parent / "cases"
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

LINE = Line("test", 1, "")

# Node voltages of the stand-in, near its tt operating point
STANDIN_VOLTS = {
    "vdd":    1.8,    "vss":    0.0,    "0":      0.0,
    "inp":    0.9,    "inn":    0.9,    "vcm":    0.9,
    "outp":   0.944,  "outn":   0.951,  "ibias":  0.7845,
    "pbias":  0.5459, "xp":     0.1209, "xn":     0.1302,
    "lift_n": 0.2238, "yp":     1.3576, "yn":     1.3488,
    "lift_p": 1.0881,
}


def device(name, kind, drain, gate, source, body):
    return Device((name,), kind, f"sky130_fd_pr__{kind}fet_01v8", drain, gate, source, body, True, LINE)


# ----------------------------------------------------------------------------
# Forward bias of one device
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("drain, source", [("d", "s"), ("s", "d")])
def test_nfet_body_350_mv_above_source(drain, source):
    volts = {"d": 1.0, "s": 0.2, "b": 0.55, "g": 0.8}
    nfet = device("m1", "n", drain, "g", source, "b")
    assert opbench.forward_bias_mv(nfet, volts) == pytest.approx(350.0)
    assert opbench.largest_forward_bias([nfet], volts)[1] == pytest.approx(350.0)


@pytest.mark.parametrize("drain, source", [("d", "s"), ("s", "d")])
def test_pfet_source_350_mv_above_well(drain, source):
    volts = {"d": 0.8, "s": 1.6, "b": 1.25, "g": 0.9}
    pfet = device("m1", "p", drain, "g", source, "b")
    assert opbench.forward_bias_mv(pfet, volts) == pytest.approx(350.0)
    assert opbench.largest_forward_bias([pfet], volts)[1] == pytest.approx(350.0)


def test_reverse_bias_reads_zero():
    volts = {"d": 1.0, "s": 0.2, "b": 0.0, "g": 0.8, "dp": 0.8, "sp": 1.6, "bp": 1.8}
    devices = [device("mn", "n", "d", "g", "s", "b"), device("mp", "p", "dp", "g", "sp", "bp")]
    assert opbench.forward_bias_mv(devices[0], volts) == pytest.approx(-200.0)
    assert opbench.forward_bias_mv(devices[1], volts) == pytest.approx(-200.0)
    assert opbench.largest_forward_bias(devices, volts)[1] == 0.0


def test_reverse_biased_device_leaves_figure_to_another():
    volts = {"d": 1.0, "s": 0.2, "b": 0.0, "g": 0.8, "dp": 0.8, "sp": 1.6, "bp": 1.5}
    devices = [device("mn", "n", "d", "g", "s", "b"), device("mp", "p", "dp", "g", "sp", "bp")]
    chosen, value = opbench.largest_forward_bias(devices, volts)
    assert chosen.name == "mp"
    assert value == pytest.approx(100.0)


@pytest.mark.parametrize("first, second, largest", [
    (0.30, 0.10, "ma"),
    (0.10, 0.30, "mb"),
])
def test_largest_forward_bias_either_order(first, second, largest):
    volts = {"d": 1.0, "g": 0.8, "sa": 0.2, "sb": 0.2, "ba": 0.2 + first, "bb": 0.2 + second}
    devices = [device("ma", "n", "d", "g", "sa", "ba"), device("mb", "n", "d", "g", "sb", "bb")]
    chosen, value = opbench.largest_forward_bias(devices, volts)
    assert chosen.name == largest
    assert value == pytest.approx(300.0)


def test_missing_or_nan_voltage_fails():
    nfet = device("m1", "n", "d", "g", "s", "b")
    with pytest.raises(BenchError, match="no voltage of net b of device m1"):
        opbench.forward_bias_mv(nfet, {"d": 1.0, "g": 0.8, "s": 0.2})
    with pytest.raises(BenchError, match="net s of device m1 is not a number"):
        opbench.forward_bias_mv(nfet, {"d": 1.0, "g": 0.8, "s": float("nan"), "b": 0.0})


def test_no_device_fails():
    with pytest.raises(BenchError, match="no MOS device"):
        opbench.largest_forward_bias([], {})


# ----------------------------------------------------------------------------
# Boost devices
# ----------------------------------------------------------------------------

def test_boost_devices_found_by_body_net():
    devices = Netlist.read(CASES / "op_standin.spice").flatten("gribo_ota")
    n_side, p_side = opbench.boost_biases(devices, STANDIN_VOLTS)
    assert [(found.name, round(value, 1)) for found, value in n_side] == [
        ("xm11n.xm11a", round(1e3 * (0.1209 - 0.2238), 1)),
        ("xm11n.xm11b", round(1e3 * (0.1302 - 0.2238), 1))]
    assert [(found.name, round(value, 1)) for found, value in p_side] == [
        ("xm14p.xm14a", round(1e3 * (1.0881 - 1.3576), 1)),
        ("xm14p.xm14b", round(1e3 * (1.0881 - 1.3488), 1))]


def test_boost_bias_takes_lower_diffusion_as_source():
    # The source of an n boost device is its lower diffusion, wherever the netlist puts it
    volts = {"lift_n": 0.15, "vdd": 1.8, "g": 0.9, "xp": 0.25, "yp": 1.55, "lift_p": 1.65, "vss": 0.0}
    devices = [device("mn", "n", "lift_n", "g", "vdd", "xp"), device("mp", "p", "lift_p", "g", "vss", "yp")]
    n_side, p_side = opbench.boost_biases(devices, volts)
    assert n_side[0][1] == pytest.approx(100.0)
    assert p_side[0][1] == pytest.approx(100.0)


def test_no_boost_device_fails():
    volts = {"d": 1.0, "g": 0.8, "s": 0.2, "b": 0.0, "yp": 1.55}
    with pytest.raises(BenchError, match="no n boost device"):
        opbench.boost_biases([device("mn", "n", "d", "g", "s", "b"), device("mp", "p", "d", "g", "s", "yp")],
                             volts)
    volts = {"d": 1.0, "g": 0.8, "s": 0.2, "xp": 0.25, "b": 1.8}
    with pytest.raises(BenchError, match="no p boost device"):
        opbench.boost_biases([device("mn", "n", "d", "g", "s", "xp"), device("mp", "p", "d", "g", "s", "b")],
                             volts)


def test_replica_body_is_not_a_boost_figure():
    volts = {"d": 1.0, "g": 0.8, "s": 0.2, "xr": 0.3, "yp": 1.55}
    with pytest.raises(BenchError, match="no n boost device"):
        opbench.boost_biases([device("mr", "n", "d", "g", "s", "xr"), device("mp", "p", "d", "g", "s", "yp")],
                             volts)


# ----------------------------------------------------------------------------
# Headroom
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vds, margin", [
    (0.1999, -0.1),
    (0.2001, 0.1),
    (-0.1999, -0.1),
    (-0.2001, 0.1),
])
def test_headroom_either_side_of_zero(vds, margin):
    stacked = device("m1", "n", "d", "g", "s", "b")
    assert opbench.headroom(stacked, {"m1": vds}, {"m1": 0.2}) == pytest.approx(margin)


@pytest.mark.parametrize("first, second, least", [
    (0.25, 0.19, "mb"),
    (0.19, 0.25, "ma"),
])
def test_least_headroom_either_order(first, second, least):
    devices = [device("ma", "n", "da", "g", "s", "b"), device("mb", "n", "db", "g", "s", "b")]
    chosen, margin = opbench.least_headroom(devices, {"ma": first, "mb": second}, {"ma": 0.2, "mb": 0.2})
    assert chosen.name == least
    assert margin == pytest.approx(-10.0)


def test_headroom_of_missing_or_nan_parameter_fails():
    stacked = device("m1", "n", "d", "g", "s", "b")
    with pytest.raises(BenchError, match=r"no V_DS,sat of device m1"):
        opbench.headroom(stacked, {"m1": 0.3}, {})
    with pytest.raises(BenchError, match=r"V_DS of device m1 is not a number"):
        opbench.headroom(stacked, {"m1": float("nan")}, {"m1": 0.2})


def test_diode_dummy_and_capacitor_left_out():
    devices = [device("mdiode", "n", "a", "a", "s", "b"),
               device("mswapped", "n", "s", "a", "a", "b"),
               device("mdummy", "n", "s", "s", "s", "b"),
               device("mcap", "n", "s", "g", "s", "s"),
               device("mstack", "n", "d", "g", "s", "b")]
    judged, left_out = opbench.stack_devices(devices)
    assert [found.name for found in judged] == ["mstack"]
    assert [(found.name, reason) for found, reason in left_out] == [
        ("mdiode", "diode-connected"), ("mswapped", "diode-connected"), ("mdummy", "diode-connected"),
        ("mcap", "MOS capacitor")]


def test_capacitor_counts_and_dummy_does_not():
    stack = [device("mstack", "n", "d", "g", "s", "b")]
    capacitor = [device("mcap", "n", "vss", "gn", "vss", "vss")]
    dummy = [device("mdummy", "n", "vss", "vss", "vss", "vss")]
    assert opbench.merged_count(stack) == 1
    assert opbench.merged_count(stack + capacitor) == 2
    assert opbench.merged_count(stack + dummy) == 1
    assert opbench.merged_count(stack + capacitor + dummy) == 2


def test_capacitor_is_no_boost_device():
    devices = [device("mboost", "n", "d", "g", "lift_n", "xp"), device("mcap", "n", "xp", "g", "xp", "xp"),
               device("mpboost", "p", "a", "g", "lift_p", "yp")]
    volts = {"d": 0.9, "g": 0.6, "lift_n": 0.2, "xp": 0.3, "a": 1.0, "lift_p": 1.5, "yp": 1.4}
    n_side, _ = opbench.boost_biases(devices, volts)
    assert [found.name for found, _ in n_side] == ["mboost"]


def test_exemption_leaves_triode_device_out():
    devices = [device("mtriode", "n", "x", "g", "y", "b"), device("mstack", "n", "d", "g", "s", "b")]
    vds, vdsat = {"mtriode": 0.05, "mstack": 0.3}, {"mtriode": 0.2, "mstack": 0.2}
    judged, _ = opbench.stack_devices(devices)
    assert opbench.least_headroom(judged, vds, vdsat)[0].name == "mtriode"

    judged, left_out = opbench.stack_devices(devices, [opbench.parse_exempt("x:y")])
    chosen, margin = opbench.least_headroom(judged, vds, vdsat)
    assert (chosen.name, margin) == ("mstack", pytest.approx(100.0))
    assert left_out == [(devices[0], "exempted x:y")]


def test_exemption_matches_either_orientation():
    devices = [device("mtriode", "n", "y", "g", "x", "b"), device("mstack", "n", "d", "g", "s", "b")]
    judged, _ = opbench.stack_devices(devices, [opbench.parse_exempt("X:Y")])
    assert [found.name for found in judged] == ["mstack"]


def test_exemption_matching_nothing_fails():
    devices = [device("mstack", "n", "d", "g", "s", "b")]
    with pytest.raises(BenchError, match="exemption x:y matches no device"):
        opbench.stack_devices(devices, [("x", "y")])


@pytest.mark.parametrize("text", ["x", "x:", ":y", "x:y:z", ""])
def test_garbled_exemption_fails(text):
    with pytest.raises(BenchError, match="is not DRAIN:SOURCE"):
        opbench.parse_exempt(text)


def test_nothing_left_for_headroom_fails():
    with pytest.raises(BenchError, match="no device is left"):
        opbench.stack_devices([device("mdiode", "n", "a", "a", "s", "b")])


# ----------------------------------------------------------------------------
# Netlist reader
# ----------------------------------------------------------------------------

def test_standin_is_read_through_its_hierarchy():
    devices = Netlist.read(CASES / "op_standin.spice").flatten("gribo_ota")
    assert len(devices) == 17
    boost = next(found for found in devices if found.name == "xm11n.xm11a")
    assert (boost.kind, boost.model) == ("n", "sky130_fd_pr__nfet_01v8_lvt")
    assert (boost.drain, boost.gate, boost.source, boost.body) == ("vdd", "ibias", "lift_n", "xp")
    assert sum(found.kind == "p" for found in devices) == 8


def test_hierarchical_and_flat_give_same_figures():
    hierarchical = Netlist.read(CASES / "op_standin.spice").flatten("gribo_ota")
    flat = Netlist.read(CASES / "op_standin_flat.spice").flatten("gribo_ota")

    # the flat form lists each finger of a boost device as a device of its own
    def nets(devices):
        return {(found.kind, found.model, found.gate, found.body, *sorted((found.drain, found.source)))
                for found in devices}

    def figures(devices):
        vds = {found.name: STANDIN_VOLTS[found.drain] - STANDIN_VOLTS[found.source] for found in devices}
        vdsat = {found.name: 0.1 if found.kind == "n" else -0.15 for found in devices}
        judged, left_out = opbench.stack_devices(devices)
        n_side, p_side = opbench.boost_biases(devices, STANDIN_VOLTS)
        return (opbench.largest_forward_bias(devices, STANDIN_VOLTS)[1],
                {round(value, 6) for _, value in n_side},
                {round(value, 6) for _, value in p_side},
                round(opbench.least_headroom(judged, vds, vdsat)[1], 6),
                len(left_out), opbench.merged_count(devices))

    assert (len(hierarchical), len(flat)) == (17, 21)
    assert nets(hierarchical) == nets(flat)
    assert figures(hierarchical) == figures(flat)


def test_inner_nets_are_named_from_the_cell_down():
    devices = Netlist.read(CASES / "op_mlines.spice").flatten("gribo_ota")
    assert [(found.name, found.kind, found.source, found.body) for found in devices] == [
        ("xm1.m1", "n", "tail", "vss"), ("xm1.m2", "n", "tail", "vss"),
        ("m5", "n", "vss", "vss"), ("m6", "p", "vdd", "vdd")]
    assert not any(found.kit for found in devices)


def test_extraction_pieces_and_fingers_count_as_schematic():
    pieces = [device("x0", "n", "out__1", "g__1", "mid__1", "body__1"),
              device("x1", "n", "mid__2", "g__2", "out__2", "body__2"),
              device("x2", "n", "mid__3", "mid__3", "mid__4", "body__3"),
              device("x3", "n", "mid", "in", "source", "body")]
    assert opbench.merged_count(pieces) == 2


@pytest.mark.parametrize("case, message", [
    ("op_garbled_quote.spice", r"op_garbled_quote.spice:3: .*unclosed quote"),
    ("op_unknown_subckt.spice", r"op_unknown_subckt.spice:4: .*calls unknown subcircuit gribo_ota_xm2"),
    ("op_wrong_nets.spice", r"op_wrong_nets.spice:3: .*3 nets for subcircuit gribo_ota_xm1, which has 4"),
    ("op_kit_nets.spice", r"op_kit_nets.spice:3: .*3 nets for kit device sky130_fd_pr__nfet_01v8"),
    ("op_stray_line.spice", r"op_stray_line.spice:4: '!XM2.*no element or card"),
    ("op_unclosed.spice", r"op_unclosed.spice:2: .*never closed by .ends"),
    ("op_short_mos.spice", r"op_short_mos.spice:3: .*needs drain, gate, source, body and model"),
])
def test_garbled_netlist_names_its_line(case, message):
    with pytest.raises(NetlistError, match=message):
        Netlist.read(CASES / case).flatten("gribo_ota")


def test_missing_netlist_and_cell_fail():
    with pytest.raises(NetlistError, match="No such file"):
        Netlist.read(CASES / "op_nothing_here.spice")
    with pytest.raises(NetlistError, match="no subcircuit nokit_ota"):
        Netlist.read(CASES / "op_standin.spice").flatten("nokit_ota")


def test_continuation_with_nothing_before_fails():
    with pytest.raises(NetlistError, match="test:1: a continuation"):
        Netlist("+ L=1\n", "test")


def test_unknown_polarity_fails():
    text = ".subckt gribo_ota a b\nM1 a b a b mystery L=1u W=1u\n.ends\n"
    with pytest.raises(NetlistError, match="test:2: .*polarity of model mystery"):
        Netlist(text, "test").flatten("gribo_ota")


def test_deck_title_is_not_read():
    text = "op bench\nxdut vdd vss inp inn outp outn ibias vcm gribo_ota\n.end\n"
    assert [found.name for found in Netlist(text, "deck", deck=True).instances("gribo_ota")] == ["xdut"]
    with pytest.raises(NetlistError, match="deck:1: 'op bench': too short for an element"):
        Netlist(text, "deck")


def test_bench_instance_is_found():
    instances = Netlist.read(ROOT / "benches" / "op.sp", deck=True).instances("gribo_ota")
    assert [(found.name, found.nets) for found in instances] == [
        ("xdut", ("vdd", "vss", "inp", "inn", "outp", "outn", "ibias", "vcm"))]


# ----------------------------------------------------------------------------
# Logs and raw files
# ----------------------------------------------------------------------------

def test_deck_figures_pass_through():
    text = (CASES / "op_log_good.txt").read_text()
    assert opbench.deck_figures(text) == [("idd_ua", "57.2853"), ("vocm_error_mv", "43.97")]
    assert opbench.log_faults(text) == []


@pytest.mark.parametrize("case, message", [
    ("op_log_silent.txt", "printed no figure"),
    ("op_log_garbled.txt", "figure vocm_error_mv is not a number"),
    ("op_log_nan.txt", "figure idd_ua is not a number"),
    ("op_log_clash.txt", "the deck prints vbs_forward_mv"),
])
def test_bad_deck_figures_fail(case, message):
    with pytest.raises(BenchError, match=message):
        opbench.deck_figures((CASES / case).read_text())


def test_log_error_is_found():
    faults = opbench.log_faults((CASES / "op_log_no_cload.txt").read_text())
    assert faults[0] == "Undefined parameter [cload]"
    assert "ERROR: fatal error in ngspice, exit(1)" in faults


def test_raw_file_is_read():
    vectors = opbench.read_raw(CASES / "op_raw_good.txt")
    assert vectors == {"vdd": 1.8, "@m.xdut.xm1.xm1a.msky130_fd_pr__nfet_01v8[vds]": 1.204476924335908e-01,
                       "idd_ua": 5.728526622139629e+01, "i(vvdd)": -5.728526622139629e-05,
                       "xdut.xp": 1.209440502597907e-01}


@pytest.mark.parametrize("case, message", [
    ("op_raw_short.txt", "4 values for 5 variables"),
    ("op_raw_count.txt", "5 variables, not 6"),
    ("op_raw_garbled.txt", "value '5.72852.6622139629e\\+01' of idd_ua is not a number"),
    ("op_raw_nan.txt", "is not finite"),
    ("op_raw_missing.txt", "No such file"),
])
def test_bad_raw_file_fails(case, message):
    with pytest.raises(BenchError, match=message):
        opbench.read_raw(CASES / case)


def test_missing_vector_fails():
    vectors = opbench.read_raw(CASES / "op_raw_good.txt")
    netlist = Netlist.read(CASES / "op_standin.spice")
    devices = netlist.flatten("gribo_ota")
    instance = Netlist.read(ROOT / "benches" / "op.sp", deck=True).instances("gribo_ota")[0]
    with pytest.raises(BenchError, match=r"no vdsat of device xmb.xmb"):
        opbench.device_parameters(devices, instance, vectors, "vdsat")
    with pytest.raises(BenchError, match=r"no voltage of node ibias"):
        opbench.cell_voltages(devices, instance, netlist.subcircuits["gribo_ota"].ports, vectors)


# ----------------------------------------------------------------------------
# Command, up to the simulation
# ----------------------------------------------------------------------------

@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "op_standin.spice"))
    return tmp_path


def test_wrong_device_count_fails(signoff_environment, capsys):
    assert opbench.main([str(ROOT / "benches" / "op.sp"), "--devices", "16"]) == 1
    assert "17 MOS devices in gribo_ota, not the 16 of --devices" in capsys.readouterr().err
    assert not (signoff_environment / opbench.DECK_NAME).exists()


def test_no_mos_device_fails(signoff_environment, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "op_no_mos.spice"))
    assert opbench.main([str(ROOT / "benches" / "op.sp"), "--devices", "17"]) == 1
    assert "no MOS device in gribo_ota" in capsys.readouterr().err


def test_garbled_netlist_fails_the_command(signoff_environment, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "op_wrong_nets.spice"))
    assert opbench.main([str(ROOT / "benches" / "op.sp"), "--devices", "2"]) == 1
    assert "op_wrong_nets.spice:3:" in capsys.readouterr().err


def test_missing_environment_fails(signoff_environment, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert opbench.main([str(ROOT / "benches" / "op.sp"), "--devices", "17"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_missing_deck_fails(signoff_environment, capsys):
    assert opbench.main([str(CASES / "op_nothing_here.sp"), "--devices", "17"]) == 1
    assert "the bench deck" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# ngspice runs on the kit's tt models
# ----------------------------------------------------------------------------

def kit_header(folder):
    """The tt section of the kit's library as plain includes, which load in well under a
    second where .lib takes about 5 s."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = Path(pdk_root) / LIBRARY
    lines = library.read_text().splitlines()
    start, end = lines.index(".lib tt"), lines.index(".endl tt")
    header = []
    for line in lines[start + 1:end]:
        if line.startswith(".include "):
            header.append(f".include {library.parent / line.split()[1]}")
        elif line.startswith(".param "):
            header.append(line)
    header += [".temp 27", ".param vdd=1.8", ".param cload=1p"]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(header) + "\n")
    return path


def test_forward_bias_agrees_with_ngspice(tmp_path):
    netlist = Netlist.read(CASES / "op_tiny.spice")
    devices = netlist.flatten("op_tiny")
    instance = Netlist.read(CASES / "op_tiny.sp", deck=True).instances("op_tiny")[0]
    saved = [f"@{opbench.vector_stem(instance, found)}[vbs]" for found in devices]
    text = opbench.deck_text(kit_header(tmp_path), CASES / "op_tiny.spice", CASES / "op_tiny.sp", saved)
    opbench.run_ngspice(tmp_path, text)

    vectors = opbench.read_raw(tmp_path / opbench.RAW_NAME)
    volts = opbench.cell_voltages(devices, instance, netlist.subcircuits["op_tiny"].ports, vectors)
    vbs = opbench.device_parameters(devices, instance, vectors, "vbs")
    assert [found.kind for found in devices] == ["n", "p"]
    for found in devices:
        assert opbench.forward_bias_mv(found, volts) == pytest.approx(250.0, abs=1e-6)
        assert opbench.forward_bias_mv(found, volts) == pytest.approx(1e3 * vbs[found.name], abs=0.1)


def test_standin_runs_through_the_command(signoff_environment, capsys):
    kit_header(signoff_environment)
    assert opbench.main([str(ROOT / "benches" / "op.sp"), "--devices", "17"]) == 0
    out, err = capsys.readouterr()
    names = [line.split(" = ")[0] for line in out.splitlines()]
    assert names == ["idd_ua", "vocm_error_mv", "vbs_forward_mv", "boost_n_vbs_mv", "boost_n_vbs_mv",
                     "boost_p_vsb_mv", "boost_p_vsb_mv", "headroom_mv"]
    assert "headroom_mv set by" in err
    # the reference current is part of the supply current
    assert float(out.splitlines()[0].split(" = ")[1]) > 10.0


def test_ngspice_error_fails_the_command(signoff_environment, capsys):
    # the header holds no models and no cload
    (signoff_environment / "header.spice").write_text(".param vdd=1.8\n")
    assert opbench.main([str(ROOT / "benches" / "op.sp"), "--devices", "17"]) == 1
    out, err = capsys.readouterr()
    assert "opbench: ngspice" in err
    assert out == ""


def test_m_line_parameters_are_found(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.param cload=1p\n")
    netlist = Netlist.read(CASES / "op_mlines.spice")
    devices = netlist.flatten("gribo_ota")
    instance = Netlist.read(ROOT / "benches" / "op.sp", deck=True).instances("gribo_ota")[0]
    saved = [f"@{opbench.vector_stem(instance, found)}[{name}]" for found in devices for name in ("vds", "vdsat")]
    log = opbench.run_ngspice(tmp_path, opbench.deck_text(header, CASES / "op_mlines.spice",
                                                          ROOT / "benches" / "op.sp", saved))

    vectors = opbench.read_raw(tmp_path / opbench.RAW_NAME)
    volts = opbench.cell_voltages(devices, instance, netlist.subcircuits["gribo_ota"].ports, vectors)
    vds = opbench.device_parameters(devices, instance, vectors, "vds")
    assert [name for name, _ in opbench.deck_figures(log)] == ["idd_ua", "vocm_error_mv"]
    for found in devices:
        expected = volts[found.drain] - volts[found.source]
        assert abs(vds[found.name]) == pytest.approx(abs(expected), abs=1e-6)


def test_hierarchical_and_flat_runs_print_same_figures(signoff_environment, monkeypatch, capsys):
    kit_header(signoff_environment)
    printed = []
    for case in ("op_standin.spice", "op_standin_flat.spice"):
        monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / case))
        assert opbench.main([str(ROOT / "benches" / "op.sp"), "--devices", "17"]) == 0
        figures = {}
        for line in capsys.readouterr().out.splitlines():
            name, value = line.split(" = ")
            figures.setdefault(name, set()).add(round(float(value), 2))
        printed.append(figures)
    assert printed[0] == printed[1]
