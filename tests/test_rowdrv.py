# ------------------------------------------------------------------
# test_rowdrv.py   row widths, boot capacitor and tiers of the drivers
# ------------------------------------------------------------------

import dataclasses
import re

import pytest

from geomat import kits
from geomat.cells import rowdrv
from geomat.compiler import tiler
from geomat.layout.part import Part

KIT_NAMES = ("sky130", "sg13g2")
TERMINALS = ("SEL", "WWL", "RWL", "KEEPB", "LIFTB", "BOOT", "READB", "VDD", "VSS")
TIMING    = ("KEEPB", "LIFTB", "BOOT", "READB")


def lines_of(part):
    return "".join(part.netlist).splitlines()


# ------------------------------------------------------------------
# row widths
# ------------------------------------------------------------------

WIDEST, MIDDLE, NARROWEST = rowdrv.widths(kits.load("sky130"))


def test_widths_are_the_data_columns_and_the_reference_cells(kit):
    cells = kit.periphery["reference_cells"]
    assert rowdrv.widths(kit) == tuple(columns + cells for columns in rowdrv.MACRO_COLUMNS)
    assert rowdrv.widths(kit) == (WIDEST, MIDDLE, NARROWEST)


def test_more_reference_cells_widen_every_row(kit):
    wider = dataclasses.replace(kit, periphery=dict(kit.periphery, reference_cells=5))
    assert rowdrv.widths(wider) == tuple(width + 5 - kit.periphery["reference_cells"] for width in rowdrv.widths(kit))


@pytest.mark.parametrize("cells", [True, 5.0, "5", None, NARROWEST - 1, WIDEST + 1, 0, -3])
def test_width_outside_the_range_is_refused(kit, cells):
    with pytest.raises(ValueError):
        rowdrv.check_width(kit, cells)


@pytest.mark.parametrize("cells", range(NARROWEST, WIDEST + 1))
def test_every_width_in_the_range_is_taken(kit, cells):
    rowdrv.check_width(kit, cells)


@pytest.mark.parametrize("cells, name", [(WIDEST, "gc_rowdrv"), (NARROWEST + 1, f"gc_rowdrv_{NARROWEST + 1}"),
                                         (NARROWEST, f"gc_rowdrv_{NARROWEST}"),
                                         (WIDEST - 1, f"gc_rowdrv_{WIDEST - 1}")])
def test_name_carries_the_width_but_the_widest(kit, cells, name):
    assert rowdrv.name_of(kit, cells) == name
    assert rowdrv.name_of(kit, cells, outer=True) == name + "_outer"
    assert rowdrv.name_of(kit, cells, "gc_rowpair") == name.replace("gc_rowdrv", "gc_rowpair")


@pytest.mark.parametrize("name", KIT_NAMES)
@pytest.mark.parametrize("cells", [NARROWEST - 1, WIDEST + 1])
def test_driver_outside_the_range_is_refused(name, cells):
    kit = kits.load(name)
    with pytest.raises(ValueError):
        rowdrv.name_of(kit, cells)
    with pytest.raises(ValueError):
        rowdrv.boot_length(kit, cells)
    with pytest.raises(ValueError):
        rowdrv.row_driver(kit, cells)


@pytest.mark.parametrize("name", KIT_NAMES)
@pytest.mark.parametrize("cells", [NARROWEST, WIDEST])
def test_smallest_and_largest_drivers(name, cells):
    kit = kits.load(name)
    part = rowdrv.row_driver(kit, cells)
    assert part.name == rowdrv.name_of(kit, cells)
    assert part.terminals == TERMINALS
    assert f".subckt {part.name} {' '.join(TERMINALS)}" in lines_of(part)
    assert tiler.check_rows(kit, part, rowdrv.row_pitch(kit)) == rowdrv.ROW_PITCHES


# ------------------------------------------------------------------
# boot capacitor length
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", KIT_NAMES)
@pytest.mark.parametrize("narrow, wide", [(NARROWEST, WIDEST), (WIDEST, NARROWEST), (MIDDLE, MIDDLE + 1),
                                          (MIDDLE + 1, MIDDLE), (NARROWEST, MIDDLE), (MIDDLE, NARROWEST)])
def test_length_grows_with_the_width(name, narrow, wide):
    kit = kits.load(name)
    kit = dataclasses.replace(kit, boot=dict(kit.boot, fixed_um2=kit.boot["width"] * 0.2))
    shorter = rowdrv.boot_length(kit, narrow) < rowdrv.boot_length(kit, wide)
    assert shorter == (narrow < wide)


@pytest.mark.parametrize("name", KIT_NAMES)
def test_length_is_whole_double_grid_steps(name):
    kit = kits.load(name)
    step = 2 * kit.grid
    for cells in range(NARROWEST, WIDEST + 1):
        steps = rowdrv.boot_length(kit, cells) / step
        assert steps == pytest.approx(round(steps), abs=1e-9), cells


@pytest.mark.parametrize("name", KIT_NAMES)
def test_length_follows_the_boot_area(name):
    kit = kits.load(name)
    boot = kit.boot
    shortest = kit.devices["nmos"].min_length.value
    for cells in (NARROWEST, WIDEST):
        area = boot["fixed_um2"] + cells * boot["cell_um2"]
        expected = max(area / boot["width"], shortest)
        assert rowdrv.boot_length(kit, cells) == pytest.approx(expected, abs=kit.grid)
        area = max(area, shortest * boot["width"]) + 40.0 * boot["line_um2"]
        expected = area / boot["width"]
        assert rowdrv.boot_length(kit, cells, 40.0) == pytest.approx(expected, abs=kit.grid)


@pytest.mark.parametrize("name", KIT_NAMES)
def test_length_at_the_minimum_is_taken(name):
    kit = kits.load(name)
    shortest = kit.devices["nmos"].min_length.value
    width = kit.boot["width"]
    small = dataclasses.replace(kit, boot=dict(kit.boot, fixed_um2=shortest * width, cell_um2=0.0, line_um2=0.0))
    assert rowdrv.boot_length(small, NARROWEST) == pytest.approx(shortest)


@pytest.mark.parametrize("name", KIT_NAMES)
def test_length_under_the_minimum_takes_the_minimum(name):
    kit = kits.load(name)
    shortest = kit.devices["nmos"].min_length.value
    width = kit.boot["width"]
    under = (shortest - 2 * kit.grid) * width
    small = dataclasses.replace(kit, boot=dict(kit.boot, fixed_um2=under, cell_um2=0.0))
    assert rowdrv.boot_length(small, NARROWEST) == pytest.approx(shortest)
    assert rowdrv.boot_length(small, NARROWEST, 10.0) == pytest.approx(
        shortest + 10.0 * kit.boot["line_um2"] / width, abs=kit.grid)


# ------------------------------------------------------------------
# trim of short rows
# ------------------------------------------------------------------

def trimmed(kit, um2, cells):
    return dataclasses.replace(kit, boot=dict(kit.boot, trim_um2=um2, trim_cells=cells))


@pytest.mark.parametrize("name", KIT_NAMES)
def test_trim_by_hand(name):
    kit = trimmed(kits.load(name), 0.2, NARROWEST + 7.0)
    width = kit.boot["trim_width"]
    assert rowdrv.trim_length(kit, NARROWEST) == pytest.approx(7 * 0.2 / width, abs=kit.grid)
    assert rowdrv.trim_length(kit, NARROWEST + 6) == pytest.approx(0.2 / width, abs=kit.grid)
    assert rowdrv.trim_length(kit, NARROWEST + 7) == 0.0
    assert rowdrv.trim_length(kit, WIDEST) == 0.0


@pytest.mark.parametrize("name", KIT_NAMES)
@pytest.mark.parametrize("narrow, wide", [(NARROWEST, MIDDLE), (MIDDLE, NARROWEST)])
def test_trim_shrinks_with_the_width(name, narrow, wide):
    kit = trimmed(kits.load(name), 0.2, MIDDLE + 3.0)
    longer = rowdrv.trim_length(kit, narrow) > rowdrv.trim_length(kit, wide)
    assert longer == (narrow < wide)


@pytest.mark.parametrize("name", KIT_NAMES)
def test_trim_adds_one_finger_with_its_gate_on_the_word_line(name):
    kit = trimmed(kits.load(name), 0.2, NARROWEST + 7.0)
    trims = [line for line in lines_of(rowdrv.row_driver(kit, NARROWEST))
             if line.split()[1:4] == ["VSS", "WWL", "VSS"]]
    assert len(trims) == 1
    assert not [line for line in lines_of(rowdrv.row_driver(kit, WIDEST))
                if line.split()[1:4] == ["VSS", "WWL", "VSS"]]


# ------------------------------------------------------------------
# netlists of two widths
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", KIT_NAMES)
def test_widths_differ_in_the_boot_length_alone(name):
    kit = kits.load(name)
    kit = dataclasses.replace(kit, boot=dict(kit.boot, fixed_um2=kit.boot["width"] * 0.2, trim_um2=0.0))
    narrow = [line.replace(f"gc_rowdrv_{NARROWEST}", "gc_rowdrv")
              for line in lines_of(rowdrv.row_driver(kit, NARROWEST))]
    wide = lines_of(rowdrv.row_driver(kit, WIDEST))
    assert len(narrow) == len(wide)

    # the one line apart is the boot capacitor, with its gate on PLATE
    apart = [index for index, (one, other) in enumerate(zip(narrow, wide)) if one != other]
    assert len(apart) == 1
    index, = apart
    assert wide[index].split()[1:4] == ["WWL", "PLATE", "WWL"]

    length = rf"\b{kit.netlist['length']}=([\d.]+){kit.netlist['unit']}(?=\s|$)"
    found = [re.search(length, line) for line in (narrow[index], wide[index])]
    assert all(found), narrow[index]
    assert float(found[0].group(1)) == pytest.approx(rowdrv.boot_length(kit, NARROWEST))
    assert float(found[1].group(1)) == pytest.approx(rowdrv.boot_length(kit, WIDEST))
    assert re.sub(length, "", narrow[index]) == re.sub(length, "", wide[index])


# ------------------------------------------------------------------
# tiers, pairs and the block
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", KIT_NAMES)
def test_outer_boot_carries_the_wire_over_the_inner_tier(name):
    kit = kits.load(name)
    pair = rowdrv.row_pair(kit, MIDDLE)
    calls = [line.split() for line in lines_of(pair) if line.startswith(("Xouter", "Xinner"))]
    assert [call[-1] for call in calls] == [f"gc_rowdrv_{MIDDLE}_outer", f"gc_rowdrv_{MIDDLE}"]
    inner = rowdrv.row_driver(kit, MIDDLE)
    bars = rowdrv.bars(inner, "WWL")
    wire = kit.snap(2 * inner.width - min(bars) - max(bars))
    assert wire > inner.width / 2
    outer = rowdrv.row_driver(kit, MIDDLE, wire=wire)
    assert rowdrv.boot_length(kit, MIDDLE, wire) > rowdrv.boot_length(kit, MIDDLE)
    assert outer.width == pytest.approx(inner.width)


@pytest.mark.parametrize("name", KIT_NAMES)
def test_pair_and_block_stand_at_the_row_pitch(name):
    kit = kits.load(name)
    pitch = rowdrv.row_pitch(kit)
    pair = rowdrv.row_pair(kit)
    assert pair.terminals == ("SEL0", "WWL0", "RWL0", "SEL1", "WWL1", "RWL1") + TIMING + ("VDD", "VSS")
    assert tiler.check_rows(kit, pair, pitch) == 2
    block = rowdrv.row_block(kit)
    assert block.height == pytest.approx(rowdrv.BLOCK_ROWS * pitch, abs=kit.grid)
    rows = [f"{net}{row}" for row in range(rowdrv.BLOCK_ROWS) for net in ("SEL", "WWL", "RWL")]
    assert block.terminals == tuple(rows) + TIMING + ("VDD", "VSS")


@pytest.mark.parametrize("name", KIT_NAMES)
def test_word_lines_leave_in_the_order_of_the_rows(name):
    kit = kits.load(name)
    heights = rowdrv.line_heights(kit, rowdrv.row_pitch(kit))
    order = [heights[net] for net in ("WWL0", "SEL0", "RWL0", "RWL1", "SEL1", "WWL1")]
    assert order == sorted(order)
    space = kit.rule(f"{kit.stack['passing']}_space") + kit.rule(f"{kit.stack['passing']}_width")
    assert min(high - low for low, high in zip(order, order[1:])) >= space


@pytest.mark.parametrize("name", KIT_NAMES)
@pytest.mark.parametrize("rows", [1, 3, 15])
def test_block_of_odd_rows_is_refused(name, rows):
    with pytest.raises(ValueError, match="whole row pairs"):
        rowdrv.row_block(kits.load(name), rows=rows)


@pytest.mark.parametrize("name", KIT_NAMES)
@pytest.mark.parametrize("shift", [-1, 1])
def test_tiler_refuses_a_driver_off_the_row_pitch(name, shift):
    kit = kits.load(name)
    pitch = rowdrv.row_pitch(kit)
    off = Part("off", None, (), (), 10.0, 2 * pitch + shift * kit.grid, pitches=2)
    with pytest.raises(tiler.PitchError, match="row pitches"):
        tiler.check_rows(kit, off, pitch)
    at = Part("at", None, (), (), 10.0, 2 * pitch, pitches=2)
    assert tiler.check_rows(kit, at, pitch) == 2
    with pytest.raises(tiler.PitchError, match="declares no height"):
        tiler.check_rows(kit, Part("none", None, (), (), 10.0, 2 * pitch), pitch)


@pytest.mark.parametrize("name", KIT_NAMES)
def test_timing_shares_the_lines_of_the_drivers(name):
    timing = rowdrv.row_time(kits.load(name))
    assert timing.terminals == ("WRITE", "READ") + TIMING + ("VDD", "VSS")
