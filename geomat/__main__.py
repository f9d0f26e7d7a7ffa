# ------------------------------------------------------------------
# __main__.py   build every view of one kit
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import kits
from .cells import bitcell, periphery, rowdrv, slices, tap
from .compiler import netlist, tiler, views
from .layout import primitives

SIZES = ((8, 8), (16, 16))


def parts(kit):
    """Every part of the build, at its sizes."""
    sizes = bitcell.Sizes.starting(kit)
    site = tiler.site(kit, sizes)
    return ([bitcell.part(kit, sizes, site), tap.part(kit, sizes, site)]
            + [tiler.core(kit, rows, columns, sizes) for rows, columns in SIZES]
            + [primitives.part(kit, sizing, arrangement, name)
               for name, (sizing, arrangement) in primitives.INSTANCES.items()]
            + [make(kit) for make in periphery.PARTS]
            + [slices.read_slice(kit), slices.reference_slice(kit), tiler.read_stack(kit), tiler.group(kit),
               slices.write_slice(kit), slices.reference_write_slice(kit), tiler.write_stack(kit),
               tiler.reference_column(kit)]
            + rowdrv.parts(kit))


def build(kit_name, folder):
    kit = kits.load(kit_name)
    folder.mkdir(parents=True, exist_ok=True)
    for part in parts(kit):
        views.write(kit, part, folder)
    (folder / "levels.spice").write_text(netlist.levels(kit))

    shape, _ = bitcell.plan(kit, bitcell.Sizes.starting(kit))
    report = folder / "bitcell.txt"
    report.write_text(f"kit            {kit.name}\n"
                      f"width_um       {shape.width:.3f}\n"
                      f"height_um      {shape.height:.3f}\n"
                      f"area_um2       {shape.area:.4f}\n"
                      f"binding_x      {shape.binding_x}\n"
                      f"binding_y      {shape.binding_y}\n")
    return shape


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m geomat")
    parser.add_argument("kit", help=f"one of {', '.join(kits.KNOWN)}")
    parser.add_argument("--out", default=None, help="folder of the views (default build/<kit>)")
    arguments = parser.parse_args(argv)
    try:
        shape = build(arguments.kit, Path(arguments.out or f"build/{arguments.kit}"))
    except (kits.KitError, ValueError) as error:
        print(f"geomat: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.kit}: gc2t {shape.width:.3f} x {shape.height:.3f} um = {shape.area:.4f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
