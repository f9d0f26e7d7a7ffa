# ------------------------------------------------------------------
# tap.py   well and substrate tie, one bitcell row high
# ------------------------------------------------------------------

from ..kits import KitError
from ..layout.draw import Drawing, stack, stack_pads
from .bitcell import strap_via

NAME = "gc_tap"


def draw(kit, row, layout=None):
    """A tie cell of the bitcell's height, the same from either side.

    It joins the n-well and the substrate to the supply straps, and carries the
    word lines through to the row drivers.
    """
    cell = Drawing(kit, NAME, layout)
    rule, snap = kit.rule, kit.snap
    first, row_layer, column, supply = (kit.stack["conductors"][0], kit.stack["row"], kit.stack["column"],
                                        kit.stack["supply"])
    contact = rule("contact_size")
    side = rule("diff_contact_enclosure")
    margin = rule("diff_space") / 2
    tap_width = max(contact + 2 * side, rule("diff_width"))
    pads = stack_pads(kit, first, column, long_axis="x", below="contact") + stack_pads(kit, column, supply)
    row_pad = dict(pads)[row_layer]

    # x: a strip of p+ implant at each side where the kit draws no n+ implant
    strip = 0.0 if kit.has("nimplant") else max(rule("implant_diff_enclosure") - margin, rule("implant_width"))
    edge = max(margin, rule("nwell_ntap_enclosure"), strip + rule("implant_tap_space") if strip else 0)
    widths = [2 * edge + tap_width] + [size[0] + rule(f"{conductor}_space") for conductor, size in pads]
    width = 2 * snap(max(widths) / 2)
    x = width / 2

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
    cell.rect("nwell", 0, row.nwell_bottom, width, row.height)

    # substrate tie
    y_ptap, low, high = place(margin, min(row.nwell_bottom - rule("nwell_ptap_space"), split - rule("implant_diff_enclosure")),
                              line_high, row.height, "substrate")
    cell.rect("tap", x - tap_width / 2, low, x + tap_width / 2, high)
    cell.centred("contact", x, y_ptap, contact, contact)

    # implants; the strips keep the bitcell's p+ implant around its write device
    cell.rect("pimplant", 0, 0, width, split)
    if kit.has("nimplant"):
        cell.rect("nimplant", 0, split, width, row.height)
    elif strip:
        cell.rect("pimplant", 0, split, strip, row.height)
        cell.rect("pimplant", width - strip, split, width, row.height)

    # via stacks up to the supply straps
    inset = strap_via(kit)
    line = max(size[0] for conductor, size in pads if conductor == column)
    for y, strap, y_strap in ((y_ntap, row.supply_strap, row.height - inset), (y_ptap, row.ground_strap, inset)):
        stack(cell, x, y, first, column, long_axis="x", below="contact", skip=(column,))
        stack(cell, x, y_strap, column, supply, skip=(column, supply))
        edge = row.height if y_strap > y else 0
        cell.rect(column, x - line / 2, min(y - line / 2, edge), x + line / 2, max(y + line / 2, edge))
        cell.rect(supply, 0, strap[0], width, strap[1])

    # word lines carried through
    for y, thickness in (row.read_line, row.write_line):
        cell.rect(row_layer, 0, y - thickness / 2, width, y + thickness / 2)

    cell.rect("boundary", 0, 0, width, row.height)
    cell.label(supply, "VDD", x, sum(row.supply_strap) / 2)
    cell.label(supply, "VSS", x, sum(row.ground_strap) / 2)
    return cell, width
