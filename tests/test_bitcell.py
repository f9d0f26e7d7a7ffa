# ------------------------------------------------------------------
# test_bitcell.py   gc2t sizes, grid, area and outline
# ------------------------------------------------------------------

import dataclasses

import pytest

from geomat import kits
from geomat.cells import bitcell, tap

GRID = 0.005

MINIMA = [
    # kit      size            minimum  rule
    ("sky130", "write_width",  0.420,   "pfet_01v8 W"),
    ("sky130", "write_length", 0.150,   "poly.1a"),
    ("sky130", "read_width",   0.420,   "nfet_01v8 W"),
    ("sky130", "read_length",  0.150,   "poly.1a"),
    ("sg13g2", "write_width",  0.150,   "Act.a"),
    ("sg13g2", "write_length", 0.130,   "Gat.a2"),
    ("sg13g2", "read_width",   0.150,   "Act.a"),
    ("sg13g2", "read_length",  0.130,   "Gat.a1"),
]


def sized(kit, **change):
    return dataclasses.replace(bitcell.Sizes.starting(kit), **change)


def draw_tap(kit):
    _, shape = bitcell.draw(kit)
    return tap.draw(kit, shape)


def on_grid(microns):
    return abs(microns / GRID - round(microns / GRID)) < 1e-6


# ------------------------------------------------------------------
# device sizes
# ------------------------------------------------------------------

@pytest.mark.parametrize("name, size, minimum, rule", MINIMA)
def test_size_below_minimum_names_rule(name, size, minimum, rule):
    kit = kits.load(name)
    with pytest.raises(kits.KitError) as error:
        bitcell.draw(kit, sized(kit, **{size: round(minimum - GRID, 3)}))
    assert rule in str(error.value)


@pytest.mark.parametrize("name, size, minimum, rule", MINIMA)
def test_size_at_minimum_draws(name, size, minimum, rule):
    kit = kits.load(name)
    _, shape = bitcell.draw(kit, sized(kit, **{size: minimum}))
    assert shape.area > 0


@pytest.mark.parametrize("name, size, minimum, rule", MINIMA)
def test_size_off_grid_is_refused(name, size, minimum, rule):
    kit = kits.load(name)
    with pytest.raises(kits.KitError, match="grid"):
        bitcell.check_sizes(kit, sized(kit, **{size: minimum + GRID / 2}))


# ------------------------------------------------------------------
# outline
# ------------------------------------------------------------------

def test_area_below_four_square_microns(kit):
    _, shape = bitcell.draw(kit)
    assert shape.area < 4.0


def test_outline_on_grid(kit):
    drawing, shape = bitcell.draw(kit)
    assert on_grid(shape.width) and on_grid(shape.height)

    boundary = drawing.cell.bbox_per_layer(drawing.index("boundary"))
    assert boundary.width() * drawing.layout.dbu == pytest.approx(shape.width)
    assert boundary.height() * drawing.layout.dbu == pytest.approx(shape.height)


@pytest.mark.parametrize("draw", [bitcell.draw, draw_tap], ids=["gc2t", "gc_tap"])
def test_every_shape_inside_boundary(kit, draw):
    drawing, _ = draw(kit)
    layout, cell = drawing.layout, drawing.cell
    boundary = cell.bbox_per_layer(drawing.index("boundary"))
    assert not boundary.empty()

    outside = []
    for index in layout.layer_indexes():
        box = cell.bbox_per_layer(index)
        if not box.empty() and not box.inside(boundary):
            outside.append(f"{layout.get_info(index)} {box}")
    assert not outside, f"{cell.name} outside {boundary}: {outside}"


# ------------------------------------------------------------------
# binding edge
# ------------------------------------------------------------------

def poly_space_copy(kit, kit_copy, value):
    rule = kit.rule_name("poly_space")
    line = f'poly_space = {{ value = {value:.3f}, rule = "{rule}" }}'
    return kits.load(kit.name, kit_copy(kit.name, "rules", "poly_space", line))


def test_wide_poly_space_binds_both_edges(kit, kit_copy):
    wide = poly_space_copy(kit, kit_copy, 2.0)
    shape, _ = bitcell.plan(wide, bitcell.Sizes.starting(wide))
    expected = f"poly ({kit.rule_name('poly_space')})"
    assert shape.binding_x == expected
    assert shape.binding_y == expected


def test_binding_edge_sets_width(kit, kit_copy):
    # poly space enters the width only at the poly edge, so a wider space moves it by half
    narrow = poly_space_copy(kit, kit_copy, 2.0)
    narrow_shape, _ = bitcell.plan(narrow, bitcell.Sizes.starting(narrow))
    wide = poly_space_copy(kit, kit_copy, 2.2)
    wide_shape, _ = bitcell.plan(wide, bitcell.Sizes.starting(wide))
    assert wide_shape.width - narrow_shape.width == pytest.approx(0.1)


def test_wide_metal2_space_binds_x_instead(kit, kit_copy):
    # the other order: a column-metal space above every other edge takes the x pitch
    rule = kit.rule_name("metal2_space")
    line = f'metal2_space = {{ value = 2.000, rule = "{rule}" }}'
    wide = kits.load(kit.name, kit_copy(kit.name, "rules", "metal2_space", line))
    shape, _ = bitcell.plan(wide, bitcell.Sizes.starting(wide))
    assert shape.binding_x == f"metal2 ({rule})"
    assert shape.binding_x != bitcell.plan(kit, bitcell.Sizes.starting(kit))[0].binding_x


def test_starting_cells_bind_on_diffusion_and_poly(kit):
    shape, _ = bitcell.plan(kit, bitcell.Sizes.starting(kit))
    assert shape.binding_x == f"diffusion ({kit.rule_name('diff_space')})"
    assert shape.binding_y == f"poly ({kit.rule_name('poly_space')})"
