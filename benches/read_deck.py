# ------------------------------------------------------------------
# read_deck.py   types out the read bench, benches/read.sp
# ------------------------------------------------------------------

import sys
from pathlib import Path

ROWS         = 16
TIERS        = 8
GROUPS       = 2
COLUMNS      = TIERS * GROUPS
READ_ROW     = ROWS - 1
PERIOD       = 20.0
HIGH         = 10.0
FIRST_EDGE   = 5.0
REGISTER     = 0.05
ENABLE_LEAD  = 2.5
WRITE_LENGTH = 5.0
ENABLE_TRAIL = 3.0
ROW_EDGE     = 0.4
STAGGER      = 0.2
PRINT_STEP   = 0.05
LARGEST_STEP = 1.0

# columns whose swing is timed: the shallowest tier and the deepest
MEASURED = {"shallow": 0, "deep": TIERS - 1}
CONTROLS = ("RBLR", "PRECHARGE_B", "SAES", "DUMMY", "SAED")

# cycle plan: (kind, rows written, word); a write of all rows writes
# rows 0 to 14 beside the read row, and every read is of the read row
CHECKERBOARD = 0xAAAA
INVERSE      = 0x5555
LONE_ZERO    = 0x00A0
CYCLES = (
    ("write", "all", CHECKERBOARD),
    ("read",  None,  None),
    ("write", "all", INVERSE),
    ("read",  None,  None),
    ("write", "row", LONE_ZERO),
    ("read",  None,  None),
    ("read",  None,  None),
)


# supplies of the column benches
SUPPLIES = [
    "*-------------------------------------------------------------------",
    "* supplies; VWR, the write level, comes from gc_bias",
    "*-------------------------------------------------------------------",
    "vvdd  vdd  0  {vdd}",
    "vvss  vss  0  0",
    "",
]


# ------------------------------------------------------------------
# cycle plan
# ------------------------------------------------------------------

def bit(word, column):
    return (word >> column) & 1


def held(index):
    """(word of the read row, word of rows 0 to 14) before cycle index."""
    row = others = None
    for kind, rows, word in CYCLES[:index]:
        if kind == "write":
            row = word
            others = word if rows == "all" else others
    return row, others


def reads():
    """[(cycle, word read)] of every read in order."""
    return [(index, held(index)[0]) for index, (kind, _, _) in enumerate(CYCLES) if kind == "read"]


def swing_read(column):
    """The first read in which the column reads a 1 with the other rows holding 1."""
    for index, word in reads():
        if bit(word, column) and bit(held(index)[1], column):
            return index
    raise ValueError(f"no read of column {column} reads a 1 beside rows holding 1")


def sampled(index):
    """Cycles at whose rising edge the Q of a read is taken.

    A register takes Q at the next edge. Where writes come before the
    next read, Q is taken again at the edge of that read, since it must
    hold through them.
    """
    later = [other for other, _ in reads() if other > index]
    return sorted({index + 1, later[0] if later else len(CYCLES)})


# ------------------------------------------------------------------
# sources
# ------------------------------------------------------------------

def edge(cycle, offset=0.0):
    """Time in ns of an offset after the rising CLK edge of a cycle."""
    return FIRST_EDGE + PERIOD * cycle + offset


def pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {level}" for time, level in points) + ")"


def pulses(cycles, start, stop, idle, active, slope=0.1):
    """A line at idle, at active from start to stop after the edge of each cycle, with edges of slope ns."""
    points = [(0, idle)]
    for cycle in cycles:
        points += [(edge(cycle, start), idle), (edge(cycle, start + slope), active),
                   (edge(cycle, stop), active), (edge(cycle, stop + slope), idle)]
    return pwl(points)


def clock(cycles):
    """CLK rising at the edge of each cycle listed and falling HIGH ns later."""
    return pulses(cycles, -0.025, HIGH - 0.025, "0", "{vdd}")


def steps(changes, first, offset=REGISTER):
    """A line that takes each new level at an offset after the edge of its cycle."""
    points = [(0, first)]
    for cycle, level in changes:
        points += [(edge(cycle, offset), points[-1][1]), (edge(cycle, offset + 0.1), level)]
    return pwl(points)


def write_phase():
    """(WE rises, WRITE rises, WRITE falls, WE falls) after the edge of a write cycle."""
    rises = REGISTER + ENABLE_LEAD
    return REGISTER, rises, rises + WRITE_LENGTH, rises + WRITE_LENGTH + ENABLE_TRAIL


# ------------------------------------------------------------------
# instances
# ------------------------------------------------------------------

def group_line(index):
    """One gc_group, its columns TIERS x index on, every tier's control lines on the one net of each."""
    first = TIERS * index
    nets = ([f"wwl{row}" for row in range(ROWS)] + [f"wbl{first + tier}" for tier in range(TIERS)]
            + [f"rwl{row}" for row in range(ROWS)] + ["vdd", "vss"])
    for tier in range(TIERS):
        nets += [f"rbl{first + tier}", f"q{first + tier}"] + [control.lower() for control in CONTROLS]
    return f"xgroup{index} {' '.join(nets)} gc_group"


def stack_line(index):
    """The write slices of one group, as the write stack above it."""
    nets = []
    for tier in range(TIERS):
        column = TIERS * index + tier
        nets += [f"wbl{column}", f"d{column}", "we", "vbn", "vwr"]
        if tier == 0:
            nets += ["vdd", "vss"]
    return f"xwrite{index} {' '.join(nets)} gc_wstack"


# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------

def describe(index, kind, rows, word):
    if kind == "write":
        where = "every row" if rows == "all" else f"row {READ_ROW}"
        return f"write of {word:#06x} into {where}"
    row, others = held(index)
    return f"read of {row:#06x} in row {READ_ROW}, rows 0 to {READ_ROW - 1} holding {others:#06x}"


def measures(put, index, word):
    """Margins at the rise of SAED and the Q of every column in one read."""
    start = edge(index)
    cycles = sampled(index)
    put("")
    put(f"* read in cycle {index} of {word:#06x}; each margin is taken as SAED fires the")
    put(f"* tails, and each Q at the rising CLK edge of cycle {' and '.join(str(cycle) for cycle in cycles)}")
    put(f"meas tran rwl_{index} when v(rwl{READ_ROW})={{vdd/2}} fall=1 td={start:g}n")
    put(f"meas tran saed_{index} when v(saed)={{vdd/2}} rise=1 td={start:g}n")
    put(f"let saed_delay_{index}_ns = (saed_{index} - {start:g}n) * 1e9")
    put(f'echo "saed_delay_{index}_ns = $&saed_delay_{index}_ns"')
    put(f"meas tran rblr_{index} find v(rblr) at=$&saed_{index}")
    for column in range(COLUMNS):
        tag = f"{index}_{column}"
        put(f"meas tran rbl_{tag} find v(rbl{column}) at=$&saed_{index}")
        sign = f"rblr_{index} - rbl_{tag}" if bit(word, column) else f"rbl_{tag} - rblr_{index}"
        put(f"let margin_{tag}_mv = ({sign}) * 1e3")
        put(f'echo "margin_{tag}_mv = $&margin_{tag}_mv"')
        for cycle in cycles:
            put(f"meas tran q_{tag}_{cycle} find v(q{column}) at={edge(cycle):g}n")
            put(f'echo "q_{tag}_{cycle}_v = $&q_{tag}_{cycle}"')


def swing(put, where, column):
    """Time from the RWL edge until RBL has fallen 100 mV, in the read that gives it."""
    index = swing_read(column)
    put("")
    put(f"* swing of column {column}, the {where} tier, in the read of cycle {index}")
    put(f"meas tran rbl_start_{where} find v(rbl{column}) at=$&rwl_{index}")
    put(f"let swing_level_{where} = rbl_start_{where} - 0.1")
    put(f"meas tran swing_{where} when v(rbl{column})=$&swing_level_{where} fall=1 td=$&rwl_{index}")
    put(f"let read_swing_{where}_ns = (swing_{where} - rwl_{index}) * 1e9")
    put(f'echo "read_swing_{where}_ns = $&read_swing_{where}_ns"')


def deck():
    writes = [index for index, (kind, _, _) in enumerate(CYCLES) if kind == "write"]
    whole = [index for index in writes if CYCLES[index][1] == "all"]
    stop = edge(max(sampled(len(CYCLES) - 1)), 0.2)
    words = " ".join(f"wwl{row}" for row in range(ROWS))
    read_words = " ".join(f"rwl{row}" for row in range(ROWS))
    enable, rises, falls, disable = write_phase()

    out = []
    put = out.append
    put(f"* read of words from two gc_group against gc_refcol, {COLUMNS} read slices on RBLR")
    put("*-------------------------------------------------------------------")
    put("* typed out by benches/read_deck.py; edit the script, not this deck")
    put("*-------------------------------------------------------------------")
    put("")
    put("*-------------------------------------------------------------------")
    put(f"* {COLUMNS} columns in two groups over their tiers, the reference column, the")
    put("* write stacks of both groups, bias, timing and the row driver")
    put("*-------------------------------------------------------------------")
    for index in range(GROUPS):
        put(group_line(index))
    put(f"xref    {words} wblr {read_words} rblr vdd vss precharge_b vmid we vbn gc_refcol")
    for index in range(GROUPS):
        put(stack_line(index))
    put("xbias   vbn vmid vwr vdd vss gc_bias")
    put("xtiming clk we precharge_b read sae saes dummy saed vdd vss gc_timing")
    put("xrowtime write read keepb liftb boot readb vdd vss gc_rowtime")
    put(f"xrowpair vss wwl_idle rwl_idle select wwl{READ_ROW} rwl{READ_ROW} keepb liftb boot readb vdd vss gc_rowpair")
    put("")
    out += SUPPLIES
    put("*-------------------------------------------------------------------")
    put(f"* stimulus; {PERIOD:g} ns cycles, CLK rising at {FIRST_EDGE:g} ns + k x {PERIOD:g} ns and high")
    put(f"* for {HIGH:g} ns")
    for index, (kind, rows, word) in enumerate(CYCLES):
        put(f"* cycle {index}  {describe(index, kind, rows, word)}")
    put(f"* WE and D change {REGISTER * 1000:g} ps after each edge, as registers would; WRITE of")
    put(f"* gc_rowtime rises {ENABLE_LEAD:g} ns after WE, stays high {WRITE_LENGTH:g} ns, and WE falls")
    put(f"* {ENABLE_TRAIL:g} ns after it. Row {READ_ROW} is selected in every cycle")
    put(f"* the word lines of rows 0 to {READ_ROW - 1} have edges of {ROW_EDGE * 1000:g} ps, as gc_rowpair gives,")
    put(f"* and are released {STAGGER * 1000:g} ps apart, as single-row writes would, so that")
    put("* their kicks do not add on RBL or WBL")
    put("*-------------------------------------------------------------------")
    put(f"vclk   clk  0  {clock(range(len(CYCLES) + 1))}")
    points = [(0, "0")]
    for index in writes:
        points += [(edge(index, enable), "0"), (edge(index, enable + 0.1), "{vdd}"),
                   (edge(index, disable), "{vdd}"), (edge(index, disable + 0.1), "0")]
    put(f"vwe    we   0  {pwl(points)}")
    for column in range(COLUMNS):
        levels = [(index, "{vdd}" if bit(CYCLES[index][2], column) else "0") for index in writes]
        put(f"vd{column:<3d} d{column:<3d} 0  {steps(levels, '0')}")
    for row in range(ROWS - 1):
        put(f"vwwl{row:<3d}wwl{row:<3d}0  {pulses(whole, rises, falls + STAGGER * row, '{vdd}', '0', ROW_EDGE)}")
    for row in range(ROWS - 1):
        put(f"vrwl{row:<3d}rwl{row:<3d}0  {{vdd}}")
    put(f"vwrite write 0  {pulses(writes, rises, falls, '0', '{vdd}')}")
    put("vselect select 0  {vdd}")
    put("")
    put("* the error control sets the steps, at two sevenths of the default")
    put("* truncation tolerance, so that the quiet halves of the cycles pass in")
    put("* long steps")
    put(".option trtol=2")
    put("")
    put(".control")
    put("set num_threads=1")
    put(f"tran {PRINT_STEP * 1000:g}p {stop:g}n 0 {LARGEST_STEP:g}n")
    put("meas tran supply find v(vdd) at=1n")
    for index, word in reads():
        measures(put, index, word)
    for where, column in MEASURED.items():
        swing(put, where, column)
    put("")
    put("* the slower of the two timed columns")
    put("let read_swing_ns = read_swing_shallow_ns")
    put("if read_swing_deep_ns > read_swing_shallow_ns")
    put("  let read_swing_ns = read_swing_deep_ns")
    put("end")
    put('echo "read_swing_ns = $&read_swing_ns"')
    put('echo "supply_v = $&supply"')
    put("")
    put("* cost of the run, for the post step")
    put("rusage trantime accept")
    put("")
    put("* node voltages on the print step, for the device check")
    put("linearize")
    put("write devices.raw")
    put(".endc")
    put(".end")
    return "\n".join(out) + "\n"


def typed_out(text, name):
    """Writes a deck to the file named on the command line, or to name beside the script."""
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name(name)
    target.write_text(text)
    return 0


def main():
    return typed_out(deck(), "read.sp")


if __name__ == "__main__":
    sys.exit(main())
