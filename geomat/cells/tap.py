# ------------------------------------------------------------------
# tap.py   well and substrate tie, one bitcell row high
# ------------------------------------------------------------------

from ..compiler import netlist
from ..kits import KitError
from ..layout.draw import Drawing, stack, stack_pads
from ..layout.part import Part, Port, labelled, names
from . import bitcell

NAME = "gc_tap"


def _pads(kit):
    return (stack_pads(kit, kit.first, kit.stack["column"], long_axis="x", below="contact")
            + stack_pads(kit, kit.stack["column"], kit.stack["supply"]))


def _strip(kit):
    """Width of a p+ strip at each side, where the kit draws no implant for an n-well tie."""
    if kit.implant("ntap"):
        return 0.0
    return max(kit.rule("implant_diff_enclosure") - kit.rule("diff_space") / 2, kit.rule("implant_width"))


def _tie_width(kit):
    return max(kit.rule("contact_size") + 2 * kit.rule("diff_contact_enclosure"), kit.rule("diff_width"))


def width(kit):
    """The tie cell's width, from the tie, the p+ strips and the via pads it holds."""
    rule = kit.rule
    strip = _strip(kit)
    edge = max(rule("diff_space") / 2, rule("nwell_ntap_enclosure"), strip + rule("implant_tap_space") if strip else 0)
    widths = [2 * edge + _tie_width(kit)] + [size[0] + rule(f"{conductor}_space") for conductor, size in _pads(kit)]
    return 2 * kit.snap(max(widths) / 2)


def draw(kit, row, layout=None):
    """A tie cell of the bitcell's height, the same from either side.

    It joins the n-well and the substrate to the supply straps, and carries the
    word lines through to the row drivers.
    """
    cell = Drawing(kit, NAME, layout)
    rule, snap = kit.rule, kit.snap
    first, row_layer, column, supply = kit.first, kit.stack["row"], kit.stack["column"], kit.stack["supply"]
    contact = rule("contact_size")
    side = rule("diff_contact_enclosure")
    margin = rule("diff_space") / 2
    tap_width = _tie_width(kit)
    pads = _pads(kit)
    row_pad = dict(pads)[row_layer]
    strip = _strip(kit)
    width_um = width(kit)
    x = width_um / 2

    # y: implant edge a full implant width above the bitcell's, so that the two join
    split = snap(row.implant_edge + rule("implant_width"))
    enclosed = contact / 2 + max(side, rule("tap_contact_enclosure_end"))
    line_low = row.write_line[0] - row.write_line[1] / 2 - rule(f"{row_layer}_space") - row_pad[1] / 2
    line_high = row.read_line[0] + row.read_line[1] / 2 + rule(f"{row_layer}_space") + row_pad[1] / 2

    def place(low, high, lower_bound, upper_bound, what):
        lower, upper = max(low + enclosed, lower_bound), min(high - enclosed, upper_bound)
        if lower > upper + 1e-9:
            raise KitError(f"{kit.name}: no room for the {what} tie in the tap cell")
        return snap((lower + upper) / 2), low, high

    # n-well tie
    y_ntap, low, high = place(max(row.nwell_bottom + rule("nwell_ntap_enclosure"), split + rule("implant_tap_space")),
                              row.height - max(margin, rule("nwell_ntap_enclosure")), 0, line_low, "n-well")
    cell.rect("tap", x - tap_width / 2, low, x + tap_width / 2, high)
    cell.centred("contact", x, y_ntap, contact, contact)
    cell.rect("nwell", 0, row.nwell_bottom, width_um, row.height)

    # substrate tie
    y_ptap, low, high = place(margin, min(row.nwell_bottom - rule("nwell_ptap_space"), split - rule("implant_diff_enclosure")),
                              line_high, row.height, "substrate")
    cell.rect("tap", x - tap_width / 2, low, x + tap_width / 2, high)
    cell.centred("contact", x, y_ptap, contact, contact)

    # implants; the strips keep the bitcell's p+ implant around its write device
    cell.rect(kit.implant("ptap"), 0, 0, width_um, split)
    if kit.implant("ntap"):
        cell.rect(kit.implant("ntap"), 0, split, width_um, row.height)
    elif strip:
        cell.rect(kit.implant("pdiff"), 0, split, strip, row.height)
        cell.rect(kit.implant("pdiff"), width_um - strip, split, width_um, row.height)

    # via stacks up to the supply straps
    inset = bitcell.strap_via(kit)
    line = max(size[0] for conductor, size in pads if conductor == column)
    for y, strap, y_strap in ((y_ntap, row.supply_strap, row.height - inset), (y_ptap, row.ground_strap, inset)):
        stack(cell, x, y, first, column, long_axis="x", below="contact", skip=(column,))
        stack(cell, x, y_strap, column, supply, skip=(column, supply))
        edge = row.height if y_strap > y else 0
        cell.rect(column, x - line / 2, min(y - line / 2, edge), x + line / 2, max(y + line / 2, edge))
        cell.rect(supply, 0, strap[0], width_um, strap[1])

    # word lines carried through
    for y, thickness in (row.read_line, row.write_line):
        cell.rect(row_layer, 0, y - thickness / 2, width_um, y + thickness / 2)

    cell.rect("boundary", 0, 0, width_um, row.height)
    return cell, width_um


def ports(kit, row, width_um):
    supply, across = kit.stack["supply"], ("left", "right")
    return (Port("VDD", "inout", supply, width_um / 2, sum(row.supply_strap) / 2, across, "power"),
            Port("VSS", "inout", supply, width_um / 2, sum(row.ground_strap) / 2, across, "ground"))


def part(kit, sizes=None, site=None, layout=None):
    """gc_tap for the bitcell of these sizes, with no device in its netlist."""
    row, _ = bitcell.plan(kit, sizes or bitcell.Sizes.starting(kit))
    cell, width_um = draw(kit, row, layout)
    terminals = labelled(cell, ports(kit, row, width_um))
    subcircuit = netlist.subcircuit(NAME, names(terminals), [])
    return Part(NAME, cell, terminals, (subcircuit,), width_um, row.height, site, lef=True)
