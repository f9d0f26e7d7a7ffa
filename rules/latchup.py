# ------------------------------------------------------------------
# latchup.py   tie distance of every diffusion, in KLayout Python
# ------------------------------------------------------------------

import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from geomat import kits  # noqa: E402

SIDES = 256


def disc(radius):
    """A polygon inside the circle of radius (dbu), its corners on the circle."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * step / SIDES)),
                       round(radius * math.sin(2 * math.pi * step / SIDES))) for step in range(SIDES)]
    return db.Polygon(points)


def regions(kit, layout, cell):
    def layer(role):
        if not role or not kit.has(role):
            return db.Region()
        index = layout.find_layer(*kit.layers[role])
        return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()

    nwell, contact = layer("nwell"), layer("contact")
    pimplant = layer(kit.implant("pdiff"))
    if kit.layers["tap"] != kit.layers["diff"]:
        # diffusion and tap are separate layers, each typed by its implant
        diffusion, tap = layer("diff"), layer("tap")
        ndiff, pdiff = (diffusion & layer(kit.implant("ndiff"))) - nwell, diffusion & pimplant & nwell
        ptap, ntap = (tap & layer(kit.implant("ptap"))) - nwell, tap & layer(kit.implant("ntap")) & nwell
        return ndiff, pdiff, contact & ptap, contact & ntap

    # one active layer, n type wherever the p implant is absent
    active = layer("diff")
    ndiff, pdiff = active - pimplant - nwell, (active & pimplant) & nwell
    ptap = ((active & layer(kit.implant("ptap"))) - nwell).interacting(contact)
    ntap = ((active - pimplant) & nwell).interacting(contact)
    return ndiff, pdiff, ptap, ntap


def check(kit, gds_path, cell_name=None):
    """Faults [(rule, limit, box in um)] of one cell; refuses a file it cannot read."""
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise ValueError(f"{gds_path}: not readable as GDS ({error})") from None
    cell = layout.cell(cell_name) if cell_name else layout.top_cell()
    if cell is None:
        raise ValueError(f"{gds_path}: no cell {cell_name}")
    dbu = layout.dbu
    ndiff, pdiff, ptap, ntap = regions(kit, layout, cell)
    faults = []
    for diffusion, ties, key in ((ndiff, ptap, "latchup_ndiff_ptap"), (pdiff, ntap, "latchup_pdiff_ntap")):
        if diffusion.is_empty():
            continue
        limit = kit.rule(key)
        reach = ties.minkowski_sum(disc(limit / dbu)) if not ties.is_empty() else db.Region()
        for part in (diffusion - reach).each():
            box = part.bbox()
            faults.append((kit.rule_name(key), limit, (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)))
    return faults


def main(argv=None):
    arguments = argv if argv is not None else sys.argv[1:]
    if len(arguments) < 2:
        print("usage: python3 rules/latchup.py KIT GDS [GDS ...]", file=sys.stderr)
        return 2
    kit = kits.load_for("latchup", arguments[0])
    if kit is None:
        return 2
    failed = False
    for path in arguments[1:]:
        try:
            faults = check(kit, Path(path))
        except (ValueError, OSError) as error:
            print(f"latchup: {error}", file=sys.stderr)
            return 2
        for rule, limit, (left, bottom, right, top) in faults:
            print(f"latchup: {path}: {rule} diffusion beyond {limit:g} um of a tie at "
                  f"({left:.3f}, {bottom:.3f}; {right:.3f}, {top:.3f})")
        failed |= bool(faults)
        print(f"latchup: {path}: {len(faults)} faults")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
