import importlib.util
import json
import math
import re
import tomllib
from pathlib import Path

import numpy as np

from measure import harmonic_dbc, read_wrdata
from measure._checks import waveform
from measure.settling import window_average

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class CurveError(ValueError):
    pass


# RUN FOLDERS

def run_folder(out, bench):
    """The single run folder that signoff sim left under out for bench."""
    folders = sorted(path for path in (Path(out) / "spec" / bench).glob("*") if path.is_dir())
    if len(folders) != 1:
        found = ", ".join(path.name for path in folders) or "none"
        raise CurveError(f"{out}: expected one run folder of {bench}, found {found}")
    return folders[0]


def read_figures(path, names):
    """Figures printed as 'name = number' in a run log, for the names asked for."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CurveError(f"{path}: cannot read: {error}") from None
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise CurveError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise CurveError(f"{path}: {match.group(1)} is not finite")
            figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise CurveError(f"{path}: no figure {', '.join(missing)}")
    return figures


def run_corner(run_deck):
    """Corner, supply and temperature from the first line that signoff writes into a run's deck."""
    try:
        first = Path(run_deck).read_text().splitlines()[0]
    except (OSError, UnicodeDecodeError, IndexError) as error:
        raise CurveError(f"{run_deck}: cannot read its first line: {error}") from None
    match = re.fullmatch(r"\* run at (\S+), ([-.0-9]+) V, ([-.0-9]+) C", first.strip())
    if not match:
        raise CurveError(f"{run_deck}: first line is not a corner: {first!r}")
    return match.group(1), float(match.group(2)), float(match.group(3))


# FREQUENCY SWEEPS

def frequency_sweep(path, name, start, stop):
    """Frequency and one vector of a wrdata sweep that covers start to stop."""
    data = read_wrdata(path, [name])
    scale, *_ = data
    if scale != "frequency":
        raise CurveError(f"{path}: scale is {scale}, not frequency")
    freq = data["frequency"]
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise CurveError(f"{path}: frequency is not increasing")
    if not (math.isclose(freq[0], start, rel_tol=1e-6) and math.isclose(freq[-1], stop, rel_tol=1e-6)):
        raise CurveError(f"{path}: sweep runs from {freq[0]:g} to {freq[-1]:g} Hz, not {start:g} to {stop:g} Hz")
    return freq, data[name.lower()]


def gain_db(path, name, start, stop):
    """Frequency and gain in dB of a complex ac vector."""
    freq, gain = frequency_sweep(path, name, start, stop)
    if not np.iscomplexobj(gain):
        raise CurveError(f"{path}: {name} is real, not an ac vector")
    if np.any(gain == 0):
        raise CurveError(f"{path}: {name} is zero at some frequency")
    return freq, 20 * np.log10(np.abs(gain))


def noise_density(path, name, start, stop):
    """Frequency and noise density in V/rtHz."""
    freq, density = frequency_sweep(path, name, start, stop)
    if np.iscomplexobj(density):
        raise CurveError(f"{path}: {name} is complex, not a noise spectrum")
    if np.any(density <= 0):
        raise CurveError(f"{path}: {name} is not positive at every frequency")
    return freq, density


def log_interpolate(freq, values, at):
    """Value of a positive curve at one frequency, interpolated in log-log."""
    if not freq[0] <= at <= freq[-1]:
        raise CurveError(f"{at:g} Hz is outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    return float(np.exp(np.interp(math.log(at), np.log(freq), np.log(values))))


# TRANSIENTS

def transient(path, names, stop):
    """Time and vectors of a wrdata transient that reaches stop."""
    data = read_wrdata(path, names)
    scale, *_ = data
    if scale != "time":
        raise CurveError(f"{path}: scale is {scale}, not time")
    time = data["time"]
    signals = []
    for name in names:
        time, signal = waveform(time, data[name.lower()])
        signals.append(signal)
    if time[-1] < stop * (1 - 1e-6):
        raise CurveError(f"{path}: transient ends at {time[-1]:g} s, before {stop:g} s")
    return time, signals


def fundamental_vppd(time, signal, f0, periods=10, points_per_period=256):
    """Peak-to-peak amplitude of the f0 component over the last periods, as harmonic_dbc windows it."""
    time, signal = waveform(time, signal)
    period = 1.0 / f0
    start = time[-1] - periods * period
    if start < time[0] - 1e-6 * period:
        raise CurveError(f"waveform spans {(time[-1] - time[0]) * f0:.3f} periods of f0, {periods} needed")
    count = periods * points_per_period
    grid = start + np.arange(count) * (period / points_per_period)
    samples = np.interp(grid, time, signal)
    angle = 2 * np.pi * np.arange(count) / points_per_period
    return float(4 * abs(np.sum(samples * np.exp(-1j * angle))) / count)


def hd3_point(path, f0, periods, stop):
    """Differential output swing in Vppd and HD3 in dBc from a wrdata file of v(outp) and v(outn)."""
    time, (plus, minus) = transient(path, ["v(outp)", "v(outn)"], stop)
    differential = plus - minus
    return fundamental_vppd(time, differential, f0, periods), harmonic_dbc(time, differential, f0, 3, periods)


def settled_value(time, signal, stop, final_window=1e-6):
    """Time average over the final window before stop, as the mode posts take the final value."""
    # A stop time written with eight digits may fall a hair short of stop.
    if stop > time[-1] + 1e-9 * (time[-1] - time[0]):
        raise CurveError(f"{stop:g} s is after the last sample at {time[-1]:g} s")
    stop = min(stop, time[-1])
    if stop - final_window < time[0]:
        raise CurveError(f"final window before {stop:g} s starts before the data")
    return window_average(time, signal, stop - final_window, stop)


# MODEL

def model_bench(config):
    """True when the configuration file itself lists a bench named model."""
    try:
        with open(config, "rb") as file:
            benches = tomllib.load(file).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CurveError(f"{config}: cannot read: {error}") from None
    return any(bench.get("name") == "model" for bench in benches)


def load_model(module_path):
    module_path = Path(module_path)
    if not module_path.is_file():
        raise CurveError(f"{module_path} is missing, so there are no model curves")
    spec = importlib.util.spec_from_file_location("aw_model", module_path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise CurveError(f"{module_path}: cannot import: {error}") from None
    for name in ("load_params", "closed_loop_gain", "input_noise_density"):
        if not callable(getattr(module, name, None)):
            raise CurveError(f"{module_path} has no function {name}")
    return module


def model_curves(module, params_path, freq, step=None):
    """Model gain in dB and input noise in V/rtHz on freq, for both modes, at a
    gain step when one is named and at the model's default step otherwise."""
    params_path = Path(params_path)
    if not params_path.is_file():
        raise CurveError(f"{params_path} is missing")
    try:
        params = module.load_params(params_path)
    except (OSError, ValueError, KeyError, json.JSONDecodeError) as error:
        raise CurveError(f"{params_path}: {error}") from None
    curves = {}
    for mode in ("wide", "narrow"):
        if mode not in params:
            raise CurveError(f"{params_path}: no parameters for {mode} mode")
        chosen = {} if step is None else {"step": step}
        try:
            gain = np.array([complex(module.closed_loop_gain(f, params[mode], **chosen)) for f in freq])
            noise = np.array([float(module.input_noise_density(f, params[mode], **chosen)) for f in freq])
        except (KeyError, ValueError) as error:
            raise CurveError(f"model, {mode} mode{f', step {step}' if step else ''}: {error}") from None
        if not (np.all(np.isfinite(gain)) and np.all(gain != 0)):
            raise CurveError(f"model gain of {mode} mode is zero or not finite")
        if not (np.all(np.isfinite(noise)) and np.all(noise > 0)):
            raise CurveError(f"model noise of {mode} mode is not positive and finite")
        curves[mode] = (20 * np.log10(np.abs(gain)), noise)
    return curves
