import importlib.util
import pathlib
import shutil

import numpy as np
import pytest

from kaylo import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("ilim_loop_post", ROOT / "benches" / "ilim_loop_post.py")
ilim_loop_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ilim_loop_post)

FREQ = np.logspace(0, 8, 121)


def two_poles(gain):
    # 45.1 deg at 7071 Hz for a gain of 1000
    s = 1j * FREQ
    return gain / ((1 + s / 10) * (1 + s / 7071))


def injections(loop_gain, y_driver=5e-6, y_load=5e-6):
    """Node voltages of the voltage injection and the driver's current of the current injection
    for a transconductance driver with its own admittance; with equal admittances the current
    injection alone reads 2 T + 1, not T."""
    forward = -np.asarray(loop_gain) * (y_driver + y_load)
    v_load = y_driver / (y_driver + y_load - forward)
    v_driver = v_load - 1
    i_driver = (forward - y_driver) / (y_driver + y_load - forward)
    return v_driver, v_load, i_driver


def write_complex(path, freq, columns):
    names = ["frequency"] + [name for name in columns for _ in range(2)]
    parts = [freq] + [part for values in columns.values() for part in (np.real(values), np.imag(values))]
    rows = np.column_stack(parts)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_folder(folder, loop_gain, op="ilim_loop_op.txt", current_freq=FREQ):
    shutil.copy(CASES / "ngspice_source_stepping.log", folder / "run.log")
    (folder / "run.sp").write_text("* deck\n.control\nac dec 15 1 100meg\n.endc\n.end\n")
    shutil.copy(CASES / op, folder / "ilim_loop_op.txt")
    v_driver, v_load, i_driver = injections(loop_gain)
    write_complex(folder / "ilim_loop_voltage.txt", FREQ, {"v(tail_abl)": v_driver, "v(tail)": v_load})
    write_complex(folder / "ilim_loop_current.txt", current_freq, {"i(VPROBE_TAIL)": -i_driver})
    return folder


def printed(text):
    return {key.strip(): float(value) for key, _, value in (line.partition("=") for line in text.splitlines())}


def test_loop_gain_from_both_injections(tmp_path):
    folder = run_folder(tmp_path, two_poles(1000))
    freq, loop_gain = ilim_loop_post.limit_loop_gain(folder)
    np.testing.assert_allclose(loop_gain, two_poles(1000), rtol=1e-4)


def test_known_margin(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, two_poles(1000))))
    assert ilim_loop_post.main() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["ilim_pm_deg"] == pytest.approx(45.1, abs=1.0)
    assert figures["ilim_fc_khz"] == pytest.approx(7.071, rel=0.03)
    assert figures["ilim_dc_gain_db"] == pytest.approx(20 * np.log10(1000 / np.sqrt(1.01)), abs=0.01)
    assert figures["ilim_short_ma"] == pytest.approx(25.0)


@pytest.mark.parametrize("loop_gain", [-two_poles(3), -two_poles(0.004), -two_poles(1000)])
def test_positive_feedback_is_refused(loop_gain):
    with pytest.raises(measure.MeasureError, match="not negative feedback"):
        ilim_loop_post.limit_margin(FREQ, loop_gain)


def test_loop_below_one_is_refused():
    with pytest.raises(measure.MeasureError):
        ilim_loop_post.limit_margin(FREQ, two_poles(0.5))


@pytest.mark.parametrize("case", ["regulating", "positive", "missing", "garbled", "frequencies", "transient_op", "no_op"])
def test_a_bad_run_prints_nothing(case, tmp_path, monkeypatch, capsys):
    folder = run_folder(
        tmp_path,
        -two_poles(3) if case == "positive" else two_poles(1000),
        op="ilim_loop_op_regulating.txt" if case == "regulating" else "ilim_loop_op.txt",
        current_freq=FREQ * 1.01 if case == "frequencies" else FREQ,
    )
    if case == "missing":
        (folder / "ilim_loop_current.txt").unlink()
    elif case == "garbled":
        shutil.copy(CASES / "wrdata_garbled.txt", folder / "ilim_loop_voltage.txt")
    elif case == "transient_op":
        shutil.copy(CASES / "ngspice_transient_op.log", folder / "run.log")
    elif case == "no_op":
        (folder / "ilim_loop_op.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert ilim_loop_post.main() != 0
    assert capsys.readouterr().out == ""


def test_a_short_that_carries_no_current_is_refused(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("vout_op = 2.5e-03\ni_short = -2.5e-02\n")
    with pytest.raises(measure.MeasureError):
        ilim_loop_post.check_shorted(path)
