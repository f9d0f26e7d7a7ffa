# ------------------------------------------------------------------
# test_periphery.py   finger rows, periphery cells and the read slice
# ------------------------------------------------------------------

from fractions import Fraction

import pytest

from geomat import kits
from geomat.cells import periphery, slices
from geomat.layout.primitives import Rows

OFF       = "VSS"
KIT_NAMES = ("sky130", "sg13g2")
SUPPLIES  = ("VDD", "VSS")

TERMINALS = {
    "bias":             ("gc_bias",   ("VBN", "VMID", "VWR", "VDD", "VSS")),
    "timing":           ("gc_timing", ("CLK", "WE", "PRECHARGE_B", "READ", "SAE", "SAES", "DUMMY", "SAED",
                                       "VDD", "VSS")),
}

STRIPS = {
    "read_slice":      ("gc_rslice", ("RBL", "RBLR", "PRECHARGE_B", "SAES", "DUMMY", "SAED", "Q", "VDD", "VSS")),
    "reference_slice": ("gc_rref",   ("RBLR", "PRECHARGE_B", "VDD")),
}


def fingers(rows):
    return sum(len(gates) for gates, _ in rows)


# ------------------------------------------------------------------
# one row from several
# ------------------------------------------------------------------

def test_rows_sharing_an_end_net_merge_without_a_finger():
    rows = ((("A",), ("X", "Y")), (("B",), ("Y", "Z")))
    assert periphery.chained(rows, OFF) == ((("A", "B"), ("X", "Y", "Z")),)


def test_rows_with_different_ends_take_one_off_finger():
    rows = ((("A",), ("X", "Y")), (("B",), ("Z", "W")))
    assert periphery.chained(rows, OFF) == ((("A", OFF, "B"), ("X", "Y", "Z", "W")),)


def test_row_whose_far_end_matches_is_reversed():
    rows = ((("A",), ("X", "Y")), (("B", "C"), ("Z", "W", "Y")))
    assert periphery.chained(rows, OFF) == ((("A", "C", "B"), ("X", "Y", "W", "Z")),)


def test_row_matching_at_both_ends_keeps_its_order():
    rows = ((("A",), ("X", "Y")), (("B", "C"), ("Y", "W", "Y")))
    assert periphery.chained(rows, OFF) == ((("A", "B", "C"), ("X", "Y", "W", "Y")),)


def test_single_row_is_kept():
    rows = ((("A", "B"), ("X", "Y", "Z")),)
    assert periphery.chained(rows, OFF) == rows


@pytest.mark.parametrize("rows, added", [
    (((("A",), ("X", "Y")), (("B",), ("Y", "Z")), (("C", "D"), ("W", "V", "Z"))), 0),
    (((("A",), ("X", "Y")), (("B",), ("Z", "W")), (("C",), ("W", "V"))), 1),
    (((("A",), ("X", "Y")), (("B",), ("Z", "W")), (("C",), ("V", "U"))), 2),
], ids=["joined", "one_gap", "two_gaps"])
def test_finger_count_grows_by_the_off_fingers_alone(rows, added):
    (gates, diffusions), = periphery.chained(rows, OFF)
    assert len(gates) == fingers(rows) + added
    assert len(diffusions) == len(gates) + 1
    assert gates.count(OFF) == added


# ------------------------------------------------------------------
# inverter rows
# ------------------------------------------------------------------

@pytest.mark.parametrize("count", [2, 4, 8, 16])
def test_stage_is_one_inverter_of_even_fingers(count):
    gates, diffusions = periphery.stage("IN", "OUT", "VSS", count)
    assert gates == ("IN",) * count
    assert len(diffusions) == count + 1
    assert diffusions[0] == diffusions[-1] == "OUT"
    assert all(net == ("OUT" if index % 2 == 0 else "VSS") for index, net in enumerate(diffusions))
    assert diffusions.count("VSS") == count // 2


def test_inverters_share_the_supply_in_twos():
    rows = periphery.inverters([("A", "AB"), ("B", "BB"), ("C", "CB")])
    assert rows == [(("A", "B"), ("AB", "SUPPLY", "BB")), (("C",), ("CB", "SUPPLY"))]


def test_supplied_names_the_supply():
    rows = periphery.supplied(periphery.inverters([("A", "AB"), ("B", "BB")]), "VDD")
    assert rows == ((("A", "B"), ("AB", "VDD", "BB")),)


def test_chained_stages_make_valid_rows(kit):
    rows = periphery.chained((periphery.stage("SAEB", "SAES", "VSS", 2), periphery.stage("SAEC", "SAED", "VSS", 4)),
                             "VSS")
    assert Rows("nmos", *kit.periphery["logic_n"], rows).terminals == ("SAES", "VSS", "SAED", "SAEB", "SAEC", "B")


# ------------------------------------------------------------------
# every cell on both kits
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def built():
    """The parts of every builder, once a kit."""
    found = {}

    def part(kit_name, make):
        if (kit_name, make.__name__) not in found:
            found[kit_name, make.__name__] = make(kits.load(kit_name))
        return found[kit_name, make.__name__]

    return part


def test_every_builder_has_its_terminals_listed():
    assert {make.__name__ for make in periphery.PARTS} == set(TERMINALS)


@pytest.mark.parametrize("make", list(periphery.PARTS) + [slices.read_slice, slices.reference_slice],
                         ids=lambda make: make.__name__)
@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_builder_gives_its_terminals(built, kit_name, make):
    part = built(kit_name, make)
    name, terminals = (TERMINALS | STRIPS)[make.__name__]
    assert part.name == name
    assert part.terminals == terminals
    assert part.width > 0 and part.height > 0
    assert part.netlist[-1].splitlines()[0] == f".subckt {name} {' '.join(terminals)}"


# ------------------------------------------------------------------
# devices of a built cell
# ------------------------------------------------------------------

def subcircuits(texts):
    """{name: (ports, [tokens])} of netlist texts, parameters dropped."""
    found = {}
    for text in texts:
        head, *body, tail = text.strip().splitlines()
        assert tail.lower() == ".ends", text
        name, *ports = head.split()[1:]
        found[name] = (ports, [[token for token in line.split() if "=" not in token] for line in body])
    return found


def devices(kit, part):
    """[(kind, drain, gate, source)] of a part, flattened to its own nets."""
    table = subcircuits(part.netlist)
    models = {kit.devices[kind].model: kind for kind in ("nmos", "pmos")}
    found = []

    def walk(name, nets):
        ports, lines = table[name]
        for tokens in lines:
            *nodes, model = tokens[1:]
            mapped = [nets.get(node, node) for node in nodes]
            if model in table:
                walk(model, dict(zip(table[model][0], mapped)))
            else:
                drain, gate, source, _ = mapped
                found.append((models[model], drain, gate, source))

    walk(part.name, {})
    return found


def joining(found, kind, one, two):
    """Gate nets of the devices of kind between two nets."""
    return [gate for device, drain, gate, source in found if device == kind and {drain, source} == {one, two}]


def switched(gates):
    """Gate nets that are not held off at a supply."""
    return [gate for gate in gates if gate not in SUPPLIES]


def inverted(found, net):
    """The input of the inverter driving net, from its pull-down and pull-up, off fingers aside."""
    down = set(switched(joining(found, "nmos", net, "VSS")))
    up = set(switched(joining(found, "pmos", net, "VDD")))
    assert len(down) == 1 and down == up, (net, down, up)
    return down.pop()


def nanded(found, net):
    """The inputs of the NAND driving net, from its two pull-downs in series and its two pull-ups."""
    up = set(switched(joining(found, "pmos", net, "VDD")))
    top = [(gate, source if drain == net else drain) for kind, drain, gate, source in found
           if kind == "nmos" and net in (drain, source) and "VSS" not in (drain, source) and gate not in SUPPLIES]
    assert len(top) == 1, (net, top)
    gate, middle = top[0]
    bottom = set(switched(joining(found, "nmos", middle, "VSS")))
    assert len(bottom) == 1, (net, middle, bottom)
    down = {gate} | bottom
    assert len(up) == 2 and down == up, (net, down, up)
    return up


def gated(found, net):
    """{(kind, end, end)} of every device whose gate is net, ends sorted."""
    return {(kind, *sorted((drain, source))) for kind, drain, gate, source in found if gate == net}


def held_off(found):
    """Devices whose gate sits at a supply, each of them at the supply that turns it off."""
    for kind, drain, gate, source in found:
        if gate in SUPPLIES:
            assert gate == ("VSS" if kind == "nmos" else "VDD"), (kind, drain, gate, source)


# ------------------------------------------------------------------
# timing chain
# ------------------------------------------------------------------

@pytest.fixture(params=KIT_NAMES)
def timing(built, request):
    return devices(kits.load(request.param), built(request.param, periphery.timing))


def test_timing_passes_the_clock_in_read_cycles_alone(timing):
    assert inverted(timing, "WEB") == "WE"
    assert joining(timing, "nmos", "CLK", "RT") == ["WEB"]
    assert joining(timing, "pmos", "CLK", "RT") == ["WE"]
    assert set(switched(joining(timing, "nmos", "RT", "VSS"))) == {"WE"}


@pytest.mark.parametrize("kit_name", KIT_NAMES)
def test_timing_orders_precharge_read_and_enable(built, kit_name):
    kit = kits.load(kit_name)
    found = devices(kit, built(kit_name, periphery.timing))

    # precharge off, then READ two stages later
    assert inverted(found, "RB") == "RT"
    assert inverted(found, "PRECHARGE_B") == "RB"
    assert inverted(found, "C1") == "PRECHARGE_B"
    assert inverted(found, "READ") == "C1"

    assert chain_of(found, kit.periphery["timing_stages"]) == kit.periphery["timing_stages"]


def chain_of(found, longest):
    """Stages from READ to SAE: an inverter, the NAND of READ with the chain, and the chain of inverters."""
    last = inverted(found, "SAE")
    inputs = nanded(found, last)
    assert "READ" in inputs, inputs
    net, = inputs - {"READ"}
    stages = 2
    while net != "READ" and stages <= longest:
        net, stages = inverted(found, net), stages + 1
    assert net == "READ"
    return stages


@pytest.mark.parametrize("stages", [4, 8])
def test_longer_timing_chain_keeps_its_polarity(kit_copy, stages):
    kit = kits.load("sky130", kit_copy("sky130", "periphery", "timing_stages", f"timing_stages = {stages}"))
    found = devices(kit, periphery.timing(kit))
    assert chain_of(found, stages) == stages


def test_sense_enables_fall_two_stages_after_read(built):
    found = devices(kits.load("sky130"), built("sky130", periphery.timing))
    assert "READ" in nanded(found, inverted(found, "SAE"))


# ------------------------------------------------------------------
# sense enables of the timing block
# ------------------------------------------------------------------

def test_switch_enable_is_the_nand_of_sae_and_the_tail_enable(timing):
    assert inverted(timing, "SAES") == "SAESB"

    # two pull-ups side by side, two pull-downs in series through XN
    assert sorted(switched(joining(timing, "pmos", "SAESB", "VDD"))) == ["SAE", "SAE", "SAED", "SAED"]
    assert set(switched(joining(timing, "nmos", "SAESB", "XN"))) == {"SAE"}
    assert set(switched(joining(timing, "nmos", "XN", "VSS"))) == {"SAED"}
    assert not joining(timing, "nmos", "SAESB", "VSS")


def test_tail_enable_is_the_nor_of_sae_and_the_switch_enable(timing):
    assert inverted(timing, "SAED") == "SAEDB"

    # four branches, each two pull-downs side by side and two pull-ups in
    # series through the shared middle XE
    assert sorted(switched(joining(timing, "nmos", "SAEDB", "VSS"))) == ["SAE"] * 4 + ["SAES"] * 4
    assert switched(joining(timing, "pmos", "VDD", "XE")) == ["SAE"] * 4
    assert switched(joining(timing, "pmos", "XE", "SAEDB")) == ["SAES"] * 4
    assert not joining(timing, "pmos", "SAEDB", "VDD")


def test_dummy_enable_is_the_nor_of_sae_and_the_switch_enable(timing):
    assert inverted(timing, "DUMMY") == "DUMMYC"
    assert inverted(timing, "DUMMYC") == "DUMMYR"

    # two pull-downs side by side, two pull-ups in series through XD
    assert set(switched(joining(timing, "nmos", "DUMMYR", "VSS"))) == {"SAE", "SAES"}
    assert set(switched(joining(timing, "pmos", "VDD", "XD"))) == {"SAE"}
    assert set(switched(joining(timing, "pmos", "XD", "DUMMYR"))) == {"SAES"}
    assert not joining(timing, "pmos", "DUMMYR", "VDD")


STACKED = [
    # middle  ends of the series pair
    ("XD",    {("pmos", "VDD"), ("pmos", "DUMMYR")}),
    ("XE",    {("pmos", "VDD"), ("pmos", "SAEDB")}),
    ("XN",    {("nmos", "VSS"), ("nmos", "SAESB")}),
]


@pytest.mark.parametrize("net, ends", STACKED, ids=[net for net, _ in STACKED])
def test_series_middles_join_nothing_else(timing, net, ends):
    found = {(kind, source if drain == net else drain) for kind, drain, gate, source in timing
             if net in (drain, source) and gate not in SUPPLIES}
    assert found == ends


@pytest.mark.parametrize("net, devices_gated", [
    ("SAE",  {("nmos", "DUMMYR", "VSS"), ("pmos", "VDD", "XD"), ("nmos", "SAEDB", "VSS"), ("pmos", "VDD", "XE"),
              ("nmos", "SAESB", "XN"), ("pmos", "SAESB", "VDD")}),
    ("SAES", {("nmos", "DUMMYR", "VSS"), ("pmos", "DUMMYR", "XD"), ("nmos", "SAEDB", "VSS"),
              ("pmos", "SAEDB", "XE")}),
    ("SAED", {("nmos", "VSS", "XN"), ("pmos", "SAESB", "VDD")}),
])
def test_enable_gates_nothing_but_the_enable_logic(timing, net, devices_gated):
    assert gated(timing, net) == devices_gated


@pytest.mark.parametrize("net, source, pull_downs, pull_ups", [
    ("PRECHARGE_B", "RB",     periphery.PRECHARGE_FINGERS, periphery.PRECHARGE_FINGERS),
    ("SAES",        "SAESB",  periphery.SWITCH_FINGERS,    periphery.SWITCH_FINGERS),
    ("SAED",        "SAEDB",  periphery.RESET_FINGERS,     periphery.TAIL_FINGERS),
    ("DUMMY",       "DUMMYC", periphery.DUMMY_FINGERS,     periphery.DUMMY_FINGERS),
])
def test_enables_of_every_slice_leave_wide_stages(timing, net, source, pull_downs, pull_ups):
    assert switched(joining(timing, "nmos", net, "VSS")) == [source] * pull_downs
    assert switched(joining(timing, "pmos", net, "VDD")) == [source] * pull_ups


def test_tail_enable_rises_harder_than_it_falls():
    assert periphery.TAIL_FINGERS > periphery.RESET_FINGERS


def test_timing_off_fingers_are_held_off(timing):
    held_off(timing)


# ------------------------------------------------------------------
# sense enables walked gate by gate
# ------------------------------------------------------------------

ENABLE_LOGIC = ("SAE", "SAES", "SAED", "SAEDB", "SAESB", "DUMMYR", "DUMMYC")
LEVELS       = {"VDD": 1, "VSS": 0}


def step(found, levels, forced):
    """The levels one gate delay later, each group of nets joined by conducting devices taking its supply.

    A group that reaches neither supply keeps its levels, as a floating
    node holds its charge.
    """
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for kind, drain, gate, source in found:
        if levels[gate] == (1 if kind == "nmos" else 0):
            parent[root(drain)] = root(source)
    driven = {}
    for supply, level in LEVELS.items():
        driven.setdefault(root(supply), set()).add(level)
    after = {}
    for net, level in levels.items():
        if net in LEVELS or net in forced:
            after[net] = LEVELS.get(net, forced.get(net))
            continue
        pulled = driven.get(root(net), set())
        assert len(pulled) < 2, f"{net} is pulled to both supplies"
        after[net] = min(pulled, default=level)
    return after


def walk(found, levels, forced, limit=20):
    """Levels at each gate delay after the forced nets take their levels, until nothing moves."""
    levels = {**levels, **forced}
    trace = [levels]
    for _ in range(limit):
        after = step(found, trace[-1], forced)
        if after == trace[-1]:
            return trace
        trace.append(after)
    raise AssertionError(f"the enables do not settle within {limit} gate delays")


def first_change(trace, net):
    return next(index for index, levels in enumerate(trace) if levels[net] != trace[0][net])


def every_net_at(found, level):
    nets = {net for device in found for net in device} - set(LEVELS)
    return {**{net: level for net in nets}, **LEVELS}


@pytest.fixture
def enables(timing):
    """The devices that the enables and their inner nets switch."""
    return [device for device in timing if device[2] in ENABLE_LOGIC]


@pytest.mark.parametrize("start", [0, 1], ids=["from_low", "from_high"])
def test_with_sae_low_both_enables_are_low(enables, start):
    settled = walk(enables, every_net_at(enables, start), {"SAE": 0})[-1]
    assert (settled["SAED"], settled["SAES"], settled["DUMMY"]) == (0, 0, 1)


def test_enables_never_overlap_the_wrong_way(enables):
    idle = walk(enables, every_net_at(enables, 0), {"SAE": 0})[-1]
    rise = walk(enables, idle, {"SAE": 1})
    fall = walk(enables, rise[-1], {"SAE": 0})

    # SAED then SAES as SAE rises, SAES then SAED as it falls
    assert (rise[-1]["SAED"], rise[-1]["SAES"], rise[-1]["DUMMY"]) == (1, 1, 0)
    assert first_change(rise, "SAED") < first_change(rise, "SAES")
    assert (fall[-1]["SAED"], fall[-1]["SAES"], fall[-1]["DUMMY"]) == (0, 0, 1)
    assert first_change(fall, "SAES") < first_change(fall, "SAED")

    # the switches open only while the tails fire and the dummies are on
    for levels in rise + fall:
        if levels["SAES"]:
            assert levels["SAED"] == 1 and levels["DUMMY"] == 0, levels


# ------------------------------------------------------------------
# write level of gc_bias
# ------------------------------------------------------------------

def blocks(part):
    """{instance: (nets, subcircuit)} of the top level of a part."""
    _, lines = subcircuits(part.netlist)[part.name]
    return {tokens[0]: (tokens[1:-1], tokens[-1]) for tokens in lines}


def string_of(part):
    """[(source, drain)] of the diodes of the reference string, from VDD down."""
    found = {}
    for instance, (nets, _) in blocks(part).items():
        if instance.startswith("Xstring"):
            drain, gate, source, bulk = nets
            assert gate == drain and bulk == source, (instance, nets)
            found[int(instance.removeprefix("Xstring"))] = (source, drain)
    return [found[index] for index in sorted(found)]


@pytest.mark.parametrize("kit_name, level", [("sky130", Fraction(8, 9)), ("sg13g2", Fraction(1))])
def test_write_level_is_read_from_the_kit(kit_name, level):
    assert periphery.write_level(kits.load(kit_name)) == level


def test_sky130_divides_vdd_by_a_string_of_nine(built):
    kit = kits.load("sky130")
    part = built("sky130", periphery.bias)
    string = string_of(part)
    assert len(string) == 9
    assert string[0] == ("VDD", "VREF")
    assert string[-1][1] == "VSS"
    assert all(upper[1] == lower[0] for upper, lower in zip(string, string[1:]))

    # pass from VDD driven by PG, the pair's output A falling with VWR
    found = devices(kit, part)
    assert set(joining(found, "pmos", "VDD", "VWR")) == {"PG"}
    assert ("nmos", "A", "LT") in gated(found, "VREF")
    assert ("nmos", "LM", "LT") in gated(found, "VWR")
    assert set(switched(joining(found, "pmos", "LM", "VDD"))) == {"LM"}
    assert set(switched(joining(found, "pmos", "A", "VDD"))) == {"LM"}


def test_sky130_pulls_pg_down_through_a_drive_stage(built):
    kit = kits.load("sky130")
    found = devices(kit, built("sky130", periphery.bias))

    # A drives SINK, whose mirror pulls PG down against the pass's own diode
    assert set(switched(joining(found, "pmos", "SINK", "VDD"))) == {"A"}
    assert set(joining(found, "nmos", "SINK", "VSS")) == {"SINK"}
    assert set(joining(found, "nmos", "PG", "VSS")) == {"SINK"}
    assert set(joining(found, "pmos", "PG", "VDD")) == {"PG"}
    sink_fingers = len(joining(found, "nmos", "SINK", "VSS"))
    diode_fingers = len(joining(found, "pmos", "PG", "VDD"))
    assert len(joining(found, "nmos", "PG", "VSS")) == periphery.SINK_RATIO * sink_fingers
    assert len(joining(found, "pmos", "VDD", "VWR")) == periphery.PASS_RATIO * diode_fingers

    # the loop's tail and bleed hang from its own bias, and not from VBN
    assert set(joining(found, "pmos", "VBL", "VDD")) == {"VSS"}
    assert {("nmos", "LT", "VSS"), ("nmos", "VSS", "VWR"), ("nmos", "VBL", "VSS")} <= gated(found, "VBL")
    assert not {end for device in gated(found, "VBN") for end in device[1:]} & {"LT", "VWR", "SINK"}


def test_sg13g2_pass_is_always_on_and_draws_no_string(built):
    kit = kits.load("sg13g2")
    part = built("sg13g2", periphery.bias)
    found = devices(kit, part)
    assert not string_of(part)
    assert set(joining(found, "pmos", "VDD", "VWR")) == {"VSS"}
    assert not [device for device in found if "PG" in device or "VREF" in device]


def test_vwr_is_held_by_gate_capacitance(built, kit):
    found = devices(kit, built(kit.name, periphery.bias))
    assert ("nmos", "VSS", "VSS") in gated(found, "VWR")


def test_vwr_is_a_power_output(built, kit):
    port = built(kit.name, periphery.bias).port("VWR")
    assert (port.direction, port.use) == ("output", "power")


@pytest.mark.parametrize("name, level, length", [("sky130", "write_one = 1.80", 0), ("sg13g2", "write_one = 1.00", 6)])
def test_string_follows_the_level_and_not_the_kit_name(kit_copy, name, level, length):
    kit = kits.load(name, kit_copy(name, "levels", "write_one", level))
    part = periphery.bias(kit)
    assert len(string_of(part)) == length
    gate = "PG" if length else "VSS"
    assert set(joining(devices(kit, part), "pmos", "VDD", "VWR")) == {gate}


@pytest.mark.parametrize("line", ["write_one = 1.63", "write_one = 0.0", "write_one = 0.11"])
def test_level_that_no_string_divides_is_refused(kit_copy, line):
    kit = kits.load("sky130", kit_copy("sky130", "levels", "write_one", line))
    with pytest.raises(kits.KitError, match=r"\bwrite_one\b.*string"):
        periphery.bias(kit)


@pytest.mark.parametrize("name, table, key, line", [
    ("sky130", "levels",    "write_one",   None),
    ("sg13g2", "periphery", "level_pass",  None),
    ("sky130", "periphery", "level_decap", "level_decap = [176.00]"),
    ("sg13g2", "periphery", "level_diode", 'level_diode = ["2.40", 0.13]'),
], ids=["missing_level", "missing_pass", "short_decap", "quoted_diode"])
def test_missing_or_garbled_key_is_refused(kit_copy, name, table, key, line):
    with pytest.raises(kits.KitError, match=rf"\b{key}\b"):
        kits.load(name, kit_copy(name, table, key, line))


# ------------------------------------------------------------------
# read slice
# ------------------------------------------------------------------

@pytest.fixture(params=KIT_NAMES)
def read_slice(built, request):
    return devices(kits.load(request.param), built(request.param, slices.read_slice))


def test_input_switches_take_the_switch_enable(read_slice):
    assert joining(read_slice, "pmos", "INP", "RBL") == ["SAES"] * 2
    assert joining(read_slice, "pmos", "INN", "RBLR") == ["SAES"] * 2
    assert gated(read_slice, "SAES") == {("pmos", "INP", "RBL"), ("pmos", "INN", "RBLR")}


def test_charge_dummies_sit_on_their_lines(read_slice):
    for line in ("RBL", "RBLR"):
        assert joining(read_slice, "pmos", line, line) == ["DUMMY"]
    assert gated(read_slice, "DUMMY") == {("pmos", "RBL", "RBL"), ("pmos", "RBLR", "RBLR")}


def test_tail_and_resets_take_the_tail_enable(read_slice):
    tail = switched(joining(read_slice, "nmos", "TAIL", "VSS"))
    assert tail and set(tail) == {"SAED"}

    # reset pull-ups beside the cross-coupled pair
    expected = {"OUTA": {"OUTB", "SAED"}, "OUTB": {"OUTA", "SAED"}, "XA": {"SAED"}, "XB": {"SAED"}}
    for net, gates in expected.items():
        assert set(switched(joining(read_slice, "pmos", net, "VDD"))) == gates, net
    assert joining(read_slice, "pmos", "XA", "VDD") == joining(read_slice, "pmos", "XB", "VDD") == ["SAED"]

    assert gated(read_slice, "SAED") == {("nmos", "TAIL", "VSS"), ("pmos", "OUTA", "VDD"), ("pmos", "OUTB", "VDD"),
                                         ("pmos", "VDD", "XA"), ("pmos", "VDD", "XB")}


def test_precharge_pulls_up_the_bit_line_alone(read_slice):
    # two fingers on RBL; the finger between RBLR and VDD is held off
    assert joining(read_slice, "pmos", "RBL", "VDD") == ["PRECHARGE_B"] * 2
    assert joining(read_slice, "pmos", "RBLR", "VDD") == ["VDD"]
    assert gated(read_slice, "PRECHARGE_B") == {("pmos", "RBL", "VDD")}


def test_input_pair_sits_on_the_tail(read_slice):
    assert gated(read_slice, "INP") == {("nmos", "TAIL", "XA")}
    assert gated(read_slice, "INN") == {("nmos", "TAIL", "XB")}


def test_slice_off_fingers_are_held_off(read_slice):
    held_off(read_slice)
