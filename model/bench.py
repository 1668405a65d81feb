import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.wrdata import read_wrdata  # noqa: E402
from model import aw_model, extract  # noqa: E402
from model.extract import ExtractError, NetworkRun, OtaRun  # noqa: E402

TEMPLATES = ROOT / "model"
MODE_PIN = {"wide": "{vdd}", "narrow": "0"}
# Gain pins and R1t / (R1t + R2) of each step, R1t with the 500 ohm source.
STEP_PINS = {"12db": ("0", "0"), "6db": ("0", "1"), "0db": ("1", "0")}
STEP_BETA = {"12db": 1.5 / 7.5, "6db": 3 / 9, "0db": 6 / 12}
SOURCE_OHM = 500.0  # per side, as in benches/fixture.sp
LOAD_OHM = 10e3  # half of the 20 kohm load
LOAD_FARAD = 2e-12  # twice the 1 pF load
RESPONSE_BAND_HZ = {"wide": (1e3, 100e6), "narrow": (1e3, 10e6)}
NOISE_FROM_HZ = 10e3
SIDE_MISMATCH = extract.SIDE_MISMATCH
# The input current that the output drives back is a few fF's worth, and the
# extracted core's unequal output routing leaves up to about 10% of CM in it.
REVERSE_MISMATCH = 0.25
PARALLEL_RUNS = 2
PLACEHOLDER = re.compile(r"@[A-Z0-9_]+@")
NGSPICE_ERROR = re.compile(
    r"\berror\b|aborted|not available|no such|not found|cannot|unknown|timestep too small",
    re.IGNORECASE,
)
SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)
RECOVERED = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)


class BenchError(Exception):
    pass


# DECKS

def write_deck(folder, template, name, **values):
    text = (TEMPLATES / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key.upper()}@", str(value))
    left = PLACEHOLDER.findall(text)
    if left:
        raise BenchError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    path = folder / name
    path.write_text(text)
    return path


def write_fixture(folder):
    text = (ROOT / "benches" / "fixture.sp").read_text().replace("$ROOT", str(ROOT))
    path = folder / "fixture.sp"
    path.write_text(text)
    return path


def run_ngspice(deck):
    log = deck.with_suffix(".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                                stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    lines = log.read_text(errors="replace").splitlines()
    errors = [line.strip() for line in lines if NGSPICE_ERROR.search(line)]
    errors += unrecovered(lines)
    if result.returncode or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        return f"{deck.name}: {detail} (see {log.name})"
    return None


def unrecovered(lines):
    """A singular matrix in an operating point counts only when no gmin or
    source stepping completed after it."""
    open_warning = None
    for line in lines:
        if SINGULAR.search(line):
            open_warning = line.strip()
        elif RECOVERED.search(line):
            open_warning = None
    return [open_warning] if open_warning else []


def simulate(decks):
    # Two runs at a time, one ngspice thread each (SPICE_USERINIT_DIR from
    # signoff sets num_threads=1).
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        failures = [failure for failure in pool.map(run_ngspice, decks) if failure]
    if failures:
        raise BenchError("; ".join(failures))


# READERS

def _checked_frequency(path, data, low, high):
    freq = data["frequency"]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise BenchError(f"{path}: frequencies are not positive and rising")
    if freq[0] > low or freq[-1] < high:
        raise BenchError(f"{path}: sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    return freq


def _complex(path, data, names):
    for name in names:
        if not np.iscomplexobj(data[name]):
            raise BenchError(f"{path}: {name} is not complex (not an ac sweep)")
        if not np.all(np.isfinite(data[name])):
            raise BenchError(f"{path}: {name} is not finite")


def _sides(path, what, plus, minus, tolerance=SIDE_MISMATCH):
    """The DM half of a pair of vectors, refused when the sides are not equal and opposite."""
    mismatch = np.max(np.abs(plus + minus) / np.maximum(np.abs(plus - minus), 1e-300))
    if mismatch > tolerance:
        raise BenchError(f"{path}: {what} of the two sides differ by {mismatch:.3g}")
    return (plus - minus) / 2


NETWORK_VECTORS = ["v(srcp)", "v(inp)", "v(xrcnet.sap)", "v(xrcnet.sbp)", "v(xrcnet.midp)",
                   "v(vgp)", "v(vgn)", "v(outn)", "i(voutn)"]


def read_network(path):
    """One run of the network deck, p side."""
    data = read_wrdata(path, NETWORK_VECTORS)
    freq = _checked_frequency(path, data, 1e3, 100e6)
    _complex(path, data, NETWORK_VECTORS)
    _sides(path, "vg", data["v(vgp)"], data["v(vgn)"])
    return NetworkRun(frequency=freq, srcp=data["v(srcp)"], inp=data["v(inp)"], sap=data["v(xrcnet.sap)"],
                      sbp=data["v(xrcnet.sbp)"], midp=data["v(xrcnet.midp)"], vgp=data["v(vgp)"],
                      outn=data["v(outn)"], current=data["i(voutn)"])


def read_ota(path, driven):
    """One AC run of the block bench as DM halves, inputs driven or output current injected."""
    names = ["v(outp)", "v(outn)", "i(vinp)", "i(vinn)", "i(voutp)", "i(voutn)"]
    names += ["v(vgp)", "v(vgn)"] if driven else ["i(vinjp)", "i(vinjn)"]
    data = read_wrdata(path, names)
    freq = _checked_frequency(path, data, 1e3, 100e6)
    _complex(path, data, names)
    return OtaRun(
        frequency=freq,
        vg=_sides(path, "vg", data["v(vgp)"], data["v(vgn)"]) if driven else np.zeros_like(freq, dtype=complex),
        vo=_sides(path, "output voltage", data["v(outp)"], data["v(outn)"]),
        into_input=_sides(path, "input current", data["i(vinp)"], data["i(vinn)"],
                          SIDE_MISMATCH if driven else REVERSE_MISMATCH),
        out_of_output=_sides(path, "output current", data["i(voutp)"], data["i(voutn)"]),
        injected=np.zeros_like(freq, dtype=complex) if driven else
        _sides(path, "injected current", data["i(vinjp)"], data["i(vinjn)"]),
    )


def read_noise(path):
    """Frequency, input-referred and output noise densities from a noise deck's file."""
    data = read_wrdata(path, ["inoise_spectrum", "onoise_spectrum"])
    freq = _checked_frequency(path, data, 1e3, 100e6)
    inoise, onoise = data["inoise_spectrum"], data["onoise_spectrum"]
    if (np.iscomplexobj(inoise) or not np.all(np.isfinite(inoise) & np.isfinite(onoise))
            or np.any(inoise <= 0) or np.any(onoise <= 0)):
        raise BenchError(f"{path}: noise densities are not positive real numbers")
    return freq, inoise, onoise


def read_response(path):
    """Frequency and transistor gain from the Thevenin source, one mode and step."""
    data = read_wrdata(path, ["gain"])
    freq = _checked_frequency(path, data, 1e3, 100e6)
    _complex(path, data, ["gain"])
    if np.any(data["gain"] == 0):
        raise BenchError(f"{path}: gain is zero")
    return freq, data["gain"]


# BENCH

def corner_settings():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set (run under signoff)")
    return {name: os.environ[name] for name in names}


def run(settings):
    folder = Path(settings["SIGNOFF_DIR"])
    common = {"header": settings["SIGNOFF_HEADER"], "netlist": settings["SIGNOFF_NETLIST"]}
    fixture = write_fixture(folder)

    # DECKS
    decks = []
    for mode in aw_model.MODES:
        for step in aw_model.STEPS:
            pins = STEP_PINS[step]
            netlist_pins = {"gain1": "{vdd}" if pins[0] == "1" else "0", "gain0": "{vdd}" if pins[1] == "1" else "0"}
            decks.append(write_deck(folder, "network.sp", f"network_{mode}_{step}.sp", mode=MODE_PIN[mode],
                                    run=f"network_{mode}_{step}", **netlist_pins, **common))
            decks.append(write_deck(folder, "ota_block.sp", f"ota_{mode}_{step}.sp", mode=MODE_PIN[mode],
                                    beta=f"{STEP_BETA[step]:.9g}", run=f"ota_{mode}_{step}",
                                    **netlist_pins, **common))
            decks.append(write_deck(folder, "response.sp", f"response_{mode}_{step}.sp", mode=MODE_PIN[mode],
                                    fixture=fixture, run=f"response_{mode}_{step}",
                                    gain1="high" if pins[0] == "1" else "0",
                                    gain0="high" if pins[1] == "1" else "0", **common))
        decks.append(write_deck(folder, "noise.sp", f"noise_{mode}.sp", fixture=fixture,
                                mode=MODE_PIN[mode], file=f"noise_{mode}.txt", **common))
    simulate(decks)

    # PARAMETERS
    temp_c = float(settings["SIGNOFF_TEMP"])
    params = build_params(folder, temp_c)
    aw_model.save_params(folder / "model_params.json", params,
                         f"by model/bench.py at corner {settings['SIGNOFF_CORNER']}, do not edit")

    # MODEL AGAINST TRANSISTORS
    figures = []
    for mode in aw_model.MODES:
        figures += compare_noise(mode, params[mode], folder / f"noise_{mode}.txt")
        figures += compare_response(mode, params[mode], {
            step: folder / f"response_{mode}_{step}.txt" for step in aw_model.STEPS})
    return figures


def build_params(folder, temp_c):
    """Model parameters of both modes from the network and block runs in folder."""
    runs = {(mode, step, kind): read_network(folder / f"network_{mode}_{step}_{kind}.txt")
            for mode in aw_model.MODES for step in aw_model.STEPS for kind in ("source", "output")}
    params = {}
    for mode in aw_model.MODES:
        steps = {}
        for step in aw_model.STEPS:
            source = runs[mode, step, "source"]
            wide = runs["wide", step, "source"], runs["wide", step, "output"]
            narrow = (source, runs[mode, step, "output"]) if mode == "narrow" else None
            network = extract.network(*wide, SOURCE_OHM, LOAD_OHM, LOAD_FARAD, narrow=narrow)
            segments = extract.segments(step, source, runs[mode, "0db", "source"], SOURCE_OHM)
            misfit = extract.network_misfit(network, segments, source, temp_c, RESPONSE_BAND_HZ[mode][1])
            if misfit > extract.NETWORK_MISFIT:
                raise ExtractError(f"network, {mode} {step}: lumped elements miss the deck by {misfit:.3g}")
            drive = read_ota(folder / f"ota_{mode}_{step}_drive.txt", driven=True)
            inject = read_ota(folder / f"ota_{mode}_{step}_inject.txt", driven=False)
            noise_freq, _, output_noise = read_noise(folder / f"ota_{mode}_{step}_noise.txt")
            steps[step] = aw_model.Step(network=network, segments=segments,
                                        ota=extract.ota(drive, inject, noise_freq, output_noise))
        params[mode] = aw_model.ModeParams(temp_c=temp_c, steps=steps)
    return params


def compare_noise(mode, params, noise_file):
    freq, inoise, onoise = read_noise(noise_file)
    transistor_corner = aw_model.spectrum_corner_hz(freq, onoise / inoise)
    transistor = aw_model.spectrum_rms(freq, inoise, NOISE_FROM_HZ, transistor_corner)
    model = aw_model.integrated_noise(params, NOISE_FROM_HZ, transistor_corner)
    gain = abs(complex(aw_model.closed_loop_gain(aw_model.GAIN_FREQUENCY_HZ, params)))
    return [
        (f"gain_{mode}_db", 20 * math.log10(gain)),
        (f"fc_{mode}_mhz", aw_model.corner_hz(params) / 1e6),
        (f"gbw_{mode}_mhz", aw_model.unity_gain_hz(params.steps["12db"].ota) / 1e6),
        (f"fc_transistor_{mode}_mhz", transistor_corner / 1e6),
        (f"noise_model_{mode}_uv", model * 1e6),
        (f"noise_transistor_{mode}_uv", transistor * 1e6),
        (f"noise_{mode}_error_db", abs(20 * math.log10(model / transistor))),
    ]


def response_error_db(params, step, freq, gain, band):
    """Largest |model dB - transistor dB| over band."""
    low, high = band
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9) or np.count_nonzero(inside) < 2:
        raise BenchError(f"response sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    model = aw_model.closed_loop_gain(freq[inside], params, step)
    return float(np.max(np.abs(20 * np.log10(np.abs(model) / np.abs(gain[inside])))))


def compare_response(mode, params, files):
    errors = []
    for step in aw_model.STEPS:
        freq, gain = read_response(files[step])
        errors.append((f"response_{step}_{mode}_error_db",
                       response_error_db(params, step, freq, gain, RESPONSE_BAND_HZ[mode])))
    return errors + [(f"response_{mode}_error_db", max(value for _, value in errors))]


def main():
    try:
        figures = run(corner_settings())
        for name, value in figures:
            if not math.isfinite(value):
                raise BenchError(f"{name} is not finite")
    except (BenchError, ValueError, OSError) as error:
        print(f"model/bench.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
