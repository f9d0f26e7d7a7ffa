# ------------------------------------------------------------------
# devices.py   device voltages of a transient against the kit
# ------------------------------------------------------------------

import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from geomat import kits  # noqa: E402

USAGE = "usage: python3 benches/devices.py KIT [FOLDER]"
DECK  = "run.sp"
RAW   = "devices.raw"
TABLE = "devices.txt"

QUANTITIES = ("gate_source", "gate_drain", "drain_source", "junction_forward", "junction_reverse")
BOUND_OF = {
    "gate_source":      "gate_source",
    "gate_drain":       "gate_source",
    "drain_source":     "drain_source",
    "junction_forward": "junction_forward",
    "junction_reverse": "junction_reverse",
}

PASSIVE   = set("rclkviefghb")
NO_RANGE  = {"d": "a diode", "q": "a bipolar transistor", "j": "a JFET"}
TERMINALS = ("drain", "gate", "source", "body")

INLINE_COMMENT = re.compile(r"(^|\s)\$(\s.*)?$")
TOKEN          = re.compile(r"""(?:\{[^}]*\}|'[^']*'|"[^"]*"|[^\s{'"])+""")


class CheckError(ValueError):
    """Input the check cannot read or judge."""


@dataclasses.dataclass(frozen=True)
class Placed:
    """One device of the flattened deck, its terminals as flat net names."""
    name: str
    model: str
    device: kits.Device
    nodes: tuple
    where: str


# ------------------------------------------------------------------
# deck reading
# ------------------------------------------------------------------

def logical_lines(path, title):
    """(text, where) of each line of a SPICE file, continuations joined and comments dropped."""
    try:
        raw_lines = path.read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise CheckError(f"{path}: no such file") from None
    lines = []
    for number, raw in enumerate(raw_lines, 1):
        # ngspice reads the first line of the deck as its title
        if title and number == 1:
            continue
        text = INLINE_COMMENT.sub("", raw).strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise CheckError(f"{path.name}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0] + " " + text[1:], lines[-1][1])
            continue
        lines.append((text, f"{path.name}:{number}"))
    return lines


def words(text):
    """Tokens of a line in lower case, 'name = value' joined into one token."""
    return TOKEN.findall(re.sub(r"\s*=\s*", "=", text).lower())


def deck_lines(folder, path, title=False, reading=()):
    """(words, where) of a file, relative includes read in place and control blocks dropped."""
    in_control = False
    for text, where in logical_lines(path, title):
        tokens = words(text)
        command = tokens[0]
        if in_control:
            in_control = command != ".endc"
            continue
        if command == ".control":
            in_control = True
            continue
        if command == ".end":
            return
        if command in (".include", ".inc"):
            parts = text.split(None, 1)
            if len(parts) < 2:
                raise CheckError(f"{where}: include with no file name")
            name = parts[1].strip().strip("'\"")
            # kit model libraries, not read
            if name.startswith(("/", "~", "$")):
                continue
            included = (folder / name).resolve()
            if included in reading:
                raise CheckError(f"{where}: {name} includes itself")
            yield from deck_lines(folder, included, False, reading + (included,))
            continue
        yield tokens, where
    if in_control:
        raise CheckError(f"{path.name}: .control with no .endc")


def read_deck(folder):
    """Top-level lines, subcircuits {name: (ports, lines, parameters)} and global nets of run.sp."""
    top, subcircuits, global_nets = [], {}, {"0"}
    open_definitions = []
    deck = (folder / DECK).resolve()
    for tokens, where in deck_lines(folder, deck, True, (deck,)):
        command = tokens[0]
        if command == ".subckt":
            if len(tokens) < 2:
                raise CheckError(f"{where}: .subckt with no name")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            open_definitions.append((tokens[1], ports, [], where, tokens[2 + len(ports):]))
        elif command == ".ends":
            if not open_definitions:
                raise CheckError(f"{where}: .ends with no .subckt")
            name, ports, lines, _, parameters = open_definitions.pop()
            # the netlists of several cells may each carry a shared child
            body = [tokens for tokens, _ in lines]
            if name in subcircuits and (subcircuits[name][0] != ports or subcircuits[name][2] != parameters or
                                        [tokens for tokens, _ in subcircuits[name][1]] != body):
                raise CheckError(f"{where}: subcircuit {name} defined twice, differently")
            subcircuits.setdefault(name, (ports, lines, parameters))
        elif command == ".global":
            global_nets.update(tokens[1:])
        elif command.startswith("."):
            continue
        elif open_definitions:
            open_definitions[-1][2].append((tokens, where))
        else:
            top.append((tokens, where))
    if open_definitions:
        name, _, _, where, _ = open_definitions[-1]
        raise CheckError(f"{where}: subcircuit {name} has no .ends")
    return top, subcircuits, global_nets


# ------------------------------------------------------------------
# flattening
# ------------------------------------------------------------------

def flatten(kit, top, subcircuits, global_nets):
    """Every device of the deck, from its top level down."""
    placed = []

    def walk(lines, prefix, ports, calls):
        def net(node):
            if node in global_nets:
                return node
            return ports.get(node, prefix + node)

        for tokens, where in lines:
            name = tokens[0]
            letter = name[0]
            # element kinds
            if letter in PASSIVE:
                continue
            if letter in NO_RANGE:
                raise CheckError(f"{where}: {prefix}{name} is {NO_RANGE[letter]}, "
                                 f"a device with no range in kit {kit.name}")
            if letter == "m":
                if len(tokens) < 6:
                    raise CheckError(f"{where}: {prefix}{name} has no drain, gate, source, body and model")
                model = tokens[5]
                device = kit.device_of(model)
                if device is None:
                    raise CheckError(f"{where}: {prefix}{name} uses model {model}, "
                                     f"which has no range in kit {kit.name}")
                placed.append(Placed(prefix + name, model, device, tuple(net(node) for node in tokens[1:5]), where))
                continue
            if letter != "x":
                raise CheckError(f"{where}: {prefix}{name} is an element of a kind the check does not read")

            # device or subcircuit call
            items = [token for token in tokens[1:] if "=" not in token and token != "params:"]
            if not items:
                raise CheckError(f"{where}: {prefix}{name} names no subcircuit")
            model, nodes = items[-1], items[:-1]
            device = kit.device_of(model)
            if device is not None:
                if len(nodes) != len(TERMINALS):
                    raise CheckError(f"{where}: {prefix}{name} calls {model} with {len(nodes)} nodes, "
                                     f"not drain, gate, source and body")
                placed.append(Placed(prefix + name, model, device, tuple(net(node) for node in nodes), where))
            elif model in subcircuits:
                inner_ports, inner_lines, _ = subcircuits[model]
                if len(nodes) != len(inner_ports):
                    raise CheckError(f"{where}: {prefix}{name} calls {model} with {len(nodes)} nodes, "
                                     f"the subcircuit has {len(inner_ports)} ports")
                if model in calls:
                    raise CheckError(f"{where}: {prefix}{name} calls {model} inside itself")
                mapped = {port: net(node) for port, node in zip(inner_ports, nodes)}
                walk(inner_lines, f"{prefix}{name}.", mapped, calls + (model,))
            else:
                raise CheckError(f"{where}: {prefix}{name} calls {model}, which has no range in kit {kit.name} "
                                 f"and no .subckt in the deck")

    walk(top, "", {}, ())
    if not placed:
        raise CheckError(f"{DECK}: no device of kit {kit.name} in the deck")
    return placed


# ------------------------------------------------------------------
# raw file reading
# ------------------------------------------------------------------

def read_raw(path):
    """(names, data) of a raw file of one real transient plot, data as points by vectors."""
    try:
        file = path.open("rb")
    except FileNotFoundError:
        raise CheckError(f"{path}: no such file") from None
    with file:
        if not file.readline().startswith(b"Title:"):
            raise CheckError(f"{path.name}: not an ngspice raw file")
        # header
        fields, names = {}, []
        while True:
            line = file.readline()
            if not line:
                raise CheckError(f"{path.name}: header with no data block")
            text = line.decode("latin-1").rstrip("\r\n")
            if text in ("Binary:", "Values:"):
                break
            if text == "Variables:":
                count = number_field(fields, "no. variables", path)
                for index in range(count):
                    parts = file.readline().decode("latin-1").split()
                    if len(parts) < 3 or parts[0] != str(index):
                        raise CheckError(f"{path.name}: vector {index} missing from the header")
                    names.append(parts[1].lower())
                continue
            key, _, value = text.partition(":")
            fields[key.strip().lower()] = value.strip()
        offset = file.tell()
        plot = fields.get("plotname", "")
        flags = fields.get("flags", "").lower().split()
        # a bench may resample its run onto the print step first
        if plot.lower() not in ("transient analysis", "transient analysis (linearized)"):
            raise CheckError(f"{path.name}: plot '{plot}', not a transient analysis")
        if "real" not in flags or "complex" in flags:
            raise CheckError(f"{path.name}: flags '{fields.get('flags', '')}', not real")
        count = number_field(fields, "no. variables", path)
        points = number_field(fields, "no. points", path)
        if len(names) != count:
            raise CheckError(f"{path.name}: header lists {len(names)} vectors, {count} announced")
        if not names or names[0] != "time":
            raise CheckError(f"{path.name}: first vector is not time")
        if points == 0:
            raise CheckError(f"{path.name}: no time point")
        # data block
        if text == "Binary:":
            data = binary_block(path, offset, points, count)
        else:
            data = ascii_block(path, file.read(), points, count)
    if not np.isfinite(data).all():
        raise CheckError(f"{path.name}: a value that is not finite")
    return names, data


def number_field(fields, key, path):
    try:
        value = int(fields[key])
    except (KeyError, ValueError):
        raise CheckError(f"{path.name}: no '{key}' count in the header") from None
    if value < 0:
        raise CheckError(f"{path.name}: a negative '{key}' count")
    return value


def binary_block(path, offset, points, count):
    expected = points * count * 8
    held = path.stat().st_size - offset
    if held < expected:
        raise CheckError(f"{path.name}: data block of {held} bytes, {expected} expected, the file is cut short")
    if held > expected:
        raise CheckError(f"{path.name}: {held - expected} bytes after the first plot, one transient plot expected")
    return np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, count))


def ascii_block(path, body, points, count):
    values = body.decode("latin-1").split()
    if len(values) != points * (count + 1):
        raise CheckError(f"{path.name}: {len(values)} values, {points * (count + 1)} expected for one plot")
    try:
        table = np.array(values, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise CheckError(f"{path.name}: a value that is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise CheckError(f"{path.name}: point indices out of order")
    return table[:, 1:]


# ------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------

def voltages(names, data):
    """A reader of the voltage of a flat net over time, columns loaded once."""
    index = {}
    for column, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        index.setdefault(match.group(1) if match else name, column)
    loaded = {"0": np.zeros(len(data))}

    def voltage(net, placed, terminal):
        if net not in loaded:
            if net not in index:
                raise CheckError(f"{RAW}: no vector v({net}), the {terminal} of {placed.name} ({placed.where})")
            loaded[net] = np.array(data[:, index[net]], dtype=float)
        return loaded[net]

    return voltage


def measure(placed, voltage, time):
    """{quantity: (peak, time of the peak)} of one device."""
    drain, gate, source, body = (voltage(net, placed, terminal) for net, terminal in zip(placed.nodes, TERMINALS))
    high, low = np.maximum(drain, source), np.minimum(drain, source)
    # body type of each kind
    if placed.device.kind == "nmos":
        forward, reverse = body - low, high - body
    else:
        forward, reverse = high - body, body - low
    series = {
        "gate_source":      np.abs(gate - source),
        "gate_drain":       np.abs(gate - drain),
        "drain_source":     np.abs(drain - source),
        "junction_forward": forward,
        "junction_reverse": reverse,
    }
    peaks = {}
    for quantity, values in series.items():
        step = int(np.argmax(values))
        peaks[quantity] = (float(values[step]), float(time[step]))
    return peaks


def worst(placed, peaks):
    """(excess, position, quantity) of the largest excess over every judged quantity."""
    found = None
    for position, (one, measured) in enumerate(zip(placed, peaks)):
        for quantity in QUANTITIES:
            bound = one.device.range[BOUND_OF[quantity]]
            if bound.value is None:
                continue
            excess = measured[quantity][0] - bound.value
            if found is None or excess > found[0]:
                found = (excess, position, quantity)
    return found


# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------

def text_line(text):
    """A line for the log that the sign-off tool cannot take for a figure."""
    # the sign-off tool reads every 'name = number' line as a figure
    return "devices: " + text.replace("=", " is ")


def write_table(path, placed, peaks):
    header = ["instance", "model", "kind"] + list(QUANTITIES)
    rows = []
    for one, measured in zip(placed, peaks):
        cells = [one.name, one.model, one.device.kind]
        for quantity in QUANTITIES:
            bound = one.device.range[BOUND_OF[quantity]]
            limit = "none" if bound.value is None else f"{bound.value:g}"
            cells.append(f"{measured[quantity][0]:.4f} / {limit}")
        rows.append(cells)
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    lines = ["# peak / bound in V of every device, none where the kit gives no bound"]
    for row in [header] + rows:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    path.write_text("\n".join(lines) + "\n")


def report(kit, placed, peaks):
    """Lines of the figures, then the text lines."""
    excess, position, quantity = worst(placed, peaks)
    one = placed[position]
    peak, when = peaks[position][quantity]
    bound = one.device.range[BOUND_OF[quantity]]
    # figures
    lines = [f"device_excess_mv = {excess * 1000:.3f}"]
    kinds = [kind for kind in kit.devices if any(other.device.kind == kind for other in placed)]
    for kind in kinds:
        for name in QUANTITIES:
            value = max(measured[name][0] for other, measured in zip(placed, peaks) if other.device.kind == kind)
            lines.append(f"{kind}_{name}_v = {value:.4f}")

    # text lines
    lines.append(text_line(f"worst {one.name} {one.model} {quantity} {peak:.4f} V against a bound of "
                           f"{bound.value:g} V at {when * 1e9:.4f} ns ({one.where})"))
    for kind in kinds:
        for name in QUANTITIES:
            bound = kit.devices[kind].range[BOUND_OF[name]]
            if bound.value is None:
                lines.append(text_line(f"{kind} {name} measured, not judged, the kit gives no bound, "
                                       f"{bound.missing} ({bound.source})"))
    return lines


# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------

def main(argv=None):
    arguments = argv if argv is not None else sys.argv[1:]
    if not 1 <= len(arguments) <= 2:
        print(USAGE, file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"devices: no FOLDER and SIGNOFF_DIR is not set\n{USAGE}", file=sys.stderr)
        return 2
    kit = kits.load_for("devices", arguments[0])
    if kit is None:
        return 2

    folder = Path(folder)
    try:
        placed = flatten(kit, *read_deck(folder))
        names, data = read_raw(folder / RAW)

        # A read run leaves about 230 MB of waveforms, and the 43 runs of a
        # bench would fill a CI disk, so the table below is the record
        (folder / RAW).unlink()

        voltage = voltages(names, data)
        time = np.array(data[:, 0], dtype=float)
        peaks = [measure(one, voltage, time) for one in placed]
        lines = report(kit, placed, peaks)
        write_table(folder / TABLE, placed, peaks)
    except (CheckError, OSError) as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
