# ------------------------------------------------------------------
# lefcheck.py   LEF pins read back against the GDS labels
# ------------------------------------------------------------------

import re
import sys
from pathlib import Path

import gdstk

from .. import kits

TOLERANCE = 1e-6


class LefError(ValueError):
    """A LEF file that cannot be read."""


def read_lef(path):
    """{macro: {"size": (w, h), "pins": {pin: {layer: [boxes]}}}} of a LEF file."""
    macros, macro, pin, layer, in_port = {}, None, None, None, False
    lines = Path(path).read_text().splitlines()
    for number, raw in enumerate(lines, 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.rstrip(";").split()
        where = f"{path}:{number}"
        if words[0] == "MACRO" and len(words) == 2:
            macro = macros.setdefault(words[1], {"size": None, "pins": {}})
        elif words[0] == "SIZE" and macro is not None and pin is None:
            match = re.fullmatch(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", line)
            if not match:
                raise LefError(f"{where}: garbled SIZE line '{raw.strip()}'")
            macro["size"] = (_number(match[1], where), _number(match[2], where))
        elif words[0] == "PIN" and macro is not None:
            if len(words) != 2:
                raise LefError(f"{where}: garbled PIN line '{raw.strip()}'")
            pin = macro["pins"].setdefault(words[1], {})
        elif words[0] == "PORT" and pin is not None:
            in_port = True
        elif words[0] == "LAYER" and in_port:
            if len(words) != 2:
                raise LefError(f"{where}: garbled LAYER line '{raw.strip()}'")
            layer = pin.setdefault(words[1], [])
        elif words[0] == "RECT" and in_port:
            if layer is None or len(words) != 5:
                raise LefError(f"{where}: garbled RECT line '{raw.strip()}'")
            layer.append(tuple(_number(word, where) for word in words[1:]))
        elif words[0] == "END" and in_port and len(words) == 1:
            in_port, layer = False, None
        elif words[0] == "END" and pin is not None and len(words) == 2 and words[1] in macro["pins"]:
            pin = None
    if not macros:
        raise LefError(f"{path}: no MACRO")
    return macros


def _number(word, where):
    try:
        return float(word)
    except ValueError:
        raise LefError(f"{where}: '{word}' is not a number") from None


def read_labels(kit, gds_path, cell_name):
    """[(text, lef layer, x, y)] of the labels in the top cell, and its boundary size."""
    library = gdstk.read_gds(str(gds_path))
    top = next((cell for cell in library.cells if cell.name == cell_name), None)
    if top is None:
        raise LefError(f"{gds_path}: no cell {cell_name}")
    names = {kit.labels[role]: kit.lef_names[role] for role in kit.labels}
    labels = [(label.text, names[(label.layer, label.texttype)], *label.origin) for label in top.labels
              if (label.layer, label.texttype) in names]
    layer, datatype = kit.layers["boundary"]
    boxes = [polygon.bounding_box() for polygon in top.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
    if not boxes:
        raise LefError(f"{gds_path}: {cell_name} has no boundary shape on {layer}/{datatype}")
    (left, bottom), (right, top_edge) = boxes[0]
    return labels, (right - left, top_edge - bottom)


def compare(kit, lef_path, gds_path, cell_name):
    """Faults found between the LEF macro and the GDS labels; an empty list when they agree."""
    macros = read_lef(lef_path)
    if cell_name not in macros:
        raise LefError(f"{lef_path}: no MACRO {cell_name}")
    macro = macros[cell_name]
    labels, size = read_labels(kit, gds_path, cell_name)
    faults = []
    if macro["size"] is None:
        faults.append(f"{cell_name}: the LEF has no SIZE")
    elif any(abs(one - two) > kit.grid / 2 for one, two in zip(macro["size"], size)):
        faults.append(f"{cell_name}: LEF SIZE {macro['size'][0]:g} BY {macro['size'][1]:g} is not the boundary "
                      f"{size[0]:g} by {size[1]:g}")
    labelled = set()
    for text, layer, x, y in labels:
        boxes = macro["pins"].get(text, {}).get(layer, [])
        if not any(left - TOLERANCE <= x <= right + TOLERANCE and bottom - TOLERANCE <= y <= top + TOLERANCE
                   for left, bottom, right, top in boxes):
            faults.append(f"{cell_name}: label {text} at ({x:g}, {y:g}) on {layer} lies in no RECT of its PIN")
        labelled.add(text)
    for pin in sorted(set(macro["pins"]) - labelled):
        faults.append(f"{cell_name}: PIN {pin} has no label in the GDS")
    return faults


def main(argv=None):
    arguments = argv if argv is not None else sys.argv[1:]
    if not arguments:
        print("usage: python -m geomat.compiler.lefcheck KIT [FOLDER]", file=sys.stderr)
        return 2
    kit = kits.load_for("lefcheck", arguments[0])
    if kit is None:
        return 2
    folder = Path(arguments[1] if len(arguments) > 1 else f"build/{arguments[0]}")
    lefs = sorted(folder.glob("*.lef"))
    if not lefs:
        print(f"lefcheck: no LEF in {folder}", file=sys.stderr)
        return 1
    faults = []
    for lef in lefs:
        try:
            faults += compare(kit, lef, lef.with_suffix(".gds"), lef.stem)
        except (LefError, OSError) as error:
            faults.append(str(error))
    for fault in faults:
        print(f"lefcheck: {fault}", file=sys.stderr)
    print(f"lefcheck: {len(lefs)} LEF files, {len(faults)} faults")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
