# ------------------------------------------------------------------
# tiler.py   bitcell arrays with tap columns at both edges
# ------------------------------------------------------------------

import dataclasses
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



# ------------------------------------------------------------------
# column group and reference column
# ------------------------------------------------------------------

GROUP_ROWS = 16


class PitchError(ValueError):
    """A strip part whose boundary is no whole number of column or row pitches."""


def check_pitch(kit, part, pitch):
    """Refuse a strip part whose boundary is not its declared number of column pitches."""
    return _check_side(kit, part, part.width, pitch, ("width", "wide", "column"))


def check_rows(kit, part, pitch):
    """Refuse a driver whose boundary is not its declared number of row pitches."""
    return _check_side(kit, part, part.height, pitch, ("height", "tall", "row"))


def _check_side(kit, part, side, pitch, words):
    extent, adjective, kind = words
    if part.pitches is None:
        raise PitchError(f"{part.name} declares no {extent} in {kind} pitches")
    if abs(side - part.pitches * pitch) > kit.grid / 2:
        raise PitchError(f"{part.name} is {side:.3f} um {adjective}, not {part.pitches} {kind} pitches of "
                         f"{pitch:.3f} um")
    return part.pitches


class Stack:
    """Lines on the passing layer over the read tiers, and the cuts onto the strips."""

    def __init__(self, kit, pitch):
        rule, snap = kit.rule, kit.snap
        self.kit = kit
        self.passing, self.column = kit.stack["passing"], kit.stack["column"]
        self.horizontal = kit.stack["conductors"][kit.stack["conductors"].index(self.passing) - 1]
        self.cut = kit.cut_below(self.passing)
        self.line = rule(f"{self.passing}_width")
        self.space = rule(f"{self.passing}_space")
        self.cut_size = rule(f"{self.cut}_size")
        self.upper = pad(kit, self.passing, [self.cut], long_axis="y", area=False)
        self.lower = pad(kit, self.horizontal, [self.cut], long_axis="x", area=False)

        # three slots a column: the cuts of Q, the bit line, and a supply
        # between bit lines; Q itself passes one layer higher
        self.slots = (snap(pitch / 6), round(pitch / 2, 6), round(pitch - snap(pitch / 6), 6))
        self.gap = snap(2 * (self.upper[1] + self.space) + rule(f"{self.column}_space"))
        self.output, self.output_cut = kit.stack["output"], kit.stack["output_cut"]
        self.output_line = rule(f"{self.output}_width")
        through = pad(kit, self.passing, [self.cut, self.output_cut], long_axis="y")
        self.through = (through[0], max(through[1], self.upper[1]))
        self.top_pad = pad(kit, self.output, [self.output_cut], long_axis="y")

        # the cuts of Q move away from the bit line where their pad would
        # come too close to it; the supply line on the other side opens there
        clear = self.through[0] / 2 + self.space + self.line / 2
        self.shift = snap(max(0.0, clear - (self.slots[1] - self.slots[0])))
        self.opens = self.slots[0] - self.shift - clear < self.slots[2] - pitch + 1e-9

    def line_at(self, drawing, x, low, high):
        drawing.rect(self.passing, x - self.line / 2, low, x + self.line / 2, high)

    def output_at(self, drawing, x, y, end=0.0):
        """A pin from its bar up to the output layer, and along it to the edge at end."""
        kit = self.kit
        self.land(drawing, x, y, self.through)
        size = kit.rule(f"{self.output_cut}_size")
        drawing.centred(self.output_cut, x, y, size, size)
        drawing.centred(self.output, x, y, *self.top_pad)
        low, high = sorted((end, y))
        drawing.rect(self.output, x - self.output_line / 2, low, x + self.output_line / 2, high)

    def land(self, drawing, x, y, upper=None):
        """A cut from the passing layer onto a strip track."""
        drawing.centred(self.cut, x, y, self.cut_size, self.cut_size)
        drawing.centred(self.passing, x, y, *(upper or self.upper))
        drawing.centred(self.horizontal, x, y, *self.lower)

    def jog(self, y_array, sense):
        """(height, half width) of the jog of a bit line in the gap beside the array."""
        kit, column = self.kit, self.column
        y_jog = kit.snap(y_array + sense * (self.upper[1] / 2 + kit.rule(f"{column}_space")))
        # the jog is as tall as the landing of the cut, so that no notch opens beside it
        landing = pad(kit, column, [self.cut], area=False)
        return y_jog, kit.rule(f"{column}_width") / 2 if column == self.passing else landing[1] / 2

    def join(self, drawing, xs, y_array, sense=-1):
        """Bit lines of several columns joined onto the jog of the first, in the gap beside the array."""
        width = self.kit.rule(f"{self.column}_width")
        y_jog, half = self.jog(y_array, sense)
        for x in xs:
            low, high = sorted((y_array, y_jog + sense * half))
            drawing.rect(self.column, x - width / 2, low, x + width / 2, high)
        drawing.rect(self.column, min(xs) - width / 2, y_jog - half, max(xs) + width / 2, y_jog + half)

    def enter(self, drawing, x_array, x_slot, y_array, y_end, sense=-1):
        """A bit line from the array edge into its slot, jogging in the gap.

        sense is -1 for a stack below the array and +1 for one above it,
        and the line runs on to y_end, the far edge of the stack.
        """
        kit, column = self.kit, self.column
        width = kit.rule(f"{column}_width")
        y_jog, half = self.jog(y_array, sense)
        landing = pad(kit, column, [self.cut], area=False)
        low, high = sorted((y_array, y_jog + sense * half))
        drawing.rect(column, x_array - width / 2, low, x_array + width / 2, high)
        drawing.rect(column, min(x_array, x_slot) - width / 2, y_jog - half, max(x_array, x_slot) + width / 2,
                     y_jog + half)
        if column == self.passing:
            low, high = sorted((y_end, y_jog - sense * width / 2))
            self.line_at(drawing, x_slot, low, high)
            return
        drawing.centred(column, x_slot, y_jog, *landing)
        drawing.centred(self.cut, x_slot, y_jog, self.cut_size, self.cut_size)
        drawing.centred(self.passing, x_slot, y_jog, *self.upper)
        self.line_at(drawing, x_slot, *sorted((y_end, y_jog)))


def _bridges(drawing, part, x_part, y_part, right_of, width):
    """Lines of a strip that run from side to side, carried over the tap gaps to both edges."""
    for port in part.ports:
        if not port.horizontal:
            continue
        low, high = line_of(part, port)
        drawing.rect(port.layer, 0, y_part + low, x_part, y_part + high)
        drawing.rect(port.layer, right_of, y_part + low, width, y_part + high)


def read_stack(kit, layout=None):
    """gc_rstack: k read slices in k tiers below the array, with the lines that pass over them.

    The slice of column c sits in tier c, counted from the top down, so
    the RBL of column c passes over the c shallower tiers and its Q under
    the deeper ones.
    """
    from ..cells import slices

    return _tiers(kit, "gc_rstack", slices.read_slice, "RBL", "Q", False, layout)


def write_stack(kit, layout=None):
    """gc_wstack: k write slices in k tiers above the array, tier c counted from the bottom up.

    The WBL of column c passes over the c shallower tiers, and its D
    comes down from the top edge over the deeper ones.
    """
    from ..cells import slices

    return _tiers(kit, "gc_wstack", slices.write_slice, "WBL", "D", True, layout)


def _tiers(kit, name, make, line, pin, above, layout):
    """Slices of k columns in k tiers, with their bit lines and pins passing over the others.

    Every bit line runs the whole height of the stack. A supply line
    stands between each two bit lines, and the supply lines join the tie
    rails of every tier. The control lines of each tier keep their own
    ports, which the macro joins.
    """
    from ..cells import slices

    top = Drawing(kit, name, layout)
    piece = make(kit, top.layout)
    pitch = slices.pitch(kit)
    tiers = check_pitch(kit, piece, pitch)
    tap_width = tap.width(kit)
    stack = Stack(kit, pitch)
    height = piece.height
    total = tiers * height
    width = 2 * tap_width + tiers * pitch

    def tier_y(column):
        return column * height if above else (tiers - 1 - column) * height

    line_y, line_edge = (stack.line, "bottom") if above else (total - stack.line, "top")
    pin_end, pin_y, pin_edge = (total, total - stack.output_line, "top") if above else \
        (0.0, stack.output_line, "bottom")
    ports, lines = [], []
    for column in range(tiers):
        y_tier = tier_y(column)
        left = tap_width + column * pitch
        x_pin, x_line, x_shield = (left + slot for slot in stack.slots)
        top.place(piece.drawing.cell, tap_width, y_tier)
        _bridges(top, piece, tap_width, y_tier, tap_width + tiers * pitch, width)

        # bit line the whole stack, onto its bar
        stack.line_at(top, x_line, 0.0, total)
        stack.land(top, x_line, y_tier + piece.port(line).y)

        # pin from its bar to the far edge
        x_pin -= stack.shift
        stack.output_at(top, x_pin, y_tier + piece.port(pin).y, pin_end)

        # supply line, tied to the rails of its net in every tier, open
        # around the cuts of the next column's pin where they need the room
        net = "VSS" if column % 2 == 0 else "VDD"
        spans = [(0.0, total)]
        if stack.opens and column + 1 < tiers:
            y_next = tier_y(column + 1) + piece.port(pin).y
            reach = stack.through[1] / 2 + stack.space
            spans = [(0.0, y_next - reach), (y_next + reach, total)]
        for low, high in spans:
            stack.line_at(top, x_shield, low, high)
        for tier in range(tiers):
            for port in piece.ports:
                if port.name == net:
                    stack.land(top, x_shield, tier * height + port.y)

        nets = {terminal: f"{terminal}{column}" for terminal in piece.terminals}
        nets.update({"VDD": "VDD", "VSS": "VSS"})
        lines.append(f"Xslice{column} {' '.join(nets[terminal] for terminal in piece.terminals)} {piece.name}")
        ports.append(Port(f"{line}{column}", piece.port(line).direction, stack.passing, x_line, line_y,
                          (line_edge,)))
        ports.append(Port(f"{pin}{column}", piece.port(pin).direction, stack.output, x_pin, pin_y, (pin_edge,)))
        for port in piece.ports:
            if port.name in ("VDD", "VSS"):
                ports.append(Port(port.name, "inout", port.layer, tap_width / 2, y_tier + port.y,
                                  ("left", "right"), port.use))
            elif port.horizontal:
                ports.append(Port(f"{port.name}{column}", port.direction, port.layer, tap_width / 2,
                                  y_tier + port.y, ("left", "right")))

    top.rect("boundary", 0, 0, width, total)
    terminals = labelled(top, ports)
    subcircuit = netlist.subcircuit(name, names(terminals), lines)
    return Part(name, top, terminals, piece.netlist + (subcircuit,), width, total, lef=True, pitches=tiers)


def group(kit, layout=None):
    """gc_group: k columns of 16 cells over gc_rstack, each RBL jogging into its slot."""
    from ..cells import slices

    sizes = bitcell.Sizes.starting(kit)
    name = "gc_group"
    top = Drawing(kit, name, layout)
    below = read_stack(kit, top.layout)
    pitch = slices.pitch(kit)
    tiers = below.pitches
    array = grid(kit, f"{name}_cells", GROUP_ROWS, tiers, sizes, top.layout)
    tap_width = (array.width - tiers * pitch) / 2
    stack = Stack(kit, pitch)
    y_array = kit.snap(below.height + stack.gap)
    rbl_x = bitcell.plan(kit, sizes)[0].read_bitline[0]

    top.place(below.drawing.cell, 0, 0)
    top.place(array.drawing.cell, 0, y_array)
    for column in range(tiers):
        left = tap_width + column * pitch
        x_array = left + (rbl_x if column % 2 == 0 else pitch - rbl_x)
        stack.enter(top, x_array, left + stack.slots[1], y_array, below.height)

    # the bit lines join the stack inside the cell, and are labelled there
    inner = {f"RBL{column}" for column in range(tiers)}
    ports = [port.moved(port.name, port.x, port.y + y_array) for port in array.ports if port.name not in inner]
    ports += [dataclasses.replace(port, edges=()) if port.name in inner else port for port in below.ports]
    top.rect("boundary", 0, 0, array.width, y_array + array.height)
    terminals = labelled(top, ports)
    lines = [f"Xcells {' '.join(array.terminals)} {array.name}", f"Xstack {' '.join(below.terminals)} {below.name}"]
    subcircuit = netlist.subcircuit(name, names(terminals), lines)
    return Part(name, top, terminals, array.netlist + below.netlist + (subcircuit,), array.width,
                y_array + array.height, lef=True)


def reference_column(kit, layout=None):
    """gc_refcol: the reference cells between stacks as tall as the group's, with both its slices.

    Each row holds the kit's number of reference cells side by side, whose
    read bit lines join RBLR and whose write bit lines join WBLR in the
    gaps beside the array. RBLR runs the whole height of the read stack,
    as every RBL does, and meets the RBLR line of each tier of the group
    at the left edge. The precharge sits in the shallowest read tier and
    takes PRECHARGE_B of that tier. WBLR runs the whole height of the
    write stack above, and the reference write slice sits in its
    shallowest tier, as wide as a write slice, so the column is as wide
    there.
    """
    from ..cells import slices

    sizes = bitcell.Sizes.starting(kit)
    name = "gc_refcol"
    top = Drawing(kit, name, layout)
    piece = slices.read_slice(kit, db.Layout())
    precharge = slices.reference_slice(kit, top.layout)
    writer = slices.reference_write_slice(kit, top.layout)
    written = slices.write_slice(kit, db.Layout())
    pitch = slices.pitch(kit)
    check_pitch(kit, precharge, pitch)
    check_pitch(kit, writer, pitch)
    tiers = piece.pitches
    cells = kit.periphery["reference_cells"]
    array = grid(kit, f"{name}_cells", GROUP_ROWS, cells, sizes, top.layout)
    tap_width = (array.width - cells * pitch) / 2
    stack = Stack(kit, pitch)
    height = piece.height
    y_array = kit.snap(tiers * height + stack.gap)
    width = max(array.width, writer.width)
    plan = bitcell.plan(kit, sizes)[0]
    rbl_x, wbl_x = plan.read_bitline[0], plan.write_bitline[0]
    x_jumper, x_rblr, x_shield = (tap_width + slot for slot in stack.slots)

    top.place(array.drawing.cell, 0, y_array)
    renamed = {f"{line}{column}": f"{line}R" for line in ("WBL", "RBL") for column in range(cells)}
    joined = {f"{line}{column}" for line in ("WBL", "RBL") for column in range(1, cells)}
    ports = [port.moved(renamed.get(port.name, port.name), port.x, port.y + y_array) for port in array.ports
             if port.name not in joined]

    # WBLR is driven inside the column, by its own write slice
    ports = [dataclasses.replace(port, direction="inout") if port.name == "WBLR" else port for port in ports]
    stack.enter(top, tap_width + rbl_x, x_rblr, y_array, 0.0)

    # the bit lines of the other reference cells join those of the first
    def across(x_line):
        return [tap_width + column * pitch + (x_line if column % 2 == 0 else pitch - x_line)
                for column in range(cells)]

    if cells > 1:
        stack.join(top, across(rbl_x), y_array)
        stack.join(top, across(wbl_x), y_array + array.height, sense=1)

    # RBLR of every tier, and PRECHARGE_B of the shallowest, from the left edge
    stubs = []
    for tier in range(tiers):
        y_tier = (tiers - 1 - tier) * height
        stubs.append(("RBLR", y_tier + piece.port("RBLR").y, x_rblr))
    y_precharge_line = (tiers - 1) * height + piece.port("PRECHARGE_B").y
    stubs.append(("PRECHARGE_B", y_precharge_line, x_jumper))
    track = max(kit.rule(f"{stack.horizontal}_width"), stack.lower[1])
    for net, y, x in stubs:
        top.rect(stack.horizontal, 0, y - track / 2, x, y + track / 2)
        stack.land(top, x, y)
        ports.append(Port(net, "inout" if net == "RBLR" else "input", stack.horizontal, track / 2, y, ("left",)))

    # the precharge in the shallowest tier, clear of the lines from the left
    clearance = track / 2 + kit.rule(f"{stack.horizontal}_space")
    x_precharge = kit.snap((array.width - precharge.width) / 2)
    y_precharge = kit.snap(tiers * height - precharge.height)
    while any(y_precharge - clearance < y < y_precharge + precharge.height + clearance for _, y, _ in stubs):
        y_precharge = kit.snap(y_precharge - 0.5)
    top.place(precharge.drawing.cell, x_precharge, y_precharge)
    stack.land(top, x_rblr, y_precharge + precharge.port("RBLR").y)
    y_bar = y_precharge + precharge.port("PRECHARGE_B").y
    stack.land(top, x_jumper, y_bar)
    low, high = sorted((y_bar, y_precharge_line))
    stack.line_at(top, x_jumper, low - stack.upper[1] / 2, high + stack.upper[1] / 2)

    # supply line beside RBLR, tied to the rails of the precharge
    stack.line_at(top, x_shield, 0.0, tiers * height)
    for port in precharge.ports:
        if port.name == "VDD":
            stack.land(top, x_shield, y_precharge + port.y)
    ports.append(Port("VDD", "inout", stack.passing, x_shield, stack.line, ("bottom",), "power"))

    # the write stack: WBLR up its whole height, onto the bar of the
    # reference write slice in the shallowest tier, with a supply line beside
    y_write = kit.snap(y_array + array.height + stack.gap)
    y_top = y_write + written.pitches * written.height
    stack.enter(top, tap_width + wbl_x, x_rblr, y_array + array.height, y_top, sense=1)
    top.place(writer.drawing.cell, 0, y_write)
    stack.land(top, x_rblr, y_write + writer.port("WBLR").y)
    stack.line_at(top, x_shield, y_write, y_top)
    for port in writer.ports:
        if port.name == "VDD":
            stack.land(top, x_shield, y_write + port.y)
        if port.horizontal:
            ports.append(Port(port.name, port.direction, port.layer, tap_width / 2, y_write + port.y,
                              ("left",), port.use))

    top.rect("boundary", 0, 0, width, y_top)
    terminals = labelled(top, ports)
    nets = {terminal: renamed.get(terminal, terminal) for terminal in array.terminals}
    lines = [f"Xcells {' '.join(nets[terminal] for terminal in array.terminals)} {array.name}",
             f"Xprecharge {' '.join(precharge.terminals)} {precharge.name}",
             f"Xwrite {' '.join(writer.terminals)} {writer.name}"]
    subcircuit = netlist.subcircuit(name, names(terminals), lines)
    return Part(name, top, terminals, array.netlist + precharge.netlist + writer.netlist + (subcircuit,), width,
                y_top, lef=True)
