# ------------------------------------------------------------------
# rowdrv.py   word-line drivers of one row, with the WWL bootstrap
# ------------------------------------------------------------------

from ..compiler import tiler
from ..layout.assemble import UP, Terminal, assemble
from ..layout.primitives import Rows
from .periphery import SUPPLIES, block, chained, shared, size, stage

SMALLEST, LARGEST = 2, 17
CENTRAL = 17
PULL_N_FINGERS, PULL_P_FINGERS, READ_FINGERS = 2, 4, 4
DELAY_STAGES = 4
SPACING = 3


# ------------------------------------------------------------------
# boot capacitor
# ------------------------------------------------------------------

def check_width(cells):
    """Refuse a row width that no compiled macro has."""
    if isinstance(cells, bool) or not isinstance(cells, int):
        raise ValueError(f"row width must be a whole number of cells from {SMALLEST} to {LARGEST}, not {cells!r}")
    if not SMALLEST <= cells <= LARGEST:
        raise ValueError(f"row width of {cells} cells lies outside {SMALLEST} to {LARGEST}")


def boot_length(kit, cells):
    """Gate length of the one-finger boot capacitor for a row of this many cells.

    The WWL load is a fixed part, the driver and its wiring, and a part per
    cell. The boot gate area follows the same line, so that the ratio of the
    boot charge to the load, and with it the depth, is the same for every
    width. The length is a whole number of double grid steps, so that the
    centred gate contact stays on the grid.
    """
    check_width(cells)
    boot = kit.boot
    area = boot["fixed_um2"] + cells * boot["cell_um2"]
    step = 2 * kit.grid
    length = round(round(area / boot["width"] / step) * step, 6)
    shortest = kit.devices["nmos"].min_length.value
    if length < shortest:
        raise ValueError(f"boot capacitor of {cells} cells: length {length} um is below {shortest} um")
    return length


def name_of(cells):
    check_width(cells)
    return "gc_rowdrv" if cells == CENTRAL else f"gc_rowdrv_{cells}"


# ------------------------------------------------------------------
# row driver
# ------------------------------------------------------------------

def row_driver(kit, cells=CENTRAL, layout=None):
    """gc_rowdrv: WWL low and then below ground on SEL and WRITE, RWL low on SEL and READ.

    W follows SEL while WRITE is high. The pull-down N holds WWL at 0 V
    through the delay chain, then lets go, and three stages later PLATE
    falls and the boot capacitor takes WWL below ground. At the end PLATE
    rises first and the pull-up follows a stage later, so that WWL is never
    lifted above VDD. The pull-up is two PMOS in series, the lower with its
    gate at VSS and its well on its source MID, so that no device sees VDD
    plus the underdrive. SEL passes to W and R through pass gates held low
    by WRITE and READ, so that no stacked node floats.
    """
    layout = shared(layout)
    name = name_of(cells)
    boot_width = kit.boot["width"]
    logic = lambda supply, read_held, held: chained((
        # READ inverted, SEL passed to R, R buffered for the RWL stage;
        # these stand apart from the write path, whose edges they would
        # otherwise take while they hold still
        (("READ",), ("READB", supply)),
        (("READ" if supply == "VSS" else "READB",), ("SEL", "R")),
    ) + read_held + (
        (("R",), ("RB", supply)),
        stage("RB", "RS", supply, 2),

        # WRITE inverted, SEL passed to W, W buffered, the late copies of
        # the delay chain
        (("WRITE",), ("WRITEB", supply)),
        (("WRITE" if supply == "VSS" else "WRITEB",), ("SEL", "W")),
        stage("W", "WB", supply, 2),
        stage("WB", "WS", supply, 2),
        stage(late, late_b, supply, 2),
        stage(late_b, later, supply, 2),
        stage(later, "PLATE", supply, 2),
        (("PLATE",), ("PLATEB", supply)),

        # gate of N: WS until the chain's end rises; gate of the pull-up:
        # high from W until PLATE has risen again
        ((late_b if supply == "VSS" else late,) * 2, ("WS", "NG", "WS")),
        (("WB" if supply == "VSS" else "WS",), ("PLATEB", "PG")),
    ) + held, supply)
    chain = ["WS"] + [f"D{index}" for index in range(1, DELAY_STAGES + 1)]
    delay = lambda supply: chained(tuple(
        stage(chain[index], chain[index + 1], supply, 2) for index in range(DELAY_STAGES)), supply)
    late, late_b, later = chain[-1], chain[-1] + "B", f"D{DELAY_STAGES + 2}"
    children = [
        # R, W and NG held low; PG held high while W is high
        block(kit, name, "logic_n", Rows("nmos", *size(kit, "row_logic_n"), logic(
            "VSS", ((("READB",), ("R", "VSS")),), ((("WRITEB", late), ("W", "VSS", "NG")),))), "VSS", layout),
        block(kit, name, "logic_p", Rows("pmos", *size(kit, "row_logic_p"), logic(
            "VDD", (), ((("WB",), ("VDD", "PG")),))), "VDD", layout),

        # delay of the boost
        block(kit, name, "delay_n", Rows("nmos", *size(kit, "row_delay"), delay("VSS")), "VSS", layout),
        block(kit, name, "delay_p", Rows("pmos", *size(kit, "row_delay"), delay("VDD")), "VDD", layout),

        # WWL pull-up, the lower device in a well of its own
        block(kit, name, "pull_p", Rows("pmos", *size(kit, "row_pull_p"), (
            stage("PG", "MID", "VDD", PULL_P_FINGERS),
        )), "VDD", layout),
        block(kit, name, "cascode", Rows("pmos", *size(kit, "row_pull_p"), (
            stage("VSS", "WWL", "MID", PULL_P_FINGERS),
        )), "MID", layout),

        # WWL pull-down and the boot capacitor
        block(kit, name, "pull_n", Rows("nmos", *size(kit, "row_pull_n"), (
            stage("NG", "WWL", "VSS", PULL_N_FINGERS),
        )), "VSS", layout),
        block(kit, name, "boot", Rows("nmos", boot_width, boot_length(kit, cells), (
            (("PLATE",), ("WWL", "WWL")),
        )), "VSS", layout),

        # RWL stage
        block(kit, name, "read_n", Rows("nmos", *size(kit, "row_read_n"), (
            stage("RS", "RWL", "VSS", READ_FINGERS),
        )), "VSS", layout),
        block(kit, name, "read_p", Rows("pmos", *size(kit, "row_read_p"), (
            stage("RS", "RWL", "VDD", READ_FINGERS),
        )), "VDD", layout),
    ]
    terminals = [Terminal("SEL", "input", UP), Terminal("WRITE", "input", UP), Terminal("READ", "input", UP),
                 Terminal("WWL", "output", UP), Terminal("RWL", "output", UP), *SUPPLIES]

    # the read path keeps to its own tracks, in its order, away from the
    # write path, and SEL runs beside a supply and READ; the tracks stand
    # three spaces apart, so that a track that holds still takes less of
    # its neighbours' edges
    order = ("WWL", "VSS", "PLATE", "VDD", "SEL", "READ", "READB", "R", "RB", "RS", "RWL")
    return assemble(kit, name, children, terminals, layout, first=order, spacing=SPACING)[0]


# ------------------------------------------------------------------
# rows and a column of cells that load the drivers in the benches
# ------------------------------------------------------------------

WIDTHS = (17, 9, 3)
COLUMN_LOAD = 15


def row(kit, cells, layout=None):
    """gc_row_N: one row of N bitcells between tap cells."""
    return tiler.grid(kit, f"gc_row_{cells}", 1, cells, layout=layout)


def parts(kit):
    """The drivers and rows of every width, and the column that loads WBL in the write bench."""
    return ([row_driver(kit, cells) for cells in WIDTHS] + [row(kit, cells) for cells in WIDTHS]
            + [tiler.column(kit, COLUMN_LOAD)])
