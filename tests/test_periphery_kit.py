# ------------------------------------------------------------------
# test_periphery_kit.py   periphery sizes of the kit files
# ------------------------------------------------------------------

import re

import pytest

from geomat import kits

KIT_NAMES = ("sky130", "sg13g2")
KEYS      = kits.PERIPHERY_KEYS + kits.STAGE_KEYS + kits.COUNT_KEYS


def names_key(error, key):
    return re.search(rf"\b{re.escape(key)}\b", str(error.value)) is not None


def refused(path, name, key):
    with pytest.raises(kits.KitError) as error:
        kits.load(name, path)
    assert names_key(error, key), str(error.value)


# ------------------------------------------------------------------
# refusals
# ------------------------------------------------------------------

@pytest.mark.parametrize("key", KEYS)
@pytest.mark.parametrize("name", KIT_NAMES)
def test_missing_key_is_named(kit_copy, name, key):
    refused(kit_copy(name, "periphery", key), name, key)


def test_missing_table_is_named(tmp_path):
    text = (kits.FOLDER / "sky130.toml").read_text()
    assert text.count("\n[periphery]\n") == 1
    path = tmp_path / "sky130.toml"
    path.write_text(text.replace("\n[periphery]\n", "\n[periphery_sizes]\n"))
    refused(path, "sky130", "periphery")


GARBLED_SIZES = [
    # kit      key             line
    ("sky130", "sa_input",     "sa_input = 1.68"),
    ("sg13g2", "logic_n",      "logic_n = 0.60"),
    ("sky130", "precharge",    "precharge = [0.84]"),
    ("sg13g2", "write_tail",   "write_tail = [4.80, 0.50, 1.0]"),
    ("sky130", "bias_decap",   'bias_decap = ["8.00", "2.00"]'),
    ("sg13g2", "sa_keeper",    "sa_keeper = [true, 0.30]"),
    ("sky130", "write_pair",   "write_pair = [-0.84, 0.15]"),
    ("sg13g2", "bias_diode",   "bias_diode = [0.60, -0.50]"),
    ("sky130", "logic_p",      "logic_p = [nan, 0.15]"),
    ("sky130", "sa_cross_p",   "sa_cross_p = { width = 1.68, length = 0.15 }"),
]


@pytest.mark.parametrize("name, key, line", GARBLED_SIZES)
def test_garbled_size_is_named(kit_copy, name, key, line):
    refused(kit_copy(name, "periphery", key, line), name, key)


ZERO_SIZES = [
    # kit      key             line
    ("sky130", "sa_input",     "sa_input = [0.0, 0.15]"),
    ("sg13g2", "middle_diode", "middle_diode = [2.40, 0]"),
]


@pytest.mark.parametrize("name, key, line", ZERO_SIZES)
def test_zero_size_is_named(kit_copy, name, key, line):
    refused(kit_copy(name, "periphery", key, line), name, key)


@pytest.mark.parametrize("line", ["timing_stages = 3", "timing_stages = 1", "timing_stages = 0",
                                  "timing_stages = -2", "timing_stages = 2.0", "timing_stages = true",
                                  'timing_stages = "2"'])
@pytest.mark.parametrize("name", KIT_NAMES)
def test_stage_count_not_even_is_named(kit_copy, name, line):
    refused(kit_copy(name, "periphery", "timing_stages", line), name, "timing_stages")


@pytest.mark.parametrize("line", ["timing_stages = 4", "timing_stages = 6"])
def test_larger_even_stage_count_loads(kit_copy, line):
    kit = kits.load("sky130", kit_copy("sky130", "periphery", "timing_stages", line))
    assert kit.periphery["timing_stages"] == int(line.split("=")[1])


def test_unknown_kit_is_refused():
    with pytest.raises(kits.KitError, match="nokit"):
        kits.load("nokit")


# ------------------------------------------------------------------
# shipped kits
# ------------------------------------------------------------------

def test_shipped_kit_has_every_size(kit):
    assert set(kit.periphery) == set(KEYS)
    for key in kits.PERIPHERY_KEYS:
        size = kit.periphery[key]
        assert isinstance(size, tuple) and len(size) == 2, key
        width, length = size
        assert width > 0 and length > 0, key


def test_shipped_stage_count_is_even(kit):
    for key in kits.STAGE_KEYS:
        stages = kit.periphery[key]
        assert isinstance(stages, int) and stages >= 2 and stages % 2 == 0, key


def test_boot_comes_after_the_release(kit):
    assert kit.periphery["row_boot_stages"] > kit.periphery["row_release_stages"] + 1


@pytest.mark.parametrize("value", [-1, 1.5, True, "3"])
def test_garbled_chain_load_is_refused(kit_copy, kit, value):
    text = repr(value).lower() if not isinstance(value, str) else f'"{value}"'
    path = kit_copy(kit.name, "periphery", "row_chain_load", f"row_chain_load = {text}")
    with pytest.raises(kits.KitError, match="row_chain_load"):
        kits.load(kit.name, path)


@pytest.mark.parametrize("value", [0, -1, 2.5, "3"])
def test_reference_cells_must_be_a_count_of_one_or_more(kit_copy, kit, value):
    text = repr(value) if not isinstance(value, str) else f'"{value}"'
    path = kit_copy(kit.name, "periphery", "reference_cells", f"reference_cells = {text}")
    with pytest.raises(kits.KitError, match="reference_cells"):
        kits.load(kit.name, path)


def test_one_reference_cell_is_a_kit(kit_copy, kit):
    path = kit_copy(kit.name, "periphery", "reference_cells", "reference_cells = 1")
    assert kits.load(kit.name, path).periphery["reference_cells"] == 1


def test_shipped_lengths_are_no_shorter_than_the_kit_allows(kit):
    for key in kits.PERIPHERY_KEYS:
        _, length = kit.periphery[key]
        shortest = min(device.min_length.value for device in kit.devices.values())
        assert length >= shortest - 1e-9, key
