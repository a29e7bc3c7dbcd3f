import argparse
import csv
import pathlib
import re
import sys

import numpy as np

from kaylo import divider, model, trim_yield

# GRID
VIN_STEP_V = 0.05
YIELD_DIES = 10000
YIELD_SEED = 1


def grid_supplies():
    low, high = model.VIN_RANGE_V
    count = round((high - low) / VIN_STEP_V) + 1
    return [round(low + index * VIN_STEP_V, 6) for index in range(count)]


def grid(blocks, path):
    """Model output at every supply, temperature, load and code; returns the rows written."""
    rows = []
    for code in range(divider.CODES):
        for temp in model.TEMPS_C:
            for load in model.LOADS_A:
                for vin in grid_supplies():
                    rows.append((code, vin, temp, load, model.vout(blocks, code, vin, temp, load)))
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("code", "vin_v", "temp_c", "load_a", "vout_v"))
        writer.writerows((code, vin, temp, load, f"{vout:.7f}") for code, vin, temp, load, vout in rows)
    return rows


def grid_summary(rows):
    """Span of the untrimmed output at each code, and the worst point at the middle code."""
    lines = ["code   lowest V  highest V  span mV"]
    for code in range(divider.CODES):
        outputs = [vout for row_code, _, _, _, vout in rows if row_code == code]
        lines.append(f"{code:4d}  {min(outputs):9.5f}  {max(outputs):9.5f}  {1e3 * (max(outputs) - min(outputs)):7.3f}")

    middle = [row for row in rows if row[0] == divider.CODE_NOMINAL]
    _, vin, temp, load, vout = max(middle, key=lambda row: abs(row[4] - divider.VOUT_NOMINAL_V))
    error_mv = 1e3 * (vout - divider.VOUT_NOMINAL_V)
    lines.append(
        f"worst at code {divider.CODE_NOMINAL}: {vout:.5f} V ({error_mv:+.3f} mV) at {vin:g} V, {temp:g} C, {1e3 * load:g} mA"
    )
    lines.append(f"grid_code{divider.CODE_NOMINAL}_err_mv = {abs(error_mv):.4g}")
    return lines


def noise(blocks, path):
    frequencies, density = model.noise_density(blocks)
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape or frequencies.size < 2:
        raise model.ModelError("the noise density is not one value a frequency")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(density))):
        raise model.ModelError("the noise density has a value that is not finite")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("frequency_hz", "noise_v_per_root_hz"))
        writer.writerows((f"{frequency:.6g}", f"{value:.6e}") for frequency, value in zip(frequencies, density))
    return [
        f"{frequencies.size} points from {frequencies[0]:g} Hz to {frequencies[-1]:g} Hz",
        f"density at 1 kHz {1e9 * float(np.interp(1e3, frequencies, density)):.4g} nV/rtHz",
        f"noise_uvrms = {model.noise_uvrms(blocks):.4g}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="KAYLO model records too long for CI.")
    parser.add_argument("record", choices=("grid", "yield", "noise"))
    parser.add_argument("blocks", help="model_blocks.json from the model bench")
    parser.add_argument("--out", required=True, type=pathlib.Path, help="folder of the records")
    parser.add_argument("--dies", type=int, default=YIELD_DIES)
    parser.add_argument("--seed", type=int, default=YIELD_SEED)
    args = parser.parse_args(argv)

    try:
        blocks = model.read_blocks(args.blocks)
        args.out.mkdir(parents=True, exist_ok=True)
        corner = blocks.corner
        if not re.fullmatch(r"[A-Za-z0-9_]+", corner):
            raise model.ModelError(f"corner {corner!r} cannot name a record")
        if args.record == "grid":
            path = args.out / f"grid_{corner}.csv"
            lines = grid_summary(grid(blocks, path))
        elif args.record == "noise":
            path = args.out / f"noise_{corner}.csv"
            lines = noise(blocks, path)
        else:
            path = args.out / f"yield_{corner}"
            lines = trim_yield.describe(trim_yield.run(blocks, path, args.dies, args.seed))
    except (OSError, model.ModelError, trim_yield.YieldError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 2

    print(f"{args.record} record of corner {corner} from {args.blocks}, written to {path}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
