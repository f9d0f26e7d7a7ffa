# ------------------------------------------------------------------
# test_part.py   the part record, its ports and the one writer
# ------------------------------------------------------------------

import pytest

from geomat import kits
from geomat.__main__ import parts
from geomat.cells import bitcell, tap
from geomat.compiler import lefcheck, netlist, tiler, views
from geomat.layout.part import Port


# ------------------------------------------------------------------
# port records
# ------------------------------------------------------------------

@pytest.mark.parametrize("field, value", [("direction", "in"), ("use", "supply"), ("edges", ("west",))])
def test_garbled_port_is_refused(field, value):
    fields = {"name": "A", "direction": "input", "layer": "metal1", "x": 0.0, "y": 0.0, "edges": (), "use": "signal"}
    fields[field] = value
    with pytest.raises(ValueError, match=field):
        Port(**fields)


def test_port_knows_its_edges():
    across = Port("WWL", "input", "metal1", 0.5, 1.0, ("left", "right"))
    along = Port("WBL", "input", "metal2", 0.3, 1.0, ("bottom", "top"))
    assert across.horizontal and not across.vertical
    assert along.vertical and not along.horizontal


# ------------------------------------------------------------------
# parts of the build
# ------------------------------------------------------------------

def test_build_holds_every_cell_once(kit):
    names = [part.name for part in parts(kit)]
    assert len(names) == len(set(names))
    assert {"gc2t", "gc_tap", "gc_core_8x8", "gc_core_16x16", "prim_guard_p"} <= set(names)


def test_every_terminal_has_a_port_in_its_netlist(kit):
    for part in parts(kit):
        header = next(line for line in part.netlist[-1].splitlines() if line.startswith(".subckt"))
        assert header.split()[2:] == list(part.terminals), part.name


def test_array_ports_follow_the_bitcell(kit):
    cell = bitcell.part(kit)
    array = tiler.core(kit, 8, 8)
    for port in cell.ports:
        copies = [one for one in array.ports if one.name.rstrip("0123456789") == port.name]
        assert {one.edges for one in copies} == {port.edges}
        assert {one.layer for one in copies} == {port.layer}
        assert len(copies) == 8


def test_row_cells_share_one_site(kit):
    sizes = bitcell.Sizes.starting(kit)
    name, step = tiler.site(kit, sizes)
    for part in (bitcell.part(kit, sizes, (name, step)), tap.part(kit, sizes, (name, step))):
        assert part.width / step == pytest.approx(round(part.width / step))


def test_one_writer_gives_views_that_read_back(kit, tmp_path):
    part = tiler.core(kit, 8, 8)
    views.write(kit, part, tmp_path)
    assert {path.suffix for path in tmp_path.iterdir()} == {".gds", ".spice", ".lef"}
    assert lefcheck.compare(kit, tmp_path / f"{part.name}.lef", tmp_path / f"{part.name}.gds", part.name) == []


# ------------------------------------------------------------------
# kit facts asked by role
# ------------------------------------------------------------------

def test_device_line_follows_the_kit_data(kit_copy):
    path = kit_copy("sky130", "netlist", "unit", 'unit = "u"')
    kit = kits.load("sky130", path)
    text = netlist.document(kit, bitcell.NAME, bitcell.part(kit).netlist)
    assert "W=0.42u L=0.18u" in text


def test_tie_implant_follows_the_kit_data(kit_copy):
    path = kit_copy("sky130", "implants", "ntap", 'ntap = ""')
    kit = kits.load("sky130", path)
    drawing = tap.part(kit).drawing
    assert drawing.cell.bbox_per_layer(drawing.index("nimplant")).empty()
    assert not drawing.cell.bbox_per_layer(drawing.index("pimplant")).empty()
