# ------------------------------------------------------------------
# strip.py   finger rows across a strip of fixed width
# ------------------------------------------------------------------

import dataclasses

from ..compiler import netlist
from ..kits import KitError
from .draw import Drawing, pad
from .mos import Sizes, ring_width
from .part import Part, Port, labelled

GROUND, POWER = "VSS", "VDD"
ACROSS, BAR = "across", "bar"
WAYS = (ACROSS, BAR)
TURNED = {"left": "bottom", "right": "top", "bottom": "left", "top": "right"}


class StripError(ValueError):
    """Rows, nets or widths that a strip cannot hold."""


@dataclasses.dataclass(frozen=True)
class StripRow:
    """One row of fingers: their kind and size, gate nets, and the nets between them.

    The tracks of each band may be given in order from the diffusion
    outwards, with the row's supply among them as a shield between two
    nets that must not run side by side.
    """
    kind: str
    width: float
    length: float
    gates: tuple
    diffusions: tuple
    diffusion_order: tuple = ()
    gate_order: tuple = ()
    body: str = None

    def __post_init__(self):
        if self.kind not in ("nmos", "pmos"):
            raise StripError(f"a strip row of kind {self.kind!r} is neither nmos nor pmos")
        if len(self.diffusions) != len(self.gates) + 1:
            raise StripError(f"a row of {len(self.gates)} fingers needs {len(self.gates) + 1} diffusion nets")
        if self.body is not None and (self.kind != "pmos" or self.body in (GROUND, POWER)):
            raise StripError(f"a well of its own on net {self.body!r} is drawn only for a pmos row off the supplies")

    @property
    def supply(self):
        """The net of the row's tie rail: its own well's net, or the supply of its kind."""
        if self.body is not None:
            return self.body
        return GROUND if self.kind == "nmos" else POWER


@dataclasses.dataclass(frozen=True)
class StripTerminal:
    """A port of a strip: a line across the whole width, or a bar held inside it.

    The tracks of a net in several bands are joined by a connector, or,
    for a joined terminal, each is a line or bar of its own with its own
    port, which the level above joins, as it joins the rails.
    """
    name: str
    direction: str
    way: str = ACROSS
    joined: bool = False

    def __post_init__(self):
        if self.way not in WAYS:
            raise StripError(f"terminal {self.name}: way {self.way!r} is none of {', '.join(WAYS)}")


# ------------------------------------------------------------------
# dimensions
# ------------------------------------------------------------------

def layers(kit):
    """(vertical conductor, horizontal conductor, cut between them) under the passing layer."""
    passing = kit.stack.get("passing")
    if passing is None:
        raise KitError(f"{kit.name}: [stack] names no passing layer, so a strip cannot leave it free")
    conductors = kit.stack["conductors"]
    index = conductors.index(passing)
    return conductors[index - 2], conductors[index - 1], kit.stack["cuts"][index - 1]


class Metrics:
    """Widths and pitches of the two strip conductors and the tie rails."""

    def __init__(self, kit):
        rule, snap = kit.rule, kit.snap
        self.vertical, self.horizontal, self.cut = layers(kit)
        self.cut_size = rule(f"{self.cut}_size")
        self.cut_step = snap(max(rule("contact_size") + rule("contact_space"),
                                 self.cut_size + rule(f"{self.cut}_space")))
        # a track also takes a cut up to the passing layer, where a passing line lands on a bar
        above = kit.cut_below(kit.stack["passing"])
        self.track = max(rule(f"{self.horizontal}_width"), pad(kit, self.horizontal, [self.cut], area=False)[0],
                         pad(kit, self.horizontal, [above], area=False)[0])
        self.track_end = self.cut_size / 2 + rule(f"{self.horizontal}_{self.cut}_enclosure_end")
        self.space = rule(f"{self.horizontal}_space")
        self.pitch = snap(self.track + self.space)
        self.landing = pad(kit, self.vertical, [self.cut], area=False)
        self.gate_landing = snap(max(self.landing[1], rule(f"{self.vertical}_area") / self.landing[0]))

        # on a gate pad the landing lies across, so that its end enclosure
        # stays clear of the diffusion strips below it
        self.across = pad(kit, self.vertical, [self.cut], long_axis="x", area=False)
        self.across_length = snap(max(self.across[1], rule(f"{self.vertical}_area") / self.across[0]))
        self.landing_end = self.cut_size / 2 + rule(f"{self.vertical}_{self.cut}_enclosure_end")
        self.stub = max(rule(f"{self.vertical}_width"), self.landing[0])
        self.vertical_space = rule(f"{self.vertical}_space")
        self.connector_pitch = snap(max(self.stub + self.vertical_space, self.cut_size + rule(f"{self.cut}_space")))
        self.tap = ring_width(kit)
        self.rail = snap(max(self.tap, self.track))
        self.implant = rule("implant_diff_enclosure")
        self.tap_clearance = max(rule("diff_space"), rule("poly_tap_space"),
                                 self.implant + rule("implant_tap_space"),
                                 self.implant + max(rule("implant_ndiff_space"), rule("pimplant_ngate_space")))
        self.well = max(rule("nwell_ndiff_space"), rule("nwell_pdiff_enclosure"), self.implant,
                        rule("pimplant_pgate_enclosure"), rule("pimplant_ngate_space"))
        self.edge = snap(self.tap / 2 + max(rule("nwell_ntap_enclosure"), rule("nwell_ptap_space"),
                                            rule("diff_space") / 2, self.space / 2, self.implant))


def own_well(kit):
    """(edge of a well of its own, start of its row) from each end of a strip, in um."""
    apart = kit.snap(kit.rule("nwell_space_other") / 2)
    return apart, kit.snap(apart + kit.rule("nwell_pdiff_enclosure"))


# ------------------------------------------------------------------
# order of rows and rails
# ------------------------------------------------------------------

def stacking(name, rows):
    """Rows in pairs between tie rails, and the kind of each rail bottom up.

    The first row of a pair faces the rail below it with its diffusion
    tracks, the second the rail above, so that the two face each other with
    their gate tracks and each rail serves the rows on both its sides.
    """
    if not rows:
        raise StripError(f"{name}: a strip needs at least one row")
    rails = [(rows[0].kind, rows[0].supply)]
    for index, row in enumerate(rows):
        if index % 2 == 0 and (row.kind, row.supply) != rails[-1]:
            raise StripError(f"{name}: row {index} ({row.kind} on {row.supply}) would share a tie rail with a "
                             f"{rails[-1][0]} row on {rails[-1][1]}")
        if index % 2 == 1 or index == len(rows) - 1:
            rails.append((row.kind, row.supply))
    # a well of its own lies at an end of the strip, its rail its own, and
    # faces an nmos row across the gate tracks
    for index, row in enumerate(rows):
        if row.body is None:
            continue
        partner = index + 1 if index % 2 == 0 else index - 1
        alone = index == 0 or (index == len(rows) - 1 and index % 2 == 1)
        if not alone or (partner < len(rows) and rows[partner].kind != "nmos"):
            raise StripError(f"{name}: row {index} on its own well {row.body} must stand at an end rail of the "
                             f"strip beside an nmos row")
    return rails


def counts(rows, terminals):
    """How often each net meets a finger; supplies at their own rail are not counted."""
    found = {}
    for row in rows:
        for net in row.diffusions:
            if net != row.supply:
                found[net] = found.get(net, 0) + 1
        for net in row.gates:
            found[net] = found.get(net, 0) + 1
    for terminal in terminals:
        found[terminal.name] = found.get(terminal.name, 0) + 2
    return found


def ordered(name, index, row, natural, order, band):
    """The tracks of a band, in the order given or in order of first use."""
    if not order:
        return natural
    extra = [net for net in order if net not in natural]
    if sorted(set(order) - set(extra)) != sorted(natural) or len(set(order)) != len(order) \
            or any(net != row.supply for net in extra):
        raise StripError(f"{name}: the {band} order {order!r} of row {index} is not its nets "
                         f"{tuple(natural)!r} with at most its supply {row.supply} as a shield")
    return list(order)


class Frame:
    """Local heights of a row, measured from its rail outwards."""

    def __init__(self, metrics, size, row, needed, name="strip", index=0):
        diffusion = [net for net in dict.fromkeys(row.diffusions) if net != row.supply and net in needed]
        gates = [net for net in dict.fromkeys(row.gates) if net in needed]
        diffusion = ordered(name, index, row, diffusion, row.diffusion_order, "diffusion")[::-1] \
            if row.diffusion_order else diffusion
        gates = ordered(name, index, row, gates, row.gate_order, "gate")
        self.shields = ([("diffusion", net) for net in diffusion if net == row.supply]
                        + [("gate", net) for net in gates if net == row.supply and net not in row.gates])
        top_track = size.strip[1] - metrics.landing_end
        lowest = max(metrics.rail / 2 + metrics.space + metrics.track / 2,
                     metrics.tap / 2 + metrics.vertical_space + metrics.gate_landing - metrics.landing[1] / 2)
        base = max(metrics.tap / 2 + metrics.tap_clearance,
                   lowest + max(0, len(diffusion) - 1) * metrics.pitch - top_track)
        self.base = base = size.kit.snap(base)
        self.below = {net: base + top_track - (len(diffusion) - 1 - order) * metrics.pitch
                      for order, net in enumerate(diffusion)}
        self.above = {net: base + size.gate_y + order * metrics.pitch for order, net in enumerate(gates)}
        outer = base + size.gate_y + max(size.poly_pad[1], size.gate_pad[1], metrics.landing[1]) / 2
        if gates:
            outer = max(outer, self.above[gates[-1]] + max(metrics.track / 2, metrics.landing[1] / 2),
                        self.above[gates[0]] - metrics.across[1] / 2 + metrics.across_length)
        self.outer = outer
        self.reach = outer - base - row.width


# ------------------------------------------------------------------
# strip
# ------------------------------------------------------------------

def strip(kit, name, pitches, pitch, rows, terminals, layout=None, turned=False):
    """A strip of pitches column pitches: rows of fingers between shared tie rails.

    Nets run on horizontal tracks of the upper strip conductor and on
    vertical stubs and connectors of the one below it, each connector right
    of the rows it passes, and nothing is drawn on the passing layer.
    An across terminal runs the whole width, so that strips side by side
    join; a bar stays inside the strip, for a line passing above to land on.
    A turned strip is drawn with x and y exchanged, pitches of a row tall,
    its rows standing side by side along the row.
    """
    if isinstance(pitches, bool) or not isinstance(pitches, int) or pitches < 1:
        raise StripError(f"{name}: a strip is a whole number of column pitches wide, or of row pitches tall when "
                         f"turned, not {pitches!r}")
    metrics = Metrics(kit)
    snap = kit.snap
    width = round(pitches * pitch, 6)
    rails = stacking(name, rows)
    by_name = {terminal.name: terminal for terminal in terminals}
    found = counts(rows, terminals)
    for terminal in terminals:
        if found[terminal.name] < 3 and terminal.name not in (GROUND, POWER):
            raise StripError(f"{name}: terminal {terminal.name} reaches no finger of the strip")
    needed = {net for net, count in found.items() if count > 1}
    sizes = [Sizes(kit, row.kind, row.width, row.length) for row in rows]
    frames = [Frame(metrics, size, row, needed, name, index) for index, (size, row) in enumerate(zip(sizes, rows))]

    # rows from the left edge
    margin = snap(max(metrics.vertical_space / 2, kit.rule("diff_space") / 2, kit.rule("nwell_pdiff_enclosure"),
                      metrics.implant, kit.rule("pimplant_pgate_enclosure")))
    # a row in a well of its own keeps clear of the wells of the strips
    # beside it, which lie on other nets
    apart, inset = own_well(kit)
    starts = [inset if row.body else margin for row in rows]
    rights = [start + size.diffusion_length(len(row.gates)) for start, size, row in zip(starts, sizes, rows)]
    rows_right = max(rights)
    need = max(right + start for start, right in zip(starts, rights))
    if need > width + 1e-9:
        raise StripError(f"{name}: the longest row needs {need:.3f} um, more than the strip's {width:.3f} um")

    # rails and rows bottom up; rows of a pair meet at their gate tracks
    gap = max(metrics.space, metrics.vertical_space, kit.rule("poly_space"),
              kit.rule("npc_space") if kit.has("npc") else 0.0)
    rail_y, origins, wells, y = [metrics.edge], [], [], metrics.edge
    for index in range(0, len(rows), 2):
        lower = frames[index]
        origins.append((y, 1))
        if index + 1 < len(rows):
            upper = frames[index + 1]
            space = gap
            if rows[index].kind != rows[index + 1].kind:
                space = max(gap, 2 * metrics.well - lower.reach - upper.reach)
            space = snap(space)
            middle = snap(y + lower.base + rows[index].width + (lower.reach + space + upper.reach) / 2)
            y = snap(y + lower.outer + space + upper.outer)
            origins.append((y, -1))
            wells.append(middle)
        else:
            y = snap(y + lower.outer + gap + metrics.rail / 2 + metrics.tap_clearance)
        rail_y.append(y)
    height = snap(rail_y[-1] + metrics.edge)

    # fingers and their stubs; each row blocks the connectors over its span
    top = Drawing(kit, name, layout, swapped=turned)
    vias, fingers, blocked = {}, [], []
    for index, (row, size, frame, origin) in enumerate(zip(rows, sizes, frames, origins)):
        fingers += draw_row(top, metrics, size, row, frame, origin, starts[index], vias, index)
        low, high = sorted((origin[0], origin[0] + origin[1] * frame.outer))
        blocked.append((low, high, rights[index]))

    # tie rails, wells and implants
    rail_nets = [net for _, net in rails]
    for position, (y_rail, (kind, net)) in enumerate(zip(rail_y, rails)):
        beside = [index for index, (y_row, _) in enumerate(origins) if abs(y_row - y_rail) < 1e-6]
        right = max([rights[index] for index in beside], default=rows_right)
        left = starts[beside[0]] if net not in (GROUND, POWER) else margin
        draw_rail(top, metrics, (kind, net), y_rail, (left, right), width, position, len(rails), height)
        blocked.append((y_rail - metrics.tap / 2, y_rail + metrics.tap / 2, right))
    draw_wells(top, metrics, rows, rail_y, wells, width, apart)

    # tracks, connectors and ports
    ports = route(top, metrics, name, vias, by_name, width, blocked, list(zip(rail_y, rail_nets)), apart)
    top.rect("boundary", 0, 0, width, height)

    order = ([terminal.name for terminal in terminals if terminal.name not in (POWER, GROUND)]
             + [net for net in (POWER, GROUND) if net in rail_nets])
    ports = sorted(ports, key=lambda port: order.index(port.name))
    labelled(top, ports)
    if turned:
        ports = [dataclasses.replace(port, x=port.y, y=port.x, edges=tuple(TURNED[edge] for edge in port.edges))
                 for port in ports]
        width, height = height, width
    lines = [netlist.mos(kit, f"M{index}", kind, left, gate, right, body, w, l)
             for index, (kind, left, gate, right, body, w, l) in enumerate(fingers)]
    subcircuit = netlist.subcircuit(name, order, lines)
    return Part(name, top, tuple(ports), (subcircuit,), width, height, lef=True, pitches=pitches)


# ------------------------------------------------------------------
# one row
# ------------------------------------------------------------------

def draw_row(top, metrics, size, row, frame, origin, x0, vias, index):
    """Diffusion, gates, contacts and stubs of one row; returns its fingers.

    vias collects, for each band and net, the track height and the x of
    each stub that lands on it.
    """
    kit, rule = top.kit, top.kit.rule
    reference, sense = origin
    first, vertical, cut = kit.first, metrics.vertical, metrics.cut
    contact = size.contact

    def at(local):
        return reference + sense * local

    def rect(layer, left, low, right, high):
        low, high = sorted((at(low), at(high)))
        top.rect(layer, left, low, right, high)

    def centred(layer, x, local, w, h):
        rect(layer, x - w / 2, local - h / 2, x + w / 2, local + h / 2)

    def land(net, x, local, band, length=metrics.landing[1], downward=False, shape=metrics.landing):
        centred(cut, x, local, metrics.cut_size, metrics.cut_size)
        low = local - shape[1] / 2
        if downward:
            low = local + shape[1] / 2 - length
        rect(vertical, x - shape[0] / 2, low, x + shape[0] / 2, low + length)
        vias.setdefault((band, net), (at(local), []))[1].append(x)

    base, count = frame.base, len(row.gates)
    length = size.diffusion_length(count)
    rect("diff", x0, base, x0 + length, base + size.width)

    # gates with their contacts above the diffusion
    gate_y = base + size.gate_y
    for position, net in enumerate(row.gates):
        left = x0 + size.gate_x(position)
        x = left + size.length / 2
        rect("poly", left, base - rule("poly_endcap"), left + size.length, gate_y)
        centred("poly", x, gate_y, *size.poly_pad)
        centred("contact", x, gate_y, contact, contact)
        centred(first, x, gate_y, *size.gate_pad)
        if net in frame.above:
            y_track = frame.above[net]
            if y_track > gate_y:
                rect(vertical, x - metrics.stub / 2, gate_y, x + metrics.stub / 2, y_track)
            # a landing on the gate pad alone grows away from the diffusion to its least area
            if y_track == gate_y:
                land(net, x, y_track, ("gate", index), metrics.across_length, shape=metrics.across)
            else:
                land(net, x, y_track, ("gate", index))
    if kit.has("npc"):
        grow = contact / 2 + rule("npc_contact_enclosure")
        rect("npc", x0 + size.gate_x(0) + size.length / 2 - grow, gate_y - grow,
             x0 + size.gate_x(count - 1) + size.length / 2 + grow, gate_y + grow)

    # diffusion contacts, their strips, and stubs to the tracks or the rail
    for x, net in zip(size.columns(x0, count), row.diffusions):
        for step in range(size.count):
            centred("contact", x, base + size.lowest_contact + step * (contact + rule("contact_space")),
                    contact, contact)
        low, high = base + size.strip[0], base + size.strip[1]
        if net == row.supply:
            low = 0.0
        elif net not in frame.below:
            # the node between two gates in series grows towards the rail to its least area
            low = min(low, high - kit.snap(rule("local_area") / size.local + kit.grid))
        elif net in frame.below:
            low = min(low, frame.below[net] + metrics.landing[1] / 2 - metrics.gate_landing)
            # grown towards the rail, so that a one-contact strip reaches the least area
            land(net, x, frame.below[net], ("diffusion", index), metrics.gate_landing, True)
        rect(first, x - size.local / 2, low, x + size.local / 2, high)

    # shields take a track of their own and no stub
    for band, net in frame.shields:
        local = frame.below[net] if band == "diffusion" else frame.above[net]
        vias.setdefault(((band, index), net), (at(local), []))

    return [(row.kind, row.diffusions[position], gate, row.diffusions[position + 1], row.supply, row.width,
             row.length) for position, gate in enumerate(row.gates)]


# ------------------------------------------------------------------
# rails, wells and implants
# ------------------------------------------------------------------

def draw_rail(top, metrics, rail, y, span, width, position, count, height):
    """A tie rail: tap, contacts and the lower conductor beside the rows, the track conductor across.

    The rail of a well of its own stops short of the strip's ends, with
    its well, so that it meets no rail or well of the strips beside it.
    """
    kit, rule = top.kit, top.kit.rule
    kind, net = rail
    margin, rows_right = span
    own = net not in (GROUND, POWER)
    half = metrics.tap / 2
    top.rect("tap", margin, y - half, rows_right, y + half)
    contact = rule("contact_size")
    inset = max(contact / 2 + max(rule("local_contact_enclosure_end"), rule("tap_contact_enclosure_end")),
                metrics.landing_end)
    steps = int((rows_right - margin - 2 * inset) // metrics.cut_step + 1e-9) + 1
    for step in range(max(steps, 1)):
        x = margin + inset + step * metrics.cut_step
        top.centred("contact", x, y, contact, contact)
        top.centred(metrics.cut, x, y, metrics.cut_size, metrics.cut_size)
    top.rect(kit.first, margin, y - max(half, metrics.landing[0] / 2), rows_right, y + max(half, metrics.landing[0] / 2))
    edge = margin - rule("nwell_pdiff_enclosure")
    across = (edge, width - edge) if own else (0.0, width)
    top.rect(metrics.horizontal, across[0], y - metrics.rail / 2, across[1], y + metrics.rail / 2)

    # implant of the tie; at the strip's edge it reaches the boundary, so
    # that strips stacked above one another leave no implant gap
    implant = kit.implant("ptap" if kind == "nmos" else "ntap")
    reach = half + metrics.implant
    low = 0.0 if position == 0 else y - reach
    high = height if position == count - 1 else y + reach
    if implant:
        top.rect(implant, 0, low, width, high)
    if kind == "pmos":
        grow = half + max(metrics.implant, rule("nwell_ntap_enclosure"))
        edge = edge if own else 0.0
        top.rect("nwell", edge, 0.0 if position == 0 else y - grow, width - edge,
                 height if position == count - 1 else y + grow)


def draw_wells(top, metrics, rows, rail_y, wells, width, apart):
    """Implant of each row and the n-well of the PMOS rows, across the strip or short of its ends."""
    kit = top.kit
    reach = metrics.tap / 2 + metrics.implant
    for index, row in enumerate(rows):
        pair, second = divmod(index, 2)
        if second == 0:
            low = rail_y[pair] + reach
            high = wells[pair] if index + 1 < len(rows) else rail_y[pair + 1] - reach
        else:
            low, high = wells[pair], rail_y[pair + 1] - reach
        implant = kit.implant("ndiff" if row.kind == "nmos" else "pdiff")
        if implant:
            top.rect(implant, 0, low, width, high)
        if row.kind == "pmos":
            edge = apart if row.body else 0.0
            top.rect("nwell", edge, low, width - edge, high)


# ------------------------------------------------------------------
# tracks and connectors
# ------------------------------------------------------------------

def route(top, metrics, name, vias, by_name, width, blocked, rails, apart):
    """Tracks on the upper conductor, connectors beside the rows, and the ports.

    The rail of a well of its own ends apart short of each end of the strip.
    """
    kit = top.kit
    horizontal, vertical, cut = metrics.horizontal, metrics.vertical, metrics.cut
    bands = {}
    for (_, net), (y, xs) in vias.items():
        bands.setdefault(net, []).append((y, xs))
    rail_of = {}
    for y, net in rails:
        rail_of.setdefault(net, []).append(y)

    # a net in two bands takes a connector; a supply track takes its own to
    # the nearest rail of its net, and the rails join outside the strip
    joined = {}
    for net, found in bands.items():
        if net in rail_of and net not in (GROUND, POWER):
            # the net of a well of its own has one rail, and one connector
            # joins all its tracks to it
            points = [y for y, _ in found] + rail_of[net][:1]
            joined[(net, None)] = (min(points), max(points), points)
        elif net in rail_of:
            for y, _ in found:
                nearest = min(rail_of[net], key=lambda y_rail: abs(y_rail - y))
                joined[(net, y)] = (min(y, nearest), max(y, nearest), [y, nearest])
        elif len(found) > 1 and not (net in by_name and by_name[net].joined):
            points = [y for y, _ in found]
            joined[(net, None)] = (min(points), max(points), points)

    # each connector stands right of the rows it passes, at the first place
    # clear of the connectors already placed; of three orders of placing
    # them, the one that needs the least width is kept
    reach = metrics.landing[1] / 2
    clear = metrics.vertical_space

    def placed_in(order):
        x_of, placed = {}, []
        for key in order:
            low, high, _ = joined[key]
            bottom, top_end = low - reach, high + reach
            least = max([right for y_low, y_high, right in blocked
                         if y_low < top_end + clear and bottom < y_high + clear], default=0.0)
            least = kit.snap(least + clear + metrics.stub / 2)
            near = [x for x, y_low, y_high in placed if y_low < top_end + clear and bottom < y_high + clear]
            for x in sorted([least] + [x + metrics.connector_pitch for x in near
                                       if x + metrics.connector_pitch >= least]):
                if all(abs(x - other) >= metrics.connector_pitch - 1e-9 for other in near):
                    break
            x_of[key] = x
            placed.append((x, bottom, top_end))
        return x_of

    keys = list(joined)
    orders = (sorted(keys, key=lambda key: joined[key][0] - joined[key][1]),
              sorted(keys, key=lambda key: joined[key][0]),
              sorted(keys, key=lambda key: -joined[key][1]))
    x_of = min((placed_in(order) for order in orders), key=lambda found: max(found.values(), default=0.0))
    needed = max(x_of.values(), default=0.0) + metrics.stub / 2 + clear / 2
    if needed > width + 1e-9:
        raise StripError(f"{name}: the connectors need {needed:.3f} um, more than the strip's {width:.3f} um")
    for (net, _), x in x_of.items():
        if net in rail_of and net not in (GROUND, POWER) and x + metrics.track_end > width - apart + 1e-9:
            raise StripError(f"{name}: the connector of {net} at {x:.3f} um misses the rail of its own well, "
                             f"which ends at {width - apart:.3f} um")
    for key, (low, high, points) in joined.items():
        x = x_of[key]
        top.rect(vertical, x - metrics.stub / 2, low - reach, x + metrics.stub / 2, high + reach)
        for y in points:
            top.centred(cut, x, y, metrics.cut_size, metrics.cut_size)
            top.centred(vertical, x, y, *metrics.landing)

    # tracks
    ports = []
    for net, found in bands.items():
        terminal = by_name.get(net)
        for y, xs in found:
            xs = xs + [x for key, x in x_of.items() if key[0] == net and key[1] in (None, y)]
            if (terminal is not None and terminal.way == ACROSS) or not found_xs(vias, net, y):
                left, right = 0.0, width
            elif terminal is not None:
                left, right = metrics.space / 2, width - metrics.space / 2
            else:
                left, right = min(xs) - metrics.track_end, max(xs) + metrics.track_end
                grow = max(0.0, kit.rule(f"{horizontal}_area") / metrics.track - (right - left)) / 2
                left, right = left - grow, right + grow
            top.rect(horizontal, left, y - metrics.track / 2, right, y + metrics.track / 2)
        if terminal is not None:
            edges = ("left", "right") if terminal.way == ACROSS else ()
            for y, _ in found if terminal.joined else found[:1]:
                ports.append(Port(net, terminal.direction, horizontal, width / 2, y, edges))
    for y, net in rails:
        if net in (GROUND, POWER):
            ports.append(Port(net, "inout", horizontal, width / 2, y, ("left", "right"),
                              "ground" if net == GROUND else "power"))
    return ports


def found_xs(vias, net, y):
    """Whether any stub lands on the track of net at height y; a shield has none."""
    return any(xs for (_, name), (y_track, xs) in vias.items() if name == net and abs(y_track - y) < 1e-9)
