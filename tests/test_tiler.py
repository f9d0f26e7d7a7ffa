# ------------------------------------------------------------------
# test_tiler.py   array limits, placement, column group and read stack
# ------------------------------------------------------------------

import dataclasses
import re

import klayout.db as db
import pytest

from geomat.cells import bitcell, slices, tap
from geomat.compiler import tiler
from geomat.layout.draw import nm
from shapes import centres, covers, merged, outlines


SIZES = {"gc_core_8x8": (8, 8), "gc_core_16x16": (16, 16)}


@pytest.fixture(params=[(8, 8), (16, 16)], ids=["8x8", "16x16"])
def core(kit, request):
    return tiler.core(kit, *request.param)


# ------------------------------------------------------------------
# size limits
# ------------------------------------------------------------------

@pytest.mark.parametrize("rows, columns", [(7, 8), (17, 8), (8, 7), (8, 17)])
def test_size_past_limit_is_refused(rows, columns):
    with pytest.raises(ValueError):
        tiler.check_size(rows, columns)


@pytest.mark.parametrize("rows, columns", [(8, 8), (16, 16), (8, 16), (16, 8)])
def test_size_at_limit_passes(rows, columns):
    tiler.check_size(rows, columns)


@pytest.mark.parametrize("value", [12.0, "8", True])
@pytest.mark.parametrize("side", ["rows", "columns"])
def test_size_not_whole_number_is_refused(side, value):
    size = {"rows": 8, "columns": 8, side: value}
    with pytest.raises(ValueError):
        tiler.check_size(size["rows"], size["columns"])


# ------------------------------------------------------------------
# placement
# ------------------------------------------------------------------

def test_eight_by_eight_holds_64_bitcells(kit):
    array = tiler.core(kit, 8, 8)
    assert len(outlines(array, bitcell.NAME)) == 64


def test_every_place_holds_one_bitcell(core):
    rows, columns = SIZES[core.name]
    assert len(outlines(core, bitcell.NAME)) == rows * columns


def test_bitcells_use_all_four_orientations(core):
    turns = {instance.trans.rot for instance in core.drawing.cell.each_inst() if instance.cell.name == bitcell.NAME}
    assert len(turns) == 4


def test_bitcells_tile_without_gap_or_overlap(core):
    boxes = outlines(core, bitcell.NAME)
    region = db.Region(boxes)
    assert region.merged().area() == sum(box.area() for box in boxes)
    assert region.merged().area() == region.bbox().area()


def test_cells_and_taps_fill_the_array(core):
    boxes = outlines(core, bitcell.NAME) + outlines(core, tap.NAME)
    region = db.Region(boxes)
    frame = db.Region(core.drawing.cell.shapes(core.drawing.index("boundary"))).bbox()
    assert region.merged().area() == sum(box.area() for box in boxes)
    assert region.bbox() == frame
    assert region.merged().area() == frame.area()


# ------------------------------------------------------------------
# column pitch of strip parts
# ------------------------------------------------------------------

@pytest.mark.parametrize("steps", [-1, 1])
def test_part_one_grid_step_off_its_pitch_is_refused(kit, steps):
    piece = slices.read_slice(kit)
    off = dataclasses.replace(piece, width=round(piece.width + steps * kit.grid, 6))
    with pytest.raises(tiler.PitchError, match="gc_rslice is .* not 8 column pitches"):
        tiler.check_pitch(kit, off, slices.pitch(kit))


def test_part_at_its_pitch_passes(kit):
    piece = slices.read_slice(kit)
    assert tiler.check_pitch(kit, piece, slices.pitch(kit)) == slices.PITCHES


def test_part_with_other_pitch_count_is_refused(kit):
    piece = dataclasses.replace(slices.read_slice(kit), pitches=slices.PITCHES - 1)
    with pytest.raises(tiler.PitchError, match="not 7 column pitches"):
        tiler.check_pitch(kit, piece, slices.pitch(kit))


def test_part_with_no_pitches_is_refused(kit):
    cell = bitcell.part(kit, bitcell.Sizes.starting(kit))
    assert cell.pitches is None
    with pytest.raises(tiler.PitchError, match="gc2t declares no width in column pitches"):
        tiler.check_pitch(kit, cell, slices.pitch(kit))


# ------------------------------------------------------------------
# column group
# ------------------------------------------------------------------

@pytest.fixture
def group(kit):
    return tiler.group(kit)


def test_read_bit_lines_run_the_stack_height(kit, group):
    piece = slices.read_slice(kit)
    line = kit.rule(f"{kit.stack['passing']}_width")
    top = piece.pitches * piece.height
    region = merged(group, kit.stack["passing"])
    bit_lines = [port for port in group.ports if re.fullmatch(r"RBL\d+", port.name)]

    assert [port.name for port in bit_lines] == [f"RBL{column}" for column in range(slices.PITCHES)]
    for port in bit_lines:
        assert port.layer == kit.stack["passing"]
        assert covers(region, port.x - line / 2, 0.0, port.x + line / 2, top), port.name


def test_outputs_touch_the_bottom_edge(group):
    outputs = [port for port in group.ports if re.fullmatch(r"Q\d+", port.name)]

    assert [port.name for port in outputs] == [f"Q{column}" for column in range(slices.PITCHES)]
    for port in outputs:
        assert "bottom" in port.edges
        spot = db.Region(db.Box(nm(port.x), nm(port.y), nm(port.x) + 1, nm(port.y) + 1))
        line = merged(group, port.layer).interacting(spot)
        assert not line.is_empty(), port.name
        assert line.bbox().bottom == 0, port.name


def test_group_slices_hold_their_pitch(kit, group):
    piece = slices.read_slice(kit)
    pitch = slices.pitch(kit)
    stack, = outlines(group, "gc_rstack")
    placed = outlines(tiler.read_stack(kit), piece.name)

    assert (stack.left, stack.bottom) == (0, 0)
    assert tiler.check_pitch(kit, piece, pitch) == slices.PITCHES
    assert len(placed) == piece.pitches
    assert {box.width() for box in placed} == {nm(piece.pitches * pitch)}
    assert len({box.left for box in placed}) == 1


# ------------------------------------------------------------------
# read stack
# ------------------------------------------------------------------

@pytest.fixture
def read_stack(kit):
    return tiler.read_stack(kit)


@pytest.mark.parametrize("make, slice_of, name", [
    (tiler.read_stack,  slices.read_slice,  "gc_rstack"),
    (tiler.write_stack, slices.write_slice, "gc_wstack"),
])
def test_stack_is_as_many_pitches_as_the_slice(kit, make, slice_of, name):
    stack, piece = make(kit), slice_of(kit)
    assert stack.name == name
    assert stack.pitches == piece.pitches == slices.PITCHES
    assert stack.width == pytest.approx(2 * tap.width(kit) + piece.pitches * slices.pitch(kit))
    assert stack.height == pytest.approx(piece.pitches * piece.height)


def test_stack_terminals_run_column_by_column(read_stack):
    expected = []
    for column in range(slices.PITCHES):
        expected += [f"{net}{column}" for net in ("RBL", "Q", "RBLR", "PRECHARGE_B", "SAES", "DUMMY", "SAED")]
        if column == 0:
            expected += ["VDD", "VSS"]
    assert read_stack.terminals == tuple(expected)


def test_stack_places_column_zero_in_the_top_tier(kit, read_stack):
    piece = slices.read_slice(kit)
    placed = outlines(read_stack, piece.name)
    bottoms = sorted(box.bottom for box in placed)
    assert bottoms == [nm(tier * piece.height) for tier in range(piece.pitches)]
    assert {box.left for box in placed} == {nm(tap.width(kit))}
    for column in range(slices.PITCHES):
        y_tier = (slices.PITCHES - 1 - column) * piece.height
        assert read_stack.port(f"SAED{column}").y == pytest.approx(y_tier + piece.port("SAED").y), column


def test_stack_bit_lines_run_its_whole_height(kit, read_stack):
    line = kit.rule(f"{kit.stack['passing']}_width")
    region = merged(read_stack, kit.stack["passing"])
    for column in range(slices.PITCHES):
        port = read_stack.port(f"RBL{column}")
        assert port.layer == kit.stack["passing"]
        assert covers(region, port.x - line / 2, 0.0, port.x + line / 2, read_stack.height), port.name


def test_stack_outputs_reach_the_bottom_edge(kit, read_stack):
    piece = slices.read_slice(kit)
    for column in range(slices.PITCHES):
        port = read_stack.port(f"Q{column}")
        assert "bottom" in port.edges
        spot = db.Region(db.Box(nm(port.x), nm(port.y), nm(port.x) + 1, nm(port.y) + 1))
        line = merged(read_stack, port.layer).interacting(spot)
        assert not line.is_empty(), port.name
        assert line.bbox().bottom == 0, port.name

        # up to the Q bar of its own tier
        bar = (slices.PITCHES - 1 - column) * piece.height + piece.port("Q").y
        assert line.bbox().top >= nm(bar), port.name


@pytest.mark.parametrize("make, slice_of", [(tiler.read_stack, slices.read_slice),
                                             (tiler.write_stack, slices.write_slice)])
def test_stack_supply_lines_land_on_rails_of_their_net(kit, make, slice_of):
    built, piece = make(kit), slice_of(kit)
    pitch = slices.pitch(kit)
    stack = tiler.Stack(kit, pitch)
    rails = {net: sorted(tier * piece.height + port.y for tier in range(piece.pitches)
                         for port in piece.ports if port.name == net) for net in ("VDD", "VSS")}
    cuts = centres(built, stack.cut)
    passing = merged(built, stack.passing)
    size = stack.cut_size

    nets = []
    for column in range(slices.PITCHES):
        x_line = tap.width(kit) + column * pitch + stack.slots[2]
        landed = sorted(y for x, y in cuts if abs(x - x_line) < kit.grid / 2)
        net, = [net for net, heights in rails.items() if landed == pytest.approx(heights, abs=kit.grid / 2)]
        nets.append(net)
        for y in landed:
            assert covers(passing, x_line - size / 2, y - size / 2, x_line + size / 2, y + size / 2), (column, y)
    assert nets == ["VSS", "VDD"] * (slices.PITCHES // 2)
