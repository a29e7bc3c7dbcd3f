import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from kaylo import measure  # noqa: E402

VOUT_NOMINAL_V = 1.2
FUNCTION_BAND_V = 0.036
FIGURES = (("psrr_100_db", 100.0), ("psrr_db", 1e3), ("psrr_100k_db", 100e3))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        measure.check_regulating_run(folder, "op_vout.txt", VOUT_NOMINAL_V, FUNCTION_BAND_V)
        table = measure.read_wrdata(folder / "psrr_ac.txt")
        figures = [
            (name, measure.supply_rejection_db(table["frequency"], table["v(vout)"], table["v(vin)"], frequency))
            for name, frequency in FIGURES
        ]
    except (OSError, KeyError, measure.MeasureError) as error:
        print(f"psrr_post: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
