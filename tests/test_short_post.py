import importlib.util
import math
import pathlib
import shutil

import numpy as np
import pytest

from kaylo import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("short_post", ROOT / "benches" / "short_post.py")
short_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(short_post)

CLOSE, RELEASE, EDGE, END = 10e-6, 210.1e-6, 0.1e-6, 1.26e-3
FINE = np.arange(0.0, 0.2e-6, 0.01e-6)
TIME = np.unique(np.round(np.concatenate([np.arange(0.0, END + 1e-9, 0.1e-6), CLOSE + FINE, RELEASE + FINE]), 12))
REGULATED_V = 1.195
RECOVERY_TAU_S = 5e-6


def control():
    return np.interp(TIME, [0, CLOSE, CLOSE + EDGE, RELEASE, RELEASE + EDGE], [0, 0, 1, 1, 0])


def waveforms(limit=30e-3, ripple=1e-3, settled=REGULATED_V, level=REGULATED_V, overshoot=0.0):
    """A short that draws limit with a 20 kHz ripple of ripple peak to peak after a 100 mA spike
    that dies in 2 us, and an output that returns from ground to settled with RECOVERY_TAU_S."""
    shorted = (TIME > CLOSE) & (TIME <= RELEASE)
    after = TIME > RELEASE
    vout = np.full(TIME.shape, level)
    vout[(TIME >= CLOSE + EDGE / 2) & (TIME <= RELEASE)] = 3e-3
    vout[after] = settled - settled * np.exp(-(TIME[after] - RELEASE) / RECOVERY_TAU_S)
    current = np.zeros(TIME.shape)
    held = TIME[shorted] - CLOSE
    current[shorted] = limit + ripple / 2 * np.sin(2 * math.pi * 20e3 * held) + 100e-3 * np.exp(-held / 2e-6)
    supply = np.full(TIME.shape, -10e-3)
    supply[shorted] = -limit - 0.5e-3 - overshoot * np.exp(-held / 2e-6)
    supply[np.argmin(np.abs(TIME - RELEASE - 1e-6))] = -45e-3
    return vout, current, supply


def figures(**kwargs):
    vout, current, supply = waveforms(**kwargs)
    return short_post.short_figures(TIME, vout, current, supply, control())


def test_known_short():
    result = figures()
    assert result["mean"] == pytest.approx(30e-3, abs=0.05e-3)
    assert result["ripple"] == pytest.approx(1e-3 / 30e-3, rel=0.01)
    assert result["recovery"] == pytest.approx(RECOVERY_TAU_S * math.log(REGULATED_V / 0.010), abs=0.2e-6)
    assert result["peak_input"] == pytest.approx(45e-3)


def test_input_overshoot_above_40_ma():
    # 30.5 mA plus 70 mA decaying in 2 us stays above 40 mA for 2 ln(70 / 9.5) us, and the 45 mA
    # sample after the release, between two at 10 mA, adds 2 * 0.1 us * 5 / 35.
    spike = 2 * 0.1e-6 * 5 / 35
    assert figures()["input_above"] == pytest.approx(spike, rel=1e-3)
    assert figures(overshoot=70e-3)["input_above"] == pytest.approx(2e-6 * math.log(70 / 9.5) + spike, abs=0.02e-6)


def test_ripple_scales_with_the_limit():
    # The same ripple on twice the current is half the percentage.
    assert figures(limit=60e-3)["ripple"] == pytest.approx(figures()["ripple"] / 2, rel=0.01)


def test_switch_times():
    closing, closed, opened = short_post.switch_times(TIME, control())
    assert closing == pytest.approx(CLOSE + 0.01e-6)
    assert closed == pytest.approx(CLOSE + EDGE)
    assert opened == pytest.approx(RELEASE)


def test_no_return_is_none():
    # The output settles 20 mV low, outside the 10 mV band about the regulated point.
    assert figures(settled=REGULATED_V - 0.020)["recovery"] is None


@pytest.mark.parametrize("case", ["never_closes", "never_opens", "ends_early", "short_too_brief", "not_regulating", "no_current"])
def test_a_run_that_cannot_give_the_figures_is_refused(case):
    vout, current, supply = waveforms(level=1.1 if case == "not_regulating" else REGULATED_V)
    switch = control()
    time = TIME
    if case == "never_closes":
        switch = np.zeros(TIME.shape)
    elif case == "never_opens":
        switch = np.interp(TIME, [0, CLOSE, CLOSE + EDGE], [0, 0, 1])
    elif case == "ends_early":
        keep = TIME < RELEASE + 0.9e-3
        time, vout, current, supply, switch = time[keep], vout[keep], current[keep], supply[keep], switch[keep]
    elif case == "short_too_brief":
        switch = np.interp(TIME, [0, CLOSE, CLOSE + EDGE, CLOSE + 40e-6, CLOSE + 40e-6 + EDGE], [0, 0, 1, 1, 0])
    elif case == "no_current":
        current = -current
    with pytest.raises(measure.MeasureError):
        short_post.short_figures(time, vout, current, supply, switch)


# WHOLE RUN
def write_run(folder, columns=("time", "v(vout)", "i(VSHORT)", "i(VSUP)", "v(switch)"), settled=REGULATED_V):
    shutil.copy(CASES / "ngspice_source_stepping.log", folder / "run.log")
    (folder / "run.sp").write_text("* deck\n.control\ntran 10n 1.26m 0 200n\n.endc\n.end\n")
    vout, current, supply = waveforms(settled=settled)
    data = {"time": TIME, "v(vout)": vout, "i(VSHORT)": current, "i(VSUP)": supply, "v(switch)": control()}
    rows = np.column_stack([data[name] for name in columns])
    lines = [" ".join(columns)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / "short_run.txt").write_text("\n".join(lines) + "\n")
    return folder


def printed(text):
    return {key.strip(): float(value) for key, equals, value in (line.partition("=") for line in text.splitlines()) if equals}


def test_run_prints_its_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_run(tmp_path)))
    assert short_post.main() == 0
    result = printed(capsys.readouterr().out)
    assert result["ilim_mean_ma"] == pytest.approx(30.0, abs=0.05)
    assert result["ilim_ripple_pct"] == pytest.approx(100 / 30, rel=0.01)
    assert result["recover_us"] == pytest.approx(5 * math.log(REGULATED_V / 0.010), abs=0.2)
    assert result["peak_iin_ma"] == pytest.approx(45.0)
    assert result["iin_over_40ma_us"] == pytest.approx(0.2 * 5 / 35, rel=1e-3)


def test_run_without_a_return_prints_the_whole_window(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_run(tmp_path, settled=REGULATED_V - 0.020)))
    assert short_post.main() == 0
    assert printed(capsys.readouterr().out)["recover_us"] == pytest.approx((END - RELEASE) * 1e6, abs=0.1)


@pytest.mark.parametrize("case", ["missing", "garbled", "no_switch", "transient_op"])
def test_a_bad_run_prints_nothing(case, tmp_path, monkeypatch, capsys):
    if case == "no_switch":
        folder = write_run(tmp_path, columns=("time", "v(vout)", "i(VSHORT)", "i(VSUP)"))
    else:
        folder = write_run(tmp_path)
    if case == "missing":
        (folder / "short_run.txt").unlink()
    elif case == "garbled":
        shutil.copy(CASES / "short_run_garbled.txt", folder / "short_run.txt")
    elif case == "transient_op":
        shutil.copy(CASES / "ngspice_transient_op.log", folder / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert short_post.main() != 0
    assert capsys.readouterr().out == ""
