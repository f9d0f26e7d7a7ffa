# ------------------------------------------------------------------
# test_rows.py   sizing of free finger rows
# ------------------------------------------------------------------

import pytest

from geomat.layout.primitives import Rows
from geomat.layout.shape import ShapeError

WIDTH, LENGTH = 0.42, 0.15


@pytest.mark.parametrize("rows", [
    (),
    [(("A",), ("X", "Y"))],
    ((("A",), ("X",)),),
    ((("A",), ("X", "Y", "Z")),),
    ((("A", "A"), ("X", "Y")),),
    (((), ("X",)),),
    ((("A",), ("X", "Y")), (("C",), ("Y",))),
], ids=["empty", "list", "one_short", "one_over", "two_gates_short", "no_gate", "second_row_short"])
def test_malformed_rows_are_refused(rows):
    with pytest.raises(ShapeError):
        Rows("nmos", WIDTH, LENGTH, rows)


@pytest.mark.parametrize("rows", [
    ((("B",), ("X", "Y")),),
    ((("A",), ("B", "Y")),),
    ((("A",), ("X", "Y")), (("A",), ("Y", "B"))),
], ids=["gate", "diffusion", "second_row"])
def test_bulk_name_as_a_net_is_refused(rows):
    with pytest.raises(ShapeError, match="other than B"):
        Rows("nmos", WIDTH, LENGTH, rows)


@pytest.mark.parametrize("net", ["", None, 1])
def test_net_that_is_no_name_is_refused(net):
    with pytest.raises(ShapeError):
        Rows("pmos", WIDTH, LENGTH, ((("A",), ("X", net)),))


@pytest.mark.parametrize("kind, width, length", [("cmos", WIDTH, LENGTH), ("nmos", 0, LENGTH), ("nmos", WIDTH, -0.1)])
def test_device_sizes_are_checked(kind, width, length):
    with pytest.raises(ShapeError):
        Rows(kind, width, length, ((("A",), ("X", "Y")),))


def test_terminals_list_each_net_once_in_first_use_order():
    rows = Rows("nmos", WIDTH, LENGTH, (
        (("IN", "IN"), ("OUT", "VSS", "OUT")),
        (("OUT", "EN"), ("VSS", "X", "OUT")),
        (("X",), ("IN", "Y")),
    ))
    assert rows.terminals == ("OUT", "VSS", "IN", "X", "EN", "Y", "B")


def test_terminals_end_with_the_bulk():
    rows = Rows("pmos", WIDTH, LENGTH, ((("G",), ("S", "D")),))
    assert rows.terminals[-1] == "B"
    assert rows.terminals.count("B") == 1
