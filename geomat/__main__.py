# ------------------------------------------------------------------
# __main__.py   build every view of one kit
# ------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

from . import kits
from .cells import bitcell, tap
from .compiler import lef, netlist, tiler
from .layout import primitives

SIZES = ((8, 8), (16, 16))
BITCELL_DIRECTIONS = {"WWL": "INPUT", "WBL": "INPUT", "RWL": "INPUT", "RBL": "INOUT", "VDD": "INOUT", "VSS": "INOUT"}


def build(kit_name, folder):
    kit = kits.load(kit_name)
    folder.mkdir(parents=True, exist_ok=True)
    sizes = bitcell.Sizes.starting(kit)

    # bitcell and tie
    cell, shape = bitcell.draw(kit, sizes)
    tie, tap_width = tap.draw(kit, shape)
    cell.write(folder / f"{bitcell.NAME}.gds")
    tie.write(folder / f"{tap.NAME}.gds")
    (folder / f"{bitcell.NAME}.spice").write_text(netlist.bitcell_netlist(kit, sizes))
    (folder / f"{tap.NAME}.spice").write_text(netlist.tap_netlist(kit, tap.NAME))

    # one row site that both widths fill
    step = math.gcd(round(shape.width * 1000), round(tap_width * 1000)) / 1000
    site = ("gc_site", step)
    lef.write(kit, folder / f"{bitcell.NAME}.gds", bitcell.NAME, shape.width, shape.height, BITCELL_DIRECTIONS,
              folder / f"{bitcell.NAME}.lef", site)
    lef.write(kit, folder / f"{tap.NAME}.gds", tap.NAME, tap_width, shape.height,
              {"VDD": "INOUT", "VSS": "INOUT"}, folder / f"{tap.NAME}.lef", site)

    # bare arrays
    for rows, columns in SIZES:
        array, _, _ = tiler.core(kit, rows, columns, sizes)
        array.cell.write(folder / f"{array.name}.gds")
        (folder / f"{array.name}.spice").write_text(netlist.core_netlist(kit, sizes, array.name, rows, columns))
        directions = {port: ("INOUT" if port.startswith(("RBL", "VDD", "VSS")) else "INPUT")
                      for port in netlist.core_ports(rows, columns)}
        lef.write(kit, folder / f"{array.name}.gds", array.name, array.width, array.height, directions,
                  folder / f"{array.name}.lef")

    # one cell of each primitive
    for name, (sizing, arrangement) in primitives.INSTANCES.items():
        primitives.write_views(kit, sizing, arrangement, name, folder)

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
