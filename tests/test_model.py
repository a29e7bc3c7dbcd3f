import dataclasses
import importlib.util
import json
import math
import pathlib

import numpy as np
import pytest

from kaylo import model

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

VT_27C = 8.617333262e-5 * 300.15  # 25.865 mV
HALF = math.tanh(0.5)  # atanh of this share is 0.5


# BLOCKS FOR THE TESTS
def noise_blocks(freq, ota, divider, gm, current_gain=1.0, admittance=1.0, feedback=1.0, tail_gain=0.0, adaptive_gain=0.0):
    count = len(freq)

    def spread(value):
        return tuple(np.broadcast_to(np.asarray(value, dtype=complex), (count,)).tolist())

    return model.Noise(
        temp_c=27.0,
        frequencies_hz=tuple(float(value) for value in freq),
        ota_v=tuple(np.broadcast_to(ota, (count,)).tolist()),
        divider_v=tuple(np.broadcast_to(divider, (count,)).tolist()),
        gm_s=spread(gm),
        current_gain=spread(current_gain),
        output_admittance_s=spread(admittance),
        feedback=spread(feedback),
        tail_gain=spread(tail_gain),
        adaptive_gain=spread(adaptive_gain),
    )


def make_blocks(vos=1e-3, line=0.0, noise=None):
    """VREF 0.9 V, ratio 0.75 but 0.7 at code 5; no load current at 10 uA, Vid = n Vt at 1 mA."""
    temperatures = []
    for temp in model.TEMPS_C:
        loads = (
            model.LoadPoint(10e-6, 1.35, 0.36, 0.0, 1e-6, vos, 1.4),
            model.LoadPoint(1e-3, 1.14, 0.33, model.GAIN * 3e-6 * HALF, 3e-6, vos, 1.3),
            model.LoadPoint(10e-3, 0.88, 0.28, 10e-6, 20e-6, vos, 1.7),
        )
        ratios = tuple(0.7 if code == 5 else 0.75 for code in range(32))
        temperatures.append(model.Temperature(temp, 1.8, loads, line, ratios))
    freq = np.logspace(1, 5, 81)
    return model.Blocks("tt", 0.9, tuple(temperatures), 1.5e-3, 8e-4, noise or noise_blocks(freq, 30e-9, 40e-9, 1e6, feedback=0.5))


# VID
def test_vid_known_answer():
    assert model.vid(model.GAIN * 2e-6 * HALF, 2e-6, 1.3, 27.0) == pytest.approx(1.3 * VT_27C, rel=1e-9)
    assert 1.3 * VT_27C == pytest.approx(33.624e-3, rel=1e-4)


def test_vid_follows_the_sign_of_the_current_and_absolute_temperature():
    assert model.vid(0.0, 1e-6, 1.3, 27.0) == 0.0
    assert model.vid(-model.GAIN * 2e-6 * HALF, 2e-6, 1.3, 27.0) == pytest.approx(-1.3 * VT_27C, rel=1e-9)
    assert model.vid(1e-7, 1e-6, 1.3, 85.0) / model.vid(1e-7, 1e-6, 1.3, -20.0) == pytest.approx(358.15 / 253.15)


@pytest.mark.parametrize("args", [(1e-6, 0.0, 1.3, 27.0), (1e-6, 1e-6, -1.0, 27.0), (11.2e-6, 1e-6, 1.3, 27.0),
                                  (float("nan"), 1e-6, 1.3, 27.0), ("1e-6", 1e-6, 1.3, 27.0), (0.0, 1e-6, 1.3, -300.0)])
def test_vid_refuses_what_the_pair_cannot_do(args):
    with pytest.raises(model.ModelError):
        model.vid(*args)


# VOUT
def test_vout_known_answer():
    blocks = make_blocks()
    assert model.vout(blocks, 16, 1.8, 27.0, 10e-6) == pytest.approx(0.901 / 0.75, rel=1e-12)
    assert model.vout(blocks, 16, 1.8, 27.0, 1e-3) == pytest.approx((0.901 - 1.3 * VT_27C) / 0.75, rel=1e-12)
    assert model.vout(blocks, 5, 1.8, 27.0, 10e-6) == pytest.approx(0.901 / 0.7, rel=1e-12)


def test_vout_offset_raises_and_load_lowers_the_output():
    blocks = make_blocks(vos=0.0)
    light = model.vout(blocks, 16, 1.8, 27.0, 10e-6)
    assert light == pytest.approx(1.2)
    assert model.vout(blocks, 16, 1.8, 27.0, 10e-3) < light
    assert model.vout(blocks, 16, 1.8, 27.0, 10e-6, vos_shift_v=3e-3) == pytest.approx(1.2 + 4e-3)
    assert model.vout(blocks, 16, 1.8, 27.0, 10e-6, ratio_scale=1.01) == pytest.approx(1.2 / 1.01)


def test_line_term_is_zero_at_the_block_supply():
    blocks = make_blocks(line=0.01)
    at_block = model.vout(blocks, 16, 1.8, 27.0, 10e-6)
    assert at_block == pytest.approx(0.901 / 0.75)
    assert model.vout(blocks, 16, 2.0, 27.0, 10e-6) - at_block == pytest.approx(0.002 / 0.75)
    assert model.vout(blocks, 16, 1.5, 27.0, 10e-6) - at_block == pytest.approx(-0.003 / 0.75)


@pytest.mark.parametrize("args", [(16, 1.8, 25.0, 1e-3), (16, 1.8, 27.0, 2e-3), (16, 1.4, 27.0, 1e-3),
                                  (16, 2.1, 27.0, 1e-3), (32, 1.8, 27.0, 1e-3), (-1, 1.8, 27.0, 1e-3),
                                  (16.5, 1.8, 27.0, 1e-3)])
def test_vout_refuses_points_outside_the_model(args):
    with pytest.raises(model.ModelError):
        model.vout(make_blocks(), *args)


# NOISE
def test_noise_of_a_stiff_loop_is_the_input_noise_over_beta():
    # 30 and 40 nV/sqrt(Hz) add to 50, and beta = 0.5 doubles it at the output
    blocks = make_blocks()
    freq, density = model.noise_density(blocks)
    assert density == pytest.approx(np.full(len(freq), 100e-9), rel=1e-5)
    assert model.noise_uvrms(blocks) == pytest.approx(100e-3 * math.sqrt(100e3 - 10), rel=1e-4)


def test_noise_is_shaped_by_the_closed_loop():
    # A = 1000 / (1 + j f / 10 Hz) with beta = 1 closes at (1 + 1000) 10 Hz
    freq = np.logspace(1, 5, 161)
    gain = 1000.0 / (1 + 1j * freq / 10.0)
    blocks = make_blocks(noise=noise_blocks(freq, 50e-9, 0.0 * freq + 1e-30, gain))
    corner = 1001 * 10.0
    level = 50e-9 * 1000 / 1001
    expected = level * math.sqrt(corner * (math.atan(100e3 / corner) - math.atan(10 / corner)))
    assert model.noise_uvrms(blocks) == pytest.approx(1e6 * expected, rel=5e-3)
    _, density = model.noise_density(blocks)
    assert density[-1] == pytest.approx(level / math.hypot(1, 100e3 / corner), rel=1e-6)


def test_noise_refuses_a_zero_density():
    freq = np.logspace(1, 5, 81)
    blocks = make_blocks(noise=noise_blocks(freq, 0.0, 0.0, 1e6))
    with pytest.raises(model.ModelError):
        model.noise_uvrms(blocks)


# FILE
def test_blocks_survive_the_file(tmp_path):
    blocks = make_blocks(line=0.002)
    model.write_blocks(blocks, tmp_path / "model_blocks.json")
    assert model.read_blocks(tmp_path / "model_blocks.json") == blocks


def edited_file(tmp_path, edit):
    path = tmp_path / "model_blocks.json"
    model.write_blocks(make_blocks(), path)
    data = json.loads(path.read_text())
    edit(data)
    path.write_text(json.dumps(data))
    return path


def remove_sigma(data):
    del data["vos_sigma_v"]


def garble_vg(data):
    data["temperatures"][1]["loads"][0]["vg_v"] = "1.35 V"


def drop_load(data):
    data["temperatures"][0]["loads"].pop()


def drop_code(data):
    data["temperatures"][2]["ratios"].pop()


def drop_temperature(data):
    data["temperatures"].pop()


def swap_loads(data):
    loads = data["temperatures"][0]["loads"]
    loads[0], loads[1] = loads[1], loads[0]


def boolean_n(data):
    data["temperatures"][0]["loads"][1]["n"] = True


def short_spectrum(data):
    data["noise"]["ota_v"].pop()


@pytest.mark.parametrize("edit", [remove_sigma, garble_vg, drop_load, drop_code, drop_temperature, swap_loads,
                                  boolean_n, short_spectrum])
def test_read_blocks_refuses_a_broken_file(tmp_path, edit):
    with pytest.raises(model.ModelError):
        model.read_blocks(edited_file(tmp_path, edit))


def test_read_blocks_refuses_a_missing_or_cut_file(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_blocks(tmp_path / "none.json")
    with pytest.raises(model.ModelError):
        model.read_blocks(CASES / "model_blocks_cut.json")


# MISMATCH HEADER
HEADER = """* tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
"""


def test_header_switches_to_the_mismatch_sections():
    lines = model_bench.mismatch_header(HEADER, 7).splitlines()
    assert lines[2].endswith("cornerMOShv.lib mos_tt_mismatch")
    assert lines[3].endswith("cornerRES.lib res_wcs_mismatch")
    assert lines[1].endswith("mos_tt_mismatch") and lines[4].endswith("cap_typ_mismatch")
    assert lines[5].endswith("dio_tt")
    assert lines[6] == ".option seed=7 method=gear reltol=1e-4"
    assert lines[7] == ".temp 27"


def test_header_already_switched_is_not_switched_twice():
    once = model_bench.mismatch_header(HEADER, 3)
    assert model_bench.mismatch_header(once, 3) == once
    assert "_mismatch_mismatch" not in once


@pytest.mark.parametrize("missing", ["cornerMOShv", "cornerRES", "seed="])
def test_header_without_a_section_fails(missing):
    text = "\n".join(line for line in HEADER.splitlines() if missing not in line)
    with pytest.raises(model_bench.SimulationError):
        model_bench.mismatch_header(text, 2)


# BENCH READINGS
def test_crossing_known_answer_both_ways():
    x = np.array([-2.0, -1.0, 0.0, 1.0])
    assert model_bench.crossing(x, [3.0, 2.0, 1.0, 0.0], 1.5)[2] == pytest.approx(-0.5)
    assert model_bench.crossing(x + 1.0, [0.0, 1.0, 2.0, 3.0], 1.5)[2] == pytest.approx(0.5)


@pytest.mark.parametrize("x, current", [([0.0, 1.0, 2.0], [3.0, 2.0, 3.0]), ([0.0, 1.0, 2.0], [5.0, 4.0, 3.0]),
                                        ([0.0, 2.0, 1.0], [3.0, 2.0, 1.0])])
def test_crossing_refuses_none_two_or_a_falling_sweep(x, current):
    with pytest.raises(model_bench.SimulationError):
        model_bench.crossing(x, current, 2.5)


def test_ota_sweep_from_the_bench():
    # 27 C, 1 mA at tt: the regulator had V(FB) - V(VREF) = -2.769 mV there
    balance = model_bench.ota_balance(CASES / "model_ota_sweep.txt", 1.3387e-6)
    assert balance["x_v"] == pytest.approx(-2.769e-3, abs=5e-6)
    assert 0.0 < balance["vos_v"] < 0.5e-3
    assert balance["tail_v"] == pytest.approx(0.3351, abs=1e-4)
    assert balance["if_a"] == pytest.approx(1.05e-6, rel=0.01)


@pytest.mark.parametrize("name", ["model_ota_sweep_cut.txt", "model_ota_sweep_garbled.txt", "none.txt"])
def test_ota_sweep_cut_or_garbled_fails(name):
    with pytest.raises(model_bench.SimulationError):
        model_bench.ota_balance(CASES / name, 1.3e-6)


def test_ota_sweep_that_never_reaches_the_current_fails():
    with pytest.raises(model_bench.SimulationError):
        model_bench.ota_balance(CASES / "model_ota_sweep.txt", 50e-6)


def test_buffer_path_from_the_bench():
    rows = model_bench.buffer_rows(CASES / "model_buffer_path.txt", 1.8)
    assert [row["ivg"] for row in rows[:3]] == pytest.approx([0.2331e-6, 1.3387e-6, 10.708e-6], rel=1e-3)
    assert rows[0]["vg"] > rows[1]["vg"] > rows[2]["vg"]


def test_buffer_path_cut_or_at_another_supply_fails():
    with pytest.raises(model_bench.SimulationError):
        model_bench.buffer_rows(CASES / "model_buffer_path_cut.txt", 1.8)
    with pytest.raises(model_bench.SimulationError):
        model_bench.buffer_rows(CASES / "model_buffer_path.txt", 1.5)


def test_slope_factor_puts_vid_through_the_transfer():
    n = model_bench.slope_factor(0.2e-3, 0.2e-3 - 1.3 * VT_27C, model.GAIN * 2e-6 * HALF, 2e-6, 27.0)
    assert n == pytest.approx(1.3)
    with pytest.raises(model_bench.SimulationError):
        model_bench.slope_factor(-1e-3, 1e-3, 1e-6, 2e-6, 27.0)


def test_spread_known_answer():
    vos, ratio = model_bench.spread([1e-3, -1e-3, 1e-3, -1e-3], [0.75, 0.76, 0.74, 0.75])
    assert vos == pytest.approx(math.sqrt(4 / 3) * 1e-3)
    assert ratio == pytest.approx(math.sqrt(2e-4 / 3) / 0.75)
    with pytest.raises(model_bench.SimulationError):
        model_bench.spread([1e-3], [0.75])


def test_tail_expression_picks_each_temperature_and_load():
    tails = {(index, place): 0.3 + 0.01 * index + 0.001 * place for index in range(3) for place in range(3)}
    text = model_bench.tail_expression(tails)
    assert text.count("pwl(") == 3
    assert "3, 0.322000" in text and "0, 0.300000" in text


def test_mismatch_deck_does_not_depend_on_the_seed(tmp_path):
    header = tmp_path / "mismatch_header.spice"
    point = {"vg_v": 1.1377, "iadapt_a": 2.02e-6}
    control = "\n".join(model_bench.mismatch_control("mismatch", 27.0, 0.9, point))
    first = model_bench.mismatch_deck(header, "cells.spice", 16, control)
    assert model_bench.mismatch_deck(header, "cells.spice", 16, control) == first
    assert "seed" not in first


def test_blocks_dataclasses_are_frozen():
    blocks = make_blocks()
    with pytest.raises(dataclasses.FrozenInstanceError):
        blocks.vref_v = 1.0


def test_adaptive_loop_raises_the_forward_gain():
    # a return ratio of 0.5 doubles A, so the loop closes at (1 + 2000) 10 Hz
    freq = np.logspace(1, 5, 161)
    gain = 1000.0 / (1 + 1j * freq / 10.0)
    blocks = make_blocks(noise=noise_blocks(freq, 50e-9, 1e-30, gain, tail_gain=0.25, adaptive_gain=2.0))
    corner = 2001 * 10.0
    level = 50e-9 * 2000 / 2001
    _, density = model.noise_density(blocks)
    assert density[-1] == pytest.approx(level / math.hypot(1, 100e3 / corner), rel=1e-6)
    _, loop = model.loop_gain(blocks)
    assert loop[0] == pytest.approx(2 * gain[0])


@pytest.mark.parametrize("text, fails", [
    ("No. of Data Rows : 113\nNote: Simulation executed from .control section\n", False),
    ("OSDI(debug) n.xr1.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax\n", False),
    ("PPerror: syntax error in line segment\n", True),
    ("Error: no such vector onoise_spectrum\n", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n", True),
])
def test_log_errors_fail_the_run(tmp_path, text, fails):
    log = tmp_path / "run.log"
    log.write_text(text)
    if fails:
        with pytest.raises(model_bench.SimulationError):
            model_bench.check_log(log)
    else:
        model_bench.check_log(log)
