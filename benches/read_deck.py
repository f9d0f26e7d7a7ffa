# ------------------------------------------------------------------
# read_deck.py   types out the read bench, benches/read.sp
# ------------------------------------------------------------------

import sys
from pathlib import Path

ROWS = 16
OTHERS = 15
PERIOD = 10.0
FIRST_EDGE = 5.0
SAMPLE_STEP = 0.05

STAGGER = 0.2
REGISTER = 0.05
WRITE_PHASE = (1.0, 4.0)
ROW_EDGE = 0.4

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
    "* supplies; VWR stands for the write level, which no block makes yet",
    "*-------------------------------------------------------------------",
    "vvdd  vdd  0  {vdd}",
    "vvss  vss  0  0",
    "vvwr  vwr  0  {wbl_one}",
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


def deck():
    writes = [index for index, (kind, _, _) in enumerate(CYCLES) if kind == "write"]
    neighbours = [index for index, (kind, rows, _) in enumerate(CYCLES) if rows == "all"]
    reads = [(index, case, data) for index, (kind, case, data) in enumerate(CYCLES) if kind == "read"]
    lines = ["{vdd}" if data else "0" for _, _, data in CYCLES]
    stop = edge(len(CYCLES), 0.2)
    words = " ".join(f"wwl{row}" for row in range(ROWS)) + " " + " ".join(f"rwl{row}" for row in range(ROWS))

    out = []
    put = out.append
    put("* read of gc_col against gc_refcol, with sixteen amplifiers on RBLR")
    put("*-------------------------------------------------------------------")
    put("* typed out by benches/read_deck.py; edit the script, not this deck")
    put("*-------------------------------------------------------------------")
    put("")
    put("*-------------------------------------------------------------------")
    put("* column under test, reference column, bias and SAE timing")
    put("*-------------------------------------------------------------------")
    put(f"xcol    d q we sae precharge_b rblr vbn vwr vdd vss rbl wbl {words} gc_col")
    put(f"xref    we precharge_b rblr vmid vbn vdd vss wblr {words} gc_refcol")
    put("xbias   vbn vmid vwr vdd vss gc_bias")
    put("xtiming clk we precharge_b read sae vdd vss gc_timing")
    put("xrowdrv select write read wwl15 rwl15 vdd vss gc_rowdrv")
    put("")
    put("* the other fifteen amplifiers of a 16-column macro, each resolving")
    put("* the other way to the one measured")
    for index in range(1, OTHERS + 1):
        put(f"xsa{index:<4d}rbl_other rblr sae q_other{index} vdd vss gc_sa")
    put("")
    out += SUPPLIES
    put("*-------------------------------------------------------------------")
    put(f"* stimulus; {PERIOD:g} ns cycles, CLK rising at {FIRST_EDGE:g} ns + k x {PERIOD:g} ns")
    for index, (kind, rows, data) in enumerate(CYCLES):
        what = (f"read of row 15, case {rows}" if kind == "read" else
                f"write of {data} into {'every row' if rows == 'all' else 'row 15'}")
        put(f"* cycle {index}  {what}")
    put(f"* WE and D change {REGISTER * 1000:g} ps after each edge, as registers would, and")
    put(f"* WRITE of gc_rowdrv is high from {WRITE_PHASE[0]:g} to {WRITE_PHASE[1]:g} ns after the edge of a")
    put("* write, and row 15 is selected in every cycle")
    put("* each Q is sampled before the next read edge, so it must hold through")
    put("* the write cycles between")
    put(f"* the word lines of rows 0 to 14 have edges of {ROW_EDGE * 1000:g} ps, as gc_rowdrv gives")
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
        put(f"* case {case}: read in cycle {index}, Q sampled at {sample:g} ns")
        put(f"meas tran rwl_{case} when v(rwl15)={{vdd/2}} fall=1 td={start:g}n")
        put(f"meas tran rbl0_{case} find v(rbl) when v(rwl15)={{vdd/2}} fall=1 td={start:g}n")
        put(f"meas tran sae_{case} when v(sae)={{vdd/2}} rise=1 td={start:g}n")
        put(f"meas tran rbl_sae_{case} find v(rbl) when v(sae)={{vdd/2}} rise=1 td={start:g}n")
        put(f"meas tran rblr_sae_{case} find v(rblr) when v(sae)={{vdd/2}} rise=1 td={start:g}n")
        put(f"let rblr_late_time_{case} = sae_{case} + 0.5n")
        put(f"meas tran rblr_late_{case} find v(rblr) at=$&rblr_late_time_{case}")
        put(f"let rblr_early_time_{case} = sae_{case} - 0.5n")
        put(f"meas tran rblr_early_{case} find v(rblr) at=$&rblr_early_time_{case}")
        put(f"meas tran q_{case} find v(q) at={sample:g}n")
        sign = f"rblr_sae_{case} - rbl_sae_{case}" if data else f"rbl_sae_{case} - rblr_sae_{case}"
        put(f"let margin_{case}_mv = ({sign}) * 1e3")
        put(f"let rblr_before_{case}_mv = (rblr_early_{case} - rblr_sae_{case}) * 1e3")
        put(f"let rblr_after_{case}_mv = (rblr_sae_{case} - rblr_late_{case}) * 1e3")
        put(f"let sae_delay_{case}_ns = (sae_{case} - {start:g}n) * 1e9")
        put(f"let rbl_precharge_{case}_v = rbl0_{case}")
        for figure in (f"margin_{case}_mv", f"rblr_before_{case}_mv", f"rblr_after_{case}_mv",
                       f"sae_delay_{case}_ns", f"rbl_precharge_{case}_v"):
            put(f'echo "{figure} = $&{figure}"')
        put(f'echo "q_{case}_v = $&q_{case}"')
        if case == "a":
            put(f"meas tran swing_a when v(rbl)={{rbl0_a - 0.1}} fall=1 td=$&rwl_a")
            put("let read_swing_ns = (swing_a - rwl_a) * 1e9")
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
