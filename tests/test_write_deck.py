# ------------------------------------------------------------------
# test_write_deck.py   write bench deck against its generator
# ------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

from geomat import kits
from geomat.cells import rowdrv

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import write_deck  # noqa: E402
from decks import Deck, at  # noqa: E402

DECK    = write_deck.deck()
LINES   = DECK.splitlines()
LEVELS  = {"0": 0.0, "{vdd}": 1.0}
READING = Deck(DECK, LEVELS)
MARGIN  = 1.5


# ------------------------------------------------------------------
# deck reading
# ------------------------------------------------------------------

control, element, pwl = READING.control, READING.element, READING.pwl


def pulses(points):
    """[(rises, high from, falls, low from)] of a source that goes between 0 and 1."""
    found, rise = [], None
    for (one, low), (two, high) in zip(points, points[1:]):
        if low == 0.0 and high == 1.0:
            rise = (one, two)
        elif low == 1.0 and high == 0.0:
            assert rise, one
            found.append((*rise, one, two))
            rise = None
    assert rise is None
    return found


def measured():
    """{write: (WRITE rises, sense of the SN crossing)} from the cross measures."""
    found = {}
    for line in control():
        match = re.fullmatch(r"meas tran cross_(\w+) when v\(([\w.]+)\)=\$&target_\w+ (rise|fall)=1 td=([\d.]+)n",
                             line)
        if match:
            assert match.group(1) not in found, line
            found[match.group(1)] = (float(match.group(4)), match.group(3))
    return found


# ------------------------------------------------------------------
# generator and deck in step
# ------------------------------------------------------------------

def test_committed_deck_is_the_generator_output():
    assert (ROOT / "benches" / "write.sp").read_text() == DECK


def test_generator_writes_to_the_named_file(tmp_path, monkeypatch):
    target = tmp_path / "write.sp"
    monkeypatch.setattr(sys, "argv", ["write_deck.py", str(target)])
    assert write_deck.main() == 0
    assert target.read_text() == DECK


def test_row_driver_follows_its_terminals():
    kit = kits.load("sky130")
    pair, timing = rowdrv.row_pair(kit), rowdrv.row_time(kit)
    assert READING.nodes("xpair", pair) == {
        "SEL0": "vdd", "WWL0": "wwl", "RWL0": "rwl", "SEL1": "vss", "WWL1": "wwl_idle", "RWL1": "rwl_idle",
        "KEEPB": "keepb", "LIFTB": "liftb", "BOOT": "boot", "READB": "readb", "VDD": "vdd", "VSS": "vss"}
    assert READING.nodes("xtime", timing) == {
        "WRITE": "write", "READ": "vss", "KEEPB": "keepb", "LIFTB": "liftb", "BOOT": "boot", "READB": "readb",
        "VDD": "vdd", "VSS": "vss"}


# ------------------------------------------------------------------
# WRITE and WE
# ------------------------------------------------------------------

def test_one_pulse_of_write_and_enable_per_write():
    assert len(pulses(pwl("vwrite"))) == len(write_deck.WRITES)
    assert len(pulses(pwl("vwe"))) == len(write_deck.WRITES)


@pytest.mark.parametrize("index", range(len(write_deck.WRITES)))
def test_write_is_held_past_the_settle(index):
    _, high, low, _ = pulses(pwl("vwrite"))[index]
    assert low - high >= write_deck.SETTLE + MARGIN


@pytest.mark.parametrize("index", range(len(write_deck.WRITES)))
def test_enable_spans_the_write(index):
    write_rises, _, _, write_low = pulses(pwl("vwrite"))[index]
    _, enable_high, enable_falls, _ = pulses(pwl("vwe"))[index]
    assert enable_high < write_rises
    assert enable_falls > write_low


@pytest.mark.parametrize("index", range(len(write_deck.WRITES)))
def test_data_holds_through_the_enable(index):
    data = pwl("vd")
    enable_rises, _, _, enable_low = pulses(pwl("vwe"))[index]
    times = [enable_rises + step * (enable_low - enable_rises) / 20 for step in range(21)]
    assert len({at(data, time) for time in times}) == 1


def test_run_lasts_past_the_last_settle():
    tran, = [line.split() for line in control() if line.startswith("tran ")]
    stop = float(tran[2].rstrip("n"))
    _, high, _, _ = pulses(pwl("vwrite"))[-1]
    assert stop > high + write_deck.SETTLE + MARGIN


# ------------------------------------------------------------------
# storage node
# ------------------------------------------------------------------

def test_initial_condition_names_the_measured_node():
    initial = [line for line in LINES if line.startswith(".ic ")]
    assert initial == [f".ic v({write_deck.SN})={{vdd}}"]


def test_measures_name_the_row_the_measured_bit_line_and_the_supplies():
    nodes = {node for line in control() if line.startswith("meas ") for node in re.findall(r"v\(([\w.]+)\)", line)}
    cells = {f"xrow.xr0c{column}_sn" for column in range(write_deck.COLUMNS)}
    assert nodes == {"wwl", "vdd", "we", "vwr", "vbn", f"wbl{write_deck.MEASURED}"} | cells


def test_node_is_in_the_last_data_cell_of_the_row():
    row = element("xrow").split()
    assert write_deck.SN == f"{row[0]}.xr0c{write_deck.MEASURED}_sn"
    assert write_deck.MEASURED == write_deck.COLUMNS - 1 == write_deck.CELLS - write_deck.REFERENCE_CELLS - 1
    assert row[-1] == f"gc_row_{write_deck.CELLS}"
    bitlines = row[2:2 + write_deck.CELLS]
    assert bitlines[write_deck.COLUMNS:] == ["wblr"] * write_deck.REFERENCE_CELLS


def test_measured_column_sits_in_the_deepest_tier():
    nodes = element("xwrite1").split()
    tier = write_deck.TIERS - 1
    # WBL, D, WE, VBN, VWR of each tier, VDD and VSS after the first
    start = 1 + 5 * tier + 2
    assert nodes[start:start + 5] == [f"wbl{write_deck.MEASURED}", "d", "we", "vbn", "vwr"]
    assert nodes.count("d") == 1 and element("xwrite0").split().count("d") == 0


def test_every_bit_line_has_its_column_and_its_slice():
    columns = [line.split() for line in LINES if line.startswith("xcolumn")]
    assert sorted(nodes[write_deck.ROWS] for nodes in columns) == \
        sorted([f"wbl{column}" for column in range(write_deck.COLUMNS)] + ["wblr"] * write_deck.REFERENCE_CELLS)
    stacks = element("xwrite0").split() + element("xwrite1").split()
    assert sorted(node for node in stacks if node.startswith("wbl")) == \
        sorted(f"wbl{column}" for column in range(write_deck.COLUMNS))
    assert element("xwref").split()[1] == "wblr"


def test_write_level_comes_from_the_bias_alone():
    sources = [line for line in LINES if re.match(r"v\w+\s", line)]
    assert not [line for line in sources if line.split()[1] == "vwr"]
    assert element("xbias").split()[1:4] == ["vbn", "vmid", "vwr"]


# ------------------------------------------------------------------
# measured writes
# ------------------------------------------------------------------

def cell_writes():
    """Measured writes of the measured cell alone, without the other cells of the row."""
    return {name: found for name, found in measured().items() if not re.search(r"_c\d+$", name)}


def test_measured_writes_in_order():
    data = pwl("vd")
    rises = [start for start, _, _, _ in pulses(pwl("vwrite"))]
    writes = sorted(cell_writes().items(), key=lambda item: item[1][0])
    assert [name for name, _ in writes] == ["zero_vdd", "one", "zero_kicked", "zero_aged"]
    assert [sense for _, (_, sense) in writes] == ["fall", "rise", "fall", "fall"]
    assert [at(data, time) for _, (time, _) in writes] == [0.0, 1.0, 0.0, 0.0]
    assert all(time in rises for _, (time, _) in writes)


@pytest.mark.parametrize("index", range(len(write_deck.WRITES)))
def test_other_columns_take_the_other_data_but_when_all_write_one(index):
    name, data, _, other = write_deck.WRITES[index]
    enable_rises, _, _, enable_low = pulses(pwl("vwe"))[index]
    middle = (enable_rises + enable_low) / 2
    assert at(pwl("vd"), middle) == data
    assert at(pwl("vother"), middle) == (1.0 if name == write_deck.ALL_ONES else 1.0 - data)


def test_other_cells_of_the_row_are_timed_when_all_write_one():
    found = measured()
    index = [name for name, _, _, _ in write_deck.WRITES].index(write_deck.ALL_ONES)
    rises = pulses(pwl("vwrite"))[index][0]
    assert write_deck.ALL_ONES not in found
    assert {found[f"{write_deck.ALL_ONES}_c{column}"] for column in range(write_deck.MEASURED)} == {(rises, "rise")}
    assert f"{write_deck.ALL_ONES}_c{write_deck.MEASURED}" not in found


def test_all_ones_follows_a_write_of_zero_on_the_other_columns():
    index = [name for name, _, _, _ in write_deck.WRITES].index(write_deck.ALL_ONES)
    before = pulses(pwl("vwrite"))[index - 1]
    assert at(pwl("vother"), before[1]) == 0.0
    assert at(pwl("vd"), before[1]) == 1.0


def test_level_line_takes_a_change_at_zero_as_its_first_level():
    assert write_deck.level_line([(0, "0"), (0, "{vdd}"), (5, "0")]) == \
        write_deck.pwl([(0, "{vdd}"), (5, "{vdd}"), (5 + write_deck.EDGE, "0")])


def test_first_zero_is_written_over_vdd():
    time, _ = measured()["zero_vdd"]
    assert time == pulses(pwl("vwrite"))[0][0]


def write_before(name):
    """(start of a measured write, the WRITE pulse before it, D during that pulse)."""
    write = pulses(pwl("vwrite"))
    time, _ = measured()[name]
    index = [start for start, _, _, _ in write].index(time)
    assert index > 0
    return time, write[index - 1], at(pwl("vd"), write[index - 1][1])


def test_kicked_zero_is_written_over_a_one():
    _, _, data = write_before("zero_kicked")
    assert data == 1.0


def test_aged_zero_follows_the_hold_of_a_one():
    time, before, data = write_before("zero_aged")
    assert data == 1.0
    assert time - before[3] >= write_deck.HOLD


def test_benches_load_the_reference_cells_of_both_kits():
    import underdrive_deck

    for name in ("sky130", "sg13g2"):
        kit = kits.load(name)
        assert write_deck.REFERENCE_CELLS == underdrive_deck.REFERENCE_CELLS == kit.periphery["reference_cells"]
        assert underdrive_deck.WIDTHS == rowdrv.widths(kit)
