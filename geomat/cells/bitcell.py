# ------------------------------------------------------------------
# bitcell.py   2T gain cell, PMOS write and NMOS read
# ------------------------------------------------------------------

import dataclasses

from ..compiler import netlist
from ..kits import KitError
from ..layout.draw import Drawing, pad, stack
from ..layout.part import Part, Port, labelled, names

NAME = "gc2t"


@dataclasses.dataclass(frozen=True)
class Sizes:
    write_width: float
    write_length: float
    read_width: float
    read_length: float

    @classmethod
    def starting(cls, kit):
        return cls(**kit.bitcell)


@dataclasses.dataclass(frozen=True)
class Plan:
    """Where the bitcell's shapes lie, in um from its lower left corner."""
    width: float
    height: float
    nwell_bottom: float
    implant_edge: float
    read_line: tuple
    write_line: tuple
    write_bitline: tuple
    read_bitline: tuple
    ground_strap: tuple
    supply_strap: tuple
    binding_x: str
    binding_y: str

    @property
    def area(self):
        return self.width * self.height


def check_sizes(kit, sizes):
    """Refuse a device size below the kit's minimum, naming the rule."""
    for kind, width, length in (("pmos", sizes.write_width, sizes.write_length),
                                ("nmos", sizes.read_width, sizes.read_length)):
        device = kit.devices[kind]
        if width < device.min_width.value - 1e-9:
            raise KitError(f"{kit.name}: {device.name} W = {width} um is below {device.min_width.value} um "
                           f"({device.min_width.rule})")
        if length < device.min_length.value - 1e-9:
            raise KitError(f"{kit.name}: {device.name} L = {length} um is below {device.min_length.value} um "
                           f"({device.min_length.rule})")
        for value in (width, length):
            if abs(round(value / kit.grid) * kit.grid - value) > 1e-9:
                raise KitError(f"{kit.name}: {device.name} size {value} um is off the {kit.grid} um grid")


# ------------------------------------------------------------------
# geometry
# ------------------------------------------------------------------

def strap_via(kit):
    """Distance from the cell edge to the centre of a via onto a supply strap.

    The straps of mirrored rows merge, so their vias face each other across the edge.
    """
    cut = kit.cut_below(kit.stack["supply"])
    return kit.snap(kit.rule(f"{cut}_space") / 2 + kit.rule(f"{cut}_size") / 2)


def plan(kit, sizes):
    """Coordinates of every feature, from the kit's rules and the sizes."""
    check_sizes(kit, sizes)
    rule, snap = kit.rule, kit.snap
    first, row, column, supply = kit.first, kit.stack["row"], kit.stack["column"], kit.stack["supply"]
    split = first != row
    above_first = kit.cut_below(kit.stack["conductors"][1])
    column_cut = kit.cut_below(column)

    contact = rule("contact_size")
    side, end = rule("diff_contact_enclosure"), rule("diff_contact_enclosure_end")
    poly_side, poly_end = rule("poly_contact_enclosure"), rule("poly_contact_enclosure_end")
    first_end = rule("local_contact_enclosure_end")
    first_space, row_space = rule(f"{first}_space"), rule(f"{row}_space")

    # diffusion outlines
    write_height = max(sizes.write_width, snap(contact + 2 * side))
    read_height = max(sizes.read_width, snap(contact + 2 * side))

    def gate_space(height, width):
        return max(rule("contact_gate_space"), end + rule("poly_diff_space") if height > width else 0)

    write_gap, read_gap = gate_space(write_height, sizes.write_width), gate_space(read_height, sizes.read_width)
    write_reach = max(end + contact + write_gap, rule("diff_extension"))
    read_reach = max(end + contact + read_gap, rule("diff_extension"))

    # pads
    column_pad_first = pad(kit, first, ["contact", above_first])
    column_pad_row = pad(kit, row, [kit.cut_below(row), column_cut] if split
                         else ["contact", column_cut])
    column_line = max(rule(f"{column}_width"), pad(kit, column, [column_cut], area=False)[0])
    line_height = (pad(kit, row, [kit.cut_below(row)], long_axis="x", area=False)[1] if split
                   else max(rule(f"{row}_width"), contact + 2 * rule("local_contact_enclosure")))
    gate_pad_first = pad(kit, first, ["contact", above_first] if split else ["contact"], area=False)
    poly_pad = (snap(contact + 2 * poly_end), snap(contact + 2 * poly_side))

    # x: write device, then read device below it
    margin = rule("diff_space") / 2
    write_left = margin
    write_gate = write_left + write_reach
    x_write_bitline = write_gate - write_gap - contact / 2
    x_write_gate = write_gate + sizes.write_length / 2
    x_storage = write_gate + sizes.write_length + write_gap + contact / 2
    write_right = write_gate + sizes.write_length + write_reach

    pitch = column_line + rule(f"{column}_space")
    read_left = max(margin, rule("implant_ndiff_space"))
    while read_left + read_reach + sizes.read_length + read_gap + contact / 2 - x_write_bitline < pitch - 1e-9:
        read_left = snap(read_left + kit.grid)
    read_gate = read_left + read_reach
    x_word_read = read_gate - read_gap - contact / 2
    x_read_gate = read_gate + sizes.read_length / 2
    x_read_bitline = read_gate + sizes.read_length + read_gap + contact / 2
    read_right = read_gate + sizes.read_length + read_reach

    edges_x = {
        f"diffusion ({kit.rule_name('diff_space')})": max(write_right, read_right) + margin,
        f"{column} ({kit.rule_name(column + '_space')})": x_read_bitline + column_line / 2 + rule(f"{column}_space") / 2,
        f"implant ({kit.rule_name('implant_ndiff_space')})": read_right + rule("implant_ndiff_space"),
        f"poly ({kit.rule_name('poly_space')})": x_storage + poly_pad[0] / 2 + rule("poly_space") / 2,
        f"{row} ({kit.rule_name(row + '_space')})": x_read_bitline + column_pad_row[0] / 2 + row_space / 2,
        f"{first} ({kit.rule_name(first + '_space')})": max(x_storage + rule(f"{first}_width") / 2,
                                                             x_read_bitline + column_pad_first[0] / 2) + first_space / 2,
    }
    width = snap(max(edges_x.values()))
    binding_x = max(edges_x, key=edges_x.get)

    # y: read line, read device, storage contact, write device, write line
    y_read_line = row_space / 2 + line_height / 2
    y_read = max(y_read_line + line_height / 2 + row_space + column_pad_row[1] / 2,
                 margin + read_height / 2,
                 rule("poly_space") / 2 + rule("poly_endcap") + sizes.read_width / 2)
    y_read = snap(y_read)
    read_top = y_read + read_height / 2

    y_storage = max(read_top + rule("poly_contact_diff_space") + contact / 2,
                    y_read + column_pad_first[1] / 2 + first_space + first_end + contact / 2,
                    y_read + column_pad_row[1] / 2 + row_space + first_end + contact / 2 if not split else 0)
    if kit.has("npc"):
        y_storage = max(y_storage, y_read + contact + rule("npc_diff_contact_space") + rule("npc_contact_enclosure"))
    y_storage = snap(y_storage)
    poly_top = y_storage + poly_pad[1] / 2

    nwell_low = read_top + rule("nwell_ndiff_space")
    y_write = max(poly_top + rule("poly_space") + rule("poly_endcap") + sizes.write_width / 2,
                  y_storage + contact / 2 + rule("poly_contact_pdiff_space") + write_height / 2,
                  nwell_low + rule("nwell_pdiff_enclosure") + write_height / 2,
                  y_read + sizes.read_width / 2 + rule("pimplant_ngate_space") + rule("pimplant_pgate_enclosure")
                  + sizes.write_width / 2,
                  read_top + rule("implant_ndiff_space") + rule("implant_diff_enclosure") + write_height / 2)
    if kit.has("npc"):
        y_write = max(y_write, y_storage + contact + rule("npc_contact_enclosure") + rule("npc_diff_contact_space"))
    y_write = snap(y_write)
    write_bottom = y_write - write_height / 2

    row_pads_top = y_write + column_pad_row[1] / 2
    if not split:
        row_pads_top = max(row_pads_top, y_write + contact / 2 + first_end)
    y_write_line = max(y_write + write_height / 2 + rule("poly_contact_pdiff_space") + contact / 2,
                       row_pads_top + row_space + line_height / 2)
    if split:
        y_write_line = max(y_write_line,
                           y_write + column_pad_first[1] / 2 + first_space + gate_pad_first[1] / 2,
                           y_write + contact / 2 + first_end + first_space + gate_pad_first[1] / 2)
    if kit.has("npc"):
        y_write_line = max(y_write_line, y_write + contact + rule("npc_contact_enclosure") + rule("npc_diff_contact_space"))
    y_write_line = snap(y_write_line)

    edges_y = {
        f"{row} ({kit.rule_name(row + '_space')})": y_write_line + line_height / 2 + row_space / 2,
        f"poly ({kit.rule_name('poly_space')})": y_write_line + poly_pad[0] / 2 + rule("poly_space") / 2,
        f"diffusion ({kit.rule_name('diff_space')})": y_write + write_height / 2 + margin,
        f"{first} ({kit.rule_name(first + '_space')})": y_write_line + gate_pad_first[1] / 2 + first_space / 2,
    }
    height = snap(max(edges_y.values()))
    binding_y = max(edges_y, key=edges_y.get)

    nwell_bottom = snap(write_bottom - rule("nwell_pdiff_enclosure"))
    if height - nwell_bottom < rule("nwell_width"):
        nwell_bottom = height - rule("nwell_width")
    if nwell_bottom < nwell_low - 1e-9:
        raise KitError(f"{kit.name}: no room for the n-well edge between the devices ({kit.rule_name('nwell_width')})")

    lowest = max(read_top + rule("implant_ndiff_space"), y_read + sizes.read_width / 2 + rule("pimplant_ngate_space"),
                 rule("implant_width"))
    highest = min(write_bottom - rule("implant_diff_enclosure"), y_write - sizes.write_width / 2
                  - rule("pimplant_pgate_enclosure"), height - rule("implant_width"))
    if lowest > highest + 1e-9:
        raise KitError(f"{kit.name}: no room for the implant edge between the devices")
    implant_edge = snap((lowest + highest) / 2)

    supply_cut = kit.cut_below(supply)
    strap = max(rule(f"{supply}_width"), snap(rule(f"{supply}_area") / width),
                strap_via(kit) + rule(f"{supply_cut}_size") / 2 + rule(f"{supply}_{supply_cut}_enclosure_end"))
    return Plan(
        width=width, height=height, nwell_bottom=nwell_bottom, implant_edge=implant_edge,
        read_line=(y_read_line, line_height), write_line=(y_write_line, line_height),
        write_bitline=(x_write_bitline, column_line), read_bitline=(x_read_bitline, column_line),
        ground_strap=(0.0, strap), supply_strap=(height - strap, height),
        binding_x=binding_x, binding_y=binding_y,
    ), dict(
        contact=contact, side=side, end=end, poly_side=poly_side, poly_end=poly_end,
        write_height=write_height, read_height=read_height, write_gap=write_gap, read_gap=read_gap,
        write_left=write_left, write_right=write_right, write_gate=write_gate,
        read_left=read_left, read_right=read_right, read_gate=read_gate,
        x_write_bitline=x_write_bitline, x_write_gate=x_write_gate, x_storage=x_storage,
        x_word_read=x_word_read, x_read_gate=x_read_gate, x_read_bitline=x_read_bitline,
        y_read=y_read, y_storage=y_storage, y_write=y_write, poly_pad=poly_pad,
    )


# ------------------------------------------------------------------
# drawing
# ------------------------------------------------------------------

def draw(kit, sizes=None, layout=None):
    """The gc2t cell and its plan."""
    sizes = sizes or Sizes.starting(kit)
    shape, at = plan(kit, sizes)
    cell = Drawing(kit, NAME, layout)
    rule = kit.rule
    first, row, column, supply = kit.first, kit.stack["row"], kit.stack["column"], kit.stack["supply"]
    split = first != row
    contact = at["contact"]
    y_read_line, line_height = shape.read_line
    y_write_line = shape.write_line[0]

    # write device in the n-well
    y = at["y_write"]
    cell.rect("diff", at["write_left"], y - sizes.write_width / 2, at["write_right"], y + sizes.write_width / 2)
    if at["write_height"] > sizes.write_width:
        reach = at["end"] + contact + at["end"]
        cell.rect("diff", at["write_left"], y - at["write_height"] / 2, at["write_left"] + reach, y + at["write_height"] / 2)
        cell.rect("diff", at["write_right"] - reach, y - at["write_height"] / 2, at["write_right"], y + at["write_height"] / 2)
    gate = at["write_gate"]
    cell.rect("poly", gate, y - sizes.write_width / 2 - rule("poly_endcap"), gate + sizes.write_length, y_write_line)
    cell.centred("poly", at["x_write_gate"], y_write_line, max(sizes.write_length, at["poly_pad"][1]),
                 at["poly_pad"][0])
    for x in (at["x_write_bitline"], at["x_storage"]):
        cell.centred("contact", x, y, contact, contact)

    # read device on the substrate
    y = at["y_read"]
    cell.rect("diff", at["read_left"], y - sizes.read_width / 2, at["read_right"], y + sizes.read_width / 2)
    if at["read_height"] > sizes.read_width:
        reach = at["end"] + contact + at["end"]
        cell.rect("diff", at["read_left"], y - at["read_height"] / 2, at["read_left"] + reach, y + at["read_height"] / 2)
        cell.rect("diff", at["read_right"] - reach, y - at["read_height"] / 2, at["read_right"], y + at["read_height"] / 2)
    gate = at["read_gate"]
    y_storage = at["y_storage"]
    poly_width, poly_height = at["poly_pad"]
    cell.rect("poly", gate, y - sizes.read_width / 2 - rule("poly_endcap"), gate + sizes.read_length,
              y_storage + poly_height / 2)
    cell.rect("poly", min(gate, at["x_storage"] - poly_width / 2), y_storage - poly_height / 2,
              max(gate + sizes.read_length, at["x_storage"] + poly_width / 2), y_storage + poly_height / 2)
    for x in (at["x_word_read"], at["x_read_bitline"]):
        cell.centred("contact", x, y, contact, contact)

    # storage node strap
    cell.centred("contact", at["x_storage"], y_storage, contact, contact)
    half = max(rule(f"{first}_width"), contact + 2 * rule("local_contact_enclosure")) / 2
    cell.rect(first, at["x_storage"] - half, y_storage - contact / 2 - rule("local_contact_enclosure_end"),
              at["x_storage"] + half, at["y_write"] + contact / 2 + rule("local_contact_enclosure_end"))
    if kit.has("npc"):
        # bands across the cell, so that they merge with the neighbours'
        grow = contact / 2 + rule("npc_contact_enclosure")
        cell.rect("npc", 0, y_storage - grow, shape.width, y_storage + grow)
        cell.rect("npc", 0, y_write_line - grow, shape.width, shape.height)

    # word lines
    for y in (y_read_line, y_write_line):
        cell.rect(row, 0, y - line_height / 2, shape.width, y + line_height / 2)
    cell.centred("contact", at["x_write_gate"], y_write_line, contact, contact)
    if split:
        stack(cell, at["x_write_gate"], y_write_line, first, row, skip=(row,), below="contact")
        below_row = kit.cut_below(row)
        cut = rule(f"{below_row}_size")
        cell.centred(below_row, at["x_word_read"], y_read_line, cut, cut)
        cell.rect(first, at["x_word_read"] - half, y_read_line - cut / 2 - rule(f"local_{below_row}_enclosure_end"),
                  at["x_word_read"] + half, at["y_read"] + contact / 2 + rule("local_contact_enclosure_end"))
    else:
        cell.rect(first, at["x_word_read"] - half, y_read_line,
                  at["x_word_read"] + half, at["y_read"] + contact / 2 + rule("local_contact_enclosure_end"))

    # bit lines
    stack(cell, at["x_write_bitline"], at["y_write"], first, column, skip=(column,), below="contact")
    stack(cell, at["x_read_bitline"], at["y_read"], first, column, skip=(column,), below="contact")
    for x, line in (shape.write_bitline, shape.read_bitline):
        cell.rect(column, x - line / 2, 0, x + line / 2, shape.height)

    # supply straps, joined to the wells in the tap columns
    for bottom, top in (shape.ground_strap, shape.supply_strap):
        cell.rect(supply, 0, bottom, shape.width, top)

    # wells, implants and boundary
    cell.rect("nwell", 0, shape.nwell_bottom, shape.width, shape.height)
    cell.rect(kit.implant("pdiff"), 0, shape.implant_edge, shape.width, shape.height)
    if kit.implant("ndiff"):
        cell.rect(kit.implant("ndiff"), 0, 0, shape.width, shape.implant_edge)
    cell.rect("boundary", 0, 0, shape.width, shape.height)

    return cell, shape


def ports(kit, shape):
    """The six ports in terminal order, each reaching two opposite edges."""
    row, column, supply = kit.stack["row"], kit.stack["column"], kit.stack["supply"]
    across, along = ("left", "right"), ("bottom", "top")
    middle_x, middle_y = shape.width / 2, shape.height / 2
    return (
        Port("WWL", "input", row,    middle_x,                shape.write_line[0],              across),
        Port("WBL", "input", column, shape.write_bitline[0],  middle_y,                         along),
        Port("RWL", "input", row,    middle_x,                shape.read_line[0],               across),
        Port("RBL", "inout", column, shape.read_bitline[0],   middle_y,                         along),
        Port("VDD", "inout", supply, middle_x,                sum(shape.supply_strap) / 2,      across, "power"),
        Port("VSS", "inout", supply, middle_x,                sum(shape.ground_strap) / 2,      across, "ground"),
    )


def part(kit, sizes=None, site=None, layout=None):
    """gc2t with its labels, netlist and row site."""
    sizes = sizes or Sizes.starting(kit)
    cell, shape = draw(kit, sizes, layout)
    terminals = labelled(cell, ports(kit, shape))
    subcircuit = netlist.bitcell(kit, NAME, names(terminals), sizes)
    return Part(NAME, cell, terminals, (subcircuit,), shape.width, shape.height, site, lef=True)
