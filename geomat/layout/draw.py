# ------------------------------------------------------------------
# draw.py   drawing helpers over klayout.db
# ------------------------------------------------------------------

import klayout.db as db

DBU = 0.001


class Drawing:
    """One cell of a layout, drawn in um on the kit's layers."""

    def __init__(self, kit, name, layout=None, swapped=False):
        self.kit = kit
        self.layout = layout or db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        # x and y exchanged on every shape, for a strip turned to run along a row
        self.swapped = swapped

    def index(self, role, labels=False):
        layer, datatype = (self.kit.labels if labels else self.kit.layers)[role]
        return self.layout.layer(layer, datatype)

    def rect(self, role, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"{self.cell.name}: empty {role} box ({left}, {bottom}, {right}, {top})")
        if self.swapped:
            left, bottom, right, top = bottom, left, top, right
        box = db.Box(nm(left), nm(bottom), nm(right), nm(top))
        self.cell.shapes(self.index(role)).insert(box)
        return box

    def centred(self, role, x, y, width, height):
        return self.rect(role, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, role, text, x, y):
        if self.swapped:
            x, y = y, x
        self.cell.shapes(self.index(role, labels=True)).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def place(self, child, x, y, mirror_x=False, mirror_y=False):
        """An instance of child; mirror_x flips left to right, mirror_y top to bottom."""
        if mirror_x and mirror_y:
            turn = db.Trans.R180
        elif mirror_x:
            turn = db.Trans.M90
        elif mirror_y:
            turn = db.Trans.M0
        else:
            turn = db.Trans.R0
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(nm(x), nm(y))) * turn))

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(path), options)


def nm(microns):
    return int(round(microns / DBU))


# ------------------------------------------------------------------
# pads and via stacks
# ------------------------------------------------------------------

def enclosure(kit, conductor, cut):
    """(side, end) enclosure of a cut by a conductor."""
    if cut == "contact":
        return kit.rule("local_contact_enclosure"), kit.rule("local_contact_enclosure_end")
    return kit.rule(f"{conductor}_{cut}_enclosure"), kit.rule(f"{conductor}_{cut}_enclosure_end")


def pad(kit, conductor, cuts, long_axis="y", area=True):
    """(width, height) of a conductor pad over cuts that share one centre."""
    side = end = kit.rule(f"{conductor}_width") / 2
    for cut in cuts:
        half = kit.rule(f"{cut}_size") / 2
        inner, outer = enclosure(kit, conductor, cut)
        side, end = max(side, half + inner), max(end, half + outer)
    short, long = 2 * side, 2 * end
    if area and short * long < kit.rule(f"{conductor}_area"):
        long = kit.rule(f"{conductor}_area") / short
    short, long = 2 * kit.snap(short / 2), 2 * kit.snap(long / 2)
    return (short, long) if long_axis == "y" else (long, short)


def cuts_between(kit, low, high):
    """The cuts from conductor low up to conductor high."""
    names = kit.stack["conductors"]
    return kit.stack["cuts"][names.index(low) + 1:names.index(high) + 1]


def conductors_between(kit, low, high):
    names = kit.stack["conductors"]
    return names[names.index(low):names.index(high) + 1]


def stack_pads(kit, low, high, long_axis="y", below=None):
    """[(conductor, (width, height))] of the pads of a via stack."""
    layers, cuts, pads = conductors_between(kit, low, high), cuts_between(kit, low, high), []
    for position, conductor in enumerate(layers):
        under = [cuts[position - 1]] if position > 0 else [below] if below else []
        near = under + ([cuts[position]] if position < len(cuts) else [])
        pads.append((conductor, pad(kit, conductor, near, long_axis)))
    return pads


def stack(drawing, x, y, low, high, long_axis="y", skip=(), below=None):
    """Cuts and pads from conductor low up to conductor high at one point.

    No pad is drawn on the conductors in skip. A cut named in below lies under
    the lowest pad too, and is drawn by the caller.
    """
    kit = drawing.kit
    for cut in cuts_between(kit, low, high):
        size = kit.rule(f"{cut}_size")
        drawing.centred(cut, x, y, size, size)
    for conductor, (width, height) in stack_pads(kit, low, high, long_axis, below):
        if conductor not in skip:
            drawing.centred(conductor, x, y, width, height)
