import importlib.util
import pathlib

import numpy as np
import pytest

from kaylo import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("stab_post", ROOT / "benches" / "stab_post.py")
stab_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stab_post)

FREQ = np.logspace(0, 8, 121)


def poles(dc_gain, *corners):
    s = 1j * FREQ
    loop = np.full(FREQ.shape, dc_gain, dtype=complex)
    for corner in corners:
        loop /= 1 + s / corner
    return loop


def test_three_poles_cross_minus_180():
    # Three equal poles reach -180 deg at sqrt(3) times the pole, where |T| is a eighth of DC.
    margin, bound = stab_post.gain_margin_figure(FREQ, poles(2.0, 1e3, 1e3, 1e3))
    assert not bound
    assert margin == pytest.approx(20 * np.log10(4.0), abs=0.1)


def test_two_poles_give_a_bound_at_the_sweep_end():
    loop = poles(1e3, 10.0, 1e4)
    margin, bound = stab_post.gain_margin_figure(FREQ, loop)
    assert bound
    assert margin == pytest.approx(-20 * np.log10(abs(loop[-1])), rel=1e-9)
    assert margin == pytest.approx(160.0, abs=0.1)


def test_bound_above_unity_at_the_end_is_negative():
    loop = poles(1e3, 10.0, 1e4) * 1e9
    margin, bound = stab_post.gain_margin_figure(FREQ, loop)
    assert bound
    assert margin < 0


@pytest.mark.filterwarnings("ignore:divide by zero:RuntimeWarning")
@pytest.mark.parametrize("last", [0.0, np.nan])
def test_garbled_end_of_sweep_fails(last):
    loop = poles(1e3, 10.0, 1e4)
    loop[-1] = last
    with pytest.raises(measure.MeasureError):
        stab_post.gain_margin_figure(FREQ, loop)
