# ------------------------------------------------------------------
# test_read_deck.py   read bench deck against its generator
# ------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

from geomat import kits
from geomat.cells import periphery, rowdrv, slices
from geomat.compiler import tiler

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import read_deck  # noqa: E402
from decks import Deck, at  # noqa: E402

DECK    = read_deck.deck()
LINES   = DECK.splitlines()
READS   = [(index, case) for index, (kind, case, _) in enumerate(read_deck.CYCLES) if kind == "read"]
WRITES  = [index for index, (kind, _, _) in enumerate(read_deck.CYCLES) if kind == "write"]
LEVELS  = {"0": 0.0, "1": 1.0, "{vdd}": 1.0, "{wbl_one}": 1.0}
READING = Deck(DECK, LEVELS)


# ------------------------------------------------------------------
# deck reading
# ------------------------------------------------------------------

control, element, pwl = READING.control, READING.element, READING.pwl


def samples():
    """{(measured column, case): (Q net, sample time in ns)}."""
    found = {}
    for line in control():
        match = re.fullmatch(r"meas tran q_([a-z]+)_([a-z]+) find v\((q\d+)\) at=([\d.]+)n", line)
        if match:
            where, case, net, time = match.groups()
            assert (where, case) not in found, line
            found[where, case] = (net, float(time))
    assert len(found) == sum(line.startswith("meas tran q_") for line in control())
    return found


def swing(shallow, deep):
    """read_swing_ns as the control block works it out from the swing of each measured column."""
    start = control().index("let read_swing_ns = read_swing_shallow_ns")
    stop = control().index('echo "read_swing_ns = $&read_swing_ns"')
    names = {"read_swing_shallow_ns": shallow, "read_swing_deep_ns": deep}
    skipping = False
    for line in control()[start:stop]:
        tokens = line.split()
        if tokens == ["end"]:
            skipping = False
        elif skipping:
            continue
        elif tokens[0] == "if":
            one, sign, two = tokens[1:]
            assert sign == ">", line
            skipping = not names[one] > names[two]
        else:
            assert tokens[0] == "let" and tokens[2] == "=" and len(tokens) == 4, line
            names[tokens[1]] = names[tokens[3]]
    return names["read_swing_ns"]


# ------------------------------------------------------------------
# generator and deck in step
# ------------------------------------------------------------------

def test_committed_deck_is_the_generator_output():
    assert (ROOT / "benches" / "read.sp").read_text() == DECK


def test_generator_writes_to_the_named_file(tmp_path, monkeypatch):
    target = tmp_path / "read.sp"
    monkeypatch.setattr(sys, "argv", ["read_deck.py", str(target)])
    assert read_deck.main() == 0
    assert target.read_text() == DECK


# ------------------------------------------------------------------
# cells and their nets
# ------------------------------------------------------------------

OTHER_SLICES = read_deck.MACRO_COLUMNS - read_deck.TIERS

# instance: (builder, nets other than the terminal's own name)
INSTANCES = {
    "xgroup":    (tiler.group, {
        **{f"WBL{column}": f"wbl{column}" if column in read_deck.MEASURED.values() else "wbl_other"
           for column in range(read_deck.TIERS)},
        **{f"{line}{tier}": line.lower() for tier in range(read_deck.TIERS) for line in read_deck.CONTROLS}}),
    "xref":      (tiler.reference_column, {}),
    "xbias":     (periphery.bias, {}),
    "xtiming":   (periphery.timing, {}),
    **{f"xwrite{column}": (slices.write_slice, {"WBL": f"wbl{column}"})
       for column in read_deck.MEASURED.values()},
    "xwrite_other": (slices.write_slice, {"WBL": "wbl_other", "D": "d_other"}),
    "xother":    (tiler.read_stack, {
        **{f"RBL{tier}": "rbl_other" for tier in range(read_deck.TIERS)},
        **{f"Q{tier}": f"q_other{tier}" for tier in range(read_deck.TIERS)},
        **{f"{line}{tier}": line.lower() for tier in range(read_deck.TIERS) for line in read_deck.CONTROLS}}),
}


@pytest.fixture(scope="module")
def built():
    """The parts of every builder, built once for sky130."""
    kit, found = kits.load("sky130"), {}

    def part(make):
        if make not in found:
            found[make] = make(kit)
        return found[make]

    return part


def instances(cell):
    """[nodes] of every top-level instance of a cell, its name first."""
    return [line.split()[:-1] for line in LINES[:LINES.index(".control")]
            if line.split() and line.split()[-1] == cell]


@pytest.mark.parametrize("instance", list(INSTANCES))
def test_instances_follow_the_terminals_of_their_cells(built, instance):
    make, renamed = INSTANCES[instance]
    part = built(make)
    nodes = element(instance).split()
    assert nodes[-1] == part.name
    assert nodes[1:-1] == [renamed.get(terminal, terminal.lower()) for terminal in part.terminals]


def test_write_slices_serve_the_measured_columns_and_the_others_once():
    drivers = instances("gc_wslice")
    assert sorted(nodes[0] for nodes in drivers) == \
        sorted([f"xwrite{column}" for column in read_deck.MEASURED.values()] + ["xwrite_other"])
    assert not instances("gc_wdrv") and not instances("gc_rdrv")


@pytest.mark.parametrize("index", [index for index, (kind, _, _) in enumerate(read_deck.CYCLES) if kind == "write"])
def test_other_columns_take_the_inverse_data_in_every_write(index):
    data = read_deck.CYCLES[index][2]
    middle = read_deck.edge(index, read_deck.PERIOD / 2)
    assert at(pwl("vd"), middle) == float(data)
    assert at(pwl("vd_other"), middle) == 1.0 - data


@pytest.mark.parametrize("index", [index for index, _ in READS])
def test_write_is_disabled_in_every_read(index):
    assert at(pwl("vwe"), read_deck.edge(index, read_deck.PERIOD / 2)) == 0.0


def test_write_level_comes_from_the_bias_alone():
    sources = [line for line in LINES if re.match(r"v\w+\s", line)]
    assert not [line for line in sources if line.split()[1] == "vwr"]


def test_eight_more_slices_load_the_reference_line(built):
    stack = built(tiler.read_stack)
    (_, *nodes), = instances("gc_rstack")
    assert not instances("gc_rslice")
    assert stack.pitches == OTHER_SLICES == 8

    nets = dict(zip(stack.terminals, nodes))
    outputs = [nets[f"Q{tier}"] for tier in range(stack.pitches)]
    assert all(nets[f"RBLR{tier}"] == "rblr" for tier in range(stack.pitches))
    assert len(set(outputs)) == len(outputs)
    assert not set(outputs) & {f"q{column}" for column in range(read_deck.TIERS)}


# ------------------------------------------------------------------
# Q samples and the cycles before them
# ------------------------------------------------------------------

def test_every_read_has_one_sample_per_measured_column():
    assert set(samples()) == {(where, case) for where in read_deck.MEASURED for _, case in READS}


def test_each_sample_is_of_its_measured_column():
    for (where, case), (net, _) in samples().items():
        assert net == f"q{read_deck.MEASURED[where]}", (where, case)


@pytest.mark.parametrize("where", list(read_deck.MEASURED))
@pytest.mark.parametrize("index, case", READS, ids=[case for _, case in READS])
def test_sample_follows_a_write_after_its_read(where, index, case):
    _, sample = samples()[where, case]
    later_reads = [other for other, _ in READS if other > index]
    assert sample > read_deck.edge(index)
    if later_reads:
        assert sample < read_deck.edge(later_reads[0])

    # the write phase has closed before Q is sampled
    closed = [write for write in WRITES
              if index < write and read_deck.edge(write, read_deck.WRITE_PHASE[1] + 0.1) < sample]
    assert closed, case


def test_samples_lie_inside_the_run():
    tran, = [line.split() for line in control() if line.startswith("tran ")]
    stop = float(tran[2].rstrip("n"))
    assert max(time for _, time in samples().values()) < stop


# ------------------------------------------------------------------
# read swing of the slower column
# ------------------------------------------------------------------

def test_swing_of_each_measured_column_is_echoed_once():
    for where in read_deck.MEASURED:
        echo = f'echo "read_swing_{where}_ns = $&read_swing_{where}_ns"'
        assert control().count(echo) == 1, where


@pytest.mark.parametrize("shallow, deep, larger", [
    # shallow  deep   larger
    (0.41,     0.47,  0.47),
    (0.47,     0.41,  0.47),
    (0.44,     0.44,  0.44),
], ids=["deep_slower", "shallow_slower", "equal"])
def test_read_swing_is_the_larger_of_the_two(shallow, deep, larger):
    assert swing(shallow, deep) == larger


# ------------------------------------------------------------------
# read word line
# ------------------------------------------------------------------

def test_row_fifteen_is_driven_by_the_row_driver():
    kit = kits.load("sky130")
    pair, row_timing = rowdrv.row_pair(kit), rowdrv.row_time(kit)
    assert READING.nodes("xrowpair", pair) == {
        "SEL0": "vss", "WWL0": "wwl_idle", "RWL0": "rwl_idle", "SEL1": "select", "WWL1": "wwl15", "RWL1": "rwl15",
        "KEEPB": "keepb", "LIFTB": "liftb", "BOOT": "boot", "READB": "readb", "VDD": "vdd", "VSS": "vss"}
    nodes = READING.nodes("xrowtime", row_timing)
    assert (nodes["READ"], nodes["WRITE"]) == ("read", "write")
    timing = periphery.timing(kit)
    assert element("xtiming").split()[1:-1][timing.terminals.index("READ")] == "read"
    assert not [line for line in LINES if line.split() and line.split()[0] in ("vwwl15", "vrwl15", "brwl15")]


def test_row_fifteen_is_selected_in_every_cycle():
    assert element("vselect").split()[1:] == ["select", "0", "{vdd}"]


@pytest.mark.parametrize("index", range(len(read_deck.CYCLES)))
def test_write_phase_is_high_in_write_cycles_alone(index):
    phase = pwl("vwrite")
    kind, rows, _ = read_deck.CYCLES[index]
    low, high = read_deck.WRITE_PHASE
    middle = read_deck.edge(index, (low + high) / 2)
    assert at(phase, middle) == (1.0 if kind == "write" else 0.0), kind
    assert at(phase, read_deck.edge(index, low - 0.1)) == 0.0


@pytest.mark.parametrize("index", range(len(read_deck.CYCLES)))
def test_write_enable_is_low_in_read_cycles_alone(index):
    enable = pwl("vwe")
    kind = read_deck.CYCLES[index][0]
    middle = read_deck.edge(index, read_deck.PERIOD / 2)
    assert at(enable, middle) == (0.0 if kind == "read" else 1.0)


def test_other_read_word_lines_stay_off():
    for row in range(read_deck.ROWS - 1):
        assert element(f"vrwl{row}").split()[1:] == [f"rwl{row}", "0", "{vdd}"]
