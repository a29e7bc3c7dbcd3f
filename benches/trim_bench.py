import csv
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kaylo import divider, measure, trim  # noqa: E402

SWEEP_VIN_V = (1.5, 2.0)
SWEEP_TEMP_C = (-20.0, 27.0, 85.0)
SWEEP_LOAD_DECADES = (0, 2, 3)  # 10 uA, 1 mA and 10 mA
TRIM_LOAD_DECADE = 2
SAME_DRAW_V = 1e-6
TRANSIENT_OP = "optran 1 1 1 1u 2m 0"  # a failed operating point settles for 2 ms, not ngspice's 10 us

DECK = """KAYLO trim point and trimmed sweep
.include {header}
.include {netlist}
.include {root}/cells/kaylo_divider.sp
.include {root}/cells/kaylo_core.sp
.include {root}/cells/kaylo.sp
.include {root}/benches/fixture.inc

VSUP vin 0 {vin}
XDUT vin vout 0 vref ibias trim0 trim1 trim2 trim3 trim4 kaylo
.param load_decade = {load_decade}
.include {root}/benches/load.inc

.include {control}
.end
"""


class SimulationError(RuntimeError):
    """ngspice failed or left a reading out."""


def trim_point_lines(name):
    """Control lines for the trim point, printed to NAME.txt."""
    return [
        f"option temp = {trim.TRIM_TEMP_C}",
        f"alter VSUP dc = {trim.TRIM_VIN_V}",
        f"alter VLOAD dc = {TRIM_LOAD_DECADE}",
        "op",
        f"print v(vout) > {name}.txt",
    ]


def simulate(folder, name, header, netlist, control_lines):
    """Run the deck with its control block in NAME_control.inc; the circuit text is the same every time."""
    control = folder / f"{name}_control.inc"
    control.write_text("\n".join([".control", TRANSIENT_OP] + control_lines + [".endc", ""]))
    deck = folder / "trim.sp"
    deck.write_text(
        DECK.format(
            header=header, netlist=netlist, root=ROOT, control=f"{name}_control.inc",
            vin=trim.TRIM_VIN_V, load_decade=TRIM_LOAD_DECADE,
        )
    )
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT
        )
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode}, see {log}")
    try:
        measure.check_operating_points(log, control)
    except measure.MeasureError as error:
        raise SimulationError(str(error)) from None


def reading(folder, name):
    try:
        return measure.read_printed(folder / f"{name}.txt", "v(vout)")
    except (OSError, measure.MeasureError) as error:
        raise SimulationError(str(error)) from None


def measure_trim_point(folder, header, netlist):
    """Output at the trim point and the middle code, as the tester reads it."""
    simulate(folder, "trim_point", header, netlist, trim_point_lines("trim_point"))
    return reading(folder, "trim_point")


def pick_code(folder, die, vout):
    """Hands the reading to the production procedure through a tester file."""
    tester = folder / "tester.csv"
    codes = folder / "codes.csv"
    with open(tester, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(trim.COLUMNS)
        writer.writerow([die, trim.TRIM_VIN_V, trim.TRIM_TEMP_C, trim.TRIM_LOAD_A, divider.CODE_NOMINAL, f"{vout:.7f}"])
    if trim.main([str(tester), "-o", str(codes)]) != 0:
        raise SimulationError("the trim procedure refused the tester file")
    with open(codes, newline="") as handle:
        row = next(csv.DictReader(handle))
    if row["status"] != "trimmed":
        return None, row["reason"]
    return int(row["code"]), ""


def sweep(folder, header, netlist, code):
    """Repeat the trim point, then every supply and temperature at the chosen code, each walked
    from light to full load in one dc sweep."""
    lines = trim_point_lines("repeat") + [f"alterparam code = {code}", "reset", "set wr_singlescale", "set wr_vecnames"]
    corners = []
    for temp in SWEEP_TEMP_C:
        for vin in SWEEP_VIN_V:
            name = f"sweep_{len(corners)}"
            lines += [
                f"option temp = {temp}",
                f"alter VSUP dc = {vin}",
                f"dc VLOAD {SWEEP_LOAD_DECADES[0]} {SWEEP_LOAD_DECADES[-1]} 1",
                f"wrdata {name}.txt v(vout)",
            ]
            corners.append((name, temp, vin))
    simulate(folder, "sweep", header, netlist, lines)

    points = []
    for name, temp, vin in corners:
        try:
            table = measure.read_wrdata(folder / f"{name}.txt")
        except (OSError, measure.MeasureError) as error:
            raise SimulationError(str(error)) from None
        decades = list(table["v-sweep"].round().astype(int))
        for decade in SWEEP_LOAD_DECADES:
            if decade not in decades:
                raise SimulationError(f"{name}.txt has no point at load decade {decade}")
            points.append((temp, vin, 10e-6 * 10**decade, table["v(vout)"][decades.index(decade)]))
    return reading(folder, "repeat"), points


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    die = f"{os.environ.get('SIGNOFF_CORNER', 'run')}_{os.environ.get('SIGNOFF_SEED', '0')}"
    try:
        vout_trim_point = measure_trim_point(folder, header, netlist)
        code, reason = pick_code(folder, die, vout_trim_point)
        if code is None:
            print(f"die {die} rejected by the trim procedure: {reason}", file=sys.stderr)
            return 1
        repeat, points = sweep(folder, header, netlist, code)
    except SimulationError as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1
    if abs(repeat - vout_trim_point) > SAME_DRAW_V:
        print(f"trim_bench: the two runs disagree at the trim point ({vout_trim_point} V, {repeat} V)", file=sys.stderr)
        return 1

    worst = measure.worst_point(points, divider.VOUT_NOMINAL_V)
    temp, vin, load, vout = worst
    print(f"untrimmed 1 mA output {vout_trim_point:.5f} V, code {code}")
    print(f"worst point: {vin} V, {temp:g} C, {load * 1e3:g} mA gives {vout:.5f} V")
    print(f"trim_code = {code}")
    print(f"vout_err_mv = {1e3 * abs(vout - divider.VOUT_NOMINAL_V):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
