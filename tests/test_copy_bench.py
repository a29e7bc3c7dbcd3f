import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORE_CELLS = ("kaylo_core", "kaylo_ota", "kaylo_abl", "kaylo_ilim", "kaylo_buffer")

spec = importlib.util.spec_from_file_location("copy_bench", ROOT / "benches" / "copy_bench.py")
copy_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(copy_bench)


def schematic():
    return "".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in CORE_CELLS)


def extracted():
    return (CASES / "copy_extracted.spice").read_text()


# FINDING XM9B AND XMP
def test_schematic_devices_are_found_through_the_hierarchy():
    copies, passes = copy_bench.sense_devices(copy_bench.subcircuits(schematic()))
    assert [(path, sign) for path, sign, _ in copies] == [(("xabl", "xm9b"), 1)]
    assert [(path, sign) for path, sign, _ in passes] == [(("xbuf", "xmp"), 1)]
    assert copy_bench.vector(copies[0][0]) == "@n.xdut.xcore.xabl.xm9b.nsg13_hv_pmos[ids]"
    assert copy_bench.drain_probe(copy_bench.subcircuits(schematic())) == "xdut.xcore.xabl.drain"


def test_extracted_devices_keep_their_turned_round_terminals():
    copies, passes = copy_bench.sense_devices(copy_bench.subcircuits(extracted()))
    assert [(path, sign) for path, sign, _ in copies] == [(("xr35",), 1)]
    assert [(path, sign) for path, sign, _ in passes] == [(("xr2",), -1)]
    assert copy_bench.drain_probe(copy_bench.subcircuits(extracted())) == "xdut.xcore.xabl_drain"


def test_missing_copy_fails():
    text = "\n".join(line for line in extracted().splitlines() if not line.startswith("XR35"))
    with pytest.raises(copy_bench.BenchError, match="xabl_drain"):
        copy_bench.sense_devices(copy_bench.subcircuits(text))


def test_pass_device_of_another_size_fails():
    text = extracted().replace("w=2100u", "w=2097.9u")
    with pytest.raises(copy_bench.BenchError, match="not 1000"):
        copy_bench.sense_devices(copy_bench.subcircuits(text))


@pytest.mark.parametrize("cut", [".ends kaylo_core", ".subckt kaylo_core"])
def test_garbled_netlist_fails(cut):
    text = extracted().replace(cut, "")
    with pytest.raises(copy_bench.BenchError):
        copy_bench.sense_devices(copy_bench.subcircuits(text))


def test_netlist_without_the_core_fails():
    with pytest.raises(copy_bench.BenchError, match="kaylo_core"):
        copy_bench.sense_devices(copy_bench.subcircuits(extracted().replace("kaylo_core", "kaylo_other")))


# RATIO
def test_ratio_known_answer():
    assert copy_bench.copy_ratio([(-9.5e-6, 1)], [(-10e-3, 1)]) == pytest.approx(0.95)
    assert copy_bench.copy_ratio([(-4.75e-6, 1)], [(-10e-3, 1)]) == pytest.approx(0.475)


def test_ratio_counts_a_turned_round_device():
    assert copy_bench.copy_ratio([(-9.5e-6, 1)], [(10e-3, -1)]) == pytest.approx(0.95)
    assert copy_bench.copy_ratio([(9.5e-6, -1)], [(-6e-3, 1), (-4e-3, 1)]) == pytest.approx(0.95)


def test_ratio_of_opposite_currents_fails():
    with pytest.raises(copy_bench.BenchError, match="opposite"):
        copy_bench.copy_ratio([(9.5e-6, 1)], [(-10e-3, 1)])
    with pytest.raises(copy_bench.BenchError, match="zero"):
        copy_bench.copy_ratio([(0.0, 1)], [(-10e-3, 1)])


def test_figures_from_readings():
    copies, passes = copy_bench.sense_devices(copy_bench.subcircuits(extracted()))
    readings = {"vout_full": 1.194, "vout_core": 1.196, "vdrain": 1.31, "i_copy0": -8e-6, "i_pass0": 10.002e-3}
    results = copy_bench.figures(readings, copies, passes)
    assert results["abl_copy"] == pytest.approx(0.7998, abs=1e-4)
    assert results["abl_drain_mv"] == pytest.approx(114.0)


def test_output_that_does_not_regulate_fails():
    copies, passes = copy_bench.sense_devices(copy_bench.subcircuits(extracted()))
    readings = {"vout_full": 0.9, "vout_core": 0.9, "vdrain": 0.9, "i_copy0": -8e-6, "i_pass0": 10e-3}
    with pytest.raises(copy_bench.measure.MeasureError):
        copy_bench.figures(readings, copies, passes)


def test_readings_missing_or_garbled_fail(tmp_path):
    path = tmp_path / "copy_op.txt"
    path.write_text("vout_full = 1.194\ni_copy0 = nan\n")
    with pytest.raises(copy_bench.BenchError, match="not finite"):
        copy_bench.read_readings(path, ["vout_full", "i_copy0"])
    with pytest.raises(copy_bench.BenchError, match="no i_pass0"):
        copy_bench.read_readings(path, ["vout_full", "i_pass0"])
    with pytest.raises(copy_bench.BenchError):
        copy_bench.read_readings(tmp_path / "missing.txt", ["vout_full"])
