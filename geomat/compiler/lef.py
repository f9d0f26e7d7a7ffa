# ------------------------------------------------------------------
# lef.py   LEF abstracts with pins read back from GDS labels
# ------------------------------------------------------------------

import gdstk

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


def _boxes(polygons):
    found = []
    for polygon in polygons:
        (left, bottom), (right, top) = polygon.bounding_box()
        found.append((left, bottom, right, top))
    return found


def _touches(box, x, y):
    left, bottom, right, top = box
    return left - 1e-6 <= x <= right + 1e-6 and bottom - 1e-6 <= y <= top + 1e-6


def _connected(boxes, seeds):
    """The boxes that touch the seeds, directly or through each other."""
    chosen, grown = set(seeds), True
    while grown:
        grown = False
        for index, box in enumerate(boxes):
            if index in chosen:
                continue
            if any(box[0] <= boxes[other][2] and boxes[other][0] <= box[2] and box[1] <= boxes[other][3]
                   and boxes[other][1] <= box[3] for other in chosen):
                chosen.add(index)
                grown = True
    return chosen


def read_pins(kit, gds_path, cell_name):
    """{pin: {lef layer: [boxes]}} and {lef layer: [boxes]} of the other metal, from the GDS alone."""
    library = gdstk.read_gds(str(gds_path))
    top = next((cell for cell in library.cells if cell.name == cell_name), None)
    if top is None:
        raise ValueError(f"{gds_path}: no cell {cell_name}")
    flat = top.copy(cell_name + "_flat").flatten()
    pins, obstructions = {}, {}
    seen = set()
    for role, (layer, datatype) in kit.labels.items():
        drawn = kit.layers[role]
        lef_name = kit.lef_names[role]
        if (drawn, lef_name) in seen:
            continue
        seen.add((drawn, lef_name))
        boxes = _boxes(flat.get_polygons(layer=drawn[0], datatype=drawn[1]))
        used = set()
        for label in top.labels:
            if (label.layer, label.texttype) != (layer, datatype):
                continue
            seeds = [index for index, box in enumerate(boxes) if _touches(box, *label.origin)]
            if not seeds:
                raise ValueError(f"{gds_path}: label {label.text} on {layer}/{datatype} lies on no {role} shape")
            members = _connected(boxes, seeds)
            used |= members
            pins.setdefault(label.text, {}).setdefault(lef_name, []).extend(boxes[index] for index in sorted(members))
        rest = [box for index, box in enumerate(boxes) if index not in used]
        if rest:
            obstructions.setdefault(lef_name, []).extend(rest)
    return pins, obstructions


def write(kit, gds_path, cell_name, width, height, directions, path, site=None, symmetry="X Y"):
    """A LEF macro of the cell, its size and its labelled pins; site is (name, width) for a row cell."""
    pins, obstructions = read_pins(kit, gds_path, cell_name)
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    if site:
        name, step = site
        lines += [f"SITE {name}", "  CLASS CORE ;", "  SYMMETRY X Y ;", f"  SIZE {step:.3f} BY {height:.3f} ;",
                  f"END {name}", ""]
    lines += [f"MACRO {cell_name}", f"  CLASS {'CORE' if site else 'BLOCK'} ;", f"  FOREIGN {cell_name} 0 0 ;",
              "  ORIGIN 0 0 ;", f"  SIZE {width:.3f} BY {height:.3f} ;", f"  SYMMETRY {symmetry} ;"]
    if site:
        lines.append(f"  SITE {site[0]} ;")
    for name in sorted(pins):
        if name not in directions:
            raise ValueError(f"{gds_path}: label {name} names no port of {cell_name}")
        lines += [f"  PIN {name}", f"    DIRECTION {directions[name]} ;",
                  f"    USE {SUPPLIES.get(name, 'SIGNAL')} ;", "    PORT"]
        for layer, boxes in pins[name].items():
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        RECT {left:.3f} {bottom:.3f} {right:.3f} {top:.3f} ;" for left, bottom, right, top in boxes]
        lines += ["    END", f"  END {name}"]
    missing = sorted(set(directions) - set(pins))
    if missing:
        raise ValueError(f"{gds_path}: no label for port {', '.join(missing)} of {cell_name}")
    if obstructions:
        lines.append("  OBS")
        for layer, boxes in obstructions.items():
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      RECT {left:.3f} {bottom:.3f} {right:.3f} {top:.3f} ;" for left, bottom, right, top in boxes]
        lines.append("  END")
    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    path.write_text("\n".join(lines))
