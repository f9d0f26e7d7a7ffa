# ------------------------------------------------------------------
# test_write_slice.py   write slices, write stack and refcol write side
# ------------------------------------------------------------------

import dataclasses

import klayout.db as db
import pytest

from geomat.cells import slices, tap
from geomat.compiler import tiler
from geomat.layout.draw import DBU, nm
from shapes import centres, covers, merged, outlines
from geomat.layout.strip import StripError

RAIL = {"nmos": "VSS", "pmos": "VDD"}

WRITE_TERMINALS     = ("WBL", "D", "WE", "VBN", "VWR", "VDD", "VSS")
REFERENCE_TERMINALS = ("WBLR", "VMID", "WE", "VBN", "VDD", "VSS")

# the diffusion nets of the fingers on one gate; where the gate also
# drives logic beside the function, only its fingers that touch a net
# of the function other than a rail are compared
FINGERS = [
    # cell        kind    gate    diffusion nets               shared
    ("gc_wslice", "nmos", "DN",   ("M TAIL",),                  False),
    ("gc_wslice", "nmos", "D",    ("O TAIL",),                  True),
    ("gc_wslice", "pmos", "M",    ("M VDD", "O VDD"),           False),
    ("gc_wslice", "nmos", "VBN",  ("FOOT TAIL",),               False),
    ("gc_wslice", "nmos", "WED",  ("FOOT VSS",),                False),
    ("gc_wslice", "nmos", "O",    ("WBL VSS",),                 False),
    ("gc_wslice", "pmos", "O",    ("WBL VWR",),                 False),
    ("gc_wslice", "pmos", "WED",  ("O VDD",),                   False),
    ("gc_wref",   "nmos", "VMID", ("M TAIL",),                  False),
    ("gc_wref",   "nmos", "WBLR", ("WBLR TAIL",),               False),
    ("gc_wref",   "pmos", "M",    ("M VDD", "WBLR VDD"),        True),
    ("gc_wref",   "nmos", "VBN",  ("FOOT TAIL",),               False),
    ("gc_wref",   "nmos", "WED",  ("FOOT VSS",),                False),
    ("gc_wref",   "pmos", "WED",  ("M VDD",),                   False),
    ("gc_wref",   "nmos", "WEB",  ("WBLR VSS",),                True),
    ("gc_wref",   "nmos", "MH",   ("WBLR VSS",),                False),
]
SLICES = {"gc_wslice": slices.write_slice, "gc_wref": slices.reference_write_slice}


def under(part, port):
    """Box of the merged shape on the port's layer under its label."""
    spot = db.Region(db.Box(nm(port.x), nm(port.y), nm(port.x) + 1, nm(port.y) + 1))
    shape = merged(part, port.layer).interacting(spot)
    assert not shape.is_empty(), port.name
    return shape.bbox()


def calls(part):
    """{instance: [nets and cell]} of the part's own subcircuit."""
    lines = part.netlist[-1].splitlines()
    assert lines[0] == f".subckt {part.name} {' '.join(part.terminals)}"
    return {tokens[0]: tokens[1:] for tokens in (line.split() for line in lines[1:-1])}


def fingers(kit, part):
    """(kind, gate, diffusion nets, body) of each device line of the part's own subcircuit."""
    kinds = {kit.devices[kind].model: kind for kind in RAIL}
    found = []
    for drain, gate, source, body, model, *_ in calls(part).values():
        found.append((kinds[model], gate, frozenset((drain, source)), body))
    return found


# ------------------------------------------------------------------
# write slice and reference write slice
# ------------------------------------------------------------------

@pytest.mark.parametrize("name, terminals", [("gc_wslice", WRITE_TERMINALS), ("gc_wref", REFERENCE_TERMINALS)])
def test_write_slices_hold_their_pitch_and_terminals(kit, name, terminals):
    part = SLICES[name](kit)
    assert part.name == name
    assert tiler.check_pitch(kit, part, slices.pitch(kit)) == slices.PITCHES
    assert part.width == pytest.approx(slices.PITCHES * slices.pitch(kit))
    assert part.terminals == terminals
    assert part.netlist[-1].splitlines()[0] == f".subckt {name} {' '.join(terminals)}"


@pytest.mark.parametrize("name, kind, gate, ends, shared", FINGERS,
                         ids=[f"{name}-{kind}-{gate}" for name, kind, gate, *_ in FINGERS])
def test_fingers_on_each_gate_join_their_nets(kit, name, kind, gate, ends, shared):
    found = {nets for found_kind, found_gate, nets, _ in fingers(kit, SLICES[name](kit))
             if (found_kind, found_gate) == (kind, gate)}
    expected = {frozenset(pair.split()) for pair in ends}
    if shared:
        own = set().union(*expected) - set(RAIL.values())
        found = {nets for nets in found if nets & own}
    assert found == expected


@pytest.mark.parametrize("name", list(SLICES))
def test_every_dummy_is_held_off(kit, name):
    found = fingers(kit, SLICES[name](kit))
    for kind, gate, nets, body in found:
        assert body == RAIL[kind], (kind, gate, nets)
        if gate in RAIL.values():
            assert gate == RAIL[kind], (kind, gate, nets)

    # dummies at both ends
    pair = [nets for kind, gate, nets, _ in found if (kind, gate) == ("nmos", "VSS") and "TAIL" in nets]
    mirror = [nets for kind, gate, nets, _ in found if (kind, gate, nets) == ("pmos", "VDD", {"VDD"})]
    assert len(pair) == len(mirror) == 2


# ------------------------------------------------------------------
# write stack
# ------------------------------------------------------------------

@pytest.fixture
def write_stack(kit):
    return tiler.write_stack(kit)


def test_write_stack_terminals_run_column_by_column(write_stack):
    expected, lines = [], {}
    for column in range(slices.PITCHES):
        nets = [f"{net}{column}" for net in WRITE_TERMINALS[:-2]]
        expected += nets + (["VDD", "VSS"] if column == 0 else [])
        lines[f"Xslice{column}"] = nets + ["VDD", "VSS", "gc_wslice"]
    assert write_stack.terminals == tuple(expected)
    assert calls(write_stack) == lines


def test_write_stack_places_column_zero_in_the_bottom_tier(kit, write_stack):
    piece = slices.write_slice(kit)
    placed = outlines(write_stack, piece.name)
    assert sorted(box.bottom for box in placed) == [nm(tier * piece.height) for tier in range(piece.pitches)]
    assert {box.left for box in placed} == {nm(tap.width(kit))}
    for column in range(slices.PITCHES):
        y_tier = column * piece.height
        assert write_stack.port(f"WE{column}").y == pytest.approx(y_tier + piece.port("WE").y), column


def test_write_bit_lines_run_the_whole_height_onto_their_bars(kit, write_stack):
    piece = slices.write_slice(kit)
    stack = tiler.Stack(kit, slices.pitch(kit))
    region = merged(write_stack, stack.passing)
    cuts = centres(write_stack, stack.cut)
    for column in range(slices.PITCHES):
        port = write_stack.port(f"WBL{column}")
        assert (port.layer, port.edges) == (stack.passing, ("bottom",)), port.name
        assert 0.0 < port.y <= stack.line, port.name
        assert covers(region, port.x - stack.line / 2, 0.0, port.x + stack.line / 2, write_stack.height), port.name

        # onto its own bar
        bar = column * piece.height + piece.port("WBL").y
        assert (port.x, bar) in [pytest.approx(cut, abs=kit.grid / 2) for cut in cuts], port.name


def test_write_data_pins_reach_the_top_edge_from_their_bars(kit, write_stack):
    piece = slices.write_slice(kit)
    for column in range(slices.PITCHES):
        port = write_stack.port(f"D{column}")
        assert (port.layer, port.edges) == (kit.stack["output"], ("top",)), port.name
        line = under(write_stack, port)
        assert line.top == nm(write_stack.height), port.name

        # down to its own bar
        y_tier = column * piece.height
        assert nm(y_tier) <= line.bottom <= nm(y_tier + piece.port("D").y), port.name


# ------------------------------------------------------------------
# read stack after the shared tiers
# ------------------------------------------------------------------

def test_read_bit_line_ports_stay_on_the_top_edge(kit):
    read_stack = tiler.read_stack(kit)
    passing = kit.stack["passing"]
    line = kit.rule(f"{passing}_width")
    for column in range(slices.PITCHES):
        port = read_stack.port(f"RBL{column}")
        assert (port.direction, port.layer, port.edges) == ("inout", passing, ("top",)), port.name
        assert read_stack.height - line <= port.y < read_stack.height, port.name
        assert under(read_stack, port).top == nm(read_stack.height), port.name


# ------------------------------------------------------------------
# reference column write side
# ------------------------------------------------------------------

@pytest.fixture
def reference(kit):
    return tiler.reference_column(kit)


def test_reference_write_slice_sits_once_above_the_array(kit, reference):
    stack = tiler.Stack(kit, slices.pitch(kit))
    writer, = outlines(reference, "gc_wref")
    cells, = outlines(reference, "gc_refcol_cells")
    assert writer.left == 0
    assert writer.bottom * DBU == pytest.approx(cells.top * DBU + stack.gap, abs=kit.grid / 2)
    assert reference.height == pytest.approx(writer.bottom * DBU + tiler.write_stack(kit).height)


def test_reference_write_line_runs_the_write_stack(kit, reference):
    stack = tiler.Stack(kit, slices.pitch(kit))
    writer, = outlines(reference, "gc_wref")
    x_line = tap.width(kit) + stack.slots[1]
    bottom = writer.bottom * DBU
    assert covers(merged(reference, stack.passing), x_line - stack.line / 2, bottom, x_line + stack.line / 2,
                  reference.height)

    # onto the WBLR bar
    bar = bottom + slices.reference_write_slice(kit).port("WBLR").y
    assert (x_line, bar) in [pytest.approx(cut, abs=kit.grid / 2) for cut in centres(reference, stack.cut)]


@pytest.mark.parametrize("name", ["WE", "VBN", "VMID"])
def test_reference_write_controls_enter_at_the_left_edge(kit, reference, name):
    writer, = outlines(reference, "gc_wref")
    port, = [port for port in reference.ports if port.name == name]
    assert port.edges == ("left",)
    assert port.y == pytest.approx(writer.bottom * DBU + slices.reference_write_slice(kit).port(name).y)
    assert under(reference, port).left == 0


# the boundary of gc_wref is narrowed to one pitch to make the cells the wider part
@pytest.mark.parametrize("pitches, widest", [(slices.PITCHES, "gc_wref"), (1, "gc_refcol_cells")])
def test_reference_column_is_as_wide_as_its_widest_part(kit, monkeypatch, pitches, widest):
    make, pitch = slices.reference_write_slice, slices.pitch(kit)

    def narrowed(kit, layout=None):
        return dataclasses.replace(make(kit, layout), pitches=pitches, width=round(pitches * pitch, 6))

    monkeypatch.setattr(slices, "reference_write_slice", narrowed)
    reference = tiler.reference_column(kit)
    cells, = outlines(reference, "gc_refcol_cells")
    widths = {"gc_wref": pitches * pitch, "gc_refcol_cells": cells.width() * DBU}
    assert widths[widest] > min(widths.values())
    assert reference.width == pytest.approx(widths[widest])


def test_reference_column_places_gc_wref_on_its_write_nets(reference):
    assert calls(reference)["Xwrite"] == ["WBLR", "VMID", "WE", "VBN", "VDD", "VSS", "gc_wref"]
    assert sum(text.startswith(".subckt gc_wref ") for text in reference.netlist) == 1


# ------------------------------------------------------------------
# refusals
# ------------------------------------------------------------------

@pytest.mark.parametrize("steps", [-1, 1])
def test_write_slice_one_grid_step_off_its_pitch_is_refused(kit, steps):
    piece = slices.write_slice(kit)
    off = dataclasses.replace(piece, width=round(piece.width + steps * kit.grid, 6))
    with pytest.raises(tiler.PitchError, match=f"gc_wslice is .* not {slices.PITCHES} column pitches"):
        tiler.check_pitch(kit, off, slices.pitch(kit))


def test_write_slice_rows_in_four_pitches_are_refused(kit, monkeypatch):
    monkeypatch.setattr(slices, "PITCHES", 4)
    width = 4 * slices.pitch(kit)
    with pytest.raises(StripError, match=f"gc_wslice: .* more than the strip's {width:.3f} um"):
        slices.write_slice(kit)
