# ------------------------------------------------------------------
# test_connectors.py   connector places over their own vias
# ------------------------------------------------------------------

import itertools

import pytest

from geomat.cells import periphery
from geomat.layout import mos
from geomat.layout.primitives import Rows


def pitch_of(kit):
    """The connector pitch of a logic block, as build_block takes it."""
    sizes = mos.Sizes(kit, "nmos", *kit.periphery["logic_n"])
    return sizes.connector + kit.rule("metal3_space")


def places(kit, vias):
    return mos.connector_places(kit, vias, pitch_of(kit))


# ------------------------------------------------------------------
# spacing
# ------------------------------------------------------------------

@pytest.mark.parametrize("vias", [
    {("A", 0.0): [1.0], ("B", 0.0): [1.0], ("C", 0.0): [1.0]},
    {("A", 0.0): [1.0], ("B", 0.0): [1.1], ("C", 0.0): [1.15], ("D", 0.0): [4.0]},
    {("A", 0.0): [1.0, 3.0], ("B", 0.0): [2.0], ("C", 1.0): [1.9, 2.1], ("A", 1.0): [2.0]},
], ids=["one_place", "crowded", "nested"])
def test_connectors_keep_one_pitch_apart(kit, vias):
    found = places(kit, vias)
    assert set(found) == {net for net, _ in vias}
    for (one, x_one), (two, x_two) in itertools.combinations(found.items(), 2):
        assert abs(x_one - x_two) >= pitch_of(kit) - 1e-9, (one, two)


def test_places_lie_on_the_grid(kit):
    found = places(kit, {("A", 0.0): [1.0], ("B", 0.0): [1.001], ("C", 0.0): [1.002]})
    for x in found.values():
        assert abs(round(x / kit.grid) * kit.grid - x) < 1e-9


# ------------------------------------------------------------------
# lone net
# ------------------------------------------------------------------

@pytest.mark.parametrize("vias, middle", [
    ({("A", 0.0): [2.0]}, 2.0),
    ({("A", 0.0): [1.0, 3.0]}, 2.0),
    ({("A", 0.0): [1.0, 2.0], ("A", 1.5): [3.0]}, 2.0),
])
def test_lone_net_stands_over_the_middle_of_its_vias(kit, vias, middle):
    assert places(kit, vias) == {"A": pytest.approx(middle)}


# ------------------------------------------------------------------
# order of the vias
# ------------------------------------------------------------------

@pytest.mark.parametrize("vias", [
    {("A", 0.0): [2.0], ("B", 0.0): [1.0]},
    {("A", 0.0): [1.0, 1.2], ("B", 0.0): [1.3], ("A", 1.0): [1.4]},
    {("A", 0.0): [1.0], ("B", 0.0): [1.0]},
], ids=["apart", "crowded", "tied"])
def test_places_do_not_hang_on_the_order_of_the_vias(kit, vias):
    forward = places(kit, vias)
    backward = places(kit, {key: xs[::-1] for key, xs in reversed(list(vias.items()))})
    assert forward == backward


# ------------------------------------------------------------------
# spread block
# ------------------------------------------------------------------

def test_spread_block_keeps_its_connectors_apart(kit):
    rows = periphery.chained((periphery.stage("A", "Y", "VSS", 2), (("Y", "Y"), ("Z", "VSS", "Z")),
                              (("EN",), ("Z", "W"))), "VSS")
    part = periphery.block(kit, "test_spread", "logic", Rows("nmos", *kit.periphery["logic_n"], rows), "VSS",
                           periphery.shared(None)).part
    connectors = [port for port in part.ports if port.layer == "metal3"]
    assert {port.name for port in connectors} == set(part.terminals) - {"B"}
    for one, two in itertools.combinations(connectors, 2):
        assert abs(one.x - two.x) >= pitch_of(kit) - 1e-9, (one.name, two.name)
