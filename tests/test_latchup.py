# ------------------------------------------------------------------
# test_latchup.py   tie distance script on small drawn cases
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path


from geomat.layout.draw import Drawing

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rules"))

import latchup  # noqa: E402


def case(kit, path, dx, dy, contacted=True):
    """A contacted p+ tie at the origin and an n+ diffusion whose far corner lies (dx, dy) from the tie.

    The tie is drawn as large as its contact, so that both kits measure from the same edge.
    """
    cell = Drawing(kit, "case")
    contact = kit.rule("contact_size")
    cell.rect("tap", 0, 0, contact, contact)
    cell.rect("pimplant", -0.4, -0.4, contact + 0.4, contact + 0.4)
    if contacted:
        cell.rect("contact", 0, 0, contact, contact)
    right, top = contact + dx, contact + dy
    cell.rect("diff", right - 0.5, top - 0.5, right, top)
    if kit.has("nimplant"):
        cell.rect("nimplant", right - 0.7, top - 0.7, right + 0.2, top + 0.2)
    cell.write(path)
    return path


def limit(kit):
    return kit.rule("latchup_ndiff_ptap")


# ------------------------------------------------------------------
# limit along an axis and on the diagonal
# ------------------------------------------------------------------

def test_diffusion_just_inside_the_limit_passes(kit, tmp_path):
    assert latchup.check(kit, case(kit, tmp_path / "in.gds", limit(kit) - 0.01, 0.0)) == []


def test_diffusion_just_past_the_limit_fails(kit, tmp_path):
    faults = latchup.check(kit, case(kit, tmp_path / "out.gds", limit(kit) + 0.01, 0.0))
    assert faults and faults[0][0] == kit.rule_name("latchup_ndiff_ptap")


def test_diagonal_distance_is_euclidean(kit, tmp_path):
    inside = (limit(kit) - 0.02) / 2 ** 0.5
    outside = (limit(kit) + 0.02) / 2 ** 0.5
    assert latchup.check(kit, case(kit, tmp_path / "in.gds", inside, inside)) == []
    assert latchup.check(kit, case(kit, tmp_path / "out.gds", outside, outside))


def test_tie_without_contact_is_no_tie(kit, tmp_path):
    assert latchup.check(kit, case(kit, tmp_path / "bare.gds", 1.5, 1.5, contacted=False))


# ------------------------------------------------------------------
# built cells and bad input
# ------------------------------------------------------------------

def test_arrays_pass_and_the_lone_bitcell_fails(views, kit):
    folder = views(kit.name)
    assert latchup.check(kit, folder / "gc_core_16x16.gds") == []
    assert latchup.check(kit, folder / "gc2t.gds")


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "rules" / "latchup.py"), *arguments],
                          capture_output=True, text=True).returncode


def test_missing_file_fails(tmp_path):
    assert run("sky130", str(tmp_path / "none.gds")) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout")
    assert run("sky130", str(path)) == 2


def test_unknown_kit_fails(tmp_path):
    assert run("nokit", str(tmp_path / "none.gds")) == 2


def test_fault_sets_the_exit_code(kit, tmp_path):
    assert run(kit.name, str(case(kit, tmp_path / "out.gds", limit(kit) + 0.5, 0.0))) == 1
    assert run(kit.name, str(case(kit, tmp_path / "in.gds", limit(kit) - 0.5, 0.0))) == 0
