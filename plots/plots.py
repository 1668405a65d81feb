#!/usr/bin/env python3
import argparse
import concurrent.futures
import io
import re
import shutil
import subprocess
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import LogLocator, NullFormatter, ScalarFormatter  # noqa: E402
import numpy as np  # noqa: E402

from measure import peak_excursion  # noqa: E402
from plots.curves import (  # noqa: E402
    CurveError, gain_db, hd3_point, load_model, log_interpolate, model_bench,
    model_curves, noise_density, read_figures, run_corner, run_folder, settled_value, transient,
)

MODELS = "signoff/autumn_wren.toml"
PLOTS = "plots/plots.toml"
CHANNEL_PLOTS = "plots/channel.toml"
CROSSINGS = "crossings/crossings.toml"
MODEL_CODE = ROOT / "model" / "aw_model.py"
CORNER = "tt"
BUILD = ROOT / "build" / "plots"
FIGURES = ROOT / "doc" / "plots"
WORKERS = 2
MAX_BYTES = 120_000

# SWEEPS AND EDGES
START, STOP = 1e3, 100e6
RESPONSE_STOP = 1e9  # the stopband rows reach 1 GHz
# Rejection rows against the 20 kHz gain: (mode, from, to, at least dB)
REJECTION = [("wide", 50e6, 50e6, 17), ("wide", 300e6, 1e9, 30),
             ("narrow", 5e6, 5e6, 17), ("narrow", 30e6, 1e9, 30)]
CHANNEL_REJECTION = [("wide", 50e6, 50e6, 50), ("wide", 300e6, 1e9, 60),
                     ("narrow", 5e6, 5e6, 50), ("narrow", 30e6, 1e9, 60)]
# Gain steps: name, code of gain1 gain0, prefix in the response run's files, line style
STEPS = [("12 dB", "00", "", "-"), ("6 dB", "01", "6db_", "--"), ("0 dB", "10", "0db_", ":")]
SPOTS = {"wide": (2e6, "wide_nv"), "narrow": (200e3, "narrow_nv")}  # noise bench's frequencies
F0, PERIODS, HD3_STOP = 1e6, 10, 16e-6
SWINGS = [0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2]  # nominal Vppd
LIMIT_VPPD, LIMIT_DBC = 0.6, -50
EDGES = [("wide to narrow", 20e-6, 40e-6), ("narrow to wide", 40e-6, 60e-6)]  # edge, next edge or end
BEFORE, AFTER = 0.5e-6, 2e-6
CM_BAND = 0.01
PEAK_BEFORE = 2e-6  # baseline before an edge, as the mode_tone bench takes it


@dataclass(frozen=True)
class Run:
    config: str
    bench: str
    out: str
    at: str = ""

    def words(self):
        words = ["signoff", "sim", self.config, self.bench, "--corner", CORNER, "--samples", "0",
                 "-j", "1", "--out", self.out]
        return words + (["--at", self.at] if self.at else [])

    def name(self):
        return f"{self.bench} ({self.config}{', ' + self.at if self.at else ''})"


RESPONSE = Run(PLOTS, "response", "build/plots/response")
NOISE = Run(PLOTS, "noise_density", "build/plots/noise_density")
MODEL = Run(MODELS, "model", "build/plots/model")
MODE = Run(MODELS, "mode", "build/plots/mode")
MODE_TONE = Run(CROSSINGS, "mode_tone", "build/plots/mode_tone")
CHANNEL_RESPONSE = Run(CHANNEL_PLOTS, "channel_response", "build/plots/channel_response")
CHANNEL_NOISE = Run(CHANNEL_PLOTS, "channel_noise", "build/plots/channel_noise")
HD3 = [Run(PLOTS, "hd3_sweep", f"build/plots/hd3_sweep/vppd_{swing}", f"vppd={swing}") for swing in SWINGS]

NEEDS = {
    "response": [RESPONSE, MODEL],
    "response_steps": [RESPONSE, MODEL],
    "noise": [NOISE, MODEL],
    "hd3": HD3,
    "mode_edges": [MODE, MODE_TONE],
    "channel_response": [CHANNEL_RESPONSE, RESPONSE],
    "channel_noise": [CHANNEL_NOISE, NOISE],
}


# SIMULATION

def simulate(run):
    out = ROOT / run.out
    if BUILD not in out.parents:
        raise CurveError(f"{run.out} is not under {BUILD.relative_to(ROOT)}")
    if out.exists():
        shutil.rmtree(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(run.words(), cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        text = (result.stdout + result.stderr).strip()
        raise CurveError(f"{' '.join(run.words())} exited {result.returncode}: {text[-600:]}")

    # The captions say that the core is extracted, so a run on its schematic is refused.
    if run is not MODEL:
        listed = re.search(r"Schematic of ([^;]+);", result.stdout)
        if (listed and "aw_core" in listed.group(1)) or not (out / "cells" / "aw_core").is_dir():
            raise CurveError(f"{' '.join(run.words())} did not run on the extracted aw_core")
    return run_folder(out, run.bench)


def run_all(runs):
    folders, failures = {}, {}

    # model/bench.py runs two ngspice processes of its own, so the model run goes alone.
    alone = [run for run in runs if run is MODEL]
    shared = [run for run in runs if run is not MODEL]
    for workers, batch in ((1, alone), (WORKERS, shared)):
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            jobs = {run: pool.submit(simulate, run) for run in batch}
            for run, job in jobs.items():
                try:
                    folders[run] = job.result()
                except (CurveError, OSError) as error:
                    failures[run] = str(error)
    return folders, failures


# DRAWING

def setup(rows=1, columns=1, **options):
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt.subplots(rows, columns, figsize=(8, 4.8), dpi=100, **options)


def caption(figure, lines):
    text = "\n".join(textwrap.fill(line, 160) for line in lines)
    figure.text(0.01, 0.012, text, fontsize=7.5, ha="left", va="bottom")


def corner_text(folder):
    corner, vdd, temp = run_corner(folder / "run.sp")
    return f"{corner}, {vdd:g} V, {temp:g} C"


def save(figure, name):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100,
                   metadata={"Description": "Generated by plots/plots.py (make plots), do not edit"})
    plt.close(figure)
    if buffer.tell() > MAX_BYTES:
        raise CurveError(f"{name} would be {buffer.tell()} bytes, over {MAX_BYTES}")
    FIGURES.mkdir(parents=True, exist_ok=True)
    (FIGURES / name).write_bytes(buffer.getvalue())
    return FIGURES / name


def model_on(freq, folders):
    return model_curves(load_model(MODEL_CODE), folders[MODEL] / "model_params.json", freq)


def transistors(folder):
    return f"Transistors at {corner_text(folder)}, aw_core extracted from its layout, the other blocks as schematics."


def command(run, at=None):
    return f"signoff sim {run.config} {run.bench} --corner {CORNER}" + (f" --at {at}" if at else "")


MODEL_LINE = f"Model (dashed): model/aw_model.py with the parameters of {command(MODEL)}."


def draw_response(folders):
    folder = folders[RESPONSE]
    curves = {mode: gain_db(folder / f"response_{mode}.txt", f"gain_{mode}", START, RESPONSE_STOP)
              for mode in ("wide", "narrow")}
    freq = np.logspace(np.log10(START), np.log10(STOP), 301)
    model = model_on(freq, folders)

    figure, axes = setup()
    for color, mode in zip(("C0", "C1"), ("wide", "narrow")):
        axes.semilogx(*curves[mode], color=color, label=f"{mode}, transistors")
        axes.semilogx(freq, model[mode][0], color=color, linestyle="--", label=f"{mode}, model")

    # REJECTION LIMITS
    # Each mark is the highest gain that a stopband row allows, from its own mode's 20 kHz gain.
    for color, mode in zip(("C0", "C1"), ("wide", "narrow")):
        reference = float(np.interp(np.log(20e3), np.log(curves[mode][0]), curves[mode][1]))
        for _, low, high, rejection in (row for row in REJECTION if row[0] == mode):
            level = reference - rejection
            if low == high:
                axes.plot([low], [level], marker="v", color=color, linestyle="none")
            else:
                axes.hlines(level, low, high, color=color, linestyle=":", linewidth=1.5)
    axes.set_xlim(START, RESPONSE_STOP)
    axes.set_ylim(-45, 15)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain from the Thevenin source (dB)")
    axes.set_title(f"Gain against frequency, both modes, {corner_text(folder)}")
    axes.legend(loc="lower left")
    figure.subplots_adjust(left=0.09, right=0.98, top=0.93, bottom=0.2)
    caption(figure, [transistors(folder) + f" Run: {command(RESPONSE)}.",
                     MODEL_LINE.replace("dashed", "dashed, to 100 MHz"),
                     "Marks: the most gain that the stopband rows allow (triangles at 10 times the nominal corner, "
                     "dotted lines from 60 times the corner to 1 GHz)."])
    return save(figure, "response.png")


def draw_response_steps(folders):
    folder = folders[RESPONSE]
    figure, axes = setup()
    for color, mode in zip(("C0", "C1"), ("wide", "narrow")):
        for step, code, prefix, style in STEPS:
            freq, gain = gain_db(folder / f"response_{prefix}{mode}.txt", f"gain_{prefix}{mode}", START, RESPONSE_STOP)
            axes.semilogx(freq, gain, color=color, linestyle=style, label=f"{mode}, {step} (code {code})")

    # MODEL
    # Markers every fifth of a decade to 100 MHz, where the model rows stop.
    freq = np.logspace(np.log10(START), 8, 26)
    for _, _, prefix, _ in STEPS:
        model = model_curves(load_model(MODEL_CODE), folders[MODEL] / "model_params.json", freq,
                             step=(prefix.rstrip("_") or "12db"))
        for color, mode in zip(("C0", "C1"), ("wide", "narrow")):
            axes.semilogx(freq, model[mode][0], color=color, marker="x", markersize=4, linestyle="none",
                          label="model, every step" if (mode, prefix) == ("wide", "") else None)
    axes.set_xlim(START, RESPONSE_STOP)
    axes.set_ylim(-60, 15)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain from the Thevenin source (dB)")
    axes.set_title(f"Gain against frequency at every gain step, both modes, {corner_text(folder)}")
    axes.legend(loc="lower left", fontsize=8)
    figure.subplots_adjust(left=0.09, right=0.98, top=0.93, bottom=0.17)
    caption(figure, [transistors(folder) + f" Run: {command(RESPONSE)}.",
                     MODEL_LINE.replace("dashed", "crosses, to 100 MHz"),
                     "Codes are gain1 gain0. Code 11 is the 0 dB step too and is not drawn."])
    return save(figure, "response_steps.png")


def draw_noise(folders):
    folder = folders[NOISE]
    spots = read_figures(folder / "run.log", [name for _, name in SPOTS.values()])
    curves = {}
    for mode in ("wide", "narrow"):
        freq, density = noise_density(folder / f"noise_{mode}.txt", "inoise_spectrum", START, STOP)

        # The spectrum must agree with the single-point run of the same mode.
        spot_freq, name = SPOTS[mode]
        curve = log_interpolate(freq, density, spot_freq) * 1e9
        if abs(curve / spots[name] - 1) > 0.02:
            raise CurveError(f"{mode} spectrum gives {curve:.3g} nV/rtHz at {spot_freq:g} Hz, the spot run {spots[name]:.3g}")
        curves[mode] = (freq, density)
    freq = np.logspace(np.log10(START), np.log10(STOP), 301)
    model = model_on(freq, folders)

    figure, axes = setup()
    for color, mode in zip(("C0", "C1"), ("wide", "narrow")):
        axes.loglog(curves[mode][0], curves[mode][1] * 1e9, color=color, label=f"{mode}, transistors")
        axes.loglog(freq, model[mode][1] * 1e9, color=color, linestyle="--", label=f"{mode}, model")
    axes.set_xlim(START, STOP)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/rtHz)")
    axes.yaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_title(f"Noise density from the Thevenin source, both modes, {corner_text(folder)}")
    axes.legend(loc="lower left")
    figure.subplots_adjust(left=0.09, right=0.98, top=0.93, bottom=0.2)
    caption(figure, [transistors(folder) + f" Run: {command(NOISE)}.", "Source resistors noiseless. " + MODEL_LINE])
    return save(figure, "noise.png")


def draw_hd3(folders):
    points = sorted(hd3_point(folders[run] / "hd3.txt", F0, PERIODS, HD3_STOP) for run in HD3)
    swing, dbc = np.array(points).T

    figure, axes = setup()
    axes.plot(swing, dbc, marker="o", color="C0", label="HD3, wide mode, transistors")
    axes.plot(LIMIT_VPPD, LIMIT_DBC, marker="v", markersize=10, color="C3", linestyle="none",
              label=f"specification: at most {LIMIT_DBC} dBc at {LIMIT_VPPD} Vppd")
    axes.axvline(LIMIT_VPPD, color="C3", linestyle=":", linewidth=1)
    nearest = int(np.argmin(np.abs(swing - LIMIT_VPPD)))
    axes.annotate(f"{dbc[nearest]:.1f} dBc at {swing[nearest]:.2f} Vppd", (swing[nearest], dbc[nearest]),
                  xytext=(10, -18), textcoords="offset points")
    axes.set_xlim(0, 1.3)
    axes.set_ylim(top=-40)
    axes.set_xlabel("Differential output amplitude at 1 MHz (Vppd)")
    axes.set_ylabel("HD3 (dBc)")
    axes.set_title(f"Third harmonic against output swing, 1 MHz tone, wide mode, {corner_text(folders[HD3[0]])}")
    axes.legend(loc="lower right")
    figure.subplots_adjust(left=0.09, right=0.98, top=0.93, bottom=0.2)
    caption(figure, [transistors(folders[HD3[0]]),
                     f"Runs: {command(HD3[0], 'vppd=X')}, X = {', '.join(map(str, SWINGS))} (nominal Vppd). "
                     f"HD3 over the last {PERIODS} periods, as the hd3 bench measures it."])
    return save(figure, "hd3.png")


def draw_mode_edges(folders):
    names = ["v(outp)", "v(outn)"]
    rows = []
    for run, label, file in ((MODE, "held DC input", "mode.txt"), (MODE_TONE, "1 MHz tone at the input", "mode_tone.txt")):
        time, (plus, minus) = transient(folders[run] / file, names, EDGES[-1][2])
        rows.append((label, time, plus - minus, (plus + minus) / 2))

    figure, grid = setup(2, 2, sharex="col")
    for row, (label, time, differential, common) in enumerate(rows):
        for column, (edge_name, edge, stop) in enumerate(EDGES):
            final = settled_value(time, common, stop)
            inside = (time >= edge - BEFORE) & (time <= edge + AFTER)
            axes = grid[row, column]
            other = axes.twinx()
            axes.plot(time[inside] * 1e6, differential[inside], color="C0", linewidth=1, label="differential output")
            # The CM spike lasts about 20 ns, so it is drawn over the edge marker and its peak is written out.
            other.plot(time[inside] * 1e6, common[inside], color="C1", linewidth=1, label="output CM", zorder=3)
            peak = peak_excursion(time, common, edge, stop, PEAK_BEFORE)
            other.text(0.97, 0.9, f"CM peak {1e3 * peak:+.0f} mV", transform=other.transAxes, ha="right",
                       va="top", fontsize=8, color="C1")
            other.fill_between([edge * 1e6, (edge + AFTER) * 1e6], final - CM_BAND, final + CM_BAND,
                               color="C1", alpha=0.2, linewidth=0, label="CM final value +/- 10 mV")
            other.axvline(edge * 1e6, color="0.4", linestyle="--", linewidth=0.8, label="mode edge", zorder=1)
            axes.set_xlim((edge - BEFORE) * 1e6, (edge + AFTER) * 1e6)
            axes.set_title(f"{label}, {edge_name} at {edge * 1e6:g} us", fontsize=9)
            axes.tick_params(axis="y", colors="C0")
            other.tick_params(axis="y", colors="C1")
            if column == 0:
                axes.set_ylabel("DM out (V)", color="C0")
            else:
                other.set_ylabel("CM out (V)", color="C1")
            if row == 1:
                axes.set_xlabel("Time (us)")
            other.grid(False)
    handles = [*grid[0, 0].get_legend_handles_labels()[0], *other.get_legend_handles_labels()[0]]
    figure.legend(handles=handles, loc="upper center", ncol=4, fontsize=8, bbox_to_anchor=(0.5, 0.955))
    figure.suptitle(f"Output around the mode edges, {corner_text(folders[MODE])}", y=0.995)
    figure.subplots_adjust(left=0.1, right=0.91, top=0.84, bottom=0.19, hspace=0.25, wspace=0.3)
    caption(figure, [transistors(folders[MODE]), f"Runs: {command(MODE)} (top), {command(MODE_TONE)} (bottom)."])
    return save(figure, "mode_edges.png")


def rejection_marks(axes, color, reference, rows):
    """The most gain that each rejection row allows below its 20 kHz gain."""
    for _, low, high, rejection in rows:
        level = reference - rejection
        if low == high:
            axes.plot([low], [level], marker="v", color=color, linestyle="none")
        else:
            axes.hlines(level, low, high, color=color, linestyle=":", linewidth=1.5)


def draw_channel_response(folders):
    channel, amplifier = folders[CHANNEL_RESPONSE], folders[RESPONSE]
    figure, grid = setup(1, 2, sharey=True)
    for axes, mode in zip(grid, ("wide", "narrow")):
        for color, (step, code, prefix, style) in zip(("C0", "C1", "C2"), STEPS):
            name = f"gain_{prefix}{mode}"
            freq, gain = gain_db(channel / f"response_{prefix}{mode}.txt", name, START, RESPONSE_STOP)
            axes.semilogx(freq, gain, color=color, label=f"channel, {step} (code {code})")
            if prefix == "":
                reference = float(np.interp(np.log(20e3), np.log(freq), gain))
                rejection_marks(axes, color, reference, [row for row in CHANNEL_REJECTION if row[0] == mode])
            freq, gain = gain_db(amplifier / f"response_{prefix}{mode}.txt", name, START, RESPONSE_STOP)
            axes.semilogx(freq, gain, color=color, linestyle="--", linewidth=0.8,
                          label=f"amplifier, {step}")
        axes.set_xlim(START, RESPONSE_STOP)
        axes.set_ylim(-110, 20)
        axes.set_xlabel("Frequency (Hz)")
        axes.set_title(f"{mode} mode", fontsize=9)
    grid[0].set_ylabel("Gain from the Thevenin source (dB)")
    grid[1].legend(loc="lower left", fontsize=7)
    figure.suptitle(f"Channel filter beside the amplifier at every gain step, {corner_text(channel)}", y=0.98)
    figure.subplots_adjust(left=0.08, right=0.98, top=0.88, bottom=0.24, wspace=0.06)
    caption(figure, [f"Transistors at {corner_text(channel)}, both sections' aw_core extracted from its layout, "
                     f"the other blocks as schematics. Runs: {command(CHANNEL_RESPONSE)} (channel, solid) and "
                     f"{command(RESPONSE)} (amplifier, dashed).",
                     "Marks: the most gain that the channel's rejection rows allow below its 12 dB gain at 20 kHz "
                     "(triangles at 10 times the nominal corner, dotted lines from 60 times the corner to 1 GHz). "
                     "Codes are gain1 gain0."])
    return save(figure, "channel_response.png")


def draw_channel_noise(folders):
    curves = {}
    for run, who in ((CHANNEL_NOISE, "channel"), (NOISE, "amplifier")):
        folder = folders[run]
        spots = read_figures(folder / "run.log", [name for _, name in SPOTS.values()])
        for mode in ("wide", "narrow"):
            freq, density = noise_density(folder / f"noise_{mode}.txt", "inoise_spectrum", START, STOP)
            spot_freq, name = SPOTS[mode]
            curve = log_interpolate(freq, density, spot_freq) * 1e9
            if abs(curve / spots[name] - 1) > 0.02:
                raise CurveError(f"{who} {mode} spectrum gives {curve:.3g} nV/rtHz at {spot_freq:g} Hz, "
                                 f"the spot run {spots[name]:.3g}")
            curves[(who, mode)] = (freq, density)

    figure, axes = setup()
    for color, mode in zip(("C0", "C1"), ("wide", "narrow")):
        axes.loglog(curves[("channel", mode)][0], curves[("channel", mode)][1] * 1e9, color=color,
                    label=f"channel, {mode}")
        axes.loglog(curves[("amplifier", mode)][0], curves[("amplifier", mode)][1] * 1e9, color=color,
                    linestyle="--", linewidth=0.8, label=f"amplifier, {mode}")
    axes.set_xlim(START, STOP)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/rtHz)")
    axes.yaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    # Above the corner the third-order fall makes the input-referred noise climb steeply, so the
    # axis stops where the in-band curves stay readable.
    axes.set_ylim(5, 1000)
    axes.set_title(f"Noise density of the channel from the Thevenin source, 12 dB, {corner_text(folders[CHANNEL_NOISE])}")
    axes.legend(loc="upper left")
    figure.subplots_adjust(left=0.1, right=0.98, top=0.93, bottom=0.2)
    caption(figure, [f"Transistors at {corner_text(folders[CHANNEL_NOISE])}, aw_core extracted from its layout in both "
                     f"sections, the other blocks as schematics, source resistors noiseless.",
                     f"Runs: {command(CHANNEL_NOISE)} (channel) and {command(NOISE)} (amplifier)."])
    return save(figure, "channel_noise.png")


DRAW = {"response": draw_response, "response_steps": draw_response_steps, "noise": draw_noise, "hd3": draw_hd3,
        "mode_edges": draw_mode_edges, "channel_response": draw_channel_response, "channel_noise": draw_channel_noise}


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from the extracted core, into doc/plots")
    parser.add_argument("--plot", action="append", choices=list(DRAW), help="one plot (default: all)")
    args = parser.parse_args()
    plots = args.plot or list(DRAW)

    # The model curves are part of two plots, so they are checked before anything runs.
    if {"response", "response_steps", "noise"} & set(plots):
        try:
            if not model_bench(ROOT / MODELS):
                raise CurveError(f"{MODELS} has no bench named model")
            load_model(MODEL_CODE)
        except CurveError as error:
            print(f"plots.py: response.png, response_steps.png and noise.png need the model curves: {error}", file=sys.stderr)
            return 1

    runs = list(dict.fromkeys(run for plot in plots for run in NEEDS[plot]))
    folders, failures = run_all(runs)
    for run, error in failures.items():
        print(f"plots.py: run {run.name()} failed: {error}", file=sys.stderr)

    good = not failures
    for plot in plots:
        missing = [run for run in NEEDS[plot] if run not in folders]
        if missing:
            print(f"plots.py: {plot} not drawn, its runs failed", file=sys.stderr)
            good = False
            continue
        try:
            path = DRAW[plot](folders)
        except ValueError as error:
            print(f"plots.py: {plot} not drawn: {error}", file=sys.stderr)
            good = False
            continue
        sources = "; ".join(run.name() for run in NEEDS[plot] if run not in HD3)
        if plot == "hd3":
            sources = f"{HD3[0].bench} ({PLOTS}, vppd={', '.join(map(str, SWINGS))})"
        print(f"wrote {path.relative_to(ROOT)} from {sources}, corner {CORNER}")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
