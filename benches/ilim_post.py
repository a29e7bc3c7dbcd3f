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
SHORT_HELD_V = 1e-3  # 1 mOhm passes 1 A before VOUT leaves this band
WINDOW_A = (15e-3, 40e-3)


def read_sweep(path):
    """Load current and output of the load sweep, in the order swept."""
    table = measure.read_wrdata(path)
    return table["@bload[i]"].real, table["v(vout)"].real


def fall_current(load, vout):
    """Load current at which the output, walked up from the regulated 10 mA point at the start of
    the sweep, first falls FALL below its value there (linear between the two points around it),
    or the first point's current where the output is already FALL below nominal there."""
    load = np.asarray(load, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if len(load) < 2 or load.shape != vout.shape:
        raise measure.MeasureError("the load sweep has fewer than two points")
    # A part that cannot carry the start load is already 10 % low at the first point, where the
    # bench's sink has given way below 10 mA. Its fall lies at or below that point's current.
    if vout[0] < (1 - FALL) * VOUT_NOMINAL_V and load[0] <= START_LOAD_A * (1 + START_LOAD_TOLERANCE):
        print(f"ilim_post: VOUT is {vout[0]:.4f} V at the first point, so the fall lies at or below "
              f"{load[0] * 1e3:.4g} mA", file=sys.stderr)
        return float(load[0])
    if abs(load[0] - START_LOAD_A) > START_LOAD_TOLERANCE * START_LOAD_A:
        raise measure.MeasureError(f"the sweep starts at {load[0] * 1e3:.4g} mA, not at 10 mA")
    measure.check_regulating(vout[0], VOUT_NOMINAL_V, FUNCTION_BAND_V)

    target = (1 - FALL) * vout[0]
    below = np.nonzero(vout < target)[0]
    if len(below) == 0:
        raise measure.MeasureError(f"the output stays within {FALL:.0%} up to {load[-1] * 1e3:.4g} mA")
    index = int(below[0])
    # At slow_cold the limit folds back a little, so the output drops in one step from 6 % to
    # 60 % low while the load current falls back with it. The points still in regulation must
    # rise; the first point past the fall may lie below them.
    if index < 1 or np.any(np.diff(load[:index]) <= 0):
        raise measure.MeasureError("the load current does not rise up to the fall")
    share = (vout[index - 1] - target) / (vout[index - 1] - vout[index])
    return float(load[index - 1] + share * (load[index] - load[index - 1]))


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
        fall = fall_current(*read_sweep(folder / "ilim_sweep.txt"))
        short = short_current(folder / "ilim_short.txt")
        worst = measure.worst_in_window([fall, short], *WINDOW_A)
    except (OSError, KeyError, measure.MeasureError) as error:
        print(f"ilim_post: {error}", file=sys.stderr)
        return 1

    print(f"ilim_fall_ma = {fall * 1e3:.4g}")
    print(f"ilim_short_ma = {short * 1e3:.4g}")
    print(f"ilim_ma = {worst * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
