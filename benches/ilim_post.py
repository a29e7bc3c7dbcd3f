import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from kaylo import measure  # noqa: E402

VOUT_NOMINAL_V = 1.2
FUNCTION_BAND_V = 0.036
START_LOAD_A = 10e-3
START_LOAD_TOLERANCE = 1e-3
FALL = 0.10
START_DECADE = 3.0  # the swept VLOAD at 10 mA; the points before it lead the sweep in
ONSET_DROP_V = 0.5e-3
REGULATION_SPAN_A = 1e-3  # the load line is fitted from 10 mA to 11 mA
REGULATION_MAX_OHM = 1.0  # a load line steeper than this is the limit's, not the loop's
SHORT_OPEN_A = 1e-6  # the short counts as open while it carries less than this
LOAD_KNEE_V = 1.1  # below this the deck's sink is a conductance (load_knee in benches/ilim.sp)
SHORT_HELD_V = 1e-3  # 1 mOhm passes 1 A before VOUT leaves this band
WINDOW_A = (15e-3, 40e-3)


def read_sweep(path):
    """Load current and output of the load sweep, in the order swept, from the 10 mA point up to
    the point where the short starts to close at the end of the same sweep.

    The sweep starts two steps below 10 mA so that the 10 mA point is reached from its neighbour:
    the first point of a sweep, from source stepping, lay 0.2 mV off the curve of the points after
    it at tt (ngspice's reltol of 1e-4 at 1.2 V), which is as much as the onset's 0.5 mV.
    """
    table = measure.read_wrdata(path)
    step = table["v-sweep"].real
    load, vout, short = table["@bload[i]"].real, table["v(vout)"].real, table["i(VSHORT)"].real
    start = np.nonzero(step >= START_DECADE - 1e-9)[0]
    if len(start) == 0:
        raise measure.MeasureError(f"the sweep never reaches VLOAD = {START_DECADE:g}, the 10 mA point")
    closed = np.nonzero(np.abs(short) >= SHORT_OPEN_A)[0]
    end = int(closed[0]) if len(closed) else len(load)
    return load[start[0]:end], vout[start[0]:end]


def check_start(load, vout):
    """Refuse a sweep that cannot be read from a regulated 10 mA point."""
    if len(load) < 2 or load.shape != vout.shape:
        raise measure.MeasureError("the load sweep has fewer than two points")
    if abs(load[0] - START_LOAD_A) > START_LOAD_TOLERANCE * START_LOAD_A:
        raise measure.MeasureError(f"the sweep starts at {load[0] * 1e3:.4g} mA, not at 10 mA")
    measure.check_regulating(vout[0], VOUT_NOMINAL_V, FUNCTION_BAND_V)


def first_crossing(load, vout, target, what, level=None):
    """Load current where level (the output unless given) first falls below target, linear
    between the two points around it. The load must rise over the points before it where the
    output lies above LOAD_KNEE_V, where the sink draws its set current. Below the knee the sink
    is a conductance, and a limit that folds back may draw less at each step down."""
    level = vout if level is None else level
    below = np.nonzero(level < target)[0]
    if len(below) == 0:
        raise measure.MeasureError(f"the output stays above its {what} level up to {load[-1] * 1e3:.4g} mA")
    index = int(below[0])
    held = np.nonzero(vout[:index] > LOAD_KNEE_V)[0]
    if index < 1 or len(held) == 0 or np.any(np.diff(load[:held[-1] + 1]) <= 0):
        raise measure.MeasureError(f"the load current does not rise up to the {what}")
    share = (level[index - 1] - target) / (level[index - 1] - level[index])
    return float(load[index - 1] + share * (load[index] - load[index - 1]))


def fallen_at_start(load, vout):
    """True where the output is already FALL below nominal at a first point of 10 mA or less: a
    part that cannot carry the start load, whose bench sink has given way below 10 mA."""
    return bool(vout[0] < (1 - FALL) * VOUT_NOMINAL_V and load[0] <= START_LOAD_A * (1 + START_LOAD_TOLERANCE))


def sweep_from_start(load, vout):
    """The sweep as arrays, and whether its output is already FALL low at the first point. A
    sweep that is neither that nor a regulated 10 mA start is refused."""
    load = np.asarray(load, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if len(load) < 2 or load.shape != vout.shape:
        raise measure.MeasureError("the load sweep has fewer than two points")
    if fallen_at_start(load, vout):
        return load, vout, True
    check_start(load, vout)
    return load, vout, False


def load_line(load, vout):
    """Slope (V/A, negative for a drooping output) of the output's own load regulation, fitted
    over the points from the first one up to REGULATION_SPAN_A above it."""
    span = load <= load[0] + REGULATION_SPAN_A * (1 + 1e-9)
    if np.count_nonzero(span) < 2:
        raise measure.MeasureError(f"fewer than two points within {REGULATION_SPAN_A * 1e3:g} mA of the start")
    return float(np.polyfit(load[span], vout[span], 1)[0])


def onset_current(load, vout):
    """Load current at which the limit starts to pull the output down: where the output, walked
    up from the regulated 10 mA point, first lies ONSET_DROP_V below the line of its own load
    regulation through that point (linear between the two points around it).

    The line is fitted from 10 to 11 mA. Without it the regulator's own droop, about 0.2 mV/mA at
    slow_cold (ss, 1.5 V, -20 C), reaches 0.5 mV at 12.4 mA with no limit at all. A line steeper
    than REGULATION_MAX_OHM is the limit's own, so its onset lies at or below 10 mA; so does the
    onset of an output already FALL below nominal at the first point.
    """
    load, vout, fallen = sweep_from_start(load, vout)
    if fallen:
        return float(load[0])
    slope = load_line(load, vout)
    if -slope > REGULATION_MAX_OHM:
        print(f"ilim_post: the output falls {-slope * 1e3:.3g} mV/mA from 10 mA on, so the onset lies "
              f"at or below {load[0] * 1e3:.4g} mA", file=sys.stderr)
        return float(load[0])
    below_line = vout - (vout[0] + slope * (load - load[0]))
    return first_crossing(load, vout, -ONSET_DROP_V, "onset", level=below_line)


def drop_current(load, vout):
    """Load current at which the output first lies ONSET_DROP_V below its 10 mA value, the
    regulator's own load regulation included."""
    load, vout, fallen = sweep_from_start(load, vout)
    if fallen:
        return float(load[0])
    return first_crossing(load, vout, vout[0] - ONSET_DROP_V, "0.5 mV drop")


def fall_current(load, vout):
    """Load current at which the output, walked up from the regulated 10 mA point at the start of
    the sweep, first falls FALL below its value there (linear between the two points around it),
    or the first point's current where the output is already FALL below nominal there."""
    load, vout, fallen = sweep_from_start(load, vout)
    # A part that cannot carry the start load is already 10 % low at the first point, where the
    # bench's sink has given way below 10 mA. Its fall lies at or below that point's current.
    if fallen:
        print(f"ilim_post: VOUT is {vout[0]:.4f} V at the first point, so the fall lies at or below "
              f"{load[0] * 1e3:.4g} mA", file=sys.stderr)
        return float(load[0])
    # At slow_cold the limit folds back a little, so below the sink's knee the current falls
    # back while the output drops. The points above the knee must rise.
    return first_crossing(load, vout, (1 - FALL) * vout[0], f"{FALL:.0%} fall")


def short_current(path):
    """Current into VOUT held at ground (A), from the short's operating point."""
    vout = measure.read_printed(path, "vout_short")
    current = measure.read_printed(path, "i_short")
    if abs(vout) > SHORT_HELD_V:
        raise measure.MeasureError(f"VOUT is {vout * 1e3:.4g} mV in the short, not held at ground")
    if current <= 0.0:
        raise measure.MeasureError(f"the short carries {current * 1e3:.4g} mA, not a current out of VOUT")
    return current


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        measure.check_operating_points(folder / "run.log", folder / "run.sp")
        load, vout = read_sweep(folder / "ilim_sweep.txt")
        onset = onset_current(load, vout)
        drop = drop_current(load, vout)
        fall = fall_current(load, vout)
        short = short_current(folder / "ilim_short.txt")
        worst = measure.worst_in_window([fall, short], *WINDOW_A)
    except (OSError, KeyError, measure.MeasureError) as error:
        print(f"ilim_post: {error}", file=sys.stderr)
        return 1

    print(f"ilim_onset_ma = {onset * 1e3:.4g}")
    print(f"ilim_drop_ma = {drop * 1e3:.4g}")
    print(f"ilim_fall_ma = {fall * 1e3:.4g}")
    print(f"ilim_short_ma = {short * 1e3:.4g}")
    print(f"ilim_ma = {worst * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
