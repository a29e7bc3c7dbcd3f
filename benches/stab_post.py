import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from kaylo import measure  # noqa: E402

VOUT_NOMINAL_V = 1.2
FUNCTION_BAND_V = 0.036


def probe_current(folder, name):
    """Current that the driver side delivers into the break; i(VPROBE) flows the other way."""
    table = measure.read_wrdata(folder / f"stab_{name}_current.txt")
    probe = [key for key in table if key != "frequency"][0]
    return table["frequency"].real, -table[probe]


def gain_margin_figure(freq, loop_gain):
    """Gain margin in dB and whether it is only a bound. Where the phase stays above -180 deg
    over the whole sweep, the figure is -20 log |T| at the last frequency."""
    margin = measure.gain_margin(freq, loop_gain)
    if margin is not None:
        return margin, False
    last = abs(np.asarray(loop_gain, dtype=complex)[-1])
    if not np.isfinite(last) or last <= 0.0:
        raise measure.MeasureError(f"loop gain at the end of the sweep is {last}")
    return -20.0 * np.log10(last), True


def main_loop_gain(folder):
    voltage = measure.read_wrdata(folder / "stab_vg_voltage.txt")
    driver, load = [key for key in voltage if key != "frequency"]
    freq, current = probe_current(folder, "vg")
    return freq, measure.tian_loop_gain(voltage[driver], voltage[load], current)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        measure.check_regulating_run(folder, "stab_op.txt", VOUT_NOMINAL_V, FUNCTION_BAND_V)
        freq, main_loop = main_loop_gain(folder)
        margin, crossover = measure.phase_margin(freq, main_loop)
        gain_margin, bound = gain_margin_figure(freq, main_loop)
        abl_freq, abl_current = probe_current(folder, "tail")
        abl_loop = measure.current_loop_gain(abl_current)
        t_abl = measure.magnitude_at(abl_freq, abl_loop, crossover)
    except (OSError, measure.MeasureError) as error:
        print(f"stab_post: {error}", file=sys.stderr)
        return 1

    print(f"fc_khz = {crossover / 1e3:.4g}")
    print(f"dc_gain_db = {20 * np.log10(abs(main_loop[0])):.4g}")
    if bound:
        print(f"gain margin: the phase stays above -180 deg up to {freq[-1]:.3g} Hz, so gm_db is -20 log |T| there, a lower bound")
    print(f"gm_db = {gain_margin:.4g}")
    print(f"t_abl = {t_abl:.4g}")
    print(f"pm_deg = {margin:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
