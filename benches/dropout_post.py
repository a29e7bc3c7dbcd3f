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


def read_sweep(path):
    """Supply, output and quiescent current of one sweep, ordered by rising supply."""
    table = measure.read_wrdata(path)
    vin = table["v-sweep"].real
    vout = table["v(vout)"].real
    iq = -table["i(VSUP)"].real - table["@bload[i]"].real
    order = np.argsort(vin)
    if len(vin) < 2 or np.any(np.diff(vin[order]) <= 0):
        raise measure.MeasureError(f"{path}: the supply sweep has repeated or too few points")
    return vin[order], vout[order], iq[order]


def quiescent_at(vin, iq, level):
    if not vin[0] <= level <= vin[-1]:
        raise measure.MeasureError(f"{level} V is outside the sweep")
    return float(np.interp(level, vin, iq))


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
    except (OSError, KeyError, measure.MeasureError) as error:
        print(f"dropout_post: {error}", file=sys.stderr)
        return 1

    print(f"iq_max_light_ua = {1e6 * np.max(light_iq):.4g}")
    print(f"iq_max_full_ua = {1e6 * np.max(full_iq):.4g}")
    print(f"iq_1v3_full_ua = {1e6 * iq_full:.4g}")
    print(f"iq_1v3_ua = {1e6 * iq_light:.4g}")
    print(f"dropout_mv = {1e3 * dropout:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
