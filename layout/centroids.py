import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from rules import LayoutError, load

# LAYERS (the kit's layer map, drawing purpose)
ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
LABEL = 25                  # text purpose of each metal

MOS_MODELS = {"SG13_HV_PMOS": "PMOS", "SG13_HV_NMOS": "NMOS"}
PASSIVES = ("RHIGH", "RPPD", "RSIL", "CAP_CMIM")   # no part of a centroid, left out everywhere


class MeasureError(Exception):
    pass


# SCHEMATIC
class KitDevices(db.NetlistSpiceReaderDelegate):
    """Reads the kit's MOS subcircuits as three-terminal devices with the width of all copies."""

    def wants_subcircuit(self, name):
        return name.upper() in MOS_MODELS or name.upper() in PASSIVES

    def element(self, circuit, element, name, model, value, nets, params):
        if element in ("C", "R"):
            return True
        if element != "X":
            return super().element(circuit, element, name, model, value, nets, params)
        kind = MOS_MODELS.get(model.upper())
        if kind is None:
            return True
        if len(nets) != 4 or "W" not in params or "L" not in params:
            self.error(f"MOS instance {name} needs four nets, w and l")
        netlist = circuit.netlist()
        device_class = netlist.device_class_by_name(kind)
        if device_class is None:
            device_class = db.DeviceClassMOS3Transistor()
            device_class.name = kind
            netlist.add(device_class)
        device = circuit.create_device(device_class, name)
        for terminal, net in zip(("D", "G", "S"), nets):
            device.connect_terminal(terminal, net)
        device.set_parameter("W", params["W"] * 1e6 * params.get("M", 1.0))
        device.set_parameter("L", params["L"] * 1e6)
        return True


def read_spice(paths):
    lines = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: no such netlist")
        for line in path.read_text(errors="replace").splitlines():
            # The reader knows neither inline comments nor operating-point hints.
            line = re.sub(r";.*", "", line)
            if not line.strip().lower().startswith(".nodeset"):
                lines.append(line)
    netlist = db.Netlist()
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "schematic.sp"
        deck.write_text("\n".join(lines) + "\n")
        try:
            netlist.read(str(deck), db.NetlistSpiceReader(KitDevices()))
        except RuntimeError as error:
            raise MeasureError(f"{', '.join(map(str, paths))}: not readable ({error})") from None
    netlist.flatten()
    return netlist


def merge(netlist, circuit):
    """Shorted dummies dropped and parallel devices merged, as LVS does."""
    for device in list(circuit.each_device()):
        if len(set(terminal_names(device))) == 1:
            circuit.remove_device(device)
    netlist.combine_devices()
    netlist.purge_nets()


# LAYOUT
def extract(layout, top):
    """Flat netlist of the layout, a device a finger, with nets named by the metal labels."""
    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    l2n = db.LayoutToNetlist(top.name, layout.dbu)
    l2n.threads = 1
    # KLayout splits large polygons into pieces that only touch, and touching pieces are not
    # connected, so splitting is turned off.
    l2n.max_vertex_count = 10 ** 7
    l2n.area_ratio = 1e12

    activ, poly, cont, psd, nwell = (region(layer) for layer in (ACTIV, POLY, CONT, PSD, NWELL))
    metals = [region(layer) for layer in METALS]
    vias = [region(layer) for layer in VIAS]
    labels = [db.Texts(top.begin_shapes_rec(layout.layer(number, LABEL))) for number, _ in METALS]

    gate = activ & poly
    layers = {
        "poly": poly, "cont": cont,
        "pgate": gate & nwell, "ngate": gate - nwell,
        "psd": ((activ & psd) & nwell) - poly, "nsd": ((activ - psd) - nwell) - poly,
        "ntie": (activ - psd) & nwell, "ptie": (activ & psd) - nwell,
    }
    for index, metal in enumerate(metals):
        layers[f"metal{index}"] = metal
    for index, via in enumerate(vias):
        layers[f"via{index}"] = via
    for name, layer in layers.items():
        l2n.register(layer, name)
    for index, texts in enumerate(labels):
        l2n.register(texts, f"label{index}")

    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": layers["psd"], "G": layers["pgate"], "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": layers["nsd"], "G": layers["ngate"], "P": poly})
    for name in ("psd", "nsd", "ntie", "ptie", "poly"):
        l2n.connect(layers[name], cont)
    l2n.connect(layers["pgate"], poly)
    l2n.connect(layers["ngate"], poly)
    l2n.connect(cont, metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    for metal, texts in zip(metals, labels):
        l2n.connect(metal, texts)
    l2n.extract_netlist()
    netlist = l2n.netlist()
    circuit = netlist.circuit_by_name(top.name)
    if circuit is None or not list(circuit.each_device()):
        raise MeasureError(f"no transistor found in {top.name}")
    return l2n, circuit


# MATCH
def terminal_names(device):
    names = []
    for terminal in ("S", "G", "D"):
        net = device.net_for_terminal(terminal)
        names.append(net.expanded_name() if net else None)
    return names


def device_key(kind, length, source, gate, drain):
    return kind, round(length, 3), gate, frozenset((source, drain))


def fingers_by_device(layout_path, schematic_paths, simulated_path=None):
    """Schematic device name: list of (x, y, w) of its fingers, found by matching the nets.

    A simulated netlist, where given, must match the layout too, so that the figures belong to
    the circuit that the benches simulate.
    """
    layout, top = load(layout_path)
    schematic = read_spice(schematic_paths)
    reference = schematic.circuit_by_name(top.name)
    if reference is None:
        raise MeasureError(f"the schematic has no subcircuit {top.name}")
    # The extractor owns the netlist, so it is kept for as long as the netlist is used.
    extractor, circuit = extract(layout, top)
    netlist = extractor.netlist()

    fingers = []
    for device in circuit.each_device():
        source, gate, drain = terminal_names(device)
        if None in (source, gate, drain):
            raise MeasureError(f"a {device.device_class().name} finger at {device.trans.disp} has an open terminal")
        if source == gate == drain:
            continue
        at = device.trans.disp
        fingers.append((device.device_class().name, device.parameter("L"), source, gate, drain,
                        at.x, at.y, device.parameter("W")))
    merge(netlist, circuit)
    netlist.make_top_level_pins()

    names = {}
    for device in reference.each_device():
        source, gate, drain = terminal_names(device)
        key = device_key(device.device_class().name, device.parameter("L"), source, gate, drain)
        names.setdefault(key, []).append(device.expanded_name().lower())
    merge(schematic, reference)

    cross = db.NetlistCrossReference()
    if not db.NetlistComparer().compare(netlist, schematic, cross):
        raise MeasureError("the layout does not match the schematic, so its nets cannot be named")
    schematic_net = {}
    for circuits in cross.each_circuit_pair():
        for nets in cross.each_net_pair(circuits):
            if nets.first() and nets.second():
                schematic_net[nets.first().expanded_name()] = nets.second().expanded_name()

    if simulated_path is not None:
        simulated = read_spice([simulated_path])
        cell = simulated.circuit_by_name(top.name)
        if cell is None:
            raise MeasureError(f"{simulated_path}: no subcircuit {top.name}")
        merge(simulated, cell)
        if not db.NetlistComparer().compare(netlist, simulated):
            raise MeasureError(f"{simulated_path} does not match the layout")

    devices = {}
    for kind, length, source, gate, drain, x, y, width in fingers:
        key = device_key(kind, length, *(schematic_net[net] for net in (source, gate, drain)))
        if key not in names:
            raise MeasureError(f"a {kind} finger at ({x:.3f}, {y:.3f}) has no device in the schematic")
        devices.setdefault("+".join(names[key]), []).append((x, y, width))
    return devices


# CENTROIDS
def centroid(fingers):
    total = sum(width for _, _, width in fingers)
    return (sum(x * width for x, _, width in fingers) / total,
            sum(y * width for _, y, width in fingers) / total)


def mirror_offsets(devices, mirrors):
    """Distance between the centroids of each diode and its output, in um."""
    offsets = {}
    for diode, output in mirrors:
        for name in (diode, output):
            if name not in devices:
                raise MeasureError(f"no fingers of {name} in the layout")
        (x1, y1), (x2, y2) = centroid(devices[diode]), centroid(devices[output])
        offsets[(diode, output)] = math.hypot(x2 - x1, y2 - y1)
    return offsets


def parse_mirror(text):
    parts = text.lower().split(":")
    if len(parts) != 2 or not all(parts):
        raise argparse.ArgumentTypeError(f"{text!r} is not DIODE:OUTPUT")
    return tuple(parts)


def figure_name(diode, output):
    return f"offset_{diode.split('.')[-1]}_{output.split('.')[-1]}_um"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Finger centroids of every device of a drawn cell")
    parser.add_argument("gds")
    parser.add_argument("--schematic", nargs="+", required=True, help="SPICE files of the top cell and its children")
    parser.add_argument("--netlist", help="simulated netlist of the top cell, which must match the layout too")
    parser.add_argument("--mirror", type=parse_mirror, action="append", default=[],
                        help="DIODE:OUTPUT by schematic name, for example ota.m4a:ota.m4b")
    args = parser.parse_args(argv)
    try:
        devices = fingers_by_device(args.gds, args.schematic, args.netlist)
        offsets = mirror_offsets(devices, args.mirror)
    except (MeasureError, LayoutError) as error:
        print(f"centroids: {error}", file=sys.stderr)
        return 1

    for name in sorted(devices):
        x, y = centroid(devices[name])
        print(f"device {name}: {len(devices[name])} fingers, centroid at {x:.3f}, {y:.3f} um")
    for (diode, output), offset in offsets.items():
        print(f"{figure_name(diode, output)} = {offset:.3f}")
    if offsets:
        print(f"mirror_offset_um = {max(offsets.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
