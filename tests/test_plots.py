import math
import shutil

import numpy as np
import pytest

from conftest import CASES
from measure import WrdataError
from plots import plots
from plots.curves import (
    CurveError, frequency_sweep, fundamental_vppd, gain_db, hd3_point, load_model, log_interpolate,
    model_bench, model_curves, noise_density, read_figures, run_corner, run_folder, settled_value, transient,
)

START, STOP = 1e3, 100e6
FREQ = np.logspace(3, 8, 101)
F0 = 1e6


def write_wrdata(path, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames, complex as two columns."""
    names, table = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            table += [values.real, values.imag]
        else:
            names.append(name)
            table.append(values)
    lines = ["".join(f" {name:<17s}" for name in names)]
    lines += ["".join(f" {value:.10e}" for value in row) for row in np.column_stack(table)]
    path.write_text("\n".join(lines) + "\n")
    return path


def first_order(freq, gain, corner):
    return gain / (1 + 1j * freq / corner)


# GAIN

def test_gain_in_db(tmp_path):
    path = write_wrdata(tmp_path / "gain.txt", {"frequency": FREQ, "gain_wide": first_order(FREQ, 4.0, 5e6)})
    freq, db = gain_db(path, "gain_wide", START, STOP)
    np.testing.assert_allclose(freq, FREQ)
    assert db[0] == pytest.approx(20 * math.log10(4), abs=1e-4)
    assert np.interp(math.log(5e6), np.log(freq), db) == pytest.approx(20 * math.log10(4 / math.sqrt(2)), abs=0.02)
    assert db[-1] == pytest.approx(20 * math.log10(4 / math.hypot(1, 20)), abs=1e-3)


def test_gain_of_a_real_vector_is_refused(tmp_path):
    path = write_wrdata(tmp_path / "gain.txt", {"frequency": FREQ, "gain_wide": np.abs(first_order(FREQ, 4.0, 5e6))})
    with pytest.raises(CurveError, match="not an ac vector"):
        gain_db(path, "gain_wide", START, STOP)


@pytest.mark.parametrize("freq", [np.logspace(3, 7, 81), np.logspace(4, 8, 81)])
def test_sweep_short_of_the_range(tmp_path, freq):
    path = write_wrdata(tmp_path / "gain.txt", {"frequency": freq, "gain_wide": first_order(freq, 4.0, 5e6)})
    with pytest.raises(CurveError, match="not 1000 to 1e"):
        gain_db(path, "gain_wide", START, STOP)


def test_sweep_of_a_transient_is_refused(tmp_path):
    path = write_wrdata(tmp_path / "gain.txt", {"time": FREQ, "gain_wide": first_order(FREQ, 4.0, 5e6)})
    with pytest.raises(CurveError, match="not frequency"):
        frequency_sweep(path, "gain_wide", START, STOP)


def test_garbled_sweep(tmp_path):
    path = write_wrdata(tmp_path / "gain.txt", {"frequency": FREQ, "gain_wide": first_order(FREQ, 4.0, 5e6)})
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:25]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WrdataError, match="values for 3 columns"):
        gain_db(path, "gain_wide", START, STOP)


def test_missing_sweep_and_vector(tmp_path):
    with pytest.raises(WrdataError, match="cannot read"):
        gain_db(tmp_path / "absent.txt", "gain_wide", START, STOP)
    path = write_wrdata(tmp_path / "gain.txt", {"frequency": FREQ, "gain_wide": first_order(FREQ, 4.0, 5e6)})
    with pytest.raises(WrdataError, match="no vector gain_narrow"):
        gain_db(path, "gain_narrow", START, STOP)


# NOISE

def test_noise_density_and_spot(tmp_path):
    density = 12e-9 * np.sqrt(1 + 1e5 / FREQ)
    path = write_wrdata(tmp_path / "noise.txt", {"frequency": FREQ, "inoise_spectrum": density})
    freq, read = noise_density(path, "inoise_spectrum", START, STOP)
    np.testing.assert_allclose(read, density, rtol=1e-9)
    assert log_interpolate(freq, read, 2e6) == pytest.approx(12e-9 * math.sqrt(1.05), rel=1e-3)
    assert log_interpolate(freq, read, 2e3) == pytest.approx(12e-9 * math.sqrt(51), rel=1e-3)


def test_power_law_is_exact_between_points():
    values = 1e-7 * (1e3 / FREQ) ** 0.5
    assert log_interpolate(FREQ, values, 3.3e5) == pytest.approx(1e-7 * (1e3 / 3.3e5) ** 0.5, rel=1e-9)
    with pytest.raises(CurveError, match="outside the sweep"):
        log_interpolate(FREQ, values, 200e6)


@pytest.mark.parametrize("bad", [0.0, -1e-9])
def test_noise_that_is_not_positive(tmp_path, bad):
    density = np.full(FREQ.size, 12e-9)
    density[50] = bad
    path = write_wrdata(tmp_path / "noise.txt", {"frequency": FREQ, "inoise_spectrum": density})
    with pytest.raises(CurveError, match="not positive"):
        noise_density(path, "inoise_spectrum", START, STOP)


def test_complex_noise_is_refused(tmp_path):
    path = write_wrdata(tmp_path / "noise.txt", {"frequency": FREQ, "inoise_spectrum": first_order(FREQ, 1e-8, 1e6)})
    with pytest.raises(CurveError, match="not a noise spectrum"):
        noise_density(path, "inoise_spectrum", START, STOP)


# TRANSIENTS

def uneven_time(periods, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-3, 5e-3, size=int(periods * 400)) / F0
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= periods / F0]


@pytest.mark.parametrize("amplitude", [0.05, 0.6])
def test_fundamental_swing(amplitude):
    time = uneven_time(12)
    signal = (0.02 + amplitude * np.sin(2 * np.pi * F0 * time + 0.4)
              + 0.1 * amplitude * np.sin(6 * np.pi * F0 * time) + 0.05 * np.sin(4 * np.pi * F0 * time))
    assert fundamental_vppd(time, signal, F0) == pytest.approx(2 * amplitude, rel=1e-3)


def test_fundamental_needs_the_periods():
    time = uneven_time(8)
    with pytest.raises(CurveError, match="10 needed"):
        fundamental_vppd(time, np.sin(2 * np.pi * F0 * time), F0)


def test_hd3_point_of_the_case():
    # 0.3 V differential at 1 MHz with a -52 dBc third harmonic (hd3_case.sp)
    swing, dbc = hd3_point(CASES / "hd3.txt", F0, 10, 14e-6)
    assert swing == pytest.approx(0.6, rel=1e-3)
    assert dbc == pytest.approx(-52.0, abs=0.05)


def test_hd3_point_of_a_short_run():
    with pytest.raises(CurveError, match="before 1.6e-05 s"):
        hd3_point(CASES / "hd3.txt", F0, 10, 16e-6)


def test_transient_of_an_ac_file(tmp_path):
    path = write_wrdata(tmp_path / "ac.txt", {"frequency": FREQ, "v(outp)": FREQ, "v(outn)": FREQ})
    with pytest.raises(CurveError, match="not time"):
        transient(path, ["v(outp)", "v(outn)"], 1e3)


def test_settled_value_after_a_step():
    time = np.linspace(0, 30e-6, 3001)
    signal = np.where(time < 5e-6, 0.55, 0.56 - 0.05 * np.exp(-(time - 5e-6) / 0.3e-6))
    signal = np.where(time > 17e-6, 0.53, signal)
    assert settled_value(time, signal, 17e-6) == pytest.approx(0.56, abs=1e-6)
    assert settled_value(time, signal, 30e-6) == pytest.approx(0.53, abs=1e-6)
    with pytest.raises(CurveError, match="after the last sample"):
        settled_value(time, signal, 31e-6)


# RUN FOLDERS AND LOGS

def test_read_figures(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("No. of Data Rows : 1\nwide_nv = 11.7143\nnarrow_nv = 17.4401\nother = x\n")
    assert read_figures(path, ["wide_nv", "narrow_nv"]) == {"wide_nv": 11.7143, "narrow_nv": 17.4401}


@pytest.mark.parametrize(
    "text, message",
    [
        ("wide_nv = 11.7\n", "no figure narrow_nv"),
        ("wide_nv = 11.7\nnarrow_nv = 1x7\n", "not a number"),
        ("wide_nv = 11.7\nnarrow_nv = nan\n", "not finite"),
    ],
)
def test_refused_figures(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(CurveError, match=message):
        read_figures(path, ["wide_nv", "narrow_nv"])


@pytest.mark.parametrize(
    "line, expected",
    [("* run at tt, 1.2 V, 27 C", ("tt", 1.2, 27.0)), ("* run at ss_1p08V_m40C, 1.08 V, -40 C", ("ss_1p08V_m40C", 1.08, -40.0))],
)
def test_run_corner(tmp_path, line, expected):
    (tmp_path / "run.sp").write_text(line + "\n.end\n")
    assert run_corner(tmp_path / "run.sp") == expected


def test_run_corner_of_another_deck(tmp_path):
    (tmp_path / "run.sp").write_text("* response: gain from the Thevenin source\n")
    with pytest.raises(CurveError, match="not a corner"):
        run_corner(tmp_path / "run.sp")


def test_run_folder(tmp_path):
    with pytest.raises(CurveError, match="found none"):
        run_folder(tmp_path, "response")
    (tmp_path / "spec" / "response" / "tt").mkdir(parents=True)
    assert run_folder(tmp_path, "response").name == "tt"
    (tmp_path / "spec" / "response" / "tt_vppd_0.6").mkdir()
    with pytest.raises(CurveError, match="found tt, tt_vppd_0.6"):
        run_folder(tmp_path, "response")


# MODEL

def test_model_curves_by_mode():
    module = load_model(CASES / "plots_model.py")
    freq = np.array([1e3, 5e5, 5e6])
    curves = model_curves(module, CASES / "plots_model_params.json", freq)
    wide_db, wide_noise = curves["wide"]
    narrow_db, narrow_noise = curves["narrow"]
    assert wide_db[0] == pytest.approx(20 * math.log10(4), abs=1e-3)
    assert wide_db[2] == pytest.approx(20 * math.log10(4 / math.sqrt(2)), abs=1e-6)
    assert narrow_db[1] == pytest.approx(20 * math.log10(4 / math.sqrt(2)), abs=1e-6)
    assert wide_noise[2] == pytest.approx(1.1e-8 * math.sqrt(1.02), rel=1e-9)
    assert narrow_noise[0] == pytest.approx(1.6e-8 * math.sqrt(101), rel=1e-9)


def test_model_curves_at_a_step():
    module = load_model(CASES / "plots_model.py")
    freq = np.array([1e3, 5e6])
    six = model_curves(module, CASES / "plots_model_params.json", freq, step="6db")
    zero = model_curves(module, CASES / "plots_model_params.json", freq, step="0db")
    assert six["wide"][0][0] == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert zero["wide"][0][0] == pytest.approx(0, abs=1e-3)
    assert zero["narrow"][1][0] == pytest.approx(2.25 * 1.6e-8 * math.sqrt(101), rel=1e-9)
    with pytest.raises(CurveError, match="step 3db"):
        model_curves(module, CASES / "plots_model_params.json", freq, step="3db")


def test_missing_model(tmp_path):
    with pytest.raises(CurveError, match="is missing, so there are no model curves"):
        load_model(tmp_path / "aw_model.py")
    (tmp_path / "aw_model.py").write_text("import nonexistent_package\n")
    with pytest.raises(CurveError, match="cannot import"):
        load_model(tmp_path / "aw_model.py")
    (tmp_path / "aw_model.py").write_text("def load_params(path):\n    return {}\n")
    with pytest.raises(CurveError, match="no function closed_loop_gain"):
        load_model(tmp_path / "aw_model.py")


def test_model_parameters_refused(tmp_path):
    module = load_model(CASES / "plots_model.py")
    with pytest.raises(CurveError, match="is missing"):
        model_curves(module, tmp_path / "model_params.json", FREQ)
    (tmp_path / "model_params.json").write_text('{"wide": {"gain": 4.0, "corner_hz": 5e6, "white_v": 1e-8, "flicker_corner_hz": 1e5}}')
    with pytest.raises(CurveError, match="no parameters for narrow mode"):
        model_curves(module, tmp_path / "model_params.json", FREQ)
    (tmp_path / "model_params.json").write_text('{"wide": ')
    with pytest.raises(CurveError, match="model_params.json"):
        model_curves(module, tmp_path / "model_params.json", FREQ)


def test_model_that_gives_nan(tmp_path):
    (tmp_path / "model_params.json").write_text(
        '{"wide": {"gain": NaN, "corner_hz": 5e6, "white_v": 1e-8, "flicker_corner_hz": 1e5},'
        ' "narrow": {"gain": 4.0, "corner_hz": 5e5, "white_v": 1e-8, "flicker_corner_hz": 1e5}}')
    with pytest.raises(CurveError, match="gain of wide mode"):
        model_curves(load_model(CASES / "plots_model.py"), tmp_path / "model_params.json", FREQ)


def test_model_bench(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[bench]]\nname = "ac"\ndeck = "benches/ac.sp"\n')
    assert not model_bench(path)
    path.write_text('[[bench]]\nname = "model"\ncommand = "python3 model/run.py"\ncell = "aw_core"\n')
    assert model_bench(path)
    path.write_text('[[bench]\nname = "model"\n')
    with pytest.raises(CurveError, match="cannot read"):
        model_bench(path)


# GAIN STEPS

STEP_GAINS = {"": 4.0, "6db_": 2.0, "0db_": 1.1}


def response_run(folder, freq=np.logspace(3, 9, 121)):
    (folder / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n.end\n")
    for prefix, gain in STEP_GAINS.items():
        for mode, corner in (("wide", 5e6), ("narrow", 5e5)):
            write_wrdata(folder / f"response_{prefix}{mode}.txt",
                         {"frequency": freq, f"gain_{prefix}{mode}": first_order(freq, gain, corner)})
    model = folder / "model"
    model.mkdir(exist_ok=True)
    shutil.copy(CASES / "plots_model_params.json", model / "model_params.json")
    return {plots.RESPONSE: folder, plots.MODEL: model}


def test_response_steps_curves(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "save", lambda figure, name: (figure, name))
    monkeypatch.setattr(plots, "MODEL_CODE", CASES / "plots_model.py")
    figure, name = plots.draw_response_steps(response_run(tmp_path))
    lines = figure.axes[0].get_lines()
    assert name == "response_steps.png"
    assert [line.get_label() for line in lines[:7]] == [
        "wide, 12 dB (code 00)", "wide, 6 dB (code 01)", "wide, 0 dB (code 10)",
        "narrow, 12 dB (code 00)", "narrow, 6 dB (code 01)", "narrow, 0 dB (code 10)", "model, every step"]

    # The model's crosses, wide then narrow at each step, from the case model.
    assert len(lines) == 12
    assert [line.get_ydata()[0] for line in lines[6::2]] == pytest.approx([12.041, 6.021, 0], abs=1e-3)
    assert lines[-1].get_xdata()[-1] == pytest.approx(1e8)
    assert [line.get_ydata()[0] for line in lines[:3]] == pytest.approx([12.041, 6.021, 0.828], abs=1e-3)
    assert lines[5].get_ydata()[-1] == pytest.approx(20 * math.log10(1.1 / math.hypot(1, 2000)), abs=1e-3)
    assert "signoff sim plots/plots.toml response --corner tt" in figure.texts[0].get_text()
    plots.plt.close(figure)


def test_response_steps_png_is_small(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "FIGURES", tmp_path / "figures")
    monkeypatch.setattr(plots, "MODEL_CODE", CASES / "plots_model.py")
    path = plots.draw_response_steps(response_run(tmp_path))
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < plots.MAX_BYTES


def test_response_steps_refuse_a_missing_or_short_step(tmp_path):
    folders = response_run(tmp_path)
    (tmp_path / "response_0db_narrow.txt").unlink()
    with pytest.raises(WrdataError, match="cannot read"):
        plots.draw_response_steps(folders)
    folders = response_run(tmp_path, np.logspace(3, 8, 101))
    with pytest.raises(CurveError, match="not 1000 to 1e"):
        plots.draw_response_steps(folders)
