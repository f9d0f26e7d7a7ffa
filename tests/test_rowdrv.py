# ------------------------------------------------------------------
# test_rowdrv.py   row widths and the boot capacitor of gc_rowdrv
# ------------------------------------------------------------------

import dataclasses
import re

import pytest

from geomat import kits
from geomat.cells import rowdrv

KIT_NAMES = ("sky130", "sg13g2")
TERMINALS = ("SEL", "WRITE", "READ", "WWL", "RWL", "VDD", "VSS")


def lines_of(part):
    return "".join(part.netlist).splitlines()


# ------------------------------------------------------------------
# row widths
# ------------------------------------------------------------------

@pytest.mark.parametrize("cells", [True, 3.0, "3", None, 1, 18, 0, -3])
def test_width_outside_the_range_is_refused(cells):
    with pytest.raises(ValueError):
        rowdrv.check_width(cells)


@pytest.mark.parametrize("cells", range(2, 18))
def test_every_width_in_the_range_is_taken(cells):
    rowdrv.check_width(cells)


@pytest.mark.parametrize("cells, name", [(17, "gc_rowdrv"), (2, "gc_rowdrv_2"), (3, "gc_rowdrv_3"),
                                         (16, "gc_rowdrv_16")])
def test_name_carries_the_width_but_the_central(cells, name):
    assert rowdrv.name_of(cells) == name


@pytest.mark.parametrize("name", KIT_NAMES)
@pytest.mark.parametrize("cells", [1, 18])
def test_driver_outside_the_range_is_refused(name, cells):
    kit = kits.load(name)
    with pytest.raises(ValueError):
        rowdrv.name_of(cells)
    with pytest.raises(ValueError):
        rowdrv.boot_length(kit, cells)
    with pytest.raises(ValueError):
        rowdrv.row_driver(kit, cells)


@pytest.mark.parametrize("name", KIT_NAMES)
@pytest.mark.parametrize("cells", [2, 17])
def test_smallest_and_largest_drivers(name, cells):
    kit = kits.load(name)
    part = rowdrv.row_driver(kit, cells)
    assert part.name == rowdrv.name_of(cells)
    assert part.terminals == TERMINALS
    assert f".subckt {part.name} {' '.join(TERMINALS)}" in lines_of(part)


# ------------------------------------------------------------------
# boot capacitor length
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", KIT_NAMES)
@pytest.mark.parametrize("narrow, wide", [(2, 17), (17, 2), (9, 10), (10, 9), (3, 9), (9, 3)])
def test_length_grows_with_the_width(name, narrow, wide):
    kit = kits.load(name)
    shorter = rowdrv.boot_length(kit, narrow) < rowdrv.boot_length(kit, wide)
    assert shorter == (narrow < wide)


@pytest.mark.parametrize("name", KIT_NAMES)
def test_length_is_whole_double_grid_steps(name):
    kit = kits.load(name)
    step = 2 * kit.grid
    for cells in range(2, 18):
        steps = rowdrv.boot_length(kit, cells) / step
        assert steps == pytest.approx(round(steps), abs=1e-9), cells


@pytest.mark.parametrize("name", KIT_NAMES)
def test_length_follows_the_boot_area(name):
    kit = kits.load(name)
    boot = kit.boot
    for cells in (2, 17):
        area = boot["fixed_um2"] + cells * boot["cell_um2"]
        assert rowdrv.boot_length(kit, cells) == pytest.approx(area / boot["width"], abs=kit.grid)


@pytest.mark.parametrize("name", KIT_NAMES)
def test_length_at_the_minimum_is_taken(name):
    kit = kits.load(name)
    shortest = kit.devices["nmos"].min_length.value
    width = kit.boot["width"]
    small = dataclasses.replace(kit, boot={"width": width, "fixed_um2": shortest * width, "cell_um2": 0.0})
    assert rowdrv.boot_length(small, 2) == pytest.approx(shortest)


@pytest.mark.parametrize("name", KIT_NAMES)
def test_length_under_the_minimum_is_refused(name):
    kit = kits.load(name)
    shortest = kit.devices["nmos"].min_length.value
    width = kit.boot["width"]
    under = (shortest - 2 * kit.grid) * width
    small = dataclasses.replace(kit, boot={"width": width, "fixed_um2": under, "cell_um2": 0.0})
    with pytest.raises(ValueError, match="below"):
        rowdrv.boot_length(small, 2)
    with pytest.raises(ValueError, match="below"):
        rowdrv.row_driver(small, 2)


# ------------------------------------------------------------------
# netlists of two widths
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", KIT_NAMES)
def test_widths_differ_in_the_boot_length_alone(name):
    kit = kits.load(name)
    narrow = [line.replace("gc_rowdrv_3", "gc_rowdrv") for line in lines_of(rowdrv.row_driver(kit, 3))]
    wide = lines_of(rowdrv.row_driver(kit, 17))
    assert len(narrow) == len(wide)

    # the one line apart is the device of the boot block
    apart = [index for index, (one, other) in enumerate(zip(narrow, wide)) if one != other]
    assert len(apart) == 1
    index, = apart
    heads = [line for line in wide[:index] if line.startswith(".subckt ")]
    assert heads[-1].split()[1] == "gc_rowdrv_boot"

    length = rf"\b{kit.netlist['length']}=([\d.]+){kit.netlist['unit']}(?=\s|$)"
    found = [re.search(length, line) for line in (narrow[index], wide[index])]
    assert all(found), narrow[index]
    assert float(found[0].group(1)) == pytest.approx(rowdrv.boot_length(kit, 3))
    assert float(found[1].group(1)) == pytest.approx(rowdrv.boot_length(kit, 17))
    assert re.sub(length, "", narrow[index]) == re.sub(length, "", wide[index])
