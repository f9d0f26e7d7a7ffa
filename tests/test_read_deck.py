# ------------------------------------------------------------------
# test_read_deck.py   read bench deck against its generator
# ------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

from geomat import kits
from geomat.cells import periphery, rowdrv
from geomat.compiler import tiler

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import read_deck  # noqa: E402
from decks import Deck, at  # noqa: E402

DECK    = read_deck.deck()
LINES   = DECK.splitlines()
READS   = read_deck.reads()
WRITES  = [index for index, (kind, _, _) in enumerate(read_deck.CYCLES) if kind == "write"]
LEVELS  = {"0": 0.0, "{vdd}": 1.0}
READING = Deck(DECK, LEVELS)
TIERS   = read_deck.TIERS


# ------------------------------------------------------------------
# deck reading
# ------------------------------------------------------------------

control, element, pwl = READING.control, READING.element, READING.pwl


def samples():
    """{(read cycle, column, cycle of the edge): (Q net, time in ns)} of every Q measure."""
    found = {}
    for line in control():
        match = re.fullmatch(r"meas tran q_(\d+)_(\d+)_(\d+) find v\((q\d+)\) at=([\d.]+)n", line)
        if match:
            index, column, cycle, net, time = match.groups()
            key = (int(index), int(column), int(cycle))
            assert key not in found, line
            found[key] = (net, float(time))
    assert len(found) == sum(line.startswith("meas tran q_") for line in control())
    return found


def stop():
    tran, = [line.split() for line in control() if line.startswith("tran ")]
    return float(tran[2].rstrip("n"))


def swing(shallow, deep):
    """read_swing_ns as the control block works it out from the swing of each timed column."""
    start = control().index("let read_swing_ns = read_swing_shallow_ns")
    end = control().index('echo "read_swing_ns = $&read_swing_ns"')
    names = {"read_swing_shallow_ns": shallow, "read_swing_deep_ns": deep}
    skipping = False
    for line in control()[start:end]:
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

def group_nets(index):
    first = TIERS * index
    return {**{f"WBL{tier}": f"wbl{first + tier}" for tier in range(TIERS)},
            **{f"RBL{tier}": f"rbl{first + tier}" for tier in range(TIERS)},
            **{f"Q{tier}": f"q{first + tier}" for tier in range(TIERS)},
            **{f"{line}{tier}": line.lower() for tier in range(TIERS) for line in read_deck.CONTROLS}}


def stack_nets(index):
    first = TIERS * index
    return {**{f"WBL{tier}": f"wbl{first + tier}" for tier in range(TIERS)},
            **{f"D{tier}": f"d{first + tier}" for tier in range(TIERS)},
            **{f"{line}{tier}": line.lower() for tier in range(TIERS) for line in ("WE", "VBN", "VWR")}}


# instance: (builder, nets other than the terminal's own name)
INSTANCES = {
    "xgroup0":  (tiler.group, group_nets(0)),
    "xgroup1":  (tiler.group, group_nets(1)),
    "xref":     (tiler.reference_column, {}),
    "xwrite0":  (tiler.write_stack, stack_nets(0)),
    "xwrite1":  (tiler.write_stack, stack_nets(1)),
    "xbias":    (periphery.bias, {}),
    "xtiming":  (periphery.timing, {}),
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


def test_every_column_has_its_own_cells_bit_lines_slices_and_write_slice():
    groups, stacks = instances("gc_group"), instances("gc_wstack")
    assert len(groups) == len(stacks) == read_deck.GROUPS
    nets = [node for nodes in groups + stacks for node in nodes[1:]]
    for column in range(read_deck.COLUMNS):
        for line in ("rbl", "q"):
            assert nets.count(f"{line}{column}") == 1, (line, column)
        assert nets.count(f"wbl{column}") == 2, column
        assert nets.count(f"d{column}") == 1, column
    assert not instances("gc_rstack") and not instances("gc_rslice") and not instances("gc_wslice")


def test_write_level_comes_from_the_bias_alone():
    sources = [line for line in LINES if re.match(r"v\w+\s", line)]
    assert not [line for line in sources if line.split()[1] in ("vwr", "vbn", "vmid", "rblr")]


# ------------------------------------------------------------------
# words
# ------------------------------------------------------------------

def test_plan_reads_both_checkerboards_and_a_lone_zero():
    words = [word for _, word in READS]
    assert 0x5555 in words and 0xAAAA in words
    lone = [word for word in words if bin(word).count("1") == 2]
    assert lone, words
    ones = [column for column in range(read_deck.COLUMNS) if read_deck.bit(lone[0], column)]
    assert ones[1] - ones[0] == 2


def test_plan_reads_one_word_twice_in_a_row():
    pairs = [(one, two) for one, two in zip(READS, READS[1:]) if two[0] == one[0] + 1]
    assert pairs
    (first, word), (_, again) = pairs[0]
    assert word == again and read_deck.CYCLES[first - 1][0] == "write"


@pytest.mark.parametrize("column", range(read_deck.COLUMNS))
@pytest.mark.parametrize("index", WRITES)
def test_each_column_takes_its_bit_in_every_write(index, column):
    word = read_deck.CYCLES[index][2]
    middle = read_deck.edge(index, read_deck.PERIOD / 2)
    assert at(pwl(f"vd{column}"), middle) == float(read_deck.bit(word, column))


@pytest.mark.parametrize("index", range(len(read_deck.CYCLES)))
def test_write_enable_leads_and_trails_the_write_phase(index):
    enable, rises, falls, disable = read_deck.write_phase()
    kind = read_deck.CYCLES[index][0]
    active = 1.0 if kind == "write" else 0.0
    assert at(pwl("vwe"), read_deck.edge(index, rises)) == active
    assert at(pwl("vwe"), read_deck.edge(index, falls + 0.1)) == active
    assert at(pwl("vwrite"), read_deck.edge(index, (rises + falls) / 2)) == active
    assert at(pwl("vwrite"), read_deck.edge(index, rises - 0.1)) == 0.0
    assert rises - enable == pytest.approx(read_deck.ENABLE_LEAD)
    assert disable - falls == pytest.approx(read_deck.ENABLE_TRAIL)


def test_write_enable_is_low_again_before_the_next_edge():
    assert read_deck.write_phase()[3] + 0.1 < read_deck.PERIOD


@pytest.mark.parametrize("index", range(len(read_deck.CYCLES)))
def test_other_rows_are_written_in_writes_of_every_row_alone(index):
    kind, rows, _ = read_deck.CYCLES[index]
    _, rises, falls, _ = read_deck.write_phase()
    middle = read_deck.edge(index, (rises + falls) / 2)
    for row in range(read_deck.ROWS - 1):
        assert at(pwl(f"vwwl{row}"), middle) == (0.0 if kind == "write" and rows == "all" else 1.0), row


def test_other_read_word_lines_stay_off():
    for row in range(read_deck.ROWS - 1):
        assert element(f"vrwl{row}").split()[1:] == [f"rwl{row}", "0", "{vdd}"]


def test_held_words_follow_the_writes():
    assert read_deck.held(0) == (None, None)
    for index, (kind, rows, word) in enumerate(read_deck.CYCLES):
        if kind == "write":
            row, others = read_deck.held(index + 1)
            assert row == word
            if rows == "all":
                assert others == word


# ------------------------------------------------------------------
# Q samples
# ------------------------------------------------------------------

def test_every_read_samples_every_column_at_each_of_its_edges():
    expected = {(index, column, cycle) for index, _ in READS for column in range(read_deck.COLUMNS)
                for cycle in read_deck.sampled(index)}
    assert set(samples()) == expected
    for (index, column, cycle), (net, time) in samples().items():
        assert net == f"q{column}"
        assert time == pytest.approx(read_deck.edge(cycle))


@pytest.mark.parametrize("index, word", READS)
def test_q_is_taken_at_the_next_edge_and_before_the_next_read(index, word):
    cycles = read_deck.sampled(index)
    assert cycles[0] == index + 1
    later = [other for other, _ in READS if other > index]
    assert cycles[-1] == (later[0] if later else len(read_deck.CYCLES))


def test_a_read_followed_by_writes_is_sampled_after_them():
    first, _ = READS[0]
    assert read_deck.CYCLES[first + 1][0] == "write"
    assert len(read_deck.sampled(first)) == 2


def test_samples_lie_inside_the_run():
    assert max(time for _, time in samples().values()) < stop()


# ------------------------------------------------------------------
# margins at the decision
# ------------------------------------------------------------------

@pytest.mark.parametrize("index, word", READS)
def test_margin_of_each_column_takes_the_sense_of_its_data(index, word):
    for column in range(read_deck.COLUMNS):
        line = f"let margin_{index}_{column}_mv = "
        found, = [text for text in control() if text.startswith(line)]
        expected = (f"rblr_{index} - rbl_{index}_{column}" if read_deck.bit(word, column)
                    else f"rbl_{index}_{column} - rblr_{index}")
        assert found == f"{line}({expected}) * 1e3"


@pytest.mark.parametrize("index, word", READS)
def test_lines_are_taken_as_the_tails_fire(index, word):
    assert f"meas tran saed_{index} when v(saed)={{vdd/2}} rise=1 td={read_deck.edge(index):g}n" in control()
    assert f"meas tran rblr_{index} find v(rblr) at=$&saed_{index}" in control()
    for column in range(read_deck.COLUMNS):
        assert f"meas tran rbl_{index}_{column} find v(rbl{column}) at=$&saed_{index}" in control()


# ------------------------------------------------------------------
# read swing
# ------------------------------------------------------------------

@pytest.mark.parametrize("where", list(read_deck.MEASURED))
def test_swing_is_timed_in_a_read_of_one_beside_rows_holding_one(where):
    column = read_deck.MEASURED[where]
    index = read_deck.swing_read(column)
    word, others = read_deck.held(index)
    assert read_deck.bit(word, column) == read_deck.bit(others, column) == 1
    assert f"meas tran rbl_start_{where} find v(rbl{column}) at=$&rwl_{index}" in control()


def test_swing_read_refuses_a_column_never_read_beside_ones(monkeypatch):
    monkeypatch.setattr(read_deck, "CYCLES", (("write", "all", 0x0000), ("read", None, None)))
    with pytest.raises(ValueError, match="column 0"):
        read_deck.swing_read(0)


def test_timed_columns_are_the_shallowest_and_deepest_tiers():
    assert read_deck.MEASURED == {"shallow": 0, "deep": TIERS - 1}


@pytest.mark.parametrize("shallow, deep, larger", [
    # shallow  deep   larger
    (0.41,     0.47,  0.47),
    (0.47,     0.41,  0.47),
    (0.44,     0.44,  0.44),
], ids=["deep_slower", "shallow_slower", "equal"])
def test_read_swing_is_the_larger_of_the_two(shallow, deep, larger):
    assert swing(shallow, deep) == larger


# ------------------------------------------------------------------
# read word line and cost
# ------------------------------------------------------------------

def test_read_row_is_driven_by_the_row_driver():
    kit = kits.load("sky130")
    pair, row_timing = rowdrv.row_pair(kit), rowdrv.row_time(kit)
    row = read_deck.READ_ROW
    assert READING.nodes("xrowpair", pair) == {
        "SEL0": "vss", "WWL0": "wwl_idle", "RWL0": "rwl_idle", "SEL1": "select", "WWL1": f"wwl{row}",
        "RWL1": f"rwl{row}", "KEEPB": "keepb", "LIFTB": "liftb", "BOOT": "boot", "READB": "readb",
        "VDD": "vdd", "VSS": "vss"}
    nodes = READING.nodes("xrowtime", row_timing)
    assert (nodes["READ"], nodes["WRITE"]) == ("read", "write")
    assert element("vselect").split()[1:] == ["select", "0", "{vdd}"]


def test_clock_is_high_for_half_the_cycle_of_the_pattern_tests():
    assert (read_deck.PERIOD, read_deck.HIGH) == (20.0, 10.0)
    clock = pwl("vclk")
    for cycle in range(len(read_deck.CYCLES) + 1):
        assert at(clock, read_deck.edge(cycle, 0.1)) == 1.0
        assert at(clock, read_deck.edge(cycle, read_deck.HIGH + 0.1)) == 0.0


def test_run_reports_its_usage():
    assert "rusage trantime accept" in control()


def test_steps_follow_the_error_control_up_to_the_largest_step():
    assert ".option trtol=2" in LINES[:LINES.index(".control")]
    tran, = [line.split() for line in control() if line.startswith("tran ")]
    assert tran[4] == f"{read_deck.LARGEST_STEP:g}n"
