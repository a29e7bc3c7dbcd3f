import importlib.util
import math
import pathlib
import shutil

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


psrr_post = load("psrr_post")
noise_post = load("noise_post")


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_folder(tmp_path, vout_op=1.1987):
    shutil.copy(CASES / "ngspice_source_stepping.log", tmp_path / "run.log")
    (tmp_path / "run.sp").write_text("* deck\n.control\nop\n.endc\n.end\n")
    (tmp_path / "op_vout.txt").write_text(f"vout_op = {vout_op:.6e}\n")
    return tmp_path


def figures(text):
    return {key.strip(): float(value) for key, _, value in (line.partition("=") for line in text.splitlines())}


# PSRR
def psrr_table(folder):
    freq = np.logspace(1, 7, 61)
    vin = np.full(len(freq), 1.0 + 0j)
    vout = 10 ** (-60 / 20) * (1 + 1j * freq / 1e4)
    rows = np.column_stack([freq, vout.real, vout.imag, vin.real, vin.imag])
    write_table(folder / "psrr_ac.txt", ["frequency", "v(vout)", "v(vout)", "v(vin)", "v(vin)"], rows)


def test_psrr_of_a_known_response(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    psrr_table(folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert psrr_post.main() == 0
    printed = figures(capsys.readouterr().out)
    assert printed["psrr_100_db"] == pytest.approx(60.0, abs=0.01)
    assert printed["psrr_db"] == pytest.approx(60 - 10 * math.log10(1.01), abs=0.01)
    assert printed["psrr_100k_db"] == pytest.approx(60 - 10 * math.log10(101), abs=0.01)


@pytest.mark.parametrize("case", ["missing", "garbled", "not_regulating", "no_vin"])
def test_psrr_refuses_a_bad_run(case, tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, vout_op=0.9 if case == "not_regulating" else 1.1987)
    psrr_table(folder)
    if case == "missing":
        (folder / "psrr_ac.txt").unlink()
    elif case == "garbled":
        shutil.copy(CASES / "wrdata_garbled.txt", folder / "psrr_ac.txt")
    elif case == "no_vin":
        shutil.copy(CASES / "wrdata_ac.txt", folder / "psrr_ac.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert psrr_post.main() != 0
    assert capsys.readouterr().out == ""


# NOISE
def noise_files(folder, density=100e-9, total=None):
    freq = np.logspace(1, 5, 81)
    write_table(folder / "noise_spectrum.txt", ["frequency", "onoise_spectrum"], np.column_stack([freq, np.full(len(freq), density)]))
    if total is None:
        total = density * math.sqrt(100e3 - 10)
    (folder / "noise_total.txt").write_text(f"onoise_total = {total:.10e}\n")


def test_noise_of_a_white_density(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    noise_files(folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert noise_post.main() == 0
    assert figures(capsys.readouterr().out)["vn_uvrms"] == pytest.approx(100e-3 * math.sqrt(100e3 - 10), rel=1e-4)


@pytest.mark.parametrize("case", ["missing", "garbled", "not_regulating", "disagrees", "no_total"])
def test_noise_refuses_a_bad_run(case, tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, vout_op=0.9 if case == "not_regulating" else 1.1987)
    noise_files(folder, total=2 * 100e-9 * math.sqrt(100e3 - 10) if case == "disagrees" else None)
    if case == "missing":
        (folder / "noise_spectrum.txt").unlink()
    elif case == "garbled":
        shutil.copy(CASES / "wrdata_nan.txt", folder / "noise_spectrum.txt")
    elif case == "no_total":
        (folder / "noise_total.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert noise_post.main() != 0
    assert capsys.readouterr().out == ""
