# ------------------------------------------------------------------
# tiler.py   bitcell arrays with tap columns at both edges
# ------------------------------------------------------------------

import math

import klayout.db as db

from ..cells import bitcell, tap
from ..layout.draw import Drawing, nm, pad
from ..layout.assemble import line_of
from ..layout.part import Part, Port, labelled, names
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
    return grid(kit, f"gc_core_{rows}x{columns}", rows, columns, sizes, layout)


def grid(kit, name, rows, columns, sizes=None, layout=None):
    """Bitcells mirrored in x and y between two tap columns, of any size."""
    sizes = sizes or bitcell.Sizes.starting(kit)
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


# ------------------------------------------------------------------
# one column with its supply spines
# ------------------------------------------------------------------

def column(kit, rows, sizes=None, layout=None):
    """gc_column_R: one bitcell column whose supply straps meet two spines.

    The straps of each row pair are joined only here, so the VSS spine runs
    on the column metal left of the tap column and the VDD spine right of it.
    """
    name = f"gc_column_{rows}"
    inner = grid(kit, f"{name}_cells", rows, 1, sizes, layout)
    top = Drawing(kit, name, inner.drawing.layout)
    rule, snap = kit.rule, kit.snap
    column_layer, supply = kit.stack["column"], kit.stack["supply"]
    cut = kit.cut_below(supply)
    spine = max(rule(f"{column_layer}_width"), pad(kit, column_layer, [cut], area=False)[0])
    strap_pad = pad(kit, supply, [cut], area=False)[0]
    margin = snap(rule(f"{column_layer}_space") + spine / 2)
    reach = snap(max(margin, rule(f"{supply}_space")) + spine / 2 + strap_pad / 2)
    left = reach + spine
    top.place(inner.drawing.cell, left, 0)
    width = snap(2 * left + inner.width)
    x_ground, x_power = left - reach, left + inner.width + reach
    dbu = top.layout.dbu

    # straps carried out to the spines; mirrored rows share one strap
    index = inner.drawing.index(supply)
    straps = db.Region(inner.drawing.cell.begin_shapes_rec(index)).merged()
    size = rule(f"{cut}_size")
    for use, x_spine in (("ground", x_ground), ("power", x_power)):
        points = [db.Point(nm(port.x), nm(port.y)) for port in inner.ports if port.use == use]
        for polygon in straps.each():
            if not any(polygon.inside(point) for point in points):
                continue
            box = polygon.bbox()
            low, high = box.bottom * dbu, box.top * dbu
            middle = snap((low + high) / 2 - kit.grid / 2)
            if use == "ground":
                top.rect(supply, x_ground - strap_pad / 2, low, left, high)
            else:
                top.rect(supply, left + inner.width, low, x_power + strap_pad / 2, high)
            top.centred(cut, x_spine, middle, size, size)
    for x_spine in (x_ground, x_power):
        top.rect(column_layer, x_spine - spine / 2, 0, x_spine + spine / 2, inner.height)
    top.rect("boundary", 0, 0, width, inner.height)

    # word lines carried over the spines to both edges
    for port in inner.ports:
        if port.horizontal and port.use == "signal":
            low, high = line_of(inner, port)
            top.rect(port.layer, 0, low, width, high)

    # ports: word lines across, bit lines and spines down
    ports = []
    for port in inner.ports:
        if port.use == "signal":
            ports.append(port.moved(port.name, port.x + left, port.y))
    ports.append(Port("VDD", "inout", column_layer, x_power, inner.height / 2, ("bottom", "top"), "power"))
    ports.append(Port("VSS", "inout", column_layer, x_ground, inner.height / 2, ("bottom", "top"), "ground"))
    terminals = labelled(top, ports)
    subcircuit = netlist.subcircuit(name, names(terminals),
                                    [f"Xcells {' '.join(inner.terminals)} {inner.name}"])
    return Part(name, top, terminals, inner.netlist + (subcircuit,), width, inner.height)

