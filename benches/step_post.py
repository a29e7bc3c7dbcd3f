import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from kaylo import measure  # noqa: E402

RECOVERY_BAND_V = 1e-3
LEVEL_WINDOW_S = 1e-6


def load_edges(deck_text):
    """Start of the rising edge, start of the falling edge and end of the ILOAD PWL in a deck."""
    for line in deck_text.splitlines():
        fields = line.split()
        if not fields or fields[0].lower() != "iload":
            continue
        match = re.search(r"pwl\s*\(([^)]*)\)", line, re.IGNORECASE)
        if not match:
            raise measure.MeasureError(f"ILOAD is not a PWL source: {line.strip()!r}")
        numbers = [measure.spice_number(field) for field in match.group(1).replace(",", " ").split()]
        if len(numbers) < 4 or len(numbers) % 2:
            raise measure.MeasureError(f"ILOAD PWL needs time and value pairs: {line.strip()!r}")
        times, values = numbers[0::2], numbers[1::2]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise measure.MeasureError("ILOAD PWL times do not rise")
        rises = [index for index in range(len(values) - 1) if values[index + 1] > values[index]]
        falls = [index for index in range(len(values) - 1) if values[index + 1] < values[index]]
        if not rises or not falls or falls[0] < rises[0]:
            raise measure.MeasureError("ILOAD PWL needs a rising edge followed by a falling one")
        return times[rises[0]], times[falls[0]], times[-1]
    raise measure.MeasureError("the deck has no ILOAD line")


def recovery(time, vout, start, stop, level):
    """Time from start until vout stays within the band of level up to stop; None if it never does."""
    window = (time >= start) & (time <= stop)
    settled = measure.settle_time(time[window], vout[window], level, RECOVERY_BAND_V)
    return None if settled is None else settled - start


def step_figures(time, vout, rise, fall, end):
    """Undershoot and overshoot (V) and the recovery times (s, None where never) of both edges."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if not np.all(np.isfinite(vout)):
        raise measure.MeasureError("the output holds a value that is not finite")
    if time[-1] < end * (1 - 1e-6):
        raise measure.MeasureError(f"the run ends at {time[-1]:.4g} s, before the load ends at {end:.4g} s")
    before = measure.mean_between(time, vout, rise - LEVEL_WINDOW_S, rise)
    held = measure.mean_between(time, vout, fall - LEVEL_WINDOW_S, fall)
    after_fall = time >= fall
    return {
        "undershoot": measure.undershoot(time, vout, rise, fall, LEVEL_WINDOW_S),
        "overshoot": float(np.max(vout[after_fall])) - before,
        "recovery_rise": recovery(time, vout, rise, fall, held),
        "recovery_fall": recovery(time, vout, fall, end, before),
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        measure.check_operating_points(folder / "run.log", folder / "run.sp")
        rise, fall, end = load_edges((folder / "run.sp").read_text())
        table = measure.read_wrdata(folder / "step_vout.txt")
        figures = step_figures(table["time"].real, table["v(vout)"].real, rise, fall, end)
    except (OSError, KeyError, measure.MeasureError) as error:
        print(f"step_post: {error}", file=sys.stderr)
        return 1

    for edge, start, stop in (("rise", rise, fall), ("fall", fall, end)):
        settled = figures[f"recovery_{edge}"]
        if settled is None:
            print(f"{edge} edge: no recovery to 1 mV within {(stop - start) * 1e6:.4g} us")
            settled = stop - start
        print(f"recovery_{edge}_us = {settled * 1e6:.4g}")
    print(f"overshoot_mv = {1e3 * figures['overshoot']:.4g}")
    print(f"undershoot_mv = {1e3 * figures['undershoot']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
