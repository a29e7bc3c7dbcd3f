import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from kaylo import measure  # noqa: E402

VOUT_NOMINAL_V = 1.2
FUNCTION_BAND_V = 0.036
BAND_HZ = (10.0, 100e3)
AGREEMENT = 0.01  # relative, against ngspice's onoise_total over the same sweep


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        measure.check_regulating_run(folder, "op_vout.txt", VOUT_NOMINAL_V, FUNCTION_BAND_V)
        table = measure.read_wrdata(folder / "noise_spectrum.txt")
        noise = measure.integrated_noise(table["frequency"], table["onoise_spectrum"], *BAND_HZ)
        total = measure.read_printed(folder / "noise_total.txt", "onoise_total")
        measure.check_agreement(noise, total, AGREEMENT)
    except (OSError, KeyError, measure.MeasureError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1

    print(f"vn_uvrms = {1e6 * noise:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
