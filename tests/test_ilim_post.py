import importlib.util
import pathlib
import shutil

import numpy as np
import pytest

from kaylo import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("ilim_post", ROOT / "benches" / "ilim_post.py")
ilim_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ilim_post)

# The case sweep holds 1.195 V at 10 mA, after a lead-in point 0.3 mV higher at 9.77 mA, so the 10 %
# level is 1.0755 V, crossed between 1.150 V at 30 mA and 0.990 V at 35 mA.
FALL_A = 30e-3 + 5e-3 * (1.150 - 0.9 * 1.195) / (1.150 - 0.990)
# From 10 to 11 mA it falls 0.2 mV/mA. Along that line it is 0.2 mV low at 20 mA and 2.0 mV low
# at 25 mA, so it crosses 0.5 mV below the line at 20 + 5 * 0.3 / 1.8 mA.
ONSET_A = 20e-3 + 5e-3 * 0.3 / 1.8
# Its 10 mA value less 0.5 mV, 1.1945 V, lies between 1.1948 V at 11 mA and 1.1940 V at 15 mA.
DROP_A = 11e-3 + 4e-3 * 0.3 / 0.8


def run_folder(tmp_path, sweep="ilim_sweep.txt", short="ilim_short.txt"):
    shutil.copy(CASES / "ngspice_source_stepping.log", tmp_path / "run.log")
    (tmp_path / "run.sp").write_text("* deck\n.control\ndc VLOAD 2.99 3.78 0.005\n.endc\n.end\n")
    shutil.copy(CASES / sweep, tmp_path / "ilim_sweep.txt")
    shutil.copy(CASES / short, tmp_path / "ilim_short.txt")
    return tmp_path


def printed(text):
    return {key.strip(): float(value) for key, _, value in (line.partition("=") for line in text.splitlines())}


# SWEEP
def test_the_sweep_is_read_from_10_ma_until_the_short_closes():
    load, vout = ilim_post.read_sweep(CASES / "ilim_sweep.txt")
    assert load[0] == pytest.approx(10e-3)
    assert vout[0] == pytest.approx(1.195)
    assert load[-1] == pytest.approx(42.1e-3)
    assert len(load) == 11


def test_a_sweep_without_its_short_column_is_refused(tmp_path):
    path = tmp_path / "ilim_sweep.txt"
    lines = (CASES / "ilim_sweep.txt").read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:3]) for line in lines) + "\n")
    with pytest.raises(KeyError):
        ilim_post.read_sweep(path)


def test_a_sweep_that_never_reaches_10_ma_is_refused(tmp_path):
    path = tmp_path / "ilim_sweep.txt"
    lines = (CASES / "ilim_sweep.txt").read_text().splitlines()
    path.write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(measure.MeasureError, match="10 mA point"):
        ilim_post.read_sweep(path)


# ONSET
def test_onset_of_the_case_sweep():
    load, vout = ilim_post.read_sweep(CASES / "ilim_sweep.txt")
    assert ilim_post.onset_current(load, vout) == pytest.approx(ONSET_A, rel=1e-9)
    assert ONSET_A == pytest.approx(20.83e-3, abs=0.01e-3)


def test_drop_of_the_case_sweep_counts_the_load_regulation():
    load, vout = ilim_post.read_sweep(CASES / "ilim_sweep.txt")
    assert ilim_post.drop_current(load, vout) == pytest.approx(DROP_A, rel=1e-9)
    assert DROP_A == pytest.approx(12.5e-3, rel=1e-9)


def test_onset_of_a_flat_output_is_its_drop():
    # With no load regulation the line is flat and the onset is the 0.5 mV drop itself.
    load = np.array([10e-3, 10.5e-3, 11e-3, 20e-3, 21e-3])
    vout = np.array([1.2, 1.2, 1.2, 1.2, 1.199])
    assert ilim_post.onset_current(load, vout) == pytest.approx(20.5e-3)
    assert ilim_post.drop_current(load, vout) == pytest.approx(20.5e-3)


def test_onset_of_an_output_fallen_at_the_first_point_is_that_current():
    load = np.array([5.49e-3, 5.50e-3, 5.51e-3])
    vout = np.array([0.405, 0.404, 0.403])
    assert ilim_post.onset_current(load, vout) == pytest.approx(5.49e-3)


def test_a_load_line_steeper_than_the_loops_puts_the_onset_at_10_ma(capsys):
    # 2 mV/mA from the start is the limit already pulling, not the loop's own regulation.
    load = np.array([10e-3, 10.5e-3, 11e-3, 12e-3])
    vout = np.array([1.2, 1.199, 1.198, 1.19])
    assert ilim_post.onset_current(load, vout) == pytest.approx(10e-3)
    assert "at or below 10 mA" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["not_10_ma", "not_regulating", "never_drops", "load_turns_back", "one_point",
                                  "no_line", "shapes"])
def test_a_sweep_that_cannot_give_an_onset_is_refused(case):
    load = np.array([10e-3, 10.5e-3, 11e-3, 20e-3, 30e-3])
    vout = np.array([1.195, 1.1949, 1.1948, 1.19, 0.5])
    if case == "not_10_ma":
        load = load * 1.1
    elif case == "not_regulating":
        vout = vout - 0.05
    elif case == "never_drops":
        vout = np.full(5, 1.195)
    elif case == "load_turns_back":
        load = np.array([10e-3, 10.5e-3, 11e-3, 10.8e-3, 30e-3])
        vout = np.array([1.195, 1.195, 1.195, 1.195, 0.5])
    elif case == "one_point":
        load, vout = load[:1], vout[:1]
    elif case == "no_line":
        load = np.array([10e-3, 20e-3, 30e-3])
        vout = np.array([1.195, 1.19, 0.5])
    elif case == "shapes":
        vout = vout[:4]
    with pytest.raises(measure.MeasureError):
        ilim_post.onset_current(load, vout)


# FALL
def test_fall_of_the_case_sweep():
    load, vout = ilim_post.read_sweep(CASES / "ilim_sweep.txt")
    assert ilim_post.fall_current(load, vout) == pytest.approx(FALL_A, rel=1e-9)
    assert FALL_A == pytest.approx(32.33e-3, abs=0.01e-3)


def test_fall_is_taken_from_the_value_at_10_ma():
    # The same shape 20 mV higher falls through its own 10 % level later, at 1.0935 V.
    load, vout = ilim_post.read_sweep(CASES / "ilim_sweep.txt")
    fall = ilim_post.fall_current(load, vout + 0.02)
    assert fall == pytest.approx(30e-3 + 5e-3 * (1.170 - 0.9 * 1.215) / 0.160, rel=1e-9)


def test_first_fall_counts():
    load = np.array([10e-3, 20e-3, 30e-3, 40e-3, 50e-3])
    vout = np.array([1.2, 1.0, 1.2, 1.0, 0.5])
    assert ilim_post.fall_current(load, vout) == pytest.approx(10e-3 + 10e-3 * 0.12 / 0.2)


def test_a_fold_at_the_fall_is_interpolated_across_the_jump():
    load = np.array([10e-3, 20e-3, 26e-3, 25e-3])
    vout = np.array([1.2, 1.19, 1.13, 0.48])
    target = 0.9 * 1.2
    share = (1.13 - target) / (1.13 - 0.48)
    assert ilim_post.fall_current(load, vout) == pytest.approx(26e-3 - share * 1e-3)


def test_a_fold_below_the_knee_is_followed_to_the_fall():
    # Below 1.1 V the sink is a conductance and the limit folds back from 31 mA; the points above
    # the knee rise, and the fall lies between 31 mA at 1.09 V and 30.5 mA at 1.07 V.
    load = np.array([10e-3, 20e-3, 30e-3, 31e-3, 30.5e-3, 29e-3])
    vout = np.array([1.195, 1.19, 1.15, 1.09, 1.07, 0.9])
    share = (1.09 - 0.9 * 1.195) / (1.09 - 1.07)
    assert ilim_post.fall_current(load, vout) == pytest.approx(31e-3 - share * 0.5e-3)


def test_a_fold_above_the_knee_is_refused():
    load = np.array([10e-3, 20e-3, 30e-3, 29e-3, 30.5e-3])
    vout = np.array([1.195, 1.19, 1.15, 1.12, 0.9])
    with pytest.raises(measure.MeasureError, match="does not rise"):
        ilim_post.fall_current(load, vout)


def test_an_output_fallen_at_the_first_point_gives_that_current():
    load = np.array([5.49e-3, 5.50e-3, 5.51e-3])
    vout = np.array([0.405, 0.404, 0.403])
    assert ilim_post.fall_current(load, vout) == pytest.approx(5.49e-3)


def test_an_output_fallen_above_the_start_load_is_refused():
    load = np.array([12e-3, 20e-3, 30e-3])
    vout = np.array([0.9, 0.8, 0.7])
    with pytest.raises(measure.MeasureError, match="not at 10 mA"):
        ilim_post.fall_current(load, vout)


@pytest.mark.parametrize("case", ["not_10_ma", "not_regulating", "never_falls", "load_turns_back", "one_point"])
def test_a_sweep_that_cannot_give_a_fall_is_refused(case):
    load = np.array([10e-3, 20e-3, 30e-3, 40e-3])
    vout = np.array([1.195, 1.19, 1.0, 0.5])
    if case == "not_10_ma":
        load = load * 1.1
    elif case == "not_regulating":
        vout = vout - 0.05
    elif case == "never_falls":
        vout = np.full(4, 1.195)
    elif case == "load_turns_back":
        load = np.array([10e-3, 20e-3, 15e-3, 40e-3])
        vout = np.array([1.195, 1.19, 1.19, 0.5])
    elif case == "one_point":
        load, vout = load[:1], vout[:1]
    with pytest.raises(measure.MeasureError):
        ilim_post.fall_current(load, vout)


# SHORT
def test_short_current_is_read():
    assert ilim_post.short_current(CASES / "ilim_short.txt") == pytest.approx(25e-3)


@pytest.mark.parametrize("case", ["ilim_short_not_held.txt", "ilim_short_no_current.txt"])
def test_a_short_that_is_not_held_or_not_printed_is_refused(case):
    with pytest.raises(measure.MeasureError):
        ilim_post.short_current(CASES / case)


def test_a_current_into_the_macro_is_refused(tmp_path):
    path = tmp_path / "ilim_short.txt"
    path.write_text("vout_short = 2.5e-05\ni_short = -2.5e-02\n")
    with pytest.raises(measure.MeasureError):
        ilim_post.short_current(path)


# WHOLE RUN
@pytest.mark.parametrize("short_a, worst_a", [(25e-3, FALL_A), (38e-3, 38e-3)])
def test_worse_of_fall_and_short(short_a, worst_a, tmp_path, monkeypatch, capsys):
    # 32.3 mA lies 7.7 mA inside the ceiling; 25 mA lies 10 mA inside, 38 mA only 2 mA.
    folder = run_folder(tmp_path)
    (folder / "ilim_short.txt").write_text(f"vout_short = 2.5e-05\ni_short = {short_a:.10e}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert ilim_post.main() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["ilim_onset_ma"] == pytest.approx(ONSET_A * 1e3, rel=1e-3)
    assert figures["ilim_drop_ma"] == pytest.approx(DROP_A * 1e3, rel=1e-3)
    assert figures["ilim_fall_ma"] == pytest.approx(FALL_A * 1e3, rel=1e-3)
    assert figures["ilim_short_ma"] == pytest.approx(short_a * 1e3, rel=1e-3)
    assert figures["ilim_ma"] == pytest.approx(worst_a * 1e3, rel=1e-3)


@pytest.mark.parametrize("case", ["missing_sweep", "garbled_sweep", "missing_short", "not_held", "transient_op",
                                  "sweep_without_short", "never_drops"])
def test_a_bad_run_prints_nothing(case, tmp_path, monkeypatch, capsys):
    folder = run_folder(
        tmp_path,
        sweep="ilim_sweep_garbled.txt" if case == "garbled_sweep" else "ilim_sweep.txt",
        short="ilim_short_not_held.txt" if case == "not_held" else "ilim_short.txt",
    )
    if case == "missing_sweep":
        (folder / "ilim_sweep.txt").unlink()
    elif case == "missing_short":
        (folder / "ilim_short.txt").unlink()
    elif case == "transient_op":
        shutil.copy(CASES / "ngspice_transient_op.log", folder / "run.log")
    elif case in ("sweep_without_short", "never_drops"):
        lines = (folder / "ilim_sweep.txt").read_text().splitlines()
        if case == "sweep_without_short":
            lines = [" ".join(line.split()[:3]) for line in lines]
        else:
            # the output held at 1.195 V: the onset, the drop and the fall are never reached
            lines = [lines[0]] + [" ".join(line.split()[:1] + ["1.195"] + line.split()[2:]) for line in lines[1:12]]
        (folder / "ilim_sweep.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert ilim_post.main() != 0
    assert capsys.readouterr().out == ""
