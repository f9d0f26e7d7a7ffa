# ------------------------------------------------------------------
# test_lefcheck.py   LEF read-back against GDS labels
# ------------------------------------------------------------------

import shutil

import pytest

from geomat.compiler import lefcheck
from geomat.compiler.lefcheck import LefError, compare, read_lef


@pytest.fixture
def built(views, tmp_path, kit):
    """Copies of the built gc2t views of one kit."""
    source = views(kit.name)
    for suffix in (".lef", ".gds"):
        shutil.copy(source / f"gc2t{suffix}", tmp_path / f"gc2t{suffix}")
    return tmp_path / "gc2t.lef", tmp_path / "gc2t.gds"


def edit_rect(lef_path, pin, change):
    """Move the first RECT of a pin by change on every coordinate."""
    lines, inside, done = lef_path.read_text().splitlines(), False, False
    for index, line in enumerate(lines):
        if line.strip() == f"PIN {pin}":
            inside = True
        if inside and not done and line.strip().startswith("RECT"):
            numbers = [float(word) for word in line.split()[1:5]]
            lines[index] = "        RECT " + " ".join(f"{value + change:.3f}" for value in numbers) + " ;"
            done = True
    lef_path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------
# agreement and its limits
# ------------------------------------------------------------------

def test_built_views_agree(built, kit):
    assert compare(kit, *built, "gc2t") == []


def test_label_just_outside_its_pin_fails(built, kit):
    lef_path, gds_path = built
    pins = read_lef(lef_path)["gc2t"]["pins"]
    layer = next(iter(pins["RBL"]))
    left, bottom, right, top = pins["RBL"][layer][0]
    text = lef_path.read_text().replace(f"RECT {left:.3f} {bottom:.3f} {right:.3f} {top:.3f}",
                                        f"RECT {left + (right - left) / 2 + 0.005:.3f} {bottom:.3f} {right:.3f} {top:.3f}")
    lef_path.write_text(text)
    assert any("label RBL" in fault for fault in compare(kit, lef_path, gds_path, "gc2t"))


def test_label_on_the_pin_edge_passes(built, kit):
    lef_path, gds_path = built
    pins = read_lef(lef_path)["gc2t"]["pins"]
    layer = next(iter(pins["RBL"]))
    left, bottom, right, top = pins["RBL"][layer][0]
    middle = left + (right - left) / 2
    text = lef_path.read_text().replace(f"RECT {left:.3f} {bottom:.3f} {right:.3f} {top:.3f}",
                                        f"RECT {middle:.3f} {bottom:.3f} {right:.3f} {top:.3f}")
    lef_path.write_text(text)
    assert compare(kit, lef_path, gds_path, "gc2t") == []


def test_size_off_by_two_grid_steps_fails(built, kit):
    lef_path, gds_path = built
    text = lef_path.read_text()
    size = read_lef(lef_path)["gc2t"]["size"]
    lef_path.write_text(text.replace(f"  SIZE {size[0]:.3f} BY", f"  SIZE {size[0] + 0.01:.3f} BY"))
    assert any("SIZE" in fault for fault in compare(kit, lef_path, gds_path, "gc2t"))


def test_pin_without_label_fails(built, kit):
    lef_path, gds_path = built
    text = lef_path.read_text().replace("  PIN WBL", "  PIN SPARE\n    PORT\n      LAYER x ;\n"
                                        "        RECT 0 0 1 1 ;\n    END\n  END SPARE\n  PIN WBL")
    lef_path.write_text(text)
    assert any("PIN SPARE has no label" in fault for fault in compare(kit, lef_path, gds_path, "gc2t"))


def test_moved_rect_is_caught(built, kit):
    lef_path, gds_path = built
    edit_rect(lef_path, "WWL", 5.0)
    assert any("label WWL" in fault for fault in compare(kit, lef_path, gds_path, "gc2t"))


# ------------------------------------------------------------------
# missing or garbled input
# ------------------------------------------------------------------

def test_garbled_rect_fails(built, kit):
    lef_path, gds_path = built
    lines = lef_path.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.strip().startswith("RECT"))
    lines[index] = "        RECT 0.1 0.2 zero 0.4 ;"
    lef_path.write_text("\n".join(lines))
    with pytest.raises(LefError, match="not a number"):
        compare(kit, lef_path, gds_path, "gc2t")


def test_missing_lef_fails(tmp_path, kit):
    with pytest.raises(OSError):
        compare(kit, tmp_path / "none.lef", tmp_path / "none.gds", "gc2t")


def test_lef_without_macro_fails(tmp_path, kit):
    path = tmp_path / "empty.lef"
    path.write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    with pytest.raises(LefError, match="no MACRO"):
        read_lef(path)


def test_command_fails_on_an_empty_folder(tmp_path):
    assert lefcheck.main(["sky130", str(tmp_path)]) == 1


def test_command_refuses_nokit(tmp_path):
    assert lefcheck.main(["nokit", str(tmp_path)]) == 2
