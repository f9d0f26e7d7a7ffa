# ------------------------------------------------------------------
# views.py   GDS, SPICE and LEF of one part
# ------------------------------------------------------------------

from . import lef, netlist


def write(kit, part, folder):
    """The views of a part, named after it, into folder."""
    gds = folder / f"{part.name}.gds"
    part.drawing.write(gds)
    (folder / f"{part.name}.spice").write_text(netlist.document(kit, part.name, part.netlist))
    if part.lef:
        lef.write(kit, part, gds, folder / f"{part.name}.lef")
