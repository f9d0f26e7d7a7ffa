# ------------------------------------------------------------------
# test_tiler.py   array size limits and mirrored placement
# ------------------------------------------------------------------

import klayout.db as db
import pytest

from geomat.cells import bitcell, tap
from geomat.compiler import tiler


SIZES = {"gc_core_8x8": (8, 8), "gc_core_16x16": (16, 16)}


@pytest.fixture(params=[(8, 8), (16, 16)], ids=["8x8", "16x16"])
def core(kit, request):
    return tiler.core(kit, *request.param)


def outlines(array, name):
    """Boundary boxes of the placed instances of one cell, in the array's frame."""
    drawing = array.drawing
    boundary = drawing.index("boundary")
    return [instance.cell.bbox_per_layer(boundary).transformed(instance.trans)
            for instance in drawing.cell.each_inst() if instance.cell.name == name]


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
