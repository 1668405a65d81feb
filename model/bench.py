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
from model import aw_model  # noqa: E402
from model.fit import FitError, fit_network, fit_ota_gain, fit_ota_noise  # noqa: E402

TEMPLATES = ROOT / "model"
MODE_PIN = {"wide": "{vdd}", "narrow": "0"}
NETWORK_FIRST_BAND_HZ = 1e6  # below every corner that either mode can have
NETWORK_BAND_CORNERS = 2  # final band, in multiples of the network's own RC corner
SOURCE_OHM = 500.0  # per side, as in benches/fixture.sp
# Per side to the differential ground: half of the 20 kohm || 1 pF load, and
# the CMFB sense string's 40 kohm with its 0.3 pF bypass.
LOAD_OHM = 8e3
LOAD_FARAD = 2.3e-12
NOISE_FROM_HZ = 10e3
SIDE_MISMATCH = 0.01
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


def read_admittances(path):
    """Frequency, y1 and y2 of one side (mean of both) from the rcnet deck's file."""
    names = ["v(vgp)", "v(vgn)", "i(vinp)", "i(vinn)", "i(voutp)", "i(voutn)"]
    data = read_wrdata(path, names)
    freq = _checked_frequency(path, data, 10e3, 10e6)
    for name in names:
        if not np.iscomplexobj(data[name]):
            raise BenchError(f"{path}: {name} is not complex (not an ac sweep)")
    # R2 and C of the p side run from vgp to outn.
    y1 = (data["i(vinp)"] / data["v(vgp)"], data["i(vinn)"] / data["v(vgn)"])
    y2 = (data["i(voutn)"] / data["v(vgp)"], data["i(voutp)"] / data["v(vgn)"])
    for name, (p, n) in (("y1", y1), ("y2", y2)):
        if not np.all(np.isfinite(p) & np.isfinite(n)):
            raise BenchError(f"{path}: {name} is not finite")
        mismatch = np.max(np.abs(p - n) / np.abs(p + n) * 2)
        if mismatch > SIDE_MISMATCH:
            raise BenchError(f"{path}: {name} of the two sides differ by {mismatch:.3g}")
    return freq, (y1[0] + y1[1]) / 2, (y2[0] + y2[1]) / 2


def read_ota_gain(path):
    """Frequency and OTA gain (outd over vgd) from the ota_gain deck's file."""
    data = read_wrdata(path, ["outd", "vgd"])
    freq = _checked_frequency(path, data, 1e3, 20e6)
    if not (np.iscomplexobj(data["outd"]) and np.iscomplexobj(data["vgd"])):
        raise BenchError(f"{path}: outd or vgd is not complex (not an ac sweep)")
    if np.any(data["vgd"] == 0):
        raise BenchError(f"{path}: vgd is zero")
    return freq, data["outd"] / data["vgd"]


def read_noise(path):
    """Frequency, input-referred and output noise densities from a noise deck's file."""
    data = read_wrdata(path, ["inoise_spectrum", "onoise_spectrum"])
    freq = _checked_frequency(path, data, 1e3, 100e6)
    inoise, onoise = data["inoise_spectrum"], data["onoise_spectrum"]
    if np.iscomplexobj(inoise) or np.any(inoise <= 0) or np.any(onoise <= 0):
        raise BenchError(f"{path}: noise densities are not positive real numbers")
    return freq, inoise, onoise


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

    # BLOCK AND WHOLE-CIRCUIT RUNS
    first = [write_deck(folder, "rcnet.sp", "rcnet.sp", **common)]
    for mode in aw_model.MODES:
        first.append(write_deck(folder, "ota_gain.sp", f"ota_gain_{mode}.sp", fixture=fixture,
                                mode=MODE_PIN[mode], file=f"ota_gain_{mode}.txt", **common))
        first.append(write_deck(folder, "noise.sp", f"noise_{mode}.sp", fixture=fixture,
                                mode=MODE_PIN[mode], file=f"noise_{mode}.txt", **common))
    simulate(first)

    # NETWORK
    networks = {}
    for mode in aw_model.MODES:
        freq, y1, y2 = read_admittances(folder / f"rcnet_{mode}.txt")
        # The band follows the network found, not the mode asked for, so that a
        # bank switched by the wrong line is still described.
        _, r2, c = in_mode(mode, fit_network, freq, y1, y2, NETWORK_FIRST_BAND_HZ)
        band = NETWORK_BAND_CORNERS / (2 * math.pi * r2 * c)
        networks[mode] = in_mode(mode, fit_network, freq, y1, y2, band)
    check_network(networks)

    # OTA NOISE WITH THE MEASURED NETWORK
    second = []
    for mode in aw_model.MODES:
        r1, r2, c = networks[mode]
        second.append(write_deck(folder, "ota_noise.sp", f"ota_noise_{mode}.sp", mode=MODE_PIN[mode],
                                 file=f"ota_noise_{mode}.txt", r1=f"{r1:.6g}", r2=f"{r2:.6g}",
                                 c=f"{c:.6g}", **common))
    simulate(second)

    # PARAMETERS
    params = {}
    for mode in aw_model.MODES:
        r1, r2, c = networks[mode]
        rc_corner = 1 / (2 * math.pi * r2 * c)
        freq, gain = read_ota_gain(folder / f"ota_gain_{mode}.txt")
        a0, gbw, p2, out_ohm = in_mode(mode, fit_ota_gain, freq, gain, rc_corner, r2, c, LOAD_OHM, LOAD_FARAD)
        freq, density, _ = read_noise(folder / f"ota_noise_{mode}.txt")
        gain_magnitude = np.abs(aw_model.two_pole_gain(freq, a0, gbw, p2))
        white, flicker_corner, output = in_mode(mode, fit_ota_noise, freq, density, gain_magnitude)
        params[mode] = aw_model.ModeParams(
            source_ohm=SOURCE_OHM, r1_ohm=r1, r2_ohm=r2, c_farad=c, a0=a0, gbw_hz=gbw, p2_hz=p2,
            ota_out_ohm=out_ohm, load_ohm=LOAD_OHM, load_farad=LOAD_FARAD,
            ota_white_v2_hz=white, ota_flicker_corner_hz=flicker_corner, ota_output_v2_hz=output,
            temp_c=float(settings["SIGNOFF_TEMP"]),
        )
    aw_model.save_params(folder / "model_params.json", params,
                         f"by model/bench.py at corner {settings['SIGNOFF_CORNER']}, do not edit")

    # MODEL AGAINST TRANSISTORS
    figures = []
    for mode in aw_model.MODES:
        figures += compare(mode, params[mode], folder / f"noise_{mode}.txt")
    return figures


def in_mode(mode, fit, *arguments):
    try:
        return fit(*arguments)
    except FitError as error:
        raise FitError(f"{mode} mode, {error}") from None


def check_network(networks):
    # Bounds at half the least and twice the greatest drawn value. C is not
    # held to its mode, so that the rows, not the model, judge a bank that is
    # switched by the wrong line.
    bounds = {"r1_ohm": (500, 2e3), "r2_ohm": (3e3, 12e3), "c_farad": (2.3e-12, 100e-12)}
    for mode, (r1, r2, c) in networks.items():
        for name, value in (("r1_ohm", r1), ("r2_ohm", r2), ("c_farad", c)):
            low, high = bounds[name]
            if not low <= value <= high:
                raise FitError(f"network, {mode} mode: {name} {value:.4g} outside {low:g} to {high:g}")


def compare(mode, params, noise_file):
    freq, inoise, onoise = read_noise(noise_file)
    transistor_corner = aw_model.spectrum_corner_hz(freq, onoise / inoise)
    transistor = aw_model.spectrum_rms(freq, inoise, NOISE_FROM_HZ, transistor_corner)
    model = aw_model.integrated_noise(params, NOISE_FROM_HZ, transistor_corner)
    gain = abs(aw_model.closed_loop_gain(aw_model.GAIN_FREQUENCY_HZ, params))
    return [
        (f"gain_{mode}_db", 20 * math.log10(gain)),
        (f"fc_{mode}_mhz", aw_model.corner_hz(params) / 1e6),
        (f"gbw_{mode}_mhz", params.gbw_hz / 1e6),
        (f"fc_transistor_{mode}_mhz", transistor_corner / 1e6),
        (f"noise_model_{mode}_uv", model * 1e6),
        (f"noise_transistor_{mode}_uv", transistor * 1e6),
        (f"noise_{mode}_error_db", abs(20 * math.log10(model / transistor))),
    ]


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
