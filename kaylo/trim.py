import argparse
import csv
import io
import math
import os
import sys
import tempfile

from kaylo import divider

# TRIM POINT
TRIM_VIN_V = 1.8
TRIM_TEMP_C = 27.0
TRIM_LOAD_A = 1e-3
VIN_TOLERANCE_V = 0.01
TEMP_TOLERANCE_C = 0.5
LOAD_TOLERANCE = 0.01  # relative

# The trim aims the 1 mA output slightly off 1.200 V so that the whole 10 uA to 10 mA window is
# centred on 1.200 V.  The offset is the typical load window of the schematic: the output at 1 mA
# less the mean of the outputs at 10 uA and 10 mA (reg bench, tt, code 16).
LOAD_WINDOW_OFFSET_V = -0.1e-3
TARGET_V = divider.VOUT_NOMINAL_V + LOAD_WINDOW_OFFSET_V

# SHORTED DIES
# A die reading within this of 0 V or of its VIN is shorted and is rejected alone. Further below
# 0 V or above VIN no die can read, so the file is refused (a column in mV, a swapped sign).
SHORT_BAND_V = 0.05

# A target exactly between two codes can miss half a step by a few ulp.
ROUNDING = 1e-9

COLUMNS = ("die", "vin_v", "temp_c", "load_a", "code", "vout_v")
OUTPUT_COLUMNS = ("die", "code", "vout_predicted_v", "status", "reason")


class TesterFileError(ValueError):
    """The tester file cannot be read as a trim record."""


def predicted_outputs(vout_measured, code_measured):
    """Output at every code, scaling the reading by the divider ratios of the table."""
    feedback_v = vout_measured * divider.ratio(code_measured)
    return [feedback_v / divider.ratio(code) for code in range(divider.CODES)]


def die_step(vout_measured, code_measured):
    """Output change of one code on this die: 0.2 % of its output at the middle code."""
    return divider.LSB_FRACTION * predicted_outputs(vout_measured, code_measured)[divider.CODE_NOMINAL]


def choose_code(vout_measured, code_measured, target_v=TARGET_V):
    """Return (code, predicted output, reason); code is None for a rejected die."""
    if not vout_measured > 0.0:
        raise ValueError(f"a reading of {vout_measured} V cannot be scaled to another code")
    predicted = predicted_outputs(vout_measured, code_measured)
    errors = [abs(v - target_v) for v in predicted]
    best = min(range(divider.CODES), key=errors.__getitem__)
    half_step = 0.5 * die_step(vout_measured, code_measured)

    if errors[best] <= half_step * (1.0 + ROUNDING):
        return best, predicted[best], ""

    needed = target_v / predicted[divider.CODE_NOMINAL] - 1.0
    reason = (
        f"outside the trim span: needs {100 * needed:+.2f} % at code {divider.CODE_NOMINAL}, "
        f"code {best} leaves {1e3 * errors[best]:.2f} mV"
    )
    return None, predicted[best], reason


def short_reason(vin, vout):
    """Why a die reads as shorted, or an empty string."""
    if abs(vout) <= SHORT_BAND_V:
        return f"output shorted: reads {vout} V"
    if vout >= vin - SHORT_BAND_V:
        return f"pass device shorted: reads {vout} V at VIN {vin} V"
    return ""


def trim_die(vin, code_measured, vout_measured, target_v=TARGET_V):
    """Return (code, predicted output, reason) for one reading; code and output are None when rejected."""
    reason = short_reason(vin, vout_measured)
    if reason:
        return None, None, reason
    return choose_code(vout_measured, code_measured, target_v)


# TESTER FILE
def _number(text, column, line):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TesterFileError(f"line {line}: {column} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise TesterFileError(f"line {line}: {column} is not finite: {text!r}")
    return value


def _text(path):
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise TesterFileError("empty file")
    nul = data.find(b"\0")
    if nul >= 0:
        raise TesterFileError(f"NUL byte at offset {nul}, so this is not UTF-8 text (UTF-16?)")
    try:
        text = data.decode("utf-8-sig")
    except UnicodeDecodeError as error:
        raise TesterFileError(f"not UTF-8 text: byte {data[error.start]:#04x} at offset {error.start}") from None
    if not text.endswith("\n"):
        raise TesterFileError("the last line has no newline, so the file may be cut short")
    return text


def _check_reading(vin, vout, line):
    if vout < -SHORT_BAND_V:
        raise TesterFileError(f"line {line}: output {vout} V is negative, which no die can read")
    if vout > vin + SHORT_BAND_V:
        raise TesterFileError(f"line {line}: output {vout} V is above VIN {vin} V (a reading in mV?)")


def read_tester_file(path):
    """Rows of (die, vin, code, vout) at the trim point; anything else is an error."""
    reader = csv.reader(io.StringIO(_text(path), newline=""))
    try:
        header = next(reader, None)
        if header is None:
            raise TesterFileError("empty file")
        header = [name.strip() for name in header]
        if tuple(header) != COLUMNS:
            raise TesterFileError(f"header is {header!r}, expected {list(COLUMNS)!r}")

        rows = []
        seen = set()
        for line, fields in enumerate(reader, start=2):
            if not fields or all(not field.strip() for field in fields):
                continue
            if len(fields) != len(COLUMNS):
                raise TesterFileError(f"line {line}: {len(fields)} fields, expected {len(COLUMNS)}")
            die = fields[0].strip()
            if not die:
                raise TesterFileError(f"line {line}: empty die name")
            if die in seen:
                raise TesterFileError(f"line {line}: die {die} appears twice")
            seen.add(die)

            vin, temp, load, code, vout = (
                _number(text.strip(), column, line) for text, column in zip(fields[1:], COLUMNS[1:])
            )
            if abs(vin - TRIM_VIN_V) > VIN_TOLERANCE_V:
                raise TesterFileError(f"line {line}: VIN {vin} V is not the trim point {TRIM_VIN_V} V")
            if abs(temp - TRIM_TEMP_C) > TEMP_TOLERANCE_C:
                raise TesterFileError(f"line {line}: temperature {temp} C is not the trim point {TRIM_TEMP_C} C")
            if abs(load / TRIM_LOAD_A - 1.0) > LOAD_TOLERANCE:
                raise TesterFileError(f"line {line}: load {load} A is not the trim point {TRIM_LOAD_A} A")
            if code != int(code) or not 0 <= code < divider.CODES:
                raise TesterFileError(f"line {line}: code {code} is not a TRIM code")
            _check_reading(vin, vout, line)
            rows.append((die, vin, int(code), vout))
    except csv.Error as error:
        raise TesterFileError(f"line {reader.line_num}: {error}") from None

    if not rows:
        raise TesterFileError("no die in file")
    return rows


# CODE TABLE
def _umask():
    mask = os.umask(0)
    os.umask(mask)
    return mask


def write_table(path, results):
    """Write the code table through a temporary file in the same folder, so that a reader never
    sees half a table."""
    directory = os.path.dirname(os.path.abspath(path))
    handle = tempfile.NamedTemporaryFile("w", newline="", dir=directory, prefix=".trim-", suffix=".tmp", delete=False)
    try:
        with handle:
            writer = csv.writer(handle)
            writer.writerow(OUTPUT_COLUMNS)
            writer.writerows(results)
        # The temporary file is created 0600, so the table is given the umask's mode before it lands.
        os.chmod(handle.name, 0o666 & ~_umask())
        os.replace(handle.name, path)
    except BaseException:
        try:
            os.unlink(handle.name)
        except OSError:
            pass
        raise


def trim_file(tester_path, output_path):
    """Trim every die of a tester file and write the code table; returns the rows written."""
    results = []
    for die, vin, code, vout in read_tester_file(tester_path):
        chosen, predicted, reason = trim_die(vin, code, vout)
        status = "rejected" if chosen is None else "trimmed"
        results.append((
            die,
            "" if chosen is None else chosen,
            "" if predicted is None else f"{predicted:.6f}",
            status,
            reason,
        ))
    write_table(output_path, results)
    return results


def _same_file(first, second):
    try:
        return os.path.samefile(first, second)
    except OSError:
        return os.path.realpath(first) == os.path.realpath(second)


def _remove_stale(path):
    try:
        os.remove(path)
    except FileNotFoundError:
        pass


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pick KAYLO trim codes from a tester file.")
    parser.add_argument("tester_file")
    parser.add_argument("-o", "--output", required=True, help="code table to write")
    args = parser.parse_args(argv)

    if _same_file(args.tester_file, args.output):
        print(f"trim: {args.tester_file}: the code table would overwrite the tester file", file=sys.stderr)
        return 2

    # An old table left beside a refused file would pass for this lot's codes, so it goes first.
    try:
        _remove_stale(args.output)
        results = trim_file(args.tester_file, args.output)
    except (OSError, TesterFileError) as error:
        print(f"trim: {args.tester_file}: {error}", file=sys.stderr)
        return 2

    for die, code, predicted, status, reason in results:
        if status == "trimmed":
            print(f"{die}: trimmed to code {code}, {predicted} V")
        else:
            print(f"{die}: rejected, {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
