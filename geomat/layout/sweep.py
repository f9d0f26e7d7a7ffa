# ------------------------------------------------------------------
# sweep.py   every arrangement of the studied sizings, for sign-off
# ------------------------------------------------------------------

import sys
from pathlib import Path

from .. import kits
from ..compiler import views
from .primitives import Guard, Mos, Pair, arrangements, part
from .report import STUDY

EXTRA = (
    ("pmos",  Mos("pmos", 8.0, 0.5)),
    ("both",  Mos("nmos", 8.0, 0.5, None, True)),
    ("pairi", Pair("pmos", 8.0, 0.5, None, "interdigitated")),
    ("guardn", Guard("n", 6.0, 3.0)),
)

CONFIG = """# sweep_{kit}.toml: written by python -m geomat.layout.sweep; do not edit
kind = "analog"
kit  = "{signoff_kit}"
{corners}
[library]
cells     = [{cells}]
layout    = "build/sweep/{kit}/{{cell}}.gds"
schematic = "build/sweep/{kit}/{{cell}}.spice"

[spice]
options = "gmin=1e-15"
init    = ["set num_threads=1"]
"""
CORNER = '\n[[corner]]\nname    = "{name}"\nprocess = "{name}"\nvdd     = {vdd}\ntemp    = 27\n'


def write(kit_name, root):
    """Cells of every arrangement and a configuration that lists them."""
    kit = kits.load(kit_name)
    folder = root / kit_name
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*"):
        old.unlink()
    cells = []
    for template, sizing in STUDY + EXTRA:
        for arrangement in arrangements(kit, sizing):
            name = f"sweep_{template}_{len(cells)}"
            views.write(kit, part(kit, sizing, arrangement, name), folder)
            cells.append(name)
    corners = "".join(CORNER.format(name=name, vdd=kit.supply) for name in ("tt", "ss", "ff"))
    config = root / f"sweep_{kit_name}.toml"
    config.write_text(CONFIG.format(kit=kit_name, signoff_kit=kit.signoff_kit, corners=corners,
                                    cells=", ".join(f'"{name}"' for name in cells)))
    return config, len(cells)


def main(argv=None):
    root = Path("build/sweep")
    for kit_name in (argv or sys.argv[1:]) or kits.KNOWN:
        config, count = write(kit_name, root)
        print(f"{kit_name}: {count} cells in {config}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
