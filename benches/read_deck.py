# ------------------------------------------------------------------
# read_deck.py   types out the read bench, benches/read.sp
# ------------------------------------------------------------------

import sys
from pathlib import Path

ROWS = 16
TIERS = 8
MACRO_COLUMNS = 16
PERIOD = 10.0
FIRST_EDGE = 5.0
SAMPLE_STEP = 0.05

STAGGER = 0.2
REGISTER = 0.05
WRITE_PHASE = (1.0, 4.0)
ROW_EDGE = 0.4

# measured columns: the shallowest tier reads column 0, the deepest column 7
MEASURED = {"shallow": 0, "deep": TIERS - 1}
CONTROLS = ("RBLR", "PRECHARGE_B", "SAES", "DUMMY", "SAED")

# cycle plan: (kind, rows written, data); reads are of row 15, and a
# write of all rows writes rows 0 to 14 beside row 15
CYCLES = (
    ("write", "all", 1),
    ("read", "a", 1),
    ("write", "all", 0),
    ("read", "b", 0),
    ("write", "fresh", 1),
    ("read", "c", 1),
    ("write", "fresh", 0),
)
CASES = {
    "a": "rows 0 to 14 hold 1, fresh 1",
    "b": "rows 0 to 14 hold 0, fresh 0",
    "c": "rows 0 to 14 hold 0, fresh 1",
}


# supplies of the column benches
SUPPLIES = [
    "*-------------------------------------------------------------------",
    "* supplies; VWR, the write level, comes from gc_bias",
    "*-------------------------------------------------------------------",
    "vvdd  vdd  0  {vdd}",
    "vvss  vss  0  0",
    "",
]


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
    """CLK rising at the edge of each cycle listed and falling half a period later."""
    return pulses(cycles, -0.025, PERIOD / 2 - 0.025, "0", "{vdd}")


def steps(changes, first, offset=REGISTER):
    """A line that takes each new level at an offset after the edge of its cycle."""
    points = [(0, first)]
    for cycle, level in changes:
        points += [(edge(cycle, offset), points[-1][1]), (edge(cycle, offset + 0.1), level)]
    return pwl(points)


def group_line():
    """The instance of gc_group, every tier's control lines on the one net of each."""
    nets = ([f"wwl{row}" for row in range(ROWS)]
            + [f"wbl{column}" if column in MEASURED.values() else "wbl_other" for column in range(TIERS)]
            + [f"rwl{row}" for row in range(ROWS)] + ["vdd", "vss"])
    for column in range(TIERS):
        nets += [f"rbl{column}", f"q{column}"] + [control.lower() for control in CONTROLS]
    return f"xgroup  {' '.join(nets)} gc_group"


def stack_line():
    """The read slices of the other eight columns, as a second stack of tiers."""
    nets = []
    for column in range(TIERS):
        nets += ["rbl_other", f"q_other{column}"] + [control.lower() for control in CONTROLS]
        if column == 0:
            nets += ["vdd", "vss"]
    return f"xother  {' '.join(nets)} gc_rstack"


def deck():
    writes = [index for index, (kind, _, _) in enumerate(CYCLES) if kind == "write"]
    neighbours = [index for index, (kind, rows, _) in enumerate(CYCLES) if rows == "all"]
    reads = [(index, case, data) for index, (kind, case, data) in enumerate(CYCLES) if kind == "read"]
    lines = ["{vdd}" if data else "0" for _, _, data in CYCLES]
    stop = edge(len(CYCLES), 0.2)
    words = " ".join(f"wwl{row}" for row in range(ROWS))
    read_words = " ".join(f"rwl{row}" for row in range(ROWS))
    others = MACRO_COLUMNS - TIERS

    out = []
    put = out.append
    put("* read of gc_group against gc_refcol, with sixteen read slices on RBLR")
    put("*-------------------------------------------------------------------")
    put("* typed out by benches/read_deck.py; edit the script, not this deck")
    put("*-------------------------------------------------------------------")
    put("")
    put("*-------------------------------------------------------------------")
    put(f"* column group of {TIERS} columns over its {TIERS} tiers, reference column,")
    put("* write slices, bias, timing and the row driver")
    put("*-------------------------------------------------------------------")
    put(group_line())
    put(f"xref    {words} wblr {read_words} rblr vdd vss precharge_b vmid we vbn gc_refcol")
    for column in MEASURED.values():
        put(f"xwrite{column} wbl{column} d we vbn vwr vdd vss gc_wslice")
    put("xwrite_other wbl_other d_other we vbn vwr vdd vss gc_wslice")
    put("xbias   vbn vmid vwr vdd vss gc_bias")
    put("xtiming clk we precharge_b read sae saes dummy saed vdd vss gc_timing")
    put("xrowtime write read keepb liftb boot readb vdd vss gc_rowtime")
    put("xrowpair vss wwl_idle rwl_idle select wwl15 rwl15 keepb liftb boot readb vdd vss gc_rowpair")
    put("")
    put(f"* the read stack of the other {others} columns of a 16-column macro; with")
    put(f"* columns 1 to {TIERS - 2} of the group they resolve the other way to the two measured")
    put(stack_line())
    put("")
    out += SUPPLIES
    put("*-------------------------------------------------------------------")
    put(f"* stimulus; {PERIOD:g} ns cycles, CLK rising at {FIRST_EDGE:g} ns + k x {PERIOD:g} ns")
    for index, (kind, rows, data) in enumerate(CYCLES):
        what = (f"read of row 15, case {rows}" if kind == "read" else
                f"write of {data} into {'every row' if rows == 'all' else 'row 15'}")
        put(f"* cycle {index}  {what}")
    put("* columns 0 and 7 take D through their write slices; the bit lines of")
    put("* columns 1 to 6 take the inverse of D from one write slice that drives")
    put("* the six together, since they take the same data")
    put(f"* WE and D change {REGISTER * 1000:g} ps after each edge, as registers would, and")
    put(f"* WRITE of gc_rowtime is high from {WRITE_PHASE[0]:g} to {WRITE_PHASE[1]:g} ns after the edge of a")
    put("* write, and row 15 is selected in every cycle")
    put("* each Q is sampled before the next read edge, so it must hold through")
    put("* the write cycles between")
    put(f"* the word lines of rows 0 to 14 have edges of {ROW_EDGE * 1000:g} ps, as gc_rowpair gives")
    put("* the bit lines stay precharged in a write, and the word lines of rows")
    put(f"* 0 to 14 are released {STAGGER * 1000:g} ps apart, as fifteen single-row writes")
    put("* would, so that their kicks do not add on RBL or WBL")
    for case, words_of in CASES.items():
        put(f"* case {case}  {words_of}")
    put("*-------------------------------------------------------------------")
    put(".param other_low = {0.5 * vdd}")
    put(f"vclk   clk  0  {clock(range(len(CYCLES)))}")
    enable = [(index, "{vdd}" if kind == "write" else "0") for index, (kind, _, _) in enumerate(CYCLES)]
    put(f"vwe    we   0  {steps(enable, '0')}")
    put(f"vd     d    0  {steps([(index, lines[index]) for index in writes], '0')}")
    inverse = [(index, "0" if CYCLES[index][2] else "{vdd}") for index in writes]
    put(f"vd_other d_other 0  {steps(inverse, '0')}")
    low, high = WRITE_PHASE
    for row in range(ROWS - 1):
        put(f"vwwl{row:<3d}wwl{row:<3d}0  {pulses(neighbours, low, high + STAGGER * row, '{vdd}', '0', ROW_EDGE)}")
    for row in range(ROWS - 1):
        put(f"vrwl{row:<3d}rwl{row:<3d}0  {{vdd}}")
    put(f"vwrite write 0  {pulses(writes, low, high, '0', '{vdd}')}")
    put("vselect select 0  {vdd}")
    put(f"vother rbl_other 0  {steps([(index, '{vdd}' if data else '{other_low}') for index, _, data in reads], '{vdd}')}")
    put("")
    put(".control")
    put("set num_threads=1")
    put(f"tran {SAMPLE_STEP * 1000:g}p {stop:g}n 0 50p")
    put("meas tran supply find v(vdd) at=1n")
    # each Q is sampled before the edge of the next read, after a write cycle
    follows = [index for index, _, _ in reads[1:]] + [len(CYCLES)]
    for (index, case, data), next_read in zip(reads, follows):
        start, sample = edge(index), edge(next_read, -0.1)
        put("")
        put(f"* case {case}: read in cycle {index}, Q sampled at {sample:g} ns; each input")
        put("* is held from the rise of SAES, when the switches open")
        put(f"meas tran rwl_{case} when v(rwl15)={{vdd/2}} fall=1 td={start:g}n")
        put(f"meas tran saes_{case} when v(saes)={{vdd/2}} rise=1 td={start:g}n")
        put(f"meas tran rblr_saes_{case} find v(rblr) when v(saes)={{vdd/2}} rise=1 td={start:g}n")
        put(f"let saes_delay_{case}_ns = (saes_{case} - {start:g}n) * 1e9")
        put(f'echo "saes_delay_{case}_ns = $&saes_delay_{case}_ns"')
        for where, column in MEASURED.items():
            tag = f"{where}_{case}"
            put(f"meas tran rbl0_{tag} find v(rbl{column}) when v(rwl15)={{vdd/2}} fall=1 td={start:g}n")
            put(f"meas tran rbl_saes_{tag} find v(rbl{column}) when v(saes)={{vdd/2}} rise=1 td={start:g}n")
            put(f"meas tran q_{tag} find v(q{column}) at={sample:g}n")
            sign = f"rblr_saes_{case} - rbl_saes_{tag}" if data else f"rbl_saes_{tag} - rblr_saes_{case}"
            put(f"let margin_{tag}_mv = ({sign}) * 1e3")
            put(f"let rbl_precharge_{tag}_v = rbl0_{tag}")
            for figure in (f"margin_{tag}_mv", f"rbl_precharge_{tag}_v"):
                put(f'echo "{figure} = $&{figure}"')
            put(f'echo "q_{tag}_v = $&q_{tag}"')
            if case == "a":
                put(f"meas tran swing_{where} when v(rbl{column})={{rbl0_{tag} - 0.1}} fall=1 td=$&rwl_a")
                put(f"let read_swing_{where}_ns = (swing_{where} - rwl_a) * 1e9")
                put(f'echo "read_swing_{where}_ns = $&read_swing_{where}_ns"')
    put("")
    put("* the slower of the two measured columns")
    put("let read_swing_ns = read_swing_shallow_ns")
    put("if read_swing_deep_ns > read_swing_shallow_ns")
    put("  let read_swing_ns = read_swing_deep_ns")
    put("end")
    put('echo "read_swing_ns = $&read_swing_ns"')
    put("")
    put("* bias levels at the end of the run")
    put(f"meas tran vmid_v find v(vmid) at={stop - 0.1:g}n")
    put(f"meas tran vbn_v find v(vbn) at={stop - 0.1:g}n")
    put('echo "supply_v = $&supply"')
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
