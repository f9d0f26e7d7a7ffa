# ------------------------------------------------------------------
# test_column.py   one bitcell column with supply spines
# ------------------------------------------------------------------

import klayout.db as db
import pytest

from geomat.compiler import tiler

ROWS = 16


@pytest.fixture
def column(kit):
    return tiler.column(kit, ROWS)


def shape_under(part, port):
    """Box of the merged shape on the port's layer under its label."""
    drawing = part.drawing
    dbu = drawing.layout.dbu
    region = db.Region(drawing.cell.begin_shapes_rec(drawing.index(port.layer))).merged()
    point = db.Point(round(port.x / dbu), round(port.y / dbu))
    boxes = [polygon.bbox() for polygon in region.each() if polygon.inside(point)]
    assert len(boxes) == 1, port
    box = boxes[0]
    return box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu


# ------------------------------------------------------------------
# ports
# ------------------------------------------------------------------

def test_column_is_named_for_its_rows(column):
    assert column.name == f"gc_column_{ROWS}"


@pytest.mark.parametrize("name, use", [("VDD", "power"), ("VSS", "ground")])
def test_supply_spines_reach_the_bottom_edge(kit, column, name, use):
    port = column.port(name)
    assert port.layer == kit.stack["column"]
    assert port.use == use
    assert "bottom" in port.edges
    left, bottom, right, top = shape_under(column, port)
    assert bottom == pytest.approx(0.0)
    assert top == pytest.approx(column.height)


def test_spines_stand_either_side_of_the_cells(column):
    assert column.port("VSS").x < column.port("WBL0").x < column.port("VDD").x
    assert column.port("VSS").x < column.port("RBL0").x < column.port("VDD").x


@pytest.mark.parametrize("name", ["WBL0", "RBL0"])
def test_bit_lines_run_up_the_column(kit, column, name):
    port = column.port(name)
    assert port.vertical
    assert port.layer == kit.stack["column"]
    _, bottom, _, top = shape_under(column, port)
    assert bottom == pytest.approx(0.0)
    assert top == pytest.approx(column.height)


@pytest.mark.parametrize("prefix", ["WWL", "RWL"])
def test_word_lines_run_across(kit, column, prefix):
    ports = [port for port in column.ports if port.name.startswith(prefix)]
    assert [port.name for port in ports] == [f"{prefix}{row}" for row in range(ROWS)]
    for port in ports:
        assert port.horizontal
        assert port.layer == kit.stack["row"]
        assert 0 < port.y < column.height


@pytest.mark.parametrize("prefix", ["WWL", "RWL"])
def test_word_lines_reach_both_side_edges(column, prefix):
    for port in column.ports:
        if port.name.startswith(prefix):
            left, _, right, _ = shape_under(column, port)
            assert left == pytest.approx(0.0) and right == pytest.approx(column.width), port.name


def test_every_terminal_once(column):
    assert len(column.terminals) == len(column.ports) == 2 * ROWS + 4


# ------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------

def test_netlist_places_the_inner_grid_once(column):
    *inner, own = column.netlist
    lines = own.splitlines()
    assert lines[0] == f".subckt {column.name} {' '.join(column.terminals)}"
    assert lines[-1] == ".ends"
    calls = [line.split() for line in lines[1:-1]]
    assert len(calls) == 1
    grid = f"{column.name}_cells"
    assert calls[0][-1] == grid
    assert calls[0][1:-1] == list(column.terminals)
    assert sum(text.startswith(f".subckt {grid} ") for text in inner) == 1
