import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from kaylo import measure  # noqa: E402

SHORTED_V = 0.05  # 0.1 Ohm passes 500 mA before VOUT leaves this band


def check_shorted(path):
    """Refuse an operating point whose output is not held at the short; return the short's current (A)."""
    vout = measure.read_printed(path, "vout_op")
    current = measure.read_printed(path, "i_short")
    if abs(vout) > SHORTED_V:
        raise measure.MeasureError(f"VOUT is {vout:.4g} V, not shorted")
    if current <= 0.0:
        raise measure.MeasureError(f"the short carries {current * 1e3:.4g} mA, not a current out of VOUT")
    return current


def limit_loop_gain(folder):
    """Return ratio at the tail strap by double injection; M10 is the driver, the OTA tail the load.
    i(VPROBE_TAIL) flows from the tail into M10, the other way from the driver's current."""
    voltage = measure.read_wrdata(folder / "ilim_loop_voltage.txt")
    current = measure.read_wrdata(folder / "ilim_loop_current.txt")
    freq = voltage["frequency"].real
    if not np.array_equal(freq, current["frequency"].real):
        raise measure.MeasureError("the two injections were swept at different frequencies")
    return freq, measure.tian_loop_gain(voltage["v(tail_abl)"], voltage["v(tail)"], -current["i(VPROBE_TAIL)"])


def limit_margin(freq, loop_gain):
    """Phase margin (deg) and crossover (Hz); a loop that is not negative feedback at the lowest
    frequency is refused with its return there."""
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if len(loop_gain) == 0 or not np.all(np.isfinite(loop_gain)):
        raise measure.MeasureError("the loop gain is empty or holds a value that is not finite")
    if loop_gain[0].real <= 0.0:
        raise measure.MeasureError(
            f"the loop is not negative feedback at {freq[0]:.3g} Hz: T = {loop_gain[0].real:.4g}{loop_gain[0].imag:+.4g}j"
        )
    return measure.phase_margin(freq, loop_gain)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        measure.check_operating_points(folder / "run.log", folder / "run.sp")
        short = check_shorted(folder / "ilim_loop_op.txt")
        freq, loop_gain = limit_loop_gain(folder)
        margin, crossover = limit_margin(freq, loop_gain)
    except (OSError, KeyError, measure.MeasureError) as error:
        print(f"ilim_loop_post: {error}", file=sys.stderr)
        return 1

    print(f"ilim_short_ma = {short * 1e3:.4g}")
    print(f"ilim_dc_gain_db = {20 * np.log10(abs(loop_gain[0])):.4g}")
    print(f"ilim_fc_khz = {crossover / 1e3:.4g}")
    print(f"ilim_pm_deg = {margin:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
