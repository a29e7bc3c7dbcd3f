import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from kaylo import measure  # noqa: E402

VOUT_NOMINAL_V = 1.2
FUNCTION_BAND_V = 0.036
DC_CAPACITOR_UA = 0.1  # a true DC solution has none in the output capacitor
LOADS = ("10u", "1m", "10m")
MARKER = re.compile(r"^op run (\S+)\s*$")


def split_runs(log_text):
    """The log of each fresh operating point, by load, in the order of the deck."""
    runs = {}
    current = None
    for line in log_text.splitlines():
        match = MARKER.match(line.strip())
        if match:
            current = match.group(1)
            if current in runs:
                raise measure.MeasureError(f"the operating point at {current} ran twice")
            runs[current] = []
        elif current is not None:
            runs[current].append(line)
    if tuple(runs) != LOADS:
        raise measure.MeasureError(f"the log holds the runs {', '.join(runs) or 'none'}, not {', '.join(LOADS)}")
    return {load: "\n".join(lines) for load, lines in runs.items()}


def judge_run(load, text):
    """Why one operating point counts as a fallback, or an empty string where it regulated."""
    if "Transient op failed" in text:
        return "the transient fallback failed"
    if "Transient op started" in text:
        if "Transient op finished successfully" not in text:
            raise measure.MeasureError(f"the fallback at {load} neither finished nor failed")
        return "it needed the transient fallback"
    vout = printed(text, f"vout_{load}_v")
    capacitor_current = printed(text, f"icout_{load}_ua")
    if abs(capacitor_current) > DC_CAPACITOR_UA:
        return f"{capacitor_current:.4g} uA flows in the output capacitor, so the point came from a transient"
    if abs(vout - VOUT_NOMINAL_V) > FUNCTION_BAND_V:
        return f"VOUT settled at {vout:.4f} V"
    return ""


def printed(text, name):
    value = None
    for line in text.splitlines():
        key, equals, number = line.partition("=")
        if equals and key.strip() == name:
            if value is not None:
                raise measure.MeasureError(f"{name} is printed twice")
            try:
                value = float(number)
            except ValueError:
                raise measure.MeasureError(f"{name} is {number.strip()!r}") from None
    if value is None or not math.isfinite(value):
        raise measure.MeasureError(f"no finite {name} after its operating point")
    return value


def count_fallbacks(log_text):
    reasons = {load: judge_run(load, text) for load, text in split_runs(log_text).items()}
    return sum(1 for reason in reasons.values() if reason), reasons


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log_text = (folder / "run.log").read_text(errors="replace")
        count, reasons = count_fallbacks(log_text)
    except (OSError, measure.MeasureError) as error:
        print(f"op_post: {error}", file=sys.stderr)
        return 1
    for load, reason in reasons.items():
        if reason:
            print(f"op_post: {load}: {reason}", file=sys.stderr)
    print(f"op_fallbacks = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
