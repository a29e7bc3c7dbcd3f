import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kaylo import measure  # noqa: E402

CORE = "kaylo_core"
PMOS = "sg13_hv_pmos"
UNITS = 1000                        # XMP against XM9B
COPY_DRAIN = "xabl_drain"           # DRAIN of kaylo_abl, as the extraction names it
PASS_DRAIN = "vout"
GATE, SUPPLY = "vg", "vin"
LOAD_DECADE = 3                     # 10 mA
VOUT_NOMINAL_V = 1.2
FUNCTION_BAND_V = 0.036
TRANSIENT_OP = "optran 1 1 1 1u 2m 0"  # a failed operating point settles for 2 ms, not ngspice's 10 us


class BenchError(RuntimeError):
    """The netlist, the simulation or its readings cannot give the copy ratio."""


# NETLIST
# Devices are found by their nets, since the extraction renumbers them. The schematic is
# flattened with the extraction's names (xabl.drain becomes xabl_drain), so one rule finds
# XM9B and XMP in both.
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("continuation line before any element")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports and instance lines of every subcircuit, by lower-case name."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise BenchError(f"bad .subckt line: {line}")
            current = words[1].lower()
            if current in found:
                raise BenchError(f"subcircuit {words[1]} is defined twice")
            found[current] = ([port.lower() for port in words[2:]], [])
        elif keyword == ".ends":
            if current is None:
                raise BenchError(".ends without .subckt")
            current = None
        elif current is not None and keyword.startswith("x"):
            found[current][1].append(words)
    if current is not None:
        raise BenchError(f"subcircuit {current} has no .ends")
    return found


def width_of(words):
    for word in words:
        key, equals, value = word.partition("=")
        if equals and key.lower() == "w":
            return measure.spice_number(value)
    raise BenchError(f"device without w: {' '.join(words)}")


def flat_devices(cells, name, nets=None, path=(), depth=0):
    """(instance path, model, d, g, s, width) of every kit device under subcircuit name."""
    if depth > 10:
        raise BenchError("subcircuits nest more than ten deep")
    ports, instances = cells[name]
    nets = nets or {port: port for port in ports}
    prefix = "".join(f"{step}_" for step in path)
    devices = []
    for words in instances:
        bare = [word for word in words if "=" not in word]
        model = bare[-1].lower()
        terminals = [nets.get(net.lower(), prefix + net.lower()) for net in bare[1:-1]]
        step = words[0].lower()
        if model in cells:
            inner_ports = cells[model][0]
            if len(inner_ports) != len(terminals):
                raise BenchError(f"{words[0]} gives {len(terminals)} nets to {model}'s {len(inner_ports)} ports")
            devices += flat_devices(cells, model, dict(zip(inner_ports, terminals)), path + (step,), depth + 1)
        elif model.startswith("sg13_"):
            if len(terminals) < 3:
                raise BenchError(f"kit device with too few nets: {' '.join(words)}")
            drain, gate, source = terminals[:3]
            devices.append((path + (step,), model, drain, gate, source, width_of(words)))
    return devices


def find_devices(devices, drain_net):
    """PMOS devices with the gate on VG between VIN and drain_net, each with +1 where its
    drain terminal is drain_net and -1 where the extraction swapped it."""
    found = []
    for path, model, drain, gate, source, width in devices:
        if model == PMOS and gate == GATE and {drain, source} == {drain_net, SUPPLY}:
            found.append((path, 1 if drain == drain_net else -1, width))
    if not found:
        raise BenchError(f"no PMOS between {SUPPLY} and {drain_net} with its gate on {GATE}")
    return found


def sense_devices(cells):
    """The copy (XM9B) and the pass device (XMP) of the core, from a netlist's subcircuits."""
    if CORE not in cells:
        raise BenchError(f"the netlist holds no {CORE}")
    devices = flat_devices(cells, CORE)
    copies = find_devices(devices, COPY_DRAIN)
    passes = find_devices(devices, PASS_DRAIN)
    ratio = sum(width for *_, width in passes) / sum(width for *_, width in copies)
    if abs(ratio / UNITS - 1) > 1e-6:
        raise BenchError(f"the pass device is {ratio:.6g} times the copy, not {UNITS}")
    return copies, passes


def vector(path):
    return "@n.xdut.xcore." + ".".join(path) + f".n{PMOS}[ids]"


def drain_probe(cells):
    """The copy's drain as the netlist names it: xabl_drain when extracted, xabl.drain in the schematic."""
    ports, instances = cells[CORE]
    if COPY_DRAIN in {word.lower() for words in instances for word in words}:
        return "xdut.xcore." + COPY_DRAIN
    return "xdut.xcore." + COPY_DRAIN.replace("_", ".", 1)


# DECK
DECK = """KAYLO sense copy at full load
.include {header}
.include {netlist}
.include {root}/cells/kaylo_divider.sp
.include {root}/cells/kaylo.sp
.include {root}/benches/fixture.inc

VSUP vin 0 {{vdd}}
XDUT vin vout 0 vref ibias trim0 trim1 trim2 trim3 trim4 kaylo
.param load_decade = 0
.include {root}/benches/load.inc

.control
{transient_op}
save v(vout) v(xdut.vout_core) v({drain}) {vectors}
dc VLOAD 0 {decade} 1
let vout_full = v(vout)[{decade}]
let vout_core = v(xdut.vout_core)[{decade}]
let vdrain = v({drain})[{decade}]
{currents}
print vout_full vout_core vdrain {names} > copy_op.txt
.endc
.end
"""


def write_deck(folder, header, netlist, copies, passes, drain):
    currents, names, vectors = [], [], []
    for label, devices in (("copy", copies), ("pass", passes)):
        for index, (path, _, _) in enumerate(devices):
            name = f"i_{label}{index}"
            currents.append(f"let {name} = {vector(path)}[{LOAD_DECADE}]")
            names.append(name)
            vectors.append(vector(path))
    deck = folder / "copy.sp"
    deck.write_text(DECK.format(
        header=header, netlist=netlist, root=ROOT, transient_op=TRANSIENT_OP, drain=drain,
        vectors=" ".join(vectors), decade=LOAD_DECADE, currents="\n".join(currents), names=" ".join(names),
    ))
    return deck


# FIGURES
def copy_ratio(copy_currents, pass_currents):
    """XM9B's current over a thousandth of XMP's, from (ids, orientation) pairs.

    PSP gives ids from drain terminal to source terminal, so a finger that the extraction
    turned round counts with the opposite sign.
    """
    copy = sum(ids * sign for ids, sign in copy_currents)
    total = sum(ids * sign for ids, sign in pass_currents)
    if total == 0 or copy == 0:
        raise BenchError("a sense or pass current is zero")
    ratio = UNITS * copy / total
    if ratio <= 0:
        raise BenchError(f"the copy and the pass device carry current in opposite directions ({copy:.3g} A, {total:.3g} A)")
    return ratio


def figures(readings, copies, passes):
    measure.check_regulating(readings["vout_full"], VOUT_NOMINAL_V, FUNCTION_BAND_V)
    copy_currents = [(readings[f"i_copy{index}"], sign) for index, (_, sign, _) in enumerate(copies)]
    pass_currents = [(readings[f"i_pass{index}"], sign) for index, (_, sign, _) in enumerate(passes)]
    return {
        "abl_copy": copy_ratio(copy_currents, pass_currents),
        "abl_drain_mv": 1000 * (readings["vdrain"] - readings["vout_core"]),
    }


def read_readings(path, names):
    try:
        return {name: measure.read_printed(path, name) for name in names}
    except (OSError, measure.MeasureError) as error:
        raise BenchError(str(error)) from None


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        cells = subcircuits(pathlib.Path(netlist).read_text())
        copies, passes = sense_devices(cells)
        deck = write_deck(folder, header, netlist, copies, passes, drain_probe(cells))
        log = folder / "copy.log"
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise BenchError(f"ngspice exited {result.returncode}, see {log}")
        measure.check_operating_points(log, deck)
        names = ["vout_full", "vout_core", "vdrain"]
        names += [f"i_copy{index}" for index in range(len(copies))]
        names += [f"i_pass{index}" for index in range(len(passes))]
        results = figures(read_readings(folder / "copy_op.txt", names), copies, passes)
    except (OSError, BenchError, measure.MeasureError) as error:
        print(f"copy_bench: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
