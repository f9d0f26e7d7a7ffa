# ------------------------------------------------------------------
# write_deck.py   types out the write bench, benches/write.sp
# ------------------------------------------------------------------

import sys

from read_deck import SUPPLIES, typed_out

ROWS            = 16
COLUMNS         = 16
TIERS           = 8
REFERENCE_CELLS = 3
CELLS           = COLUMNS + REFERENCE_CELLS
MEASURED        = COLUMNS - 1
SN              = f"xrow.xr0c{MEASURED}_sn"
HOLD            = 10000.0
SETTLE          = 20.0
ENABLE_LEAD     = 2.5
ENABLE_TRAIL    = 3.0
WINDOW          = 28.0
GAP             = 4.0
EDGE            = 0.1
IDLE_PAIRS      = 7

# writes as (name, data of the measured cell, start in ns, data of the
# other columns), in order a 0 from VDD, a 1 over the 0, a 1 on every
# column with the measured cell holding its 1, a 0 over the kicked 1, a 1,
# and a 0 over that 1 once it has been held HOLD ns from the fall of its
# WRITE
STEP     = WINDOW + GAP
AGED     = 2.0 + 4 * STEP + WINDOW - ENABLE_TRAIL + EDGE + HOLD - ENABLE_LEAD
WRITES = (
    ("zero_vdd",    0, 2.0,             1),
    ("one",         1, 2.0 + STEP,      0),
    ("one_all",     1, 2.0 + 2 * STEP,  1),
    ("zero_kicked", 0, 2.0 + 3 * STEP,  1),
    ("one_aged",    1, 2.0 + 4 * STEP,  0),
    ("zero_aged",   0, AGED,            1),
)
TIMED    = ("zero_vdd", "one", "one_all", "zero_kicked", "zero_aged")
ALL_ONES = "one_all"


def pwl(points):
    """A piecewise-linear source, its times to the picosecond."""
    return "pwl(" + " ".join(f"{time:.3f}n {level}" for time, level in points) + ")"


def window(start):
    """(WE rises, WRITE rises, WRITE falls, WE falls) of a write starting at start."""
    return start, start + ENABLE_LEAD, start + WINDOW - ENABLE_TRAIL, start + WINDOW


def pulse_line(points_of):
    points = [(0, "0")]
    for low, high in points_of:
        points += [(low, "0"), (low + EDGE, "{vdd}"), (high, "{vdd}"), (high + EDGE, "0")]
    return pwl(points)


def level_line(levels):
    """A line that holds each level from its time on, with the bench's edge."""
    points = [(0, levels[0][1])]
    for time, level in levels[1:]:
        if time <= points[-1][0]:
            points[-1] = (points[-1][0], level)
            continue
        points += [(time, points[-1][1]), (time + EDGE, level)]
    return pwl(points)


def stack_line(index):
    """One stack of write slices, columns TIERS x index on."""
    nets = []
    for tier in range(TIERS):
        column = TIERS * index + tier
        nets += [f"wbl{column}", "d" if column == MEASURED else "d_other", "we", "vbn", "vwr"]
        if tier == 0:
            nets += ["vdd", "vss"]
    return f"xwrite{index} {' '.join(nets)} gc_wstack"


def column_line(name, bitline):
    """The other 15 cells of a column, held with WWL and RWL at VDD."""
    held = " ".join(["vdd"] * (ROWS - 1))
    return f"{name:<9s} {held} {bitline} {held} vdd vdd vss gc_column_{ROWS - 1}"


def timed(put, name, data, start, cell):
    """Measures of the write of one cell: its time from the WWL edge and its levels."""
    rises = window(start)[1]
    tag = name if cell == MEASURED else f"{name}_c{cell}"
    node = f"xrow.xr0c{cell}_sn"
    put(f"meas tran start_{tag} find v({node}) at={rises:g}n")
    put(f"meas tran settled_{tag} find v({node}) at=$&settle_time_{name}")
    put(f"let target_{tag} = start_{tag} + 0.9 * (settled_{tag} - start_{tag})")
    sense = "rise" if data else "fall"
    put(f"meas tran cross_{tag} when v({node})=$&target_{tag} {sense}=1 td={rises:g}n")
    put(f"let t_{tag}_ns = (cross_{tag} - edge_{name}) * 1e9")
    for figure in (f"t_{tag}_ns", f"start_{tag}", f"settled_{tag}"):
        put(f'echo "{figure} = $&{figure}"')


def deck():
    stop = WRITES[-1][2] + WINDOW + GAP
    bitlines = " ".join([f"wbl{column}" for column in range(COLUMNS)] + ["wblr"] * REFERENCE_CELLS)
    out = []
    put = out.append
    put("* write through the row drivers and the write slices of a 16-column macro")
    put("*-------------------------------------------------------------------")
    put("* typed out by benches/write_deck.py; edit the script, not this deck")
    put("*-------------------------------------------------------------------")
    put("")
    put("*-------------------------------------------------------------------")
    put("* gc_rowtime and a pair of row drivers; the measured row is in the outer")
    put("* tier, whose word line crosses the inner driver, and the inner row idles")
    put(f"* with its select low. The measured row has its full {CELLS} cells; the cell is column")
    put(f"* {MEASURED}, in the deepest write tier and farthest of the data cells from the")
    put("* driver. Every WBL comes from its write slice through the bit line")
    put(f"* drawn over the tiers, and carries the other {ROWS - 1} cells of its column;")
    put("* WBLR comes from the reference write slice, and VWR, VMID and VBN")
    put("* from gc_bias")
    put("*-------------------------------------------------------------------")
    put("xtime    write vss keepb liftb boot readb vdd vss gc_rowtime")
    put("xpair    vdd wwl rwl vss wwl_idle rwl_idle keepb liftb boot readb vdd vss gc_rowpair")
    put(f"* {IDLE_PAIRS} idle pairs load the timing lines as the other rows of a block do")
    for index in range(IDLE_PAIRS):
        put(f"xidle{index}   vss iw{index}o ir{index}o vss iw{index}i ir{index}i keepb liftb boot readb vdd vss gc_rowpair")
    put(f"xrow     wwl {bitlines} rwl {' '.join(['vdd'] * CELLS)} vdd vss gc_row_{CELLS}")
    for index in range(COLUMNS // TIERS):
        put(stack_line(index))
    put("xwref    wblr vmid we vbn vdd vss gc_wref")
    for column in range(COLUMNS):
        put(column_line(f"xcolumn{column}", f"wbl{column}"))
    for index in range(REFERENCE_CELLS):
        put(column_line(f"xcolumnr{index}", "wblr"))
    put("xbias    vbn vmid vwr vdd vss gc_bias")
    put("")
    out += SUPPLIES
    put("*-------------------------------------------------------------------")
    put(f"* stimulus; WE rises {ENABLE_LEAD:g} ns before WRITE and falls {ENABLE_TRAIL:g} ns after it,")
    put(f"* so that WBL is settled while WWL is low, and WRITE is held {WINDOW - ENABLE_LEAD - ENABLE_TRAIL:g} ns, beyond the")
    put(f"* {SETTLE:g} ns at which the settled level is read")
    for name, data, start, other in WRITES:
        put(f"* {start:g} ns  write of {data}, {name}, the other columns writing {other}")
    put("* the other columns write the other data, the heaviest load on WWL for")
    put("* a 0 and the deepest underdrive for a 1, but in one_all, where every")
    put("* column writes 1, the heaviest load on VWR; the measured cell holds")
    put("* its 1 there, and the other 15 cells of the row are timed")
    put("*-------------------------------------------------------------------")
    put(f"vwe      we       0  {pulse_line([(window(start)[0], window(start)[3]) for _, _, start, _ in WRITES])}")
    put(f"vwrite   write    0  {pulse_line([(window(start)[1], window(start)[2]) for _, _, start, _ in WRITES])}")
    data_levels = [(0, "0")] + [(start - GAP / 2, "{vdd}" if data else "0") for _, data, start, _ in WRITES]
    put(f"vd       d        0  {level_line(data_levels)}")
    other_levels = [(0, "0")] + [(start - GAP / 2, "{vdd}" if other else "0") for _, _, start, other in WRITES]
    put(f"vother   d_other  0  {level_line(other_levels)}")
    put(f".ic v({SN})={{vdd}}")
    put("")
    put("* the default truncation tolerance let the small nodes of the timing chain")
    put("* ring between steps, past the device range that no finer step reaches")
    put(".option trtol=1")
    put("")
    put(".control")
    put("set num_threads=1")
    # a long largest step lets the hold pass in few steps; the breakpoints
    # of the sources and the error control set the steps of each write
    put(f"tran 10p {stop:g}n 0 {HOLD / 100:g}n")
    put("meas tran supply find v(vdd) at=1n")
    for name, data, start, _ in WRITES:
        if name not in TIMED:
            continue
        enable, rises, falls, _ = window(start)
        put("")
        put(f"* {name}: write of {data} from {start:g} ns")
        put(f"meas tran edge_{name} when v(wwl)={{vdd/2}} fall=1 td={rises:g}n")
        put(f"let settle_time_{name} = edge_{name} + {SETTLE:g}n")
        put(f"meas tran low_{name} min v(wwl) from={rises:g}n to={falls:g}n")
        put(f"let depth_{name}_v = -low_{name}")
        put(f'echo "depth_{name}_v = $&depth_{name}_v"')
        if name != ALL_ONES:
            timed(put, name, data, start, MEASURED)
        if not data:
            continue

        # WBL of the measured column from the rise of WE to 90 % of its
        # level at the settled time, and its lead on the WWL edge
        put(f"meas tran enable_{name} when v(we)={{vdd/2}} rise=1 td={enable - EDGE:g}n")
        put(f"meas tran wbl_settled_{name} find v(wbl{MEASURED}) at=$&settle_time_{name}")
        put(f"meas tran wbl_cross_{name} when v(wbl{MEASURED})=$&wbl_settled_{name}*0.9 rise=1 td={enable - EDGE:g}n")
        put(f"let we_wbl_{name}_ns = (wbl_cross_{name} - enable_{name}) * 1e9")
        put(f"let wbl_lead_{name}_ns = (edge_{name} - wbl_cross_{name}) * 1e9")
        for figure in (f"we_wbl_{name}_ns", f"wbl_lead_{name}_ns"):
            put(f'echo "{figure} = $&{figure}"')
        if name != ALL_ONES:
            continue

        # the other cells of the row, and the droop of VWR and VBN
        for column in range(MEASURED):
            timed(put, name, data, start, column)
        for net in ("vwr", "vbn"):
            put(f"meas tran {net}_before find v({net}) at={enable:g}n")
            put(f"meas tran {net}_low min v({net}) from={enable:g}n to={window(start)[3]:g}n")
            put(f"let {net}_droop_mv = ({net}_before - {net}_low) * 1e3")
            put(f'echo "{net}_before = $&{net}_before"')
            put(f'echo "{net}_droop_mv = $&{net}_droop_mv"')
    put("")
    put('echo "supply_v = $&supply"')
    put("")
    put("* node voltages, for the device check")
    put("write devices.raw")
    put(".endc")
    put(".end")
    return "\n".join(out) + "\n"


def main():
    return typed_out(deck(), "write.sp")


if __name__ == "__main__":
    sys.exit(main())
