import importlib.util
import pathlib

import numpy as np
import pytest

from kaylo import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("step_post", ROOT / "benches" / "step_post.py")
step_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(step_post)

RISE, FALL, END = 5e-6, 65.1e-6, 105.2e-6
TIME = np.arange(0.0, END + 1e-9, 10e-9)


def response(dip, peak, tau_rise, tau_fall, level=1.2, droop=4e-3):
    """Output that drops by dip at the rise and relaxes to level - droop, then jumps by
    peak above level at the fall and relaxes back to level, each with its own time constant."""
    vout = np.full(TIME.shape, level)
    held = (TIME > RISE) & (TIME <= FALL)
    vout[held] = level - droop - (dip - droop) * np.exp(-(TIME[held] - RISE) / tau_rise)
    after = TIME > FALL
    vout[after] = level + peak * np.exp(-(TIME[after] - FALL) / tau_fall)
    return vout


def test_edges_come_from_the_deck():
    rise, fall, end = step_post.load_edges((CASES / "step_deck.sp").read_text())
    assert (rise, fall, end) == pytest.approx((RISE, FALL, END))


@pytest.mark.parametrize("case", ["step_deck_no_fall.sp", "step_deck_garbled.sp"])
def test_a_deck_without_both_edges_is_refused(case):
    with pytest.raises(measure.MeasureError):
        step_post.load_edges((CASES / case).read_text())


def test_a_deck_without_a_load_is_refused():
    with pytest.raises(measure.MeasureError):
        step_post.load_edges("KAYLO\nVSUP vin 0 1.8\n.end\n")


def test_known_step():
    # Recovery to 1 mV is tau ln(excess / 1 mV): 5 us ln(30) = 17.0 us and 4 us ln(2) = 2.77 us.
    figures = step_post.step_figures(TIME, response(0.034, 2e-3, 5e-6, 4e-6), RISE, FALL, END)
    assert figures["undershoot"] == pytest.approx(0.034, abs=1e-4)
    assert figures["overshoot"] == pytest.approx(2e-3, abs=1e-5)
    assert figures["recovery_rise"] == pytest.approx(5e-6 * np.log(30), abs=0.1e-6)
    assert figures["recovery_fall"] == pytest.approx(4e-6 * np.log(2), abs=0.1e-6)


def test_overshoot_is_taken_from_the_level_before_the_step():
    # The held level sits 4 mV low, so a climb measured from it would read 6 mV, not 2 mV.
    figures = step_post.step_figures(TIME, response(0.034, 2e-3, 10e-6, 5e-6), RISE, FALL, END)
    assert figures["overshoot"] < 3e-3


def test_no_recovery_within_the_window():
    figures = step_post.step_figures(TIME, response(0.034, 50e-3, 10e-6, 30e-6), RISE, FALL, END)
    assert figures["recovery_fall"] is None


def test_a_short_run_is_refused():
    short = TIME < 80e-6
    with pytest.raises(measure.MeasureError):
        step_post.step_figures(TIME[short], response(0.034, 2e-3, 10e-6, 5e-6)[short], RISE, FALL, END)


def test_a_nan_is_refused():
    vout = response(0.034, 2e-3, 10e-6, 5e-6)
    vout[5000] = np.nan
    with pytest.raises(measure.MeasureError):
        step_post.step_figures(TIME, vout, RISE, FALL, END)
