# ------------------------------------------------------------------
# lef.py   LEF abstracts of the ports, checked against GDS labels
# ------------------------------------------------------------------

import gdstk

from ..layout.draw import nm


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


def _labels(kit, top):
    """[(text, label layer, x, y)] of the top cell's labels on the kit's label layers."""
    layers = set(kit.labels.values())
    return [(label.text, (label.layer, label.texttype), *label.origin) for label in top.labels
            if (label.layer, label.texttype) in layers]


def check_labels(kit, gds_path, part, top):
    """Refuse a GDS whose labels are not the part's ports, one for one."""
    ports = {(port.name, kit.labels[port.layer], nm(port.x), nm(port.y)) for port in part.ports}
    names = {port.name for port in part.ports}
    found = set()
    for text, layer, x, y in _labels(kit, top):
        if text not in names:
            raise ValueError(f"{gds_path}: label {text} names no port of {part.name}")
        if (text, layer, nm(x), nm(y)) not in ports:
            raise ValueError(f"{gds_path}: label {text} at ({x:g}, {y:g}) on {layer[0]}/{layer[1]} is at no port {text}")
        found.add((text, layer, nm(x), nm(y)))
    missing = sorted({port[0] for port in ports - found})
    if missing:
        raise ValueError(f"{gds_path}: no label for port {', '.join(missing)} of {part.name}")


def read_pins(kit, gds_path, part):
    """{pin: {lef layer: [boxes]}} and {lef layer: [boxes]} of the other metal, from the ports and the GDS."""
    library = gdstk.read_gds(str(gds_path))
    top = next((cell for cell in library.cells if cell.name == part.name), None)
    if top is None:
        raise ValueError(f"{gds_path}: no cell {part.name}")
    check_labels(kit, gds_path, part, top)
    flat = top.copy(part.name + "_flat").flatten()
    pins, obstructions = {}, {}
    seen = set()
    for role in kit.labels:
        drawn = kit.layers[role]
        lef_name = kit.lef_names[role]
        if (drawn, lef_name) in seen:
            continue
        seen.add((drawn, lef_name))
        boxes = _boxes(flat.get_polygons(layer=drawn[0], datatype=drawn[1]))
        used = set()
        for port in part.ports:
            if kit.layers[port.layer] != drawn:
                continue
            seeds = [index for index, box in enumerate(boxes) if _touches(box, port.x, port.y)]
            if not seeds:
                raise ValueError(f"{gds_path}: port {port.name} at ({port.x:g}, {port.y:g}) lies on no {role} shape")
            members = _connected(boxes, seeds)
            used |= members
            pins.setdefault(port.name, {}).setdefault(lef_name, []).extend(boxes[index] for index in sorted(members))
        rest = [box for index, box in enumerate(boxes) if index not in used]
        if rest:
            obstructions.setdefault(lef_name, []).extend(rest)
    return pins, obstructions


def write(kit, part, gds_path, path, symmetry="X Y"):
    """A LEF macro of the part, its size and its pins; a part with a site is a row cell."""
    pins, obstructions = read_pins(kit, gds_path, part)
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    if part.site:
        name, step = part.site
        lines += [f"SITE {name}", "  CLASS CORE ;", "  SYMMETRY X Y ;", f"  SIZE {step:.3f} BY {part.height:.3f} ;",
                  f"END {name}", ""]
    lines += [f"MACRO {part.name}", f"  CLASS {'CORE' if part.site else 'BLOCK'} ;", f"  FOREIGN {part.name} 0 0 ;",
              "  ORIGIN 0 0 ;", f"  SIZE {part.width:.3f} BY {part.height:.3f} ;", f"  SYMMETRY {symmetry} ;"]
    if part.site:
        lines.append(f"  SITE {part.site[0]} ;")
    for name in sorted(pins):
        port = part.port(name)
        lines += [f"  PIN {name}", f"    DIRECTION {port.direction.upper()} ;", f"    USE {port.use.upper()} ;", "    PORT"]
        for layer, boxes in pins[name].items():
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        RECT {left:.3f} {bottom:.3f} {right:.3f} {top:.3f} ;" for left, bottom, right, top in boxes]
        lines += ["    END", f"  END {name}"]
    if obstructions:
        lines.append("  OBS")
        for layer, boxes in obstructions.items():
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      RECT {left:.3f} {bottom:.3f} {right:.3f} {top:.3f} ;" for left, bottom, right, top in boxes]
        lines.append("  END")
    lines += [f"END {part.name}", "", "END LIBRARY", ""]
    path.write_text("\n".join(lines))
