# ------------------------------------------------------------------
# netlist.py   schematic SPICE of the cells and arrays
# ------------------------------------------------------------------

BANNER = "* {name}: schematic written by geomat.compiler.netlist for {kit}; do not edit\n"
LEVEL_PARAMETERS = {"write_one": "wbl_one", "bitline_idle": "wbl_idle"}


def size(kit, microns):
    """A device size as the kit's models take it."""
    return f"{microns:g}{kit.netlist['unit']}"


def mos(kit, name, kind, drain, gate, source, body, width, length):
    device, words = kit.devices[kind], kit.netlist
    extra = f" {words['extra']}" if words["extra"] else ""
    return (f"X{name} {drain} {gate} {source} {body} {device.model} "
            f"{words['width']}={size(kit, width)} {words['length']}={size(kit, length)}{extra}")


def subcircuit(name, terminals, lines):
    """One subcircuit definition, closed by .ends."""
    return "\n".join([f".subckt {name} {' '.join(terminals)}", *lines, ".ends"]) + "\n"


def document(kit, name, subcircuits):
    """The SPICE file of a part: its banner, then its subcircuits, children first."""
    return BANNER.format(name=name, kit=kit.name) + "\n" + "\n".join(dict.fromkeys(subcircuits))


def levels(kit):
    """The bitcell's operating levels as the parameters that the benches read."""
    values = " ".join(f"{LEVEL_PARAMETERS[key]}={value:g}" for key, value in kit.levels.items())
    return (f"* levels: operating levels of gc2t written by geomat.compiler.netlist for {kit.name}; do not edit\n"
            f".param {values}\n")


# ------------------------------------------------------------------
# bitcell and array
# ------------------------------------------------------------------

def bitcell(kit, name, terminals, sizes):
    """PW from WBL to SN in the n-well, NR from RBL to RWL on the substrate."""
    return subcircuit(name, terminals, [
        mos(kit, "PW", "pmos", "SN", "WWL", "WBL", "VDD", sizes.write_width, sizes.write_length),
        mos(kit, "NR", "nmos", "RBL", "SN", "RWL", "VSS", sizes.read_width, sizes.read_length),
    ])


def array(name, terminals, cell, places):
    """Repeated instances of cell, one line each; places are (instance, {cell terminal: net})."""
    lines = [f"X{instance} {' '.join(nets[terminal] for terminal in cell.terminals)} {cell.name}"
             for instance, nets in places]
    return subcircuit(name, terminals, lines)


# ------------------------------------------------------------------
# primitives
# ------------------------------------------------------------------

def primitive(kit, name, kind, terminals, fingers, width, length):
    """One device line per drawn finger; dummies appear with their gate on the bulk."""
    lines = [mos(kit, f"M{index}", kind, left, gate, right, "B", width, length)
             for index, (left, gate, right) in enumerate(fingers)]
    return subcircuit(name, terminals, lines)
