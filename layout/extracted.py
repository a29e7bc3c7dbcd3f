import argparse
import pathlib
import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION_KEYS = ("ad", "as", "pd", "ps")
MERGED_KEYS = ("w", "ng") + JUNCTION_KEYS
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def spice_value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any element")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_params(words, line):
    params = {}
    for word in words:
        if word.count("=") != 1:
            raise NetlistError(f"bad parameter {word!r} in: {line}")
        key, value = word.split("=")
        if not key or not value:
            raise NetlistError(f"bad parameter {word!r} in: {line}")
        params[key.lower()] = value
    return params


# PARSE

def read_subckt(text):
    """Name, ports, MOS fingers and other element lines of the one subcircuit in Magic's netlist."""
    lines = logical_lines(text)
    headers = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(headers) != 1 or len(ends) != 1 or ends[0] < headers[0]:
        raise NetlistError("expected exactly one .subckt with its .ends")
    header = lines[headers[0]].split()
    if len(header) < 2:
        raise NetlistError("subcircuit without a name")
    name, ports = header[1], header[2:]

    fingers, others = [], []
    for line in lines[headers[0] + 1:ends[0]]:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            bare = [index for index, word in enumerate(words) if "=" not in word]
            if len(bare) < 2 or bare != list(range(len(bare))):
                raise NetlistError(f"instance is not 'X nets model key=value': {line}")
            model_at = bare[-1]
            model = words[model_at].lower()
            if model in MOS_MODELS:
                if model_at != 5:
                    raise NetlistError(f"MOS instance without four terminals: {line}")
                params = parse_params(words[6:], line)
                for key in ("w", "l"):
                    if key not in params:
                        raise NetlistError(f"MOS instance without {key}: {line}")
                    spice_value(params[key])
                fingers.append({"name": words[0], "d": words[1], "g": words[2], "s": words[3],
                                "b": words[4], "model": model, "params": params})
            else:
                parse_params(words[model_at + 1:], line)
                others.append(line)
        elif kind == "c":
            if len(words) != 4:
                raise NetlistError(f"capacitor is not 'C a b value': {line}")
            spice_value(words[3])
            others.append(line)
        elif kind == "r":
            if len(words) < 4:
                raise NetlistError(f"resistor is not 'R a b value': {line}")
            others.append(line)
        else:
            raise NetlistError(f"element not expected in an extraction: {line}")
    if not fingers and not others:
        raise NetlistError(f"subcircuit {name} is empty")
    return name, ports, fingers, others


# MERGE

def merge_fingers(fingers):
    """One instance a group of parallel fingers, in the order of each group's first finger."""
    # Magic writes every finger as its own device, with drain and source swapped on every
    # other one, so junction areas are summed by the net they sit on, not by the letter.
    groups = {}
    for finger in fingers:
        params = finger["params"]
        fixed = tuple(sorted((key, value) for key, value in params.items() if key not in MERGED_KEYS))
        key = (finger["model"], finger["g"], finger["b"], frozenset((finger["d"], finger["s"])), fixed)
        groups.setdefault(key, []).append(finger)

    devices = []
    for group in groups.values():
        first = group[0]
        drain_net, source_net = first["d"], first["s"]
        width = fingers_total = 0.0
        junction = {key: 0.0 for key in JUNCTION_KEYS}
        for finger in group:
            params = finger["params"]
            width += spice_value(params["w"])
            fingers_total += spice_value(params.get("ng", "1"))
            flipped = finger["d"] != drain_net
            for key in JUNCTION_KEYS:
                if key in params:
                    side = key[1] if not flipped else {"d": "s", "s": "d"}[key[1]]
                    junction[key[0] + side] += spice_value(params[key])
        params = dict(first["params"])
        params["w"] = f"{width * 1e6:.6g}u"
        params["ng"] = f"{int(round(fingers_total))}"
        for key in JUNCTION_KEYS:
            if key in first["params"]:
                unit, scale = ("p", 1e12) if key[0] == "a" else ("u", 1e6)
                params[key] = f"{junction[key] * scale:.6g}{unit}"
        devices.append({"d": drain_net, "g": first["g"], "s": source_net, "b": first["b"],
                        "model": first["model"], "params": params, "fingers": len(group)})
    return devices


# OPERATING-POINT HINTS

# The extraction drops the cells' .nodeset lines, and without them an operating point of the
# regulator takes hundreds of gmin steps.
def schematic_hints(core_path, cells_folder):
    """.nodeset hints of the cells that the core instantiates, on the names that extraction gives."""
    core_lines = logical_lines(pathlib.Path(core_path).read_text())
    hints = []
    for line in core_lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        cell = words[-1]
        cell_path = pathlib.Path(cells_folder) / f"{cell}.sp"
        if not cell_path.exists():
            continue
        cell_lines = logical_lines(cell_path.read_text())
        cell_ports = cell_lines[0].split()[2:] if cell_lines[0].lower().startswith(".subckt") else []
        connection = dict(zip((port.lower() for port in cell_ports), words[1:-1]))
        for cell_line in cell_lines:
            if not cell_line.lower().startswith(".nodeset"):
                continue
            for net, value in re.findall(r"v\(\s*([^)\s]+)\s*\)\s*=\s*([^\s]+)", cell_line, re.IGNORECASE):
                outer = connection.get(net.lower(), f"{words[0]}_{net}")
                hints.append((outer, value))
    return hints


def nets_of(ports, devices, others):
    nets = {port.lower(): port for port in ports}
    for device in devices:
        for terminal in "dgsb":
            nets.setdefault(device[terminal].lower(), device[terminal])
    for line in others:
        for word in line.split()[1:]:
            if "=" in word:
                break
            nets.setdefault(word.lower(), word)
    return nets


def restate_hints(hints, nets):
    lines = []
    for net, value in hints:
        extracted = nets.get(net.lower())
        if extracted is None:
            raise NetlistError(f"hinted net {net} is not in the extracted netlist")
        spice_value(value)
        lines.append(f".nodeset v({extracted})={value}")
    return lines


# WRITE

def format_device(index, device):
    params = " ".join(f"{key}={value}" for key, value in device["params"].items())
    terminals = " ".join(device[terminal] for terminal in "dgsb")
    return f"XR{index} {terminals} {device['model']} {params}"


def reduce_netlist(text, hints=()):
    name, ports, fingers, others = read_subckt(text)
    devices = merge_fingers(fingers)
    hint_lines = restate_hints(hints, nets_of(ports, devices, others))
    out = [f"* {name}, Magic's extraction with parallel fingers merged by layout/extracted.py",
           f"* {len(fingers)} MOS fingers in {len(devices)} devices, {len(others)} other elements kept",
           f".subckt {name} {' '.join(ports)}"]
    out += [format_device(index, device) for index, device in enumerate(devices)]
    out += others
    out += hint_lines
    out.append(f".ends {name}")
    return "\n".join(out) + "\n", len(fingers), len(devices)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist.")
    parser.add_argument("raw", help="netlist written by signoff extract")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--core", help="schematic of the cell, whose instances' .nodeset hints are restated")
    parser.add_argument("--cells", default="cells", help="folder of the instantiated cells' schematics")
    args = parser.parse_args(argv)

    output = pathlib.Path(args.output)
    try:
        text = pathlib.Path(args.raw).read_text()
        hints = schematic_hints(args.core, args.cells) if args.core else []
        reduced, finger_count, device_count = reduce_netlist(text, hints)
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        output.unlink(missing_ok=True)
        print(f"extracted: {error}", file=sys.stderr)
        return 1

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(reduced)
    print(f"extracted: {finger_count} MOS fingers merged into {device_count} devices in {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
