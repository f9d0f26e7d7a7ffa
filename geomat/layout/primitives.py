# ------------------------------------------------------------------
# primitives.py   MOS, mirror, pair, centroid array and guard ring
# ------------------------------------------------------------------

import dataclasses
import math

import klayout.db as db

from ..compiler import netlist
from ..kits import KitError
from .draw import Drawing
from .mos import DUMMY, Row, build_block
from .part import Part, labelled
from .shape import Shape, ShapeError

KINDS = ("nmos", "pmos")
STYLES = ("interdigitated", "centroid")
WIDEST_FINGER = 5.0
USED = ("diff", "tap", "poly", "local", "metal1", "metal2", "metal3")


# ------------------------------------------------------------------
# sizing inputs
# ------------------------------------------------------------------

def _number(template, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ShapeError(f"{template}: {name} {value!r} is not a size above zero")
    return float(value)


def _count(template, name, value, even=False, required=False):
    if value is None:
        if required:
            raise ShapeError(f"{template}: {name} is missing")
        return None
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ShapeError(f"{template}: {name} {value!r} is not a whole number of one or more")
    if even and value % 2:
        raise ShapeError(f"{template}: {name} {value} must be even, so that each drain is shared by two fingers")
    return value


def _kind(template, value, kinds=KINDS):
    if value not in kinds:
        raise ShapeError(f"{template}: kind {value!r} is none of {', '.join(kinds)}")
    return value


def _device(template, sizing):
    """The kind, width and length that every device template takes."""
    _kind(template, sizing.kind)
    _number(template, "width", sizing.width)
    _number(template, "length", sizing.length)


@dataclasses.dataclass(frozen=True)
class Mos:
    kind: str
    width: float
    length: float
    fingers: int = None
    both: bool = False

    def __post_init__(self):
        _device("mos", self)
        _count("mos", "fingers", self.fingers)
        if not isinstance(self.both, bool):
            raise ShapeError(f"mos: both {self.both!r} is not true or false")


@dataclasses.dataclass(frozen=True)
class Mirror:
    kind: str
    width: float
    length: float
    ratio: int
    fingers: int = None

    def __post_init__(self):
        _device("mirror", self)
        _count("mirror", "ratio", self.ratio, required=True)
        _count("mirror", "fingers", self.fingers, even=True)


@dataclasses.dataclass(frozen=True)
class Pair:
    kind: str
    width: float
    length: float
    fingers: int = None
    style: str = "centroid"

    def __post_init__(self):
        _device("pair", self)
        _count("pair", "fingers", self.fingers, even=True)
        if self.style not in STYLES:
            raise ShapeError(f"pair: style {self.style!r} is none of {', '.join(STYLES)}")
        if self.style == "centroid" and self.fingers and self.fingers % 4:
            raise ShapeError(f"pair: a common-centroid pair needs fingers in fours, not {self.fingers}")


@dataclasses.dataclass(frozen=True)
class Array:
    kind: str
    width: float
    length: float
    pattern: tuple

    def __post_init__(self):
        _device("array", self)
        rows = self.pattern
        if not isinstance(rows, tuple) or not rows or not all(isinstance(row, str) and row for row in rows):
            raise ShapeError(f"array: pattern {rows!r} is not a tuple of rows of device letters")
        if len({len(row) for row in rows}) != 1 or not all(row.isalpha() and row.isupper() for row in rows):
            raise ShapeError(f"array: pattern {rows!r} needs rows of equal length in capital letters")
        for letter in set("".join(rows)):
            places = [(row, column) for row, line in enumerate(rows) for column, one in enumerate(line) if one == letter]
            centre = [sum(axis) / len(places) for axis in zip(*places)]
            middle = [(len(rows) - 1) / 2, (len(rows[0]) - 1) / 2]
            if any(abs(one - two) > 1e-9 for one, two in zip(centre, middle)):
                raise ShapeError(f"array: device {letter} of pattern {rows!r} is not centred on the array")


@dataclasses.dataclass(frozen=True)
class Rows:
    """Fingers of one width in rows of shared diffusion, with the nets of each gate and diffusion."""
    kind: str
    width: float
    length: float
    rows: tuple

    def __post_init__(self):
        _device("rows", self)
        if not isinstance(self.rows, tuple) or not self.rows:
            raise ShapeError(f"rows: {self.rows!r} is not a tuple of (gates, diffusions)")
        for gates, diffusions in self.rows:
            if not gates or len(diffusions) != len(gates) + 1:
                raise ShapeError(f"rows: {len(gates)} gates need {len(gates) + 1} diffusion nets, not {len(diffusions)}")
            if any(not isinstance(net, str) or not net or net == "B" for net in gates + diffusions):
                raise ShapeError(f"rows: nets {gates + diffusions!r} must be names other than B")

    @property
    def terminals(self):
        """Every net in order of first use, then the bulk."""
        nets = [net for gates, diffusions in self.rows for net in diffusions + gates]
        return tuple(dict.fromkeys(nets)) + ("B",)


@dataclasses.dataclass(frozen=True)
class Guard:
    kind: str
    width: float
    height: float

    def __post_init__(self):
        _kind("guard", self.kind, ("p", "n"))
        _number("guard", "width", self.width)
        _number("guard", "height", self.height)


# ------------------------------------------------------------------
# finger arrangements
# ------------------------------------------------------------------

def _splits(kit, template, width, count, unit=1, kind="nmos"):
    """Finger counts that realise width, as multiples of unit fingers."""
    smallest = kit.smallest_finger(kind)
    if count is not None:
        finger = width / count
        if finger < smallest - 1e-9 or abs(round(finger / kit.grid) * kit.grid - finger) > 1e-9:
            raise ShapeError(f"{template}: {count} fingers of {width} um are {finger:g} um each, below {smallest:g} um "
                             f"({kit.devices[kind].min_width.rule}) or off the {kit.grid} um grid")
        return [count]
    found = []
    for fingers in range(unit, 65, unit):
        finger = width / fingers
        if finger < smallest - 1e-9:
            break
        if finger <= WIDEST_FINGER and abs(round(finger / kit.grid) * kit.grid - finger) < 1e-9:
            found.append(fingers)
    if not found:
        raise ShapeError(f"{template}: width {width} um has no finger split on the {kit.grid} um grid")
    return found


def _divisors(number):
    return [value for value in range(1, number + 1) if number % value == 0]


def arrangements(kit, sizing):
    """Every (fingers, rows) or pattern that realises the sizing."""
    if isinstance(sizing, Mos):
        return [(fingers, rows) for fingers in _splits(kit, "mos", sizing.width, sizing.fingers, 1, sizing.kind)
                for rows in _divisors(fingers)]
    if isinstance(sizing, Mirror):
        return [(fingers, rows) for fingers in _splits(kit, "mirror", sizing.width, sizing.fingers, 2, sizing.kind)
                for rows in _divisors(fingers // 2 * (1 + sizing.ratio))]
    if isinstance(sizing, Pair):
        unit = 4 if sizing.style == "centroid" else 2
        return [(fingers, rows) for fingers in _splits(kit, "pair", sizing.width, sizing.fingers, unit, sizing.kind)
                for rows in _divisors(fingers)]
    if isinstance(sizing, Array):
        turned = tuple("".join(column) for column in zip(*sizing.pattern))
        patterns = [sizing.pattern] + ([turned] if turned != sizing.pattern else [])
        return [(pattern, fingers // 2) for pattern in patterns
                for fingers in _splits(kit, "array", sizing.width, None, 2, sizing.kind)]
    if isinstance(sizing, (Guard, Rows)):
        return [()]
    raise ShapeError(f"no template takes a sizing of {type(sizing).__name__}")


# ------------------------------------------------------------------
# rows of each template
# ------------------------------------------------------------------

def _units_row(letters, gate_of, drain_of, source, dummies):
    """Units of two fingers sharing a drain, sources shared between units."""
    gates, diffusions = [], [source]
    for letter in letters:
        gates += [gate_of(letter)] * 2
        diffusions += [drain_of(letter), source]
    if dummies:
        gates, diffusions = [DUMMY] + gates + [DUMMY], [DUMMY] + diffusions + [DUMMY]
    return Row(tuple(gates), tuple(diffusions))


def _chunks(sequence, rows):
    step = len(sequence) // rows
    return [sequence[index * step:(index + 1) * step] for index in range(rows)]


def _spread(minority, majority, letters="AB"):
    """A sequence with the minority units spread evenly among the majority."""
    total = minority + majority
    places = {min(total - 1, int((index + 0.5) * total / minority)) for index in range(minority)}
    return "".join(letters[0] if place in places else letters[1] for place in range(total))


def rows_of(sizing, arrangement):
    """(rows, finger width, ports) of one arrangement."""
    if isinstance(sizing, Mos):
        fingers, count = arrangement
        per_row = fingers // count
        row = Row(("G",) * per_row, tuple("S" if index % 2 == 0 else "D" for index in range(per_row + 1)), sizing.both)
        return [row] * count, sizing.width / fingers, ("D", "G", "S", "B")
    if isinstance(sizing, Mirror):
        fingers, count = arrangement
        sequence = _spread(fingers // 2, fingers // 2 * sizing.ratio)
        rows = [_units_row(chunk, lambda letter: "IN", lambda letter: "IN" if letter == "A" else "OUT", "S", True)
                for chunk in _chunks(sequence, count)]
        return rows, sizing.width / fingers, ("IN", "OUT", "S", "B")
    if isinstance(sizing, Pair):
        fingers, count = arrangement
        units = fingers // 2
        sequence = "AB" * units if sizing.style == "interdigitated" else "ABBA" * (units // 2)
        rows = [_units_row(chunk, lambda letter: "G" + letter, lambda letter: "D" + letter, "S", True)
                for chunk in _chunks(sequence, count)]
        return rows, sizing.width / fingers, ("GA", "GB", "DA", "DB", "S", "B")
    if isinstance(sizing, Array):
        pattern, split = arrangement
        letters = sorted(set("".join(pattern)))
        rows = [_units_row("".join(letter * split for letter in line), lambda letter: "G" + letter,
                           lambda letter: "D" + letter, "S", True) for line in pattern]
        dummy = Row((DUMMY,) * len(rows[0].gates), (DUMMY,) * (len(rows[0].gates) + 1))
        ports = tuple("G" + letter for letter in letters) + tuple("D" + letter for letter in letters) + ("S", "B")
        return [dummy] + rows + [dummy], sizing.width / (2 * split), ports
    if isinstance(sizing, Rows):
        return [Row(tuple(gates), tuple(diffusions)) for gates, diffusions in sizing.rows], sizing.width, sizing.terminals
    raise ShapeError(f"no rows for a sizing of {type(sizing).__name__}")


# ------------------------------------------------------------------
# drawing and shapes
# ------------------------------------------------------------------

def device_kind(sizing):
    if isinstance(sizing, Guard):
        return "nmos" if sizing.kind == "p" else "pmos"
    return sizing.kind


def draw(kit, sizing, arrangement, name, layout=None, spread=False):
    """The part of one arrangement, and its fingers [(left net, gate net, right net)]."""
    drawing = Drawing(kit, name, layout)
    kind = device_kind(sizing)
    try:
        if isinstance(sizing, Guard):
            length = max(kit.devices[kind].min_length.value, kit.rule("poly_width"))
            finger = kit.smallest_finger(kind)
            rows = [Row(("G",), ("D", "S"))]
            terminals = ("D", "G", "S", "B")
            fingers, ports = build_block(drawing, kind, finger, length, rows, "B", (sizing.width, sizing.height))
        else:
            rows, finger, terminals = rows_of(sizing, arrangement)
            length = sizing.length
            fingers, ports = build_block(drawing, kind, finger, length, rows, "B", spread=spread)
    except KitError as error:
        raise ShapeError(f"{name}: {error}") from None
    box = drawing.cell.bbox()
    drawing.cell.shapes(drawing.index("boundary")).insert(box)

    unlabelled = [terminal for terminal in terminals if terminal not in {port.name for port in ports}]
    if unlabelled:
        raise ShapeError(f"{name}: no connector for {', '.join(unlabelled)}")
    ordered = labelled(drawing, sorted(ports, key=lambda port: terminals.index(port.name)))
    subcircuit = netlist.primitive(kit, name, kind, terminals, fingers, finger, length)
    dbu = drawing.layout.dbu
    return Part(name, drawing, ordered, (subcircuit,), box.width() * dbu, box.height() * dbu), fingers


def part(kit, sizing, arrangement, name, layout=None, spread=False):
    """The part of one arrangement; with spread, each connector stands over its own net's vias."""
    return draw(kit, sizing, arrangement, name, layout, spread)[0]


def measure(drawing):
    """(width, height, area loss) of a drawn cell, in um and um2."""
    dbu = drawing.layout.dbu
    box = drawing.cell.bbox()
    used = db.Region()
    for role in USED:
        if drawing.kit.has(role):
            used += db.Region(drawing.cell.begin_shapes_rec(drawing.index(role)))
    used.merge()
    area = box.width() * box.height() * dbu * dbu
    return box.width() * dbu, box.height() * dbu, area - used.area() * dbu * dbu


def shapes(kit, sizing, template="template", spread=False):
    """The shape function: one (width, height, loss) per arrangement."""
    found = []
    for arrangement in arrangements(kit, sizing):
        part, _ = draw(kit, sizing, arrangement, template, spread=spread)
        width, height, loss = measure(part.drawing)
        found.append(Shape(arrangement, width, height, loss))
    return found


# ------------------------------------------------------------------
# cells signed off on both kits
# ------------------------------------------------------------------

INSTANCES = {
    "prim_mos_n_nf4":   (Mos("nmos", 2.0, 0.5, 4),                    (4, 1)),
    "prim_mos_p_nf4":   (Mos("pmos", 2.0, 0.5, 4),                    (4, 1)),
    "prim_mos_n_nf4_2g": (Mos("nmos", 2.0, 0.5, 4, True),             (4, 1)),
    "prim_mirror_1to4": (Mirror("nmos", 1.0, 0.5, 4, 2),              (2, 1)),
    "prim_pair_cc":     (Pair("nmos", 2.0, 0.5, 4, "centroid"),       (4, 1)),
    "prim_cc_abba":     (Array("nmos", 1.0, 0.5, ("ABBA", "BAAB")),   (("ABBA", "BAAB"), 1)),
    "prim_guard_p":     (Guard("p", 4.0, 4.0),                        ()),
    "prim_guard_n":     (Guard("n", 4.0, 4.0),                        ()),
}
