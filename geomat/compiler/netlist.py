# ------------------------------------------------------------------
# netlist.py   schematic SPICE of the cells and arrays
# ------------------------------------------------------------------

from ..cells import bitcell

BANNER = "* {name}: schematic written by geomat.compiler.netlist for {kit}; do not edit\n"


def size(kit, microns):
    """A device size as the kit's models take it."""
    return f"{microns:g}" if kit.name == "sky130" else f"{microns:g}u"


def mos(kit, name, kind, drain, gate, source, body, width, length):
    device = kit.devices[kind]
    extra = " ng=1" if kit.name == "sg13g2" else ""
    width_key, length_key = ("W", "L") if kit.name == "sky130" else ("w", "l")
    return (f"X{name} {drain} {gate} {source} {body} {device.model} "
            f"{width_key}={size(kit, width)} {length_key}={size(kit, length)}{extra}")


# ------------------------------------------------------------------
# bitcell
# ------------------------------------------------------------------

def bitcell_subcircuit(kit, sizes):
    return "\n".join([
        f".subckt {bitcell.NAME} {' '.join(bitcell.PORTS)}",
        mos(kit, "PW", "pmos", "SN", "WWL", "WBL", "VDD", sizes.write_width, sizes.write_length),
        mos(kit, "NR", "nmos", "RBL", "SN", "RWL", "VSS", sizes.read_width, sizes.read_length),
        ".ends",
    ]) + "\n"


def bitcell_netlist(kit, sizes):
    return BANNER.format(name=bitcell.NAME, kit=kit.name) + "\n" + bitcell_subcircuit(kit, sizes)


# ------------------------------------------------------------------
# bare array
# ------------------------------------------------------------------

def core_ports(rows, columns):
    return ([f"WWL{row}" for row in range(rows)] + [f"WBL{column}" for column in range(columns)]
            + [f"RWL{row}" for row in range(rows)] + [f"RBL{column}" for column in range(columns)] + ["VDD", "VSS"])


def core_netlist(kit, sizes, name, rows, columns):
    """The array as repeated bitcell instances, one line per cell."""
    lines = [BANNER.format(name=name, kit=kit.name), bitcell_subcircuit(kit, sizes),
             f".subckt {name} {' '.join(core_ports(rows, columns))}"]
    for row in range(rows):
        for column in range(columns):
            lines.append(f"Xr{row}c{column} WWL{row} WBL{column} RWL{row} RBL{column} VDD VSS {bitcell.NAME}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def tap_netlist(kit, name):
    """The tie cell: two supply ports and no device."""
    return BANNER.format(name=name, kit=kit.name) + f"\n.subckt {name} VDD VSS\n.ends\n"


# ------------------------------------------------------------------
# primitives
# ------------------------------------------------------------------

def primitive_netlist(kit, name, kind, ports, fingers, width, length):
    """One device line per drawn finger; dummies appear with their gate on the bulk."""
    lines = [BANNER.format(name=name, kit=kit.name), f".subckt {name} {' '.join(ports)}"]
    for index, (left, gate, right) in enumerate(fingers):
        lines.append(mos(kit, f"M{index}", kind, left, gate, right, "B", width, length))
    lines.append(".ends")
    return "\n".join(lines) + "\n"
