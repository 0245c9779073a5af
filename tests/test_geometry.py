# ----------------------------------------------------------------------------
# test_geometry.py : grid checks, conversions and rectangles
# ----------------------------------------------------------------------------

import pytest

from gribo.geometry import GridError, Rect, bounding, centred, nm_to_um, on_grid, um_to_nm

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

def test_coordinate_on_the_grid_passes():
    assert on_grid(1000) == 1000
    assert on_grid(-5) == -5
    assert on_grid(0) == 0


@pytest.mark.parametrize("value", [1002, 1003, -1, 4])
def test_coordinate_off_the_grid_raises(value):
    with pytest.raises(GridError, match=rf"{value} nm is off the 5 nm grid"):
        on_grid(value)


@pytest.mark.parametrize("value", [1000.0, 1002.5, "1000", None, True])
def test_coordinate_that_is_not_an_integer_raises(value):
    with pytest.raises(GridError, match="is not an integer number of nm"):
        on_grid(value)


# ----------------------------------------------------------------------------
# Conversions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("um, nm", [(0.42, 420), (1.0, 1000), (0.005, 5), (-0.37, -370),
                                    (12.345, 12345), (0, 0)])
def test_um_to_nm_on_the_grid(um, nm):
    assert um_to_nm(um) == nm


def test_um_to_nm_refuses_a_fraction_of_a_nm():
    with pytest.raises(GridError, match="0.4175 um is not a whole number of nm"):
        um_to_nm(0.4175)


def test_um_to_nm_refuses_a_whole_nm_off_the_grid():
    with pytest.raises(GridError, match="417 nm is off the 5 nm grid"):
        um_to_nm(0.417)


@pytest.mark.parametrize("nm, text", [
    (0,      "0"),
    (5,      "0.005"),
    (-5,     "-0.005"),
    (420,    "0.42"),
    (1000,   "1"),
    (-370,   "-0.37"),
    (12345,  "12.345"),
    (100000, "100"),
])
def test_nm_to_um_text(nm, text):
    assert nm_to_um(nm) == text


def test_nm_to_um_refuses_a_value_off_the_grid():
    with pytest.raises(GridError, match="off the 5 nm grid"):
        nm_to_um(1002)


# ----------------------------------------------------------------------------
# Rectangles
# ----------------------------------------------------------------------------

def test_rect_measures():
    rect = Rect(-100, 0, 300, 50)
    assert (rect.width, rect.height) == (400, 50)
    assert (rect.cx2, rect.cy2) == (200, 50)


@pytest.mark.parametrize("corners", [
    (100, 0, 0, 50),
    (0, 50, 100, 0),
    (0, 0, 0, 50),
    (0, 0, 100, 0),
])
def test_inverted_or_empty_rect_raises(corners):
    with pytest.raises(GridError, match="empty or inverted rectangle"):
        Rect(*corners)


@pytest.mark.parametrize("corners", [(0, 0, 102, 50), (0, 0, 100.0, 50)])
def test_rect_off_the_grid_raises(corners):
    with pytest.raises(GridError, match="x1"):
        Rect(*corners)


def test_derived_rectangles():
    rect = Rect(0, 0, 100, 50)
    assert rect.moved(10, -20) == Rect(10, -20, 110, 30)
    assert rect.grown(5) == Rect(-5, -5, 105, 55)
    assert rect.mirrored_y(100) == Rect(0, 150, 100, 200)
    assert rect.union(Rect(200, 20, 300, 80)) == Rect(0, 0, 300, 80)


def test_overlap_and_touch():
    rect = Rect(0, 0, 100, 50)
    beside = Rect(100, 0, 200, 50)
    assert rect.touches(beside) and beside.touches(rect)
    assert not rect.overlaps(beside) and not beside.overlaps(rect)
    assert rect.overlaps(Rect(95, 45, 200, 100))


def test_centred_rect():
    assert centred(0, 0, 100, 50) == Rect(-50, -25, 50, 25)


def test_centred_rect_with_a_half_off_the_grid_raises():
    with pytest.raises(GridError, match="x0 -57 nm is off the 5 nm grid"):
        centred(0, 0, 115, 50)


def test_bounding_box():
    assert bounding([Rect(0, 0, 10, 10), Rect(-5, 20, 5, 30)]) == Rect(-5, 0, 10, 30)
    with pytest.raises(GridError, match="no rectangles"):
        bounding([])
