import csv
import pathlib
import re
import subprocess

import numpy as np
import pytest

from kaylo import divider, model, records

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"


def use_blocks(monkeypatch, blocks):
    """Hand the command these blocks whatever file it is given."""
    monkeypatch.setattr(model, "read_blocks", lambda path: blocks)
    return "model_blocks.json"


def read_rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


# GRID
def test_supplies_run_from_1v5_to_2v0_in_50mv():
    supplies = records.grid_supplies()
    assert len(supplies) == 11
    assert (supplies[0], supplies[1], supplies[-1]) == (1.5, 1.55, 2.0)


def test_grid_covers_every_point(make_blocks, tmp_path):
    rows = records.grid(make_blocks(line_v_per_v=0.01), tmp_path / "grid.csv")
    written = read_rows(tmp_path / "grid.csv")
    assert len(rows) == len(written) == 11 * 3 * 3 * divider.CODES
    assert {int(row["code"]) for row in written} == set(range(divider.CODES))
    assert {float(row["temp_c"]) for row in written} == set(model.TEMPS_C)
    assert {float(row["load_a"]) for row in written} == set(model.LOADS_A)


@pytest.mark.parametrize("line", [0.02, -0.02])
def test_grid_summary_known_answer(make_blocks, tmp_path, line):
    # The output moves by L (VIN - 1.8 V) / ratio, so the span of code k is 0.5 V L / ratio(k), and
    # the worst at code 16 is at 1.5 V, low for a positive L and high for a negative one.
    lines = records.grid_summary(records.grid(make_blocks(line_v_per_v=line), tmp_path / "grid.csv"))
    for code in (0, 16, 31):
        span_mv = float(lines[1 + code].split()[3])
        assert span_mv == pytest.approx(1e3 * 0.5 * abs(line) / divider.ratio(code), abs=0.01)

    error_mv = 1e3 * line * (1.5 - 1.8) / divider.ratio(16)
    assert "at 1.5 V" in lines[-2]
    signed_mv = float(re.search(r"\(([-+][0-9.]+) mV\)", lines[-2]).group(1))
    assert signed_mv == pytest.approx(error_mv, abs=0.02)
    assert float(lines[-1].split("=")[1]) == pytest.approx(abs(error_mv), abs=0.02)


# NOISE
def test_noise_record_holds_the_density(make_blocks, tmp_path, monkeypatch):
    frequencies = np.array([10.0, 1e3, 1e5])
    density = np.array([400e-9, 100e-9, 40e-9])
    monkeypatch.setattr(model, "noise_density", lambda blocks: (frequencies, density))
    monkeypatch.setattr(model, "noise_uvrms", lambda blocks: 12.5)
    lines = records.noise(make_blocks(), tmp_path / "noise.csv")
    written = read_rows(tmp_path / "noise.csv")
    assert [float(row["frequency_hz"]) for row in written] == list(frequencies)
    assert [float(row["noise_v_per_root_hz"]) for row in written] == pytest.approx(list(density))
    assert "density at 1 kHz 100 nV/rtHz" in lines
    assert lines[-1] == "noise_uvrms = 12.5"


@pytest.mark.parametrize("frequencies, density", [
    ([10.0, 100.0, 1e3], [1e-7, 1e-7]),
    ([10.0, 100.0], [1e-7, float("nan")]),
    ([10.0], [1e-7]),
])
def test_garbled_noise_density_fails(make_blocks, tmp_path, monkeypatch, frequencies, density):
    monkeypatch.setattr(model, "noise_density", lambda blocks: (frequencies, density))
    with pytest.raises(model.ModelError):
        records.noise(make_blocks(), tmp_path / "noise.csv")


# COMMAND LINE
def test_grid_command_names_the_record_by_corner(make_blocks, tmp_path, capsys, monkeypatch):
    blocks = use_blocks(monkeypatch, make_blocks(line_v_per_v=0.01, corner="slow_cold"))
    assert records.main(["grid", str(blocks), "--out", str(tmp_path / "records")]) == 0
    assert (tmp_path / "records" / "grid_slow_cold.csv").exists()
    assert "grid_code16_err_mv = " in capsys.readouterr().out


def test_yield_command_writes_its_lot(make_blocks, tmp_path, capsys, monkeypatch):
    blocks = use_blocks(monkeypatch, make_blocks(line_v_per_v=0.0125, vos_sigma_v=0.002))
    assert records.main(["yield", str(blocks), "--dies", "200", "--out", str(tmp_path / "records")]) == 0
    assert "yield_pct = 100" in capsys.readouterr().out
    assert len(read_rows(tmp_path / "records" / "yield_tt" / "dies.csv")) == 200


def test_corner_that_cannot_name_a_file_fails(make_blocks, tmp_path, monkeypatch):
    blocks = use_blocks(monkeypatch, make_blocks(corner="../tt"))
    assert records.main(["grid", str(blocks), "--out", str(tmp_path / "records")]) != 0


@pytest.mark.parametrize("record", ["grid", "yield", "noise"])
@pytest.mark.parametrize("path", [CASES / "model_blocks_cut.json", CASES / "absent.json", "not json"])
def test_missing_or_garbled_blocks_file_fails(tmp_path, capsys, record, path):
    if path == "not json":
        path = tmp_path / "model_blocks.json"
        path.write_text("corner = tt\n")
    assert records.main([record, str(path), "--out", str(tmp_path / "records")]) != 0
    assert "records:" in capsys.readouterr().err
    assert not (tmp_path / "records").exists() or not any((tmp_path / "records").iterdir())


def test_make_target_fails_without_its_blocks_file(tmp_path):
    result = subprocess.run(
        ["make", "--no-print-directory", "model-grid", f"MODEL_BLOCKS={tmp_path / 'absent.json'}", f"RECORDS={tmp_path}"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "absent.json" in result.stderr
