# ------------------------------------------------------------------
# test_lef.py   pins read back from GDS labels
# ------------------------------------------------------------------

import gdstk
import pytest

from geomat.cells import bitcell
from geomat.compiler import lef, tiler


def bitcell_copy(views, kit, tmp_path):
    """The built gc2t library, its top cell, and the path for an edited copy."""
    library = gdstk.read_gds(str(views(kit.name) / "gc2t.gds"))
    cell = next(cell for cell in library.cells if cell.name == bitcell.NAME)
    return library, cell, tmp_path / "gc2t.gds"


def label_of(cell, text):
    return next(label for label in cell.labels if label.text == text)


def outline(cell):
    (left, bottom), (right, top) = cell.bounding_box()
    return left, bottom, right, top


# ------------------------------------------------------------------
# read back
# ------------------------------------------------------------------

def test_bitcell_pins_are_the_six_ports(kit, views):
    pins, _ = lef.read_pins(kit, views(kit.name) / "gc2t.gds", bitcell.part(kit))
    assert sorted(pins) == sorted(["WWL", "WBL", "RWL", "RBL", "VDD", "VSS"])


def test_core_pins_are_its_ports(kit, views):
    core = tiler.core(kit, 8, 8)
    pins, _ = lef.read_pins(kit, views(kit.name) / "gc_core_8x8.gds", core)
    assert sorted(pins) == sorted(core.terminals)


def test_written_lef_names_every_pin(kit, views):
    text = (views(kit.name) / "gc2t.lef").read_text()
    missing = [port for port in bitcell.part(kit).terminals if f"PIN {port}\n" not in text]
    assert not missing


# ------------------------------------------------------------------
# broken labels
# ------------------------------------------------------------------

def test_label_off_its_metal_is_refused(kit, views, tmp_path):
    library, cell, path = bitcell_copy(views, kit, tmp_path)
    left, bottom, right, top = outline(cell)

    # mid-height lies between the two supply straps, on no supply metal
    middle = ((left + right) / 2, (bottom + top) / 2)
    layer, datatype = kit.layers[kit.stack["supply"]]
    assert not any(polygon.contain(middle) for polygon in cell.get_polygons(layer=layer, datatype=datatype))
    label_of(cell, "VDD").origin = middle
    library.write_gds(str(path))

    with pytest.raises(ValueError, match="label VDD"):
        lef.read_pins(kit, path, bitcell.part(kit))


def test_missing_label_is_refused(kit, views, tmp_path):
    library, cell, path = bitcell_copy(views, kit, tmp_path)
    cell.remove(label_of(cell, "RBL"))
    library.write_gds(str(path))

    with pytest.raises(ValueError, match="port RBL"):
        lef.write(kit, bitcell.part(kit), path, tmp_path / "gc2t.lef")


def test_label_naming_no_port_is_refused(kit, views, tmp_path):
    library, cell, path = bitcell_copy(views, kit, tmp_path)
    word_line = label_of(cell, "WWL")
    cell.add(gdstk.Label("SN", word_line.origin, layer=word_line.layer, texttype=word_line.texttype))
    library.write_gds(str(path))

    with pytest.raises(ValueError, match="label SN"):
        lef.write(kit, bitcell.part(kit), path, tmp_path / "gc2t.lef")
