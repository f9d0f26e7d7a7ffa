# ------------------------------------------------------------------
# test_kits.py   kit loader refusals and kit contents
# ------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

from geomat import kits

ROOT = Path(__file__).resolve().parents[1]


def names_key(error, key):
    return re.search(rf"\b{re.escape(key)}\b", str(error.value)) is not None


# ------------------------------------------------------------------
# refusals
# ------------------------------------------------------------------

def test_unknown_kit_names_the_known_ones():
    with pytest.raises(kits.KitError) as error:
        kits.load("nokit")
    assert "sky130" in str(error.value)
    assert "sg13g2" in str(error.value)


def test_unknown_kit_stops_the_build(tmp_path):
    run = subprocess.run([sys.executable, "-m", "geomat", "nokit", "--out", str(tmp_path / "nokit")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "sky130" in run.stderr and "sg13g2" in run.stderr
    assert not (tmp_path / "nokit").exists()


MISSING = [
    # kit      table      key
    ("sky130", "rules",   "poly_space"),
    ("sky130", "rules",   "npc_width"),
    ("sky130", "rules",   "cut1_size"),
    ("sg13g2", "rules",   "via1_space"),
    ("sg13g2", "rules",   "contact_gate_space"),
    ("sg13g2", "layers",  "boundary"),
    ("sky130", "bitcell", "write_length"),
    ("sky130", "implants", "ntap"),
    ("sg13g2", "netlist", "unit"),
    ("sky130", "devices.pmos.range", "junction_forward"),
    ("sg13g2", "devices.nmos.range", "gate_source"),
    ("sky130", "levels", "write_one"),
]


@pytest.mark.parametrize("name, table, key", MISSING)
def test_missing_key_is_named(kit_copy, name, table, key):
    path = kit_copy(name, table, key)
    with pytest.raises(kits.KitError) as error:
        kits.load(name, path)
    assert names_key(error, key), str(error.value)


GARBLED = [
    # kit      table           key             line
    ("sky130", "rules",        "poly_width",   'poly_width = { value = "0.150", rule = "poly.1a" }'),
    ("sg13g2", "rules",        "poly_width",   'poly_width = { value = "0.130", rule = "Gat.a" }'),
    ("sky130", "rules",        "diff_width",   "diff_width = 0.150"),
    ("sky130", "rules",        "metal1_space", 'metal1_space = { value = 0.140, rule = "" }'),
    ("sg13g2", "rules",        "via1_size",    'via1_size = { value = -0.190, rule = "V1.a" }'),
    ("sky130", "layers",       "poly",         "poly = [66]"),
    ("sg13g2", "layers",       "metal2",       'metal2 = "10/0"'),
    ("sky130", "labels",       "metal1",       "metal1 = [68, 5, 0]"),
    ("sky130", "kit",          "grid",         'grid = "0.005"'),
    ("sg13g2", "devices.pmos", "min_length",   'min_length = { value = "0.130", rule = "Gat.a2" }'),
    ("sky130", "bitcell",      "read_width",   'read_width = "0.42"'),
    ("sg13g2", "stack",        "row",          'row = "metal7"'),
    ("sky130", "implants",     "ptap",         'ptap = "pwell"'),
    ("sg13g2", "netlist",      "width",        'width = ""'),
    ("sky130", "devices.pmos.range", "drain_source", 'drain_source = { value = 1.95 }'),
    ("sky130", "devices.nmos.range", "gate_source",  'gate_source = { value = "1.95", source = "x" }'),
    ("sg13g2", "devices.nmos.range", "gate_source",  'gate_source = { value = 0.0, source = "x" }'),
    ("sg13g2", "devices.pmos.range", "drain_source", 'drain_source = { value = 1.2, missing = "x", source = "x" }'),
    ("sky130", "levels",       "write_one",    "write_one = 1.805"),
    ("sg13g2", "levels",       "bitline_idle", "bitline_idle = -0.1"),
]


@pytest.mark.parametrize("name, table, key, line", GARBLED)
def test_garbled_value_is_named(kit_copy, name, table, key, line):
    path = kit_copy(name, table, key, line)
    with pytest.raises(kits.KitError) as error:
        kits.load(name, path)
    assert names_key(error, key), str(error.value)


def test_copy_with_no_change_loads(kit, kit_copy):
    path = kit_copy(kit.name, "kit", "grid", "grid = 0.005")
    assert kits.load(kit.name, path) == kit


# ------------------------------------------------------------------
# contents
# ------------------------------------------------------------------

def test_kit_loads_with_every_layer(kit):
    assert kit.name in ("sky130", "sg13g2")
    assert set(kits.LAYER_KEYS) <= set(kit.layers)
    assert kit.grid == pytest.approx(0.005)


def test_every_rule_is_named(kit):
    unnamed = [key for key, rule in kit.rules.items() if not rule.rule.strip()]
    assert not unnamed
    for device in kit.devices.values():
        assert device.min_width.rule.strip()
        assert device.min_length.rule.strip()


def test_every_device_range_names_its_source(kit):
    for device in kit.devices.values():
        assert set(device.range) == set(kits.RANGE_KEYS)
        for bound in device.range.values():
            assert bound.source.strip()
            assert (bound.value is None) == bool(bound.missing)


def test_range_with_no_value_at_all_is_refused(kit_copy):
    lines = {key: f'{key} = {{ missing = "none", source = "SG13G2 Process Specification, section 2.1" }}'
             for key in kits.RANGE_KEYS}
    path = kit_copy("sg13g2", "devices.nmos.range", "gate_source", lines["gate_source"])
    with pytest.raises(kits.KitError, match="no bound has a value"):
        kits.load("sg13g2", path)


ROLES = [
    # kit      metal2 cut  ntap implant  smallest nmos finger (um)
    ("sky130", "via1",     "nimplant",   0.42),
    ("sg13g2", "via1",     None,         0.30),
]


@pytest.mark.parametrize("name, cut, ntap, finger", ROLES)
def test_kit_facts_by_role(name, cut, ntap, finger):
    kit = kits.load(name)
    assert kit.cut_below("metal2") == cut
    assert kit.implant("ntap") == ntap
    assert kit.smallest_finger("nmos") == pytest.approx(finger)
    assert kit.device_of(kit.devices["pmos"].model) is kit.devices["pmos"]
    assert kit.device_of("nokit_pfet") is None


@pytest.mark.parametrize("name, key, value", [("sky130", "write_one", 1.80), ("sg13g2", "write_one", 1.20)])
def test_level_at_the_supply_loads(kit_copy, name, key, value):
    path = kit_copy(name, "levels", key, f"{key} = {value:.2f}")
    assert kits.load(name, path).levels[key] == pytest.approx(value)


# ------------------------------------------------------------------
# passing layer of the strips
# ------------------------------------------------------------------

def test_missing_passing_layer_is_named(kit, kit_copy):
    path = kit_copy(kit.name, "stack", "passing")
    with pytest.raises(kits.KitError, match=r"\[stack\]: missing key 'passing'"):
        kits.load(kit.name, path)


LOW = [
    # kit      passing
    ("sky130", "local"),
    ("sky130", "metal1"),
    ("sg13g2", "metal1"),
    ("sg13g2", "metal2"),
]


@pytest.mark.parametrize("name, passing", LOW)
def test_passing_layer_too_low_is_refused(kit_copy, name, passing):
    path = kit_copy(name, "stack", "passing", f'passing = "{passing}"')
    with pytest.raises(kits.KitError, match="'passing' holds .* fewer than two conductors below it"):
        kits.load(name, path)


def test_passing_layer_over_two_conductors_loads(kit, kit_copy):
    third = kit.stack["conductors"][2]
    path = kit_copy(kit.name, "stack", "passing", f'passing = "{third}"')
    assert kits.load(kit.name, path).stack["passing"] == third


@pytest.mark.parametrize("line", ['passing = "metal7"', 'passing = "via1"', 'passing = ""', "passing = 3",
                                  'passing = ["metal3"]'])
def test_garbled_passing_layer_is_refused(kit, kit_copy, line):
    path = kit_copy(kit.name, "stack", "passing", line)
    with pytest.raises(kits.KitError, match="key 'passing' holds .* not a conductor of the stack"):
        kits.load(kit.name, path)


def test_kit_passing_layers(kit):
    assert kit.stack["passing"] == {"sky130": "metal2", "sg13g2": "metal3"}[kit.name]
