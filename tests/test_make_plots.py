import importlib.util
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("make_plots", ROOT / "doc" / "plots" / "make_plots.py")
make_plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_plots)

PSRR_ROW = {"name": "psrr", "min": 40}
FUNCTION_ROW = {"name": "function", "max": 36}


def run_folder(tmp_path, values="plots_values.csv"):
    """A run folder with one values file and the reg runs of three corners."""
    spec = tmp_path / "spec"
    spec.mkdir()
    shutil.copy(CASES / values, spec / "values.csv")
    for corner in ("tt", "slow_cold", "fast_hot"):
        (spec / "reg" / corner).mkdir(parents=True)
        shutil.copy(CASES / "plots_cells_extracted.spice", spec / "reg" / corner / "cells.spice")
    (tmp_path / "report.json").write_text("{}\n")
    return tmp_path


def entry(values, row, load=None):
    found = [item for item in make_plots.summarise(values, row) if item["load"] == load]
    assert len(found) == 1
    return found[0]


# KNOWN ANSWERS
@pytest.mark.parametrize("case", ["plots_values.csv", "plots_values_reversed.csv"])
def test_least_typical_greatest(case):
    values = make_plots.read_values(CASES / case)

    function = entry(values, "function")
    assert (function["min"], function["typ"], function["max"]) == (4.0, 5.0, 7.5)
    assert function["min_where"] == "fast_hot"
    assert function["max_where"] == "slow_cold"
    assert make_plots.worst(function, FUNCTION_ROW) == (7.5, "slow_cold")

    psrr = entry(values, "psrr")
    assert make_plots.worst(psrr, PSRR_ROW) == (50.0, "slow_cold")
    assert psrr["corners"] == ["tt", "slow_cold", "fast_hot"]


@pytest.mark.parametrize("case", ["plots_values.csv", "plots_values_reversed.csv"])
def test_rows_with_loads_and_samples(case):
    values = make_plots.read_values(CASES / case)
    light = entry(values, "phase_margin", "10u")
    full = entry(values, "phase_margin", "10m")
    assert (light["min"], light["max"], light["typ"]) == (70.0, 80.0, None)
    assert make_plots.worst(full, {"name": "phase_margin", "min": 45}) == (60.0, "fast_hot iload=10m sample 1")
    assert light["samples"] == 2
    assert [item["load"] for item in make_plots.summarise(values, "phase_margin")] == ["10u", "10m"]

    sigma = entry(values, "offset_sigma")
    assert (sigma["min"], sigma["typ"], sigma["max"]) == (1.5, None, 1.5)
    assert sigma["statistic"] == "sigma of 40 samples"


def test_run_folder_names():
    assert make_plots.parse_run_name("fast_hot_iload_10m_sample_3") == {"corner": "fast_hot", "iload": "10m", "sample": 3}
    assert make_plots.parse_run_name("slow_cold_sample_12") == {"corner": "slow_cold", "iload": None, "sample": 12}
    assert make_plots.parse_run_name("tt") == {"corner": "tt", "iload": None, "sample": None}
    place = make_plots.parse_where("slow_cold iload=1m sample 7")
    assert make_plots.run_name(place) == "slow_cold_iload_1m_sample_7"


def test_printed_figure():
    assert make_plots.read_printed(CASES / "plots_post.log", "psrr_db") == 62.439
    assert make_plots.read_printed(CASES / "plots_post.log", "psrr_100k_db") == 56.19


def test_netlist_from_the_run(tmp_path):
    run = make_plots.Run(run_folder(tmp_path))
    assert run.command == "signoff run"
    assert run.netlist("reg", "tt") == make_plots.EXTRACTED
    shutil.copy(CASES / "plots_cells_schematic.spice", tmp_path / "spec" / "reg" / "tt" / "cells.spice")
    assert make_plots.Run(tmp_path).netlist("reg", "tt") == make_plots.SCHEMATIC


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("case", [
    "plots_values_not_numeric.csv",
    "plots_values_cut_short.csv",
    "plots_values_short_row.csv",
    "plots_values_bad_header.csv",
    "plots_values_bad_place.csv",
])
def test_garbled_values_fail(case):
    with pytest.raises(make_plots.DataError):
        make_plots.read_values(CASES / case)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(make_plots.DataError, match="values.csv"):
        make_plots.Run(tmp_path)


def test_missing_data_file_is_named(tmp_path):
    run = make_plots.Run(run_folder(tmp_path))
    with pytest.raises(make_plots.DataError, match="reg_vout.txt"):
        run.file("reg", "tt", "reg_vout.txt")
    with pytest.raises(make_plots.DataError, match="cells.spice"):
        run.netlist("psrr", "tt")
    with pytest.raises(make_plots.DataError, match="no such run"):
        run.runs("stab", "tt", "1m")


def test_garbled_or_missing_printed_figure_fails():
    with pytest.raises(make_plots.DataError):
        make_plots.read_printed(CASES / "plots_post_garbled.log", "psrr_db")
    with pytest.raises(make_plots.DataError):
        make_plots.read_printed(CASES / "plots_post.log", "settle_us")


def test_the_command_fails_without_writing_a_table(tmp_path):
    table = tmp_path / "characteristics.rst"
    code = make_plots.main([str(tmp_path / "nothing"), "--table", str(table), "--plots", str(tmp_path)])
    assert code == 1
    assert list(tmp_path.iterdir()) == []


def test_a_garbled_figure_is_not_looked_for_elsewhere(tmp_path):
    run = make_plots.Run(run_folder(tmp_path))
    folder = tmp_path / "spec" / "reg" / "tt"
    shutil.copy(CASES / "plots_post_garbled.log", folder / "post.log")
    shutil.copy(CASES / "plots_post.log", folder / "run.log")
    with pytest.raises(make_plots.DataError, match="not a number"):
        run.printed("reg", "tt", "psrr_db")
    assert run.printed("reg", "tt", "psrr_100k_db") == 56.19
