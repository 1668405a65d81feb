import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
from scipy import optimize

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
MODES = ("wide", "narrow")
STEPS = ("12db", "6db", "0db")
GAIN_FREQUENCY_HZ = 20e3  # where the ac bench reads the gain
CORNER_DROP_DB = 3.0  # the ac bench's corner is exactly 3 dB down, not 10 log 2
NOISE_POINTS_PER_DECADE = 200


class ParamsError(ValueError):
    pass


# PARAMETERS
# Every value is per side of the half circuit, to the differential ground. A
# capacitor drawn across the two midpoints therefore counts twice, and the
# 20 kohm || 1 pF load is 10 kohm || 2 pF.

@dataclass(frozen=True)
class Network:
    source_ohm: float  # Rs, Thevenin resistance of the mixer, noiseless in the rows
    r1a_ohm: float  # R1a, outer half of R1
    r1b_ohm: float  # R1b, inner half of R1
    midpoint_farad: float  # Cm, fixed stopband capacitors and wiring at the midpoint
    stop_farad: float  # Cst, narrow-mode stopband capacitors, 0 in wide mode
    stop_switch_ohm: float  # Rst, their switches
    ground_farad: float  # Cg, wiring and the idle bank at the virtual ground
    ground_siemens: float  # Gg, the CM sense strings at the virtual ground
    r2_ohm: float  # R2
    c2_farad: float  # C2
    bank_farad: float  # Cn, narrow bank, 0 in wide mode
    bank_switch_ohm: float  # Rn, its switch
    output_farad: float  # Cu, bottom plates and wiring at the output
    load_ohm: float  # RL
    load_farad: float  # CL


@dataclass(frozen=True)
class Segments:
    segment_a_ohm: float  # Ra, next to the source
    segment_b_ohm: float  # Rb, next to R1
    switch_a_ohm: float | None  # Ra_on, across Ra at 6 dB, None when off
    switch_b_ohm: float | None  # Rb_on, across both segments at 12 dB, None when off
    # An on switch is its small-signal resistance at the step's DC, a few ohms
    # either side of zero, and makes the noise of |Ra_on| or |Rb_on|.
    input_farad: float  # Cin, at the source end of the segments
    tap_a_farad: float  # Ca, between the segments
    tap_b_farad: float  # Cb, between the segments and R1


@dataclass(frozen=True)
class Ota:
    """The OTA as measured open loop, sampled on a rising frequency axis.

    The sense string of the CMFB sits inside aw_core on the output pins, so
    it belongs to the OTA and is part of Zo. Complex values are [real, imag].
    """
    frequency_hz: tuple
    gain: tuple  # A, open-circuit output over input, differential
    out_ohm: tuple  # Zo
    in_siemens: tuple  # Yi, into each input per volt on it
    reverse_siemens: tuple  # Yr, into each input per volt on its own side's output
    noise_v2_hz: tuple  # En^2, differential input noise in series with the inputs


@dataclass(frozen=True)
class Step:
    """One gain step. The switches' resistance follows each step's DC, so the network is per step too."""
    network: Network
    segments: Segments
    ota: Ota


@dataclass(frozen=True)
class ModeParams:
    temp_c: float
    steps: dict  # gain step name to Step


# OTA

def ota_at(f, ota):
    """A, Zo, Yi, Yr and En^2 of the OTA at f, interpolated in log frequency."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    axis = np.log(np.asarray(ota.frequency_hz))
    if np.any(f < ota.frequency_hz[0] * (1 - 1e-9)) or np.any(f > ota.frequency_hz[-1] * (1 + 1e-9)):
        raise ValueError(f"frequency outside the OTA's data, {ota.frequency_hz[0]:g} to {ota.frequency_hz[-1]:g} Hz")
    at = np.log(f)

    def complex_values(values):
        values = np.asarray(values, dtype=float)
        return np.interp(at, axis, values[:, 0]) + 1j * np.interp(at, axis, values[:, 1])

    # Gain in magnitude and unwrapped phase, so that a turn of phase between
    # samples does not pass through zero.
    gain = np.asarray(ota.gain, dtype=float)
    gain = gain[:, 0] + 1j * gain[:, 1]
    magnitude = np.exp(np.interp(at, axis, np.log(np.abs(gain))))
    phase = np.interp(at, axis, np.unwrap(np.angle(gain)))
    noise = np.exp(np.interp(at, axis, np.log(np.asarray(ota.noise_v2_hz, dtype=float))))
    return (magnitude * np.exp(1j * phase), complex_values(ota.out_ohm), complex_values(ota.in_siemens),
            complex_values(ota.reverse_siemens), noise)


def unity_gain_hz(ota):
    """First frequency where |A| falls through 1, read between samples."""
    freq = np.asarray(ota.frequency_hz)
    gain = np.asarray(ota.gain, dtype=float)
    magnitude = np.hypot(gain[:, 0], gain[:, 1])
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the OTA's gain does not fall through 1 inside its data")
    index = below[0]
    return math.exp(np.interp(0.0, np.log(magnitude[[index, index - 1]]), np.log(freq[[index, index - 1]])))


# HALF CIRCUIT
# Nodes of one side, as in aw_rcnet and aw_core:
#   in  source end of the segments (inp), fed from the Thevenin half e through Rs
#   a   tap between Ra and Rb (sap)
#   b   tap between Rb and R1a (sbp)
#   m   midpoint of R1 (midp)
#   g   virtual ground (vgp)
#   u   the output that g's feedback comes from (outn)
# and io, the OTA's output current into u. The OTA's own side output (outp)
# is -u, so it drives u with -A (g + en) behind Zo, where en is its input
# noise on this side, and takes Yi g - Yr u into its input.
#
#   in: (Gs + Yia + Yib + s Cin) in - Yia a - Yib b                    = Gs e
#   a:  -Yia in + (Yia + 1/Rb + s Ca) a - b/Rb                         = 0
#   b:  -Yib in - a/Rb + (Yib + 1/Rb + s Cb + 1/R1a) b - m/R1a         = 0
#   m:  -b/R1a + (1/R1a + 1/R1b + Ym) m - g/R1b                        = 0
#   g:  -m/R1b + (1/R1b + Yg + Yi + Y2) g - (Y2 + Yr) u                = 0
#   u:  -Y2 g + (Y2 + Yu) u - io                                       = 0
#   A g + u + Zo io                                                    = -A en
#
# with s = j 2 pi f, Gs = 1/Rs, Yia = 1/Ra (+ 1/Ra_on), Yib = 1/Rb_on or 0,
# Ym = s Cm + s Cst / (1 + s Rst Cst), Yg = s Cg + Gg,
# Y2 = 1/R2 + s C2 + s Cn / (1 + s Rn Cn) and Yu = s Cu + 1/RL + s CL.
# The closed-loop gain, differential output over differential Thevenin
# voltage, is H = -u / e. A resistor R in series with its own noise source
# eR adds Norton currents eR/R (eR Y for a series R-C branch) at its two ends.
# Each source's input-referred part is its u over the signal's u, and the two
# sides add in power.

NODES = ("in", "a", "b", "m", "g", "u", "io")


def _series_rc(s, resistance, capacitance):
    return s * capacitance / (1 + s * resistance * capacitance)


def _solve(f, p, step):
    """Unknowns of the half circuit for each right-hand side (the signal, then
    each noise source), and each noise source's density in V^2/Hz."""
    if step not in p.steps:
        raise ValueError(f"no gain step {step!r}")
    f = np.atleast_1d(np.asarray(f, dtype=float))
    s = 2j * np.pi * f
    net, segments = p.steps[step].network, p.steps[step].segments
    gain, out_ohm, in_siemens, reverse_siemens, ota_noise = ota_at(f, p.steps[step].ota)

    y_ia = 1 / segments.segment_a_ohm + (1 / segments.switch_a_ohm if segments.switch_a_ohm else 0)
    y_ib = 1 / segments.switch_b_ohm if segments.switch_b_ohm else 0
    g_b = 1 / segments.segment_b_ohm
    g_s, g_1a, g_1b = 1 / net.source_ohm, 1 / net.r1a_ohm, 1 / net.r1b_ohm
    y_stop = _series_rc(s, net.stop_switch_ohm, net.stop_farad)
    y_m = s * net.midpoint_farad + y_stop
    y_g = s * net.ground_farad + net.ground_siemens
    y_bank = _series_rc(s, net.bank_switch_ohm, net.bank_farad)
    y_2 = 1 / net.r2_ohm + s * net.c2_farad + y_bank
    y_u = s * net.output_farad + 1 / net.load_ohm + s * net.load_farad

    count = f.size
    ones = np.ones(count, dtype=complex)
    matrix = np.zeros((count, 7, 7), dtype=complex)
    i_in, i_a, i_b, i_m, i_g, i_u, i_o = range(7)
    matrix[:, i_in, i_in] = g_s + y_ia + y_ib + s * segments.input_farad
    matrix[:, i_in, i_a] = -y_ia
    matrix[:, i_in, i_b] = -y_ib
    matrix[:, i_a, i_in] = -y_ia
    matrix[:, i_a, i_a] = y_ia + g_b + s * segments.tap_a_farad
    matrix[:, i_a, i_b] = -g_b
    matrix[:, i_b, i_in] = -y_ib
    matrix[:, i_b, i_a] = -g_b
    matrix[:, i_b, i_b] = y_ib + g_b + s * segments.tap_b_farad + g_1a
    matrix[:, i_b, i_m] = -g_1a
    matrix[:, i_m, i_b] = -g_1a
    matrix[:, i_m, i_m] = g_1a + g_1b + y_m
    matrix[:, i_m, i_g] = -g_1b
    matrix[:, i_g, i_m] = -g_1b
    matrix[:, i_g, i_g] = g_1b + y_g + in_siemens + y_2
    matrix[:, i_g, i_u] = -(y_2 + reverse_siemens)
    matrix[:, i_u, i_g] = -y_2
    matrix[:, i_u, i_u] = y_2 + y_u
    matrix[:, i_u, i_o] = -1
    matrix[:, i_o, i_g] = gain
    matrix[:, i_o, i_u] = 1
    matrix[:, i_o, i_o] = out_ohm

    # RIGHT-HAND SIDES
    four_kt = 4 * BOLTZMANN * (p.temp_c + ZERO_CELSIUS)
    columns, densities = [], []

    def branch(admittance, first, second=None, ohm=None):
        column = np.zeros((count, 7), dtype=complex)
        column[:, first] = admittance * ones
        if second is not None:
            column[:, second] = -admittance * ones
        columns.append(column)
        densities.append(four_kt * ohm * ones.real)

    signal = np.zeros((count, 7), dtype=complex)
    signal[:, i_in] = g_s
    branch(1 / segments.segment_a_ohm, i_in, i_a, segments.segment_a_ohm)
    if segments.switch_a_ohm:
        branch(1 / segments.switch_a_ohm, i_in, i_a, abs(segments.switch_a_ohm))
    branch(g_b, i_a, i_b, segments.segment_b_ohm)
    if segments.switch_b_ohm:
        branch(y_ib, i_in, i_b, abs(segments.switch_b_ohm))
    branch(g_1a, i_b, i_m, net.r1a_ohm)
    branch(g_1b, i_m, i_g, net.r1b_ohm)
    if net.stop_farad:
        branch(y_stop, i_m, None, net.stop_switch_ohm)
    if net.ground_siemens:
        branch(net.ground_siemens, i_g, None, 1 / net.ground_siemens)
    branch(1 / net.r2_ohm, i_g, i_u, net.r2_ohm)
    if net.bank_farad:
        branch(y_bank, i_g, i_u, net.bank_switch_ohm)
    branch(1 / net.load_ohm, i_u, None, net.load_ohm)
    ota = np.zeros((count, 7), dtype=complex)
    ota[:, i_o] = -gain
    columns.append(ota)
    # En^2 is differential, and this side carries half of it.
    densities.append(ota_noise)

    right = np.stack([signal] + columns, axis=2)
    return np.linalg.solve(matrix, right), np.stack(densities, axis=1)


def node_voltages(f, p, step="12db"):
    """Every unknown of the half circuit (NODES) per volt of the Thevenin half e."""
    voltages, _ = _solve(f, p, step)
    return voltages[:, :, 0]


def closed_loop_gain(f, p, step="12db"):
    """H, differential output over the differential Thevenin voltage."""
    voltages, _ = _solve(f, p, step)
    return (-voltages[:, NODES.index("u"), 0]).reshape(np.shape(f))


def noise_gain(f, p, step="12db"):
    """Differential OTA input noise to the Thevenin input, the OTA's noise transfer over the signal's."""
    voltages, _ = _solve(f, p, step)
    output = voltages[:, NODES.index("u")]
    return (output[:, -1] / output[:, 0]).reshape(np.shape(f))


def input_noise_density(f, p, step="12db"):
    """Differential noise in V/rtHz referred to the Thevenin voltage, the source resistors noiseless.

    Each resistor's part is 2 x 4kTR |u_R / u_e|^2, both sides, and the OTA's
    En^2 |u_n / u_e|^2, with u_n for half of En on this side.
    """
    voltages, densities = _solve(f, p, step)
    output = voltages[:, NODES.index("u")]
    signal, sources = output[:, 0], output[:, 1:]
    ratio = np.abs(sources / signal[:, None]) ** 2
    resistors = 2 * np.sum(densities[:, :-1] * ratio[:, :-1], axis=1)
    return np.sqrt(resistors + densities[:, -1] * ratio[:, -1]).reshape(np.shape(f))


def corner_hz(p, step="12db", f_max=None):
    """First frequency above 20 kHz where the gain is 3 dB below its 20 kHz value."""
    f_max = f_max or p.steps[step].ota.frequency_hz[-1]
    reference = abs(complex(closed_loop_gain(GAIN_FREQUENCY_HZ, p, step)))

    def drop_db(log_f):
        return 20 * math.log10(abs(complex(closed_loop_gain(math.exp(log_f), p, step))) / reference) + CORNER_DROP_DB

    grid = np.linspace(math.log(GAIN_FREQUENCY_HZ), math.log(f_max), 801)
    drops = 20 * np.log10(np.abs(closed_loop_gain(np.exp(grid), p, step)) / reference) + CORNER_DROP_DB
    below = np.nonzero(drops < 0)[0]
    if below.size == 0:
        raise ValueError(f"the gain stays within 3 dB of its 20 kHz value up to {f_max:g} Hz")
    index = below[0]
    return math.exp(optimize.brentq(drop_db, grid[index - 1], grid[index], xtol=1e-12))


def integrated_noise(p, f_low, f_high, step="12db"):
    """RMS input noise in volts over f_low to f_high."""
    if not 0 < f_low < f_high:
        raise ValueError(f"band {f_low:g} to {f_high:g} Hz is empty")
    count = max(2, math.ceil(NOISE_POINTS_PER_DECADE * math.log10(f_high / f_low)) + 1)
    freq = np.geomspace(f_low, f_high, count)
    return spectrum_rms(freq, input_noise_density(freq, p, step), f_low, f_high)


# SAMPLED SPECTRA

def _frequency_axis(freq):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 2:
        raise ValueError("fewer than two frequencies")
    if not np.all(np.isfinite(freq)) or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies are not positive and rising")
    return freq


def spectrum_rms(freq, density, f_low, f_high):
    """RMS of a sampled density (per rtHz) over f_low to f_high.

    Between samples the power density is taken as a power law of frequency,
    so white and 1/f segments integrate exactly.
    """
    freq = _frequency_axis(freq)
    density = np.asarray(density, dtype=float)
    if density.shape != freq.shape or not np.all(density > 0):
        raise ValueError("density must be positive, one value per frequency")
    if not freq[0] * (1 - 1e-12) <= f_low < f_high <= freq[-1] * (1 + 1e-12):
        raise ValueError(
            f"band {f_low:g} to {f_high:g} Hz is not inside the data's {freq[0]:g} to {freq[-1]:g} Hz"
        )
    inside = (freq > f_low) & (freq < f_high)
    log_f = np.concatenate([[math.log(f_low)], np.log(freq[inside]), [math.log(f_high)]])
    log_psd = 2 * np.interp(log_f, np.log(freq), np.log(density))

    # SEGMENTS
    # Each segment is psd_a * (f / f_a)^k, whose integral is f_a * psd_a *
    # ((f_b / f_a)^(k + 1) - 1) / (k + 1), or f_a * psd_a * ln(f_b / f_a) for 1/f.
    width = np.diff(log_f)
    slope_plus_one = np.diff(log_psd) / width + 1
    start = np.exp(log_psd[:-1] + log_f[:-1])
    flat = np.abs(slope_plus_one * width) < 1e-9
    growth = np.where(flat, width, np.expm1(slope_plus_one * width) / np.where(flat, 1, slope_plus_one))
    return math.sqrt(float(np.sum(start * growth)))


def spectrum_corner_hz(freq, gain):
    """First frequency above 20 kHz where a sampled gain magnitude is 3 dB below its 20 kHz value."""
    freq = _frequency_axis(freq)
    gain = np.asarray(gain, dtype=float)
    if gain.shape != freq.shape or not np.all(gain > 0):
        raise ValueError("gain must be positive, one value per frequency")
    if not freq[0] <= GAIN_FREQUENCY_HZ < freq[-1]:
        raise ValueError("the data do not reach down to 20 kHz")
    gain_db = 20 * np.log10(gain)
    target = np.interp(math.log(GAIN_FREQUENCY_HZ), np.log(freq), gain_db) - CORNER_DROP_DB
    after = np.nonzero((freq > GAIN_FREQUENCY_HZ) & (gain_db < target))[0]
    if after.size == 0:
        raise ValueError(f"the gain stays within 3 dB of its 20 kHz value up to {freq[-1]:g} Hz")
    index = after[0]
    log_f = np.interp(target, [gain_db[index], gain_db[index - 1]],
                      [math.log(freq[index]), math.log(freq[index - 1])])
    return math.exp(log_f)


# PARAMETER FILES

def save_params(path, params, generated):
    """Write {"wide": ..., "narrow": ...} with a first key that says what made the file."""
    document = {"generated": generated}
    document.update({mode: asdict(params[mode]) for mode in MODES})
    Path(path).write_text(json.dumps(document, indent=1) + "\n")


def load_params(path):
    """{"wide": ModeParams, "narrow": ModeParams} from a file written by save_params."""
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ParamsError(f"{path}: cannot read: {error}") from None
    if not isinstance(document, dict):
        raise ParamsError(f"{path}: not a JSON object")
    return {mode: _mode_params(f"{path}: {mode}", document.get(mode)) for mode in MODES}


def _mode_params(where, values):
    values = _fields(where, values, ModeParams)
    temp_c = _number(f"{where}.temp_c", values["temp_c"])
    if temp_c <= -ZERO_CELSIUS:
        raise ParamsError(f"{where}.temp_c is below absolute zero: {temp_c!r}")
    steps = values["steps"]
    if not isinstance(steps, dict) or sorted(steps) != sorted(STEPS):
        raise ParamsError(f"{where}.steps must hold exactly {', '.join(STEPS)}")
    return ModeParams(temp_c=temp_c, steps={step: _step(f"{where}.steps.{step}", steps[step]) for step in STEPS})


def _step(where, values):
    values = _fields(where, values, Step)
    network = _fields(f"{where}.network", values["network"], Network)
    zero_allowed = ("stop_farad", "stop_switch_ohm", "ground_siemens", "bank_farad", "bank_switch_ohm")
    network = Network(**{name: _number(f"{where}.network.{name}", value, name in zero_allowed)
                         for name, value in network.items()})
    segments = _fields(f"{where}.segments", values["segments"], Segments)
    switches = ("switch_a_ohm", "switch_b_ohm")
    segments = Segments(**{
        name: _switch(f"{where}.segments.{name}", value) if name in switches else
        _number(f"{where}.segments.{name}", value, name.endswith("farad"))
        for name, value in segments.items()
    })
    ota = _fields(f"{where}.ota", values["ota"], Ota)
    freq = _sequence(f"{where}.ota.frequency_hz", ota["frequency_hz"], None, None)
    if len(freq) < 2 or freq[0] <= 0 or any(b <= a for a, b in zip(freq, freq[1:])):
        raise ParamsError(f"{where}.ota.frequency_hz is not positive and rising")
    columns = {name: _sequence(f"{where}.ota.{name}", ota[name], len(freq), 2 if name != "noise_v2_hz" else None)
               for name in ("gain", "out_ohm", "in_siemens", "reverse_siemens", "noise_v2_hz")}
    if any(value <= 0 for value in columns["noise_v2_hz"]):
        raise ParamsError(f"{where}.ota.noise_v2_hz is not positive")
    if any(re == 0 and im == 0 for re, im in columns["gain"]):
        raise ParamsError(f"{where}.ota.gain is zero")
    return Step(network=network, segments=segments, ota=Ota(frequency_hz=freq, **columns))


def _fields(where, values, kind):
    if not isinstance(values, dict):
        raise ParamsError(f"{where}: missing or not an object")
    names = [field.name for field in fields(kind)]
    missing = [name for name in names if name not in values]
    unknown = [name for name in values if name not in names]
    if missing or unknown:
        raise ParamsError(f"{where}: missing {missing}, unknown {unknown}")
    return values


def _number(where, value, zero_allowed=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{where} is not a finite number: {value!r}")
    if value < 0 or (value == 0 and not zero_allowed):
        raise ParamsError(f"{where} is out of range: {value!r}")
    return float(value)


def _switch(where, value):
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value == 0:
        raise ParamsError(f"{where} is not a finite number other than zero, nor null: {value!r}")
    return float(value)


def _sequence(where, values, length, width):
    if not isinstance(values, list) or (length is not None and len(values) != length):
        raise ParamsError(f"{where}: not a list of {length} values")
    result = []
    for value in values:
        items = value if width else [value]
        if not isinstance(items, list) or len(items) != (width or 1):
            raise ParamsError(f"{where}: {value!r} is not {width or 1} numbers")
        for item in items:
            if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
                raise ParamsError(f"{where}: {item!r} is not a finite number")
        result.append(tuple(float(item) for item in items) if width else float(items[0]))
    return tuple(result)
