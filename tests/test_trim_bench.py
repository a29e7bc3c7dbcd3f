import importlib.util
import os
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
LEAF_CELLS = ("kaylo_ota", "kaylo_abl", "kaylo_ilim", "kaylo_buffer", "kaylo_tgate", "kaylo_inv")

spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim_bench.py")
trim_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_bench)


def mismatch_header(folder, seed):
    """A typical-corner header with the kit's mismatch models and a fixed seed."""
    models = MODELS / "models"
    lines = [
        f"* tt with mismatch, seed {seed}",
        f".lib {models}/cornerMOShv.lib mos_tt_mismatch",
        f".lib {models}/cornerRES.lib res_typ_mismatch",
        f".lib {models}/cornerCAP.lib cap_typ_mismatch",
        f".option seed={seed} method=gear reltol=1e-4",
        ".temp 27",
        ".param vdd=1.8",
        ".param vref=0.9",
    ]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_folder(tmp_path, name, seed):
    folder = tmp_path / name
    folder.mkdir()
    spiceinit = ["set num_threads=1"] + [
        f"osdi {MODELS}/osdi/{model}.osdi" for model in ("psp103", "r3_cmc")
    ]
    (folder / ".spiceinit").write_text("\n".join(spiceinit) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in LEAF_CELLS))
    return folder, mismatch_header(folder, seed), netlist


def test_same_seed_and_netlist_give_the_same_draw(tmp_path):
    # ngspice missing makes this fail, which is meant: the trim bench cannot run without it
    readings = []
    for name, seed in (("first", 1), ("again", 1), ("other", 2)):
        folder, header, netlist = run_folder(tmp_path, name, seed)
        readings.append(trim_bench.measure_trim_point(folder, header, netlist))

    first, again, other = readings
    assert abs(first - 1.2) < 0.036
    assert again == first
    assert abs(other - first) > 10e-6


def test_path_visits_every_sweep_point_once():
    wanted = {(vin, decade) for vin in (1.5, 2.0) for decade in (0, 2, 3)}
    visited = list(trim_bench.PATH[1:])
    assert sorted(visited) == sorted(wanted)
    assert trim_bench.PATH[0] == (1.8, trim_bench.TRIM_LOAD_DECADE)


def test_path_steps_stay_small():
    positions = trim_bench.path_positions()
    for (vin, decade), (next_vin, next_decade), start, stop in zip(
        trim_bench.PATH, trim_bench.PATH[1:], positions, positions[1:]
    ):
        steps = (stop - start) / trim_bench.PATH_STEP
        assert steps == int(steps)
        assert abs(next_vin - vin) / steps <= 0.025 + 1e-12
        assert abs(next_decade - decade) / steps <= 0.25 + 1e-12


def test_trim_deck_sink_is_that_of_load_inc():
    load = [line for line in (ROOT / "benches" / "load.inc").read_text().splitlines() if line.startswith("BLOAD")]
    deck = [line for line in trim_bench.DECK.splitlines() if line.startswith("BLOAD")]
    assert len(load) == 1
    assert deck == load


def test_hints_keep_nodes_only(tmp_path):
    nodes = tmp_path / "nodes.txt"
    nodes.write_text(
        "xdut.xcore.sense = 5.0401457410e-01\n"
        "vref_src#branch = -1.0e-12\n"
        "n.xdut.xcore.xota.xmb.nsg13_hv_nmos#bi = 5.7e-12\n"
        "vout = 1.2003473968e+00\n"
    )
    hints = tmp_path / "hints.inc"
    trim_bench.write_hints(nodes, hints)
    assert hints.read_text().splitlines() == [".nodeset v(xdut.xcore.sense)=0.5040145741", ".nodeset v(vout)=1.2003473968"]


def test_hints_refuse_garbled_empty_and_missing(tmp_path):
    nodes = tmp_path / "nodes.txt"
    nodes.write_text("vout = high\n")
    with pytest.raises(trim_bench.SimulationError, match="not a node voltage"):
        trim_bench.write_hints(nodes, tmp_path / "hints.inc")
    nodes.write_text("vref_src#branch = -1.0e-12\n")
    with pytest.raises(trim_bench.SimulationError, match="no node voltages"):
        trim_bench.write_hints(nodes, tmp_path / "hints.inc")
    with pytest.raises(trim_bench.SimulationError):
        trim_bench.write_hints(tmp_path / "absent.txt", tmp_path / "hints.inc")
