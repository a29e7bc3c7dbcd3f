import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from kaylo import measure  # noqa: E402

END_S = 2e-3
FINAL_WINDOW_S = 20e-6
SETTLE_BAND_V = 0.010
OP_BAND_V = 0.010
VOUT_NOMINAL_V = 1.2
SUPPLY_MATCH_V = 1e-6
FUNCTION_BAND_V = 0.036


def settle(folder, load):
    """Settling time in s of one load (None where it never settled), the reason, and the
    distances of the final output from the regulated point and of that point from nominal."""
    regulated = measure.read_printed(folder / f"startup_op_{load}.txt", "vout_op")
    supply = measure.read_printed(folder / f"startup_op_{load}.txt", "vin_op")
    if "SIGNOFF_VDD" in os.environ and abs(supply - float(os.environ["SIGNOFF_VDD"])) > SUPPLY_MATCH_V:
        raise measure.MeasureError(f"the regulated point was taken at {supply} V, not at the corner's supply")
    table = measure.read_wrdata(folder / f"startup_{load}.txt")
    time, vout = table["time"], table["v(vout)"]
    settled, reason = measure.startup_settle(
        time, vout, regulated, VOUT_NOMINAL_V, FUNCTION_BAND_V, OP_BAND_V, SETTLE_BAND_V, FINAL_WINDOW_S,
    )
    final = measure.mean_between(time, vout, END_S - FINAL_WINDOW_S, END_S)
    return settled, reason, abs(final - regulated), abs(regulated - VOUT_NOMINAL_V)


def peak_input_current(folder, load):
    """Largest current drawn from the supply during the run (A); the source's own current is negative."""
    table = measure.read_wrdata(folder / f"startup_{load}.txt")
    return float(np.max(-table["i(VSUP)"].real))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}
    try:
        measure.check_operating_points(folder / "run.log", folder / "run.sp")
        for load in ("light", "full"):
            settled, reason, final_off, op_off = settle(folder, load)
            if settled is None:
                print(f"{load} load: no start-up within {END_S * 1e6:.0f} us: {reason}")
                settled = END_S
            print(f"settle_{load}_us = {settled * 1e6:.4g}")
            peak = peak_input_current(folder, load)
            print(f"peak_iin_{load}_ma = {peak * 1e3:.4g}")
            figures[load] = (settled, final_off, op_off, peak)
        worst, final_error, op_error, peak = measure.worst_over_loads(figures)
    except (OSError, KeyError, measure.MeasureError) as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1

    print(f"peak_iin_ma = {peak * 1e3:.4g}")
    print(f"final_err_mv = {final_error * 1e3:.4g}")
    print(f"op_err_mv = {op_error * 1e3:.4g}")
    print(f"settle_us = {worst * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
