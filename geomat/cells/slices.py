# ------------------------------------------------------------------
# slices.py   read slices at the column pitch
# ------------------------------------------------------------------

from ..layout.strip import BAR, StripRow, StripTerminal, strip
from . import bitcell
from .periphery import chained, stage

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
    """gc_rref: the RBLR precharge under the reference cells, a pitch wider than they stand.

    RBLR carries about as many times the load of a bit line as there are
    reference cells in a row, so the precharge has two fingers for each,
    as a read slice has for its bit line. The rise of PRECHARGE_B then
    lifts RBLR as far as it lifts RBL, and the reset of sixteen latches
    at the end of a read drains from RBLR before the next read.
    """
    cells = kit.periphery["reference_cells"]
    fingers = 2 * cells
    rows = [logic(kit, "pmos", ("PRECHARGE_B",) * fingers,
                  tuple("VDD" if index % 2 == 0 else "RBLR" for index in range(fingers + 1)))]
    terminals = [StripTerminal("RBLR", "inout", BAR), StripTerminal("PRECHARGE_B", "input", BAR)]
    return strip(kit, "gc_rref", cells + 1, pitch(kit), rows, terminals, layout)


# ------------------------------------------------------------------
# write slice
# ------------------------------------------------------------------

def write_slice(kit, layout=None):
    """gc_wslice: the write driver of one column, above the array.

    D steers the pair, whose PMOS mirror load sets the drive of the
    output inverter, and the tail mirrors VBN through a foot switch. O is
    held at VDD while WE is low, so that WBL idles at 0 V. The hold lets
    go and the foot switch closes two stages after WE rises, while a D
    edge of the same clock still couples into O through the pair.
    """
    out_n, out_p = kit.periphery["write_out_n"], kit.periphery["write_out_p"]
    rows = [
        # mirror load between dummies, facing the pair across the well edge
        StripRow("pmos", *halved(kit, "write_mirror"), ("VDD", "M", "M", "M", "M", "VDD"),
                 ("VDD", "VDD", "M", "VDD", "O", "VDD", "VDD")),

        # DN pulls the mirror's input, D the output O
        steered(kit, "write_pair", "DN", "D", "O", gate_order=("DN", "VSS", "D")),

        tail(kit, *kit.periphery["write_tail"]),

        # output inverter's pull-down
        logic(kit, "nmos", *stage("O", "WBL", "VSS", _fingers(kit, out_n))),

        # inverters of D and WE, and the stage that delays WE. A node held
        # by a PMOS never runs beside a line whose edge would push it above
        # VDD, since its drain would then forward-bias into the well
        logic(kit, "nmos", *chained((
            (("D", "WE"), ("DN", "VSS", "WEB")),
            stage("WEB", "WED", "VSS", 2),
        ), "VSS")[0], diffusion_order=("WED", "WEB", "VSS", "DN"), gate_order=("WEB", "VSS", "D", "WE")),
        logic(kit, "pmos", *chained((
            (("D", "WE"), ("DN", "VDD", "WEB")),
            stage("WEB", "WED", "VDD", 2),
        ), "VDD")[0], diffusion_order=("WED", "WEB", "VDD", "DN"), gate_order=("WEB", "VDD", "D", "WE")),

        # hold of O and the output inverter's pull-up from VWR
        logic(kit, "pmos", *chained((
            (("WED", "WED"), ("O", "VDD", "O")),
            stage("O", "WBL", "VWR", _fingers(kit, out_p)),
        ), "VDD")[0], gate_order=("O", "VDD", "WED")),
    ]
    terminals = [StripTerminal("WBL", "output", BAR), StripTerminal("D", "input", BAR),
                 StripTerminal("WE", "input"), StripTerminal("VBN", "input"), StripTerminal("VWR", "inout")]
    return strip(kit, "gc_wslice", PITCHES, pitch(kit), rows, terminals, layout)


def halved(kit, key):
    """(finger width, length) of a device of the kit's size key drawn in two fingers."""
    width, length = kit.periphery[key]
    return kit.snap(width / 2), length


def steered(kit, key, plus, minus, output, **order):
    """A pair row between dummies, two fingers a side: plus drains into M, minus into output, both on TAIL."""
    return StripRow("nmos", *halved(kit, key), ("VSS", plus, plus, minus, minus, "VSS"),
                    ("VSS", "TAIL", "M", "TAIL", output, "TAIL", "VSS"), **order)


def tail(kit, width, length):
    """A tail of four fingers whose gate stays on VBN, between the two fingers of its foot switch.

    The gates of every tail stay on VBN, since switching the gates of
    sixteen tails onto VBN at once would share its charge down by half.
    The foot switch takes the tail's length and follows WED, two stages
    after WE, so that its opening pushes the tail and the pair's output
    down only while the hold of that output pulls it up.
    """
    return StripRow("nmos", kit.snap(width / 4), length, ("WED",) + ("VBN",) * 4 + ("WED",),
                    ("VSS", "FOOT", "TAIL", "FOOT", "TAIL", "FOOT", "VSS"))


def _fingers(kit, size):
    """Fingers of the logic width that make a device of total width size[0], an even number."""
    width = kit.periphery["logic_n"][0]
    return max(2, 2 * round(size[0] * 2 / width / 2))


# ------------------------------------------------------------------
# reference write slice
# ------------------------------------------------------------------

def reference_write_slice(kit, layout=None):
    """gc_wref: a follower that drives WBLR to VMID while WE is high, and to 0 V otherwise.

    A second hold device lets go only once M has fallen through an
    inverter's threshold, because the fall of M couples WBLR below ground
    through the mirror while nothing else holds it. M is held at VDD
    until two stages after WE rises, once the tail draws current through
    the mirror, so that the edge of WE cannot lift M above VDD.
    """
    mirror_finger = halved(kit, "reference_mirror")
    rows = [
        tail(kit, *kit.periphery["reference_tail"]),

        # follower pair, VMID against WBLR
        steered(kit, "reference_pair", "VMID", "WBLR", "WBLR"),

        # WE inverter, the holds of WBLR and M, and the stage that delays WE;
        # the tracks stand as in gc_wslice, a held node away from an edge
        # that would push it past its rail
        logic(kit, "nmos", *chained((
            (("WE", "M"), ("WEB", "VSS", "MB")),
            (("MB", "WEB", "MH"), ("MH", "VSS", "WBLR", "VSS")),
            stage("WEB", "WED", "VSS", 2),
        ), "VSS")[0], diffusion_order=("WEB", "WBLR", "MB", "WED", "VSS", "MH"),
              gate_order=("MH", "VSS", "WE", "MB", "M", "WEB")),
        logic(kit, "pmos", *chained((
            (("WE", "M"), ("WEB", "VDD", "MB")),
            (("MB", "WED"), ("MH", "VDD", "M")),
            stage("WEB", "WED", "VDD", 2),
        ), "VDD")[0], diffusion_order=("WEB", "M", "MB", "WED", "VDD", "MH"),
              gate_order=("WEB", "M", "MB", "WED", "WE", "VDD")),

        # mirror in two rows, each half of it between a dummy and the other half
        StripRow("pmos", *mirror_finger, ("VDD", "M", "M"), ("VDD", "VDD", "M", "VDD")),
        StripRow("pmos", *mirror_finger, ("M", "M", "VDD"), ("VDD", "WBLR", "VDD", "VDD")),
    ]
    terminals = [StripTerminal("WBLR", "output", BAR), StripTerminal("VMID", "input"),
                 StripTerminal("WE", "input"), StripTerminal("VBN", "input")]
    return strip(kit, "gc_wref", PITCHES, pitch(kit), rows, terminals, layout)
