# ------------------------------------------------------------------
# conftest.py   shared kits, kit copies and built views
# ------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

from geomat import kits

ROOT = Path(__file__).resolve().parents[1]
KIT_NAMES = ("sky130", "sg13g2")


@pytest.fixture(params=KIT_NAMES)
def kit(request):
    return kits.load(request.param)


# ------------------------------------------------------------------
# kit file with one line edited
# ------------------------------------------------------------------

@pytest.fixture
def kit_copy(tmp_path):
    """A writer of the real kit file with the line of key in table swapped, or dropped."""

    def write(name, table, key, line=None):
        text = (kits.FOLDER / f"{name}.toml").read_text()
        edited, current, hits = [], None, 0
        for old in text.splitlines():
            header = re.match(r"^\[(.+)\]\s*$", old)
            if header:
                current = header.group(1)
            if current == table and re.match(rf"^{re.escape(key)}\s*=", old):
                hits += 1
                if line is not None:
                    edited.append(line)
                continue
            edited.append(old)
        assert hits == 1, f"{name}.toml [{table}] holds {hits} lines of key {key}"

        path = tmp_path / f"{name}.toml"
        path.write_text("\n".join(edited) + "\n")
        return path

    return write


# ------------------------------------------------------------------
# views built once per session
# ------------------------------------------------------------------

@pytest.fixture(scope="session")
def views(tmp_path_factory):
    """The folder of every view of a kit, built by python -m geomat on first use."""
    built = {}

    def folder(name):
        if name not in built:
            out = tmp_path_factory.mktemp(f"views_{name}")
            run = subprocess.run([sys.executable, "-m", "geomat", name, "--out", str(out)],
                                 cwd=ROOT, capture_output=True, text=True)
            assert run.returncode == 0, run.stderr
            built[name] = out
        return built[name]

    return folder
