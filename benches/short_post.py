import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from kaylo import measure  # noqa: E402

VOUT_NOMINAL_V = 1.2
FUNCTION_BAND_V = 0.036
# The bench switch's control leaves 0 V as it starts to close and is at 1 V when fully closed.
SWITCH_OPEN_V = 0.01
SWITCH_CLOSED_V = 0.99
LEVEL_WINDOW_S = 5e-6
SETTLING_S = 50e-6
# The ripple window ends this long before the release, so that no sample of the opening edge,
# where the current falls with the switch's conductance, lands in it at any time step.
RELEASE_GUARD_S = 1e-6
RECOVERY_BAND_V = 0.010
# A run that ends sooner could print a missing recovery as a figure below the start-up limit.
LEAST_AFTER_RELEASE_S = 1e-3
# Before the limit takes hold the input current overshoots; its time above the top of ilim_ma's
# window is printed for the datasheet.
INPUT_LEVEL_A = 40e-3


def switch_times(time, control):
    """Times at which the bench switch starts to close, is fully closed, and last is fully closed."""
    time = np.asarray(time, dtype=float)
    control = np.asarray(control, dtype=float)
    closed = control >= SWITCH_CLOSED_V
    if not closed.any():
        raise measure.MeasureError("the bench switch never closes")
    first = int(np.argmax(closed))
    moving = np.nonzero(control[: first + 1] > SWITCH_OPEN_V)[0]
    opening = np.nonzero(~closed[first:])[0]
    if len(opening) == 0:
        raise measure.MeasureError("the bench switch never opens after the short")
    return float(time[moving[0]]), float(time[first]), float(time[first + int(opening[0]) - 1])


def short_figures(time, vout, short_current, supply_current, control):
    """Mean limited current (A), its ripple (peak to peak over mean), the recovery after the release
    (s, None where the output never returns), the peak input current (A) and the time it spends
    above INPUT_LEVEL_A (s)."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    short_current = np.asarray(short_current, dtype=float)
    closing, closed, opened = switch_times(time, control)
    if time[-1] - opened < LEAST_AFTER_RELEASE_S:
        raise measure.MeasureError(f"the run ends {(time[-1] - opened) * 1e6:.4g} us after the release, short of 1 ms")
    start, stop = closed + SETTLING_S, opened - RELEASE_GUARD_S
    if stop <= start:
        raise measure.MeasureError(f"the short lasts {(opened - closed) * 1e6:.4g} us, not beyond its first 50 us")

    regulated = measure.mean_between(time, vout, closing - LEVEL_WINDOW_S, closing)
    measure.check_regulating(regulated, VOUT_NOMINAL_V, FUNCTION_BAND_V)

    mean = measure.mean_between(time, short_current, start, stop)
    if mean <= 0.0:
        raise measure.MeasureError(f"the short carries {mean * 1e3:.4g} mA, not a current out of VOUT")
    inside = (time > start) & (time < stop)
    held = np.concatenate((np.interp([start, stop], time, short_current), short_current[inside]))

    after = time >= opened
    settled = measure.settle_time(time[after], vout[after], regulated, RECOVERY_BAND_V)
    return {
        "mean": mean,
        "ripple": float(np.max(held) - np.min(held)) / mean,
        "recovery": None if settled is None else settled - opened,
        "peak_input": float(np.max(-np.asarray(supply_current, dtype=float))),
        "input_above": measure.time_above(time, -np.asarray(supply_current, dtype=float), INPUT_LEVEL_A),
        "after_release": float(time[-1] - opened),
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        measure.check_operating_points(folder / "run.log", folder / "run.sp")
        table = measure.read_wrdata(folder / "short_run.txt")
        figures = short_figures(
            table["time"].real, table["v(vout)"].real, table["i(VSHORT)"].real,
            table["i(VSUP)"].real, table["v(switch)"].real,
        )
    except (OSError, KeyError, measure.MeasureError) as error:
        print(f"short_post: {error}", file=sys.stderr)
        return 1

    recovery = figures["recovery"]
    if recovery is None:
        print(f"no return to within 10 mV of the regulated point in the {figures['after_release'] * 1e6:.4g} us after the release")
        recovery = figures["after_release"]
    print(f"ilim_mean_ma = {figures['mean'] * 1e3:.4g}")
    print(f"peak_iin_ma = {figures['peak_input'] * 1e3:.4g}")
    print(f"iin_over_40ma_us = {figures['input_above'] * 1e6:.4g}")
    print(f"ilim_ripple_pct = {figures['ripple'] * 100:.4g}")
    print(f"recover_us = {recovery * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
