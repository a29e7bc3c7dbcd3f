import argparse
import pathlib
import sys


class TableError(RuntimeError):
    """A run folder that cannot be timed."""


def run_seconds(folder):
    """Time from the first file a run wrote to its last, taken from the files' modification times.

    Each run is one single-threaded ngspice process or a command around one, so this is close to
    its CPU time on an idle core and longer when the cores were shared.
    """
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise TableError(f"{folder}: fewer than two files, nothing to time")
    return max(times) - min(times)


def bench_seconds(spec_folder):
    """Runs and summed seconds of every bench under a sign-off run's spec folder."""
    if not spec_folder.is_dir():
        raise TableError(f"{spec_folder}: no such folder")
    table = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        if not runs:
            raise TableError(f"{bench}: no runs")
        table[bench.name] = (len(runs), sum(run_seconds(run) for run in runs))
    if not table:
        raise TableError(f"{spec_folder}: no benches")
    return table


def format_table(table):
    lines = ["| Bench | Runs | Seconds | Seconds a run |", "|---|---|---|---|"]
    for bench, (runs, seconds) in sorted(table.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {bench} | {runs} | {seconds:.0f} | {seconds / runs:.1f} |")
    total_runs = sum(runs for runs, _ in table.values())
    total = sum(seconds for _, seconds in table.values())
    lines.append(f"| all | {total_runs} | {total:.0f} | |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Seconds by bench of a signoff run's folder.")
    parser.add_argument("run", type=pathlib.Path, help="signoff run folder, e.g. build/signoff/kaylo")
    arguments = parser.parse_args()
    try:
        print(format_table(bench_seconds(arguments.run / "spec")))
    except TableError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
