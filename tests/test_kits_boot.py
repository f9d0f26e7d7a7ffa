# ------------------------------------------------------------------
# test_kits_boot.py   kit loader refusals of the boot table
# ------------------------------------------------------------------

import re

import pytest

from geomat import kits
from geomat.cells import rowdrv

KIT_NAMES = ("sky130", "sg13g2")


def names_key(error, key):
    return re.search(rf"\b{re.escape(key)}\b", str(error.value)) is not None


# ------------------------------------------------------------------
# table and keys
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", KIT_NAMES)
def test_kit_without_the_boot_table_is_refused(tmp_path, name):
    edited, current = [], None
    for line in (kits.FOLDER / f"{name}.toml").read_text().splitlines():
        header = re.match(r"^\[(.+)\]\s*$", line)
        if header:
            current = header.group(1)
        if current != "boot":
            edited.append(line)
    assert len(edited) < len((kits.FOLDER / f"{name}.toml").read_text().splitlines())

    path = tmp_path / f"{name}.toml"
    path.write_text("\n".join(edited) + "\n")
    with pytest.raises(kits.KitError) as error:
        kits.load(name, path)
    assert names_key(error, "boot"), str(error.value)


@pytest.mark.parametrize("name", KIT_NAMES)
@pytest.mark.parametrize("key", kits.BOOT_KEYS)
def test_missing_boot_key_is_named(kit_copy, name, key):
    path = kit_copy(name, "boot", key)
    with pytest.raises(kits.KitError) as error:
        kits.load(name, path)
    assert names_key(error, key), str(error.value)


GARBLED = [
    # kit      key          line
    ("sky130", "width",     'width = "0.42"'),
    ("sg13g2", "fixed_um2", 'fixed_um2 = "0.095"'),
    ("sky130", "cell_um2",  'cell_um2 = "0.01375"'),
    ("sg13g2", "width",     "width = true"),
    ("sky130", "fixed_um2", "fixed_um2 = [0.1028]"),
    ("sg13g2", "cell_um2",  "cell_um2 = -0.0078"),
    ("sky130", "width",     "width = nan"),
]


@pytest.mark.parametrize("name, key, line", GARBLED)
def test_garbled_boot_value_is_named(kit_copy, name, key, line):
    path = kit_copy(name, "boot", key, line)
    with pytest.raises(kits.KitError) as error:
        kits.load(name, path)
    assert names_key(error, key), str(error.value)


@pytest.mark.parametrize("name", KIT_NAMES)
def test_boot_table_loads_as_numbers(name):
    kit = kits.load(name)
    assert set(kit.boot) == set(kits.BOOT_KEYS)
    assert all(isinstance(value, float) and value >= 0 for value in kit.boot.values())


@pytest.mark.parametrize("name", KIT_NAMES)
@pytest.mark.parametrize("key", kits.BOOT_KEYS)
def test_negative_boot_value_is_refused(kit_copy, name, key):
    path = kit_copy(name, "boot", key, f"{key} = -0.01")
    with pytest.raises(kits.KitError) as error:
        kits.load(name, path)
    assert names_key(error, key), str(error.value)


@pytest.mark.parametrize("name", KIT_NAMES)
def test_boot_width_of_zero_is_refused(kit_copy, name):
    path = kit_copy(name, "boot", "width", "width = 0.0")
    with pytest.raises(kits.KitError) as error:
        rowdrv.boot_length(kits.load(name, path), rowdrv.widths(kits.load(name))[0])
    assert names_key(error, "width"), str(error.value)
