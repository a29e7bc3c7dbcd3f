import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

from kaylo import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("op_post", ROOT / "benches" / "op_post.py")
op_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(op_post)


def case(name):
    return (CASES / name).read_text()


def run_post(tmp_path, log_name):
    (tmp_path / "run.log").write_text(case(log_name))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "op_post.py")], env=environment,
                          capture_output=True, text=True)


def test_three_regulating_points_count_nothing():
    count, reasons = op_post.count_fallbacks(case("op_regulating.log"))
    assert count == 0
    assert set(reasons) == {"10u", "1m", "10m"}


def test_a_transient_fallback_counts_although_the_output_is_printed():
    count, reasons = op_post.count_fallbacks(case("op_transient_fallback.log"))
    assert count == 1
    assert reasons["10m"] and not reasons["10u"] and not reasons["1m"]


def test_a_converged_point_away_from_regulation_counts():
    count, reasons = op_post.count_fallbacks(case("op_settled_away.log"))
    assert count == 1
    assert "0.1495" in reasons["1m"]


def test_the_fallback_counts_wherever_it_falls():
    # the same fallback moved to the first run, and one at each end
    text = case("op_transient_fallback.log")
    first, rest = text.split("op run 1m", 1)
    fallback = first.replace("No. of Data Rows", "Note: Transient op started\nNote: Transient op finished successfully\nNo. of Data Rows")
    count, reasons = op_post.count_fallbacks(fallback + "op run 1m" + rest)
    assert count == 2
    assert reasons["10u"] and reasons["10m"] and not reasons["1m"]


@pytest.mark.parametrize("vout, counted", [(1.2 - 0.035, False), (1.2 - 0.037, True), (1.2 + 0.035, False), (1.2 + 0.037, True)])
def test_the_band_is_36_mv_on_both_sides(vout, counted):
    text = case("op_regulating.log").replace("vout_10u_v = 1.1982", f"vout_10u_v = {vout:.4f}")
    count, _ = op_post.count_fallbacks(text)
    assert count == (1 if counted else 0)


def test_a_failed_fallback_counts():
    text = case("op_transient_fallback.log").replace("Transient op finished successfully", "Transient op failed")
    count, reasons = op_post.count_fallbacks(text)
    assert count == 1
    assert "failed" in reasons["10m"]


def test_a_fallback_that_never_ends_is_refused():
    text = case("op_transient_fallback.log").replace("Note: Transient op finished successfully\n", "")
    with pytest.raises(measure.MeasureError):
        op_post.count_fallbacks(text)


@pytest.mark.parametrize("name", ["op_run_missing.log", "op_vout_garbled.log", "op_vout_missing.log"])
def test_an_incomplete_log_is_refused(name):
    with pytest.raises(measure.MeasureError):
        op_post.count_fallbacks(case(name))


def test_a_repeated_run_is_refused():
    text = case("op_regulating.log")
    with pytest.raises(measure.MeasureError):
        op_post.count_fallbacks(text + "\nop run 10m\nvout_10m_v = 1.19\n")


def test_the_script_prints_the_count(tmp_path):
    result = run_post(tmp_path, "op_transient_fallback.log")
    assert result.returncode == 0
    assert result.stdout.strip() == "op_fallbacks = 1"


def test_the_script_fails_on_a_cut_log(tmp_path):
    result = run_post(tmp_path, "op_run_missing.log")
    assert result.returncode != 0
    assert "op_fallbacks" not in result.stdout


def test_the_script_fails_without_a_log(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "op_post.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_a_silent_fallback_counts_by_its_capacitor_current():
    count, reasons = op_post.count_fallbacks(case("op_silent_fallback.log"))
    assert count == 1
    assert "capacitor" in reasons["1m"]


@pytest.mark.parametrize("current, counted", [("0.09", False), ("-0.09", False), ("0.2", True), ("-0.2", True)])
def test_the_capacitor_bound_holds_for_either_sign(current, counted):
    text = case("op_regulating.log").replace("icout_10m_ua = 1.1e-13", f"icout_10m_ua = {current}")
    count, _ = op_post.count_fallbacks(text)
    assert count == (1 if counted else 0)


def test_a_missing_capacitor_current_is_refused():
    text = case("op_regulating.log").replace("icout_1m_ua = 3.4e-14\n", "")
    with pytest.raises(measure.MeasureError):
        op_post.count_fallbacks(text)
