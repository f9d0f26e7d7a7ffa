# ------------------------------------------------------------------
# test_column.py   bitcell columns, the column group and its reference
# ------------------------------------------------------------------

import klayout.db as db
import pytest

from geomat.cells import bitcell, slices
from geomat.compiler import tiler
from geomat.layout.draw import DBU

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


# ------------------------------------------------------------------
# column group and reference column
# ------------------------------------------------------------------

TIERS    = slices.PITCHES
WORDS    = tuple(f"WWL{row}" for row in range(ROWS)) + tuple(f"RWL{row}" for row in range(ROWS))
CONTROLS = ("RBLR", "PRECHARGE_B", "SAES", "DUMMY", "SAED")


@pytest.fixture
def group(kit):
    return tiler.group(kit)


@pytest.fixture
def reference(kit):
    return tiler.reference_column(kit)


def calls(part):
    """{instance: [nets and cell]} of the part's own subcircuit."""
    lines = part.netlist[-1].splitlines()
    assert lines[0] == f".subckt {part.name} {' '.join(part.terminals)}"
    assert lines[-1] == ".ends"
    return {tokens[0]: tokens[1:] for tokens in (line.split() for line in lines[1:-1])}


def ports_named(part, name):
    return [port for port in part.ports if port.name == name]


def outline(part, name):
    """Boundary box of the one placed instance of a cell, in the part's frame."""
    drawing = part.drawing
    boundary = drawing.index("boundary")
    boxes = [instance.cell.bbox_per_layer(boundary).transformed(instance.trans)
             for instance in drawing.cell.each_inst() if instance.cell.name == name]
    assert len(boxes) == 1, name
    return boxes[0]


def test_group_terminals_run_tier_by_tier(group):
    tiers = [f"{net}{tier}" for tier in range(TIERS) for net in ("RBL", "Q") + CONTROLS]
    assert group.name == "gc_group"
    assert group.terminals == (WORDS[:ROWS] + tuple(f"WBL{column}" for column in range(TIERS)) + WORDS[ROWS:]
                               + ("VDD", "VSS") + tuple(tiers))


def test_reference_column_terminals(reference):
    assert reference.name == "gc_refcol"
    assert reference.terminals == (WORDS[:ROWS] + ("WBLR",) + WORDS[ROWS:]
                                   + ("RBLR", "VDD", "VSS", "PRECHARGE_B", "VMID", "WE", "VBN"))


@pytest.mark.parametrize("make", [tiler.group, tiler.reference_column], ids=lambda make: make.__name__)
def test_group_and_reference_bring_out_every_word_line(kit, make):
    part = make(kit)
    for word in WORDS:
        assert word in part.terminals
        assert part.port(word).horizontal


def test_each_column_reads_into_its_own_tier(kit, group):
    stack = tiler.read_stack(kit)
    placed = calls(group)
    cells = placed.pop("Xcells")
    assert cells[-1] == "gc_group_cells"
    assert [net for net in cells if net.startswith("RBL")] == [f"RBL{column}" for column in range(TIERS)]
    assert placed == {"Xstack": list(stack.terminals) + ["gc_rstack"]}
    assert sum(text.startswith(".subckt gc_rstack ") for text in group.netlist) == 1

    # the stack's nets keep the names of its terminals, tier by tier
    assert calls(stack) == {
        f"Xslice{tier}": [f"RBL{tier}", f"RBLR{tier}", f"PRECHARGE_B{tier}", f"SAES{tier}", f"DUMMY{tier}",
                          f"SAED{tier}", f"Q{tier}", "VDD", "VSS", "gc_rslice"]
        for tier in range(TIERS)}


def test_deeper_tiers_lie_lower_under_the_array(group):
    lowest_word = min(group.port(word).y for word in WORDS)
    for net in CONTROLS:
        heights = [group.port(f"{net}{tier}").y for tier in range(TIERS)]
        assert heights == sorted(heights, reverse=True), net
        assert len(set(heights)) == TIERS and heights[0] < lowest_word, net
        for tier in range(TIERS):
            assert set(group.port(f"{net}{tier}").edges) == {"left", "right"}, (net, tier)


def test_reference_column_places_its_cells_and_precharge(reference):
    placed = calls(reference)
    cells = placed.pop("Xcells")
    assert cells[-1] == "gc_refcol_cells"
    assert "RBLR" in cells and "WBLR" in cells
    assert placed.pop("Xprecharge") == ["RBLR", "PRECHARGE_B", "VDD", "gc_rref"]

    # write side
    assert list(placed) == ["Xwrite"]
    assert placed["Xwrite"][-1] == "gc_wref"


def test_reference_rows_hold_the_kit_number_of_cells_on_one_pair_of_bit_lines(kit, reference):
    cells = kit.periphery["reference_cells"]
    array = calls(reference)["Xcells"]
    inner = [text for text in reference.netlist if text.startswith(".subckt gc_refcol_cells ")]
    assert len(inner) == 1
    terminals = inner[0].splitlines()[0].split()[2:]
    nets = dict(zip(terminals, array[:-1]))
    for column in range(cells):
        assert nets[f"RBL{column}"] == "RBLR" and nets[f"WBL{column}"] == "WBLR", column
    assert f"RBL{cells}" not in nets
    assert sum(line.startswith("X") for line in inner[0].splitlines()) == ROWS * cells


def test_reference_bit_lines_meet_in_the_gaps_beside_the_array(kit, reference):
    cells = kit.periphery["reference_cells"]
    box = outline(reference, "gc_refcol_cells")
    region = db.Region(reference.drawing.cell.begin_shapes_rec(reference.drawing.index(kit.stack["column"])))
    pitch = slices.pitch(kit)
    left = box.left * DBU + (box.width() * DBU - cells * pitch) / 2
    plan = bitcell.plan(kit, bitcell.Sizes.starting(kit))[0]
    gaps = {"RBL": (box.bottom * DBU - 1.0, box.bottom * DBU, plan.read_bitline[0]),
            "WBL": (box.top * DBU, box.top * DBU + 1.0, plan.write_bitline[0])}
    for line, (low, high, x_line) in gaps.items():
        band = region & db.Region(db.Box(round(box.left), round(low / DBU), round(box.right), round(high / DBU)))
        pieces = list(band.merged().each())
        assert len(pieces) == 1, line
        span = pieces[0].bbox()
        for column in range(cells):
            x = left + column * pitch + (x_line if column % 2 == 0 else pitch - x_line)
            assert span.left * DBU < x < span.right * DBU, (line, column)


def test_reference_precharge_has_two_fingers_for_each_reference_cell(kit):
    precharge = slices.reference_slice(kit)
    devices = [line.split() for line in precharge.netlist[-1].splitlines() if line.startswith(("M", "X"))]
    assert len(devices) == 2 * kit.periphery["reference_cells"]
    assert all(fields[2] == "PRECHARGE_B" and "RBLR" in (fields[1], fields[3]) for fields in devices)


def test_reference_column_stands_beside_the_group(group, reference):
    cells, beside = outline(reference, "gc_refcol_cells"), outline(group, "gc_group_cells")
    assert (cells.bottom, cells.top) == (beside.bottom, beside.top)
    assert cells.top * DBU == pytest.approx(group.height)
    for word in WORDS:
        assert reference.port(word).y == pytest.approx(group.port(word).y), word


def test_reference_line_meets_every_tier_at_the_left_edge(kit, group, reference):
    lines = ports_named(reference, "RBLR")
    stubs = sorted(port.y for port in lines if port.edges == ("left",))
    tiers = sorted(group.port(f"RBLR{tier}").y for tier in range(TIERS))
    assert stubs == pytest.approx(tiers, abs=kit.grid / 2)

    # the precharge takes PRECHARGE_B of the shallowest tier
    precharge, = ports_named(reference, "PRECHARGE_B")
    assert precharge.edges == ("left",)
    assert precharge.y == pytest.approx(group.port("PRECHARGE_B0").y, abs=kit.grid / 2)
