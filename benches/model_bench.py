import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kaylo import divider, measure, model, trim_yield  # noqa: E402

MISMATCH_RUNS = 30
MISMATCH_TEMP_C = 27.0
YIELD_DIES = 1000
YIELD_SEED = 1
TRIM_LOAD_A = 1e-3
TRANSIENT_OP = "optran 1 1 1 1u 2m 200u"  # a failed operating point settles for 2 ms with its sources ramped over 200 us
SERVO_GAIN = 1e4  # VG per volt of VOUT error in the buffer run, so VOUT sits within 50 uV
TAIL_GUESS_V = 0.33
TAIL_AGREEMENT_V = 2e-3  # the two passes of the block runs
LINE_STEP_V = 0.25  # towards the middle of the supply range
NOISE_SWEEP = "dec 20 10 100k"
NOISE_AGREEMENT = 0.01  # relative, against ngspice's onoise_total

# OTA input sweep, V(FB) - V(VREF); the 10 mA input and about 6 sigma of offset
SWEEP_LOW_V = -0.016
SWEEP_HIGH_V = 0.012
SWEEP_STEP_V = 0.25e-3
MISMATCH_SWEEP_STEP_V = 1e-3  # each point solves the divider as well


LOG_ERROR = re.compile(r"^\s*(error|pperror|fatal)\b|timestep too small|simulation\(s\) aborted", re.I)


class SimulationError(RuntimeError):
    """ngspice failed, or a block result is missing or cannot be read."""


# MISMATCH HEADER
# Each kit section of $SIGNOFF_HEADER has a *_mismatch twin; the MOS and resistor sections must
# be there, since the OTA offset and the divider ratio are what the draw is for.
SECTION = re.compile(r"^(\.lib\s+\S*corner(MOShv|MOSlv|RES|CAP|HBT)\.lib\s+)(\w+?)(_mismatch)?\s*$", re.I)
REQUIRED_SECTIONS = ("moshv", "res")
SEED = re.compile(r"\bseed=\d+\b")


def mismatch_header(text, seed):
    """The header with every kit section switched to its mismatch twin and the seed set."""
    if seed != int(seed) or seed < 1:
        raise ValueError(f"seed {seed} is not a positive whole number")
    found = set()
    lines = []
    for line in text.splitlines():
        match = SECTION.match(line.strip())
        if match:
            found.add(match.group(2).lower())
            line = f"{match.group(1)}{match.group(3)}_mismatch"
        elif line.lower().startswith(".option"):
            line, count = SEED.subn(f"seed={seed}", line)
            if count:
                found.add("seed")
        lines.append(line)
    missing = [name for name in REQUIRED_SECTIONS + ("seed",) if name not in found]
    if missing:
        raise SimulationError(f"the header has no {', '.join(missing)} line to switch for the mismatch runs")
    return "\n".join(lines) + "\n"


# BLOCK CIRCUITS
# Every block sits in one deck as its own circuit, so one ngspice run serves them all.
CELLS = """.include {header}
.include {netlist}
.include {root}/cells/kaylo_ota.sp
.include {root}/cells/kaylo_abl.sp
.include {root}/cells/kaylo_ilim.sp
.include {root}/cells/kaylo_buffer.sp
.include {root}/cells/kaylo_divider.sp
"""

# The servo sets VG so that VOUT sits at its regulated level, and so sinks from VG what the OTA
# would. The load adds the divider's own current from its run, so that the divider need not be
# solved at every point of the OTA sweeps. BBADAPT holds ADAPT at the TAIL of each temperature (VBTEMP counts them) and load.
# One swept source walks the load up in decades, back to 1 mA and then VIN to the line supply,
# because a fresh operating point at 10 mA, or at 1.55 V and -20 C, did not converge.
BUFFER = """* BUFFER WITH THE ADAPTIVE LOOP
VBPATH bpath 0 0
VBTEMP btemp 0 0
BBIN bvin 0 V = pwl(v(bpath), {supply})
BBDECADE bdecade 0 V = pwl(v(bpath), {decade})
VBSET bvin bvset 0.6
VBREF bvref 0 {vset}
EBSERVO bvg bvset bvout bvref {servo_gain}
BBLOAD bvout 0 I = 10u * pwr(10, v(bdecade)) + {divider_current}
BBADAPT badapt 0 V = {tails}
IBBIAS bvin bibias 100n
RBBIAS bvin bibias 200meg
XBBIAS bibias bibias 0 0 sg13_hv_nmos w=8u l=4u ng=2
XBUF bvg bvout bvin 0 kaylo_buffer
XABL bvg badapt bsense bcasc bbiasp bvout bibias bvin 0 kaylo_abl
XLIM bvg bsense bcasc bbiasp bibias bvin 0 kaylo_ilim
.nodeset v(bvout)={vset} v(bvg)=1.3
"""

# The tail takes I(ADAPT) from a source, so the pair finds its own TAIL as in the loop.
OTA = """* OTA, OUTPUT HELD AT VG
VOIN ovin 0 {{vdd}}
VOREF oref 0 {{vref}}
ROREF oref oinp 10k
VOINN oinn 0 {{vref}}
VOOUT oout 0 1.1
IOTAIL otail 0 1u
IOBIAS ovin oibias 100n
ROBIAS ovin oibias 200meg
XOTA oinp oinn oout otail oibias ovin 0 kaylo_ota
"""

# The code walks a dc sweep; each trim bit is VIN or 0 as the fixture drives it.
DIVIDER = """* DIVIDER, ALL CODES
VDIN dvin 0 {{vdd}}
VDOUT dvout 0 {vset}
VDCODE dcode 0 {code}
XDDIV dvout dfb dt0 dt1 dt2 dt3 dt4 dvin 0 kaylo_divider
{divider_trim}
"""

BALANCE_DECK = """KAYLO model block runs
{cells}
{buffer}
{ota}
{control}
.end
"""

DIVIDER_DECK = """KAYLO model divider runs
{cells}
{divider}
{control}
.end
"""

MISMATCH_DECK = """KAYLO model mismatch runs
{cells}
{ota}
{divider}
{control}
.end
"""


def trim_sources(prefix, supply, code_node=None, code=None):
    """Trim bit sources from a fixed code or from the voltage of a code node."""
    lines = []
    for bit in range(5):
        if code_node is None:
            level = (int(code) >> bit) & 1
            lines.append(f"B{prefix}T{bit} {prefix}t{bit} 0 V = v({supply}) * {level}")
        else:
            step = 2**bit
            value = f"floor(v({code_node})/{step} + 0.5/{step}) - 2*floor(v({code_node})/{2 * step} + 0.5/{2 * step})"
            lines.append(f"B{prefix}T{bit} {prefix}t{bit} 0 V = v({supply}) * ({value})")
    return "\n".join(lines)


OTA_VECTORS = "v(oinn) v(oinp) i(voout) v(otail) @n.xota.xmt.nsg13_hv_nmos[ids]"


def ota_sweep_lines(name, vref, step=None):
    return [
        f"dc VOINN {vref + SWEEP_LOW_V:.6f} {vref + SWEEP_HIGH_V:.6f} {step or SWEEP_STEP_V:g}",
        "let x = v(oinn) - v(oinp)",
        "let isink = -i(voout)",
        "let vtail = v(otail)",
        "let ifix = @n.xota.xmt.nsg13_hv_nmos[ids]",
        f"wrdata {name}.txt x isink vtail ifix",
    ]


LOAD_DECADES = (0, 2, 3)  # 10 uA, 1 mA and 10 mA
PATH_STEP = 0.25
PATH_POSITIONS = (0, 3, 4, 6)  # decades 0 to 3, back to 2, then the supply to the line supply
PATH_ROWS = {decade: round(decade / PATH_STEP) for decade in LOAD_DECADES}
LINE_ROW = round(PATH_POSITIONS[-1] / PATH_STEP)


def path_pwl(values):
    return ", ".join(f"{position}, {value:g}" for position, value in zip(PATH_POSITIONS, values))


def buffer_lines(name, vin_v):
    """Walk the path and keep VG and I(ADAPT) of each load and of the line point for the OTA runs."""
    lines = [
        f"dc VBPATH 0 {PATH_POSITIONS[-1]} {PATH_STEP}",
        "let vg = v(bvg)",
        "let ivg = i(ebservo)",
        "let iadapt = -i(bbadapt)",
        "let vout_held = v(bvout)",
        "let vin = v(bvin)",
        f"wrdata {name}.txt vg ivg iadapt vout_held vin",
    ]
    # shell variables outlive the plot of this sweep
    for label, row in [(decade, row) for decade, row in PATH_ROWS.items()] + [("line", LINE_ROW)]:
        lines += [f"let picked = vg[{row}]", f"set vg_{label} = $&picked"]
        lines += [f"let picked = iadapt[{row}]", f"set iadapt_{label} = $&picked"]
    return lines


def by_temperature(values):
    """A B-source expression that takes values[index] at the temperature VBTEMP counts."""
    return f"(v(btemp) < 0.5 ? {values[0]} : v(btemp) < 1.5 ? {values[1]} : {values[2]})"


def tail_expression(tails):
    """ADAPT voltage by temperature index and load decade; tails maps (index, place) to volts."""
    def table(index):
        points = ", ".join(f"{decade}, {tails[index, place]:.6f}" for place, decade in enumerate(LOAD_DECADES))
        return f"pwl(v(bdecade), {points})"

    return by_temperature([table(index) for index in range(len(model.TEMPS_C))])


def ota_at(decade):
    return [f"alter VOOUT dc = $vg_{decade}", f"alter IOTAIL dc = $iadapt_{decade}"]


def line_supply(vin_v):
    middle = sum(model.VIN_RANGE_V) / 2
    return vin_v + (LINE_STEP_V if vin_v < middle else -LINE_STEP_V)


def balance_control(vin_v, vref_v):
    """Control lines for one pass of the block runs at every temperature."""
    lines = [".control", TRANSIENT_OP, "set wr_singlescale", "set wr_vecnames", f"save all {OTA_VECTORS}"]
    for index, temp in enumerate(model.TEMPS_C):
        lines += [f"option temp = {temp}", f"alter VBTEMP dc = {index}", f"alter VOIN dc = {vin_v:g}"]
        lines += buffer_lines(f"buffer_{index}", vin_v)
        for place, decade in enumerate(LOAD_DECADES):
            lines += ota_at(decade) + ota_sweep_lines(f"ota_{index}_{place}", vref_v)
        lines += [f"alter VOIN dc = {line_supply(vin_v):g}"] + ota_at("line")
        lines += ota_sweep_lines(f"line_ota_{index}", vref_v)
    return lines + [".endc", ""]


def divider_control():
    """Every tap ratio, and the string current at the code, at each temperature."""
    lines = [".control", TRANSIENT_OP, "set wr_singlescale", "set wr_vecnames"]
    for index, temp in enumerate(model.TEMPS_C):
        lines += [
            f"option temp = {temp}",
            f"dc VDCODE 0 {divider.CODES - 1} 1",
            "let ratio = v(dfb) / v(dvout)",
            "let current = -i(vdout)",
            f"wrdata divider_{index}.txt ratio current",
        ]
    return lines + [".endc", ""]


# NOISE AND LOOP GAIN AT 1 MA
NOISE_DECK = """KAYLO model noise and loop gain blocks
{cells}
* OTA, OUTPUT HELD AT VG; AC ON FB GIVES GM
VOIN ovin 0 {{vdd}}
VOREF oref 0 {{vref}}
ROREF oref oinp 10k
VOINN oinn 0 {{vref + {x:.9f}}} ac 1
VOOUT oout 0 {vg:.7f}
IOTAIL otail 0 {iadapt:.6e} ac 0
IOBIAS ovin oibias 100n
ROBIAS ovin oibias 200meg
XOTA oinp oinn oout otail oibias ovin 0 kaylo_ota

* OTA FOR .NOISE
* The inductor holds OUT at VG for the operating point only, so the output can move in .noise.
VNIN nvin 0 {{vdd}}
VNREF nref 0 {{vref}}
RNREF nref ninp 10k
VNINN ninn 0 {{vref + {x:.9f}}} ac 1
VNOUT nhold 0 {vg:.7f}
LNOUT nhold nout 1e6
RNLOAD nout 0 1meg
INTAIL ntail 0 {iadapt:.6e}
INBIAS nvin nibias 100n
RNBIAS nvin nibias 200meg
XOTAN ninp ninn nout ntail nibias nvin 0 kaylo_ota

* BUFFER DRIVEN BY A CURRENT AT VG
* VG carries the balance's sink current, with AC on it for the current gain and the ABL's
* answer at ADAPT, then on VOUT for the output admittance, 1 uF and 10 mOhm as the fixture has.
VAIN avin 0 {{vdd}}
IASINK avg 0 {ivg:.6e} ac 1
VAOUT avout 0 {vset} ac 0
CAOUT avout aesr 1u
RAESR aesr 0 10m
VAADAPT aadapt 0 {tail:.6f}
IABIAS avin aibias 100n
RABIAS avin aibias 200meg
XABIAS aibias aibias 0 0 sg13_hv_nmos w=8u l=4u ng=2
XBUFA avg avout avin 0 kaylo_buffer
XABLA avg aadapt asense acasc abiasp avout aibias avin 0 kaylo_abl
XLIMA avg asense acasc abiasp aibias avin 0 kaylo_ilim

* DIVIDER AT THE CODE
VDIN dvin 0 {{vdd}}
VDOUT dvout 0 {vset} ac 1
XDDIV dvout dfb dt0 dt1 dt2 dt3 dt4 dvin 0 kaylo_divider
{divider_trim}

.control
{transient_op}
set wr_singlescale
set wr_vecnames
option temp = {temp}
op
let vg_held = v(avg)
print vg_held > noise_op.txt
* The noise plots come first, so the spectra are noise1 and noise3.
noise v(nout) VNINN {sweep}
setplot noise1
wrdata noise_ota.txt inoise_spectrum
noise v(dfb) VDOUT {sweep}
setplot noise3
wrdata noise_divider.txt onoise_spectrum
ac {sweep}
let gm = i(voout)
let ai = i(vaout)
let abl = -i(vaadapt)
let beta = v(dfb)
wrdata noise_ac.txt gm ai abl beta
* second run: AC on VOUT for the admittance and on the tail for the OTA's tail gain
alter @IASINK[acmag] = 0
alter @VOINN[acmag] = 0
alter @VAOUT[acmag] = 1
alter @IOTAIL[acmag] = 1
ac {sweep}
let y = -i(vaout)
let tail_gain = -i(voout)
wrdata noise_y.txt y tail_gain
.endc
.end
"""

# REGULATOR
REGULATOR_DECK = """KAYLO regulator against the model
.include {header}
.include {netlist}
.include {root}/cells/kaylo_divider.sp
.include {root}/cells/kaylo_core.sp
.include {root}/cells/kaylo.sp
.include {root}/benches/fixture.inc

VSUP vin 0 {{vdd}}
XDUT vin vout 0 vref ibias trim0 trim1 trim2 trim3 trim4 kaylo
.param load_decade = 0
.include {root}/benches/load.inc

.control
{transient_op}
{code_lines}
set wr_singlescale
set wr_vecnames
dc VLOAD 0 3 1
let fb_error = v(xdut.fb) - v(vref)
let vg = v(xdut.vg)
let tail = v(xdut.tail)
wrdata regulator.txt v(vout) fb_error vg tail
alter VLOAD dc = 2
op
let vout_op = v(vout)
print vout_op > regulator_op.txt
alter VREF_SRC ac = 1
noise v(vout) VREF_SRC {sweep}
setplot noise2
print onoise_total > regulator_noise_total.txt
setplot noise1
wrdata regulator_noise.txt onoise_spectrum
.endc
.end
"""
REGULATOR_LOAD_ROWS = (0, 2, 3)  # sweep points of 10 uA, 1 mA and 10 mA
LOAD_LABELS = {10e-6: "10ua", 1e-3: "1ma", 10e-3: "10ma"}


# RUNS
def simulate(folder, name, deck_text):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode}, see {log}")
    try:
        measure.check_operating_points(log, deck)
    except measure.MeasureError as error:
        raise SimulationError(str(error)) from None
    check_log(log)


def check_log(log):
    """ngspice exits 0 after an error in the control block, so the log is read for one."""
    with open(log, errors="replace") as handle:
        for line in handle:
            if LOG_ERROR.search(line):
                raise SimulationError(f"{log}: {line.strip()}")


def cells_text(header, netlist):
    return CELLS.format(header=header, netlist=netlist, root=ROOT)


def run_divider(folder, header, netlist, code):
    vset = divider.vout(code)
    deck = DIVIDER_DECK.format(
        cells=cells_text(header, netlist),
        divider=DIVIDER.format(vset=vset, code=code, divider_trim=trim_sources("d", "dvin", code_node="dcode")),
        control="\n".join(divider_control()),
    )
    simulate(folder, "divider", deck)
    result = {}
    for index in range(len(model.TEMPS_C)):
        table = read_table(folder / f"divider_{index}.txt", ("v-sweep", "ratio", "current"))
        if len(table["ratio"]) != divider.CODES or np.any(np.abs(table["v-sweep"] - np.arange(divider.CODES)) > 1e-9):
            raise SimulationError(f"divider_{index}.txt does not hold codes 0 to {divider.CODES - 1} in order")
        current = float(table["current"][code])
        if not 0.0 < current < 1e-4:
            raise SimulationError(f"divider_{index}.txt: the string draws {current:.4g} A")
        result[index] = {"ratios": [float(ratio) for ratio in table["ratio"]], "current_a": current}
    return result


def run_balance(folder, name, header, netlist, code, vin_v, vref_v, tails, dividers):
    vset = divider.vout(code)
    currents = [f"{dividers[index]['current_a']:.6e}" for index in range(len(model.TEMPS_C))]
    deck = BALANCE_DECK.format(
        cells=cells_text(header, netlist),
        buffer=BUFFER.format(
            vset=vset, servo_gain=SERVO_GAIN, tails=tail_expression(tails), divider_current=by_temperature(currents),
            supply=path_pwl((vin_v, vin_v, vin_v, line_supply(vin_v))), decade=path_pwl((0, 3, 2, 2)),
        ),
        ota=OTA.format(),
        control="\n".join(balance_control(vin_v, vref_v)),
    )
    simulate(folder, name, deck)
    return read_balance(folder, vin_v, dividers)


# READING
def read_table(path, names):
    try:
        table = measure.read_wrdata(path)
    except (OSError, measure.MeasureError) as error:
        raise SimulationError(str(error)) from None
    missing = [name for name in names if name not in table]
    if missing:
        raise SimulationError(f"{path}: no column {', '.join(missing)}")
    return table


def read_values(path, names):
    try:
        return {name: measure.read_printed(path, name) for name in names}
    except (OSError, measure.MeasureError) as error:
        raise SimulationError(str(error)) from None


def crossing(x, current, target):
    """Where current passes target along x, by linear interpolation; exactly one crossing allowed."""
    x = np.asarray(x, dtype=float)
    difference = np.asarray(current, dtype=float) - target
    if len(x) < 2 or np.any(np.diff(x) <= 0.0):
        raise SimulationError("the sweep is not rising in x")
    sides = np.sign(difference)
    changes = np.nonzero(sides[:-1] * sides[1:] <= 0.0)[0]
    changes = [index for index in changes if not (sides[index] == 0.0 and index > 0 and sides[index - 1] == 0.0)]
    if len(changes) != 1:
        raise SimulationError(f"the current passes {target:.4g} A {len(changes)} times in the sweep, not once")
    index = changes[0]
    if difference[index] == difference[index + 1]:
        return index, 0.0, float(x[index])
    share = difference[index] / (difference[index] - difference[index + 1])
    return index, share, float(x[index] + share * (x[index + 1] - x[index]))


def at_crossing(values, index, share):
    values = np.asarray(values, dtype=float)
    return float(values[index] + share * (values[index + 1] - values[index]))


def ota_balance(path, ivg_a):
    """Offset at zero output current, and the input, TAIL and If where the OTA sinks ivg."""
    table = read_table(path, ("x", "isink", "vtail", "ifix"))
    x = table["x"]
    _, _, vos = crossing(x, table["isink"], 0.0)
    index, share, x_load = crossing(x, table["isink"], ivg_a)
    return {
        "vos_v": vos,
        "x_v": x_load,
        "tail_v": at_crossing(table["vtail"], index, share),
        "if_a": at_crossing(table["ifix"], index, share),
    }


def slope_factor(vos_v, x_v, ivg_a, it_a, temp_c):
    """n that puts the equation of Vid through the OTA's own transfer at this load."""
    unit = model.vid(ivg_a, it_a, 1.0, temp_c)
    needed = vos_v - x_v
    if unit == 0.0 or needed / unit <= 0.0:
        raise SimulationError(f"the OTA needs {needed * 1e3:.4g} mV to sink {ivg_a:.4g} A, against the sign of the pair")
    return needed / unit


def buffer_rows(path, vin_v):
    """VG, I(VG) and I(ADAPT) of the buffer run at each load, and at the line point last."""
    table = read_table(path, ("v-sweep", "vg", "ivg", "iadapt", "vout_held", "vin"))
    wanted = [(PATH_ROWS[decade], decade, vin_v) for decade in LOAD_DECADES] + [(LINE_ROW, PATH_POSITIONS[-1], line_supply(vin_v))]
    rows = []
    for row, position, supply in wanted:
        if row >= len(table["v-sweep"]) or abs(table["v-sweep"][row] - position) > PATH_STEP / 10:
            raise SimulationError(f"{path} has no point at path position {position}")
        if abs(table["vin"][row] - supply) > 1e-6:
            raise SimulationError(f"{path} is at {table['vin'][row]:.4g} V where {supply:.4g} V was meant")
        rows.append({name: float(table[name][row]) for name in ("vg", "ivg", "iadapt", "vout_held")})
    return rows


def load_point(buffer, ota_path, temp_c):
    ota = ota_balance(ota_path, buffer["ivg"])
    it = ota["if_a"] + buffer["iadapt"]
    return {
        "vg_v": buffer["vg"],
        "ivg_a": buffer["ivg"],
        "iadapt_a": buffer["iadapt"],
        "it_a": it,
        "tail_v": ota["tail_v"],
        "vos_v": ota["vos_v"],
        "x_v": ota["x_v"],
        "n": slope_factor(ota["vos_v"], ota["x_v"], buffer["ivg"], it, temp_c),
    }


def read_balance(folder, vin_v, dividers):
    """Every block result of one pass, by temperature index."""
    result = {}
    for index, temp in enumerate(model.TEMPS_C):
        *buffers, line_buffer = buffer_rows(folder / f"buffer_{index}.txt", vin_v)
        points = [
            load_point(buffer, folder / f"ota_{index}_{place}.txt", temp)
            for place, buffer in enumerate(buffers)
        ]
        line = load_point(line_buffer, folder / f"line_ota_{index}.txt", temp)
        trim_point = points[model.LOADS_A.index(TRIM_LOAD_A)]
        result[index] = {
            "points": points,
            "line": line,
            "line_v_per_v": (line["x_v"] - trim_point["x_v"]) / (line_supply(vin_v) - vin_v),
            "ratios": dividers[index]["ratios"],
        }
    return result


def tails_of(balance):
    return {
        (index, place): point["tail_v"]
        for index, entry in balance.items()
        for place, point in enumerate(entry["points"])
    }


# NOISE
def run_noise(folder, header, netlist, code, temp_c, point):
    vset = divider.vout(code)
    deck = NOISE_DECK.format(
        cells=cells_text(header, netlist),
        x=point["x_v"],
        vg=point["vg_v"],
        iadapt=point["iadapt_a"],
        ivg=point["ivg_a"],
        vset=vset,
        tail=point["tail_v"],
        divider_trim=trim_sources("d", "dvin", code=code),
        transient_op=TRANSIENT_OP,
        temp=temp_c,
        sweep=NOISE_SWEEP,
    )
    simulate(folder, "noise", deck)
    return read_noise(folder, temp_c)


def read_noise(folder, temp_c):
    ac = read_table(folder / "noise_ac.txt", ("frequency", "gm", "ai", "abl", "beta"))
    admittance = read_table(folder / "noise_y.txt", ("frequency", "y", "tail_gain"))
    ota = read_table(folder / "noise_ota.txt", ("frequency", "inoise_spectrum"))
    div = read_table(folder / "noise_divider.txt", ("frequency", "onoise_spectrum"))
    freq = np.real(ac["frequency"])
    for name, table in (("noise_y", admittance), ("noise_ota", ota), ("noise_divider", div)):
        other = np.real(table["frequency"])
        if other.shape != freq.shape or not np.allclose(other, freq, rtol=1e-9):
            raise SimulationError(f"{name}.txt is not on the frequencies of noise_ac.txt")
    for name, table in (("gm", ac), ("ai", ac), ("abl", ac), ("beta", ac), ("y", admittance), ("tail_gain", admittance)):
        if not np.iscomplexobj(table[name]):
            raise SimulationError(f"{name} is not complex")
        if table[name][0].real <= 0.0:
            raise SimulationError(f"{name} has the wrong sign at the first frequency")
    return model.Noise(
        temp_c=temp_c,
        frequencies_hz=tuple(float(value) for value in freq),
        ota_v=tuple(float(value) for value in np.real(ota["inoise_spectrum"])),
        divider_v=tuple(float(value) for value in np.real(div["onoise_spectrum"])),
        gm_s=tuple(complex(value) for value in ac["gm"]),
        current_gain=tuple(complex(value) for value in ac["ai"]),
        output_admittance_s=tuple(complex(value) for value in admittance["y"]),
        feedback=tuple(complex(value) for value in ac["beta"]),
        tail_gain=tuple(complex(value) for value in admittance["tail_gain"]),
        adaptive_gain=tuple(complex(value) for value in ac["abl"]),
    )


# MISMATCH
def mismatch_control(name, temp_c, vref_v, point):
    lines = [".control", TRANSIENT_OP, "set wr_singlescale", "set wr_vecnames", f"save all {OTA_VECTORS}"]
    lines += [f"option temp = {temp_c}", f"alter VOOUT dc = {point['vg_v']:.7f}", f"alter IOTAIL dc = {point['iadapt_a']:.6e}"]
    lines += ota_sweep_lines(f"{name}_ota", vref_v, MISMATCH_SWEEP_STEP_V)
    lines += ["op", "let ratio = v(dfb) / v(dvout)", f"print ratio > {name}_divider.txt"]
    return lines + [".endc", ""]


def run_mismatch(folder, header_text, netlist, code, vref_v, point):
    """Offset and tap ratio of MISMATCH_RUNS draws, each its own ngspice run on its own seed."""
    control = "\n".join(mismatch_control("mismatch", MISMATCH_TEMP_C, vref_v, point))
    offsets, ratios = [], []
    for seed in range(1, MISMATCH_RUNS + 1):
        header = folder / "mismatch_header.spice"
        header.write_text(mismatch_header(header_text, seed))
        simulate(folder, "mismatch", mismatch_deck(header, netlist, code, control))
        table = read_table(folder / "mismatch_ota.txt", ("x", "isink"))
        offsets.append(crossing(table["x"], table["isink"], 0.0)[2])
        ratios.append(read_values(folder / "mismatch_divider.txt", ("ratio",))["ratio"])
    with open(folder / "mismatch_draws.csv", "w") as handle:
        handle.write("seed,vos_v,ratio\n")
        for seed, (offset, ratio) in enumerate(zip(offsets, ratios), start=1):
            handle.write(f"{seed},{offset:.7e},{ratio:.9f}\n")
    return offsets, ratios


def mismatch_deck(header, netlist, code, control):
    vset = divider.vout(code)
    return MISMATCH_DECK.format(
        cells=cells_text(header, netlist),
        ota=OTA.format(),
        divider=DIVIDER.format(vset=vset, code=code, divider_trim=trim_sources("d", "dvin", code=code)),
        control=control,
    )


def spread(offsets, ratios):
    if len(offsets) < 2 or len(offsets) != len(ratios):
        raise SimulationError("too few mismatch runs for a spread")
    ratios = np.asarray(ratios)
    return float(np.std(offsets, ddof=1)), float(np.std(ratios, ddof=1) / np.mean(ratios))


# REGULATOR
def run_regulator(folder, header, netlist, code):
    code_lines = "" if code == divider.CODE_NOMINAL else f"alterparam code = {code}\nreset"
    deck = REGULATOR_DECK.format(
        header=header, netlist=netlist, root=ROOT, transient_op=TRANSIENT_OP, code_lines=code_lines, sweep=NOISE_SWEEP
    )
    simulate(folder, "regulator", deck)
    return read_regulator(folder)


def read_regulator(folder):
    table = read_table(folder / "regulator.txt", ("v(vout)", "fb_error", "vg", "tail"))
    if len(table["v(vout)"]) != 4:
        raise SimulationError(f"regulator.txt holds {len(table['v(vout)'])} loads, not 4")
    loads = {
        load: {name: float(table[name][row]) for name in ("v(vout)", "fb_error", "vg", "tail")}
        for load, row in zip(model.LOADS_A, REGULATOR_LOAD_ROWS)
    }
    noise = read_table(folder / "regulator_noise.txt", ("frequency", "onoise_spectrum"))
    try:
        density = np.real(noise["onoise_spectrum"])
        total = measure.integrated_noise(np.real(noise["frequency"]), density, *model.NOISE_BAND_HZ)
        measure.check_agreement(total, measure.read_printed(folder / "regulator_noise_total.txt", "onoise_total"), NOISE_AGREEMENT)
        measure.check_regulating(measure.read_printed(folder / "regulator_op.txt", "vout_op"), divider.VOUT_NOMINAL_V, 0.036)
    except (OSError, measure.MeasureError) as error:
        raise SimulationError(str(error)) from None
    return loads, total


# MODEL
def build_blocks(corner, vref_v, vin_v, balance, noise, vos_sigma, ratio_sigma):
    temperatures = []
    for index, temp in enumerate(model.TEMPS_C):
        entry = balance[index]
        loads = tuple(
            model.LoadPoint(
                load_a=load, vg_v=point["vg_v"], tail_v=point["tail_v"], ivg_a=point["ivg_a"],
                it_a=point["it_a"], vos_v=point["vos_v"], n=point["n"],
            )
            for load, point in zip(model.LOADS_A, entry["points"])
        )
        temperatures.append(model.Temperature(
            temp_c=temp, vin_v=vin_v, loads=loads, line_v_per_v=entry["line_v_per_v"], ratios=tuple(entry["ratios"]),
        ))
    return model.Blocks(
        corner=corner, vref_v=vref_v, temperatures=tuple(temperatures),
        vos_sigma_v=vos_sigma, ratio_sigma=ratio_sigma, noise=noise,
    )


def corner_temperature(temp_c):
    for temp in model.TEMPS_C:
        if math.isclose(temp, temp_c, abs_tol=1e-9):
            return temp
    raise SimulationError(f"the corner's {temp_c} C is not one of the model's temperatures {model.TEMPS_C}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model of KAYLO from block runs, against the regulator.")
    parser.add_argument("--code", type=int, default=divider.CODE_NOMINAL, help="trim code of the regulator run")
    args = parser.parse_args(argv)

    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vin_v = float(os.environ["SIGNOFF_VDD"])
        vref_v = float(os.environ["SIGNOFF_VREF"])
        temp_c = corner_temperature(float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError, SimulationError) as error:
        print(f"model_bench: no corner to run ({error})", file=sys.stderr)
        return 1
    if not 0 <= args.code < divider.CODES:
        print(f"model_bench: code {args.code} is outside 0 to {divider.CODES - 1}", file=sys.stderr)
        return 1
    code = args.code

    try:
        dividers = run_divider(folder, header, netlist, code)
        guess = {(index, place): TAIL_GUESS_V for index in range(len(model.TEMPS_C)) for place in range(len(model.LOADS_A))}
        first = run_balance(folder, "blocks_1", header, netlist, code, vin_v, vref_v, guess, dividers)
        tails = tails_of(first)
        balance = run_balance(folder, "blocks_2", header, netlist, code, vin_v, vref_v, tails, dividers)
        moved = max(abs(tails[key] - value) for key, value in tails_of(balance).items())
        if moved > TAIL_AGREEMENT_V:
            raise SimulationError(f"TAIL moved {moved * 1e3:.3g} mV between the two passes of the block runs")

        temp_index = model.TEMPS_C.index(temp_c)
        trim_point = balance[temp_index]["points"][model.LOADS_A.index(TRIM_LOAD_A)]
        noise = run_noise(folder, header, netlist, code, temp_c, trim_point)
        mismatch_point = balance[model.TEMPS_C.index(MISMATCH_TEMP_C)]["points"][model.LOADS_A.index(TRIM_LOAD_A)]
        offsets, ratios = run_mismatch(folder, header.read_text(), netlist, code, vref_v, mismatch_point)
        vos_sigma, ratio_sigma = spread(offsets, ratios)

        blocks = build_blocks(corner, vref_v, vin_v, balance, noise, vos_sigma, ratio_sigma)
        model.write_blocks(blocks, folder / "model_blocks.json")
        blocks = model.read_blocks(folder / "model_blocks.json")
        regulator, noise_tran = run_regulator(folder, header, netlist, code)
        noise_model = model.noise_uvrms(blocks)
        lot = trim_yield.run(blocks, folder / "yield", YIELD_DIES, YIELD_SEED)
    except (SimulationError, model.ModelError, trim_yield.YieldError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    # REPORT
    errors = []
    for load in model.LOADS_A:
        predicted = model.vout(blocks, code, vin_v, temp_c, load)
        simulated = regulator[load]["v(vout)"]
        point = blocks.temperatures[temp_index].loads[model.LOADS_A.index(load)]
        label = LOAD_LABELS[load]
        print(f"at {load * 1e3:g} mA the blocks give VG {point.vg_v:.5f} V, TAIL {point.tail_v:.5f} V, "
              f"Vos {point.vos_v * 1e3:.4f} mV, Vid {model.vid(point.ivg_a, point.it_a, point.n, temp_c) * 1e3:.4f} mV "
              f"(I(VG) {point.ivg_a * 1e6:.4g} uA, It {point.it_a * 1e6:.4g} uA, n {point.n:.4f}); the regulator has "
              f"VG {regulator[load]['vg']:.5f} V, TAIL {regulator[load]['tail']:.5f} V, "
              f"V(FB) - V(VREF) {regulator[load]['fb_error'] * 1e3:.4f} mV")
        print(f"vout_model_{label}_v = {predicted:.6f}")
        print(f"vout_tran_{label}_v = {simulated:.6f}")
        errors.append(abs(predicted - simulated))
    print(f"code {code}, {corner}, {vin_v:g} V, {temp_c:g} C; offset sigma {vos_sigma * 1e3:.3f} mV and tap ratio "
          f"sigma {ratio_sigma * 1e2:.4f} % from {MISMATCH_RUNS} seeded block runs at {MISMATCH_TEMP_C:g} C")
    print("Both noise figures are estimates from .noise, 10 Hz to 100 kHz at 1 mA: the model's from the "
          "OTA and divider densities through the closed loop, the transistors' from the regulator.")
    print(f"noise_model_uvrms = {noise_model:.4g}")
    print(f"noise_tran_uvrms = {1e6 * noise_tran:.4g}")
    print(f"match_mv = {1e3 * max(errors):.4g}")

    # TRIM YIELD
    print(f"trim yield of {YIELD_DIES} model dies, seed {YIELD_SEED}, trimmed by kaylo/trim.py and judged over "
          "1.5, 1.8 and 2.0 V, -20, 27 and 85 C and the three loads")
    print("\n".join(trim_yield.describe(lot)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
