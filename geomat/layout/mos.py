# ------------------------------------------------------------------
# mos.py   finger rows, their routing tracks and guard rings
# ------------------------------------------------------------------

import dataclasses

from ..kits import KitError
from .draw import pad, stack
from .part import Port

DUMMY = None


@dataclasses.dataclass(frozen=True)
class Row:
    """Gate nets of the fingers, and the nets of the diffusions between them.

    A gate net of DUMMY marks a dummy finger, tied to the guard ring with its
    outer diffusion. A row whose gates are all DUMMY is a dummy row. With both
    set, each gate is contacted below the diffusion too.
    """
    gates: tuple
    diffusions: tuple
    both: bool = False

    def __post_init__(self):
        if len(self.diffusions) != len(self.gates) + 1:
            raise ValueError(f"a row of {len(self.gates)} fingers needs {len(self.gates) + 1} diffusion nets")

    @property
    def dummy(self):
        return all(gate is DUMMY for gate in self.gates)


# ------------------------------------------------------------------
# dimensions
# ------------------------------------------------------------------

class Sizes:
    """Pitches and pads of one device kind at one finger size."""

    def __init__(self, kit, kind, width, length, both=False):
        rule, snap = kit.rule, kit.snap
        self.kit, self.width, self.length = kit, width, length
        self.first = kit.first
        self.split = kit.local
        self.contact = contact = rule("contact_size")
        side, self.end = rule("diff_contact_enclosure"), rule("diff_contact_enclosure_end")
        if width < contact + 2 * side - 1e-9:
            raise KitError(f"{kit.name}: a finger of {width} um is narrower than a contact and its enclosure "
                           f"({kit.rule_name('diff_contact_enclosure')})")
        self.gap = rule("contact_gate_space")
        self.local = max(rule("local_width"), contact + 2 * rule("local_contact_enclosure"))
        self.local_end = rule("local_contact_enclosure_end")
        self.count = max(1, int((width - 2 * side + rule("contact_space")) // (contact + rule("contact_space")) + 1e-9))
        self.span = self.count * contact + (self.count - 1) * rule("contact_space")
        self.poly_pad = (max(length, contact + 2 * rule("poly_contact_enclosure")),
                         contact + 2 * rule("poly_contact_enclosure_end"))
        below = kit.cut_below("metal1")
        self.stub = pad(kit, "metal1", [below, "via1"], area=False)[0]
        self.gate_pad = pad(kit, self.first, ["contact", below] if self.split else ["contact"], area=False)
        self.cover = rule(f"{below}_size") / 2 + (rule(f"metal1_{below}_enclosure_end") if self.split
                                                  else rule("local_contact_enclosure_end"))
        self.track = max(rule("metal2_width"), pad(kit, "metal2", ["via1", "via2"], area=False)[0])
        self.connector = max(rule("metal3_width"), pad(kit, "metal3", ["via2"], area=False)[0])
        # with gate stubs below too, they run between the source and drain stubs
        self.pitch = snap(max(length + 2 * self.gap + contact,
                              self.poly_pad[0] + rule("poly_space"),
                              self.local + rule("local_space"),
                              (2 if both else 1) * (self.stub + rule("metal1_space"))))
        # the outer stubs keep clear of the lower gate stubs beside them
        self.edge = snap(max(self.gap, self.stub + rule("metal1_space") - length / 2 - contact / 2)) if both else self.gap
        self.reach = max(self.end + contact + self.edge, rule("diff_extension"))

        # gate contact row above the diffusion
        strip_top = width / 2 + self.span / 2 + self.local_end
        space = rule("poly_contact_pdiff_space" if kind == "pmos" else "poly_contact_diff_space")
        gate = max(width + space + contact / 2,
                   strip_top + rule("local_space") + self.local_end + contact / 2)
        if kit.has("npc"):
            gate = max(gate, width / 2 + self.span / 2 + rule("npc_diff_contact_space")
                       + rule("npc_contact_enclosure") + contact / 2)
        self.gate_y = snap(gate)
        self.strip = (width / 2 - self.span / 2 - self.local_end, strip_top)
        self.lowest_contact = width / 2 - self.span / 2 + contact / 2

    def diffusion_length(self, fingers):
        return 2 * self.reach + fingers * self.length + (fingers - 1) * (self.pitch - self.length)

    def gate_x(self, index):
        """Left edge of gate index."""
        return self.reach + index * self.pitch

    def columns(self, x0, fingers):
        """Centres of the contact columns of a row of fingers from x0: the two ends and between every two gates."""
        contact = self.contact
        return ([x0 + self.reach - self.edge - contact / 2]
                + [x0 + self.gate_x(index) - (self.pitch - self.length) / 2 for index in range(1, fingers)]
                + [x0 + self.gate_x(fingers - 1) + self.length + self.edge + contact / 2])


# ------------------------------------------------------------------
# one row
# ------------------------------------------------------------------

def _tracks(row, below):
    """Nets that need a track, in order of first use."""
    seen = []
    nets = (row.diffusions + (row.gates if row.both else ())) if below else row.gates
    for position, net in enumerate(nets):
        if net is DUMMY or net in seen:
            continue
        if below and _outer_dummy(row, position):
            continue
        seen.append(net)
    return seen


def _outer_dummy(row, position):
    """Whether this diffusion is the outer side of an end dummy."""
    return (position == 0 and row.gates[0] is DUMMY) or (position == len(row.gates) and row.gates[-1] is DUMMY)


def draw_row(drawing, sizes, row, x0, y0, ties):
    """One finger row, its tracks below and above, from (x0, y0) upwards.

    Returns the fingers [(left net, gate net, right net)] and the vias of each
    track {(net, y): [x]}. ties collects the local-layer straps that the guard
    ring must reach, and a dummy row's plate goes there too.
    """
    kit, rule = drawing.kit, drawing.kit.rule
    first, contact = sizes.first, sizes.contact
    fingers = len(row.gates)
    pitch2 = sizes.track + rule("metal2_space")
    below, above = _tracks(row, True), _tracks(row, False)
    under = sizes.gate_y - sizes.width + sizes.poly_pad[1] / 2 if row.both else rule("poly_endcap")
    # via pads on the first metal may reach past the lowest track
    margin = 0 if row.dummy else max(0.0, rule("via1_size") / 2 + rule("metal1_via1_enclosure_end") - sizes.track / 2)
    base = y0 + margin + (0 if row.dummy else len(below) * pitch2) + under
    levels = (base + sizes.gate_y, base + sizes.width - sizes.gate_y) if row.both else (base + sizes.gate_y,)
    length = sizes.diffusion_length(fingers)

    # diffusion and gates
    drawing.rect("diff", x0, base, x0 + length, base + sizes.width)
    for index in range(fingers):
        left = x0 + sizes.gate_x(index)
        drawing.rect("poly", left, min(base - rule("poly_endcap"), levels[-1]), left + sizes.length, base + sizes.gate_y)
        for level in levels:
            drawing.centred("poly", left + sizes.length / 2, level, *sizes.poly_pad)
            drawing.centred("contact", left + sizes.length / 2, level, contact, contact)
    if kit.has("npc"):
        grow = contact / 2 + rule("npc_contact_enclosure")
        for level in levels:
            drawing.rect("npc", x0 + sizes.gate_x(0) + sizes.length / 2 - grow, level - grow,
                         x0 + sizes.gate_x(fingers - 1) + sizes.length / 2 + grow, level + grow)

    # diffusion contacts and their local strips
    columns = sizes.columns(x0, fingers)
    for x in columns:
        for step in range(sizes.count):
            y = base + sizes.lowest_contact + step * (contact + rule("contact_space"))
            drawing.centred("contact", x, y, contact, contact)
        drawing.rect(first, x - sizes.local / 2, base + sizes.strip[0], x + sizes.local / 2, base + sizes.strip[1])

    if row.dummy:
        # one plate ties every gate and diffusion of the row to the ring
        ties.append((None, base + sizes.strip[0], base + sizes.gate_y + contact / 2 + sizes.local_end, None))
        return [], {}

    # tracks on the second metal, stubs on the first
    y_below = {net: y0 + margin + (len(below) - 1 - order) * pitch2 + sizes.track / 2 for order, net in enumerate(below)}
    y_above = {net: base + sizes.gate_y + sizes.poly_pad[1] / 2 + rule("metal2_space") + order * pitch2 + sizes.track / 2
               for order, net in enumerate(above)}
    via = rule("via1_size")
    via_end = via / 2 + rule("metal1_via1_enclosure_end")
    vias = {}
    for position, (x, net) in enumerate(zip(columns, row.diffusions)):
        if _outer_dummy(row, position):
            # one plate with the dummy gate's tie above, so that no long notch opens between them
            gate_top = base + sizes.gate_y + contact / 2 + sizes.local_end
            ties.append((x + (sizes.local / 2 if position == 0 else -sizes.local / 2), base + sizes.strip[0], gate_top,
                         position == 0))
            continue
        y = y_below[net]
        bottom_contact = base + sizes.lowest_contact
        if sizes.split:
            stack(drawing, x, bottom_contact, first, "metal1", skip=(first, "metal1"))
        drawing.rect("metal1", x - sizes.stub / 2, y - via_end, x + sizes.stub / 2, bottom_contact + sizes.cover)
        drawing.centred("via1", x, y, via, via)
        vias.setdefault((net, y), []).append(x)
    for index, net in enumerate(row.gates):
        x = x0 + sizes.gate_x(index) + sizes.length / 2
        y_gate = base + sizes.gate_y
        gate_pad = sizes.gate_pad
        if net is DUMMY:
            ties.append((x, y_gate - gate_pad[1] / 2, y_gate + gate_pad[1] / 2, index == 0))
            drawing.centred(first, x, y_gate, *gate_pad)
            continue
        ends = [(y_gate, y_above[net], True)]
        if row.both:
            ends.append((levels[1], y_below[net], False))
        for y_gate, y, up in ends:
            drawing.centred(first, x, y_gate, *gate_pad)
            if sizes.split:
                stack(drawing, x, y_gate, first, "metal1", skip=(first, "metal1"))
            if up:
                drawing.rect("metal1", x - sizes.stub / 2, y_gate - sizes.cover, x + sizes.stub / 2, y + via_end)
            else:
                drawing.rect("metal1", x - sizes.stub / 2, y - via_end, x + sizes.stub / 2, y_gate + sizes.cover)
            drawing.centred("via1", x, y, via, via)
            vias.setdefault((net, y), []).append(x)

    fingers = [(row.diffusions[index], gate, row.diffusions[index + 1]) for index, gate in enumerate(row.gates)]
    return fingers, vias


# ------------------------------------------------------------------
# guard ring
# ------------------------------------------------------------------

def ring_width(kit):
    contact = kit.rule("contact_size")
    return max(contact + 2 * kit.rule("diff_contact_enclosure"), kit.rule("diff_width"),
               pad(kit, "metal1", [kit.cut_below("metal1")], area=False)[0])


def draw_ring(drawing, kind, left, bottom, right, top, net):
    """A closed ring of tap, contacts, local layer and first metal around a box, and its port."""
    kit, rule, snap = drawing.kit, drawing.kit.rule, drawing.kit.snap
    band = ring_width(kit)
    contact = rule("contact_size")
    split = kit.local
    outer = (left - band, bottom - band, right + band, top + band)
    sides = [(outer[0], outer[1], outer[2], bottom), (outer[0], top, outer[2], outer[3]),
             (outer[0], bottom, left, top), (right, bottom, outer[2], top)]
    for side in sides:
        drawing.rect("tap", *side)
        drawing.rect(kit.first, *side)
        if split:
            drawing.rect("metal1", *side)

    # contacts along each side
    # none in the corner squares, where the tap's end enclosure would fall short
    step = snap(max(contact + rule("contact_space"), rule("cut1_size") + rule("cut1_space") if split else 0))
    middle, clear = band / 2, band + step / 2
    for start, end, fixed, horizontal in ((outer[0] + clear, outer[2] - clear, outer[1] + middle, True),
                                          (outer[0] + clear, outer[2] - clear, outer[3] - middle, True),
                                          (outer[1] + clear, outer[3] - clear, outer[0] + middle, False),
                                          (outer[1] + clear, outer[3] - clear, outer[2] - middle, False)):
        count = int((end - start) // step + 1e-9) + 1
        offset = snap((end - start - (count - 1) * step) / 2)
        for index in range(count):
            along = start + offset + index * step
            x, y = (along, fixed) if horizontal else (fixed, along)
            drawing.centred("contact", x, y, contact, contact)
            if split:
                drawing.centred("cut1", x, y, rule("cut1_size"), rule("cut1_size"))

    # implant of the tie
    grow = rule("implant_diff_enclosure")
    implant = kit.implant(f"{kind}tap")
    if implant:
        drawing.rect(implant, outer[0] - grow, outer[1] - grow, outer[2] + grow, bottom + grow)
        drawing.rect(implant, outer[0] - grow, top - grow, outer[2] + grow, outer[3] + grow)
        drawing.rect(implant, outer[0] - grow, bottom, left + grow, top)
        drawing.rect(implant, right - grow, bottom, outer[2] + grow, top)
    return outer, Port(net, "inout", "metal1", outer[0] + band / 2, (outer[1] + outer[3]) / 2)


# ------------------------------------------------------------------
# block of rows with connectors and a guard ring
# ------------------------------------------------------------------

def _nets(rows):
    found = []
    for row in rows:
        if row.dummy:
            continue
        for net in _tracks(row, True) + _tracks(row, False):
            if net not in found:
                found.append(net)
    return found


def connector_places(kit, vias, pitch):
    """{net: x} of each connector over the middle of its vias, pushed right until they clear."""
    middles = {}
    for (net, _), xs in vias.items():
        middles.setdefault(net, []).extend(xs)
    wanted = sorted((kit.snap(sum(xs) / len(xs)), net) for net, xs in middles.items())
    places, last = {}, None
    for x, net in wanted:
        if last is not None and x < last + pitch:
            x = kit.snap(last + pitch)
        places[net] = last = x
    return places


def build_block(drawing, kind, width, length, rows, bulk, enclose=None, spread=False):
    """Rows of fingers stacked upwards, joined on the third metal and closed by a guard ring.

    The ring encloses at least the box enclose (width, height) when given.
    The connectors stand in a channel left of the rows, or, with spread,
    each over the middle of its own net's vias, so that a long row of
    logic keeps every track short. Returns the fingers [(left net, gate net,
    right net)], with dummy nets given as the bulk, and the ports of the
    connectors and the ring.
    """
    kit, rule = drawing.kit, drawing.kit.rule
    sizes = Sizes(kit, kind, width, length, any(row.both for row in rows))
    nets = _nets(rows)
    pitch = sizes.connector + rule("metal3_space")
    x_rows = 0.0 if spread else len(nets) * pitch
    gap = max(rule("diff_space"), rule("poly_space"), rule("local_space"), rule("metal1_space"), rule("metal2_space"))

    # rows, bottom up
    y, fingers, vias, ties = 0.0, [], {}, []
    for row in rows:
        row_ties = []
        found, row_vias = draw_row(drawing, sizes, row, x_rows, y, row_ties)
        fingers += [tuple(bulk if net is DUMMY else net for net in finger) for finger in found]
        for key, xs in row_vias.items():
            vias.setdefault(key, []).extend(xs)
        ties += row_ties
        box = drawing.cell.bbox()
        y = box.top * drawing.layout.dbu + gap
    diff_box = drawing.cell.bbox_per_layer(drawing.index("diff"))
    diffusion = [value * drawing.layout.dbu for value in (diff_box.left, diff_box.bottom, diff_box.right, diff_box.top)]

    # tracks and connectors
    via2 = rule("via2_size")
    track_end = max(rule("via1_size") / 2 + rule("metal2_via1_enclosure_end"), via2 / 2 + rule("metal2_via2_enclosure_end"))
    connector_end = via2 / 2 + rule("metal3_via2_enclosure_end")
    x_of = connector_places(kit, vias, pitch) if spread else \
        {net: (nets.index(net) + 0.5) * pitch for net in nets}
    spans, ports = {}, []
    for (net, y_track), xs in vias.items():
        x_net = x_of[net]
        left = min(min(xs), x_net) - track_end
        right = max(max(xs), x_net) + track_end
        right = max(right, left + kit.snap(rule("metal2_area") / sizes.track))
        drawing.rect("metal2", left, y_track - sizes.track / 2, right, y_track + sizes.track / 2)
        drawing.centred("via2", x_net, y_track, via2, via2)
        spans.setdefault(net, []).append(y_track)
    for net, ys in spans.items():
        x_net = x_of[net]
        low, high = min(ys) - connector_end, max(ys) + connector_end
        short = rule("metal3_area") / sizes.connector - (high - low)
        if short > 0:
            grow = kit.snap(short / 2)
            low, high = low - grow, high + grow
        drawing.rect("metal3", x_net - sizes.connector / 2, low, x_net + sizes.connector / 2, high)
        ports.append(Port(net, "inout", "metal3", x_net, (low + high) / 2))

    # implant of the devices
    grow = max(rule("implant_diff_enclosure"), rule("pimplant_pgate_enclosure") if kind == "pmos" else 0)
    implant = kit.implant("pdiff" if kind == "pmos" else "ndiff")
    if implant:
        drawing.rect(implant, diffusion[0] - grow, diffusion[1] - grow - rule("poly_endcap"),
                     diffusion[2] + grow, diffusion[3] + grow + sizes.gate_y)

    # guard ring, and the dummies tied to it
    clearance = max(rule("diff_space"), rule("poly_tap_space"), rule("local_space"), rule("metal1_space"),
                    rule("implant_diff_enclosure") + rule("implant_tap_space"),
                    rule("implant_diff_enclosure") + max(rule("implant_ndiff_space"), rule("pimplant_ngate_space")))
    box = drawing.cell.bbox()
    dbu = drawing.layout.dbu
    inner = (box.left * dbu - clearance, box.bottom * dbu - clearance, box.right * dbu + clearance, box.top * dbu + clearance)
    if enclose:
        grow_x = kit.snap(max(0.0, enclose[0] - (inner[2] - inner[0])) / 2)
        grow_y = kit.snap(max(0.0, enclose[1] - (inner[3] - inner[1])) / 2)
        inner = (inner[0] - grow_x, inner[1] - grow_y, inner[2] + grow_x, inner[3] + grow_y)
    outer, ring = draw_ring(drawing, "n" if kind == "pmos" else "p", *inner, bulk)
    first = kit.first
    for x, low, high, left in ties:
        if x is None:
            drawing.rect(first, inner[0], low, inner[2], high)
        elif left:
            drawing.rect(first, inner[0], low, x, high)
        else:
            drawing.rect(first, x, low, inner[2], high)
    if kind == "pmos":
        grow = rule("nwell_ntap_enclosure")
        drawing.rect("nwell", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    return fingers, ports + [ring]
