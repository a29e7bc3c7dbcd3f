import dataclasses
import json
import math

import numpy as np

from kaylo import divider, measure

LOADS_A = (10e-6, 1e-3, 10e-3)
TEMPS_C = (-20.0, 27.0, 85.0)
VIN_RANGE_V = (1.5, 2.0)

GAIN = 11.2  # (gamma / beta) (K + alpha) / (1 + K) of the CRCM-OTA
NOISE_BAND_HZ = (10.0, 100e3)
BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
KELVIN = 273.15


class ModelError(ValueError):
    """A block result is missing, garbled or out of range."""


# BLOCK RESULTS
@dataclasses.dataclass(frozen=True)
class LoadPoint:
    load_a: float
    vg_v: float  # closed-loop VG
    tail_v: float  # closed-loop TAIL
    ivg_a: float  # I(Mb) + I(RG), sunk by the OTA from VG
    it_a: float  # If + I(ADAPT)
    vos_v: float  # V(FB) - V(VREF) at zero output current
    n: float


@dataclasses.dataclass(frozen=True)
class Temperature:
    temp_c: float
    vin_v: float
    loads: tuple
    line_v_per_v: float  # change of V(FB) - V(VREF) per volt of VIN
    ratios: tuple  # V(FB) / V(VOUT), code 0 to 31


@dataclasses.dataclass(frozen=True)
class Noise:
    temp_c: float
    frequencies_hz: tuple
    ota_v: tuple  # OTA input-referred density, V/sqrt(Hz)
    divider_v: tuple  # divider density at FB with VOUT quiet
    gm_s: tuple  # OTA: current sunk from VG per volt of V(VREF) - V(FB), complex
    current_gain: tuple  # buffer: Mp current per ampere sunk from VG, complex
    output_admittance_s: tuple  # VOUT node with the 1 uF, VG driven by a current, complex
    feedback: tuple  # divider: V(FB) / V(VOUT) with CFF, complex
    tail_gain: tuple  # OTA: current sunk from VG per ampere more tail, complex
    adaptive_gain: tuple  # ABL: I(ADAPT) per ampere sunk from VG, complex


@dataclasses.dataclass(frozen=True)
class Blocks:
    corner: str
    vref_v: float
    temperatures: tuple
    vos_sigma_v: float
    ratio_sigma: float
    noise: Noise


# EQUATIONS
def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + KELVIN)


def vid(ivg_a, it_a, n, temp_c):
    """Input the pair needs to sink ivg from VG: Vid = 2 n Vt atanh(ivg / (11.2 It))."""
    _check_number("ivg_a", ivg_a)
    _check_positive("it_a", it_a)
    _check_positive("n", n)
    _check_number("temp_c", temp_c)
    if temp_c <= -KELVIN:
        raise ModelError(f"temperature {temp_c} C is below absolute zero")
    share = ivg_a / (GAIN * it_a)
    if not abs(share) < 1.0:
        raise ModelError(f"the OTA cannot sink {ivg_a:.4g} A on a {it_a:.4g} A tail")
    return 2.0 * n * thermal_voltage(temp_c) * math.atanh(share)


def vout(blocks, code, vin_v, temp_c, load_a, vos_shift_v=0.0, ratio_scale=1.0):
    """VOUT = (VREF + Vos - Vid + line (VIN - VIN of the block runs)) / ratio(code).

    Vid is subtracted because the pair sinks current from VG only with FB below VREF.
    """
    temperature = _temperature(blocks, temp_c)
    point = _load_point(temperature, load_a)
    _check_number("vin_v", vin_v)
    if not VIN_RANGE_V[0] <= vin_v <= VIN_RANGE_V[1]:
        raise ModelError(f"VIN {vin_v} V is outside {VIN_RANGE_V[0]} to {VIN_RANGE_V[1]} V")
    if code != int(code) or not 0 <= code < divider.CODES:
        raise ModelError(f"trim code {code} is outside 0 to {divider.CODES - 1}")
    _check_number("vos_shift_v", vos_shift_v)
    _check_positive("ratio_scale", ratio_scale)

    input_error = point.vos_v + vos_shift_v - vid(point.ivg_a, point.it_a, point.n, temp_c)
    line = temperature.line_v_per_v * (vin_v - temperature.vin_v)
    return (blocks.vref_v + input_error + line) / (temperature.ratios[int(code)] * ratio_scale)


def forward_gain(noise):
    """A = Gm Ai / (Y (1 - Gt H)), from V(VREF) - V(FB) to VOUT.

    The adaptive loop returns Gt H of the sink current through the tail, in parallel with the OTA.
    """
    adaptive = np.asarray(noise.tail_gain) * np.asarray(noise.adaptive_gain)
    return np.asarray(noise.gm_s) * np.asarray(noise.current_gain) / (np.asarray(noise.output_admittance_s) * (1.0 - adaptive))


def noise_density(blocks):
    """Output noise density at 1 mA: the OTA and divider densities through A / (1 + beta A),
    with beta the divider and CFF."""
    noise = blocks.noise
    freq = np.asarray(noise.frequencies_hz, dtype=float)
    forward = forward_gain(noise)
    closed = forward / (1.0 + np.asarray(noise.feedback) * forward)
    density = np.hypot(np.asarray(noise.ota_v), np.asarray(noise.divider_v)) * np.abs(closed)
    return freq, density


def noise_uvrms(blocks):
    freq, density = noise_density(blocks)
    try:
        return 1e6 * measure.integrated_noise(freq, density, *NOISE_BAND_HZ)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def loop_gain(blocks):
    """beta A of the noise point, for a look at the crossover."""
    noise = blocks.noise
    return np.asarray(noise.frequencies_hz), np.asarray(noise.feedback) * forward_gain(noise)


def _temperature(blocks, temp_c):
    for temperature in blocks.temperatures:
        if temperature.temp_c == temp_c:
            return temperature
    raise ModelError(f"{temp_c} C is not one of {TEMPS_C}")


def _load_point(temperature, load_a):
    for point in temperature.loads:
        if point.load_a == load_a:
            return point
    raise ModelError(f"{load_a} A is not one of {LOADS_A}")


def _check_number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} is {value!r}, not a number")


def _check_positive(name, value):
    _check_number(name, value)
    if value <= 0.0:
        raise ModelError(f"{name} is {value}, not positive")


# FILE
COMPLEX_NOISE_KEYS = ("gm_s", "current_gain", "output_admittance_s", "feedback", "tail_gain", "adaptive_gain")


def write_blocks(blocks, path):
    data = dataclasses.asdict(blocks)
    noise = data["noise"]
    for key in COMPLEX_NOISE_KEYS:
        noise[key] = [[value.real, value.imag] for value in noise[key]]
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1)
        handle.write("\n")


def read_blocks(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not JSON ({error})") from None

    try:
        blocks = _blocks(data)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None
    return blocks


def _field(data, key, where):
    if not isinstance(data, dict):
        raise ModelError(f"{where} is not a table")
    if key not in data:
        raise ModelError(f"{where} has no {key}")
    return data[key]


def _number(data, key, where, positive=False):
    value = _field(data, key, where)
    check = _check_positive if positive else _check_number
    check(f"{where}.{key}", value)
    return float(value)


def _numbers(data, key, where, count=None):
    values = _field(data, key, where)
    if not isinstance(values, list) or not values:
        raise ModelError(f"{where}.{key} is not a list of numbers")
    if count is not None and len(values) != count:
        raise ModelError(f"{where}.{key} holds {len(values)} values, not {count}")
    for index, value in enumerate(values):
        _check_number(f"{where}.{key}[{index}]", value)
    return tuple(float(value) for value in values)


def _complexes(data, key, where, count):
    values = _field(data, key, where)
    if not isinstance(values, list) or len(values) != count:
        raise ModelError(f"{where}.{key} does not hold {count} values")
    result = []
    for index, pair in enumerate(values):
        if not isinstance(pair, list) or len(pair) != 2:
            raise ModelError(f"{where}.{key}[{index}] is not a real and imaginary pair")
        for part in pair:
            _check_number(f"{where}.{key}[{index}]", part)
        result.append(complex(pair[0], pair[1]))
    return tuple(result)


def _load(data, where, load_a):
    point = LoadPoint(
        load_a=_number(data, "load_a", where),
        vg_v=_number(data, "vg_v", where, positive=True),
        tail_v=_number(data, "tail_v", where, positive=True),
        ivg_a=_number(data, "ivg_a", where),
        it_a=_number(data, "it_a", where, positive=True),
        vos_v=_number(data, "vos_v", where),
        n=_number(data, "n", where, positive=True),
    )
    if point.load_a != load_a:
        raise ModelError(f"{where} is at {point.load_a} A, not {load_a} A")
    if not abs(point.ivg_a) < GAIN * point.it_a:
        raise ModelError(f"{where}: ivg_a is beyond what the tail can sink")
    return point


def _temperature_entry(data, where, temp_c):
    loads = _field(data, "loads", where)
    if not isinstance(loads, list) or len(loads) != len(LOADS_A):
        raise ModelError(f"{where}.loads does not hold {len(LOADS_A)} loads")
    temperature = Temperature(
        temp_c=_number(data, "temp_c", where),
        vin_v=_number(data, "vin_v", where, positive=True),
        loads=tuple(_load(entry, f"{where}.loads[{index}]", load) for index, (entry, load) in enumerate(zip(loads, LOADS_A))),
        line_v_per_v=_number(data, "line_v_per_v", where),
        ratios=_numbers(data, "ratios", where, divider.CODES),
    )
    if temperature.temp_c != temp_c:
        raise ModelError(f"{where} is at {temperature.temp_c} C, not {temp_c} C")
    if not all(0.0 < ratio < 1.0 for ratio in temperature.ratios):
        raise ModelError(f"{where}.ratios has a ratio outside 0 to 1")
    return temperature


def _noise(data):
    where = "noise"
    freq = _numbers(data, "frequencies_hz", where)
    count = len(freq)
    noise = Noise(
        temp_c=_number(data, "temp_c", where),
        frequencies_hz=freq,
        ota_v=_numbers(data, "ota_v", where, count),
        divider_v=_numbers(data, "divider_v", where, count),
        gm_s=_complexes(data, "gm_s", where, count),
        current_gain=_complexes(data, "current_gain", where, count),
        output_admittance_s=_complexes(data, "output_admittance_s", where, count),
        feedback=_complexes(data, "feedback", where, count),
        tail_gain=_complexes(data, "tail_gain", where, count),
        adaptive_gain=_complexes(data, "adaptive_gain", where, count),
    )
    if any(value == 0 for value in noise.output_admittance_s):
        raise ModelError("noise.output_admittance_s holds a zero")
    if any(value == 1 for value in np.asarray(noise.tail_gain) * np.asarray(noise.adaptive_gain)):
        raise ModelError("the adaptive loop's return ratio is 1")
    return noise


def _blocks(data):
    where = "blocks"
    corner = _field(data, "corner", where)
    if not isinstance(corner, str) or not corner:
        raise ModelError("blocks.corner is not a name")
    temperatures = _field(data, "temperatures", where)
    if not isinstance(temperatures, list) or len(temperatures) != len(TEMPS_C):
        raise ModelError(f"blocks.temperatures does not hold {len(TEMPS_C)} temperatures")
    return Blocks(
        corner=corner,
        vref_v=_number(data, "vref_v", where, positive=True),
        temperatures=tuple(
            _temperature_entry(entry, f"temperatures[{index}]", temp)
            for index, (entry, temp) in enumerate(zip(temperatures, TEMPS_C))
        ),
        vos_sigma_v=_number(data, "vos_sigma_v", where, positive=True),
        ratio_sigma=_number(data, "ratio_sigma", where, positive=True),
        noise=_noise(_field(data, "noise", where)),
    )
