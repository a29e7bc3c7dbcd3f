import csv
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kaylo import divider, measure, trim  # noqa: E402

SWEEP_TEMP_C = (-20.0, 27.0, 85.0)
TRIM_LOAD_DECADE = 2
SAME_DRAW_V = 1e-6
TRANSIENT_OP = "optran 1 1 1 1u 2m 0"  # a failed operating point settles for 2 ms, not ngspice's 10 us

# SWEEP PATH
# Supply and load decade (0, 2 and 3 for 10 uA, 1 mA and 10 mA) follow one swept source, so each
# temperature is one dc sweep that starts at the trim point and reaches every other point from
# its neighbour. A fresh operating point at 2.0 V, -20 C and 10 uA failed every method for one
# mismatch draw, although a solution exists there.
# The trim point is solved twice, the second time from the node voltages of the first as .nodeset
# hints, and every later run starts from the same hints. A first solution that came from the
# transient fallback lies up to 0.2 mV from the settled point. Without the hints a fresh
# operating point at ff, -20 C and the trim point failed every method for 8 of 40 draws,
# although a temperature sweep from 27 C reaches it at every step.
PATH = (
    (trim.TRIM_VIN_V, TRIM_LOAD_DECADE),
    (1.5, 2),
    (1.5, 3),
    (2.0, 3),
    (2.0, 2),
    (2.0, 0),
    (1.5, 0),
)
PATH_VOLTS_A_STEP = 0.1  # supply change in one unit of the path, against one load decade
PATH_STEP = 0.25


def path_positions():
    """Position of each point of PATH along the swept source."""
    positions = [0.0]
    for (vin, decade), (next_vin, next_decade) in zip(PATH, PATH[1:]):
        length = max(abs(next_vin - vin) / PATH_VOLTS_A_STEP, abs(next_decade - decade))
        positions.append(positions[-1] + round(length))
    return positions


def pwl_points(values):
    return ", ".join(f"{position:g}, {value:g}" for position, value in zip(path_positions(), values))


DECK = """KAYLO trim point and trimmed sweep
.include {header}
.include {netlist}
.include {root}/cells/kaylo_divider.sp
.include {root}/cells/kaylo_core.sp
.include {root}/cells/kaylo.sp
.include {root}/benches/fixture.inc

* SUPPLY AND LOAD ALONG THE SWEEP PATH
* The sink is that of load.inc with its decade taken from the path. The supply is scaled by
* VSCALE, an independent 1 V source, so that ngspice's source stepping ramps it with the others.
* Without it the fresh operating point failed every method for 5 of 120 draws.
VPATH path 0 0
VSCALE supply_scale 0 1
BSUP vin 0 V = v(supply_scale) * pwl(v(path), {supply})
BDECADE load_decade 0 V = pwl(v(path), {decade})
BLOAD vout 0 I = 10u * pwr(10, v(load_decade)) * 0.5 * (1 + tanh((v(vout) - 0.4) / 0.05))
XDUT vin vout 0 vref ibias trim0 trim1 trim2 trim3 trim4 kaylo

{hints}
.include {control}
.end
"""


class SimulationError(RuntimeError):
    """ngspice failed or left a reading out."""


def trim_point_lines(name):
    """Control lines for the trim point, printed to NAME.txt."""
    return [
        f"option temp = {trim.TRIM_TEMP_C}",
        "alter VPATH dc = 0",
        "op",
        f"print v(vout) > {name}.txt",
    ]


def simulate(folder, name, header, netlist, control_lines, hints=""):
    """Run the deck with its control block in NAME_control.inc; the circuit text is the same every time."""
    control = folder / f"{name}_control.inc"
    control.write_text("\n".join([".control", TRANSIENT_OP] + control_lines + [".endc", ""]))
    deck = folder / "trim.sp"
    deck.write_text(
        DECK.format(
            header=header, netlist=netlist, root=ROOT, control=f"{name}_control.inc",
            hints=f".include {hints}" if hints else "",
            supply=pwl_points([vin for vin, _ in PATH]), decade=pwl_points([decade for _, decade in PATH]),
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
    simulate(folder, "guess", header, netlist, trim_point_lines("guess") + ["print all > guess_nodes.txt"])
    write_hints(folder / "guess_nodes.txt", folder / "hints.inc")
    simulate(folder, "trim_point", header, netlist, trim_point_lines("trim_point"), "hints.inc")
    return reading(folder, "trim_point")


def write_hints(nodes, hints):
    """Node voltages of a printed operating point as .nodeset lines, device-internal nodes and
    branch currents left out."""
    lines = []
    try:
        text = nodes.read_text()
    except OSError as error:
        raise SimulationError(str(error)) from None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 3 or fields[1] != "=":
            continue
        name = fields[0]
        if "#" in name or name.startswith(("n.", "@")) or "(" in name:
            continue
        try:
            value = float(fields[2])
        except ValueError:
            raise SimulationError(f"{nodes}: {line.strip()!r} is not a node voltage") from None
        lines.append(f".nodeset v({name})={value:.12g}")
    if not lines:
        raise SimulationError(f"{nodes}: no node voltages")
    hints.write_text("\n".join(lines) + "\n")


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
    """Repeat the trim point, then walk the path at each temperature at the chosen code."""
    lines = trim_point_lines("repeat") + [f"alterparam code = {code}", "reset", "set wr_singlescale", "set wr_vecnames"]
    end = path_positions()[-1]
    names = []
    for temp in SWEEP_TEMP_C:
        name = f"sweep_{len(names)}"
        lines += [
            f"option temp = {temp}",
            f"dc VPATH 0 {end:g} {PATH_STEP:g}",
            f"wrdata {name}.txt v(vout)",
        ]
        names.append((name, temp))
    simulate(folder, "sweep", header, netlist, lines, "hints.inc")

    points = []
    for name, temp in names:
        try:
            table = measure.read_wrdata(folder / f"{name}.txt")
        except (OSError, measure.MeasureError) as error:
            raise SimulationError(str(error)) from None
        position = table["v-sweep"].real
        for place, (vin, decade) in zip(path_positions()[1:], PATH[1:]):
            found = abs(position - place) < PATH_STEP / 10
            if found.sum() != 1:
                raise SimulationError(f"{name}.txt has no single point at {vin} V and load decade {decade}")
            points.append((temp, vin, 10e-6 * 10**decade, float(table["v(vout)"][found][0].real)))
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
