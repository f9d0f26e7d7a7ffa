# ------------------------------------------------------------------
# test_primitives.py   sizing inputs, arrangements and drawn cells
# ------------------------------------------------------------------

import pytest

from geomat.compiler import netlist
from geomat.layout import primitives
from geomat.layout.primitives import Array, Guard, Mirror, Mos, Pair, arrangements, draw, measure, shapes
from geomat.layout.shape import ShapeError


# ------------------------------------------------------------------
# sizing inputs
# ------------------------------------------------------------------

@pytest.mark.parametrize("make", [
    lambda: Mos("nmos", None, 0.5),
    lambda: Mos("nmos", "2.0", 0.5),
    lambda: Mos("nmos", -2.0, 0.5),
    lambda: Mos("nmos", 2.0, 0.0),
    lambda: Mos("nokit", 2.0, 0.5),
    lambda: Mos("nmos", 2.0, 0.5, 2.5),
    lambda: Mos("nmos", 2.0, 0.5, 0),
    lambda: Mirror("nmos", 1.0, 0.5, None),
    lambda: Mirror("nmos", 1.0, 0.5, 4, 3),
    lambda: Mirror("nmos", 1.0, 0.5, 1.5),
    lambda: Pair("nmos", 2.0, 0.5, 6, "centroid"),
    lambda: Pair("nmos", 2.0, 0.5, 4, "diagonal"),
    lambda: Array("nmos", 1.0, 0.5, ("ABBA", "BAB")),
    lambda: Array("nmos", 1.0, 0.5, ("AABB",)),
    lambda: Array("nmos", 1.0, 0.5, ("abba",)),
    lambda: Array("nmos", 1.0, 0.5, "ABBA"),
    lambda: Array("nmos", 1.0, 0.5, ()),
    lambda: Guard("x", 4.0, 4.0),
    lambda: Guard("p", 4.0, None),
])
def test_missing_or_garbled_sizing_is_refused(make):
    with pytest.raises(ShapeError):
        make()


def test_centred_patterns_are_taken():
    Array("nmos", 1.0, 0.5, ("ABBA", "BAAB"))
    Array("nmos", 1.0, 0.5, ("ABBA",))


# ------------------------------------------------------------------
# arrangements
# ------------------------------------------------------------------

def test_mos_with_given_fingers_folds_into_row_counts(kit):
    assert arrangements(kit, Mos("nmos", 2.0, 0.5, 4)) == [(4, 1), (4, 2), (4, 4)]


def test_mos_fingers_stay_contactable_and_on_grid(kit):
    smallest = max(kit.devices["nmos"].min_width.value, kit.rule("contact_size") + 2 * kit.rule("diff_contact_enclosure_end"))
    for fingers, rows in arrangements(kit, Mos("nmos", 8.0, 0.5)):
        finger = 8.0 / fingers
        assert finger >= smallest - 1e-9
        assert abs(round(finger / kit.grid) * kit.grid - finger) < 1e-9
        assert fingers % rows == 0


def test_mirror_rows_divide_its_units(kit):
    assert arrangements(kit, Mirror("nmos", 1.0, 0.5, 4, 2)) == [(2, 1), (2, 5)]


def test_array_offers_the_turned_pattern(kit):
    found = arrangements(kit, Array("nmos", 1.0, 0.5, ("ABBA", "BAAB")))
    assert {pattern for pattern, _ in found} == {("ABBA", "BAAB"), ("AB", "BA", "BA", "AB")}


def test_width_with_no_finger_split_is_refused(kit):
    with pytest.raises(ShapeError, match="no finger split"):
        arrangements(kit, Mos("nmos", 0.2, 0.5))


# ------------------------------------------------------------------
# drawn cells
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(primitives.INSTANCES))
def test_every_instance_draws_with_its_fingers(kit, name):
    sizing, arrangement = primitives.INSTANCES[name]
    part, fingers = draw(kit, sizing, arrangement, name)
    gates = [gate for _, gate, _ in fingers]
    assert fingers and all(net in part.terminals for finger in fingers for net in finger)
    text = netlist.document(kit, name, part.netlist)
    assert text.count("\nXM") == len(fingers)
    assert " m=" not in text.lower()
    if isinstance(sizing, (Mirror, Pair, Array)):
        assert gates[0] == "B" and gates[-1] == "B"
    width_um, height_um, loss = measure(part.drawing)
    assert 0 < loss < width_um * height_um


def test_mirror_ratio_is_drawn(kit):
    sizing, arrangement = primitives.INSTANCES["prim_mirror_1to4"]
    _, fingers = draw(kit, sizing, arrangement, "mirror")
    out = sum(1 for left, gate, right in fingers if gate == "IN" and "OUT" in (left, right))
    reference = sum(1 for left, gate, right in fingers if gate == "IN" and "IN" in (left, right))
    assert (reference, out) == (2, 8)


def test_centroid_pair_is_balanced(kit):
    sizing, arrangement = primitives.INSTANCES["prim_pair_cc"]
    _, fingers = draw(kit, sizing, arrangement, "pair")
    places = {"GA": [], "GB": []}
    for index, (_, gate, _) in enumerate(fingers):
        if gate in places:
            places[gate].append(index)
    assert len(places["GA"]) == len(places["GB"]) == 4
    assert sum(places["GA"]) / 4 == pytest.approx(sum(places["GB"]) / 4)


def test_shape_function_has_one_shape_per_arrangement(kit):
    sizing = Mos("nmos", 2.0, 0.5, 4)
    found = shapes(kit, sizing, "mos")
    assert [shape.arrangement for shape in found] == arrangements(kit, sizing)
    assert found[0].width > found[-1].width and found[0].height < found[-1].height


def test_given_fingers_below_the_device_minimum_are_refused(kit):
    smallest = max(kit.devices["nmos"].min_width.value,
                   kit.rule("contact_size") + 2 * kit.rule("diff_contact_enclosure_end"))
    fingers = int(2.0 // smallest) + 1
    with pytest.raises(ShapeError, match="fingers"):
        arrangements(kit, Mos("nmos", 2.0, 0.5, fingers))
    assert arrangements(kit, Mos("nmos", 2.0, 0.5, 4))


def test_area_loss_against_a_hand_count(kit):
    # two 1 x 1 um squares on different layers, half overlapping, inside a 3 x 1 um box
    from geomat.layout.draw import Drawing
    cell = Drawing(kit, "count")
    cell.rect("diff", 0.0, 0.0, 1.0, 1.0)
    cell.rect("metal2", 0.5, 0.0, 1.5, 1.0)
    cell.rect("nwell", 0.0, 0.0, 3.0, 1.0)
    width, height, loss = measure(cell)
    assert (width, height) == pytest.approx((3.0, 1.0))
    assert loss == pytest.approx(3.0 - 1.5)
