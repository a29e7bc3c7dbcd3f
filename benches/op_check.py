import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from kaylo import measure  # noqa: E402

VOUT_NOMINAL_V = 1.2
FUNCTION_BAND_V = 0.036


def main():
    parser = argparse.ArgumentParser(description="Refuse a run whose operating point is not a regulating one.")
    parser.add_argument("--vout", help="file in which the deck printed vout_op, the operating point's output")
    args = parser.parse_args()

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if args.vout:
            measure.check_regulating_run(folder, args.vout, VOUT_NOMINAL_V, FUNCTION_BAND_V)
        else:
            measure.check_operating_points(folder / "run.log", folder / "run.sp")
    except (OSError, measure.MeasureError) as error:
        print(f"op_check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
