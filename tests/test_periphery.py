# ------------------------------------------------------------------
# test_periphery.py   finger rows and the periphery cells
# ------------------------------------------------------------------

import pytest

from geomat import kits
from geomat.cells import periphery
from geomat.layout.primitives import Rows

OFF   = "VSS"
WORDS = tuple(f"WWL{row}" for row in range(16)) + tuple(f"RWL{row}" for row in range(16))

TERMINALS = {
    "sense_amplifier":  ("gc_sa", ("RBL", "RBLR", "SAE", "Q", "VDD", "VSS")),
    "write_driver":     ("gc_wdrv", ("D", "WE", "VBN", "VWR", "WBL", "VDD", "VSS")),
    "reference_driver": ("gc_rdrv", ("VMID", "WE", "VBN", "WBLR", "VDD", "VSS")),
    "bias":             ("gc_bias", ("VBN", "VMID", "VWR", "VDD", "VSS")),
    "timing":           ("gc_timing", ("CLK", "WE", "PRECHARGE_B", "READ", "SAE", "VDD", "VSS")),
    "data_column":      ("gc_col", ("D", "Q", "WE", "SAE", "PRECHARGE_B", "RBLR", "VBN", "VWR", "VDD", "VSS",
                                    "RBL", "WBL") + WORDS),
    "reference_column": ("gc_refcol", ("WE", "PRECHARGE_B", "RBLR", "VMID", "VBN", "VDD", "VSS", "WBLR") + WORDS),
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


@pytest.mark.parametrize("make", periphery.PARTS, ids=lambda make: make.__name__)
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_builder_gives_its_terminals(built, kit_name, make):
    part = built(kit_name, make)
    name, terminals = TERMINALS[make.__name__]
    assert part.name == name
    assert part.terminals == terminals
    assert part.width > 0 and part.height > 0
    assert part.netlist[-1].splitlines()[0] == f".subckt {name} {' '.join(terminals)}"


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_data_column_brings_out_every_word_line(built, kit_name):
    part = built(kit_name, periphery.data_column)
    for word in WORDS:
        assert word in part.terminals
        assert part.port(word).horizontal


# ------------------------------------------------------------------
# sense amplifier enable nets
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


def inverted(found, net):
    """The input of the inverter driving net, from its pull-down and pull-up, off fingers aside."""
    down = set(joining(found, "nmos", net, "VSS")) - {"VSS"}
    up = set(joining(found, "pmos", net, "VDD")) - {"VDD"}
    assert len(down) == 1 and down == up, (net, down, up)
    return down.pop()


@pytest.fixture(params=["sky130", "sg13g2"])
def amplifier(built, request):
    return devices(kits.load(request.param), built(request.param, periphery.sense_amplifier))


def test_enable_is_buffered_twice_and_twice_more(amplifier):
    assert inverted(amplifier, "SAEB") == "SAE"
    assert inverted(amplifier, "SAES") == "SAEB"
    assert inverted(amplifier, "SAEC") == "SAES"
    assert inverted(amplifier, "SAED") == "SAEC"


def test_input_switches_take_the_first_buffered_enable(amplifier):
    assert joining(amplifier, "pmos", "INP", "RBL") == ["SAES"]
    assert joining(amplifier, "pmos", "INN", "RBLR") == ["SAES"]


def test_tail_and_reset_take_the_last_buffered_enable(amplifier):
    # the input pair's dummy fingers also join TAIL to VSS, held off
    tail = [gate for gate in joining(amplifier, "nmos", "TAIL", "VSS") if gate != "VSS"]
    assert tail and set(tail) == {"SAED"}

    # reset pull-ups beside the cross-coupled pair
    expected = {"OUTA": {"OUTB", "SAED"}, "OUTB": {"OUTA", "SAED"}, "XA": {"SAED"}, "XB": {"SAED"}}
    for net, gates in expected.items():
        assert set(joining(amplifier, "pmos", net, "VDD")) == gates, net
    assert joining(amplifier, "pmos", "XA", "VDD") == joining(amplifier, "pmos", "XB", "VDD") == ["SAED"]


def test_charge_dummies_take_the_nor_of_both_enables(amplifier):
    # off fingers between unrelated diffusions may also join them
    assert sorted(gate for gate in joining(amplifier, "nmos", "DUMMY", "VSS") if gate != "VSS") == ["SAE", "SAES"]
    assert joining(amplifier, "pmos", "VDD", "XD") == ["SAE"]
    assert joining(amplifier, "pmos", "XD", "DUMMY") == ["SAES"]
    for line in ("RBL", "RBLR"):
        assert joining(amplifier, "pmos", line, line) == ["DUMMY"]


def test_enable_gates_nothing_but_its_buffer_and_the_nor(amplifier):
    gated = sorted((kind, drain if source in ("VDD", "VSS") else source)
                   for kind, drain, gate, source in amplifier if gate == "SAE")
    assert gated == [("nmos", "DUMMY"), ("nmos", "SAEB"), ("pmos", "SAEB"), ("pmos", "XD")]


def test_off_fingers_are_held_off(amplifier):
    for kind, drain, gate, source in amplifier:
        if gate in ("VDD", "VSS"):
            assert gate == ("VSS" if kind == "nmos" else "VDD"), (kind, drain, gate, source)


def test_chained_stages_make_valid_rows(kit):
    rows = periphery.chained((periphery.stage("SAEB", "SAES", "VSS", 2), periphery.stage("SAEC", "SAED", "VSS", 4)),
                             "VSS")
    assert Rows("nmos", *kit.periphery["logic_n"], rows).terminals == ("SAES", "VSS", "SAED", "SAEB", "SAEC", "B")


# ------------------------------------------------------------------
# timing chain
# ------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_timing_passes_the_clock_in_read_cycles_alone(built, kit_name):
    found = devices(kits.load(kit_name), built(kit_name, periphery.timing))
    assert inverted(found, "WEB") == "WE"
    assert joining(found, "nmos", "CLK", "RT") == ["WEB"]
    assert joining(found, "pmos", "CLK", "RT") == ["WE"]
    assert set(joining(found, "nmos", "RT", "VSS")) - {"VSS"} == {"WE"}


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_timing_orders_precharge_read_and_enable(built, kit_name):
    kit = kits.load(kit_name)
    found = devices(kit, built(kit_name, periphery.timing))

    # precharge off, then READ two stages later
    assert inverted(found, "RB") == "RT"
    assert inverted(found, "PRECHARGE_B") == "RB"
    assert inverted(found, "C1") == "PRECHARGE_B"
    assert inverted(found, "READ") == "C1"

    # SAE from READ through an even chain
    net, stages = "SAE", 0
    while net != "READ" and stages <= kit.periphery["timing_stages"]:
        net, stages = inverted(found, net), stages + 1
    assert (net, stages) == ("READ", kit.periphery["timing_stages"])


def test_longer_timing_chain_keeps_its_polarity(kit_copy):
    kit = kits.load("sky130", kit_copy("sky130", "periphery", "timing_stages", "timing_stages = 4"))
    found = devices(kit, periphery.timing(kit))
    net, stages = "SAE", 0
    while net != "READ" and stages <= 4:
        net, stages = inverted(found, net), stages + 1
    assert (net, stages) == ("READ", 4)
