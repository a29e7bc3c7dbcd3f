import importlib.util
import pathlib
import shutil

import numpy as np
import pytest

from kaylo import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("dropout_post", ROOT / "benches" / "dropout_post.py")
dropout_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(dropout_post)

VIN = np.linspace(1.1, 1.5, 81)


def output(dropout):
    """An output that regulates at 1.2 V until VIN - 1.2 V falls below dropout, then follows VIN."""
    return np.minimum(1.2, VIN - dropout)


def test_dropout_known_answer():
    # The output leaves 1.2 V at VIN = 1.3 V and is 12 mV low at VIN = 1.288 V, so VIN - VOUT = 0.1 V.
    assert dropout_post.dropout_voltage(VIN, output(0.1)) == pytest.approx(0.1, abs=1e-9)
    assert dropout_post.dropout_voltage(VIN, output(0.2)) == pytest.approx(0.2, abs=1e-9)


def test_sweep_order_does_not_matter(tmp_path):
    table = tmp_path / "sweep.txt"
    rows = np.column_stack([VIN, output(0.1), -(VIN * 1e-6 + 1e-3), np.full(VIN.shape, 1e-3)])[::-1]
    header = " v-sweep v(vout) i(VSUP) @bload[i]\n"
    table.write_text(header + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    vin, vout, iq = dropout_post.read_sweep(table)
    assert np.all(np.diff(vin) > 0)
    assert dropout_post.dropout_voltage(vin, vout) == pytest.approx(0.1, abs=1e-9)
    assert dropout_post.quiescent_at(vin, iq, 1.3) == pytest.approx(1.3e-6, rel=1e-6)


def test_an_output_that_never_regulates_is_refused():
    with pytest.raises(measure.MeasureError):
        dropout_post.dropout_voltage(VIN, output(0.1) - 0.05)


def test_an_output_that_never_drops_is_refused():
    with pytest.raises(measure.MeasureError):
        dropout_post.dropout_voltage(VIN, np.full(VIN.shape, 1.2))


def test_a_supply_outside_the_sweep_is_refused():
    with pytest.raises(measure.MeasureError):
        dropout_post.quiescent_at(VIN, np.ones(VIN.shape), 1.6)


def test_a_missing_column_fails(tmp_path):
    table = tmp_path / "sweep.txt"
    table.write_text(" v-sweep v(vout)\n 1.1 1.0\n 1.5 1.2\n")
    with pytest.raises(KeyError):
        dropout_post.read_sweep(table)


# WORST QUIESCENT CURRENT AND ITS RISE
# The case files are ngspice's wrdata tables. At 10 uA the input less the load is 3.6 uA with a
# 100 uA triangle at 1.165 V. At 10 mA it is 73 uA at 1.5 V, falling 50 uA/V to 53 uA at 1.1 V,
# with a 90 uA triangle at 1.255 V (150.75 uA there), and the output drops out 100 mV below VIN.
LIGHT_WORST_A = 103.6e-6
FULL_WORST_A = 150.75e-6
FULL_RISE_A = 77.75e-6


def run_folder(tmp_path, full="dropout_full.txt"):
    shutil.copy(CASES / "ngspice_source_stepping.log", tmp_path / "run.log")
    (tmp_path / "run.sp").write_text("* deck\n.control\ndc VSUP 1.5 1.1 -5m\n.endc\n.end\n")
    shutil.copy(CASES / "dropout_light.txt", tmp_path / "dropout_light.txt")
    if full is not None:
        shutil.copy(CASES / full, tmp_path / "dropout_full.txt")
    return tmp_path


def figures(text):
    return {key.strip(): float(value) for key, _, value in (line.partition("=") for line in text.splitlines())}


def test_worst_and_rise_of_known_sweeps():
    _, _, light_iq = dropout_post.read_sweep(CASES / "dropout_light.txt")
    full_vin, _, full_iq = dropout_post.read_sweep(CASES / "dropout_full.txt")
    assert dropout_post.worst_quiescent(light_iq) == pytest.approx(LIGHT_WORST_A, abs=1e-9)
    assert dropout_post.worst_quiescent(full_iq) == pytest.approx(FULL_WORST_A, abs=1e-9)
    assert dropout_post.quiescent_rise(full_vin, full_iq) == pytest.approx(FULL_RISE_A, abs=1e-9)


def test_bench_prints_the_known_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path)))
    assert dropout_post.main() == 0
    printed = figures(capsys.readouterr().out)
    assert printed["iq_dropout_ua"] == pytest.approx(103.6, abs=0.01)
    assert printed["iq_dropout_rise_ua"] == pytest.approx(77.75, abs=0.01)
    assert printed["iq_1v3_ua"] == pytest.approx(3.6, abs=0.01)
    assert printed["dropout_mv"] == pytest.approx(100.0, abs=0.01)


def test_rise_is_taken_from_the_1v5_point_in_any_row_order():
    # The ascending file starts at 1.1 V, where the current is also at its lowest (53 uA).
    vin, _, iq = dropout_post.read_sweep(CASES / "dropout_full_ascending.txt")
    assert dropout_post.quiescent_rise(vin, iq) == pytest.approx(FULL_RISE_A, abs=1e-9)
    shuffled = np.random.default_rng(1).permutation(len(vin))
    assert dropout_post.quiescent_rise(vin[shuffled], iq[shuffled]) == pytest.approx(FULL_RISE_A, abs=1e-9)
    assert dropout_post.quiescent_rise(vin[::-1], iq[::-1]) == pytest.approx(FULL_RISE_A, abs=1e-9)


@pytest.mark.parametrize("peak", [2, 78])
def test_worst_is_picked_early_and_late_in_the_sweep(peak):
    iq = np.full(VIN.shape, 70e-6)
    iq[peak] = 150e-6
    iq[80 - peak] = 120e-6
    assert dropout_post.worst_quiescent(iq) == pytest.approx(150e-6)
    assert dropout_post.worst_quiescent(iq[::-1]) == pytest.approx(150e-6)
    assert dropout_post.quiescent_rise(VIN, iq) == pytest.approx(80e-6)
    assert dropout_post.quiescent_rise(VIN[::-1], iq[::-1]) == pytest.approx(80e-6)


def test_no_rise_where_the_current_only_falls():
    iq = 73e-6 + 50e-6 * (VIN - 1.5)
    assert dropout_post.quiescent_rise(VIN, iq) == pytest.approx(0.0, abs=1e-12)


def test_a_sweep_without_its_1v5_point_is_refused():
    with pytest.raises(measure.MeasureError):
        dropout_post.quiescent_rise(VIN[:-1], np.ones(80))


def test_a_supply_current_of_the_wrong_sign_is_refused(tmp_path):
    # The load added instead of taken away, as a flipped i(VSUP) gives, must not read as 20 mA.
    lines = (CASES / "dropout_full.txt").read_text().splitlines()
    flipped = [lines[0]] + [line.replace(" -1.0", "  1.0") for line in lines[1:]]
    table = tmp_path / "dropout_full.txt"
    table.write_text("\n".join(flipped) + "\n")
    with pytest.raises(measure.MeasureError):
        dropout_post.read_sweep(table)


def test_a_sweep_with_rows_missing_is_refused(tmp_path):
    lines = (CASES / "dropout_full.txt").read_text().splitlines()
    table = tmp_path / "dropout_full.txt"
    table.write_text("\n".join(lines[:40] + lines[42:]) + "\n")
    with pytest.raises(measure.MeasureError):
        dropout_post.read_sweep(table)


@pytest.mark.parametrize("case", ["dropout_full_cut.txt", "dropout_full_cut_line.txt", "dropout_full_garbled.txt"])
def test_a_broken_sweep_fails(case, tmp_path, monkeypatch, capsys):
    with pytest.raises(measure.MeasureError):
        dropout_post.read_sweep(CASES / case)
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, case)))
    assert dropout_post.main() != 0
    assert "iq_dropout" not in capsys.readouterr().out


def test_a_missing_sweep_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, None)))
    assert dropout_post.main() != 0
    assert "iq_dropout" not in capsys.readouterr().out
