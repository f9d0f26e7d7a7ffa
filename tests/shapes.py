# ------------------------------------------------------------------
# shapes.py   reading of drawn parts for their tests
# ------------------------------------------------------------------

import klayout.db as db

from geomat.layout.draw import DBU, nm


def outlines(part, name):
    """Boundary boxes of the placed instances of one cell, in the part's frame."""
    drawing = part.drawing
    boundary = drawing.index("boundary")
    return [instance.cell.bbox_per_layer(boundary).transformed(instance.trans)
            for instance in drawing.cell.each_inst() if instance.cell.name == name]


def merged(part, role):
    """Every shape of a layer in the part and below it, merged."""
    drawing = part.drawing
    return db.Region(drawing.cell.begin_shapes_rec(drawing.index(role))).merged()


def covers(region, left, bottom, right, top):
    """Whether region holds the whole box, given in um."""
    box = db.Region(db.Box(nm(left), nm(bottom), nm(right), nm(top)))
    return (box - region).is_empty()


def centres(part, role):
    """(x, y) in um of the centres of the part's own shapes on one layer."""
    drawing = part.drawing
    return [(box.center().x * DBU, box.center().y * DBU)
            for box in (shape.bbox() for shape in drawing.cell.shapes(drawing.index(role)).each())]
