# ------------------------------------------------------------------
# periphery.py   write drivers, bias and timing
# ------------------------------------------------------------------

import klayout.db as db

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

        # VMID held while the reference driver's pair switches on, so that
        # the reference cell is written at VMID and not at a sagged level
        block(kit, name, "middle_decap", Mos("nmos", *size(kit, "bias_decap")),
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
    ]
    terminals = [Terminal("VBN", "output", UP), Terminal("VMID", "output", UP),
                 Terminal("VWR", "inout", UP, "power"), *SUPPLIES]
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
    pairs = [("WE", "WEB"), ("RT", "RB"), ("PRECHARGE_B", "C1"), ("C1", "READ")] + list(zip(chain[:-1], chain[1:]))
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
        ) + drivers("VSS") + (
            (("SAE", "SAES", "SAES", "SAE"), ("DUMMYR", "VSS", "DUMMYR", "VSS", "DUMMYR")),
            # the gates that drive the tail and switch stages, four branches wide
            (("SAE", "SAES", "SAES", "SAE"), ("SAEDB", "VSS", "SAEDB", "VSS", "SAEDB")),
            (("SAE", "SAES", "SAES", "SAE"), ("SAEDB", "VSS", "SAEDB", "VSS", "SAEDB")),
            (("SAE", "SAED", "SAED", "SAE"), ("SAESB", "XN", "VSS", "XN", "SAESB")),
            (("SAE", "SAED", "SAED", "SAE"), ("SAESB", "XN", "VSS", "XN", "SAESB")),
        ), "VSS")), "VSS", layout),
        block(kit, name, "logic_p", Rows("pmos", *size(kit, "logic_p"), chained(supplied(inverters(pairs), "VDD") + (
            (("WE",), ("CLK", "RT")),
        ) + drivers("VDD") + (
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
    # lift the chain nodes beside them above VDD
    return assemble(kit, name, children, terminals, layout, spacing=2)[0]


PARTS = (write_driver, reference_driver, bias, timing)
