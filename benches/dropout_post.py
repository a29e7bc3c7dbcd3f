import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from kaylo import measure  # noqa: E402

VOUT_NOMINAL_V = 1.2
FUNCTION_BAND_V = 0.036
DROPOUT_FALL_V = 0.012  # 1 % below the output at the top of the sweep
IQ_VIN_V = 1.3
SWEEP_TOP_V = 1.5
SWEEP_BOTTOM_V = 1.1
SWEEP_STEP_V = 0.005
SWEEP_TOLERANCE_V = 1e-4


def read_sweep(path):
    """Supply, output and quiescent current of one sweep, ordered by rising supply."""
    with open(path, "rb") as handle:
        if not handle.read().endswith(b"\n"):
            raise measure.MeasureError(f"{path}: the last line is cut short")
    table = measure.read_wrdata(path)
    vin = table["v-sweep"].real
    vout = table["v(vout)"].real
    iq = -table["i(VSUP)"].real - table["@bload[i]"].real
    order = np.argsort(vin)
    vin, vout, iq = vin[order], vout[order], iq[order]

    # whole sweep, no gaps
    if len(vin) < 2 or np.any(np.diff(vin) <= 0):
        raise measure.MeasureError(f"{path}: the supply sweep has repeated or too few points")
    if vin[0] > SWEEP_BOTTOM_V + SWEEP_TOLERANCE_V or vin[-1] < SWEEP_TOP_V - SWEEP_TOLERANCE_V:
        raise measure.MeasureError(f"{path}: the sweep covers {vin[0]:.4f} to {vin[-1]:.4f} V only")
    if np.max(np.diff(vin)) > SWEEP_STEP_V + SWEEP_TOLERANCE_V:
        raise measure.MeasureError(f"{path}: rows are missing from the sweep")

    # An input current below the load's means a sign has flipped in the file or the deck.
    if np.any(iq <= 0):
        raise measure.MeasureError(f"{path}: the input current is not above the load current")
    return vin, vout, iq


def quiescent_at(vin, iq, level):
    if not vin[0] <= level <= vin[-1]:
        raise measure.MeasureError(f"{level} V is outside the sweep")
    return float(np.interp(level, vin, iq))


def worst_quiescent(iq):
    if len(iq) == 0:
        raise measure.MeasureError("no point to judge")
    return float(np.max(iq))


def quiescent_rise(vin, iq):
    """Largest rise of the quiescent current over its own value at the top of the sweep, in any
    order of rows."""
    vin = np.asarray(vin, dtype=float)
    iq = np.asarray(iq, dtype=float)
    top = np.nonzero(np.abs(vin - SWEEP_TOP_V) <= SWEEP_TOLERANCE_V)[0]
    if len(top) != 1:
        raise measure.MeasureError(f"{len(top)} points of the sweep lie at {SWEEP_TOP_V} V")
    return worst_quiescent(iq) - float(iq[top[0]])


def dropout_voltage(vin, vout):
    """VIN - VOUT where the output, walked down from the top of the sweep, first falls
    DROPOUT_FALL_V below its value there."""
    top = vout[-1]
    if abs(top - VOUT_NOMINAL_V) > FUNCTION_BAND_V:
        raise measure.MeasureError(f"the output does not regulate at {vin[-1]} V: {top:.4f} V")
    target = top - DROPOUT_FALL_V
    for index in range(len(vin) - 1, 0, -1):
        if vout[index - 1] < target <= vout[index]:
            share = (target - vout[index]) / (vout[index - 1] - vout[index])
            crossing = vin[index] + share * (vin[index - 1] - vin[index])
            return crossing - target
    raise measure.MeasureError("the output never falls out of regulation in the sweep")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        measure.check_operating_points(folder / "run.log", folder / "run.sp")
        light_vin, _, light_iq = read_sweep(folder / "dropout_light.txt")
        full_vin, full_vout, full_iq = read_sweep(folder / "dropout_full.txt")
        dropout = dropout_voltage(full_vin, full_vout)
        iq_light = quiescent_at(light_vin, light_iq, IQ_VIN_V)
        iq_full = quiescent_at(full_vin, full_iq, IQ_VIN_V)
        iq_worst_light = worst_quiescent(light_iq)
        iq_worst_full = worst_quiescent(full_iq)
        iq_rise_full = quiescent_rise(full_vin, full_iq)
    except (OSError, KeyError, measure.MeasureError) as error:
        print(f"dropout_post: {error}", file=sys.stderr)
        return 1

    print(f"iq_dropout_ua = {1e6 * iq_worst_light:.4g}")
    print(f"iq_dropout_rise_ua = {1e6 * iq_rise_full:.3f}")
    print(f"iq_max_light_ua = {1e6 * iq_worst_light:.4g}")
    print(f"iq_max_full_ua = {1e6 * iq_worst_full:.4g}")
    print(f"iq_1v3_full_ua = {1e6 * iq_full:.4g}")
    print(f"iq_1v3_ua = {1e6 * iq_light:.4g}")
    print(f"dropout_mv = {1e3 * dropout:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
