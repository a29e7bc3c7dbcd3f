import math
import pathlib

import numpy as np
import pytest

from kaylo import measure

CASES = pathlib.Path(__file__).parent / "cases"


def two_pole(freq, gain, pole1, pole2):
    s = 1j * np.asarray(freq) / 1.0
    return gain / ((1 + s / pole1) * (1 + s / pole2))


# WRDATA
def test_complex_columns_are_joined():
    columns = measure.read_wrdata(CASES / "wrdata_ac.txt")
    assert list(columns) == ["frequency", "v(b)", "i(V1)"]
    assert columns["v(b)"][1] == pytest.approx(0.996067682 - 0.0625847783j)
    assert columns["i(V1)"][0] == pytest.approx(-3.94768591e-08)


@pytest.mark.parametrize(
    "name",
    ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_nan.txt", "wrdata_header_only.txt", "wrdata_empty.txt", "wrdata_no_header.txt"],
)
def test_garbled_table_is_refused(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name)


def test_missing_table_is_refused():
    with pytest.raises(OSError):
        measure.read_wrdata(CASES / "no_such_table.txt")


# LOOP GAIN
def test_double_injection_recovers_a_known_loop():
    freq = np.logspace(0, 8, 200)
    s = 2j * np.pi * freq
    y_driver = 1e-6 + s * 2e-12
    y_load = 5e-6 + s * 4e-12
    forward = -2e-3 / (1 + s / (2 * np.pi * 1e5))
    expected = -forward / (y_driver + y_load)

    # voltage injection, load side minus driver side = 1
    v_load_1 = y_driver / (y_driver + y_load - forward)
    v_driver_1 = v_load_1 - 1
    # current injection of 1 into the load side
    v_2 = 1 / (y_driver + y_load - forward)
    i_driver_2 = (forward - y_driver) * v_2

    loop_gain = measure.tian_loop_gain(v_driver_1, v_load_1, i_driver_2)
    np.testing.assert_allclose(loop_gain, expected, rtol=1e-9)
    assert loop_gain[0].real > 0

    swapped = measure.tian_loop_gain(v_load_1, v_driver_1, i_driver_2)
    assert not np.allclose(swapped, expected, rtol=0.1)


def test_phase_margin_of_a_two_pole_loop():
    freq = np.logspace(0, 7, 701)
    loop_gain = np.asarray(1000 / ((1 + 1j * freq / 10) * (1 + 1j * freq / 7071)))
    margin, crossover = measure.phase_margin(freq, loop_gain)
    assert margin == pytest.approx(45.1, abs=0.3)
    assert crossover == pytest.approx(7071, rel=0.01)


def test_phase_margin_sign_of_the_loop_matters():
    freq = np.logspace(0, 7, 701)
    loop_gain = 1000 / ((1 + 1j * freq / 10) * (1 + 1j * freq / 7071))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, -loop_gain)


def worst_case_loop(first_phase, second_phase):
    freq = np.array([1e3, 2e3, 4e3, 8e3, 1.6e4])
    magnitude = np.array([10.0, 0.5, 2.0, 0.5, 0.1])
    phase = np.array([-90.0, first_phase, -120.0, second_phase, -170.0])
    return freq, magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases", [(-100.0, -150.0), (-150.0, -100.0)])
def test_phase_margin_takes_the_worst_crossing(phases):
    freq, loop_gain = worst_case_loop(*phases)
    margin, _ = measure.phase_margin(freq, loop_gain)
    assert margin < 60.0
    assert margin > 30.0 - 1e-9


def test_loop_below_unity_is_refused():
    freq = np.logspace(0, 6, 61)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, 0.5 / (1 + 1j * freq / 100))


def test_loop_that_never_crosses_is_refused():
    freq = np.logspace(0, 2, 21)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, 1e6 / (1 + 1j * freq / 1e3))


def test_loop_that_ends_above_unity_is_refused():
    freq = np.logspace(3, 7, 5)
    magnitude = np.array([100.0, 10.0, 0.5, 1.0, 2.0])
    phase = np.array([-90.0, -100.0, -113.0, -150.0, -200.0])
    loop_gain = magnitude * np.exp(1j * np.radians(phase))
    with pytest.raises(measure.MeasureError, match="last frequency"):
        measure.phase_margin(freq, loop_gain)

    # the same loop swept on until it falls through 1 again is judged at its worse crossing
    freq = np.append(freq, 1e8)
    loop_gain = np.append(loop_gain, 0.5 * np.exp(1j * np.radians(-220.0)))
    margin, crossover = measure.phase_margin(freq, loop_gain)
    assert margin == pytest.approx(-30.0)
    assert crossover == pytest.approx(10 ** 7.5)


def test_gain_margin_of_a_three_pole_loop():
    freq = np.logspace(0, 6, 2001)
    loop_gain = 4 / (1 + 1j * freq / 1e3) ** 3
    assert measure.gain_margin(freq, loop_gain) == pytest.approx(20 * math.log10(2), abs=0.05)
    assert measure.gain_margin(freq, 2 * loop_gain) == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("bad", [0.0, np.nan, np.inf])
def test_gain_margin_refuses_a_garbled_point(bad):
    freq = np.logspace(0, 6, 2001)
    loop_gain = 4 / (1 + 1j * freq / 1e3) ** 3
    loop_gain[1000] = bad
    with pytest.raises(measure.MeasureError):
        measure.gain_margin(freq, loop_gain)


def test_gain_margin_is_none_without_a_phase_crossing():
    freq = np.logspace(0, 6, 61)
    assert measure.gain_margin(freq, two_pole(freq, 100, 10, 1e4)) is None


def stepped_loop(magnitude, phase):
    freq = 1e3 * 2.0 ** np.arange(len(magnitude))
    return freq, np.asarray(magnitude) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_gain_margin_takes_the_worst_phase_crossing(first, second):
    freq, loop_gain = stepped_loop(
        [10.0, 0.5, first, first, first, second, second, second],
        [-90.0, -120.0, -170.0, -190.0, -170.0, -170.0, -190.0, -200.0],
    )
    assert measure.gain_margin(freq, loop_gain) == pytest.approx(20 * math.log10(1 / 0.3))


def test_gain_margin_skips_crossings_below_the_crossover():
    freq, loop_gain = stepped_loop(
        [100.0, 50.0, 50.0, 20.0, 0.5, 0.2, 0.2, 0.1],
        [-90.0, -170.0, -190.0, -170.0, -150.0, -170.0, -190.0, -200.0],
    )
    assert measure.gain_margin(freq, loop_gain) == pytest.approx(20 * math.log10(5))


def test_gain_margin_with_crossings_only_below_the_crossover_is_refused():
    freq, loop_gain = stepped_loop([100.0, 50.0, 50.0, 20.0, 0.5, 0.1], [-90.0, -170.0, -190.0, -170.0, -150.0, -160.0])
    with pytest.raises(measure.MeasureError, match="below the unity-gain crossover"):
        measure.gain_margin(freq, loop_gain)


def test_gain_margin_counts_every_turn_of_the_phase():
    freq = np.logspace(3, 5, 201)
    phase = np.linspace(-90.0, -600.0, 201)
    magnitude = np.where(phase > -360.0, 0.1, 0.3)
    magnitude[0] = 10.0
    loop_gain = magnitude * np.exp(1j * np.radians(phase))
    assert measure.gain_margin(freq, loop_gain) == pytest.approx(20 * math.log10(1 / 0.3))


def test_magnitude_at_interpolates_and_refuses_outside():
    freq = np.array([1e2, 1e3, 1e4])
    values = np.array([1.0, 0.1, 0.01])
    assert measure.magnitude_at(freq, values, 10 ** 2.5) == pytest.approx(10 ** -0.5)
    with pytest.raises(measure.MeasureError):
        measure.magnitude_at(freq, values, 1e5)


# TRANSIENTS
def test_settle_time_of_an_exponential():
    time = np.linspace(0, 1e-3, 100001)
    value = 1.2 * (1 - np.exp(-time / 50e-6))
    settle = measure.settle_time(time, value, 1.2, 0.01)
    assert settle == pytest.approx(50e-6 * math.log(1.2 / 0.01), rel=1e-3)


def test_settle_time_is_none_when_the_end_is_off():
    time = np.linspace(0, 1e-3, 1001)
    assert measure.settle_time(time, np.zeros_like(time), 1.2, 0.01) is None


def test_settle_time_of_a_flat_output():
    time = np.linspace(0, 1e-3, 11)
    assert measure.settle_time(time, np.full_like(time, 1.2), 1.2, 0.01) == 0.0


def test_mean_of_a_ramp():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    value = 2 * time
    assert measure.mean_between(time, value, 0.5, 3.5) == pytest.approx(4.0)
    with pytest.raises(measure.MeasureError):
        measure.mean_between(time, value, 3.0, 5.0)


def test_undershoot_of_a_dip_and_of_a_bump():
    time = np.linspace(0, 20e-6, 2001)
    dip = 1.2 - 0.05 * np.exp(-((time - 10e-6) / 1e-6) ** 2)
    assert measure.undershoot(time, dip, 5e-6, 20e-6) == pytest.approx(0.05, rel=1e-3)
    bump = 1.2 + 0.05 * np.exp(-((time - 10e-6) / 1e-6) ** 2)
    assert measure.undershoot(time, bump, 5e-6, 20e-6) == pytest.approx(0.0, abs=1e-9)


def narrow_dip(time, centre, depth):
    return depth * np.exp(-(((time - centre) / 0.2e-6) ** 2))


def test_undershoot_counts_only_its_window():
    time = np.linspace(0, 30e-6, 30001)
    inside = 1.2 - narrow_dip(time, 10e-6, 0.05)
    assert measure.undershoot(time, inside, 5e-6, 20e-6) == pytest.approx(0.05, rel=1e-6)

    before = inside - narrow_dip(time, 2e-6, 0.2)
    after = inside - narrow_dip(time, 22e-6, 0.2)
    assert measure.undershoot(time, before, 5e-6, 20e-6) == pytest.approx(0.05, rel=1e-6)
    assert measure.undershoot(time, after, 5e-6, 20e-6) == pytest.approx(0.05, rel=1e-6)


def test_undershoot_reads_the_window_ends_between_samples():
    time = np.array([0.0, 4e-6, 5e-6, 6e-6, 10e-6, 14e-6])
    value = np.array([1.2, 1.2, 1.2, 1.2, 1.2, 1.0])
    # 12 us lies halfway down the last step, and the 1.0 V sample after it is outside
    assert measure.undershoot(time, value, 5e-6, 12e-6) == pytest.approx(0.1)


@pytest.mark.parametrize("edge, stop", [(5e-6, 31e-6), (10e-6, 10e-6), (10e-6, 8e-6), (0.5e-6, 10e-6)])
def test_undershoot_window_outside_the_run_is_refused(edge, stop):
    time = np.linspace(0, 30e-6, 301)
    with pytest.raises(measure.MeasureError):
        measure.undershoot(time, np.full_like(time, 1.2), edge, stop)


def test_time_above_a_triangle():
    # A triangle from 0 to 100 up and down over 2 s stays above 40 for 1.2 s; below is zero.
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 100.0, 0.0, 0.0])
    assert measure.time_above(time, value, 40.0) == pytest.approx(1.2)
    assert measure.time_above(time, -value, 40.0) == 0.0
    assert measure.time_above(time, value, -40.0) == pytest.approx(3.0)


def test_time_above_counts_every_pulse():
    time = np.arange(7.0)
    value = np.array([0.0, 50.0, 0.0, 0.0, 80.0, 80.0, 0.0])
    assert measure.time_above(time, value, 40.0) == pytest.approx(0.4 + 0.5 + 1.0 + 0.5)


@pytest.mark.parametrize("case", ["one_point", "mismatched", "time_backwards", "nan"])
def test_time_above_refuses_a_garbled_waveform(case):
    time, value = np.array([0.0, 1.0, 2.0]), np.array([0.0, 50.0, 0.0])
    if case == "one_point":
        time, value = time[:1], value[:1]
    elif case == "mismatched":
        value = value[:2]
    elif case == "time_backwards":
        time = np.array([0.0, 2.0, 1.0])
    else:
        value = np.array([0.0, math.nan, 0.0])
    with pytest.raises(measure.MeasureError):
        measure.time_above(time, value, 40.0)


# SUPPLY REJECTION
AC_FREQ = np.logspace(1, 7, 61)


def supply_response(freq):
    s = 1j * np.asarray(freq)
    return 1e-3 * (1 + s / 1e4) / (1 + s / 1e6)


@pytest.mark.parametrize("frequency", [100.0, 1e3, 2.5e3, 100e3])
def test_supply_rejection_of_a_known_response(frequency):
    vin = np.full(len(AC_FREQ), 2.0 + 0j)
    vout = vin * supply_response(AC_FREQ)
    expected = -20 * math.log10(abs(supply_response(frequency)))
    assert measure.supply_rejection_db(AC_FREQ, vout, vin, frequency) == pytest.approx(expected, abs=0.01)


def test_supply_rejection_values():
    vin = np.ones(len(AC_FREQ), dtype=complex)
    vout = supply_response(AC_FREQ)
    assert measure.supply_rejection_db(AC_FREQ, vout, vin, 1e3) == pytest.approx(59.957, abs=0.001)
    assert measure.supply_rejection_db(AC_FREQ, vout, vin, 100e3) == pytest.approx(40.000, abs=0.001)


def test_garbled_supply_sweep_is_refused():
    vin = np.ones(len(AC_FREQ), dtype=complex)
    vout = supply_response(AC_FREQ)
    with pytest.raises(measure.MeasureError):
        measure.supply_rejection_db(AC_FREQ, vout, 0 * vin, 1e3)
    with pytest.raises(measure.MeasureError):
        measure.supply_rejection_db(AC_FREQ[::-1], vout, vin, 1e3)
    with pytest.raises(measure.MeasureError):
        measure.supply_rejection_db(AC_FREQ, vout[:-1], vin, 1e3)
    with pytest.raises(measure.MeasureError):
        measure.supply_rejection_db(AC_FREQ, vout, vin, 5.0)


# NOISE
NOISE_FREQ = np.logspace(1, 5, 81)


def test_white_noise_integrates_exactly():
    density = np.full(len(NOISE_FREQ), 100e-9)
    expected = 100e-9 * math.sqrt(100e3 - 10)
    assert measure.integrated_noise(NOISE_FREQ, density, 10, 100e3) == pytest.approx(expected, rel=1e-9)
    assert measure.integrated_noise(NOISE_FREQ, 2 * density, 10, 100e3) == pytest.approx(2 * expected, rel=1e-9)


def test_flicker_noise_integrates_exactly():
    density = 1e-6 / np.sqrt(NOISE_FREQ)
    expected = 1e-6 * math.sqrt(math.log(1e4))
    assert measure.integrated_noise(NOISE_FREQ, density, 10, 100e3) == pytest.approx(expected, rel=1e-9)


def test_part_of_the_sweep_is_integrated():
    density = np.full(len(NOISE_FREQ), 100e-9)
    expected = 100e-9 * math.sqrt(20e3 - 150)
    assert measure.integrated_noise(NOISE_FREQ, density, 150, 20e3) == pytest.approx(expected, rel=1e-9)


def test_one_pole_noise():
    density = 100e-9 / np.sqrt(1 + (NOISE_FREQ / 1e3) ** 2)
    expected = 100e-9 * math.sqrt(1e3 * (math.atan(100) - math.atan(0.01)))
    assert measure.integrated_noise(NOISE_FREQ, density, 10, 100e3) == pytest.approx(expected, rel=1e-3)


def test_sweep_end_an_ulp_short_is_accepted():
    freq = NOISE_FREQ.copy()
    freq[-1] = 99999.99999999
    assert measure.integrated_noise(freq, np.full(len(freq), 1e-7), 10, 100e3) > 0


@pytest.mark.parametrize("case", ["negative", "nan", "band", "falling", "short"])
def test_garbled_noise_is_refused(case):
    freq = NOISE_FREQ.copy()
    density = np.full(len(freq), 100e-9)
    start, stop = 10.0, 100e3
    if case == "negative":
        density[5] = -1e-9
    elif case == "nan":
        density[5] = np.nan
    elif case == "band":
        stop = 200e3
    elif case == "falling":
        freq = freq[::-1]
    else:
        density = density[:-1]
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(freq, density, start, stop)


def test_agreement_with_the_simulator():
    measure.check_agreement(39.52e-6, 39.5187e-6, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.check_agreement(39.52e-6, 2 * 39.5187e-6, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.check_agreement(float("nan"), 39.5187e-6, 0.01)


# WORST CASES
POINTS = [(27.0, 1.5, 1e-3, 1.2050), (85.0, 2.0, 10e-3, 1.1930), (-20.0, 1.5, 10e-6, 1.2010)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_below_nominal(order):
    assert measure.worst_point(POINTS[::order], 1.2) == POINTS[1]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_above_nominal(order):
    points = [(27.0, 1.5, 1e-3, 1.2070), (85.0, 2.0, 10e-3, 1.1950)]
    assert measure.worst_point(points[::order], 1.2) == points[0]


def test_worst_point_of_nothing_is_refused():
    with pytest.raises(measure.MeasureError):
        measure.worst_point([], 1.2)


@pytest.mark.parametrize("loads", [("light", "full"), ("full", "light")])
def test_worst_over_loads_in_both_orders(loads):
    figures = {"light": (112e-6, 6e-6, 5e-3), "full": (80e-6, 7e-6, 4e-3)}
    ordered = {load: figures[load] for load in loads}
    assert measure.worst_over_loads(ordered) == (112e-6, 7e-6, 5e-3)


@pytest.mark.parametrize("values, worst", [
    ((93.4, 108.1), 108.1),   # both above the window, the farther one
    ((16.0, 38.0), 16.0),     # both inside, 1 mA from the floor against 2 mA from the ceiling
    ((12.0, 41.0), 12.0),     # both outside, 3 mA below against 1 mA above
    ((25.0, 14.5), 14.5),     # one inside, one just below
])
def test_worst_in_window_in_both_orders(values, worst):
    assert measure.worst_in_window(values, 15.0, 40.0) == worst
    assert measure.worst_in_window(values[::-1], 15.0, 40.0) == worst


@pytest.mark.parametrize("values, low, high", [((), 15.0, 40.0), ((20.0, math.nan), 15.0, 40.0), ((20.0,), 40.0, 15.0)])
def test_worst_in_window_refuses_bad_input(values, low, high):
    with pytest.raises(measure.MeasureError):
        measure.worst_in_window(values, low, high)


def test_worst_over_no_load_is_refused():
    with pytest.raises(measure.MeasureError):
        measure.worst_over_loads({})
    with pytest.raises(measure.MeasureError):
        measure.worst_over_loads({"light": (1.0, 2.0), "full": (1.0,)})


# START-UP
def startup_case(shape):
    time = np.linspace(0, 2e-3, 2001)
    ramp = np.minimum(time / 100e-6, 1.0) * 1.8
    shapes = {
        "good": 1.2 * (1 - np.exp(-time / 50e-6)),
        "dead": np.zeros_like(time),
        "hung": np.full_like(time, 0.8),
        "rail": ramp,
    }
    return time, shapes[shape]


def settle_with(time, value, regulated=1.2):
    return measure.startup_settle(time, value, regulated, 1.2, 0.036, 0.010, 0.010, 20e-6)


def test_startup_settles_on_the_regulated_value():
    settled, reason = settle_with(*startup_case("good"))
    assert settled == pytest.approx(50e-6 * math.log(1.2 / 0.01), rel=0.01)
    assert reason == ""


@pytest.mark.parametrize("shape", ["dead", "hung", "rail"])
def test_flat_output_at_a_wrong_value_never_starts(shape):
    settled, reason = settle_with(*startup_case(shape))
    assert settled is None
    assert "ends at" in reason


def test_wrong_operating_point_never_starts():
    time, value = startup_case("good")
    settled, reason = settle_with(time, 1.5 / 1.2 * value, regulated=1.5)
    assert settled is None
    assert "operating point" in reason


def test_printed_value_is_read_and_garbage_refused(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("v(vout) = 1.1987e+00\n")
    assert measure.read_printed(good, "v(vout)") == pytest.approx(1.1987)
    bad = tmp_path / "bad.txt"
    bad.write_text("v(vout) = 1.1987e+0O\n")
    with pytest.raises(measure.MeasureError):
        measure.read_printed(bad, "v(vout)")
    other = tmp_path / "other.txt"
    other.write_text("v(vg) = 0.9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_printed(other, "v(vout)")


def test_current_injection_alone_matches_a_current_source_driver():
    freq = np.logspace(0, 7, 71)
    s = 2j * np.pi * freq
    y_load = 50e-6 + s * 1e-12
    forward = 30e-6 / (1 + s / (2 * np.pi * 4e4))
    expected = -forward / y_load
    i_driver = forward / (y_load - forward) * 1.0
    np.testing.assert_allclose(measure.current_loop_gain(i_driver), expected, rtol=1e-9)
    assert measure.current_loop_gain(i_driver)[0].real < 0


# SIMULATOR LOG
def deck(tmp_path, optran):
    path = tmp_path / "run.sp"
    path.write_text(f"* deck\n.control\n{optran}\nop\n.endc\n.end\n")
    return path


@pytest.mark.parametrize("optran", ["", "optran 1 1 1 100n 10u 0", "optran 1 1 1 1u 999u 0"])
def test_short_transient_fallback_is_refused(optran, tmp_path):
    with pytest.raises(measure.MeasureError, match="shorter than 1 ms"):
        measure.check_operating_points(CASES / "ngspice_transient_op.log", deck(tmp_path, optran))


def test_long_transient_fallback_is_accepted(tmp_path):
    measure.check_operating_points(CASES / "ngspice_transient_op.log", deck(tmp_path, "optran 1 1 1 1u 2m 0"))


def test_ramped_transient_fallback_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="ramps its sources"):
        measure.check_operating_points(CASES / "ngspice_transient_op.log", deck(tmp_path, "optran 1 1 1 1u 2m 200u"))


def test_failed_transient_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="did not converge"):
        measure.check_operating_points(CASES / "ngspice_transient_failed.log", deck(tmp_path, "optran 1 1 1 1u 2m 0"))


def test_converged_operating_point_passes(tmp_path):
    measure.check_operating_points(CASES / "ngspice_source_stepping.log", deck(tmp_path, ""))


def test_garbled_optran_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.check_operating_points(CASES / "ngspice_transient_op.log", deck(tmp_path, "optran 1 1 1 1u"))


def test_missing_log_is_refused(tmp_path):
    with pytest.raises(OSError):
        measure.check_operating_points(CASES / "no_such.log", deck(tmp_path, ""))


@pytest.mark.parametrize("text, value", [("2m", 2e-3), ("1u", 1e-6), ("4.7meg", 4.7e6), ("10", 10.0), ("1e-3", 1e-3)])
def test_spice_numbers(text, value):
    assert measure.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_is_refused():
    with pytest.raises(measure.MeasureError):
        measure.spice_number("2mm3")


@pytest.mark.parametrize("vout", [1.2, 1.17, 1.23])
def test_regulating_output_passes(vout):
    measure.check_regulating(vout, 1.2, 0.036)


@pytest.mark.parametrize("vout", [1.237, 1.163, 0.0, 1.8])
def test_output_off_nominal_is_refused(vout):
    with pytest.raises(measure.MeasureError, match="does not regulate"):
        measure.check_regulating(vout, 1.2, 0.036)


# WHOLE RUN CHECK
def regulating_run(tmp_path, vout):
    (tmp_path / "run.log").write_text((CASES / "ngspice_source_stepping.log").read_text())
    deck(tmp_path, "")
    (tmp_path / "op.txt").write_text(f"vout_op = {vout}\n")
    return tmp_path


def test_regulating_run_passes(tmp_path):
    measure.check_regulating_run(regulating_run(tmp_path, 1.21), "op.txt", 1.2, 0.036)


@pytest.mark.parametrize("vout", [0.6, 2.4, -1.2])
def test_run_that_does_not_regulate_is_refused(tmp_path, vout):
    with pytest.raises(measure.MeasureError, match="does not regulate"):
        measure.check_regulating_run(regulating_run(tmp_path, vout), "op.txt", 1.2, 0.036)


def test_run_without_its_output_file_is_refused(tmp_path):
    with pytest.raises(OSError):
        measure.check_regulating_run(regulating_run(tmp_path, 1.2), "missing.txt", 1.2, 0.036)
