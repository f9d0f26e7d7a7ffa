# ------------------------------------------------------------------
# periphery.py   bias, timing and their shared logic rows
# ------------------------------------------------------------------

import math
from fractions import Fraction

import klayout.db as db

from ..kits import KitError
from ..layout import primitives
from ..layout.draw import DBU
from ..layout.assemble import UP, Child, Terminal, assemble
from ..layout.primitives import Mirror, Mos, Pair, Rows
from ..layout.shape import pick

ASPECT, ERROR = 1.0, 1.0
SPREAD = True
PRECHARGE_FINGERS, SAE_FINGERS = 8, 16
SWITCH_FINGERS, TAIL_FINGERS, RESET_FINGERS, DUMMY_FINGERS = 8, 16, 2, 8
SUPPLIES = (Terminal("VDD", "inout", UP, "power"), Terminal("VSS", "inout", UP, "ground"))
LONGEST_STRING, LEVEL_ERROR, DECAP_ROWS = 12, 0.001, 2
MIRRORED = (("VBL", 2), ("LT", 8), ("VWR", 8))

# The pass is drawn wider than square, so that it stands no taller than
# the decoupling beside it.
SINK_RATIO, PASS_RATIO, PASS_ASPECT = 4, 6, 1.5


# ------------------------------------------------------------------
# blocks
# ------------------------------------------------------------------

def block(kit, cell, name, sizing, nets, layout, aspect=ASPECT):
    """One primitive of a cell, its fingers chosen in the aspect-ratio window.

    A block of logic fingers takes nets as the net of its bulk alone, and
    keeps the names of its other nets.
    """
    if isinstance(nets, str):
        nets = {net: net for net in sizing.terminals} | {"B": nets}
    part_name = f"{cell}_{name}"
    arrangements = primitives.arrangements(kit, sizing)
    if len(arrangements) > 1:
        chosen = pick(part_name, primitives.shapes(kit, sizing, part_name, SPREAD), aspect, ERROR).arrangement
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
# bias
# ------------------------------------------------------------------

def write_level(kit):
    """The level of a written 1 as a fraction of VDD, whose denominator is the length of the reference string."""
    level, supply = kit.levels["write_one"], kit.supply
    fraction = Fraction(level / supply).limit_denominator(LONGEST_STRING)
    if fraction == 0 or abs(float(fraction) * supply - level) > LEVEL_ERROR:
        raise KitError(f"{kit.name} [levels]: key 'write_one' holds {level} V, not a fraction of the {supply} V "
                       f"supply that a string of at most {LONGEST_STRING} equal diodes divides")
    return fraction


def paired(kit, width):
    """The width rounded up to an even number of grid steps, so that a contact centred on it stays on the grid."""
    return 2 * kit.snap(width / 2)


def decap_rows(kit, key, net="VWR"):
    """Rows of decoupling fingers from net to VSS, of the total width of key in DECAP_ROWS rows."""
    width, length = size(kit, key)
    fingers = math.ceil(width / (primitives.WIDEST_FINGER * DECAP_ROWS))
    finger = paired(kit, width / (fingers * DECAP_ROWS))
    return Rows("nmos", finger, length, (((net,) * fingers, ("VSS",) * (fingers + 1)),) * DECAP_ROWS)


def _level_source(kit, name, layout):
    """VWR through a PMOS pass from VDD, its gate driven by two stages against a string where VWR lies below VDD."""
    level = write_level(kit)
    if level == 1:
        # pass held on, the level being VDD
        return [
            block(kit, name, "level_pass", Mos("pmos", *size(kit, "level_pass")),
                  {"D": "VWR", "G": "VSS", "S": "VDD", "B": "VDD"}, layout),
            block(kit, name, "level_decap", decap_rows(kit, "level_decap"), "VSS", layout),
        ]

    # The string of equal diodes runs from VDD to VSS, each well on its
    # own source, with VREF at the level. It carries well under a
    # nanoampere, so nothing but gates may load it.
    length = level.denominator
    nodes = ["VDD"] + [f"VS{index}" for index in range(1, length)] + ["VSS"]
    nodes[length - level.numerator] = "VREF"
    string = [block(kit, name, f"string{index}", Mos("pmos", *size(kit, "level_diode")),
                    {"D": nodes[index + 1], "G": nodes[index + 1], "S": nodes[index], "B": nodes[index]}, layout)
              for index in reversed(range(length))]

    # The loop has its own bias, since VBN sags for some nanoseconds
    # while the write tails switch on, just as VWR takes its load. One
    # row holds its diode and every finger mirrored from it.
    diffusions = ["VSS"]
    for net, fingers in MIRRORED:
        diffusions += [net, "VSS"] * (fingers // 2)
    diffusions += ["OFFSET", "SINK"]
    mirrored = Rows("nmos", *size(kit, "level_tail"), ((("VBL",) * (len(diffusions) - 1), tuple(diffusions)),))

    sink_width, sink_length = size(kit, "level_sink")
    pass_width, pass_length = size(kit, "level_pass")
    return string + [
        # VREF decoupling
        block(kit, name, "level_filter", Mos("nmos", *size(kit, "level_filter")),
              {"D": "VSS", "G": "VREF", "S": "VSS", "B": "VSS"}, layout),

        # loop bias, tail, bleed and SINK offset
        block(kit, name, "level_source", Mos("pmos", *size(kit, "bias_source")),
              {"D": "VBL", "G": "VSS", "S": "VDD", "B": "VDD"}, layout),
        block(kit, name, "level_tail", mirrored, "VSS", layout),

        # VWR on the mirror's input side, so that A falls with VWR. The
        # pair sits at the level of VWR, and only a mirror of the
        # shortest length, whose threshold is low, leaves it out of the
        # linear region.
        block(kit, name, "level_pair", Pair("nmos", *size(kit, "level_pair"), style="interdigitated"),
              {"GA": "VWR", "GB": "VREF", "DA": "LM", "DB": "A", "S": "LT", "B": "VSS"}, layout),
        block(kit, name, "level_mirror", Mirror("pmos", *size(kit, "level_mirror"), 1),
              {"IN": "LM", "OUT": "A", "S": "VDD", "B": "VDD"}, layout),

        # At rest the two series fingers on SINK take most of the drive
        # current, so that A sits near LM and VWR within a few millivolts
        # of VREF, while the sink and the pass carry little. All that the
        # drive gains as A falls then pulls PG down.
        block(kit, name, "level_drive", Mos("pmos", *size(kit, "level_drive")),
              {"D": "SINK", "G": "A", "S": "VDD", "B": "VDD"}, layout),
        block(kit, name, "level_sink", Mirror("nmos", paired(kit, sink_width / SINK_RATIO), sink_length, SINK_RATIO),
              {"IN": "SINK", "OUT": "PG", "S": "VSS", "B": "VSS"}, layout),

        # pass mirrored from its diode on PG
        block(kit, name, "level_pass", Mirror("pmos", paired(kit, pass_width / PASS_RATIO), pass_length, PASS_RATIO),
              {"IN": "PG", "OUT": "VWR", "S": "VDD", "B": "VDD"}, layout, PASS_ASPECT),

        # The decoupling alone carries a word of 1s for the half
        # nanosecond before the pass turns on, and so sets the droop.
        block(kit, name, "level_decap", decap_rows(kit, "level_decap"), "VSS", layout),
    ]


def bias(kit, layout=None):
    """gc_bias: VBN from a grounded-gate source into a diode, VMID from a string on a replica, VWR from VDD."""
    layout = shared(layout)
    name = "gc_bias"
    children = [
        # bias current, self-starting
        block(kit, name, "source", Mos("pmos", *size(kit, "bias_source")),
              {"D": "VBN", "G": "VSS", "S": "VDD", "B": "VDD"}, layout),
        block(kit, name, "diode", Mos("nmos", *size(kit, "bias_diode")),
              {"D": "VBN", "G": "VBN", "S": "VSS", "B": "VSS"}, layout),

        # VBN held while the seventeen write tails turn on at once
        block(kit, name, "decap", decap_rows(kit, "bias_decap", "VBN"), "VSS", layout),

        # VMID held while the reference driver's pair switches on, so that
        # the reference cell is written at VMID and not at a sagged level
        block(kit, name, "middle_decap", Mos("nmos", *size(kit, "middle_decap")),
              {"D": "VSS", "G": "VMID", "S": "VSS", "B": "VSS"}, layout),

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
    ] + _level_source(kit, name, layout)
    terminals = [Terminal("VBN", "output", UP), Terminal("VMID", "output", UP),
                 Terminal("VWR", "output", UP, "power"), *SUPPLIES]
    return assemble(kit, name, children, terminals, layout)[0]


# ------------------------------------------------------------------
# timing
# ------------------------------------------------------------------

def timing(kit, layout=None):
    """gc_timing: precharge off, then the RWL enable, then the sense enables, in read cycles only.

    CLK passes to RT only while WE is low, so READ and SAE stay low in a
    write cycle and leave the output latches alone, and the bit lines stay
    precharged through a write, so that the kick of the written row cannot
    lift a floating RBL. PRECHARGE_B follows RT, READ follows two stages
    later, so that RWL falls only once the precharge is off, and SAE
    follows READ through a chain of inverters, whose delay after
    extraction is set mostly by its wiring. SAED, which fires the tails of
    every read slice, rises with SAE and falls only once SAES has fallen;
    SAES, which opens the input switches, rises only once SAED is high and
    falls with SAE. So the tails fire while the inputs still hold their
    lines, and the latches reset only after the inputs have joined their
    lines again. DUMMY is low while SAE or SAES is high, so the charge
    dummies turn on before the switches open and off only after they have
    closed. The stacks that share a middle node are alike and stand in
    parallel, so one net joins their middles.
    """
    layout = shared(layout)
    name = "gc_timing"
    stages = kit.periphery["timing_stages"]
    chain = ["READ"] + [f"S{index}" for index in range(1, stages)]
    pairs = ([("WE", "WEB"), ("RT", "RB"), ("PRECHARGE_B", "C1"), ("C1", "READ")]
             + list(zip(chain[:-2], chain[1:-1])))

    # The last stage of the chain is a NAND with READ, so that the sense
    # enables rise a chain after READ but fall two stages after it, and
    # the latches reset early in the precharge, clear of the next read.
    delayed, last = chain[-2], chain[-1]
    ends = lambda supply: (
        ((delayed, "READ"), (last, "XR", "VSS")) if supply == "VSS" else ((delayed, "READ"), (last, "VDD", last)),
    )
    drivers = lambda supply: (
        # wide output stages for the precharge devices and the sixteen slices
        stage("RB", "PRECHARGE_B", supply, PRECHARGE_FINGERS),
        stage(chain[-1], "SAE", supply, SAE_FINGERS),
        # SAED rises hard to fire the tails, and falls softly, so that the
        # reset of sixteen latches reaches RBLR slowly through the switches
        stage("SAEDB", "SAED", supply, TAIL_FINGERS if supply == "VDD" else RESET_FINGERS),
        stage("SAESB", "SAES", supply, SWITCH_FINGERS),
        stage("DUMMYR", "DUMMYC", supply, 2),
        stage("DUMMYC", "DUMMY", supply, DUMMY_FINGERS),
    )
    children = [
        # inverters, CLK passed by WEB or held low by WE, output stages, and
        # the NOR of SAE and SAES; a pass gate leaves no stacked node to float
        block(kit, name, "logic_n", Rows("nmos", *size(kit, "logic_n"), chained(supplied(inverters(pairs), "VSS") + (
            (("WEB", "WE"), ("CLK", "RT", "VSS")),
        ) + ends("VSS") + drivers("VSS") + (
            (("SAE", "SAES", "SAES", "SAE"), ("DUMMYR", "VSS", "DUMMYR", "VSS", "DUMMYR")),
            # the gates that drive the tail and switch stages, four branches wide
            (("SAE", "SAES", "SAES", "SAE"), ("SAEDB", "VSS", "SAEDB", "VSS", "SAEDB")),
            (("SAE", "SAES", "SAES", "SAE"), ("SAEDB", "VSS", "SAEDB", "VSS", "SAEDB")),
            (("SAE", "SAED", "SAED", "SAE"), ("SAESB", "XN", "VSS", "XN", "SAESB")),
            (("SAE", "SAED", "SAED", "SAE"), ("SAESB", "XN", "VSS", "XN", "SAESB")),
        ), "VSS")), "VSS", layout),
        block(kit, name, "logic_p", Rows("pmos", *size(kit, "logic_p"), chained(supplied(inverters(pairs), "VDD") + (
            (("WE",), ("CLK", "RT")),
        ) + ends("VDD") + drivers("VDD") + (
            (("SAE", "SAES", "SAES", "SAE"), ("VDD", "XD", "DUMMYR", "XD", "VDD")),
            (("SAE", "SAES", "SAES", "SAE"), ("VDD", "XE", "SAEDB", "XE", "VDD")),
            (("SAE", "SAES", "SAES", "SAE"), ("VDD", "XE", "SAEDB", "XE", "VDD")),
            (("SAE", "SAED", "SAED", "SAE"), ("SAESB", "VDD", "SAESB", "VDD", "SAESB")),
        ), "VDD")), "VDD", layout),
    ]
    terminals = [Terminal("CLK", "input", UP), Terminal("WE", "input", UP), Terminal("PRECHARGE_B", "output", UP),
                 Terminal("READ", "output", UP), Terminal("SAE", "output", UP), Terminal("SAES", "output", UP),
                 Terminal("DUMMY", "output", UP), Terminal("SAED", "output", UP), *SUPPLIES]

    # the tracks stand apart, since the wide output stages would otherwise
    # lift the chain nodes beside them above VDD; CLK and WE take the
    # lowest tracks between the supplies, since the edge of CLK lifted the
    # chain node on the track beside it 0.5 V above VDD
    return assemble(kit, name, children, terminals, layout, first=("CLK", "VSS", "WE", "VDD"), spacing=2)[0]


PARTS = (bias, timing)
