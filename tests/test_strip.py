# ------------------------------------------------------------------
# test_strip.py   strip refusals, track orders and the read slices
# ------------------------------------------------------------------

import dataclasses
import re

import klayout.db as db
import pytest

from geomat import kits
from geomat.cells import slices
from geomat.compiler import tiler
from geomat.layout.mos import Sizes
from geomat.layout.strip import Frame, Metrics, StripError, StripRow, StripTerminal, layers, strip

SUPPLY = {"nmos": "VSS", "pmos": "VDD"}


def finger(kit, kind, gate, output):
    """One logic finger from its supply to output."""
    width, length = kit.periphery[f"logic_{kind[0]}"]
    return StripRow(kind, width, length, (gate,), (SUPPLY[kind], output))


def inverter(kit):
    return [finger(kit, "nmos", "A", "Y"), finger(kit, "pmos", "A", "Y")]


def pull_down(kit):
    return [finger(kit, "nmos", "A", "Y")]


def terminals(*names):
    return [StripTerminal(name, "inout") for name in names]


def needed_width(error):
    """The width in um that a refused strip's connectors need."""
    return float(re.search(r"needs? ([0-9.]+) um", str(error.value)).group(1))


def device_lines(part):
    return [line.split() for line in part.netlist[-1].splitlines() if line.startswith("X")]


# ------------------------------------------------------------------
# width in pitches
# ------------------------------------------------------------------

@pytest.mark.parametrize("pitches", [0, -1, 2.5, True, "8"])
def test_pitches_not_whole_number_is_refused(kit, pitches):
    with pytest.raises(StripError, match="whole number of column pitches"):
        strip(kit, "probe", pitches, slices.pitch(kit), inverter(kit), terminals("A", "Y"))


def test_one_pitch_strip_passes(kit):
    pitch = slices.PITCHES * slices.pitch(kit)
    part = strip(kit, "probe", 1, pitch, inverter(kit), terminals("A", "Y"))
    assert part.pitches == 1
    assert part.width == pytest.approx(pitch)


# ------------------------------------------------------------------
# rows and rails
# ------------------------------------------------------------------

@pytest.mark.parametrize("kinds", [("nmos", "pmos", "nmos"), ("pmos", "nmos", "pmos")])
def test_rows_of_two_kinds_on_one_rail_are_refused(kit, kinds):
    rows = [finger(kit, kind, "A", "Y") for kind in kinds]
    with pytest.raises(StripError, match="row 2 .* would share a tie rail"):
        strip(kit, "probe", slices.PITCHES, slices.pitch(kit), rows, terminals("A", "Y"))


@pytest.mark.parametrize("kinds", [("nmos", "pmos", "pmos"), ("pmos", "nmos", "nmos")])
def test_rows_of_one_kind_on_one_rail_pass(kit, kinds):
    rows = [finger(kit, kind, "A", "Y") for kind in kinds]
    part = strip(kit, "probe", slices.PITCHES, slices.pitch(kit), rows, terminals("A", "Y"))
    assert len(device_lines(part)) == 3


def test_strip_with_no_row_is_refused(kit):
    with pytest.raises(StripError, match="at least one row"):
        strip(kit, "probe", slices.PITCHES, slices.pitch(kit), [], terminals("A"))


def test_garbled_row_is_refused():
    with pytest.raises(StripError, match="neither nmos nor pmos"):
        StripRow("cmos", 0.42, 0.15, ("A",), ("VSS", "Y"))
    with pytest.raises(StripError, match="needs 2 diffusion nets"):
        StripRow("nmos", 0.42, 0.15, ("A",), ("VSS",))


# ------------------------------------------------------------------
# strips too narrow
# ------------------------------------------------------------------

@pytest.mark.parametrize("rows", [inverter, pull_down], ids=["inverter", "pull_down"])
def test_one_pitch_too_narrow_for_the_connectors_is_refused(kit, rows):
    with pytest.raises(StripError, match="more than the strip's"):
        strip(kit, "probe", 1, slices.pitch(kit), rows(kit), terminals("A", "Y"))


def test_connectors_at_the_width_pass(kit):
    # the rows refuse first, then the connectors; each names the width it needs
    least = slices.pitch(kit)
    for _ in range(3):
        try:
            part = strip(kit, "probe", 1, least, inverter(kit), terminals("A", "Y"))
            break
        except StripError as error:
            least = kit.snap(float(re.search(r"needs? ([0-9.]+) um", str(error)).group(1)))
    assert part.width == pytest.approx(least)
    with pytest.raises(StripError, match="connectors need"):
        strip(kit, "probe", 1, round(least - kit.grid, 6), inverter(kit), terminals("A", "Y"))


def row_need(kit, rows):
    """The width in um that the longest of rows needs, as a strip too narrow names it."""
    with pytest.raises(StripError, match="the longest row needs") as error:
        strip(kit, "probe", 1, kit.smallest_finger("nmos"), rows, terminals("A", "Y"))
    return needed_width(error)


def four_fingers(kit):
    width, length = kit.periphery["logic_n"]
    return StripRow("nmos", width, length, ("A",) * 4, ("Y", "VSS", "Y", "VSS", "Y"))


@pytest.mark.parametrize("longest_first", [True, False], ids=["long_short", "short_long"])
def test_longest_row_sets_the_need(kit, longest_first):
    short, long = finger(kit, "nmos", "A", "Y"), four_fingers(kit)
    rows = [long, short] if longest_first else [short, long]
    need = row_need(kit, rows)
    assert need == pytest.approx(row_need(kit, [long]))
    assert need > row_need(kit, [short])


def test_row_one_grid_step_past_the_strip_is_refused(kit):
    rows = [four_fingers(kit), finger(kit, "nmos", "A", "Y")]
    need = row_need(kit, rows)
    with pytest.raises(StripError, match=f"the longest row needs {need:.3f} um"):
        strip(kit, "probe", 1, round(need - kit.grid, 6), rows, terminals("A", "Y"))


def test_row_at_the_strip_width_passes_the_row_check(kit):
    rows = [four_fingers(kit), finger(kit, "nmos", "A", "Y")]
    need = row_need(kit, rows)
    try:
        strip(kit, "probe", 1, need, rows, terminals("A", "Y"))
    except StripError as error:
        # the connectors may still want more room than the rows
        assert "connectors need" in str(error)


def test_finger_wider_than_the_strip_is_refused(kit):
    rows = [finger(kit, "nmos", "A", "Y"), finger(kit, "pmos", "B", "Z")]
    with pytest.raises(StripError, match="probe: the longest row needs"):
        strip(kit, "probe", 1, kit.smallest_finger("nmos"), rows, terminals("A", "B", "Y", "Z"))


# ------------------------------------------------------------------
# terminals
# ------------------------------------------------------------------

def test_terminal_on_no_finger_is_refused(kit):
    with pytest.raises(StripError, match="terminal B reaches no finger"):
        strip(kit, "probe", slices.PITCHES, slices.pitch(kit), inverter(kit), terminals("A", "B", "Y"))


def test_terminal_on_one_finger_passes(kit):
    rows = [finger(kit, "nmos", "A", "Y"), finger(kit, "pmos", "B", "Y")]
    part = strip(kit, "probe", slices.PITCHES, slices.pitch(kit), rows, terminals("A", "B", "Y"))
    assert part.terminals == ("A", "B", "Y", "VDD", "VSS")


def test_garbled_terminal_way_is_refused():
    with pytest.raises(StripError, match="way 'diagonal'"):
        StripTerminal("A", "input", "diagonal")


# ------------------------------------------------------------------
# kit with no passing layer
# ------------------------------------------------------------------

def test_strip_layers_sit_under_the_passing_layer(kit):
    conductors, cuts = kit.stack["conductors"], kit.stack["cuts"]
    level = conductors.index(kit.stack["passing"])
    assert layers(kit) == (conductors[level - 2], conductors[level - 1], cuts[level - 1])


def test_kit_with_no_passing_layer_is_refused(kit):
    stack = {key: value for key, value in kit.stack.items() if key != "passing"}
    bare = dataclasses.replace(kit, stack=stack)
    with pytest.raises(kits.KitError, match="names no passing layer"):
        layers(bare)
    with pytest.raises(kits.KitError, match="names no passing layer"):
        strip(bare, "probe", slices.PITCHES, slices.pitch(kit), inverter(kit), terminals("A", "Y"))


# ------------------------------------------------------------------
# read slices
# ------------------------------------------------------------------

@pytest.fixture
def rows_of(monkeypatch):
    """The rows that each slice builder hands to strip, by part name."""
    kept = {}

    def keep(kit, name, pitches, pitch, rows, strip_terminals, layout=None):
        kept[name] = rows
        return strip(kit, name, pitches, pitch, rows, strip_terminals, layout)

    monkeypatch.setattr(slices, "strip", keep)
    return kept


each_slice = pytest.mark.parametrize("build", [slices.read_slice, slices.reference_slice],
                                     ids=["gc_rslice", "gc_rref"])

BUILDERS = [
    # builder                pitches
    (slices.read_slice,      lambda kit: slices.PITCHES),
    (slices.reference_slice, lambda kit: kit.periphery["reference_cells"] + 1),
]


@pytest.mark.parametrize("build, pitches_of", BUILDERS, ids=["gc_rslice", "gc_rref"])
def test_slice_is_its_pitches_wide(kit, build, pitches_of):
    part = build(kit)
    pitches = pitches_of(kit)
    assert part.pitches == pitches
    assert part.width == pytest.approx(pitches * slices.pitch(kit))
    assert tiler.check_pitch(kit, part, slices.pitch(kit)) == pitches


@each_slice
def test_slice_leaves_the_passing_layer_free(kit, build):
    part = build(kit)
    drawing = part.drawing
    passing = drawing.index(kit.stack["passing"])
    assert db.Region(drawing.cell.begin_shapes_rec(passing)).is_empty()
    assert not db.Region(drawing.cell.begin_shapes_rec(drawing.index(layers(kit)[1]))).is_empty()


@each_slice
def test_slice_netlist_has_one_device_per_finger(kit, rows_of, build):
    part = build(kit)
    fingers = sum(len(row.gates) for row in rows_of[part.name])
    assert fingers > 0
    assert len(device_lines(part)) == fingers


@each_slice
def test_slice_bodies_sit_on_their_supply(kit, build):
    kinds = set()
    for words in device_lines(build(kit)):
        device = kit.device_of(words[5])
        kinds.add(device.kind)
        assert words[4] == SUPPLY[device.kind], " ".join(words)
    assert kinds


# ------------------------------------------------------------------
# track orders of a row
# ------------------------------------------------------------------

def ordered_row(kit, **order):
    """An NMOS row of two gates between three diffusions, its supply in the middle."""
    width, length = kit.periphery["logic_n"]
    return StripRow("nmos", width, length, ("A", "B"), ("X", "VSS", "Y"), **order)


def frame(kit, row):
    return Frame(Metrics(kit), Sizes(kit, row.kind, row.width, row.length), row, {"A", "B", "X", "Y", "VSS"})


def test_supply_in_the_diffusion_order_is_a_shield(kit):
    found = frame(kit, ordered_row(kit, diffusion_order=("X", "VSS", "Y")))
    assert found.shields == [("diffusion", "VSS")]

    # tracks given from the diffusion outwards lie ever further below it
    assert found.below["X"] > found.below["VSS"] > found.below["Y"]


def test_supply_in_the_gate_order_is_a_shield(kit):
    found = frame(kit, ordered_row(kit, gate_order=("A", "B", "VSS")))
    assert found.shields == [("gate", "VSS")]
    assert found.above["A"] < found.above["B"] < found.above["VSS"]


def test_row_with_shields_builds(kit):
    row = ordered_row(kit, diffusion_order=("X", "VSS", "Y"), gate_order=("A", "VSS", "B"))
    part = strip(kit, "probe", slices.PITCHES, slices.pitch(kit), [row], terminals("A", "B", "X", "Y"))
    assert len(device_lines(part)) == 2


def test_no_order_keeps_the_order_of_first_use(kit):
    found = frame(kit, ordered_row(kit))
    assert found.shields == []
    assert found.below["X"] < found.below["Y"]
    assert found.above["A"] < found.above["B"]


@pytest.mark.parametrize("first, second", [("X", "Y"), ("Y", "X")])
def test_diffusion_order_puts_the_first_net_nearest(kit, first, second):
    found = frame(kit, ordered_row(kit, diffusion_order=(first, second)))
    assert found.below[first] > found.below[second]


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_gate_order_puts_the_first_net_nearest(kit, first, second):
    found = frame(kit, ordered_row(kit, gate_order=(first, second)))
    assert found.above[first] < found.above[second]


GARBLED = [
    # band         order
    ("diffusion", ("X",)),
    ("diffusion", ("X", "Y", "Z")),
    ("diffusion", ("X", "X", "Y")),
    ("diffusion", ("X", "VDD", "Y")),
    ("gate",      ("B",)),
    ("gate",      ("A", "B", "C")),
    ("gate",      ("A", "B", "A")),
    ("gate",      ("VDD", "A", "B")),
]


@pytest.mark.parametrize("band, order", GARBLED, ids=[f"{band}_{'_'.join(order)}" for band, order in GARBLED])
def test_garbled_order_is_refused(kit, band, order):
    row = ordered_row(kit, **{f"{band}_order": order})
    nets = "('X', 'Y')" if band == "diffusion" else "('A', 'B')"
    with pytest.raises(StripError, match=rf"probe: the {band} order .* of row 0 is not its nets "
                                         rf"{re.escape(nets)} with at most its supply VSS as a shield"):
        strip(kit, "probe", slices.PITCHES, slices.pitch(kit), [row], terminals("A", "B", "X", "Y"))


# ------------------------------------------------------------------
# turned strips, wells of their own and joined terminals
# ------------------------------------------------------------------

def test_turned_strip_exchanges_its_sides(kit):
    pitch = slices.pitch(kit)
    flat = strip(kit, "probe", 2, pitch, inverter(kit), terminals("A", "Y"))
    turned = strip(kit, "probe", 2, pitch, inverter(kit), terminals("A", "Y"), turned=True)
    assert (turned.width, turned.height) == pytest.approx((flat.height, flat.width))
    for one, other in zip(flat.ports, turned.ports):
        assert (other.x, other.y) == pytest.approx((one.y, one.x))
    assert {port.edges for port in turned.ports if port.name == "A"} == {("bottom", "top")}
    assert flat.netlist == turned.netlist


def own_well(kit, **change):
    width, length = kit.periphery["logic_p"]
    row = StripRow("pmos", width, length, ("VSS",), ("MID", "Y"), body="MID")
    return dataclasses.replace(row, **change)


def test_row_on_a_well_of_its_own_builds_at_the_first_rail(kit):
    part = strip(kit, "probe", 8, slices.pitch(kit), [own_well(kit), finger(kit, "nmos", "A", "Y")],
                 terminals("A", "Y"))
    assert [line[4] for line in device_lines(part)] == ["MID", "VSS"]
    assert "MID" not in part.terminals


@pytest.mark.parametrize("rows", ["middle", "beside_pmos"])
def test_row_on_a_well_of_its_own_away_from_an_end_is_refused(kit, rows):
    first = finger(kit, "nmos", "A", "Y")
    if rows == "middle":
        chosen = [first, finger(kit, "nmos", "A", "Y"), own_well(kit), finger(kit, "nmos", "A", "Y")]
    else:
        chosen = [own_well(kit), finger(kit, "pmos", "A", "Y")]
    with pytest.raises(StripError, match="own well|would share a tie rail"):
        strip(kit, "probe", 8, slices.pitch(kit), chosen, terminals("A", "Y"))


@pytest.mark.parametrize("kind, body", [("nmos", "MID"), ("pmos", "VDD"), ("pmos", "VSS")])
def test_well_of_its_own_off_a_pmos_row_or_on_a_supply_is_refused(kind, body):
    with pytest.raises(StripError, match="well of its own"):
        StripRow(kind, 0.42, 0.15, ("A",), ("Y", "Z"), body=body)


def test_joined_terminal_takes_a_port_a_band_and_no_connector(kit):
    pitch = slices.pitch(kit)
    rows = inverter(kit)
    joined = [StripTerminal("A", "input", joined=True), StripTerminal("Y", "output")]
    part = strip(kit, "probe", 8, pitch, rows, joined)
    plain = strip(kit, "probe", 8, pitch, rows, [StripTerminal("A", "input"), StripTerminal("Y", "output")])
    assert len([port for port in part.ports if port.name == "A"]) == 2
    assert len([port for port in plain.ports if port.name == "A"]) == 1
    layer = kit.layers[layers(kit)[0]]
    count = lambda built: sum(1 for _ in built.drawing.cell.shapes(built.drawing.layout.layer(*layer)).each())
    assert count(part) < count(plain)
