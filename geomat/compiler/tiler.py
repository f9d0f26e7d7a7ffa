# ------------------------------------------------------------------
# tiler.py   bitcell arrays with tap columns at both edges
# ------------------------------------------------------------------

import math

from ..cells import bitcell, tap
from ..layout.draw import Drawing
from ..layout.part import Part, labelled, names
from . import netlist

SMALLEST, LARGEST = 8, 16
SITE = "gc_site"


def check_size(rows, columns):
    """Refuse an array size the compiler does not build."""
    for what, value in (("rows", rows), ("columns", columns)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise ValueError(f"array {what} must be a whole number from {SMALLEST} to {LARGEST}, not {value!r}")
        if not SMALLEST <= value <= LARGEST:
            raise ValueError(f"array {what} = {value} lies outside {SMALLEST} to {LARGEST}")


def site(kit, sizes):
    """(name, width) of the one row site that the bitcell and the tie cell both fill."""
    shape, _ = bitcell.plan(kit, sizes)
    step = math.gcd(round(shape.width * 1000), round(tap.width(kit) * 1000)) / 1000
    return SITE, step


def column_x(tap_width, pitch, column):
    """Left edge of a bitcell column."""
    return tap_width + column * pitch


def net(port, row, column):
    """The array net of a bitcell port at one place: per column, per row, or one supply."""
    if port.vertical:
        return f"{port.name}{column}"
    return f"{port.name}{row}" if port.use == "signal" else port.name


def core(kit, rows, columns, sizes=None, layout=None):
    """gc_core_RxC: bitcells mirrored in x and y between two tap columns."""
    check_size(rows, columns)
    sizes = sizes or bitcell.Sizes.starting(kit)
    name = f"gc_core_{rows}x{columns}"
    top = Drawing(kit, name, layout)
    cell = bitcell.part(kit, sizes, layout=top.layout)
    tie = tap.part(kit, sizes, layout=top.layout)
    pitch, height, tap_width = cell.width, cell.height, tie.width

    # bitcells, odd columns mirrored in x and odd rows in y
    for row in range(rows):
        flip = row % 2 == 1
        y = (row + 1) * height if flip else row * height
        for column in range(columns):
            mirrored = column % 2 == 1
            x = column_x(tap_width, pitch, column) + (pitch if mirrored else 0)
            top.place(cell.drawing.cell, x, y, mirror_x=mirrored, mirror_y=flip)

        # tap columns at both edges
        top.place(tie.drawing.cell, 0, y, mirror_y=flip)
        right = column_x(tap_width, pitch, columns)
        top.place(tie.drawing.cell, right + tap_width, y, mirror_x=True, mirror_y=flip)

    width = 2 * tap_width + columns * pitch
    top.rect("boundary", 0, 0, width, rows * height)

    # ports of the top cell, from the bitcell's in its terminal order
    def at(row, y):
        return row * height + (height - y if row % 2 == 1 else y)

    def across(column, x):
        return column_x(tap_width, pitch, column) + (pitch - x if column % 2 == 1 else x)

    ports = []
    for port in cell.ports:
        if port.vertical:
            ports += [port.moved(net(port, 0, column), across(column, port.x), at(0, port.y)) for column in range(columns)]
        else:
            ports += [port.moved(net(port, row, 0), across(0, port.x), at(row, port.y)) for row in range(rows)]
    terminals = labelled(top, ports)

    places = [(f"r{row}c{column}", {port.name: net(port, row, column) for port in cell.ports})
              for row in range(rows) for column in range(columns)]
    subcircuit = netlist.array(name, names(terminals), cell, places)
    return Part(name, top, terminals, cell.netlist + (subcircuit,), width, rows * height, lef=True)
