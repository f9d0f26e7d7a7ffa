# ------------------------------------------------------------------
# write_deck.py   types out the write bench, benches/write.sp
# ------------------------------------------------------------------

import sys

from read_deck import SUPPLIES, typed_out

ROWS         = 16
CELLS        = 17
SN           = f"xrow.xr0c{CELLS - 1}_sn"
HOLD         = 10000.0
SETTLE       = 20.0
ENABLE_LEAD  = 2.5
ENABLE_TRAIL = 3.0
WINDOW       = 28.0
GAP          = 4.0
EDGE         = 0.1

# writes into the far cell: (name, data, start in ns); a 0 from VDD, a 1
# over the 0, a 0 over the kicked 1, a 1, then a 0 over that 1 once it
# has been held HOLD ns from the fall of its WRITE
WRITES = (
    ("zero_vdd",    0, 2.0),
    ("one",         1, 2.0 + (WINDOW + GAP)),
    ("zero_kicked", 0, 2.0 + 2 * (WINDOW + GAP)),
    ("one_aged",    1, 2.0 + 3 * (WINDOW + GAP)),
    ("zero_aged",   0, 2.0 + 3 * (WINDOW + GAP) + WINDOW - ENABLE_TRAIL + EDGE + HOLD - ENABLE_LEAD),
)
MEASURED = ("zero_vdd", "one", "zero_kicked", "zero_aged")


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
        points += [(time, points[-1][1]), (time + EDGE, level)]
    return pwl(points)


def deck():
    stop = WRITES[-1][2] + WINDOW + GAP
    out = []
    put = out.append
    put("* write through gc_rowdrv and gc_wdrv into the far cell of a row of 17")
    put("*-------------------------------------------------------------------")
    put("* typed out by benches/write_deck.py; edit the script, not this deck")
    put("*-------------------------------------------------------------------")
    put("")
    put("*-------------------------------------------------------------------")
    put("* row driver and its full row of 17 cells; the measured cell is the")
    put("* last, farthest from the driver, and its WBL comes from the write")
    put("* driver and carries the other 15 cells of a 16-row column")
    put("*-------------------------------------------------------------------")
    put("xdrv    vdd write vss wwl rwl vdd vss gc_rowdrv")
    bitlines = " ".join(["wbl_other"] * (CELLS - 1) + ["wbl"])
    put(f"xrow    wwl {bitlines} rwl {' '.join(['vdd'] * CELLS)} vdd vss gc_row_{CELLS}")
    put("xwdrv   d we vbn vwr wbl vdd vss gc_wdrv")
    column = " ".join(["vdd"] * (ROWS - 1))
    put(f"xcolumn {column} wbl {column} vdd vdd vss gc_column_{ROWS - 1}")
    put("xbias   vbn vmid vwr vdd vss gc_bias")
    put("")
    out += SUPPLIES
    put("*-------------------------------------------------------------------")
    put(f"* stimulus; WE rises {ENABLE_LEAD:g} ns before WRITE and falls {ENABLE_TRAIL:g} ns after it,")
    put(f"* so that WBL is settled while WWL is low, and WRITE is held {WINDOW - ENABLE_LEAD - ENABLE_TRAIL:g} ns, beyond the")
    put(f"* {SETTLE:g} ns at which the settled level is read")
    for name, data, start in WRITES:
        put(f"* {start:g} ns  write of {data}, {name}")
    put("* the other cells of the row write the other data, the heaviest")
    put("* load on WWL for a 0 and the deepest underdrive for a 1")
    put("*-------------------------------------------------------------------")
    put(f"vwe     we         0  {pulse_line([(window(start)[0], window(start)[3]) for _, _, start in WRITES])}")
    put(f"vwrite  write      0  {pulse_line([(window(start)[1], window(start)[2]) for _, _, start in WRITES])}")
    data_levels = [(0, "0")] + [(start - GAP / 2, "{vdd}" if data else "0") for _, data, start in WRITES]
    put(f"vd      d          0  {level_line(data_levels)}")
    other = [(0, "0")]
    for _, data, start in WRITES:
        other += [(window(start)[0], "0" if data else "{wbl_one}"), (window(start)[3], "0")]
    put(f"vother  wbl_other  0  {level_line(other)}")
    put(f".ic v({SN})={{vdd}}")
    put("")
    put(".control")
    put("set num_threads=1")
    # a long largest step lets the hold pass in few steps; the breakpoints
    # of the sources and the error control set the steps of each write
    put(f"tran 10p {stop:g}n 0 {HOLD / 100:g}n")
    put("meas tran supply find v(vdd) at=1n")
    for name, data, start in WRITES:
        if name not in MEASURED:
            continue
        rises = window(start)[1]
        put("")
        put(f"* {name}: write of {data} from {start:g} ns")
        put(f"meas tran edge_{name} when v(wwl)={{vdd/2}} fall=1 td={rises:g}n")
        put(f"meas tran start_{name} find v({SN}) at={rises:g}n")
        put(f"let settle_time_{name} = edge_{name} + {SETTLE:g}n")
        put(f"meas tran settled_{name} find v({SN}) at=$&settle_time_{name}")
        put(f"meas tran low_{name} min v(wwl) from={rises:g}n to={window(start)[2]:g}n")
        put(f"let target_{name} = start_{name} + 0.9 * (settled_{name} - start_{name})")
        sense = "rise" if data else "fall"
        put(f"meas tran cross_{name} when v({SN})=$&target_{name} {sense}=1 td={rises:g}n")
        put(f"let t_{name}_ns = (cross_{name} - edge_{name}) * 1e9")
        put(f"let depth_{name}_v = -low_{name}")
        for figure in (f"t_{name}_ns", f"start_{name}", f"settled_{name}", f"depth_{name}_v"):
            put(f'echo "{figure} = $&{figure}"')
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
