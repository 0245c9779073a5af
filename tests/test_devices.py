# ----------------------------------------------------------------------------
# test_devices.py : transistor limits and generated cell geometry
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from gribo.devices import DeviceError, Transistor, device_geometry, load_geometry, read_mag

KIT_CELLS = Path(__file__).resolve().parent / "fixtures" / "kit_cells"

# Kit cells generated with w 1 l 0.5
CELLS = {
    ("nfet_01v8_lvt", 2): "sky130_fd_pr__nfet_01v8_lvt_CNDXGL.mag",
    ("nfet_01v8_lvt", 1): "sky130_fd_pr__nfet_01v8_lvt_35FXM2.mag",
    ("pfet_01v8_lvt", 2): "sky130_fd_pr__pfet_01v8_lvt_MKZNH2.mag",
    ("pfet_01v8_lvt", 1): "sky130_fd_pr__pfet_01v8_lvt_MMZNH2.mag",
}


def cell_text(device, nf):
    return (KIT_CELLS / CELLS[device, nf]).read_text()


# ----------------------------------------------------------------------------
# Finger width
# ----------------------------------------------------------------------------

def test_finger_width_at_the_minimum_passes():
    transistor = Transistor.from_um("nfet_01v8", 0.84, 0.15, 2)
    assert (transistor.w_nm, transistor.finger_nm) == (840, 420)


def test_finger_width_just_under_the_minimum_is_rejected():
    with pytest.raises(DeviceError, match=r"finger width 0\.415 um is under the minimum of 0\.42 um"):
        Transistor.from_um("nfet_01v8", 0.83, 0.15, 2)


def test_width_that_does_not_divide_into_the_fingers_is_rejected():
    with pytest.raises(DeviceError, match=r"W 1 um does not divide into 3 equal fingers"):
        Transistor.from_um("nfet_01v8", 1.0, 0.15, 3)


def test_finger_width_off_the_grid_is_rejected():
    with pytest.raises(DeviceError,
                       match=r"finger width 421 nm \(W 0\.842 um over 2 fingers\) is off the "
                             r"generator's 10 nm grid"):
        Transistor.from_um("nfet_01v8", 0.842, 0.15, 2)


@pytest.mark.parametrize("w, drawn", [(0.85, False), (0.86, True)])
def test_finger_width_on_the_generators_grid(w, drawn):
    # 0.425 um would be drawn 0.43 um wide by the kit's generator
    if drawn:
        assert Transistor.from_um("nfet_01v8", w, 0.15, 2).finger_nm == 430
    else:
        with pytest.raises(DeviceError, match=r"finger width 425 nm .* off the generator's 10 nm grid"):
            Transistor.from_um("nfet_01v8", w, 0.15, 2)


def test_width_that_is_not_a_whole_nm_is_rejected():
    with pytest.raises(DeviceError, match=r"W 1\.0005 um is not a whole number of nm"):
        Transistor.from_um("nfet_01v8", 1.0005, 0.15, 1)


# ----------------------------------------------------------------------------
# Length
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device, shortest, under", [
    ("nfet_01v8",     0.15, 0.145),
    ("nfet_01v8_lvt", 0.15, 0.145),
    ("pfet_01v8",     0.15, 0.145),
    ("pfet_01v8_lvt", 0.35, 0.345),
])
def test_length_limit(device, shortest, under):
    assert Transistor.from_um(device, 1.0, shortest, 1).l_nm == round(shortest * 1000)
    with pytest.raises(DeviceError, match=rf"length {under} um of {device} is under the "
                                          rf"minimum of {shortest} um"):
        Transistor.from_um(device, 1.0, under, 1)


@pytest.mark.parametrize("l, drawn", [(0.255, False), (0.26, True)])
def test_length_on_the_generators_grid(l, drawn):
    # 0.255 um would be drawn 0.26 um long by the kit's generator
    if drawn:
        assert Transistor.from_um("nfet_01v8", 1.0, l, 1).l_nm == 260
    else:
        with pytest.raises(DeviceError, match=r"length 255 nm is off the generator's 10 nm grid"):
            Transistor.from_um("nfet_01v8", 1.0, l, 1)


@pytest.mark.parametrize("w, l, refused", [
    (28.0, 28.01, False),
    (28.01, 28.0, False),
    (28.01, 28.01, True),
])
def test_finger_that_the_generator_would_shrink_is_refused(w, l, refused):
    if refused:
        with pytest.raises(DeviceError, match="generator would shrink the finger to 29 um"):
            Transistor.from_um("nfet_01v8", w, l, 1)
    else:
        assert Transistor.from_um("nfet_01v8", w, l, 1).nf == 1


def test_length_off_the_grid_is_rejected():
    with pytest.raises(DeviceError, match=r"length 152 nm is off the 5 nm grid"):
        Transistor.from_um("nfet_01v8", 1.0, 0.152, 1)


# ----------------------------------------------------------------------------
# Fingers and device name
# ----------------------------------------------------------------------------

def test_one_finger_passes():
    assert Transistor.from_um("nfet_01v8", 1.0, 0.15, 1).nf == 1


@pytest.mark.parametrize("nf", [0, -1])
def test_fingers_under_one_are_rejected(nf):
    with pytest.raises(DeviceError, match=rf"fingers {nf} below the minimum of 1"):
        Transistor.from_um("nfet_01v8", 1.0, 0.15, nf)


@pytest.mark.parametrize("nf", [2.0, True, "2"])
def test_fingers_that_are_not_a_whole_number_are_rejected(nf):
    with pytest.raises(DeviceError, match="is not a whole number"):
        Transistor.from_um("nfet_01v8", 1.0, 0.15, nf)


def test_unknown_device_is_rejected():
    with pytest.raises(DeviceError, match=r"unknown device 'nokit' \(known: nfet_01v8, "):
        Transistor.from_um("nokit", 1.0, 0.15, 1)


# ----------------------------------------------------------------------------
# Generator parameters
# ----------------------------------------------------------------------------

def test_generator_gets_the_width_of_one_finger():
    transistor = Transistor.from_um("nfet_01v8_lvt", 4.0, 0.5, 4)
    assert transistor.generator_params() == {
        "w": "1", "l": "0.5", "nf": "4", "m": "1", "guard": "0", "topc": "1", "botc": "0",
    }
    assert transistor.generator_params(2)["nf"] == "2"
    assert transistor.generator_params(2)["w"] == "1"


def test_generator_width_at_the_minimum():
    params = Transistor.from_um("pfet_01v8", 0.84, 0.15, 2).generator_params()
    assert (params["w"], params["l"], params["nf"]) == ("0.42", "0.15", "2")


def test_polarity_and_gate_area():
    assert Transistor.from_um("pfet_01v8_lvt", 8.0, 0.5, 4).is_pfet
    assert not Transistor.from_um("nfet_01v8_lvt", 8.0, 0.5, 4).is_pfet
    assert Transistor.from_um("nfet_01v8_lvt", 8.0, 0.5, 4).gate_area_um2 == pytest.approx(4.0)


# ----------------------------------------------------------------------------
# Geometry of generated cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device, nf", list(CELLS))
def test_generated_cell_has_its_stripes_and_gates(device, nf):
    geometry = load_geometry(KIT_CELLS / CELLS[device, nf], nf)
    assert len(geometry.stripes) == nf + 1
    assert len(geometry.gates) == nf
    assert [stripe.x0 for stripe in geometry.stripes] == sorted(stripe.x0 for stripe in geometry.stripes)

    # w 1 is the diffusion height, and every terminal lies inside the cell
    assert geometry.diffusion.height == 1000
    for rect in geometry.stripes + geometry.gates:
        assert geometry.bbox.union(rect) == geometry.bbox


def test_gates_sit_above_the_stripes():
    geometry = device_geometry(cell_text("nfet_01v8_lvt", 2), 2)
    assert min(gate.y0 for gate in geometry.gates) > max(stripe.y1 for stripe in geometry.stripes)


def test_wrong_finger_count_fails():
    with pytest.raises(DeviceError, match="expected 2 source/drain stripes, found 3"):
        device_geometry(cell_text("nfet_01v8_lvt", 2), 1)
    with pytest.raises(DeviceError, match="expected 3 source/drain stripes, found 2"):
        device_geometry(cell_text("nfet_01v8_lvt", 1), 2)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(DeviceError, match="is missing"):
        load_geometry(tmp_path / "sky130_fd_pr__nfet_01v8_lvt_NONE.mag", 2)


def test_cell_not_starting_with_magic_fails():
    text = cell_text("nfet_01v8_lvt", 2)
    with pytest.raises(DeviceError, match="not a Magic cell"):
        device_geometry("\n" + text, 2)
    with pytest.raises(DeviceError, match="not a Magic cell"):
        device_geometry("", 2)


@pytest.mark.parametrize("bad", [
    "rect -175 -119 -141 5x",
    "rect -175 -119 -141",
    "rect -175 -119 -141 57 9",
    "rect -175 -119 -141 57.5",
])
def test_garbled_rectangle_fails(bad):
    text = cell_text("nfet_01v8_lvt", 2)
    good = "rect -175 -119 -141 57"
    assert good in text
    with pytest.raises(DeviceError, match="garbled rectangle"):
        device_geometry(text.replace(good, bad, 1), 2)


def test_rectangle_before_any_layer_fails():
    text = cell_text("nfet_01v8_lvt", 2).replace("magscale 1 2\n", "magscale 1 2\nrect 0 0 2 2\n")
    with pytest.raises(DeviceError, match="garbled rectangle"):
        read_mag(text)


def test_unexpected_scale_fails():
    text = cell_text("nfet_01v8_lvt", 2).replace("magscale 1 2", "magscale 1 1")
    with pytest.raises(DeviceError, match="unexpected scale"):
        device_geometry(text, 2)


def test_cell_without_metal_1_fails():
    text = cell_text("nfet_01v8_lvt", 2)
    text = text[:text.index("<< metal1 >>")] + text[text.index("<< properties >>"):]
    with pytest.raises(DeviceError, match="lacks diffusion, contacts or metal 1"):
        device_geometry(text, 2)
