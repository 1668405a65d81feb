import json
import math
import os
import shutil
import subprocess
import sys
from dataclasses import fields, replace

import numpy as np
import pytest

from conftest import CASES, ROOT
from measure import WrdataError, read_wrdata
from model import aw_model, bench
from model.aw_model import ModeParams, ParamsError
from model import fit as fit_module
from model.fit import FitError, fit_network, fit_ota_gain, fit_ota_noise

BOLTZMANN = 1.380649e-23

# The filter of model_cases.sp, with an OTA noise of our own.
CASE = ModeParams(
    source_ohm=500.0, r1_ohm=1e3, r2_ohm=6e3, c_farad=5.30516e-12,
    a0=1e3, gbw_hz=100e6, p2_hz=200e6, ota_out_ohm=200.0, load_ohm=8e3, load_farad=2.3e-12,
    ota_white_v2_hz=5e-17, ota_flicker_corner_hz=300e3, ota_output_v2_hz=1.5e-16, temp_c=27.0,
)
IDEAL = replace(CASE, a0=1e12, gbw_hz=1e20, p2_hz=1e20, ota_out_ohm=0.0)
NETWORK = (6e3, 5.30516e-12, 8e3, 2.3e-12)  # R2, C, load R and C of the case
RC_CORNER = 1 / (2 * math.pi * 6e3 * 5.30516e-12)
KNOWN_ANSWER_TOLERANCE = 1e-4


def write_lines(folder, name, lines):
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def corner_3db(f_rc):
    """Exactly 3 dB below the 20 kHz gain of a first-order low pass."""
    return f_rc * math.sqrt(10 ** 0.3 * (1 + (20e3 / f_rc) ** 2) - 1)


# REFERENCE BY NODAL ANALYSIS
# One side: the source and R1's noise in series with Z1 into the virtual
# ground, R2's noise current into it, the OTA's noise in series with its
# input, vo = -A (vg + vn) behind the output resistance, into Z2 and the
# load. Each source's output is solved for on its own.

def reference_density(freq, p):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    gains = p.a0 / ((1 + s * p.a0 / (2 * np.pi * p.gbw_hz)) * (1 + s / (2 * np.pi * p.p2_hz)))
    z1 = p.source_ohm + p.r1_ohm
    four_kt = 4 * BOLTZMANN * (p.temp_c + 273.15)
    density = []
    ro = p.ota_out_ohm
    for f, a, y2, y_load in zip(freq, gains, 1 / p.r2_ohm + s * p.c_farad, 1 / p.load_ohm + s * p.load_farad):
        # unknowns vg and vo, rows KCL at the virtual ground and at the output (times Ro)
        matrix = np.array([[-(1 / z1 + y2), y2], [-a + ro * y2, -1 - ro * (y2 + y_load)]])

        def output(source=0, current=0, series=0):
            return np.linalg.solve(matrix, [-source / z1 - current, a * series + ro * current])[1]

        signal = output(source=1)
        resistors = 2 * four_kt * (p.r1_ohm * abs(output(source=1) / signal) ** 2
                                   + abs(output(current=1) / signal) ** 2 / p.r2_ohm)
        ota = p.ota_white_v2_hz * (1 + p.ota_flicker_corner_hz / f) + p.ota_output_v2_hz / abs(a) ** 2
        density.append(math.sqrt(resistors + ota * abs(output(series=1) / signal) ** 2))
    return np.array(density)


def known_answer_error(p):
    """Worst relative error of the model against the ngspice filter case and the nodal reference."""
    data = read_wrdata(CASES / "model_gain.txt", ["outd"])
    freq, outd = data["frequency"], data["outd"]
    gain_error = np.max(np.abs(-aw_model.closed_loop_gain(freq, p) / outd - 1))
    noise_freq = np.logspace(3, 8, 26)
    reference = reference_density(noise_freq, CASE)
    noise_error = np.max(np.abs(aw_model.input_noise_density(noise_freq, p) / reference - 1))
    return max(gain_error, noise_error)


# CLOSED LOOP

def test_ideal_ota_gives_the_resistor_ratio():
    freq = np.array([20e3, 1e6, 5e6, 50e6])
    z2 = 1 / (1 / 6e3 + 2j * np.pi * freq * 5.30516e-12)
    np.testing.assert_allclose(aw_model.closed_loop_gain(freq, IDEAL), -z2 / 1.5e3, rtol=1e-9)
    assert abs(aw_model.closed_loop_gain(1.0, IDEAL)) == pytest.approx(4.0, rel=1e-9)


def test_ideal_ota_gives_the_rc_corner():
    assert aw_model.corner_hz(IDEAL) == pytest.approx(corner_3db(RC_CORNER), rel=1e-7)
    assert aw_model.corner_hz(IDEAL) == pytest.approx(RC_CORNER, rel=3e-3)


def test_finite_ota_against_ngspice():
    assert known_answer_error(CASE) < KNOWN_ANSWER_TOLERANCE
    freq, gain = bench.read_ota_gain(CASES / "model_gain.txt")
    np.testing.assert_allclose(aw_model.loaded_gain(freq, CASE), gain, rtol=1e-4)


def test_finite_gbw_lowers_the_corner_as_in_ngspice():
    data = read_wrdata(CASES / "model_gain.txt", ["outd"])
    transistor = aw_model.spectrum_corner_hz(data["frequency"], np.abs(data["outd"]))
    # 20 points a decade, read between samples
    assert aw_model.corner_hz(CASE) == pytest.approx(transistor, rel=3e-3)
    assert aw_model.corner_hz(CASE) < 0.95 * aw_model.corner_hz(IDEAL)


def test_dc_gain_with_finite_a0():
    loaded = (1e3 - 200 / 6e3) / (1 + 200 * (1 / 6e3 + 1 / 8e3))
    expected = 4 / (1 + 5 / loaded)
    assert abs(aw_model.closed_loop_gain(1.0, CASE)) == pytest.approx(expected, rel=1e-6)


def test_corner_missing_below_the_limit():
    with pytest.raises(ValueError, match="within 3 dB"):
        aw_model.corner_hz(IDEAL, f_max=1e6)


# NOISE

@pytest.mark.parametrize("ota", [{}, {"a0": 50.0}, {"gbw_hz": 5e6, "p2_hz": 20e6}, {"ota_out_ohm": 2e3}])
def test_noise_against_nodal_analysis(ota):
    params = replace(CASE, **ota)
    freq = np.logspace(3, 8, 26)
    np.testing.assert_allclose(aw_model.input_noise_density(freq, params),
                               reference_density(freq, params), rtol=1e-9)


def test_noise_without_output_resistance_does_not_depend_on_the_ota_gain():
    stiff = replace(CASE, ota_out_ohm=0.0, ota_output_v2_hz=0.0)
    freq = np.logspace(3, 8, 26)
    for ota in ({"a0": 50.0}, {"gbw_hz": 5e6, "p2_hz": 20e6}):
        np.testing.assert_allclose(aw_model.input_noise_density(freq, replace(stiff, **ota)),
                                   aw_model.input_noise_density(freq, stiff), rtol=1e-12)


def test_noise_of_the_resistors_alone():
    quiet = replace(CASE, ota_white_v2_hz=0.0, ota_flicker_corner_hz=0.0, ota_output_v2_hz=0.0)
    four_kt = 4 * BOLTZMANN * 300.15
    expected = math.sqrt(2 * four_kt * (1e3 + 1.5e3 ** 2 / 6e3))
    assert aw_model.input_noise_density(1e3, quiet) == pytest.approx(expected, rel=1e-12)


def test_white_model_integrates_to_a_known_rms():
    white = replace(CASE, c_farad=1e-30, ota_flicker_corner_hz=0.0, ota_out_ohm=0.0, ota_output_v2_hz=0.0)
    four_kt = 4 * BOLTZMANN * 300.15
    psd = 2 * four_kt * (1e3 + 1.5e3 ** 2 / 6e3) + 5e-17 * (1 + 1.5e3 / 6e3) ** 2
    expected = math.sqrt(psd * (5e6 - 10e3))
    assert aw_model.integrated_noise(white, 10e3, 5e6) == pytest.approx(expected, rel=1e-9)


def test_model_integral_agrees_with_its_sampled_spectrum():
    freq = np.logspace(3, 8, 301)
    sampled = aw_model.spectrum_rms(freq, aw_model.input_noise_density(freq, CASE), 10e3, 5e6)
    assert aw_model.integrated_noise(CASE, 10e3, 5e6) == pytest.approx(sampled, rel=1e-4)


def test_integration_band_must_not_be_empty():
    with pytest.raises(ValueError, match="empty"):
        aw_model.integrated_noise(CASE, 5e6, 10e3)


# FACTOR OF TWO

@pytest.mark.parametrize("name", [field.name for field in fields(ModeParams)])
def test_factor_of_two_in_each_parameter_is_caught(name):
    doubled = replace(CASE, **{name: 2 * getattr(CASE, name)})
    assert known_answer_error(doubled) > 10 * KNOWN_ANSWER_TOLERANCE


# SAMPLED SPECTRA

def test_white_density_integrates_to_a_known_rms():
    freq = np.logspace(3, 8, 151)
    density = np.full_like(freq, 10e-9)
    assert aw_model.spectrum_rms(freq, density, 10e3, 1.01e6) == pytest.approx(10e-6, rel=1e-12)


def test_flicker_density_integrates_to_a_known_rms():
    freq = np.logspace(3, 8, 51)
    density = np.sqrt(1e-12 / freq)
    expected = math.sqrt(1e-12 * math.log(1e6 / 1e4))
    assert aw_model.spectrum_rms(freq, density, 1e4, 1e6) == pytest.approx(expected, rel=1e-9)


def test_noise_case_from_ngspice():
    freq, inoise, onoise = bench.read_noise(CASES / "model_noise.txt")
    thermal = math.sqrt(4 * BOLTZMANN * 300.15 * 1e3)
    np.testing.assert_allclose(inoise, thermal, rtol=1e-5)
    assert aw_model.spectrum_corner_hz(freq, onoise / inoise) == pytest.approx(corner_3db(1e6), rel=2e-4)
    assert aw_model.spectrum_rms(freq, inoise, 10e3, 1e6) == pytest.approx(thermal * math.sqrt(990e3), rel=1e-5)


@pytest.mark.parametrize("low, high", [(500.0, 1e6), (10e3, 200e6)])
def test_band_outside_the_data_is_refused(low, high):
    freq, inoise, _ = bench.read_noise(CASES / "model_noise.txt")
    with pytest.raises(ValueError, match="not inside"):
        aw_model.spectrum_rms(freq, inoise, low, high)


def test_gain_that_never_falls_is_refused():
    freq = np.logspace(3, 8, 51)
    with pytest.raises(ValueError, match="within 3 dB"):
        aw_model.spectrum_corner_hz(freq, np.full_like(freq, 4.0))


# FITS

def test_network_fit_recovers_the_case():
    freq, y1, y2 = bench.read_admittances(CASES / "model_rcnet.txt")
    r1, r2, c = fit_network(freq, y1, y2, 10e6)
    assert (r1, r2, c) == pytest.approx((1e3, 6e3, 5.30516e-12), rel=1e-6)


def test_network_fit_refuses_a_series_resistance():
    freq = np.logspace(4, 7, 31)
    bank = 1 / (2e3 + 1 / (2j * np.pi * freq * 50e-12))
    with pytest.raises(FitError, match="misfit"):
        fit_network(freq, np.full_like(freq, 1e-3), 1 / 6e3 + bank, 10e6)


def test_network_fit_keeps_r1_of_a_split_input_resistor():
    # 500 + 500 ohm with 42 pF from the midpoint to ground: L = C R1a R1b,
    # pole at 15 MHz
    freq = np.logspace(4, 6, 21)
    y1 = 1 / (1e3 + 2j * np.pi * freq * 42e-12 * 500 * 500)
    y2 = 1 / 6e3 + 2j * np.pi * freq * 50e-12
    r1, r2, c = fit_network(freq, y1, y2, 1e6)
    assert (r1, r2, c) == pytest.approx((1e3, 6e3, 50e-12), rel=1e-9)


def test_network_fit_refuses_a_pole_of_y1_near_the_band():
    # pole at 1e3 / (2 pi 420 pF * 250 ohm) = 1.5 MHz, top of the band 10 MHz
    freq = np.logspace(4, 7, 31)
    y1 = 1 / (1e3 + 2j * np.pi * freq * 420e-12 * 500 * 500)
    with pytest.raises(FitError, match="too close"):
        fit_network(freq, y1, 1 / 6e3 + 2j * np.pi * freq * 5e-12, 10e6)


def test_network_fit_refuses_a_capacitor_across_r1():
    freq = np.logspace(4, 7, 31)
    y1 = 1e-3 + 2j * np.pi * freq * 2e-12
    with pytest.raises(FitError, match="leads"):
        fit_network(freq, y1, 1 / 6e3 + 2j * np.pi * freq * 5e-12, 10e6)


@pytest.mark.parametrize("wide, narrow", [(1.0e-12, 50.4e-12), (4.69e-12, 210e-12)])
def test_network_out_of_bounds_is_refused(wide, narrow):
    with pytest.raises(FitError, match="c_farad"):
        bench.check_network({"wide": (1e3, 6e3, wide), "narrow": (1e3, 6e3, narrow)})


@pytest.mark.parametrize("wide, narrow", [(4.69e-12, 50.4e-12), (50.4e-12, 4.69e-12)])
def test_network_of_either_mode_is_described(wide, narrow):
    bench.check_network({"wide": (1e3, 6e3, wide), "narrow": (1e3, 6e3, narrow)})


def test_ota_gain_fit_recovers_the_case():
    freq, gain = bench.read_ota_gain(CASES / "model_gain.txt")
    a0, gbw, p2, out_ohm = fit_ota_gain(freq, gain, RC_CORNER, *NETWORK)
    assert a0 == pytest.approx(1e3, rel=1e-4)
    assert gbw == pytest.approx(100e6, rel=1e-4)
    assert p2 == pytest.approx(200e6, rel=1e-3)
    assert out_ohm == pytest.approx(200, rel=1e-3)


def test_ota_gain_fit_needs_a_dc_plateau():
    freq = np.logspace(5, 8, 61)
    gain = aw_model.two_pole_gain(freq, 1e3, 100e6, 200e6)
    with pytest.raises(FitError, match="no DC plateau"):
        fit_ota_gain(freq, gain, RC_CORNER, *NETWORK)


def test_ota_gain_fit_refuses_a_doublet_at_the_corner():
    freq = np.logspace(3, 8, 101)
    gain = aw_model.two_pole_gain(freq, 1e3, 100e6, 200e6) * (1 + 1j * freq / 2e6) / (1 + 1j * freq / 6e6)
    with pytest.raises(FitError, match="misfit"):
        fit_ota_gain(freq, gain, RC_CORNER, *NETWORK)


def test_ota_gain_fit_refuses_a_second_pole_below_the_corner():
    freq = np.logspace(3, 8, 101)
    gain = aw_model.two_pole_gain(freq, 1e3, 100e6, 3e6)
    with pytest.raises(FitError, match="outside"):
        fit_ota_gain(freq, gain, RC_CORNER, *NETWORK)


def test_ota_gain_fit_refuses_a_low_a0():
    freq = np.logspace(3, 8, 101)
    with pytest.raises(FitError, match="a0"):
        fit_ota_gain(freq, aw_model.two_pole_gain(freq, 50, 100e6, 200e6), RC_CORNER, *NETWORK)


OTA_GAIN = np.abs(aw_model.two_pole_gain(np.logspace(3, 8, 151), 1e3, 100e6, 200e6))


def test_ota_noise_fit_recovers_known_terms():
    freq = np.logspace(3, 8, 151)
    density = np.sqrt(5e-17 * (1 + 300e3 / freq) + 1.5e-16 / OTA_GAIN ** 2)
    white, corner, output = fit_ota_noise(freq, density, OTA_GAIN)
    assert white == pytest.approx(5e-17, rel=1e-9)
    assert corner == pytest.approx(300e3, rel=1e-9)
    assert output == pytest.approx(1.5e-16, rel=1e-9)


def test_ota_noise_fit_refuses_a_steeper_rise():
    freq = np.logspace(3, 8, 151)
    density = np.sqrt(5e-17 * (1 + 300e3 / freq + (freq / 1e6) ** 4))
    with pytest.raises(FitError, match="misfit"):
        fit_ota_noise(freq, density, OTA_GAIN)


def test_ota_noise_fit_refuses_a_short_sweep():
    freq = np.logspace(3, 3.2, 4)
    with pytest.raises(FitError, match="fewer than"):
        fit_ota_noise(freq, np.full_like(freq, 7e-9), np.full_like(freq, 1e3))


def test_ota_noise_fit_refuses_a_gain_of_another_length():
    freq = np.logspace(3, 8, 151)
    with pytest.raises(FitError, match="one value per frequency"):
        fit_ota_noise(freq, np.full_like(freq, 7e-9), OTA_GAIN[:-1])


# READERS

@pytest.mark.parametrize("reader", [bench.read_admittances, bench.read_ota_gain, bench.read_noise])
def test_readers_refuse_a_missing_file(tmp_path, reader):
    with pytest.raises(WrdataError, match="cannot read"):
        reader(tmp_path / "absent.txt")


@pytest.mark.parametrize("reader, name", [
    (bench.read_admittances, "model_rcnet.txt"),
    (bench.read_ota_gain, "model_gain.txt"),
    (bench.read_noise, "model_noise.txt"),
])
def test_readers_refuse_a_truncated_line(tmp_path, reader, name):
    lines = (CASES / name).read_text().splitlines()
    lines[5] = lines[5].rsplit(maxsplit=1)[0]
    with pytest.raises(WrdataError, match="values for"):
        reader(write_lines(tmp_path, name, lines))


@pytest.mark.parametrize("reader, name, vector", [
    (bench.read_admittances, "model_rcnet.txt", "i(voutn)"),
    (bench.read_ota_gain, "model_gain.txt", "vgd"),
    (bench.read_noise, "model_noise.txt", "onoise_spectrum"),
])
def test_readers_refuse_a_missing_vector(tmp_path, reader, name, vector):
    lines = (CASES / name).read_text().splitlines()
    lines[0] = lines[0].replace(vector, "v(other)")
    with pytest.raises(WrdataError, match="no vector"):
        reader(write_lines(tmp_path, name, lines))


@pytest.mark.parametrize("reader, name", [
    (bench.read_admittances, "model_rcnet.txt"),
    (bench.read_ota_gain, "model_gain.txt"),
    (bench.read_noise, "model_noise.txt"),
])
def test_readers_refuse_a_short_sweep(tmp_path, reader, name):
    lines = (CASES / name).read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) <= 5e6]
    with pytest.raises(bench.BenchError, match="does not cover"):
        reader(write_lines(tmp_path, name, lines[:1] + kept))


def test_admittances_of_unequal_sides_are_refused(tmp_path):
    lines = (CASES / "model_rcnet.txt").read_text().splitlines()
    header = lines[0].split()
    column = header.index("i(voutn)")
    changed = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        words[column] = f"{float(words[column]) * 1.05:.8e}"
        changed.append(" ".join(words))
    with pytest.raises(bench.BenchError, match="y2 of the two sides differ"):
        bench.read_admittances(write_lines(tmp_path, "rcnet.txt", changed))


def test_negative_noise_is_refused(tmp_path):
    lines = (CASES / "model_noise.txt").read_text().splitlines()
    words = lines[10].split()
    words[1] = "-" + words[1]
    lines[10] = " ".join(words)
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.read_noise(write_lines(tmp_path, "noise.txt", lines))


def test_noise_file_is_not_an_ota_gain(tmp_path):
    with pytest.raises(WrdataError, match="no vector"):
        bench.read_ota_gain(CASES / "model_noise.txt")


# PARAMETER FILES

def test_params_case_loads():
    params = aw_model.load_params(CASES / "model_params.json")
    assert set(params) == {"wide", "narrow"}
    assert params["wide"].c_farad == 4.69e-12
    assert params["narrow"].c_farad == 50.39e-12
    assert params["narrow"].gbw_hz == 31.8e6
    assert params["narrow"].ota_out_ohm == 730.0


def test_params_round_trip(tmp_path):
    params = {"wide": CASE, "narrow": replace(CASE, c_farad=50e-12)}
    aw_model.save_params(tmp_path / "params.json", params, "by tests/test_model.py")
    text = (tmp_path / "params.json").read_text()
    assert text.splitlines()[1].strip().startswith('"generated": "by tests/test_model.py"')
    assert aw_model.load_params(tmp_path / "params.json") == params


def _drop_mode(document):
    del document["narrow"]


def _drop_field(document):
    del document["wide"]["gbw_hz"]


def _add_field(document):
    document["narrow"]["gbw_mhz"] = 26.5


def _text_value(document):
    document["wide"]["r1_ohm"] = "1k"


def _bool_value(document):
    document["wide"]["a0"] = True


def _nan_value(document):
    document["narrow"]["p2_hz"] = float("nan")


def _negative_value(document):
    document["wide"]["r2_ohm"] = -6000.0


def _zero_capacitance(document):
    document["narrow"]["c_farad"] = 0.0


def _below_absolute_zero(document):
    document["wide"]["temp_c"] = -300.0


@pytest.mark.parametrize("change", [
    _drop_mode, _drop_field, _add_field, _text_value, _bool_value, _nan_value,
    _negative_value, _zero_capacitance, _below_absolute_zero,
])
def test_garbled_params_are_refused(tmp_path, change):
    document = json.loads((CASES / "model_params.json").read_text())
    change(document)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(document))
    with pytest.raises(ParamsError):
        aw_model.load_params(path)


@pytest.mark.parametrize("text", ["", "[1, 2]", '{"wide": {'])
def test_unreadable_params_are_refused(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises(ParamsError):
        aw_model.load_params(path)


def test_missing_params_file_is_refused(tmp_path):
    with pytest.raises(ParamsError, match="cannot read"):
        aw_model.load_params(tmp_path / "absent.json")


def test_zero_flicker_corner_is_allowed(tmp_path):
    document = json.loads((CASES / "model_params.json").read_text())
    document["wide"]["ota_flicker_corner_hz"] = 0
    path = tmp_path / "params.json"
    path.write_text(json.dumps(document))
    assert aw_model.load_params(path)["wide"].ota_flicker_corner_hz == 0.0


# BENCH

def test_deck_with_a_missing_value_is_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="@R1@"):
        bench.write_deck(tmp_path, "ota_noise.sp", "deck.sp", header="h", netlist="n", mode="0",
                         file="out.txt", r2="6k", c="4.69p")


def test_every_template_placeholder_is_filled(tmp_path):
    values = dict(header="h", netlist="n", fixture="f", mode="0", file="out.txt",
                  r1="1k", r2="6k", c="4.69p")
    for template in ["rcnet.sp", "ota_gain.sp", "noise.sp", "ota_noise.sp"]:
        deck = bench.write_deck(tmp_path, template, template, **values).read_text()
        assert "@" not in deck
        assert deck.startswith("* model: ")


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


@pytest.mark.ngspice
def test_ngspice_errors_are_caught(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    good = tmp_path / "good.sp"
    good.write_text("good\nV1 a 0 dc 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n")
    bad = tmp_path / "bad.sp"
    bad.write_text("bad\nV1 a 0 dc 1\nR1 a 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    assert bench.run_ngspice(good) is None
    assert "bad.sp" in bench.run_ngspice(bad)
    with pytest.raises(bench.BenchError, match="bad.sp"):
        bench.simulate([good, bad])


def test_a_singular_matrix_counts_unless_stepping_completed():
    warning = "Warning: singular matrix:  check node xdut.n1"
    assert bench.unrecovered([warning, "Note: Dynamic gmin stepping completed"]) == []
    assert bench.unrecovered([warning, "Note: source stepping completed", warning]) == [warning]
    assert bench.unrecovered([warning, "Note: Starting dynamic gmin stepping"]) == [warning]
    assert bench.unrecovered(["No. of Data Rows : 1"]) == []


def test_ota_gain_fit_accepts_a_second_pole_that_the_data_do_not_show():
    freq = np.logspace(3, 8, 101)
    case = replace(CASE, p2_hz=1e14)
    a0, gbw, p2, out_ohm = fit_ota_gain(freq, aw_model.loaded_gain(freq, case), RC_CORNER, *NETWORK)
    # Any p2 far above the fit's top serves, and Ro trades against it, so the
    # test holds the fitted closed loop to the true one.
    assert p2 > 5 * fit_module.FIT_TOP_HZ
    fitted = replace(case, a0=a0, gbw_hz=gbw, p2_hz=p2, ota_out_ohm=out_ohm)
    band = freq <= fit_module.FIT_TOP_HZ
    np.testing.assert_allclose(aw_model.closed_loop_gain(freq[band], fitted),
                               aw_model.closed_loop_gain(freq[band], case), rtol=0.02)
