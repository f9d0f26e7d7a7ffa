# ------------------------------------------------------------------
# test_read_deck.py   read bench deck against its generator
# ------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

from geomat import kits
from geomat.cells import periphery, rowdrv

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import read_deck  # noqa: E402
from decks import Deck, at  # noqa: E402

DECK    = read_deck.deck()
LINES   = DECK.splitlines()
READS   = [(index, case) for index, (kind, case, _) in enumerate(read_deck.CYCLES) if kind == "read"]
WRITES  = [index for index, (kind, _, _) in enumerate(read_deck.CYCLES) if kind == "write"]
LEVELS  = {"0": 0.0, "1": 1.0, "{vdd}": 1.0}
READING = Deck(DECK, LEVELS)


# ------------------------------------------------------------------
# deck reading
# ------------------------------------------------------------------

control, element, pwl = READING.control, READING.element, READING.pwl


def samples():
    """{case: Q sample time in ns}."""
    found = {}
    for line in control():
        match = re.fullmatch(r"meas tran q_(\w+) find v\(q\) at=([\d.]+)n", line)
        if match:
            assert match.group(1) not in found, line
            found[match.group(1)] = float(match.group(2))
    return found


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
# amplifiers on the reference line
# ------------------------------------------------------------------

def test_fifteen_more_amplifiers_load_the_reference_line():
    amplifiers = [line.split() for line in LINES if line.split() and line.split()[-1] == "gc_sa"]
    assert len(amplifiers) == 15
    assert len({nodes[0] for nodes in amplifiers}) == 15
    for _, bit_line, reference, enable, output, power, ground, _ in amplifiers:
        assert (bit_line, reference, enable, power, ground) == ("rbl_other", "rblr", "sae", "vdd", "vss")
        assert output != "q"
    assert len({nodes[4] for nodes in amplifiers}) == 15


def test_instances_follow_the_terminals_of_their_cells():
    kit = kits.load("sky130")
    named = {"xcol": periphery.data_column, "xref": periphery.reference_column, "xbias": periphery.bias,
             "xtiming": periphery.timing}
    for instance, make in named.items():
        part = make(kit)
        nodes = element(instance).split()
        assert nodes[-1] == part.name
        assert nodes[1:-1] == [terminal.lower() for terminal in part.terminals], instance

    # the amplifiers' nodes, unpacked above in this order
    assert periphery.sense_amplifier(kit).terminals == ("RBL", "RBLR", "SAE", "Q", "VDD", "VSS")


# ------------------------------------------------------------------
# Q samples and the cycles before them
# ------------------------------------------------------------------

def test_every_read_has_one_sample():
    assert set(samples()) == {case for _, case in READS}


@pytest.mark.parametrize("index, case", READS, ids=[case for _, case in READS])
def test_sample_follows_a_write_after_its_read(index, case):
    sample = samples()[case]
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
    assert max(samples().values()) < stop


# ------------------------------------------------------------------
# read word line
# ------------------------------------------------------------------

def test_row_fifteen_is_driven_by_the_row_driver():
    kit = kits.load("sky130")
    driver = rowdrv.row_driver(kit)
    nodes = element("xrowdrv").split()
    assert nodes[-1] == driver.name
    assert dict(zip(driver.terminals, nodes[1:-1])) == {
        "SEL": "select", "WRITE": "write", "READ": "read", "WWL": "wwl15", "RWL": "rwl15", "VDD": "vdd", "VSS": "vss"}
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
