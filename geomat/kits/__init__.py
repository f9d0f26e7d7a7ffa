# ------------------------------------------------------------------
# kits/__init__.py   kit loader and checks of the kit data
# ------------------------------------------------------------------

import dataclasses
import math
import sys
import tomllib
from pathlib import Path

FOLDER = Path(__file__).parent
KNOWN = ("sky130", "sg13g2")

# ------------------------------------------------------------------
# keys every kit file must hold
# ------------------------------------------------------------------

KIT_KEYS = ("name", "process", "signoff_kit", "supply", "grid")
LAYER_KEYS = ("nwell", "diff", "tap", "poly", "contact", "pimplant", "local",
              "metal1", "via1", "metal2", "via2", "metal3", "boundary")
LABEL_KEYS = ("local", "metal1", "metal2", "metal3")
LEF_KEYS = LABEL_KEYS
STACK_KEYS = ("conductors", "cuts", "row", "column", "supply", "passing", "output", "output_cut")
IMPLANT_KEYS = ("ndiff", "pdiff", "ntap", "ptap")
NETLIST_KEYS = ("unit", "width", "length", "extra")
RULE_KEYS = (
    "diff_width", "diff_space", "diff_extension", "tap_contact_enclosure_end",
    "poly_width", "poly_space", "poly_endcap", "poly_diff_space", "poly_tap_space",
    "contact_size", "contact_space", "diff_contact_enclosure", "diff_contact_enclosure_end",
    "poly_contact_enclosure", "poly_contact_enclosure_end", "contact_gate_space",
    "poly_contact_diff_space", "poly_contact_pdiff_space",
    "local_width", "local_space", "local_contact_enclosure", "local_contact_enclosure_end", "local_area",
    "metal1_width", "metal1_space", "metal1_area",
    "via1_size", "via1_space", "metal1_via1_enclosure", "metal1_via1_enclosure_end",
    "metal2_via1_enclosure", "metal2_via1_enclosure_end",
    "metal2_width", "metal2_space", "metal2_area",
    "via2_size", "via2_space", "metal2_via2_enclosure", "metal2_via2_enclosure_end",
    "metal3_via2_enclosure", "metal3_via2_enclosure_end",
    "metal3_width", "metal3_space", "metal3_area",
    "nwell_width", "nwell_space", "nwell_space_other", "nwell_pdiff_enclosure", "nwell_ndiff_space",
    "nwell_ntap_enclosure", "nwell_ptap_space",
    "implant_width", "implant_space", "implant_diff_enclosure", "implant_ndiff_space", "implant_area",
    "implant_tap_space",
    "pimplant_pgate_enclosure", "pimplant_ngate_space", "latchup_ndiff_ptap", "latchup_pdiff_ntap",
)
CUT1_RULE_KEYS = ("cut1_size", "cut1_space", "local_cut1_enclosure", "local_cut1_enclosure_end",
                  "metal1_cut1_enclosure", "metal1_cut1_enclosure_end")
NPC_RULE_KEYS = ("npc_contact_enclosure", "npc_diff_contact_space", "npc_width", "npc_space")
DEVICE_KEYS = ("name", "model", "min_width", "min_length", "range")
RANGE_KEYS = ("gate_source", "drain_source", "junction_forward", "junction_reverse")
BITCELL_KEYS = ("write_width", "write_length", "read_width", "read_length")
LEVEL_KEYS = ("write_one", "bitline_idle")
PERIPHERY_KEYS = ("sa_input", "sa_keeper", "sa_cross_p", "logic_n", "logic_p", "precharge",
                  "write_pair", "write_mirror", "write_tail", "write_out_n", "write_out_p",
                  "reference_pair", "reference_mirror", "reference_tail",
                  "bias_source", "bias_decap", "bias_diode", "middle_diode", "middle_decap", "bias_replica",
                  "level_diode", "level_filter", "level_pair", "level_mirror", "level_tail", "level_drive",
                  "level_sink", "level_pass", "level_decap",
                  "row_logic_n", "row_logic_p", "row_delay", "row_pull_n", "row_pull_p", "row_read_n", "row_read_p")
STAGE_KEYS = ("timing_stages", "row_release_stages", "row_boot_stages")
COUNT_KEYS = ("row_chain_load", "reference_cells")
BOOT_KEYS = ("width", "fixed_um2", "cell_um2", "line_um2", "trim_width", "trim_um2", "trim_cells")
CORNERS = ("tt", "ss", "ff")


class KitError(ValueError):
    """A kit that is unknown or whose file is incomplete or garbled."""


@dataclasses.dataclass(frozen=True)
class Rule:
    value: float
    rule: str


@dataclasses.dataclass(frozen=True)
class Bound:
    """One bound of a device's operating range, in V; value is None where no document gives one."""
    value: float
    source: str
    missing: str = None


@dataclasses.dataclass(frozen=True)
class Device:
    kind: str
    name: str
    model: str
    min_width: Rule
    min_length: Rule
    range: dict


@dataclasses.dataclass(frozen=True)
class Kit:
    name: str
    process: str
    signoff_kit: str
    supply: float
    grid: float
    layers: dict
    labels: dict
    lef_names: dict
    stack: dict
    implants: dict
    netlist: dict
    rules: dict
    devices: dict
    bitcell: dict
    levels: dict
    periphery: dict
    boot: dict
    model_library: str
    corners: dict

    def rule(self, key):
        """The value of a rule, in um."""
        if key not in self.rules:
            raise KitError(f"{self.name}: no rule '{key}' in the kit file")
        return self.rules[key].value

    def rule_name(self, key):
        return self.rules[key].rule

    def has(self, layer):
        return layer in self.layers

    @property
    def first(self):
        """The lowest conductor, the local layer where the kit has one."""
        return self.stack["conductors"][0]

    @property
    def local(self):
        """Whether a local conductor lies under the first metal."""
        return self.first != "metal1"

    def cut_below(self, conductor):
        return self.stack["cuts"][self.stack["conductors"].index(conductor)]

    def implant(self, role):
        """The implant layer of ndiff, pdiff, ntap or ptap, or None where the kit draws none."""
        return self.implants[role] or None

    def smallest_finger(self, kind):
        """The narrowest finger with a contact, in um."""
        return max(self.devices[kind].min_width.value,
                   self.snap(self.rule("contact_size") + 2 * self.rule("diff_contact_enclosure_end")))

    def device_of(self, model):
        """The device whose model the netlists call, or None."""
        return next((device for device in self.devices.values() if device.model == model), None)

    def snap(self, value):
        """Round up to the manufacturing grid."""
        steps = value / self.grid
        return math.ceil(round(steps, 6)) * self.grid


# ------------------------------------------------------------------
# parsing helpers
# ------------------------------------------------------------------

def _table(data, key, where):
    if key not in data:
        raise KitError(f"{where}: missing key '{key}'")
    if not isinstance(data[key], dict):
        raise KitError(f"{where}: key '{key}' is not a table")
    return data[key]


def _number(value, key, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitError(f"{where}: key '{key}' holds {value!r}, not a number")
    return float(value)


def _positive(value, key, where):
    number = _number(value, key, where)
    if number < 0:
        raise KitError(f"{where}: key '{key}' holds {value!r}, a negative size")
    return number


def _pair(value, key, where):
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(one, int) and not isinstance(one, bool) and 0 <= one < 65536 for one in value)):
        raise KitError(f"{where}: key '{key}' holds {value!r}, not [layer, datatype]")
    return tuple(value)


def _rule(value, key, where):
    if not isinstance(value, dict) or set(value) != {"value", "rule"}:
        raise KitError(f"{where}: key '{key}' holds {value!r}, not {{ value = ..., rule = \"...\" }}")
    if not isinstance(value["rule"], str) or not value["rule"]:
        raise KitError(f"{where}: key '{key}' has no rule name")
    return Rule(_positive(value["value"], key, where), value["rule"])


def _size(value, key, where):
    if not isinstance(value, list) or len(value) != 2:
        raise KitError(f"{where}: key '{key}' holds {value!r}, not [width, length]")
    sizes = tuple(_positive(one, key, where) for one in value)
    if min(sizes) <= 0:
        raise KitError(f"{where}: key '{key}' holds {value!r}, a size of zero")
    return sizes


def _stages(value, key, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 2 or value % 2:
        raise KitError(f"{where}: key '{key}' holds {value!r}, not an even count of two or more")
    return value


def _count(value, key, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise KitError(f"{where}: key '{key}' holds {value!r}, not a count of zero or more")
    return value


def _string(value, key, where):
    if not isinstance(value, str) or not value:
        raise KitError(f"{where}: key '{key}' holds {value!r}, not a name")
    return value


def _bound(value, key, where):
    if not isinstance(value, dict) or "source" not in value or set(value) not in ({"value", "source"}, {"missing", "source"}):
        raise KitError(f"{where}: key '{key}' holds {value!r}, not {{ value = ..., source = \"...\" }} "
                       f"or {{ missing = \"...\", source = \"...\" }}")
    source = _string(value["source"], key, where)
    if "missing" in value:
        return Bound(None, source, _string(value["missing"], key, where))
    number = _positive(value["value"], key, where)
    if number == 0:
        raise KitError(f"{where}: key '{key}' holds a range of 0 V")
    return Bound(number, source)


def _require(table, keys, where):
    for key in keys:
        if key not in table:
            raise KitError(f"{where}: missing key '{key}'")


# ------------------------------------------------------------------
# loader
# ------------------------------------------------------------------

def path_of(name):
    if name not in KNOWN:
        raise KitError(f"unknown kit '{name}'; the known kits are {', '.join(KNOWN)}")
    return FOLDER / f"{name}.toml"


def load(name, path=None):
    """The kit of this name, from its file or from path."""
    path = Path(path) if path else path_of(name)
    where = path.name
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise KitError(f"{where}: no such kit file") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{where}: not readable as TOML ({error})") from None

    head = _table(data, "kit", where)
    _require(head, KIT_KEYS, f"{where} [kit]")
    layers = _table(data, "layers", where)
    _require(layers, LAYER_KEYS, f"{where} [layers]")
    labels = _table(data, "labels", where)
    _require(labels, LABEL_KEYS, f"{where} [labels]")
    lef = _table(data, "lef", where)
    _require(lef, LEF_KEYS, f"{where} [lef]")
    stack = _table(data, "stack", where)
    _require(stack, STACK_KEYS, f"{where} [stack]")
    implants = _table(data, "implants", where)
    _require(implants, IMPLANT_KEYS, f"{where} [implants]")
    netlist = _table(data, "netlist", where)
    _require(netlist, NETLIST_KEYS, f"{where} [netlist]")
    rules = _table(data, "rules", where)
    needed = (RULE_KEYS + (CUT1_RULE_KEYS if "cut1" in layers else ()) + (NPC_RULE_KEYS if "npc" in layers else ()))
    _require(rules, needed, f"{where} [rules]")
    devices = _table(data, "devices", where)
    bitcell = _table(data, "bitcell", where)
    _require(bitcell, BITCELL_KEYS, f"{where} [bitcell]")
    levels = _table(data, "levels", where)
    _require(levels, LEVEL_KEYS, f"{where} [levels]")
    periphery = _table(data, "periphery", where)
    _require(periphery, PERIPHERY_KEYS + STAGE_KEYS + COUNT_KEYS, f"{where} [periphery]")
    boot = _table(data, "boot", where)
    _require(boot, BOOT_KEYS, f"{where} [boot]")
    models = _table(data, "models", where)
    _require(models, ("library",), f"{where} [models]")
    corners = _table(models, "corners", f"{where} [models]")
    _require(corners, CORNERS, f"{where} [models.corners]")

    parsed_devices = {}
    for kind in ("nmos", "pmos"):
        device = _table(devices, kind, f"{where} [devices]")
        _require(device, DEVICE_KEYS, f"{where} [devices.{kind}]")
        table = f"{where} [devices.{kind}]"
        limits = _table(device, "range", table)
        _require(limits, RANGE_KEYS, f"{where} [devices.{kind}.range]")
        parsed_devices[kind] = Device(kind, _string(device["name"], "name", table),
                                      _string(device["model"], "model", table),
                                      _rule(device["min_width"], "min_width", table),
                                      _rule(device["min_length"], "min_length", table),
                                      {key: _bound(limits[key], key, f"{where} [devices.{kind}.range]")
                                       for key in RANGE_KEYS})
        if all(bound.value is None for bound in parsed_devices[kind].range.values()):
            raise KitError(f"{where} [devices.{kind}.range]: no bound has a value")

    for key in ("conductors", "cuts"):
        if not isinstance(stack[key], list) or not all(one in layers for one in stack[key]):
            raise KitError(f"{where} [stack]: key '{key}' holds {stack[key]!r}, not a list of drawn layers")
    if len(stack["conductors"]) != len(stack["cuts"]):
        raise KitError(f"{where} [stack]: keys 'conductors' and 'cuts' differ in length")
    for key in ("row", "column", "supply", "passing"):
        if stack[key] not in stack["conductors"]:
            raise KitError(f"{where} [stack]: key '{key}' holds {stack[key]!r}, not a conductor of the stack")
    if stack["conductors"].index(stack["passing"]) < 2:
        raise KitError(f"{where} [stack]: key 'passing' holds {stack['passing']!r}, which leaves fewer than two "
                       f"conductors below it for the strips")
    for key in ("output", "output_cut"):
        if stack[key] not in layers:
            raise KitError(f"{where} [stack]: key '{key}' holds {stack[key]!r}, not a drawn layer")
    if stack["output"] in stack["conductors"] and (
            stack["conductors"].index(stack["output"]) != stack["conductors"].index(stack["passing"]) + 1):
        raise KitError(f"{where} [stack]: key 'output' holds {stack['output']!r}, not the conductor above "
                       f"{stack['passing']!r}")
    for key in IMPLANT_KEYS:
        if not isinstance(implants[key], str) or (implants[key] and implants[key] not in layers):
            raise KitError(f"{where} [implants]: key '{key}' holds {implants[key]!r}, not a drawn layer or \"\"")
    for key in NETLIST_KEYS:
        if not isinstance(netlist[key], str) or (key in ("width", "length") and not netlist[key]):
            raise KitError(f"{where} [netlist]: key '{key}' holds {netlist[key]!r}, not a word")

    kit = Kit(
        name=_string(head["name"], "name", f"{where} [kit]"),
        process=_string(head["process"], "process", f"{where} [kit]"),
        signoff_kit=_string(head["signoff_kit"], "signoff_kit", f"{where} [kit]"),
        supply=_positive(head["supply"], "supply", f"{where} [kit]"),
        grid=_positive(head["grid"], "grid", f"{where} [kit]"),
        layers={key: _pair(value, key, f"{where} [layers]") for key, value in layers.items()},
        labels={key: _pair(value, key, f"{where} [labels]") for key, value in labels.items()},
        lef_names={key: _string(value, key, f"{where} [lef]") for key, value in lef.items()},
        stack=dict(stack),
        implants=dict(implants),
        netlist=dict(netlist),
        rules={key: _rule(value, key, f"{where} [rules]") for key, value in rules.items()},
        devices=parsed_devices,
        bitcell={key: _positive(bitcell[key], key, f"{where} [bitcell]") for key in BITCELL_KEYS},
        levels={key: _positive(levels[key], key, f"{where} [levels]") for key in LEVEL_KEYS},
        periphery=({key: _size(periphery[key], key, f"{where} [periphery]") for key in PERIPHERY_KEYS}
                   | {key: _stages(periphery[key], key, f"{where} [periphery]") for key in STAGE_KEYS}
                   | {key: _count(periphery[key], key, f"{where} [periphery]") for key in COUNT_KEYS}),
        boot={key: _positive(boot[key], key, f"{where} [boot]") for key in BOOT_KEYS},
        model_library=_string(models["library"], "library", f"{where} [models]"),
        corners={key: _string(corners[key], key, f"{where} [models.corners]") for key in CORNERS},
    )
    if kit.grid <= 0:
        raise KitError(f"{where} [kit]: key 'grid' must be above zero")
    if kit.periphery["reference_cells"] < 1:
        raise KitError(f"{where} [periphery]: key 'reference_cells' must be 1 or more")
    if kit.boot["width"] <= 0:
        raise KitError(f"{where} [boot]: key 'width' must be above zero")
    for key, value in kit.levels.items():
        if value > kit.supply:
            raise KitError(f"{where} [levels]: key '{key}' holds {value} V, above the supply of {kit.supply} V")
    if name != kit.name:
        raise KitError(f"{where} [kit]: key 'name' holds '{kit.name}', not '{name}'")
    return kit


def load_for(tool, name):
    """The kit of this name for a command, or None once the reason is on stderr."""
    try:
        return load(name)
    except KitError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return None
