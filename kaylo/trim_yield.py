import argparse
import contextlib
import csv
import dataclasses
import pathlib
import sys

import numpy as np

from kaylo import divider, model, trim

# JUDGING GRID
JUDGE_VIN_V = (1.5, 1.8, 2.0)
WINDOW_V = 0.010

TESTER_FILE = "tester.csv"
CODE_TABLE = "codes.csv"
TRIM_LOG = "trim.log"
DIE_TABLE = "dies.csv"


class YieldError(RuntimeError):
    """The lot could not be drawn, trimmed or judged."""


@dataclasses.dataclass(frozen=True)
class Die:
    name: str
    vos_shift_v: float
    ratio_scale: float


@dataclasses.dataclass(frozen=True)
class YieldResult:
    yield_pct: float
    dies: int
    passed: int
    rejected: int
    worst_die: str
    worst_error_v: float
    worst_where: tuple  # (vin, temp, load)


def draw(blocks, dies, seed):
    """Model dies with an offset shift and a divider ratio scale from the block runs' spread."""
    if isinstance(dies, bool) or not isinstance(dies, int) or dies < 1:
        raise YieldError(f"a lot needs at least one die, not {dies!r}")
    rng = np.random.default_rng(seed)
    shifts = rng.normal(0.0, blocks.vos_sigma_v, dies)
    scales = 1.0 + rng.normal(0.0, blocks.ratio_sigma, dies)
    width = len(str(dies - 1))
    return [Die(f"die{index:0{width}d}", float(shift), float(scale)) for index, (shift, scale) in enumerate(zip(shifts, scales))]


def write_tester_file(blocks, lot, path):
    """Readings of every die at the trim point and the middle code, as the tester takes them."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(trim.COLUMNS)
        for die in lot:
            reading = model.vout(
                blocks, divider.CODE_NOMINAL, trim.TRIM_VIN_V, trim.TRIM_TEMP_C, trim.TRIM_LOAD_A,
                die.vos_shift_v, die.ratio_scale,
            )
            writer.writerow([die.name, trim.TRIM_VIN_V, trim.TRIM_TEMP_C, trim.TRIM_LOAD_A, divider.CODE_NOMINAL, f"{reading:.7f}"])


def trim_lot(blocks, lot, folder):
    """Codes that kaylo.trim picks for the lot, by die; None for a rejected die."""
    tester = folder / TESTER_FILE
    codes = folder / CODE_TABLE
    write_tester_file(blocks, lot, tester)

    # One line a die goes to the log rather than the terminal.
    with open(folder / TRIM_LOG, "w") as log, contextlib.redirect_stdout(log), contextlib.redirect_stderr(log):
        status = trim.main([str(tester), "-o", str(codes)])
    if status != 0:
        raise YieldError(f"the trim procedure refused the tester file (exit {status}), see {folder / TRIM_LOG}")

    chosen = {}
    with open(codes, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["die"] in chosen:
                raise YieldError(f"{codes}: die {row['die']} appears twice")
            if row["status"] == "trimmed":
                chosen[row["die"]] = int(row["code"])
            elif row["status"] == "rejected":
                chosen[row["die"]] = None
            else:
                raise YieldError(f"{codes}: die {row['die']} has status {row['status']!r}")
    if set(chosen) != {die.name for die in lot}:
        raise YieldError(f"{codes}: the code table does not hold exactly the dies of the tester file")
    return chosen


def judge(blocks, die, code):
    """Largest error of a trimmed die over the grid, as (signed error, (vin, temp, load))."""
    worst = None
    for vin in JUDGE_VIN_V:
        for temp in model.TEMPS_C:
            for load in model.LOADS_A:
                error = model.vout(blocks, code, vin, temp, load, die.vos_shift_v, die.ratio_scale) - divider.VOUT_NOMINAL_V
                if worst is None or abs(error) > abs(worst[0]):
                    worst = (error, (vin, temp, load))
    return worst


def worst_of(judged):
    """The entry of (die, error, where) with the largest error; the first one on a tie."""
    worst = None
    for entry in judged:
        if worst is None or abs(entry[1]) > abs(worst[1]):
            worst = entry
    return worst


def write_die_table(path, lot, chosen, judged):
    errors = {name: (error, where) for name, error, where in judged}
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("die", "vos_shift_v", "ratio_scale", "code", "worst_error_v", "vin_v", "temp_c", "load_a", "status"))
        for die in lot:
            code = chosen[die.name]
            if code is None:
                writer.writerow((die.name, f"{die.vos_shift_v:.6e}", f"{die.ratio_scale:.8f}", "", "", "", "", "", "rejected"))
                continue
            error, (vin, temp, load) = errors[die.name]
            status = "pass" if abs(error) <= WINDOW_V else "fail"
            writer.writerow((die.name, f"{die.vos_shift_v:.6e}", f"{die.ratio_scale:.8f}", code, f"{error:.6e}", vin, temp, load, status))


def evaluate(blocks, lot, folder):
    """Trim a given lot through kaylo.trim and judge every trimmed die."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    chosen = trim_lot(blocks, lot, folder)

    judged = []
    for die in lot:
        if chosen[die.name] is not None:
            error, where = judge(blocks, die, chosen[die.name])
            judged.append((die.name, error, where))
    write_die_table(folder / DIE_TABLE, lot, chosen, judged)

    rejected = sum(code is None for code in chosen.values())
    passed = sum(abs(error) <= WINDOW_V for _, error, _ in judged)
    worst = worst_of(judged)
    if worst is None:
        # Every die rejected: no trimmed error to show, and the yield is zero.
        worst = (next(name for name, code in chosen.items() if code is None), float("nan"), None)
    return YieldResult(
        yield_pct=100.0 * passed / len(lot),
        dies=len(lot),
        passed=passed,
        rejected=rejected,
        worst_die=worst[0],
        worst_error_v=worst[1],
        worst_where=worst[2],
    )


def run(blocks, folder, dies=1000, seed=1):
    return evaluate(blocks, draw(blocks, dies, seed), folder)


def describe(result):
    lines = [f"{result.passed} of {result.dies} dies within {1e3 * WINDOW_V:g} mV, {result.rejected} rejected by the trim"]
    if result.worst_where is None:
        lines.append(f"worst die {result.worst_die}: rejected, no die was trimmed")
    else:
        vin, temp, load = result.worst_where
        lines.append(
            f"worst die {result.worst_die}: {1e3 * result.worst_error_v:+.3f} mV at {vin:g} V, {temp:g} C, {1e3 * load:g} mA"
        )
    lines.append(f"yield_pct = {result.yield_pct:.4g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim yield of KAYLO model dies.")
    parser.add_argument("blocks", help="model_blocks.json from the model bench")
    parser.add_argument("--dies", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", required=True, help="folder for the tester file, code table and die table")
    args = parser.parse_args(argv)

    try:
        blocks = model.read_blocks(args.blocks)
        result = run(blocks, pathlib.Path(args.out), args.dies, args.seed)
    except (OSError, model.ModelError, YieldError) as error:
        print(f"trim_yield: {error}", file=sys.stderr)
        return 2
    print("\n".join(describe(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
