import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
from scipy import integrate, optimize

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
MODES = ("wide", "narrow")
GAIN_FREQUENCY_HZ = 20e3  # where the ac bench reads the gain
CORNER_DROP_DB = 3.0  # the ac bench's corner is exactly 3 dB down, not 10 log 2


class ParamsError(ValueError):
    pass


@dataclass(frozen=True)
class ModeParams:
    source_ohm: float  # Thevenin resistance of the mixer, per side
    r1_ohm: float
    r2_ohm: float
    c_farad: float  # C2, with Cn in narrow mode
    a0: float  # unloaded
    gbw_hz: float
    p2_hz: float
    ota_out_ohm: float  # output resistance behind the two-pole gain, per side
    load_ohm: float  # what the output drives besides Z2, per side to the differential ground
    load_farad: float
    ota_white_v2_hz: float  # differential, at the OTA inputs
    ota_flicker_corner_hz: float
    ota_output_v2_hz: float  # white noise of the output stage, seen at the inputs through 1 / |A|^2
    temp_c: float


# OTA

def two_pole_gain(f, a0, gbw_hz, p2_hz):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    p1 = 2 * np.pi * gbw_hz / a0
    p2 = 2 * np.pi * p2_hz
    return a0 / ((1 + s / p1) * (1 + s / p2))


def ota_gain(f, p):
    return two_pole_gain(f, p.a0, p.gbw_hz, p.p2_hz)


def loaded_gain(f, p):
    """Output over the inverted virtual-ground voltage, with the OTA driving Z2 and
    the load through its output resistance (what the ota_gain deck measures).

    KCL at the output: (-A vg - vo) / Ro + (vg - vo) / Z2 - vo / ZL = 0. The term
    Ro / Z2 is the feedforward through the feedback network, which sets the
    response far above the corner.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)
    _, z2 = impedances(f, p)
    y_load = 1 / p.load_ohm + s * p.load_farad
    ro = p.ota_out_ohm
    return (ota_gain(f, p) - ro / z2) / (1 + ro * (1 / z2 + y_load))


def ota_noise_psd(f, p):
    """Differential input noise of the OTA in V^2/Hz."""
    f = np.asarray(f, dtype=float)
    return (p.ota_white_v2_hz * (1 + p.ota_flicker_corner_hz / f)
            + p.ota_output_v2_hz / np.abs(ota_gain(f, p)) ** 2)


# CLOSED LOOP

def impedances(f, p):
    """Z1 from the Thevenin voltage to the virtual ground, and Z2 = R2 || C, per side."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z1 = p.source_ohm + p.r1_ohm
    z2 = 1 / (1 / p.r2_ohm + s * p.c_farad)
    return z1, z2


def closed_loop_gain(f, p):
    """Differential output over the differential Thevenin voltage (KCL at the virtual ground)."""
    z1, z2 = impedances(f, p)
    return -(z2 / z1) / (1 + (1 + z2 / z1) / loaded_gain(f, p))


def corner_hz(p, f_max=1e11):
    """First frequency above 20 kHz where the gain is 3 dB below its 20 kHz value."""
    reference = abs(closed_loop_gain(GAIN_FREQUENCY_HZ, p))

    def drop_db(log_f):
        return 20 * math.log10(abs(closed_loop_gain(math.exp(log_f), p)) / reference) + CORNER_DROP_DB

    grid = np.linspace(math.log(GAIN_FREQUENCY_HZ), math.log(f_max), 2001)
    drops = np.array([drop_db(log_f) for log_f in grid])
    below = np.nonzero(drops < 0)[0]
    if below.size == 0:
        raise ValueError(f"the gain stays within 3 dB of its 20 kHz value up to {f_max:g} Hz")
    index = below[0]
    return math.exp(optimize.brentq(drop_db, grid[index - 1], grid[index], xtol=1e-12))


# NOISE

def input_noise_density(f, p):
    """Differential noise in V/rtHz referred to the Thevenin voltage, source resistors noiseless.

    Each source is carried to the Thevenin voltage by its own transfer over the
    signal's. R1 sits in series with the source. The current noise of R2 enters
    the virtual ground and leaves the output, and is seen through
    Z1 (A + Ro/Z1) / (A - Ro/Z2). The OTA's input noise drives only its gain, not
    the feedforward through Z2, and is seen through (1 + Z1/Z2) A / (A - Ro/Z2).
    With Ro = 0 neither depends on the OTA gain.
    """
    z1, z2 = impedances(f, p)
    gain = ota_gain(f, p)
    ro = p.ota_out_ohm
    four_kt = 4 * BOLTZMANN * (p.temp_c + ZERO_CELSIUS)
    # Both sides add, so each resistor counts twice in the differential figure.
    r1 = 2 * four_kt * p.r1_ohm
    r2 = 2 * four_kt / p.r2_ohm * np.abs(z1 * (gain + ro / z1) / (gain - ro / z2)) ** 2
    ota = ota_noise_psd(f, p) * np.abs((1 + z1 / z2) * gain / (gain - ro / z2)) ** 2
    return np.sqrt(r1 + r2 + ota)


def integrated_noise(p, f_low, f_high):
    """RMS input noise in volts over f_low to f_high."""
    if not 0 < f_low < f_high:
        raise ValueError(f"band {f_low:g} to {f_high:g} Hz is empty")

    def power_per_log_f(log_f):
        f = math.exp(log_f)
        return float(input_noise_density(f, p)) ** 2 * f

    power, _ = integrate.quad(power_per_log_f, math.log(f_low), math.log(f_high),
                              epsrel=1e-10, limit=200)
    return math.sqrt(power)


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
    if not freq[0] <= f_low < f_high <= freq[-1]:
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
    Path(path).write_text(json.dumps(document, indent=2) + "\n")


def load_params(path):
    """{"wide": ModeParams, "narrow": ModeParams} from a file written by save_params."""
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ParamsError(f"{path}: cannot read: {error}") from None
    if not isinstance(document, dict):
        raise ParamsError(f"{path}: not a JSON object")
    return {mode: _mode_params(path, mode, document.get(mode)) for mode in MODES}


def _mode_params(path, mode, values):
    if not isinstance(values, dict):
        raise ParamsError(f"{path}: no parameters for mode {mode}")
    names = [field.name for field in fields(ModeParams)]
    missing = [name for name in names if name not in values]
    unknown = [name for name in values if name not in names]
    if missing or unknown:
        raise ParamsError(f"{path}: {mode}: missing {missing}, unknown {unknown}")
    for name in names:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParamsError(f"{path}: {mode}.{name} is not a finite number: {value!r}")
        least = -ZERO_CELSIUS if name == "temp_c" else 0
        strict = name not in ("ota_flicker_corner_hz", "ota_out_ohm", "ota_output_v2_hz")
        if value < least or (strict and value == least):
            raise ParamsError(f"{path}: {mode}.{name} is out of range: {value!r}")
    return ModeParams(**{name: float(values[name]) for name in names})
