# ------------------------------------------------------------------
# slices.py   read slices at the column pitch
# ------------------------------------------------------------------

from ..layout.strip import BAR, StripRow, StripTerminal, strip
from . import bitcell

PITCHES = 8
CONTROLS = ("PRECHARGE_B", "SAES", "DUMMY", "SAED", "RBLR")


def pitch(kit):
    """The column pitch of the array, in um."""
    shape, _ = bitcell.plan(kit, bitcell.Sizes.starting(kit))
    return shape.width


def logic(kit, kind, gates, diffusions, **order):
    width, length = kit.periphery[f"logic_{'n' if kind == 'nmos' else 'p'}"]
    return StripRow(kind, width, length, tuple(gates), tuple(diffusions), **order)


# ------------------------------------------------------------------
# read slice
# ------------------------------------------------------------------

def read_slice(kit, layout=None):
    """gc_rslice: precharge, input switches, latch, output latch and Q driver of one column.

    The switches open on SAES and the charge dummies beside them follow
    DUMMY, which falls before SAES rises and rises after SAES has fallen,
    so that the dummy takes the charge a switch gives back. The tail and
    the reset follow on SAED, after the switches have opened. The timing
    block makes all three for every slice of the macro.
    """
    pair_width, pair_length = kit.periphery["sa_input"]
    keeper_width, keeper_length = kit.periphery["sa_keeper"]
    # the pair's sizing in eight fingers, four a side
    pair = (max(kit.smallest_finger("nmos"), kit.snap(pair_width / 8)), pair_length)
    rows = [
        # input pair, common centroid over two rows between dummies; each
        # half is two fingers about one drain, so XA and XB carry equal
        # junctions
        StripRow("nmos", *pair, ("VSS", "INP", "INP", "INN", "INN", "VSS"),
                 ("VSS", "TAIL", "XA", "TAIL", "XB", "TAIL", "VSS"), gate_order=("INP", "INN", "VSS")),
        StripRow("nmos", *pair, ("VSS", "INN", "INN", "INP", "INP", "VSS"),
                 ("VSS", "TAIL", "XB", "TAIL", "XA", "TAIL", "VSS"), gate_order=("INP", "INN", "VSS")),

        # NMOS half of the latch either side of the tail
        logic(kit, "nmos",
              ("OUTB", "OUTB", "VSS", "SAED", "SAED", "SAED", "SAED", "VSS", "OUTA", "OUTA"),
              ("XA", "OUTA", "XA", "TAIL", "VSS", "TAIL", "VSS", "TAIL", "XB", "OUTB", "XB")),

        # input switches of two fingers with charge dummies of one, and the
        # RBL precharge; a supply track keeps RBL and RBLR apart. The finger
        # between RBLR and VDD is held off, since a precharge finger of every
        # slice on RBLR would couple the rise of PRECHARGE_B into the reference
        logic(kit, "pmos",
              ("DUMMY", "SAES", "SAES", "VDD", "PRECHARGE_B", "SAES", "SAES", "DUMMY", "PRECHARGE_B"),
              ("RBLR", "RBLR", "INN", "RBLR", "VDD", "RBL", "INP", "RBL", "RBL", "VDD"),
              diffusion_order=("INP", "RBL", "VDD", "RBLR", "INN"),
              gate_order=("SAES", "DUMMY", "PRECHARGE_B", "VDD")),

        # PMOS half of the latch, each half two fingers about one drain,
        # between the resets of the pair's drains
        logic(kit, "pmos",
              ("SAED", "OUTB", "OUTB", "OUTA", "OUTA", "SAED"),
              ("XA", "VDD", "OUTA", "VDD", "OUTB", "VDD", "XB"),
              gate_order=("OUTB", "OUTA", "SAED", "VDD")),

        # set and clear inverters, and the pull-downs of the output latch
        logic(kit, "nmos",
              ("OUTB", "OUTA", "VSS", "SET", "CLEAR"),
              ("SET", "VSS", "CLEAR", "LB", "VSS", "L")),

        # output latch and Q driver
        logic(kit, "nmos", ("L", "LB", "VSS", "LB", "LB"), ("LB", "VSS", "L", "Q", "VSS", "Q")),

        # Q driver, reset of the latch outputs, set and clear inverters; one
        # off finger beside each latch output
        logic(kit, "pmos",
              ("LB", "LB", "VDD", "SAED", "SAED", "VDD", "OUTB", "OUTA"),
              ("Q", "VDD", "Q", "OUTA", "VDD", "OUTB", "SET", "VDD", "CLEAR")),

        # weak pull-ups of the output latch, overridden by set and clear
        StripRow("pmos", keeper_width, keeper_length, ("L", "LB"), ("LB", "VDD", "L")),
    ]

    terminals = [StripTerminal("RBL", "inout", BAR), StripTerminal("RBLR", "inout"),
                 StripTerminal("PRECHARGE_B", "input"), StripTerminal("SAES", "input"),
                 StripTerminal("DUMMY", "input"), StripTerminal("SAED", "input"),
                 StripTerminal("Q", "output", BAR)]
    return strip(kit, "gc_rslice", PITCHES, pitch(kit), rows, terminals, layout)


# ------------------------------------------------------------------
# reference precharge
# ------------------------------------------------------------------

def reference_slice(kit, layout=None):
    """gc_rref: the RBLR precharge, two pitches wide under the reference column."""
    rows = [logic(kit, "pmos", ("PRECHARGE_B", "PRECHARGE_B"), ("VDD", "RBLR", "VDD"))]
    terminals = [StripTerminal("RBLR", "inout", BAR), StripTerminal("PRECHARGE_B", "input", BAR)]
    return strip(kit, "gc_rref", 2, pitch(kit), rows, terminals, layout)
