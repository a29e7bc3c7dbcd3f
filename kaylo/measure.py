import math
import re

import numpy as np


class MeasureError(ValueError):
    """A figure cannot be taken from the data given."""


# WRDATA TABLES
def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    A vector that ngspice wrote as two columns under one name (real and imaginary part)
    comes back complex.
    """
    with open(path) as handle:
        header = handle.readline().split()
        if not header or any(_is_number(name) for name in header):
            raise MeasureError(f"{path}: no header of vector names")
        lines = [line for line in handle if line.strip()]
        if not lines:
            raise MeasureError(f"{path}: no data rows")
        try:
            data = np.loadtxt(lines, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")

    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


# LOOP GAIN
def tian_loop_gain(v_driver_1, v_load_1, i_driver_2, i_injected=1.0):
    """Return ratio by Middlebrook's double injection at one break.

    Run 1 injects a series voltage (load side minus driver side) and gives the two node
    voltages; run 2 injects a shunt current into the load side and gives the current that
    the driver delivers into the break.  Negative feedback gives a positive real T at DC.
    """
    v_driver_1 = np.asarray(v_driver_1, dtype=complex)
    v_load_1 = np.asarray(v_load_1, dtype=complex)
    i_driver_2 = np.asarray(i_driver_2, dtype=complex)
    t_voltage = -v_driver_1 / v_load_1
    t_current = -i_driver_2 / (i_driver_2 + i_injected)
    return (t_voltage * t_current - 1.0) / (t_voltage + t_current + 2.0)


def current_loop_gain(i_driver, i_injected=1.0):
    """Return ratio from a shunt current injection alone, exact where the driver is a current source."""
    i_driver = np.asarray(i_driver, dtype=complex)
    return -i_driver / (i_driver + i_injected)


def _log_interpolate(freq, values, index, level):
    """Frequency between points index and index+1 where values pass level (log f)."""
    f0, f1 = math.log10(freq[index]), math.log10(freq[index + 1])
    v0, v1 = values[index], values[index + 1]
    share = (level - v0) / (v1 - v0)
    return 10 ** (f0 + share * (f1 - f0)), share


def unity_crossings(freq, loop_gain):
    """Frequencies where |T| falls through 1, each with the phase of T there in degrees."""
    freq = np.asarray(freq, dtype=float)
    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    crossings = []
    for index in range(len(freq) - 1):
        if magnitude_db[index] >= 0.0 > magnitude_db[index + 1]:
            frequency, share = _log_interpolate(freq, magnitude_db, index, 0.0)
            crossings.append((frequency, phase[index] + share * (phase[index + 1] - phase[index])))
    return crossings


def phase_margin(freq, loop_gain):
    """Worst phase margin over every unity-gain crossing, and the crossover of the worst."""
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if len(loop_gain) < 2:
        raise MeasureError("loop gain has fewer than two points")
    if abs(loop_gain[0]) < 1.0:
        raise MeasureError(f"loop gain is {abs(loop_gain[0]):.3g} at the first frequency, below 1")
    if loop_gain[0].real <= 0.0:
        raise MeasureError("the loop is not negative feedback at the first frequency")
    if abs(loop_gain[-1]) >= 1.0:
        raise MeasureError(f"loop gain is {abs(loop_gain[-1]):.3g} at the last frequency, not below 1")
    crossings = unity_crossings(freq, loop_gain)
    if not crossings:
        raise MeasureError("loop gain does not fall through 1 within the sweep")
    margins = [(180.0 + phase, frequency) for frequency, phase in crossings]
    return min(margins)


def gain_margin(freq, loop_gain):
    """Smallest gain margin in dB over every -180 degree crossing of the phase of T from the first
    unity-gain crossover on; None if the phase never reaches -180 degrees."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if not (np.all(np.isfinite(loop_gain)) and np.all(np.abs(loop_gain) > 0.0)):
        raise MeasureError("loop gain holds a zero, an infinite or a NaN point")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    magnitude_db = 20 * np.log10(np.abs(loop_gain))

    # every crossing of -180 deg and its turns
    crossings = []
    for index in range(len(freq) - 1):
        low, high = sorted((phase[index], phase[index + 1]))
        for turn in range(math.ceil((low + 180.0) / 360.0), math.floor((high + 180.0) / 360.0) + 1):
            level = 360.0 * turn - 180.0
            if phase[index] == phase[index + 1]:
                share = 0.0
            else:
                _, share = _log_interpolate(freq, phase, index, level)
            crossings.append((index, magnitude_db[index] + share * (magnitude_db[index + 1] - magnitude_db[index])))
    if not crossings:
        return None

    # The crossing in the same interval as the crossover counts, since both are interpolated there.
    below = np.nonzero(magnitude_db < 0.0)[0]
    if len(below) == 0:
        raise MeasureError("loop gain does not fall below 1 within the sweep")
    first_interval = max(int(below[0]) - 1, 0)
    margins = [-level_db for index, level_db in crossings if index >= first_interval]
    if not margins:
        raise MeasureError("the phase reaches -180 degrees only below the unity-gain crossover")
    return min(margins)


def magnitude_at(freq, values, frequency):
    """|values| at one frequency, interpolated in log f and log |values|."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= frequency <= freq[-1]:
        raise MeasureError(f"{frequency:.4g} Hz is outside the sweep")
    log_magnitude = np.log10(np.abs(np.asarray(values)))
    return 10 ** np.interp(math.log10(frequency), np.log10(freq), log_magnitude)


# SUPPLY REJECTION AND NOISE
def supply_rejection_db(freq, vout, vin, frequency):
    """-20 log10 |vout / vin| at one frequency of an AC sweep with the stimulus on the supply."""
    freq = _sweep(freq)
    vout = np.asarray(vout, dtype=complex)
    vin = np.asarray(vin, dtype=complex)
    if vout.shape != freq.shape or vin.shape != freq.shape:
        raise MeasureError("the sweep and its vectors differ in length")
    if np.any(vin == 0.0) or np.any(vout == 0.0):
        raise MeasureError("a supply or output amplitude is zero")
    return -20 * math.log10(magnitude_at(freq, vout / vin, frequency))


def integrated_noise(freq, density, start, stop):
    """RMS of an output noise density (V/sqrt(Hz)) from start to stop in V.

    Each interval is taken as a power law in frequency, as ngspice does for onoise_total, so a
    white or 1/f density integrates exactly.
    """
    freq = _sweep(freq)
    density = np.asarray(density, dtype=float)
    if density.shape != freq.shape:
        raise MeasureError("the sweep and its density differ in length")
    if not np.all(np.isfinite(density)) or np.any(density <= 0.0):
        raise MeasureError("a noise density is not a positive number")
    # allow for rounding in the last frequency of a decade sweep
    span = 1e-9
    if not (freq[0] * (1 - span) <= start < stop <= freq[-1] * (1 + span)):
        raise MeasureError(f"{start:.4g} to {stop:.4g} Hz is outside the sweep")
    start, stop = max(start, freq[0]), min(stop, freq[-1])

    log_power = np.log(density**2)
    inside = (freq > start) & (freq < stop)
    ends = np.exp(np.interp(np.log([start, stop]), np.log(freq), log_power))
    f = np.concatenate(([start], freq[inside], [stop]))
    power = np.concatenate(([ends[0]], density[inside] ** 2, [ends[1]]))

    total = 0.0
    for f1, f2, p1, p2 in zip(f[:-1], f[1:], power[:-1], power[1:]):
        ratio = math.log(f2 / f1)
        slope = math.log(p2 / p1) / ratio + 1.0
        if abs(slope) < 1e-9:
            total += p1 * f1 * ratio
        else:
            total += p1 * f1 / slope * math.expm1(slope * ratio)
    return math.sqrt(total)


def check_agreement(value, reference, tolerance):
    """Refuse a figure that differs from a second computation of it by more than tolerance (relative)."""
    if not abs(value - reference) <= tolerance * abs(reference):
        raise MeasureError(f"{value:.5g} disagrees with {reference:.5g} from the simulator")


def _sweep(freq):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or len(freq) < 2:
        raise MeasureError("a sweep needs two frequencies or more")
    if not np.all(np.isfinite(freq)) or freq[0] <= 0.0 or np.any(np.diff(freq) <= 0.0):
        raise MeasureError("the frequencies are not positive and rising")
    return freq


# WORST CASES
def worst_point(points, nominal):
    """The point farthest from nominal; each point is a tuple that ends with its value."""
    if not points:
        raise MeasureError("no point to judge")
    return max(points, key=lambda point: abs(point[-1] - nominal))


def worst_over_loads(figures):
    """Largest of each figure over the loads; figures maps a load to a tuple of figures."""
    if not figures:
        raise MeasureError("no load to judge")
    if len({len(row) for row in figures.values()}) != 1:
        raise MeasureError("the loads carry different figures")
    return tuple(max(column) for column in zip(*figures.values()))


def worst_in_window(values, low, high):
    """The value with the least margin to the nearer bound of the window low to high; a value
    outside the window has a negative margin."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no value to judge")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a value is not finite")
    if not low < high:
        raise MeasureError(f"the window {low} to {high} is empty")
    return min(values, key=lambda value: min(value - low, high - value))


# TRANSIENTS
def settle_time(time, value, final, tolerance):
    """Time after which value stays within tolerance of final; None if the last sample is not."""
    time = np.asarray(time, dtype=float)
    outside = np.abs(np.asarray(value, dtype=float) - final) > tolerance
    if outside[-1]:
        return None
    if not outside.any():
        return float(time[0])
    last = int(np.nonzero(outside)[0][-1])
    return float(time[last + 1])


def mean_between(time, value, start, stop):
    """Time average of value from start to stop (trapezoids on the simulator's own steps)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / (2 * (stop - start)))


def time_above(time, value, level):
    """Total time during which value lies above level, with linear interpolation at the crossings."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 2 or time.shape != value.shape:
        raise MeasureError("a waveform needs two or more points with one value each")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the time axis does not rise")
    if not np.all(np.isfinite(value)):
        raise MeasureError("a value is not finite")
    start, stop = value[:-1] - level, value[1:] - level
    step = np.diff(time)
    above = np.where((start > 0) & (stop > 0), step, 0.0)
    crossing = (start > 0) != (stop > 0)
    # the share of a crossing segment that lies above the level
    share = np.where(start > 0, start, stop) / np.where(crossing, np.abs(start - stop), 1.0)
    return float(np.sum(above) + np.sum(np.where(crossing, share * step, 0.0)))


def undershoot(time, value, edge, stop, before=1e-6):
    """Drop below the level held just before edge, at its deepest between edge and stop (V)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not edge < stop <= time[-1]:
        raise MeasureError(f"window {edge:.4g} to {stop:.4g} s is outside the run")
    level = mean_between(time, value, edge - before, edge)
    inside = (time > edge) & (time < stop)
    ends = np.interp([edge, stop], time, value)
    return level - float(min(np.min(ends), np.min(value[inside], initial=np.inf)))


def startup_settle(time, value, regulated, nominal, function_band, op_band, settle_band, final_window):
    """Start-up time against the regulated operating point; (None, reason) where it never starts.

    A flat output is settled only on the right value: the last final_window of the run must lie
    within op_band of the regulated operating point, which itself lies within function_band of
    nominal.
    """
    time = np.asarray(time, dtype=float)
    final = mean_between(time, value, time[-1] - final_window, time[-1])
    if abs(regulated - nominal) > function_band:
        return None, f"the regulated operating point is {regulated:.4f} V"
    if abs(final - regulated) > op_band:
        return None, f"the output ends at {final:.4f} V against {regulated:.4f} V regulated"
    settled = settle_time(time, value, final, settle_band)
    if settled is None:
        return None, "the output is still moving at the end of the run"
    return settled, ""


def read_printed(path, name):
    """The number of a 'name = value' line that ngspice's print wrote to a file."""
    with open(path) as handle:
        for line in handle:
            key, equals, value = line.partition("=")
            if equals and key.strip() == name:
                try:
                    number = float(value)
                except ValueError:
                    raise MeasureError(f"{path}: {name} is {value.strip()!r}") from None
                if not math.isfinite(number):
                    raise MeasureError(f"{path}: {name} is not finite")
                return number
    raise MeasureError(f"{path}: no {name} line")


def check_regulating(vout, nominal, band):
    """Refuse an operating point whose output lies more than band from nominal."""
    if abs(vout - nominal) > band:
        raise MeasureError(f"the operating point does not regulate: VOUT is {vout:.4f} V")


def check_regulating_run(folder, vout_file, nominal, band):
    """Refuse a run whose operating points are suspect or whose printed vout_op does not regulate."""
    check_operating_points(folder / "run.log", folder / "run.sp")
    check_regulating(read_printed(folder / vout_file, "vout_op"), nominal, band)


# SIMULATOR LOG
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
LEAST_TRANSIENT_OP_S = 1e-3


def spice_number(text):
    """A SPICE number with its scale suffix (2m, 1u, 4.7meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def transient_op_length(deck_text):
    """Run time of the transient operating point that a deck's optran command sets, or None."""
    for line in deck_text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == "optran":
            if len(fields) != 7:
                raise MeasureError(f"optran needs six values: {line.strip()!r}")
            if spice_number(fields[6]) != 0:
                raise MeasureError(f"optran ramps its sources, which ngspice 45 can leave short of their value: {line.strip()!r}")
            return spice_number(fields[5])
    return None


def check_operating_points(log_path, deck_path):
    """Refuse a run whose operating point came from too short a transient.

    ngspice falls back to a transient when Newton iteration, gmin and source stepping all fail,
    and reports it as a success. Its default runs 10 us, far short of the output capacitor's
    settling, so a transient operating point counts only where the deck asked for 1 ms or more.
    """
    with open(log_path, errors="replace") as handle:
        log = handle.read()
    if "Transient op failed" in log:
        raise MeasureError(f"{log_path}: the operating point did not converge")
    if "Transient op started" in log:
        with open(deck_path, errors="replace") as handle:
            length = transient_op_length(handle.read())
        if length is None or length < LEAST_TRANSIENT_OP_S:
            raise MeasureError(f"{log_path}: the operating point came from a transient shorter than 1 ms")
