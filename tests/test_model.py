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
from model import aw_model, bench, extract
from model.aw_model import ModeParams, Network, Ota, ParamsError, Segments, Step
from model.extract import ExtractError

BOLTZMANN = 1.380649e-23
FOUR_KT = 4 * BOLTZMANN * 300.15
AXIS = tuple(np.geomspace(100.0, 1e10, 9))
KNOWN_ANSWER_TOLERANCE = 1e-4

# SIMPLE CASE
# Ideal OTA, no stopband capacitor and no parasitics: per side Rs 500, Ra 3k,
# Rb 1.5k, R1 500 + 500, R2 6k, C2 5.30516p (RC corner 5 MHz).
OTA_NOISE = 5e-17


def flat_ota(gain=1e9, noise=OTA_NOISE):
    return Ota(frequency_hz=AXIS, gain=tuple((gain, 0.0) for _ in AXIS), out_ohm=tuple((0.0, 0.0) for _ in AXIS),
               in_siemens=tuple((0.0, 0.0) for _ in AXIS), reverse_siemens=tuple((0.0, 0.0) for _ in AXIS),
               noise_v2_hz=tuple(noise for _ in AXIS))


SIMPLE_NETWORK = Network(
    source_ohm=500.0, r1a_ohm=500.0, r1b_ohm=500.0, midpoint_farad=0.0, stop_farad=0.0, stop_switch_ohm=0.0,
    ground_farad=0.0, ground_siemens=0.0, r2_ohm=6e3, c2_farad=5.30516e-12, bank_farad=0.0, bank_switch_ohm=0.0,
    output_farad=0.0, load_ohm=10e3, load_farad=0.0,
)
SIMPLE_SEGMENTS = {
    "12db": Segments(3e3, 1.5e3, None, 2.0, 0.0, 0.0, 0.0),
    "6db": Segments(3e3, 1.5e3, 4.0, None, 0.0, 0.0, 0.0),
    "0db": Segments(3e3, 1.5e3, None, None, 0.0, 0.0, 0.0),
}
# Ra and Rb with their switches, per step
SEGMENT_OHM = {"12db": 4.5e3 * 2 / 4502, "6db": 3e3 * 4 / 3004 + 1.5e3, "0db": 4.5e3}
SIMPLE = ModeParams(temp_c=27.0, steps={
    step: Step(network=SIMPLE_NETWORK, segments=SIMPLE_SEGMENTS[step], ota=flat_ota()) for step in aw_model.STEPS})
RC_CORNER = 1 / (2 * math.pi * 6e3 * 5.30516e-12)


def write_lines(folder, name, lines):
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def corner_3db(f_rc):
    """Exactly 3 dB below the 20 kHz gain of a first-order low pass."""
    return f_rc * math.sqrt(10 ** 0.3 * (1 + (20e3 / f_rc) ** 2) - 1)


def feedback(freq, network=SIMPLE_NETWORK):
    return 1 / (1 / network.r2_ohm + 2j * np.pi * np.asarray(freq) * network.c2_farad)


# CASE FROM NGSPICE
# model_cases.sp and model_block_case.sp, read and extracted as model/bench.py does.

def case_params(mode="wide"):
    def network_run(run, kind):
        return bench.read_network(CASES / f"model_network_{run}_{kind}.txt")

    wide = network_run("wide_12db", "source"), network_run("wide_12db", "output")
    narrow = (network_run("narrow_12db", "source"), network_run("narrow_12db", "output")) if mode == "narrow" else None
    network = extract.network(*wide, 500.0, 10e3, 2e-12, narrow=narrow)
    segments = extract.segments("12db", wide[0], network_run("wide_0db", "source"), 500.0)
    freq, _, output_noise = bench.read_noise(CASES / "model_ota_noise.txt")
    ota = extract.ota(bench.read_ota(CASES / "model_ota_drive.txt", driven=True),
                      bench.read_ota(CASES / "model_ota_inject.txt", driven=False), freq, output_noise)
    return ModeParams(temp_c=27.0, steps={step: Step(network=network, segments=segments, ota=ota)
                                          for step in aw_model.STEPS})


CASE = case_params()


def case_error(params):
    """Worst relative error of the model's gain and noise against the closed-loop ngspice case."""
    freq, gain = bench.read_response(CASES / "model_response.txt")
    noise_freq, inoise, _ = bench.read_noise(CASES / "model_noise.txt")
    return max(float(np.max(np.abs(aw_model.closed_loop_gain(freq, params) / gain - 1))),
               float(np.max(np.abs(aw_model.input_noise_density(noise_freq, params) / inoise - 1))))


# CLOSED LOOP

@pytest.mark.parametrize("step", aw_model.STEPS)
def test_ideal_ota_gives_the_resistor_ratio(step):
    freq = np.array([1e3, 20e3, 1e6, 5e6, 50e6])
    r1t = 500 + SEGMENT_OHM[step] + 1e3
    np.testing.assert_allclose(aw_model.closed_loop_gain(freq, SIMPLE, step), feedback(freq) / r1t, rtol=1e-7)


def test_gain_steps_are_12_6_and_0_db():
    gains = [20 * math.log10(abs(complex(aw_model.closed_loop_gain(1e3, SIMPLE, step)))) for step in aw_model.STEPS]
    assert gains == pytest.approx([12.03, 6.01, 0.0], abs=0.01)


def test_ideal_ota_gives_the_rc_corner():
    assert aw_model.corner_hz(SIMPLE) == pytest.approx(corner_3db(RC_CORNER), rel=1e-7)


def test_stopband_capacitor_as_a_t_network():
    # 6 pF from the midpoint: the current into the virtual ground is
    # e / (Ro + R1b + s Cm Ro R1b), with Ro = Rs + segments + R1a.
    network = replace(SIMPLE_NETWORK, midpoint_farad=6e-12)
    params = replace(SIMPLE, steps={step: replace(SIMPLE.steps[step], network=network) for step in aw_model.STEPS})
    freq = np.array([1e3, 1e6, 10e6, 100e6])
    outer = 500 + SEGMENT_OHM["12db"] + 500
    z1 = outer + 500 + 2j * np.pi * freq * 6e-12 * outer * 500
    np.testing.assert_allclose(aw_model.closed_loop_gain(freq, params), feedback(freq) / z1, rtol=1e-7)


def test_noise_gain_of_the_ideal_ota():
    freq = np.array([1e3, 1e6, 10e6])
    r1t = 1.5e3 + SEGMENT_OHM["12db"]
    np.testing.assert_allclose(aw_model.noise_gain(freq, SIMPLE), 1 + r1t / feedback(freq), rtol=1e-7)


@pytest.mark.parametrize("step", aw_model.STEPS)
def test_noise_of_the_simple_case(step):
    # Segments and R1 in series with the source, R2 through R1t / R2, the OTA
    # through 1 + R1t / Z2, both sides.
    freq = np.array([1e3, 1e6, 10e6])
    segments, r1t = SEGMENT_OHM[step], 1.5e3 + SEGMENT_OHM[step]
    resistors = 2 * FOUR_KT * (segments + 1e3 + r1t ** 2 / 6e3)
    expected = np.sqrt(resistors + OTA_NOISE * np.abs(1 + r1t / feedback(freq)) ** 2)
    np.testing.assert_allclose(aw_model.input_noise_density(freq, SIMPLE, step), expected, rtol=1e-7)


def test_white_model_integrates_to_a_known_rms():
    network = replace(SIMPLE_NETWORK, c2_farad=1e-30)
    white = replace(SIMPLE, steps={"12db": replace(SIMPLE.steps["12db"], network=network)})
    r1t = 1.5e3 + SEGMENT_OHM["12db"]
    psd = 2 * FOUR_KT * (SEGMENT_OHM["12db"] + 1e3 + r1t ** 2 / 6e3) + OTA_NOISE * (1 + r1t / 6e3) ** 2
    assert aw_model.integrated_noise(white, 10e3, 5e6) == pytest.approx(math.sqrt(psd * (5e6 - 10e3)), rel=1e-9)


def test_model_integral_agrees_with_its_sampled_spectrum():
    freq = np.logspace(3, 8, 301)
    sampled = aw_model.spectrum_rms(freq, aw_model.input_noise_density(freq, CASE), 10e3, 5e6)
    assert aw_model.integrated_noise(CASE, 10e3, 5e6) == pytest.approx(sampled, rel=1e-4)


def test_integration_band_must_not_be_empty():
    with pytest.raises(ValueError, match="empty"):
        aw_model.integrated_noise(SIMPLE, 5e6, 10e3)


def test_corner_missing_below_the_limit():
    with pytest.raises(ValueError, match="within 3 dB"):
        aw_model.corner_hz(SIMPLE, f_max=1e6)


def test_frequency_outside_the_ota_data_is_refused():
    with pytest.raises(ValueError, match="outside the OTA's data"):
        aw_model.closed_loop_gain(20e9, SIMPLE)


def test_unknown_step_is_refused():
    with pytest.raises(ValueError, match="no gain step"):
        aw_model.closed_loop_gain(1e3, SIMPLE, "3db")


def test_unity_gain_of_a_one_pole_ota():
    freq = np.geomspace(1e3, 1e9, 121)
    gain = 1e3 / (1 + 1j * freq / 1e5)
    ota = replace(flat_ota(), frequency_hz=tuple(freq), gain=tuple((g.real, g.imag) for g in gain),
                  out_ohm=((0.0, 0.0),) * 121, in_siemens=((0.0, 0.0),) * 121,
                  reverse_siemens=((0.0, 0.0),) * 121, noise_v2_hz=(1.0,) * 121)
    assert aw_model.unity_gain_hz(ota) == pytest.approx(1e8, rel=2e-3)


# EXTRACTED CASE

def test_case_extraction_recovers_the_network():
    wide, narrow = CASE.steps["12db"].network, case_params("narrow").steps["12db"].network
    assert (wide.r1a_ohm, wide.r1b_ohm, wide.r2_ohm) == pytest.approx((500, 500, 6e3), rel=1e-6)
    # Capacitors across the midpoints count twice per side, and two 9 pF
    # branches of 50 ohm make 36 pF through 12.5 ohm.
    assert wide.midpoint_farad == pytest.approx(6e-12, rel=1e-6)
    assert (wide.c2_farad, wide.ground_farad, wide.output_farad) == pytest.approx((4.69e-12, 0.1e-12, 0.2e-12), rel=1e-5)
    assert wide.ground_siemens == pytest.approx(1 / 2e6, rel=1e-4)
    assert (narrow.stop_farad, narrow.stop_switch_ohm) == pytest.approx((36e-12, 12.5), rel=1e-5)
    assert (narrow.bank_farad, narrow.bank_switch_ohm) == pytest.approx((45e-12, 30), rel=1e-6)
    assert wide.stop_farad == wide.bank_farad == 0


def test_case_extraction_recovers_the_segments():
    segments = CASE.steps["12db"].segments
    assert (segments.segment_a_ohm, segments.segment_b_ohm, segments.switch_b_ohm) == pytest.approx(
        (3e3, 1.5e3, 2.0), rel=1e-5)
    assert segments.switch_a_ohm is None
    # The 2 ohm switch joins the input and tap b, which share their 0.35 pF.
    assert (segments.input_farad, segments.tap_a_farad, segments.tap_b_farad) == pytest.approx(
        (0.175e-12, 0.1e-12, 0.175e-12), rel=1e-4)


def test_case_extraction_recovers_the_ota():
    ota = CASE.steps["12db"].ota
    freq = np.array(ota.frequency_hz)
    gain, out_ohm, in_siemens, reverse, noise = aw_model.ota_at(freq, ota)
    # The 5 fF from each output to its held input shunts the 200 ohm and
    # feeds the input forward to the Thevenin voltage.
    feedthrough = 2j * np.pi * freq * 5e-15 * 200
    np.testing.assert_allclose(gain, (1e3 / (1 + 1j * freq / 1e5) + feedthrough) / (1 + feedthrough), rtol=1e-5)
    np.testing.assert_allclose(out_ohm, 200 / (1 + feedthrough), rtol=1e-5)
    np.testing.assert_allclose(in_siemens, 2j * np.pi * freq * 2.005e-12, rtol=1e-5)
    np.testing.assert_allclose(reverse, -2j * np.pi * freq * 5e-15, rtol=1e-5)
    assert math.sqrt(noise[0]) == pytest.approx(math.sqrt(4 * BOLTZMANN * 300.15 * 1e9) / 1e3, rel=1e-4)


def test_case_against_ngspice():
    freq, gain = bench.read_response(CASES / "model_response.txt")
    np.testing.assert_allclose(aw_model.closed_loop_gain(freq, CASE), gain, rtol=KNOWN_ANSWER_TOLERANCE)
    # The block bench's network makes noise of its own, which En takes in
    # as well, about 0.4% of the density at 100 MHz.
    noise_freq, inoise, _ = bench.read_noise(CASES / "model_noise.txt")
    band = noise_freq <= 100e6
    np.testing.assert_allclose(aw_model.input_noise_density(noise_freq[band], CASE), inoise[band], rtol=5e-3)


@pytest.mark.parametrize("name", ["r1a_ohm", "r1b_ohm", "midpoint_farad", "r2_ohm", "c2_farad", "output_farad",
                                  "load_ohm", "load_farad", "ground_farad"])
def test_factor_of_two_in_a_network_element_is_caught(name):
    step = CASE.steps["12db"]
    network = replace(step.network, **{name: 2 * getattr(step.network, name)})
    assert case_error(replace(CASE, steps={"12db": replace(step, network=network)})) > 1e-3


@pytest.mark.parametrize("name", ["segment_a_ohm", "segment_b_ohm", "switch_b_ohm", "tap_b_farad"])
def test_factor_of_two_in_a_segment_is_caught(name):
    step = CASE.steps["12db"]
    segments = replace(step.segments, **{name: 2 * getattr(step.segments, name)})
    assert case_error(replace(CASE, steps={"12db": replace(step, segments=segments)})) > 1e-3


def test_response_error_of_the_case():
    freq, gain = bench.read_response(CASES / "model_response.txt")
    assert bench.response_error_db(CASE, "12db", freq, gain, (1e3, 100e6)) < 1e-3
    assert bench.response_error_db(replace(CASE, steps={"12db": replace(
        CASE.steps["12db"], network=replace(CASE.steps["12db"].network, midpoint_farad=0.0))}),
        "12db", freq, gain, (1e3, 100e6)) > 3


def test_response_band_outside_the_sweep_is_refused():
    freq, gain = bench.read_response(CASES / "model_response.txt")
    with pytest.raises(bench.BenchError, match="does not cover"):
        bench.response_error_db(CASE, "12db", freq, gain, (100.0, 100e6))


def test_network_misfit_of_the_case_is_small():
    run = bench.read_network(CASES / "model_network_wide_12db_source.txt")
    step = CASE.steps["12db"]
    assert extract.network_misfit(step.network, step.segments, run, 27.0, 1e9) < 1e-4
    wrong = replace(step.network, c2_farad=2 * step.network.c2_farad)
    assert extract.network_misfit(wrong, step.segments, run, 27.0, 1e9) > extract.NETWORK_MISFIT


def test_ota_runs_on_other_axes_are_refused():
    drive = bench.read_ota(CASES / "model_ota_drive.txt", driven=True)
    inject = bench.read_ota(CASES / "model_ota_inject.txt", driven=False)
    freq, _, output_noise = bench.read_noise(CASES / "model_ota_noise.txt")
    with pytest.raises(ExtractError, match="frequency axis"):
        extract.ota(drive, inject, freq * 1.01, output_noise)
    with pytest.raises(ExtractError, match="under"):
        extract.ota(replace(drive, vo=drive.vo / 1e3), inject, freq, output_noise)


def test_negative_branch_is_refused():
    with pytest.raises(ExtractError, match="branch"):
        extract._branch(-1e-3 + 1e-3j, 2 * math.pi * 1e7, "bank")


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


@pytest.mark.parametrize("low, high", [(500.0, 1e6), (10e3, 2e9)])
def test_band_outside_the_data_is_refused(low, high):
    freq, inoise, _ = bench.read_noise(CASES / "model_noise.txt")
    with pytest.raises(ValueError, match="not inside"):
        aw_model.spectrum_rms(freq, inoise, low, high)


def test_gain_that_never_falls_is_refused():
    freq = np.logspace(3, 8, 51)
    with pytest.raises(ValueError, match="within 3 dB"):
        aw_model.spectrum_corner_hz(freq, np.full_like(freq, 4.0))


# READERS

READERS = [
    (bench.read_network, "model_network_wide_12db_source.txt", "i(voutn)"),
    (lambda path: bench.read_ota(path, driven=True), "model_ota_drive.txt", "i(voutp)"),
    (lambda path: bench.read_ota(path, driven=False), "model_ota_inject.txt", "i(vinjn)"),
    (bench.read_noise, "model_ota_noise.txt", "onoise_spectrum"),
    (bench.read_response, "model_response.txt", "gain"),
]


@pytest.mark.parametrize("reader, name, vector", READERS)
def test_readers_refuse_a_missing_file(tmp_path, reader, name, vector):
    with pytest.raises(WrdataError, match="cannot read"):
        reader(tmp_path / name)


@pytest.mark.parametrize("reader, name, vector", READERS)
def test_readers_refuse_a_truncated_line(tmp_path, reader, name, vector):
    lines = (CASES / name).read_text().splitlines()
    lines[5] = lines[5].rsplit(maxsplit=1)[0]
    with pytest.raises(WrdataError, match="values for"):
        reader(write_lines(tmp_path, name, lines))


@pytest.mark.parametrize("reader, name, vector", READERS)
def test_readers_refuse_a_missing_vector(tmp_path, reader, name, vector):
    lines = (CASES / name).read_text().splitlines()
    lines[0] = lines[0].replace(vector, "v(other)")
    with pytest.raises(WrdataError, match="no vector"):
        reader(write_lines(tmp_path, name, lines))


@pytest.mark.parametrize("reader, name, vector", READERS)
def test_readers_refuse_a_short_sweep(tmp_path, reader, name, vector):
    lines = (CASES / name).read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) <= 5e6]
    with pytest.raises(bench.BenchError, match="does not cover"):
        reader(write_lines(tmp_path, name, lines[:1] + kept))


@pytest.mark.parametrize("reader, name, vector", READERS)
def test_readers_refuse_nan(tmp_path, reader, name, vector):
    lines = (CASES / name).read_text().splitlines()
    words = lines[10].split()
    words[-1] = "nan"
    lines[10] = " ".join(words)
    with pytest.raises((bench.BenchError, WrdataError)):
        reader(write_lines(tmp_path, name, lines))


def test_unequal_sides_are_refused(tmp_path):
    lines = (CASES / "model_ota_drive.txt").read_text().splitlines()
    column = lines[0].split().index("v(outn)")
    changed = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        words[column] = f"{float(words[column]) * 1.05:.8e}"
        changed.append(" ".join(words))
    with pytest.raises(bench.BenchError, match="output voltage of the two sides differ"):
        bench.read_ota(write_lines(tmp_path, "drive.txt", changed), driven=True)


def test_negative_noise_is_refused(tmp_path):
    lines = (CASES / "model_noise.txt").read_text().splitlines()
    words = lines[10].split()
    words[1] = "-" + words[1]
    lines[10] = " ".join(words)
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.read_noise(write_lines(tmp_path, "noise.txt", lines))


def test_noise_file_is_not_a_network_run():
    with pytest.raises(WrdataError, match="no vector"):
        bench.read_network(CASES / "model_noise.txt")


def test_real_response_is_refused(tmp_path):
    lines = (CASES / "model_noise.txt").read_text().splitlines()
    lines[0] = lines[0].replace("inoise_spectrum", "gain")
    with pytest.raises(bench.BenchError, match="not complex"):
        bench.read_response(write_lines(tmp_path, "response.txt", lines))


# PARAMETER FILES

def saved_case(tmp_path):
    path = tmp_path / "params.json"
    aw_model.save_params(path, {"wide": CASE, "narrow": case_params("narrow")}, "by tests/test_model.py")
    return path


def test_params_round_trip(tmp_path):
    path = saved_case(tmp_path)
    assert path.read_text().splitlines()[1].strip().startswith('"generated": "by tests/test_model.py"')
    loaded = aw_model.load_params(path)
    assert loaded["wide"] == CASE
    assert loaded["narrow"].steps["12db"].network.bank_farad == pytest.approx(45e-12, rel=1e-6)
    freq = np.geomspace(1e3, 1e8, 11)
    np.testing.assert_array_equal(aw_model.closed_loop_gain(freq, loaded["wide"]),
                                  aw_model.closed_loop_gain(freq, CASE))


def _drop_mode(document):
    del document["narrow"]


def _drop_step(document):
    del document["wide"]["steps"]["6db"]


def _drop_field(document):
    del document["wide"]["steps"]["12db"]["network"]["r2_ohm"]


def _add_field(document):
    document["narrow"]["steps"]["0db"]["segments"]["switch_c_ohm"] = 3.0


def _text_value(document):
    document["wide"]["steps"]["12db"]["network"]["r1a_ohm"] = "500"


def _bool_value(document):
    document["wide"]["steps"]["12db"]["segments"]["segment_a_ohm"] = True


def _nan_value(document):
    document["narrow"]["steps"]["12db"]["ota"]["gain"][3][0] = float("nan")


def _negative_value(document):
    document["wide"]["steps"]["6db"]["network"]["c2_farad"] = -4.69e-12


def _zero_resistance(document):
    document["wide"]["steps"]["6db"]["network"]["r1b_ohm"] = 0.0


def _short_column(document):
    document["wide"]["steps"]["0db"]["ota"]["out_ohm"].pop()


def _falling_axis(document):
    document["wide"]["steps"]["0db"]["ota"]["frequency_hz"].reverse()


def _zero_noise(document):
    document["wide"]["steps"]["0db"]["ota"]["noise_v2_hz"][0] = 0.0


def _below_absolute_zero(document):
    document["wide"]["temp_c"] = -300.0


@pytest.mark.parametrize("change", [
    _drop_mode, _drop_step, _drop_field, _add_field, _text_value, _bool_value, _nan_value, _negative_value,
    _zero_resistance, _short_column, _falling_axis, _zero_noise, _below_absolute_zero,
])
def test_garbled_params_are_refused(tmp_path, change):
    document = json.loads(saved_case(tmp_path).read_text())
    change(document)
    path = tmp_path / "garbled.json"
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


# BENCH

def test_deck_with_a_missing_value_is_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="@BETA@"):
        bench.write_deck(tmp_path, "ota_block.sp", "deck.sp", header="h", netlist="n", mode="0",
                         gain1="0", gain0="0", run="ota")


def test_every_template_placeholder_is_filled(tmp_path):
    values = dict(header="h", netlist="n", fixture="f", mode="0", file="out.txt", run="run",
                  gain1="0", gain0="0", beta="0.2")
    for template in ["network.sp", "ota_block.sp", "response.sp", "noise.sp"]:
        deck = bench.write_deck(tmp_path, template, template, **values).read_text()
        assert not bench.PLACEHOLDER.search(deck)
        assert deck.startswith("* model: ")


def test_step_ratios_follow_r1t():
    assert bench.STEP_BETA == pytest.approx({"12db": 0.2, "6db": 1 / 3, "0db": 0.5})


def test_missing_bench_output_fails(tmp_path):
    with pytest.raises(WrdataError, match="cannot read"):
        bench.build_params(tmp_path, 27.0)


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
