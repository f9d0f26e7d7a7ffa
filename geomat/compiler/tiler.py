# ------------------------------------------------------------------
# tiler.py   bitcell arrays with tap columns at both edges
# ------------------------------------------------------------------

import dataclasses

from ..cells import bitcell, tap
from ..layout.draw import Drawing

SMALLEST, LARGEST = 8, 16


@dataclasses.dataclass(frozen=True)
class Array:
    name: str
    rows: int
    columns: int
    width: float
    height: float
    cell: object


def check_size(rows, columns):
    """Refuse an array size the compiler does not build."""
    for what, value in (("rows", rows), ("columns", columns)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise ValueError(f"array {what} must be a whole number from {SMALLEST} to {LARGEST}, not {value!r}")
        if not SMALLEST <= value <= LARGEST:
            raise ValueError(f"array {what} = {value} lies outside {SMALLEST} to {LARGEST}")


def column_x(tap_width, pitch, column):
    """Left edge of a bitcell column."""
    return tap_width + column * pitch


def core(kit, rows, columns, sizes=None, layout=None):
    """gc_core_RxC: bitcells mirrored in x and y between two tap columns."""
    check_size(rows, columns)
    sizes = sizes or bitcell.Sizes.starting(kit)
    name = f"gc_core_{rows}x{columns}"
    top = Drawing(kit, name, layout)
    cell, shape = bitcell.draw(kit, sizes, top.layout)
    tie, tap_width = tap.draw(kit, shape, top.layout)
    pitch, height = shape.width, shape.height

    # bitcells, odd columns mirrored in x and odd rows in y
    for row in range(rows):
        flip = row % 2 == 1
        y = (row + 1) * height if flip else row * height
        for column in range(columns):
            mirrored = column % 2 == 1
            x = column_x(tap_width, pitch, column) + (pitch if mirrored else 0)
            top.place(cell.cell, x, y, mirror_x=mirrored, mirror_y=flip)

        # tap columns at both edges
        top.place(tie.cell, 0, y, mirror_y=flip)
        right = column_x(tap_width, pitch, columns)
        top.place(tie.cell, right + tap_width, y, mirror_x=True, mirror_y=flip)

    width = 2 * tap_width + columns * pitch
    top.rect("boundary", 0, 0, width, rows * height)

    # ports on the top cell
    row_layer, column_layer, supply_layer = kit.stack["row"], kit.stack["column"], kit.stack["supply"]
    for row in range(rows):
        base = row * height
        flip = row % 2 == 1

        def at(y):
            return base + (height - y if flip else y)

        x = tap_width + pitch / 2
        top.label(row_layer, f"WWL{row}", x, at(shape.write_line[0]))
        top.label(row_layer, f"RWL{row}", x, at(shape.read_line[0]))
        top.label(supply_layer, "VDD", x, at(sum(shape.supply_strap) / 2))
        top.label(supply_layer, "VSS", x, at(sum(shape.ground_strap) / 2))
    for column in range(columns):
        mirrored = column % 2 == 1
        left = column_x(tap_width, pitch, column)

        def across(x):
            return left + (pitch - x if mirrored else x)

        top.label(column_layer, f"WBL{column}", across(shape.write_bitline[0]), height / 2)
        top.label(column_layer, f"RBL{column}", across(shape.read_bitline[0]), height / 2)
    return Array(name, rows, columns, width, rows * height, top), shape, tap_width
