# ------------------------------------------------------------------
# periphery.py   sense amplifier, write drivers, bias and timing
# ------------------------------------------------------------------

import klayout.db as db

from ..compiler import tiler
from ..layout import primitives
from ..layout.draw import DBU
from ..layout.assemble import ACROSS, DOWN, UP, Child, Terminal, assemble
from ..layout.primitives import Mirror, Mos, Pair, Rows
from ..layout.shape import pick

ASPECT, ERROR = 1.0, 1.0
SPREAD = True
PRECHARGE_FINGERS, SAE_FINGERS = 8, 16
SUPPLIES = (Terminal("VDD", "inout", UP, "power"), Terminal("VSS", "inout", UP, "ground"))


# ------------------------------------------------------------------
# blocks
# ------------------------------------------------------------------

def block(kit, cell, name, sizing, nets, layout):
    """One primitive of a cell, its fingers chosen in the aspect-ratio window.

    A block of logic fingers takes nets as the net of its bulk alone, and
    keeps the names of its other nets.
    """
    if isinstance(nets, str):
        nets = {net: net for net in sizing.terminals} | {"B": nets}
    part_name = f"{cell}_{name}"
    arrangements = primitives.arrangements(kit, sizing)
    if len(arrangements) > 1:
        chosen = pick(part_name, primitives.shapes(kit, sizing, part_name, SPREAD), ASPECT, ERROR).arrangement
    else:
        chosen = arrangements[0]
    part = primitives.part(kit, sizing, chosen, part_name, layout, SPREAD)
    return Child(name, part, dict(nets))


def shared(layout):
    """The layout that a cell and all its blocks are drawn into."""
    if layout is None:
        layout = db.Layout()
        layout.dbu = DBU
    return layout


def size(kit, key):
    return kit.periphery[key]


def inverters(pairs):
    """Rows of inverter fingers, two inverters sharing the supply side: [(input, output)] -> rows."""
    rows = []
    for index in range(0, len(pairs), 2):
        (first_in, first_out), *rest = pairs[index:index + 2]
        if rest:
            (second_in, second_out), = rest
            rows.append(((first_in, second_in), (first_out, "SUPPLY", second_out)))
        else:
            rows.append(((first_in,), (first_out, "SUPPLY")))
    return rows


def chained(rows, off):
    """The rows as one row, with a finger held off by its gate at off where two diffusions differ.

    One row keeps every net's connector and stub short, where stacked rows
    would run the connectors of neighbouring nets side by side over the
    whole height of the block.
    """
    gates, diffusions = list(rows[0][0]), list(rows[0][1])
    for row_gates, row_diffusions in rows[1:]:
        if row_diffusions[-1] == diffusions[-1] and row_diffusions[0] != diffusions[-1]:
            row_gates, row_diffusions = row_gates[::-1], row_diffusions[::-1]
        if row_diffusions[0] != diffusions[-1]:
            gates.append(off)
            diffusions.append(row_diffusions[0])
        gates += row_gates
        diffusions += row_diffusions[1:]
    return ((tuple(gates), tuple(diffusions)),)


def stage(gate, output, supply, fingers):
    """One inverter of an even number of fingers, in one row."""
    diffusions = tuple(output if index % 2 == 0 else supply for index in range(fingers + 1))
    return ((gate,) * fingers, diffusions)


def supplied(rows, supply):
    return tuple((tuple(gates), tuple(supply if net == "SUPPLY" else net for net in diffusions))
                 for gates, diffusions in rows)


# ------------------------------------------------------------------
# sense amplifier
# ------------------------------------------------------------------

def sense_amplifier(kit, layout=None):
    """gc_sa: input switches, a StrongARM latch on the pair, and an output latch.

    SAE is buffered twice to open the input switches with a sharp edge, and
    twice more before the tail fires, so that no kickback reaches RBL or
    RBLR. RBLR carries the switches of every column, so the charge that a
    switch gives back as it opens would lift RBLR far more than RBL. A
    dummy of the switch's size on the line side of each switch takes that
    charge. Its gate is the NOR of SAE and the switch gate, so it turns on
    before the switch opens and off only after the switch has closed. The
    output latch is a weak inverter pair that the latch sets or clears
    through single pull-downs, so no stacked node floats, and an inverter
    drives Q from it, so that coupling onto the Q wire cannot upset it.
    """
    layout = shared(layout)
    name = "gc_sa"
    children = [
        # PMOS half of the latch
        block(kit, name, "cross_p", Pair("pmos", *size(kit, "sa_cross_p"), style="centroid"),
              {"GA": "OUTB", "GB": "OUTA", "DA": "OUTA", "DB": "OUTB", "S": "VDD", "B": "VDD"}, layout),

        # enable delay, tail, NMOS half of the latch, output latch and Q driver
        block(kit, name, "logic_n", Rows("nmos", *size(kit, "logic_n"), chained((
            (("SAE", "SAES"), ("SAEB", "VSS", "SAEC")),
            stage("SAEB", "SAES", "VSS", 2),
            stage("SAEC", "SAED", "VSS", 4),
            (("SAED", "SAED", "SAED", "SAED"), ("TAIL", "VSS", "TAIL", "VSS", "TAIL")),
            (("OUTB", "OUTB"), ("XA", "OUTA", "XA")),
            (("OUTA", "OUTA"), ("XB", "OUTB", "XB")),
            (("OUTB", "OUTA"), ("SET", "VSS", "CLEAR")),
            (("SET", "CLEAR"), ("LB", "VSS", "L")),
            (("L", "LB"), ("LB", "VSS", "L")),
            stage("LB", "Q", "VSS", 2),
            (("SAE", "SAES"), ("DUMMY", "VSS", "DUMMY")),
        ), "VSS")), "VSS", layout),

        # input pair, common centroid
        block(kit, name, "input", Pair("nmos", *size(kit, "sa_input"), style="centroid"),
              {"GA": "INP", "GB": "INN", "DA": "XA", "DB": "XB", "S": "TAIL", "B": "VSS"}, layout),

        # input switches and their charge dummies, enable delay, reset, set and clear, Q driver
        block(kit, name, "logic_p", Rows("pmos", *size(kit, "logic_p"), chained((
            (("SAES", "DUMMY"), ("INP", "RBL", "RBL")),
            (("SAES", "DUMMY"), ("INN", "RBLR", "RBLR")),
            (("SAE", "SAES"), ("VDD", "XD", "DUMMY")),
            (("SAE", "SAES"), ("SAEB", "VDD", "SAEC")),
            stage("SAEB", "SAES", "VDD", 2),
            stage("SAEC", "SAED", "VDD", 4),
            (("SAED", "SAED"), ("OUTA", "VDD", "OUTB")),
            (("SAED", "SAED"), ("XA", "VDD", "XB")),
            (("OUTB", "OUTA"), ("SET", "VDD", "CLEAR")),
            stage("LB", "Q", "VDD", 2),
        ), "VDD")), "VDD", layout),

        # weak pull-ups of the output latch, overridden by set and clear
        block(kit, name, "keeper", Rows("pmos", *size(kit, "sa_keeper"), (
            (("L", "LB"), ("LB", "VDD", "L")),
        )), "VDD", layout),
    ]
    terminals = [Terminal("RBL", "inout", UP), Terminal("RBLR", "inout", UP), Terminal("SAE", "input", UP),
                 Terminal("Q", "output", UP), *SUPPLIES]

    # the inputs lie on either side of a supply track, away from each other
    return assemble(kit, name, children, terminals, layout, first=("INP", "VSS", "INN", "VDD", "RBL"))[0]


# ------------------------------------------------------------------
# write drivers
# ------------------------------------------------------------------

def _steered(kit, name, role, plus, minus, output, layout):
    """A pair with a PMOS mirror load and a tail whose gate is switched between VBN and VSS.

    Switching the gate, and not the tail's drain, leaves no floating node
    under the pair for the WE edges to couple below ground.
    """
    return [
        block(kit, name, "pair", Pair("nmos", *size(kit, f"{role}_pair"), style="interdigitated"),
              {"GA": plus, "GB": minus, "DA": "M", "DB": output, "S": "TAIL", "B": "VSS"}, layout),
        block(kit, name, "mirror", Mirror("pmos", *size(kit, f"{role}_mirror"), 1),
              {"IN": "M", "OUT": output, "S": "VDD", "B": "VDD"}, layout),
        block(kit, name, "tail", Mos("nmos", *size(kit, f"{role}_tail")),
              {"D": "TAIL", "G": "GATE", "S": "VSS", "B": "VSS"}, layout),
    ]


GATE_N = (("WE", "WEB"), ("VBN", "GATE", "VSS"))
GATE_P = (("WEB",), ("VBN", "GATE"))


def write_driver(kit, layout=None):
    """gc_wdrv: D steers the pair, an inverter from VWR drives WBL while WE is high."""
    layout = shared(layout)
    name = "gc_wdrv"
    n_logic, p_logic = size(kit, "logic_n"), size(kit, "logic_p")
    children = _steered(kit, name, "write", "DN", "D", "O", layout) + [
        # inverters of D and WE, tail gate switch, and O held at VDD while WE
        # is low, so that WBL idles at 0 V. The hold lets go two stages after
        # WE rises, so that it still holds O while a D edge at the same clock
        # couples into O through the pair. WED has a stage of two fingers and
        # a hold of two, so that the fall of WEB cannot pull it below ground.
        block(kit, name, "logic_n", Rows("nmos", *n_logic, chained((
            (("D", "WE"), ("DN", "VSS", "WEB")),
            stage("WEB", "WED", "VSS", 2),
            GATE_N,
        ), "VSS")), "VSS", layout),
        block(kit, name, "logic_p", Rows("pmos", *p_logic, chained((
            (("D", "WE"), ("DN", "VDD", "WEB")),
            stage("WEB", "WED", "VDD", 2),
            (("WED", "WED"), ("O", "VDD", "O")),
            GATE_P,
        ), "VDD")), "VDD", layout),

        # output inverter, pulled up from the write level VWR
        block(kit, name, "out_n", Rows("nmos", *size(kit, "write_out_n"), (
            (("O", "O"), ("WBL", "VSS", "WBL")),
        )), "VSS", layout),
        block(kit, name, "out_p", Rows("pmos", *size(kit, "write_out_p"), (
            (("O", "O"), ("WBL", "VWR", "WBL")),
        )), "VDD", layout),
    ]
    terminals = [Terminal("D", "input", UP), Terminal("WE", "input", UP), Terminal("VBN", "input", UP),
                 Terminal("VWR", "inout", UP, "power"), Terminal("WBL", "output", UP), *SUPPLIES]

    # a supply track between D and the pair's output O
    return assemble(kit, name, children, terminals, layout, first=("D", "VSS", "O", "VDD"))[0]


def reference_driver(kit, layout=None):
    """gc_rdrv: a follower that drives WBLR to VMID while WE is high, and to 0 V otherwise."""
    layout = shared(layout)
    name = "gc_rdrv"
    n_logic, p_logic = size(kit, "logic_n"), size(kit, "logic_p")
    children = _steered(kit, name, "reference", "VMID", "WBLR", "WBLR", layout) + [
        # WE inverter, tail gate switch, and WBLR held at 0 V while WE is low.
        # A second hold device lets go only once M has fallen through an
        # inverter's threshold, because the fall of M couples WBLR below
        # ground through the mirror while nothing else holds it.
        block(kit, name, "logic_n", Rows("nmos", *n_logic, chained((
            (("WE", "M"), ("WEB", "VSS", "MB")),
            (("MB", "WEB", "MH"), ("MH", "VSS", "WBLR", "VSS")),
            GATE_N,
        ), "VSS")), "VSS", layout),
        block(kit, name, "logic_p", Rows("pmos", *p_logic, chained((
            (("WE", "M"), ("WEB", "VDD", "MB")),
            (("MB", "WE"), ("MH", "VDD", "M")),
            GATE_P,
        ), "VDD")), "VDD", layout),
    ]
    terminals = [Terminal("VMID", "input", UP), Terminal("WE", "input", UP), Terminal("VBN", "input", UP),
                 Terminal("WBLR", "output", UP), *SUPPLIES]
    return assemble(kit, name, children, terminals, layout)[0]


# ------------------------------------------------------------------
# bias
# ------------------------------------------------------------------

def bias(kit, layout=None):
    """gc_bias: VBN from a grounded-gate source into a diode, VMID from a string on a replica."""
    layout = shared(layout)
    name = "gc_bias"
    children = [
        # bias current, self-starting
        block(kit, name, "source", Mos("pmos", *size(kit, "bias_source")),
              {"D": "VBN", "G": "VSS", "S": "VDD", "B": "VDD"}, layout),
        block(kit, name, "diode", Mos("nmos", *size(kit, "bias_diode")),
              {"D": "VBN", "G": "VBN", "S": "VSS", "B": "VSS"}, layout),

        # VBN held up while the tail gates of the drivers switch onto it
        block(kit, name, "decap", Mos("nmos", *size(kit, "bias_decap")),
              {"D": "VSS", "G": "VBN", "S": "VSS", "B": "VSS"}, layout),

        # three equal diodes from VWR to the replica of a stalled 0, VMID one
        # diode below VWR; each diode's well is its source
        block(kit, name, "upper", Mos("pmos", *size(kit, "middle_diode")),
              {"D": "VMID", "G": "VMID", "S": "VWR", "B": "VWR"}, layout),
        block(kit, name, "middle", Mos("pmos", *size(kit, "middle_diode")),
              {"D": "VX", "G": "VX", "S": "VMID", "B": "VMID"}, layout),
        block(kit, name, "lower", Mos("pmos", *size(kit, "middle_diode")),
              {"D": "V0R", "G": "V0R", "S": "VX", "B": "VX"}, layout),
        block(kit, name, "replica", Mos("pmos", *size(kit, "bias_replica")),
              {"D": "VSS", "G": "VSS", "S": "V0R", "B": "VDD"}, layout),
    ]
    terminals = [Terminal("VBN", "output", UP), Terminal("VMID", "output", UP),
                 Terminal("VWR", "inout", UP, "power"), *SUPPLIES]
    return assemble(kit, name, children, terminals, layout)[0]


# ------------------------------------------------------------------
# timing
# ------------------------------------------------------------------

def timing(kit, layout=None):
    """gc_timing: precharge off, then the RWL enable, then SAE, in read cycles only.

    CLK passes to RT only while WE is low, so READ and SAE stay low in a
    write cycle and leave the output latches alone, and the bit lines stay
    precharged through a write, so that the kick of the written row cannot
    lift a floating RBL. PRECHARGE_B follows RT, READ follows two stages
    later, so that RWL falls only once the precharge is off, and SAE
    follows READ through a chain of inverters, whose delay after
    extraction is set mostly by its wiring.
    """
    layout = shared(layout)
    name = "gc_timing"
    stages = kit.periphery["timing_stages"]
    chain = ["READ"] + [f"S{index}" for index in range(1, stages)]
    pairs = [("WE", "WEB"), ("RT", "RB"), ("PRECHARGE_B", "C1"), ("C1", "READ")] + list(zip(chain[:-1], chain[1:]))
    drivers = lambda supply: (
        # wide output stages for the precharge devices and the sixteen amplifiers
        stage("RB", "PRECHARGE_B", supply, PRECHARGE_FINGERS),
        stage(chain[-1], "SAE", supply, SAE_FINGERS),
    )
    children = [
        # inverters, CLK passed by WEB or held low by WE, output stages; a
        # pass gate leaves no stacked node to float
        block(kit, name, "logic_n", Rows("nmos", *size(kit, "logic_n"), chained(supplied(inverters(pairs), "VSS") + (
            (("WEB", "WE"), ("CLK", "RT", "VSS")),
        ) + drivers("VSS"), "VSS")), "VSS", layout),
        block(kit, name, "logic_p", Rows("pmos", *size(kit, "logic_p"), chained(supplied(inverters(pairs), "VDD") + (
            (("WE",), ("CLK", "RT")),
        ) + drivers("VDD"), "VDD")), "VDD", layout),
    ]
    terminals = [Terminal("CLK", "input", UP), Terminal("WE", "input", UP), Terminal("PRECHARGE_B", "output", UP),
                 Terminal("READ", "output", UP), Terminal("SAE", "output", UP), *SUPPLIES]
    return assemble(kit, name, children, terminals, layout)[0]


# ------------------------------------------------------------------
# columns
# ------------------------------------------------------------------

ROWS = 16


def nested(name, part, renamed=None):
    """A child cell whose terminals keep their names, but for those renamed."""
    return Child(name, part, {terminal: terminal for terminal in part.terminals} | (renamed or {}))


def _cells(kit, layout, bitlines):
    """The column of gc2t cells, its bit lines renamed."""
    return nested("cells", tiler.column(kit, ROWS, layout=layout), bitlines)


def _across(names):
    return [Terminal(net, "inout" if net == "RBLR" else "input", ACROSS, "power" if net == "VWR" else "signal")
            for net in names] + [Terminal("VDD", "inout", ACROSS, "power"), Terminal("VSS", "inout", ACROSS, "ground")]


def data_column(kit, layout=None):
    """gc_col: 16 cells, RBL precharge, gc_sa and gc_wdrv."""
    layout = shared(layout)
    name = "gc_col"
    amplifier, driver = sense_amplifier(kit, layout), write_driver(kit, layout)
    children = [
        block(kit, name, "precharge", Mos("pmos", *size(kit, "precharge")),
              {"D": "RBL", "G": "PRECHARGE_B", "S": "VDD", "B": "VDD"}, layout),
        nested("sense", amplifier),
        nested("write", driver),
    ]
    terminals = ([Terminal("D", "input", DOWN), Terminal("Q", "output", DOWN)]
                 + _across(("WE", "SAE", "PRECHARGE_B", "RBLR", "VBN", "VWR"))
                 + [Terminal("RBL", "inout"), Terminal("WBL", "inout")])
    over = _cells(kit, layout, {"WBL0": "WBL", "RBL0": "RBL"})

    # the bit lines, the bias and Q each run beside a quiet track, since
    # every other track swings with a clock or the data
    return assemble(kit, name, children, terminals, layout, over,
                    first=("RBL", "VSS", "RBLR", "VDD", "VBN", "VWR", "Q"))[0]


def reference_column(kit, layout=None):
    """gc_refcol: 16 cells on RBLR, its precharge and gc_rdrv."""
    layout = shared(layout)
    name = "gc_refcol"
    driver = reference_driver(kit, layout)
    children = [
        block(kit, name, "precharge", Mos("pmos", *size(kit, "precharge")),
              {"D": "RBLR", "G": "PRECHARGE_B", "S": "VDD", "B": "VDD"}, layout),
        nested("write", driver),
    ]
    terminals = _across(("WE", "PRECHARGE_B", "RBLR", "VMID", "VBN")) + [Terminal("WBLR", "inout")]
    over = _cells(kit, layout, {"WBL0": "WBLR", "RBL0": "RBLR"})
    return assemble(kit, name, children, terminals, layout, over)[0]


PARTS = (sense_amplifier, write_driver, reference_driver, bias, timing, data_column, reference_column)
