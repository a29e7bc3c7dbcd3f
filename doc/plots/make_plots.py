import argparse
import csv
import datetime
import hashlib
import importlib.util
import json
import math
import pathlib
import re
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from kaylo import measure  # noqa: E402

PLOTS = ROOT / "doc" / "plots"
CHARACTERISTICS = ROOT / "doc" / "characteristics.rst"
CONFIG = ROOT / "signoff" / "kaylo.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
LOADS = ("10u", "1m", "10m")
LOAD_LABELS = {"10u": "10 uA", "1m": "1 mA", "10m": "10 mA"}
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red",
           "10u": "tab:blue", "1m": "tab:orange", "10m": "tab:red"}
VOUT_NOMINAL_V = 1.2
MAX_PNG_BYTES = 100_000
EXTRACTED = "extracted core, schematic divider"
SCHEMATIC = "schematic"
MODEL = "model"

# Datasheet names of the rows; a row missing here keeps its own description
PARAMETERS = {
    "function_tt": "Output error at code 16 (untrimmed), worst load, tt",
    "function": "Output error at code 16 (untrimmed), worst load",
    "vout_trimmed": "Output error after trim, 1.5 to 2.0 V, -20 to 85 C, 10 uA to 10 mA",
    "offset_sigma": "OTA input offset, sigma, closed loop at 1 mA",
    "phase_margin": "Phase margin, both loops closed",
    "gain_margin": "Gain margin, both loops closed",
    "undershoot": "Undershoot, 10 uA to 10 mA step with 100 ns edges",
    "psrr": "PSRR at 1 kHz, 10 uA",
    "startup": "Start-up to within 10 mV, 100 us supply ramp",
    "startup_final": "End of start-up from the regulated point",
    "startup_regulated": "Regulated point of the start-up bench from 1.200 V",
    "iq": "Quiescent current at 10 uA load",
    "noise": "Output noise, 10 Hz to 100 kHz, 1 mA, estimated from .noise",
    "dropout": "Dropout voltage at 10 mA (output 1 % low)",
    "dropout_iq": "Quiescent current at VIN = 1.3 V, 10 uA load",
    "model_match": "Model against transistors, same trim code",
    "trim_yield": "Model dies of 1000 within 10 mV after trim",
}

# Bench figures beside the rows, printed by the benches but judged by no row
PRINTED = (
    ("reg", "load_reg_mv", "Load regulation, 10 uA to 10 mA, code 16", "mV"),
    ("step", "overshoot_mv", "Overshoot after the 10 mA to 10 uA step", "mV"),
    ("step", "recovery_rise_us", "Recovery to 1 mV after the 10 uA to 10 mA step", "us"),
    ("step", "recovery_fall_us", "Recovery to 1 mV after the 10 mA to 10 uA step", "us"),
    ("psrr", "psrr_100_db", "PSRR at 100 Hz, 10 uA", "dB"),
    ("psrr", "psrr_100k_db", "PSRR at 100 kHz, 10 uA", "dB"),
    ("startup", "peak_iin_ma", "Peak input current during the 100 us supply ramp", "mA"),
    ("dropout", "iq_max_full_ua", "Largest input less load current, 1.1 to 1.5 V, 10 mA", "uA"),
    ("dropout", "iq_max_light_ua", "Largest input less load current, 1.1 to 1.5 V, 10 uA", "uA"),
)


class DataError(RuntimeError):
    """A file that a plot or a table needs is missing or cannot be read."""


class MissingFigure(DataError):
    """A log holds no line for the figure asked for."""


def load_module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# RUN FOLDER
class Run:
    """One sign-off output folder: spec/values.csv and spec/BENCH/RUN/ beside it."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.spec = self.folder / "spec"
        self.values_path = self.spec / "values.csv"
        if not self.values_path.is_file():
            raise DataError(f"{self.values_path}: no such file")
        report = self.folder / "report.json"
        self.command = "signoff run" if report.is_file() else "signoff sim"
        stamp = (report if report.is_file() else self.values_path).stat().st_mtime
        self.date = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")
        self.values = read_values(self.values_path)
        self._netlists = {}

    def changed_inputs(self):
        """Files that the run hashed in its report and that differ in this checkout now."""
        report = self.folder / "report.json"
        if not report.is_file():
            return []
        try:
            inputs = json.loads(report.read_text()).get("inputs", {})
        except (OSError, json.JSONDecodeError) as error:
            raise DataError(f"{report}: {error}") from None
        changed = []
        for name, digest in sorted(inputs.items()):
            path = ROOT / name
            if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
                changed.append(name)
        return changed

    @property
    def name(self):
        return f"{self.command} of {self.date}"

    def file(self, bench, run, name):
        path = self.spec / bench / run / name
        if not path.is_file():
            raise DataError(f"{path}: no such file")
        return path

    def runs(self, bench, corner, load=None):
        """Folders of one bench at one corner (and load), sampled ones in sample order."""
        folder = self.spec / bench
        found = []
        if folder.is_dir():
            for path in folder.iterdir():
                place = parse_run_name(path.name)
                if place["corner"] == corner and place["iload"] == load:
                    found.append((place["sample"] or 0, path.name))
        if not found:
            wanted = corner + (f"_iload_{load}" if load else "")
            raise DataError(f"{folder}/{wanted}[_sample_N]: no such run")
        return [name for _, name in sorted(found)]

    def printed(self, bench, run, name):
        """A figure that a run printed, from its post script's log or else from the simulator's."""
        logs = [self.spec / bench / run / log for log in ("post.log", "run.log", "command.log")]
        logs = [log for log in logs if log.is_file()]
        if not logs:
            raise DataError(f"{self.spec / bench / run}: no post.log, run.log or command.log")
        for log in logs:
            try:
                return read_printed(log, name)
            except MissingFigure:
                continue
        raise DataError(f"{self.spec / bench / run}: no figure {name} in {', '.join(log.name for log in logs)}")

    def netlist(self, bench, run):
        """What a run simulated, from the head of its cells.spice."""
        if bench == "model":
            return MODEL
        key = (bench, run)
        if key not in self._netlists:
            with open(self.file(bench, run, "cells.spice")) as handle:
                head = handle.read(4000)
            self._netlists[key] = EXTRACTED if "kaylo_core, extracted" in head else SCHEMATIC
        return self._netlists[key]


def parse_run_name(name):
    """CORNER, load and sample of a run folder (tt, fast_hot_iload_10m_sample_3)."""
    sample = re.search(r"_sample_(\d+)", name)
    load = re.search(r"_iload_([0-9.]+[a-z]*)", name)
    corner = re.sub(r"_sample_\d+|_iload_[0-9.]+[a-z]*", "", name)
    return {"corner": corner, "iload": load.group(1) if load else None,
            "sample": int(sample.group(1)) if sample else None}


def parse_where(where):
    """Corner, load, sample and statistic of values.csv's where column."""
    text = where.strip()
    statistic = None
    if "," in text:
        text, statistic = (part.strip() for part in text.split(",", 1))
    words = text.split()
    if not words:
        raise DataError(f"empty place in values.csv: {where!r}")
    place = {"corner": words[0], "iload": None, "sample": None, "statistic": statistic}
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word.startswith("iload="):
            place["iload"] = word.split("=", 1)[1]
        elif word == "sample" and rest and rest[0].isdigit():
            place["sample"] = int(rest.pop(0))
        else:
            raise DataError(f"unknown place in values.csv: {where!r}")
    return place


def run_name(place):
    """Run folder of a place of values.csv."""
    name = place["corner"]
    if place["iload"]:
        name += f"_iload_{place['iload']}"
    if place["sample"] is not None:
        name += f"_sample_{place['sample']}"
    return name


def read_values(path):
    """Rows of values.csv as dictionaries with a float value and a parsed place."""
    rows = []
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"{path}: {error}") from None
    if not text.endswith("\n"):
        raise DataError(f"{path}: cut short (no newline at the end)")
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
        raise DataError(f"{path}: header {reader.fieldnames} is not row,where,value,unit,netlist")
    for line, record in enumerate(reader, start=2):
        if None in record or None in record.values():
            raise DataError(f"{path}:{line}: wrong number of fields")
        try:
            value = float(record["value"])
        except ValueError:
            raise DataError(f"{path}:{line}: value {record['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise DataError(f"{path}:{line}: value {record['value']!r} is not finite")
        if not record["row"]:
            raise DataError(f"{path}:{line}: no row name")
        rows.append({"row": record["row"], "place": parse_where(record["where"]), "where": record["where"],
                     "value": value, "unit": record["unit"], "netlist": record["netlist"]})
    if not rows:
        raise DataError(f"{path}: no values")
    return rows


# SPEC ROWS
def read_rows(config=CONFIG):
    """Every [[spec]] row of the configuration and the files that it includes, in order."""
    rows = []
    seen = set()

    def visit(path):
        if path in seen:
            return
        seen.add(path)
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            visit(ROOT / include)
        rows.extend(data.get("spec", []))

    visit(pathlib.Path(config))
    return rows


def summarise(values, row):
    """Least, typical and greatest value of a row, per load where the row has several.

    Typical is the run at tt without mismatch. Each entry keeps the places of its extremes.
    """
    groups = {}
    for value in values:
        if value["row"] == row:
            groups.setdefault(value["place"]["iload"], []).append(value)
    summary = []
    for load, members in groups.items():
        least = min(members, key=lambda value: value["value"])
        greatest = max(members, key=lambda value: value["value"])
        typical = [value for value in members
                   if value["place"]["corner"] == "tt" and value["place"]["sample"] is None
                   and value["place"]["statistic"] is None]
        units = {value["unit"] for value in members}
        if len(units) != 1:
            raise DataError(f"row {row} has values in {sorted(units)}")
        summary.append({
            "load": load, "count": len(members), "unit": units.pop(),
            "min": least["value"], "min_where": least["where"],
            "max": greatest["value"], "max_where": greatest["where"],
            "typ": typical[0]["value"] if typical else None,
            "corners": sorted({value["place"]["corner"] for value in members}, key=corner_order),
            "samples": max((value["place"]["sample"] or 0) for value in members),
            "statistic": next((value["place"]["statistic"] for value in members if value["place"]["statistic"]), None),
            "members": members,
        })
    return sorted(summary, key=lambda entry: load_amps(entry["load"]))


def corner_order(corner):
    return (CORNERS.index(corner), corner) if corner in CORNERS else (len(CORNERS), corner)


def worst(entry, spec_row):
    """Worst value of a summary entry against its row's limit: the greatest under a max."""
    if "max" in spec_row:
        return entry["max"], entry["max_where"]
    if "min" in spec_row:
        return entry["min"], entry["min_where"]
    raise DataError(f"row {spec_row['name']} has no limit")


def load_amps(load):
    if load is None:
        return 0.0
    scale = {"u": 1e-6, "m": 1e-3, "": 1.0}
    match = re.fullmatch(r"([0-9.]+)([um]?)", load)
    if not match:
        raise DataError(f"unknown load {load!r}")
    return float(match.group(1)) * scale[match.group(2)]


def read_printed(path, name):
    """Last value printed as 'name = number' in a log."""
    found = None
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                found = match.group(1)
    if found is None:
        raise MissingFigure(f"{path}: no figure {name}")
    try:
        value = float(found)
    except ValueError:
        raise DataError(f"{path}: {name} = {found} is not a number") from None
    if not math.isfinite(value):
        raise DataError(f"{path}: {name} = {found} is not finite")
    return value


# CHARACTERISTICS TABLE
def number(value):
    if value is None:
        return ""
    return f"{value:.4g}"


def describe_runs(entry, bench):
    corners = ", ".join(entry["corners"])
    if entry["statistic"]:
        return f"{bench}, {corners}, {entry['statistic']}"
    if entry["samples"]:
        return f"{bench}, {corners}, {entry['samples']} samples a corner"
    return f"{bench}, {corners}"


def characteristics(run, spec_rows):
    """Text of doc/characteristics.rst."""
    lines = [
        ".. Generated by doc/plots/make_plots.py from spec/values.csv of one sign-off run. Do not edit.",
        "",
        f"Figures from the {run.name}, read from ``{display_path(run.folder)}``.",
        "Min and max are taken over every corner and mismatch sample that the row runs. Typ is the run",
        "at tt without mismatch and is left empty where the row runs with mismatch samples only.",
        "\"Extracted core\" is the drawn core as extracted, with the divider, its trim tree and the",
        "top-level wires as schematic.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 30 8 8 8 10 6 18 12",
        "",
        "   * - Parameter",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Limit",
        "     - Unit",
        "     - Run",
        "     - Netlist",
    ]
    missing = []
    for spec_row in spec_rows:
        bench = spec_row["figure"].split(".")[0]
        limit = (f"max {spec_row['max']:g}" if "max" in spec_row else f"min {spec_row['min']:g}")
        about = PARAMETERS.get(spec_row["name"], spec_row.get("about", spec_row["name"]))
        tag = f"({spec_row['name']}{', stretch' if spec_row.get('stretch') else ''})"
        label = f"{about} {tag}"
        summary = summarise(run.values, spec_row["name"])
        if not summary:
            missing.append(spec_row["name"])
            lines += table_row([label, "", "", "", limit, spec_row.get("unit", ""),
                                f"{bench}, not in this run", ""])
            continue
        for entry in summary:
            folders = []
            for value in entry["members"]:
                place = value["place"]
                if place["statistic"]:
                    folders += run.runs(bench, place["corner"], place["iload"])
                else:
                    folders.append(run_name(place))
            netlists = sorted({run.netlist(bench, name) for name in folders})
            text = label if entry["load"] is None else f"{about}, {LOAD_LABELS.get(entry['load'], entry['load'])} {tag}"
            lines += table_row([text, number(entry["min"]), number(entry["typ"]), number(entry["max"]),
                                limit, entry["unit"], describe_runs(entry, bench), ", ".join(netlists)])

    lines += [
        "",
        "Further figures from the same runs, over the three corners without mismatch:",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 40 10 10 10 8 20",
        "",
        "   * - Parameter",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Run",
    ]
    for bench, name, about, unit in PRINTED:
        found = {}
        for corner in CORNERS:
            found[corner] = run.printed(bench, corner, name)
        lines += table_row([f"{about} ({bench}.{name})", number(min(found.values())), number(found["tt"]),
                            number(max(found.values())), unit, f"{bench}, {', '.join(CORNERS)}"])

    # Ground current at full load is printed by no bench, so it is read off the dropout sweep's top.
    dropout_post = load_module("dropout_post", ROOT / "benches" / "dropout_post.py")
    for load, label in (("full", "10 mA"), ("light", "10 uA")):
        found = {}
        for corner in CORNERS:
            path = run.file("dropout", corner, f"dropout_{load}.txt")
            try:
                vin, _, iq = dropout_post.read_sweep(path)
                found[corner] = 1e6 * dropout_post.quiescent_at(vin, iq, 1.5)
            except (KeyError, measure.MeasureError) as error:
                raise DataError(f"{path}: {error}") from None
        lines += table_row([f"Input less load current at VIN = 1.5 V, {label}", number(min(found.values())),
                            number(found["tt"]), number(max(found.values())), "uA",
                            f"dropout, {', '.join(CORNERS)}, sweep at 1.5 V"])
    lines.append("")
    if missing:
        lines += [f"Not in this run: {', '.join(missing)}.", ""]
    return "\n".join(lines)


def table_row(cells):
    lines = [f"   * - {cells[0]}"]
    lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def display_path(path):
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return path.name


# PLOTS
def caption(run, bench, corners, netlist, samples=0, extra=""):
    runs = f"{bench} bench, {', '.join(corners)}"
    if samples:
        runs += f", {samples} samples"
    text = f"{runs}, {run.name}, {netlist}"
    return text + (f"\n{extra}" if extra else "")


def finish(figure, axes, title, note, path):
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.005, note, fontsize=6.5, va="bottom", ha="left", color="0.3")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    for axis in np.atleast_1d(axes):
        axis.grid(True, which="both", linewidth=0.3, alpha=0.5)
    figure.savefig(path, dpi=90)
    import matplotlib.pyplot as plt
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        raise DataError(f"{path}: {size} bytes, more than {MAX_PNG_BYTES}")


def one_netlist(run, bench, runs):
    labels = {run.netlist(bench, name) for name in runs}
    if len(labels) != 1:
        raise DataError(f"{bench}: runs on different netlists ({sorted(labels)})")
    return labels.pop()


def plot_load(run, plt, path):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        table = measure.read_wrdata(run.file("reg", corner, "reg_vout.txt"))
        load = 10e-6 * 10 ** table["v-sweep"].real
        axis.semilogx(load, 1e3 * (table["v(vout)"].real - VOUT_NOMINAL_V), "o-", color=COLOURS[corner], label=corner)
    axis.set_xlabel("load current (A)")
    axis.set_ylabel("VOUT - 1.200 V (mV)")
    axis.legend(fontsize=8)
    finish(figure, axis, "Output against load, code 16 (untrimmed)",
           caption(run, "reg", CORNERS, one_netlist(run, "reg", CORNERS)), path)


def plot_line(run, plt, path):
    trim_bench = load_module("trim_bench", ROOT / "benches" / "trim_bench.py")
    positions = trim_bench.path_positions()

    # Only the stretches that run the whole supply range at one load. The path starts at the
    # trim point, and the first point of a sweep can sit 0.2 mV off the rest at reltol = 1e-4.
    segments = {}
    for start, stop, (vin, decade), (next_vin, next_decade) in zip(
            positions, positions[1:], trim_bench.PATH, trim_bench.PATH[1:]):
        if decade == next_decade and {vin, next_vin} == {1.5, 2.0}:
            segments[decade] = (start, stop)
    if sorted(segments) != [0, 3]:
        raise DataError(f"the trim bench's path has no full supply sweep at 10 uA and at 10 mA: {trim_bench.PATH}")
    runs = run.runs("trim", "tt")
    grid = np.linspace(1.5, 2.0, 21)
    curves = {decade: [] for decade in segments}
    for name in runs:
        table = measure.read_wrdata(run.file("trim", name, "sweep_1.txt"))
        position = table["v-sweep"].real
        supply = np.interp(position, positions, [vin for vin, _ in trim_bench.PATH])
        vout = table["v(vout)"].real
        for decade, (start, stop) in segments.items():
            inside = (position >= start - 1e-9) & (position <= stop + 1e-9)
            if inside.sum() < 2:
                raise DataError(f"{run.spec / 'trim' / name / 'sweep_1.txt'}: too few points from {start} to {stop}")
            order = np.argsort(supply[inside])
            vin, out = supply[inside][order], vout[inside][order]
            curves[decade].append(1e3 * (np.interp(grid, vin, out) - out[0]))

    figure, axis = plt.subplots(figsize=(6, 3.6))
    for decade, label in ((0, "10 uA"), (3, "10 mA")):
        colour = COLOURS["10u" if decade == 0 else "10m"]
        stack = np.array(curves[decade])
        axis.fill_between(grid, stack.min(axis=0), stack.max(axis=0), color=colour, alpha=0.25, linewidth=0)
        axis.plot(grid, np.median(stack, axis=0), color=colour, label=f"{label}, median and range")
    axis.set_xlabel("VIN (V)")
    axis.set_ylabel("VOUT - VOUT at 1.5 V (mV)")
    axis.legend(fontsize=8)
    finish(figure, axis, "Line regulation at 27 C, trimmed",
           caption(run, "trim", ["tt"], one_netlist(run, "trim", runs), len(runs),
                   "sweep at the trimmed code of each sample, 27 C, tt process"), path)


def plot_loop(run, plt, path):
    stab_post = load_module("stab_post", ROOT / "benches" / "stab_post.py")
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    names = []
    for load in LOADS:
        runs = run.runs("stab", "tt", load)
        names += runs
        for index, name in enumerate(runs):
            folder = run.spec / "stab" / name
            for needed in ("stab_vg_voltage.txt", "stab_vg_current.txt"):
                run.file("stab", name, needed)
            freq, loop = stab_post.main_loop_gain(folder)
            phase = np.degrees(np.unwrap(np.angle(loop)))
            options = {"color": COLOURS[load], "linewidth": 0.5, "alpha": 0.5}
            gain_axis.semilogx(freq, 20 * np.log10(np.abs(loop)), label=LOAD_LABELS[load] if index == 0 else None, **options)
            phase_axis.semilogx(freq, phase, **options)
    samples = max(parse_run_name(name)["sample"] or 0 for name in names)
    gain_axis.axhline(0, color="0.4", linewidth=0.6)
    phase_axis.axhline(-180, color="0.4", linewidth=0.6)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_ylim(-60, 100)
    gain_axis.legend(fontsize=8)
    finish(figure, (gain_axis, phase_axis), "Loop gain with both loops closed, tt",
           caption(run, "stab", ["tt"], one_netlist(run, "stab", names), samples,
                   "broken between OUT and VG by double injection"), path)


def plot_psrr(run, plt, path):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        table = measure.read_wrdata(run.file("psrr", corner, "psrr_ac.txt"))
        rejection = -20 * np.log10(np.abs(table["v(vout)"]) / np.abs(table["v(vin)"]))
        axis.semilogx(table["frequency"].real, rejection, color=COLOURS[corner], label=corner)
    axis.plot([1e3], [40], "kv", label="limit at 1 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.legend(fontsize=8)
    finish(figure, axis, "Supply rejection at 10 uA",
           caption(run, "psrr", CORNERS, one_netlist(run, "psrr", CORNERS)), path)


def plot_step(run, plt, path):
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.4), sharey=True)
    windows = (("10 uA to 10 mA at 5 us", 4e-6, 64e-6), ("10 mA to 10 uA at 65.1 us", 64e-6, 105e-6))
    for corner in CORNERS:
        table = measure.read_wrdata(run.file("step", corner, "step_vout.txt"))
        time, vout = table["time"].real, table["v(vout)"].real
        before = np.interp(4.9e-6, time, vout)
        for axis, (_, start, stop) in zip(axes, windows):
            inside = (time >= start) & (time <= stop)
            axis.plot(1e6 * time[inside], 1e3 * (vout[inside] - before), color=COLOURS[corner], label=corner)
    for axis, (title, _, _) in zip(axes, windows):
        axis.set_title(title, fontsize=8)
        axis.set_xlabel("time (us)")
    axes[0].set_ylabel("VOUT from the level before the step (mV)")
    axes[0].legend(fontsize=8)
    finish(figure, axes, "Load step, 100 ns edges, 1 uF with 10 mOhm",
           caption(run, "step", CORNERS, one_netlist(run, "step", CORNERS)), path)


def plot_startup(run, plt, path):
    figure, (vout_axis, current_axis) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    stop = 300e-6
    for corner in CORNERS:
        for load, style in (("full", "-"), ("light", "--")):
            table = measure.read_wrdata(run.file("startup", corner, f"startup_{load}.txt"))
            time = table["time"].real
            inside = time <= stop
            label = f"{corner}, {'120 Ohm' if load == 'full' else '120 kOhm'}"
            vout_axis.plot(1e6 * time[inside], table["v(vout)"].real[inside], style, color=COLOURS[corner],
                           linewidth=0.9, label=label)
            current_axis.plot(1e6 * time[inside], -1e3 * table["i(VSUP)"].real[inside], style,
                              color=COLOURS[corner], linewidth=0.9)
    vout_axis.set_ylabel("VOUT (V)")
    current_axis.set_ylabel("input current (mA)")
    current_axis.set_xlabel("time from the start of the ramp (us)")
    vout_axis.legend(fontsize=6, ncol=2)
    finish(figure, (vout_axis, current_axis), "Start-up from a 100 us supply ramp",
           caption(run, "startup", CORNERS, one_netlist(run, "startup", CORNERS),
                   extra="the input current includes the charge of the 1 uF output capacitor"), path)


def plot_short(run, plt, path):
    # The first 20 us of the 200 us short, where the input current peaks before the limit holds,
    # and the same time after the release.
    figure, axes = plt.subplots(2, 2, figsize=(7, 5), sharex="col")
    windows = (("short closes at 10 us", 8e-6, 30e-6), ("short released at 210.1 us", 208e-6, 300e-6))
    for corner in CORNERS:
        table = measure.read_wrdata(run.file("short", corner, "short_run.txt"))
        time = table["time"].real
        for column, (_, start, stop) in enumerate(windows):
            inside = (time >= start) & (time <= stop)
            axes[0][column].plot(1e6 * time[inside], -1e3 * table["i(VSUP)"].real[inside], color=COLOURS[corner],
                                 linewidth=0.9, label=corner)
            axes[1][column].plot(1e6 * time[inside], table["v(vout)"].real[inside], color=COLOURS[corner],
                                 linewidth=0.9)
    for column, (title, _, _) in enumerate(windows):
        axes[0][column].set_title(title, fontsize=8)
        axes[1][column].set_xlabel("time (us)")
    axes[0][0].set_ylabel("input current (mA)")
    axes[1][0].set_ylabel("VOUT (V)")
    axes[0][0].legend(fontsize=7)
    finish(figure, [axis for row in axes for axis in row], "VOUT shorted through 0.1 Ohm from 10 mA",
           caption(run, "short", CORNERS, one_netlist(run, "short", CORNERS),
                   extra="the peak is the pass device's current before the limit takes hold; the output capacitor discharges into the short, not from VIN"), path)


def plot_noise(run, plt, path):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        table = measure.read_wrdata(run.file("noise", corner, "noise_spectrum.txt"))
        axis.loglog(table["frequency"].real, 1e9 * table["onoise_spectrum"].real, color=COLOURS[corner], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.legend(fontsize=8)
    finish(figure, axis, "Output noise density at 1 mA, estimated from .noise",
           caption(run, "noise", CORNERS, one_netlist(run, "noise", CORNERS)), path)


def plot_dropout(run, plt, path):
    dropout_post = load_module("dropout_post", ROOT / "benches" / "dropout_post.py")
    figure, (vout_axis, current_axis) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        for load, style in (("full", "-"), ("light", "--")):
            try:
                vin, vout, iq = dropout_post.read_sweep(run.file("dropout", corner, f"dropout_{load}.txt"))
            except (KeyError, measure.MeasureError) as error:
                raise DataError(f"{run.spec / 'dropout' / corner}/dropout_{load}.txt: {error}") from None
            label = f"{corner}, {'10 mA' if load == 'full' else '10 uA'}"
            vout_axis.plot(vin, vout, style, color=COLOURS[corner], linewidth=0.9, label=label)
            current_axis.semilogy(vin, 1e6 * iq, style, color=COLOURS[corner], linewidth=0.9)
    tt_iq = [value["value"] for value in run.values if value["row"] == "iq" and value["place"]["corner"] == "tt"]
    if not tt_iq:
        raise DataError(f"{run.values_path}: no iq value at tt")
    current_axis.semilogy([1.8], tt_iq, "ko", label="iq bench, tt, 10 uA")
    current_axis.axhline(5, color="0.4", linewidth=0.6)
    vout_axis.set_ylabel("VOUT (V)")
    current_axis.set_ylabel("input less load current (uA)")
    current_axis.set_xlabel("VIN (V)")
    vout_axis.legend(fontsize=6, ncol=2)
    current_axis.legend(fontsize=6)
    finish(figure, (vout_axis, current_axis), "Dropout and quiescent current against VIN",
           caption(run, "dropout", CORNERS, one_netlist(run, "dropout", CORNERS),
                   extra="supply swept down from 1.5 V; the point at 1.8 V is from the iq bench"), path)


def plot_trim(run, plt, path):
    figure, (point_axis, window_axis) = plt.subplots(1, 2, figsize=(7.6, 3.6))
    names = []
    windows = {value["where"]: value["value"] for value in run.values if value["row"] == "vout_trimmed"}
    for offset, corner in enumerate(CORNERS):
        runs = run.runs("trim", corner)
        names += runs
        seeds = np.array([parse_run_name(name)["sample"] or 0 for name in runs])
        before, after, window = [], [], []
        for name in runs:
            try:
                before.append(measure.read_printed(run.file("trim", name, "trim_point.txt"), "v(vout)"))
                table = measure.read_wrdata(run.file("trim", name, "sweep_1.txt"))
            except measure.MeasureError as error:
                raise DataError(str(error)) from None
            start = np.flatnonzero(np.abs(table["v-sweep"].real) < 1e-9)
            if len(start) != 1:
                raise DataError(f"{run.spec / 'trim' / name / 'sweep_1.txt'}: no single point at the trim point")
            after.append(table["v(vout)"].real[start[0]])
            where = f"{corner} sample {parse_run_name(name)['sample']}"
            if where not in windows:
                raise DataError(f"{run.values_path}: no vout_trimmed value at {where}")
            window.append(windows[where])
        shift = (offset - 1) * 0.25
        point_axis.plot(seeds + shift, 1e3 * (np.array(before) - VOUT_NOMINAL_V), "o", markersize=2.5,
                        mfc="none", color=COLOURS[corner], label=f"{corner}, code 16")
        point_axis.plot(seeds + shift, 1e3 * (np.array(after) - VOUT_NOMINAL_V), "o", markersize=2.5,
                        color=COLOURS[corner], label=f"{corner}, trimmed")
        window_axis.plot(seeds + shift, window, "o", markersize=2.5, color=COLOURS[corner], label=corner)
    window_axis.axhline(15, color="0.4", linewidth=0.6)
    point_axis.set_title("at the trim point (1.8 V, 27 C, 1 mA)", fontsize=8)
    window_axis.set_title("worst over 1.5 to 2.0 V, -20 to 85 C, 10 uA to 10 mA", fontsize=8)
    point_axis.set_ylabel("VOUT - 1.200 V (mV)")
    window_axis.set_ylabel("|VOUT - 1.200 V| (mV)")
    for axis in (point_axis, window_axis):
        axis.set_xlabel("seed")
    point_axis.legend(fontsize=5.5, ncol=2, loc="lower center")
    point_axis.set_ylim(-14, 4)
    window_axis.legend(fontsize=6)
    window_axis.set_ylim(bottom=0)
    samples = max(parse_run_name(name)["sample"] or 0 for name in names)
    finish(figure, (point_axis, window_axis), "Output before and after the production trim",
           caption(run, "trim", CORNERS, one_netlist(run, "trim", names), samples), path)


DRAWINGS = {
    "load": plot_load,
    "line": plot_line,
    "loop_gain": plot_loop,
    "psrr": plot_psrr,
    "step": plot_step,
    "startup": plot_startup,
    "short": plot_short,
    "noise": plot_noise,
    "dropout": plot_dropout,
    "trim": plot_trim,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots and characteristics from one sign-off run")
    parser.add_argument("run", help="output folder of signoff run (the one holding spec/values.csv)")
    parser.add_argument("--plots", default=str(PLOTS), help="folder for the PNG files")
    parser.add_argument("--table", default=str(CHARACTERISTICS), help="characteristics file to write")
    parser.add_argument("--config", default=str(CONFIG))
    args = parser.parse_args(argv)

    try:
        run = Run(args.run)
        for name in run.changed_inputs():
            print(f"make_plots: note: {name} has changed since the run", file=sys.stderr)
        text = characteristics(run, read_rows(args.config))
    except (DataError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"make_plots: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.table).write_text(text)
    print(f"make_plots: wrote {args.table}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    failed = []
    for name, draw in DRAWINGS.items():
        path = pathlib.Path(args.plots) / f"{name}.png"
        try:
            draw(run, plt, path)
        except (DataError, OSError, KeyError, measure.MeasureError) as error:
            plt.close("all")
            # Remove the old picture, so that a plot of an earlier run never stands beside this one's.
            path.unlink(missing_ok=True)
            print(f"make_plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        print(f"make_plots: wrote {path} ({path.stat().st_size} bytes)")
    if failed:
        print(f"make_plots: not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
