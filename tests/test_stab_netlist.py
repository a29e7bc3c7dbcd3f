import collections
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORE_CELLS = ("kaylo_ota", "kaylo_abl", "kaylo_buffer")
REGULATOR_DECKS = ("reg", "offset", "stab", "step", "psrr", "iq", "startup", "noise", "dropout", "headroom")

# The stability bench puts its probes where kaylo.sp has its two straps, so it repeats the top
# cell's wiring around kaylo_core. These tests hold the two copies together.
PROBE_NETS = {"vg_ota": "vg", "tail_abl": "tail"}
TOP_PORTS = {"vin": "vin", "vout": "vout", "gnd": "0", "vref": "vref", "ibias": "ibias"}
TOP_PORTS.update({f"trim{bit}": f"trim{bit}" for bit in range(5)})


def subcircuit(path, name):
    """Ports and element lines of one .subckt in a file."""
    ports, body, inside = [], [], False
    for line in path.read_text().splitlines():
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and fields[1] == name:
            ports, inside = [port.lower() for port in fields[2:]], True
        elif fields[0].lower().startswith(".ends"):
            inside = False
        elif inside and not fields[0].startswith("."):
            body.append([field.lower() for field in fields])
    return ports, body


def element(fields, nets):
    """Kind, mapped nodes and value or cell of an element line, without its name."""
    kind = fields[0][0]
    if kind == "x":
        return ("x", tuple(nets.get(node, node) for node in fields[1:-1]), fields[-1])
    return (kind, tuple(nets.get(node, node) for node in fields[1:3]), fields[3])


def top_cell():
    """kaylo's elements on the bench's net names."""
    ports, body = subcircuit(ROOT / "cells" / "kaylo.sp", "kaylo")
    assert ports == list(TOP_PORTS)
    return collections.Counter(element(fields, TOP_PORTS) for fields in body)


def bench_elements(path, nets):
    """Subcircuit instances, resistors and capacitors of a deck, nodes mapped through nets."""
    elements = []
    for line in path.read_text().splitlines():
        fields = [field.lower() for field in line.split(";")[0].split()]
        if not fields or fields[0].startswith(("*", ".")) or fields[0][0] not in "xrc":
            continue
        elements.append(element(fields, nets))
    return collections.Counter(elements)


def stab_regulator(path=ROOT / "benches" / "stab.sp"):
    """The stability bench's regulator with its probes shorted."""
    return bench_elements(path, PROBE_NETS)


def core_instance(path):
    """Port map of the one kaylo_core instance in a deck."""
    ports, _ = subcircuit(ROOT / "cells" / "kaylo_core.sp", "kaylo_core")
    cores = [key for key in bench_elements(path, {}) if key[0] == "x" and key[2] == "kaylo_core"]
    assert len(cores) == 1
    return dict(zip(ports, cores[0][1]))


def test_core_ports():
    ports, _ = subcircuit(ROOT / "cells" / "kaylo_core.sp", "kaylo_core")
    assert ports == ["inp", "inn", "out", "vg", "tail", "adapt", "vout", "ibias", "vin", "gnd"]


def test_top_cell_straps_both_loops():
    ports, body = subcircuit(ROOT / "cells" / "kaylo.sp", "kaylo")
    core_ports, _ = subcircuit(ROOT / "cells" / "kaylo_core.sp", "kaylo_core")
    (core,) = [fields for fields in body if fields[-1] == "kaylo_core"]
    nets = dict(zip(core_ports, core[1:-1]))
    assert nets["out"] == nets["vg"]
    assert nets["tail"] == nets["adapt"]


def test_stability_bench_repeats_the_regulator():
    top = top_cell()
    assert top, "kaylo.sp gave no elements"
    assert stab_regulator() == top


def test_stability_bench_opens_both_straps():
    nets = core_instance(ROOT / "benches" / "stab.sp")
    assert (nets["out"], nets["vg"]) == ("vg_ota", "vg")
    assert (nets["adapt"], nets["tail"]) == ("tail_abl", "tail")
    bench = (ROOT / "benches" / "stab.sp").read_text().lower()
    assert "vprobe_vg vg vg_ota" in bench
    assert "vprobe_tail tail tail_abl" in bench
    assert "iprobe_tail 0 tail" in bench


def test_a_changed_wire_load_is_caught(tmp_path):
    bench = (ROOT / "benches" / "stab.sp").read_text()
    assert "CW_FB fb 0 20f" in bench
    changed = tmp_path / "stab.sp"
    changed.write_text(bench.replace("CW_FB fb 0 20f", "CW_FB fb 0 30f"))
    assert stab_regulator(changed) != top_cell()


def test_a_swapped_pin_is_caught(tmp_path):
    bench = (ROOT / "benches" / "stab.sp").read_text()
    assert "XCORE vref fb " in bench
    changed = tmp_path / "stab.sp"
    changed.write_text(bench.replace("XCORE vref fb ", "XCORE fb vref "))
    assert stab_regulator(changed) != top_cell()


def test_a_probe_on_the_wrong_side_is_caught(tmp_path):
    bench = (ROOT / "benches" / "stab.sp").read_text()
    changed = tmp_path / "stab.sp"
    changed.write_text(bench.replace("vg_ota vg tail tail_abl", "vg vg_ota tail tail_abl"))
    nets = core_instance(changed)
    assert (nets["out"], nets["vg"]) != ("vg_ota", "vg")


@pytest.mark.parametrize("name", REGULATOR_DECKS)
def test_regulator_benches_use_the_core(name):
    deck = ROOT / "benches" / f"{name}.sp"
    cells = {key[2] for key in bench_elements(deck, {}) if key[0] == "x"}
    assert cells & {"kaylo", "kaylo_core"}
    assert not cells & set(CORE_CELLS)
