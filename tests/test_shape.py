# ------------------------------------------------------------------
# test_shape.py   aspect-ratio window and area ties
# ------------------------------------------------------------------

import math

import pytest

from geomat.layout.shape import Shape, ShapeError, pick


def shape(width, height, loss=0.0, name="x"):
    return Shape((name,), width, height, loss)


# ------------------------------------------------------------------
# window bounds
# ------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [0.8, 1.0, 1.2])
def test_ratio_on_or_inside_the_bounds_is_taken(ratio):
    assert pick("mos", [shape(ratio, 1.0)], 1.0, 0.2).ratio == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [0.799, 1.201])
def test_ratio_just_outside_the_bounds_is_refused(ratio):
    with pytest.raises(ShapeError) as error:
        pick("mos", [shape(ratio, 1.0)], 1.0, 0.2)
    assert "mos" in str(error.value) and "0.8 <= W/H <= 1.2" in str(error.value)


def test_lower_window_bounds():
    assert pick("pair", [shape(0.05, 1.0)], 0.25, 0.2).width == pytest.approx(0.05)
    with pytest.raises(ShapeError, match="pair"):
        pick("pair", [shape(0.049, 1.0), shape(0.451, 1.0)], 0.25, 0.2)


def test_upper_window_bounds():
    assert pick("mirror", [shape(4.2, 1.0)], 4.0, 0.2).width == pytest.approx(4.2)
    with pytest.raises(ShapeError, match="mirror: no shape lies in the window 3.8 <= W/H <= 4.2"):
        pick("mirror", [shape(3.799, 1.0), shape(4.201, 1.0)], 4.0, 0.2)


def test_empty_shape_function_is_refused():
    with pytest.raises(ShapeError, match="guard"):
        pick("guard", [], 1.0, 0.2)


# ------------------------------------------------------------------
# area first, then area loss
# ------------------------------------------------------------------

def test_smallest_area_wins_in_both_orders():
    small, large = shape(1.0, 1.0, loss=0.9, name="small"), shape(1.1, 1.0, loss=0.0, name="large")
    assert pick("mos", [small, large], 1.0, 0.2).arrangement == ("small",)
    assert pick("mos", [large, small], 1.0, 0.2).arrangement == ("small",)


def test_equal_areas_take_the_least_loss_in_both_orders():
    lossy, tight = shape(1.0, 1.0, loss=0.5, name="lossy"), shape(1.0, 1.0, loss=0.2, name="tight")
    assert pick("mos", [lossy, tight], 1.0, 0.2).arrangement == ("tight",)
    assert pick("mos", [tight, lossy], 1.0, 0.2).arrangement == ("tight",)


def test_shapes_outside_the_window_never_win_on_area():
    tiny, fitting = shape(0.5, 2.0, name="tiny"), shape(2.0, 2.0, name="fitting")
    assert pick("mos", [tiny, fitting], 1.0, 0.2).arrangement == ("fitting",)


# ------------------------------------------------------------------
# garbled window
# ------------------------------------------------------------------

@pytest.mark.parametrize("aspect, error", [("1", 0.2), (1.0, None), (-1.0, 0.2), (0.0, 0.2), (1.0, math.nan),
                                           (math.inf, 0.2), (True, 0.2)])
def test_garbled_window_is_refused(aspect, error):
    with pytest.raises(ShapeError):
        pick("mos", [shape(1.0, 1.0)], aspect, error)
