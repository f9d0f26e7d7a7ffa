# ------------------------------------------------------------------
# rowdrv.py   word-line drivers at the row pitch, with their timing
# ------------------------------------------------------------------

import klayout.db as db

from ..compiler import netlist, tiler
from ..layout.draw import Drawing, pad
from ..layout.part import Part, Port, labelled, names
from ..layout.strip import BAR, StripError, StripRow, StripTerminal, strip
from . import bitcell
from .periphery import chained, size, stage

MACRO_COLUMNS = (16, 8, 2)
ROW_PITCHES = 2
BLOCK_ROWS = 16
CASCODE_FINGERS = 4
TIME_PITCHES, TIME_FINGERS = 4, 16
TIMING = ("KEEPB", "LIFTB", "BOOT", "READB")


# ------------------------------------------------------------------
# boot capacitor
# ------------------------------------------------------------------

def widths(kit):
    """Cells of a row of each macro width, its data columns and the reference cells, the widest first."""
    return tuple(columns + kit.periphery["reference_cells"] for columns in MACRO_COLUMNS)


def check_width(kit, cells):
    """Refuse a row width that no compiled macro has."""
    narrowest, widest = min(widths(kit)), max(widths(kit))
    if isinstance(cells, bool) or not isinstance(cells, int):
        raise ValueError(f"row width must be a whole number of cells from {narrowest} to {widest}, not {cells!r}")
    if not narrowest <= cells <= widest:
        raise ValueError(f"row width of {cells} cells lies outside {narrowest} to {widest}")


def boot_length(kit, cells, wire=0.0):
    """Gate length of the one-finger boot capacitor for a row of this many cells.

    The WWL load is a fixed part, the driver and its wiring, and a part per
    cell, and the boot gate area of a row of the inner tier follows the
    same line, so that the depth is the same for every width, down to the
    shortest length of the kit, below which trim_length adds load instead.
    A row of the outer tier takes the boot of its inner row and a part per
    um of word line that it runs over the inner tier. The length is a whole
    number of double grid steps, so that the centred gate contact stays on
    the grid.
    """
    check_width(kit, cells)
    boot = kit.boot
    shortest = kit.devices["nmos"].min_length.value
    area = max(boot["fixed_um2"] + cells * boot["cell_um2"], shortest * boot["width"]) + wire * boot["line_um2"]
    step = 2 * kit.grid
    return max(round(round(area / boot["width"] / step) * step, 6), shortest)


def trim_length(kit, cells):
    """Gate length of the WWL trim of a row of this many cells, or 0 where it has none.

    A short row loads WWL so little that the fixed charge of the driver and
    the least boot capacitor of the kit would take it deeper than a long
    row. The trim, an NMOS with its gate on WWL and its source and drain on
    VSS, adds trim_um2 of gate for each cell that the row has fewer than
    trim_cells.
    """
    check_width(kit, cells)
    boot = kit.boot
    area = (boot["trim_cells"] - cells) * boot["trim_um2"]
    if area <= 0:
        return 0.0
    step = 2 * kit.grid
    return max(kit.devices["nmos"].min_length.value, round(round(area / boot["trim_width"] / step) * step, 6))


def name_of(kit, cells, kind="gc_rowdrv", outer=False):
    """The name of a part for a row width, the widest row taking the bare name."""
    check_width(kit, cells)
    return (kind if cells == widths(kit)[0] else f"{kind}_{cells}") + ("_outer" if outer else "")


def row_pitch(kit):
    """The row pitch of the array, in um."""
    shape, _ = bitcell.plan(kit, bitcell.Sizes.starting(kit))
    return shape.height


# ------------------------------------------------------------------
# row driver
# ------------------------------------------------------------------

def row_driver(kit, cells=None, layout=None, wire=None):
    """gc_rowdrv: WWL low and then below ground while SEL and the write timing, RWL low on SEL and READB low.

    The timing lines come from gc_rowtime, shared by every row. While
    LIFTB is low the pull-up of a selected row is off, while KEEPB is low
    its pull-down holds WWL at 0 V, and once the pull-down has let go BOOT
    takes PLATE low, so that the boot capacitor takes WWL below ground. At
    the end the pull-down takes WWL back to 0 V, the pull-up lifts it to
    VDD, and only then PLATE rises, so that neither WWL nor PLATE is lifted
    above VDD. The pull-up is two PMOS in series, the lower with its gate
    at VSS and its well on its source MID, so that no device sees VDD plus
    the underdrive. A row whose SEL is low holds WWL and RWL
    at VDD. The read path inverts SEL once more beside it. A driver of the
    outer tier is given the length of word line that it runs over the inner
    tier as wire, and its boot capacitor grows by that load.
    """
    cells = cells or widths(kit)[0]
    name = name_of(kit, cells, outer=wire is not None)
    pitch = row_pitch(kit)

    # the passing lines join the bars of SEL, WWL and RWL, and the macro the
    # lines of the timing
    terminals = ([StripTerminal(net, direction, BAR, joined=True)
                  for net, direction in (("SEL", "input"), ("WWL", "output"), ("RWL", "output"))]
                 + [StripTerminal(net, "input", joined=True) for net in TIMING])

    # the first arrangement whose connectors fit beside its rows
    failures = []
    for rows in arrangements(kit, cells, wire or 0.0):
        try:
            strip(kit, name, ROW_PITCHES, pitch, rows, terminals, db.Layout(), turned=True)
        except StripError as error:
            failures.append(str(error))
            continue
        return strip(kit, name, ROW_PITCHES, pitch, rows, terminals, layout, turned=True)
    raise StripError(f"{name}: no arrangement fits: {'; '.join(failures)}")


def arrangements(kit, cells, wire):
    """Rows of the driver, from the longest cascode to the shortest, all with the same other devices."""
    pull_n, pull_p = size(kit, "row_pull_n"), size(kit, "row_pull_p")
    logic_n, logic_p = size(kit, "row_logic_n"), size(kit, "row_logic_p")
    read_n, read_p = size(kit, "row_read_n"), size(kit, "row_read_p")
    if not pull_n == logic_n == read_n or not pull_p == logic_p == read_p:
        raise ValueError(f"{name_of(kit, cells)}: rows that share fingers need row_pull_n, row_logic_n and row_read_n "
                         f"alike, and row_pull_p, row_logic_p and row_read_p alike")
    n = lambda gates, diffusions: StripRow("nmos", *pull_n, tuple(gates.split()), tuple(diffusions.split()))
    p = lambda gates, diffusions: StripRow("pmos", *pull_p, tuple(gates.split()), tuple(diffusions.split()))

    # boot capacitor, one finger with its source and drain on WWL, and the
    # trim of a short row, one finger with its gate on WWL
    boot = StripRow("nmos", kit.boot["width"], boot_length(kit, cells, wire), ("PLATE",), ("WWL", "WWL"))
    length = trim_length(kit, cells)
    trim = [StripRow("nmos", kit.boot["trim_width"], length, ("WWL",), ("VSS", "VSS"))] if length else []

    # pull-down with the NMOS of the NOR of its gate NG
    pull_down = n("NG SB KEEPB", "WWL VSS NG VSS")

    # upper device of the pull-up
    pull_up = p("PG PG PG PG", "VDD MID VDD MID VDD")

    # SEL inverted, the NORs of NG and of the pull-up gate PG, and the NAND
    # of PLATE. In each series pair the device on the row's own select
    # stands at the supply. The node between them floats while the other
    # device is off, and on SKY130 the fall of SEL at the end of a selected
    # cycle kicks it past the device range
    inverter_n = n("SEL SEL BOOT", "SB VSS PN PLATE")
    nor_n = n("SB LIFTB", "VSS PG VSS")
    nor_p = p("KEEPB SB SEL", "NG P2 VDD SB")
    nand_p = p("BOOT SEL SB LIFTB", "VDD PLATE VDD P1 PG")

    # read path: SEL inverted to RB beside it, the NOR of X and the RWL stage
    read_p = p("READB RB X X SEL", "X P3 VDD RWL VDD RB")
    read_n = n("SEL RB READB X X X X", "RB VSS X VSS RWL VSS RWL VSS")
    read_nor = n("SEL RB READB", "RB VSS X VSS")
    read_stage = n("X X X X", "VSS RWL VSS RWL VSS")

    # cascode of the pull-up in a well of its own on MID, the longest that
    # its well and the connectors beside it hold, since its junctions and
    # gates are a fixed load of WWL that keeps a short row from booting
    # deeper than a long one, and the read path in one row or two
    found = []
    for fingers in range(CASCODE_FINGERS + 2, CASCODE_FINGERS - 1, -1):
        cascode = StripRow("pmos", *pull_p, ("VSS",) * fingers,
                           tuple("WWL" if index % 2 else "MID" for index in range(fingers + 1)), body="MID")
        rows = [cascode, pull_down, boot, inverter_n, nor_n, pull_up, nor_p, nand_p, read_p]
        found += [rows + [read_n] + trim, rows + [read_nor, read_stage] + trim]
    return found


# ------------------------------------------------------------------
# timing shared by the drivers
# ------------------------------------------------------------------

def row_time(kit, layout=None):
    """gc_rowtime: the write timing of every row driver, from WRITE, and READ inverted.

    KEEPB is low for the kit's row_release_stages from the rise of WRITE,
    while the pull-down of the selected row holds WWL at 0 V through the
    fast part of the write, and again for as many from its fall, while the
    pull-down takes WWL back to 0 V. LIFTB is low from the rise of WRITE
    until that second hold ends. BOOT rises and falls row_boot_stages after
    WRITE, so that at the end the pull-up lifts WWL to VDD while PLATE is
    still low, and PLATE rises only then. The boot capacitor never sees
    more than VDD and never lifts PLATE or WWL above it. The stages stand in
    pairs of rows, NMOS facing PMOS, as a turned strip four row pitches tall.
    """
    name = "gc_rowtime"
    release_stages, boot_stages = kit.periphery["row_release_stages"], kit.periphery["row_boot_stages"]
    chain = ["WS"] + [f"D{index}" for index in range(1, boot_stages + 1)]
    release, later, boot = chain[release_stages], chain[release_stages + 1], chain[boot_stages]
    both = lambda gate, output, fingers: (stage(gate, output, "VSS", fingers), stage(gate, output, "VDD", fingers))
    load = kit.periphery["row_chain_load"]
    loaded = lambda gate, output, fingers: (_loaded(gate, output, "VSS", fingers, load),
                                            _loaded(gate, output, "VDD", fingers, load))
    gates = [
        # the first stages drive wide ones, so that a sharp edge of WRITE
        # or READ lifts no node through the gate of the stage it drives
        both("WRITE", "W1", 2),
        loaded("W1", "WS", 4),
    ] + [loaded(chain[index], chain[index + 1], 2) for index in range(release_stages + 1)] + [
        # KN low while WS and the chain differ: the AND-OR-invert of WS with
        # the stage after the release, and of W1 with the release. In each
        # series pair the later input stands at the rail, so that the node
        # between them is held whenever the earlier input turns off
        (((later, "WS", "W1", release), ("VSS", "KX", "KN", "KY", "VSS")),
         (("WS", later, "W1", release), ("KM", "VDD", "KM", "KN", "KM"))),
        # LIFTB low while WS or the release is high: the NAND of D1 and the
        # stage after the release, through as many stages as KEEPB, so that
        # the pull-up lets go as the pull-down takes WWL. D1 turns off first
        # and stands at the rail, so that the middle node floats at the level
        # of LN and not at ground
        (((later, "D1"), ("LN", "LY", "VSS")), ((later, "D1"), ("LN", "VDD", "LN"))),
        loaded("LN", "L1", 1),
        loaded("L1", "L2", 2),
        both("L2", "LIFTB", 4),

        # KEEPB swings the gates of every row's pull-down and is wide, so
        # that the pull-down lets go at once. The stages before it double,
        # so that no node of them is lifted past a rail through the gate of
        # the stage it drives
        loaded("KN", "K1", 1),
        loaded("K1", "K2", 2),
        both("K2", "K3", 4),
        both("K3", "KEEPB", 8),
    ] + [loaded(chain[index], chain[index + 1], 2) for index in range(release_stages + 1, boot_stages)] + [
        loaded(boot, "B1", 2),

        # BOOT rises hard and falls softly, so that PLATE rises slowly at
        # the end and the pull-up holds WWL at VDD against the boot
        (stage("B1", "BOOT", "VSS", 1), stage("B1", "BOOT", "VDD", 4)),
        both("READ", "R1", 2),
        loaded("R1", "R2", 4),
        both("R2", "READB", 4),
    ]
    width, length = size(kit, "row_delay")
    terminals = [StripTerminal(net, "input") for net in ("WRITE", "READ")] + [
        StripTerminal(net, "output") for net in TIMING]

    # the longest rows whose connectors fit beside them
    failures = []
    for most in range(TIME_FINGERS, 3, -1):
        rows = []
        for index, (nmos, pmos) in enumerate(_packed(gates, most)):
            pair = [StripRow("nmos", width, length, *nmos), StripRow("pmos", width, length, *pmos)]
            rows += pair if index % 2 == 0 else pair[::-1]
        try:
            strip(kit, name, TIME_PITCHES, row_pitch(kit), rows, terminals, db.Layout(), turned=True)
        except StripError as error:
            failures.append(str(error))
            continue
        return strip(kit, name, TIME_PITCHES, row_pitch(kit), rows, terminals, layout, turned=True)
    raise StripError(f"{name}: no packing fits: {'; '.join(failures)}")


def _loaded(gate, output, supply, fingers, load):
    """An inverter stage whose output also drives the gates of load fingers held at the supply.

    A node of the chain drives little more than the next stage, so that
    the edge of its input would lift it past a rail through the gate of its
    own stage. The load holds it.
    """
    gates = (output,) * load + (gate,) * fingers
    diffusions = (supply,) * load + tuple(supply if index % 2 == 0 else output for index in range(fingers + 1))
    return gates, diffusions


def _packed(gates, most):
    """[(NMOS row, PMOS row)] of the gates in order, at most most fingers a row, each row chained."""
    groups, current = [], []
    for gate in gates:
        if current and sum(len(nmos[0]) for nmos, _ in current + [gate]) > most:
            groups.append(current)
            current = []
        current.append(gate)
    groups.append(current)
    return [(chained(tuple(nmos for nmos, _ in group), "VSS")[0], chained(tuple(pmos for _, pmos in group), "VDD")[0])
            for group in groups]


# ------------------------------------------------------------------
# drivers of a row pair, in two tiers
# ------------------------------------------------------------------

class Lines:
    """Word lines and selects on the passing layer, landing on the bars of the drivers."""

    def __init__(self, kit):
        self.kit = kit
        self.passing = kit.stack["passing"]
        conductors = kit.stack["conductors"]
        self.bar = conductors[conductors.index(self.passing) - 1]
        self.cut = kit.cut_below(self.passing)
        self.width = kit.rule(f"{self.passing}_width")
        self.upper = pad(kit, self.passing, [self.cut], long_axis="x", area=False)
        self.lower = pad(kit, self.bar, [self.cut], long_axis="y", area=False)

    def run(self, drawing, y, start, bars):
        """A line from start to the farthest bar, landing on every bar it reaches."""
        cut = self.kit.rule(f"{self.cut}_size")
        far = max(bars, key=lambda x: abs(x - start))
        left, right = sorted((start, far))
        drawing.rect(self.passing, left, y - self.width / 2, right, y + self.width / 2)
        for x in bars:
            drawing.centred(self.cut, x, y, cut, cut)
            drawing.centred(self.passing, x, y, *self.upper)
            drawing.centred(self.bar, x, y, *self.lower)
        return abs(far - start)


ROWS = ("SEL", "WWL", "RWL")


def line_heights(kit, pitch):
    """Heights of the six lines of a row pair, in the order of the array's word lines.

    The lines stand evenly over the pair, so that on every kit two lines
    keep the space of the passing layer, and the macro jogs each word line
    onto its row in the gap beside the array.
    """
    step = 2 * pitch / 6
    order = ("WWL0", "SEL0", "RWL0", "RWL1", "SEL1", "WWL1")
    return {net: kit.snap((index + 0.5) * step) for index, net in enumerate(order)}


def bars(driver, net):
    """x of every bar of net in a driver as drawn."""
    return [port.x for port in driver.ports if port.name == net and not port.edges]


def row_pair(kit, cells=None, layout=None):
    """gc_rowpair: the drivers of an even and an odd row, in two tiers beside the array.

    The driver of the odd row stands in the inner tier, mirrored, so that
    its bars of WWL lie near the array, and the word lines of the even row
    pass over it to the outer tier, whose boot capacitor grows by the load
    of that wire. The selects come in from the left edge and the word lines
    leave at the right edge. The timing lines and supplies run from bottom
    to top, and the macro joins the lines of the two tiers.
    """
    cells = cells or widths(kit)[0]
    name = name_of(kit, cells, "gc_rowpair")
    top = Drawing(kit, name, layout)
    inner = row_driver(kit, cells, top.layout)
    pitch = row_pitch(kit)
    tiler.check_rows(kit, inner, pitch)
    width = inner.width
    wire = (2 * width - min(bars(inner, "WWL"))) - max(bars(inner, "WWL"))
    outer = row_driver(kit, cells, top.layout, wire=kit.snap(wire))
    tiler.check_rows(kit, outer, pitch)
    if abs(outer.width - width) > kit.grid / 2:
        raise ValueError(f"{name}: the drivers of the two tiers differ in width")
    lines, heights = Lines(kit), line_heights(kit, pitch)

    # outer driver as drawn, inner mirrored beside it
    top.place(outer.drawing.cell, 0, 0)
    top.place(inner.drawing.cell, 2 * width, 0, mirror_x=True)
    placed = {0: lambda x: x, 1: lambda x: 2 * width - x}
    drivers = {0: outer, 1: inner}

    ports = []
    for tier in (0, 1):
        moved = placed[tier]
        for net in ROWS:
            line = f"{net}{tier}"
            start = 0.0 if net == "SEL" else 2 * width
            lines.run(top, heights[line], start, [moved(x) for x in bars(drivers[tier], net)])
            direction, edge = ("input", "left") if net == "SEL" else ("output", "right")
            ports.append(Port(line, direction, lines.passing, start, heights[line], (edge,)))
    for tier in (0, 1):
        for port in drivers[tier].ports:
            if port.edges:
                ports.append(Port(port.name, port.direction, port.layer, placed[tier](port.x), port.y,
                                  port.edges, port.use))

    top.rect("boundary", 0, 0, 2 * width, inner.height)
    terminals = labelled(top, _ordered(ports))
    calls = [f"X{tier} {' '.join(_tier_nets(drivers[index], index))} {drivers[index].name}"
             for index, tier in enumerate(("outer", "inner"))]
    subcircuit = netlist.subcircuit(name, names(terminals), calls)
    return Part(name, top, terminals, inner.netlist + outer.netlist + (subcircuit,), 2 * width, inner.height,
                lef=True, pitches=ROW_PITCHES)


def _tier_nets(driver, tier):
    return [f"{net}{tier}" if net in ROWS else net for net in driver.terminals]


def _ordered(ports):
    """Ports with the rows first, then the timing lines, then the supplies."""
    rank = lambda port: (port.use != "signal", port.name in TIMING)
    return sorted(ports, key=rank)


# ------------------------------------------------------------------
# block of drivers at the pitch of a 16-row array
# ------------------------------------------------------------------

def row_block(kit, cells=None, rows=BLOCK_ROWS, layout=None):
    """gc_rowblock: row pairs stacked at the array's pitch, row r driven by SEL r."""
    if rows % 2:
        raise ValueError(f"a block of row drivers holds whole row pairs, not {rows} rows")
    cells = cells or widths(kit)[0]
    name = name_of(kit, cells, "gc_rowblock")
    top = Drawing(kit, name, layout)
    pair = row_pair(kit, cells, top.layout)
    pitch = row_pitch(kit)
    tiler.check_rows(kit, pair, pitch)

    ports, calls = [], []
    for index in range(rows // 2):
        y = index * pair.height
        top.place(pair.drawing.cell, 0, y)
        renamed = {f"{net}{tier}": f"{net}{2 * index + tier}" for net in ROWS for tier in (0, 1)}
        for port in pair.ports:
            if port.name in renamed:
                ports.append(port.moved(renamed[port.name], port.x, port.y + y))
            elif index == 0:
                ports.append(port)
        calls.append(f"Xpair{index} {' '.join(renamed.get(net, net) for net in pair.terminals)} {pair.name}")

    top.rect("boundary", 0, 0, pair.width, rows // 2 * pair.height)
    terminals = labelled(top, _ordered(ports))
    subcircuit = netlist.subcircuit(name, names(terminals), calls)
    return Part(name, top, terminals, pair.netlist + (subcircuit,), pair.width, rows // 2 * pair.height, lef=True,
                pitches=rows)


# ------------------------------------------------------------------
# rows and a column of cells that load the drivers in the benches
# ------------------------------------------------------------------

COLUMN_LOAD = 15


def row(kit, cells, layout=None):
    """gc_row_N: one row of N bitcells between tap cells."""
    return tiler.grid(kit, f"gc_row_{cells}", 1, cells, layout=layout)


def parts(kit):
    """The drivers, their pairs, the block and the timing, the rows of every width, and the WBL column load."""
    return ([row_driver(kit, cells) for cells in widths(kit)] + [row_pair(kit, cells) for cells in widths(kit)]
            + [row_block(kit), row_time(kit)] + [row(kit, cells) for cells in widths(kit)]
            + [tiler.column(kit, COLUMN_LOAD)])
