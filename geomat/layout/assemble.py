# ------------------------------------------------------------------
# assemble.py   children in a row, joined in a channel above
# ------------------------------------------------------------------

import dataclasses

import klayout.db as db

from ..compiler import netlist
from .draw import Drawing, nm, pad
from .mos import ring_width
from .part import Part, Port, labelled, names

UP, DOWN, ACROSS, INNER = "up", "down", "across", "inner"
DOWN_SPACING = 4


@dataclasses.dataclass(frozen=True)
class Child:
    """A placed part: its instance name and the parent net of each terminal."""
    name: str
    part: Part
    nets: dict


@dataclasses.dataclass(frozen=True)
class Terminal:
    """A port of the assembled cell and where it is brought out."""
    name: str
    direction: str
    way: str = INNER
    use: str = "signal"


@dataclasses.dataclass(frozen=True)
class Pin:
    """A point of a net from which a third-metal stub may run straight up."""
    net: str
    x: float
    y: float


class AssemblyError(ValueError):
    """Children or nets that the channel cannot join."""


# ------------------------------------------------------------------
# dimensions
# ------------------------------------------------------------------

def widths(kit):
    """(track width, stub width, via2 half plus end enclosures on metal2 and metal3)."""
    track = max(kit.rule("metal2_width"), pad(kit, "metal2", ["via2"], area=False)[0])
    stub = max(kit.rule("metal3_width"), pad(kit, "metal3", ["via2"], area=False)[0])
    half = kit.rule("via2_size") / 2
    return track, stub, half + kit.rule("metal2_via2_enclosure_end"), half + kit.rule("metal3_via2_enclosure_end")


def gap(kit):
    """Space between neighbouring children, wide enough for two n-wells."""
    return kit.snap(max(kit.rule("nwell_space"), kit.rule("implant_space") + 2 * kit.rule("implant_diff_enclosure")))


# ------------------------------------------------------------------
# pins of a child
# ------------------------------------------------------------------

def block_pins(drawing, part, origin):
    """Pins of a primitive block: its connectors, and a riser on the top of its ring."""
    kit = drawing.kit
    x0, y0 = origin
    track, stub, _, end3 = widths(kit)
    pins, connectors = [], []
    for port in part.ports:
        if port.layer == kit.stack["conductors"][-1]:
            pins.append(Pin(port.name, x0 + port.x, y0 + port.y))
            connectors.append(port.x)
    ring = next((port for port in part.ports if port.layer == "metal1"), None)
    if ring is None:
        return pins
    dbu = part.drawing.layout.dbu
    outer = part.drawing.cell.bbox_per_layer(part.drawing.index("tap"))
    band = ring_width(kit)

    # the riser stands right of every connector or on a corner of the ring,
    # where no stub of the rows comes near its pad on the first metal
    clear = stub + kit.rule("metal3_space")
    lowest, highest = outer.left * dbu + band / 2, outer.right * dbu - band / 2
    places = [kit.snap(max(connectors, default=outer.left * dbu) + clear), highest, lowest]
    places = [max(place, lowest) for place in places if place <= highest
              and all(abs(place - connector) >= clear - 1e-9 for connector in connectors)]
    if not places:
        raise AssemblyError(f"{part.name}: no room on the ring for the riser of {ring.name}")
    x = places[0]
    axis = "y" if x in (lowest, highest) else "x"
    riser = pad(kit, "metal2", ["via1", "via2"], long_axis=axis)
    y = outer.top * dbu - band / 2
    x, y = x0 + x, y0 + y
    for cut in ("via1", "via2"):
        size = kit.rule(f"{cut}_size")
        drawing.centred(cut, x, y, size, size)
    # a pad near a side of the ring is carried onto it, so that no notch opens
    width, height = pad(kit, "metal1", ["via1"], long_axis=axis)
    space, left, right = kit.rule("metal1_space"), x - width / 2, x + width / 2
    if right > x0 + outer.right * dbu - band - space:
        right = max(right, x0 + outer.right * dbu)
    if left < x0 + outer.left * dbu + band + space:
        left = min(left, x0 + outer.left * dbu)
    drawing.rect("metal1", left, y - height / 2, right, y + height / 2)
    drawing.centred("metal2", x, y, *riser)
    pins.append(Pin(ring.name, x, y))
    return pins


def cell_pins(part, origin):
    """Pins of an assembled child: its ports brought out at the top edge."""
    return [Pin(port.name, origin[0] + port.x, origin[1] + port.y) for port in part.ports
            if "top" in port.edges and not port.horizontal]


# ------------------------------------------------------------------
# assembly
# ------------------------------------------------------------------

def assemble(kit, name, children, terminals, layout=None, over=None, first=(), spacing=1):
    """Children side by side, each net on one second-metal track above them.

    Every terminal of the cell is labelled. An up terminal runs on the third
    metal to the top edge, a down terminal to the bottom edge, and an across
    terminal's track reaches both side edges. The child over, when given,
    sits above the channel at the right: its ports that reach its bottom edge
    come down into the channel, and its ports that run from side to side are
    carried on their own layer to both edges of the cell. The nets in first
    take the lowest tracks in their order. The tracks stand spacing times
    the second-metal space apart.
    """
    top = Drawing(kit, name, layout)
    track, stub, end2, end3 = widths(kit)
    space2, space3 = kit.rule("metal2_space"), kit.rule("metal3_space")
    pitch2, pitch3 = track + spacing * space2, stub + space3
    by_name = {terminal.name: terminal for terminal in terminals}

    # strip for the terminals brought down to the bottom edge; their stubs
    # run the height of the children side by side, so they stand well apart
    down = [terminal.name for terminal in terminals if terminal.way == DOWN]
    spacing = DOWN_SPACING * pitch3
    x = kit.snap(len(down) * spacing + (gap(kit) if down else 0))

    # children left to right
    pins = []
    for child in children:
        missing = [terminal for terminal in child.part.terminals if terminal not in child.nets]
        if missing:
            raise AssemblyError(f"{name}: {child.name} leaves {', '.join(missing)} unconnected")
        box = child.part.drawing.cell.bbox()
        dbu = child.part.drawing.layout.dbu
        origin = (x - box.left * dbu, -box.bottom * dbu)
        top.place(child.part.drawing.cell, *origin)
        assembled = any("top" in port.edges for port in child.part.ports)
        found = cell_pins(child.part, origin) if assembled else block_pins(top, child.part, origin)
        pins += [Pin(child.nets[pin.net], pin.x, pin.y) for pin in found]
        x += box.width() * dbu + gap(kit)
    children_top = top.cell.bbox().top * top.layout.dbu if children else 0.0

    # strip for the terminals brought up to the top edge, then the child over
    right = x - gap(kit) + space3
    upward = [terminal.name for terminal in terminals if terminal.way == UP]
    width = kit.snap(right + len(upward) * pitch3 + space3)
    above, sides = [], []
    if over is not None:
        x_over = width
        width = kit.snap(width + over.part.width + space3)
        for port in over.part.ports:
            if "bottom" in port.edges:
                above.append((over.nets[port.name], x_over + port.x))
            elif port.horizontal:
                sides.append(port)
        drops = spread(name, sorted(above, key=lambda item: item[1]), pitch3, kit.rule("metal2_space") + track)
        above = [(net, x_new) for net, _, x_new in drops]

    # tracks, one a net, in order of first use; a net inside one block needs none
    found = [pin.net for pin in pins] + [net for net, _ in above]
    pins = [pin for pin in pins if found.count(pin.net) > 1 or pin.net in by_name]
    nets = list(dict.fromkeys([pin.net for pin in pins] + [net for net, _ in above]
                              + [terminal.name for terminal in terminals]))

    # the tracks listed in first lead in their order, so that a supply can
    # run between two sensitive nets; of the rest, every other net first,
    # so that nets used one after the other, as the stages of a chain are,
    # do not run side by side
    missing = [net for net in first if net not in nets]
    if missing:
        raise AssemblyError(f"{name}: the leading tracks {', '.join(missing)} are no nets of the cell")
    rest = [net for net in nets if net not in first]
    nets = list(first) + rest[0::2] + rest[1::2]
    bottom = kit.snap(children_top + space3 + end3)
    y_of = {net: bottom + (index + 0.5) * pitch2 for index, net in enumerate(nets)}
    channel_top = kit.snap(bottom + len(nets) * pitch2)
    height = channel_top + space2
    if over is not None:
        landing = pad(kit, kit.stack["column"], ["via2"])
        y_via = kit.snap(channel_top + space2 + max(end2, landing[1] / 2))
        y_over = kit.snap(y_via + max(end3 + space3, landing[1] / 2 + space2))
        height = y_over + over.part.height

    # stubs on the third metal
    stubs = [(pin.net, pin.x, pin.y - end3, y_of[pin.net] + end3) for pin in pins]
    stubs += [(net, x_pin, y_of[net] - end3, y_via + end3) for net, x_pin in above]
    for index, net in enumerate(down):
        stubs.append((net, (index + 0.5) * spacing, 0.0, y_of[net] + end3))
    shortest = kit.snap(kit.rule("metal3_area") / stub)
    for index, net in enumerate(upward):
        stubs.append((net, right + (index + 0.5) * pitch3, min(y_of[net] - end3, height - shortest), height))
    check_stubs(name, stubs, pitch3, space3)
    spans = {net: [] for net in nets}
    via = kit.rule("via2_size")
    for net, x_stub, low, high in stubs:
        top.rect(kit.stack["conductors"][-1], x_stub - stub / 2, low, x_stub + stub / 2, high)
        top.centred("via2", x_stub, y_of[net], via, via)
        spans[net].append(x_stub)

    # tracks on the second metal
    for net in nets:
        xs = spans[net]
        if by_name.get(net, Terminal(net, "inout")).way == ACROSS:
            left_end, right_end = 0.0, width
        elif xs:
            left_end, right_end = min(xs) - end2, max(xs) + end2
        else:
            raise AssemblyError(f"{name}: net {net} reaches no pin")
        grow = max(0.0, kit.rule("metal2_area") / track - (right_end - left_end)) / 2
        top.rect("metal2", left_end - grow, y_of[net] - track / 2, right_end + grow, y_of[net] + track / 2)

    # the child over, its bottom lines down to the channel and its rows across
    if over is not None:
        top.place(over.part.drawing.cell, x_over, y_over)
        column = kit.stack["column"]
        line = kit.rule(f"{column}_width")
        for net, x_line, x_pin in drops:
            top.rect(column, x_line - line / 2, y_via, x_line + line / 2, y_over + line)
            top.rect(column, min(x_line, x_pin) - line / 2, y_via - line / 2, max(x_line, x_pin) + line / 2,
                     y_via + line / 2)
            top.centred(column, x_pin, y_via, *landing)
            top.centred("via2", x_pin, y_via, via, via)
        for port in sides:
            low, high = line_of(over.part, port)
            top.rect(port.layer, 0, y_over + low, width, y_over + high)

    top.rect("boundary", 0, 0, width, height)

    # ports
    ports = []
    for terminal in terminals:
        y = y_of[terminal.name]
        if terminal.way == ACROSS:
            port = Port(terminal.name, terminal.direction, "metal2", track, y, ("left", "right"), terminal.use)
        elif terminal.way in (UP, DOWN):
            x_stub, low, high = next((x_stub, low, high) for net, x_stub, low, high in reversed(stubs)
                                     if net == terminal.name)
            edge, y_label = ("top", high - stub) if terminal.way == UP else ("bottom", low + stub)
            port = Port(terminal.name, terminal.direction, kit.stack["conductors"][-1], x_stub, y_label, (edge,),
                        terminal.use)
        else:
            port = Port(terminal.name, terminal.direction, "metal2", spans[terminal.name][0], y, (), terminal.use)
        ports.append(port)
    for port in sides:
        ports.append(Port(over.nets[port.name], "input", port.layer, space3, y_over + port.y, ("left", "right")))
    labelled(top, ports)

    lines = [f"X{child.name} {' '.join(child.nets[terminal] for terminal in child.part.terminals)} {child.part.name}"
             for child in children + ([over] if over else [])]
    own = netlist.subcircuit(name, names(ports), lines)
    subcircuits = tuple(text for child in children + ([over] if over else []) for text in child.part.netlist)
    return Part(name, top, tuple(ports), subcircuits + (own,), width, height, lef=True), y_of


def line_of(part, port):
    """(bottom, top) of the side-to-side line under a port's label."""
    index = part.drawing.index(port.layer)
    dbu = part.drawing.layout.dbu
    x, y = nm(port.x), nm(port.y)
    for shape in part.drawing.cell.begin_shapes_rec_touching(index, db.Box(x - 1, y - 1, x + 1, y + 1)):
        box = shape.shape().bbox().transformed(shape.trans())
        if box.contains(db.Point(x, y)):
            return box.bottom * dbu, box.top * dbu
    raise AssemblyError(f"{part.name}: no {port.layer} line under the label of {port.name}")


def spread(name, lines, pitch, clearance):
    """[(net, x, landing x)] of lines coming down, each landing moved right until the stubs clear.

    A landing moved right may not pass the next line down, so that the jogs
    never cross another line.
    """
    found = []
    for index, (net, x) in enumerate(lines):
        landing = max(x, found[-1][2] + pitch) if found else x
        if index + 1 < len(lines) and landing + clearance > lines[index + 1][1]:
            raise AssemblyError(f"{name}: the landing of {net} at x = {landing:.3f} would cross "
                                f"{lines[index + 1][0]}")
        found.append((net, x, landing))
    return found


def check_stubs(name, stubs, pitch, space=0.0):
    """Refuse two stubs of different nets that would touch, or come closer than space end to end."""
    for index, (net, x, low, high) in enumerate(stubs):
        for other, x_other, low_other, high_other in stubs[index + 1:]:
            if net == other or abs(x - x_other) >= pitch - 1e-6:
                continue
            if low < high_other + space + 1e-9 and low_other < high + space + 1e-9:
                raise AssemblyError(f"{name}: the stubs of {net} and {other} at x = {x:.3f} and {x_other:.3f} "
                                    f"would touch")

