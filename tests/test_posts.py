import math
import re

import numpy as np
import pytest

from conftest import CASES, GM_CM, GM_DM, exact_margin, transconductor_loop_gain

LOOP_FILES = ["loop_dm_v.txt", "loop_dm_i.txt", "loop_cm_v.txt", "loop_cm_i.txt"]


def write_wrdata(path, columns):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = ["".join(f" {name:<15s}" for name in names)]
    lines += ["".join(f" {value:.8e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


# HD3

def test_hd3(post):
    post.copy("hd3.txt")
    figures = post.figures("hd3_post.py", "--file", "hd3.txt", "--f0", "1e6", "--periods", "10",
                           "--plus", "v(outp)", "--minus", "v(outn)")
    assert list(figures) == ["hd3_dbc"]
    assert figures["hd3_dbc"] == pytest.approx(-52.0, abs=0.05)


def test_hd3_window_reaching_into_the_start_up(post):
    post.copy("hd3.txt")
    figures = post.figures("hd3_post.py", "--file", "hd3.txt", "--f0", "1e6", "--periods", "12")
    assert figures["hd3_dbc"] > -45


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--file", "absent.txt", "--f0", "1e6"], "cannot read"),
        (["--file", "hd3.txt", "--f0", "1e6", "--periods", "20"], "20 needed"),
        (["--file", "hd3.txt", "--f0", "1e6", "--plus", "v(out)"], r"no vector v\(out\)"),
        (["--file", "hd3.txt", "--f0", "1e6", "--minus", "v(outp)"], "no fundamental"),
        (["--file", "hd3.txt", "--f0", "fast"], "invalid float"),
    ],
)
def test_hd3_refusals(post, arguments, message):
    post.copy("hd3.txt")
    assert re.search(message, post.fails("hd3_post.py", *arguments))


def test_hd3_garbled_file(post):
    lines = (CASES / "hd3.txt").read_text().splitlines()
    lines[700] = lines[700][:30]
    (post.folder / "hd3.txt").write_text("\n".join(lines) + "\n")
    assert "2 values for 3 columns" in post.fails("hd3_post.py", "--file", "hd3.txt", "--f0", "1e6")


def test_hd3_empty_file(post):
    (post.folder / "hd3.txt").write_text("")
    assert "empty file" in post.fails("hd3_post.py", "--file", "hd3.txt", "--f0", "1e6")


def test_hd3_without_signoff_dir(post):
    post.copy("hd3.txt")
    post.folder = None
    assert "SIGNOFF_DIR" in post.fails("hd3_post.py", "--file", "hd3.txt", "--f0", "1e6")


# MODE CHANGE

MODE_EXPECTED = {
    "dm_to_narrow_us": 0.5 * math.log(0.2 / 0.005),
    "dm_to_wide_us": 0.8 * math.log(0.1 / 0.004),
    "cm_to_narrow_us": 0.3 * math.log(0.05 / 0.01),
    "cm_to_wide_us": 0.4 * math.log(0.03 / 0.01),
}


def test_mode(post):
    post.copy("mode.txt")
    figures = post.figures("mode_post.py", "--file", "mode.txt",
                           "--to-narrow", "5e-6", "--to-wide", "17e-6", "--end", "30e-6")
    assert list(figures) == list(MODE_EXPECTED)
    for name, expected in MODE_EXPECTED.items():
        assert figures[name] == pytest.approx(expected, abs=0.025), name


def test_mode_tolerance_arguments(post):
    post.copy("mode.txt")
    figures = post.figures("mode_post.py", "--file", "mode.txt", "--to-narrow", "5e-6",
                           "--to-wide", "17e-6", "--end", "30e-6",
                           "--dm-tolerance", "0.02", "--cm-tolerance", "0.005")
    assert figures["dm_to_narrow_us"] == pytest.approx(0.5 * math.log(0.2 / 0.01), abs=0.025)
    assert figures["cm_to_wide_us"] == pytest.approx(0.4 * math.log(0.03 / 0.005), abs=0.025)


def test_mode_with_the_wide_edge_first(post):
    # The differential output falls from 0.5 V to 0.4 V at the wide edge
    # (3 us, tau 0.6 us) and rises to 0.45 V at the narrow edge (13 us, tau
    # 1.2 us). The common mode moves by -20 mV at the narrow edge only.
    time = np.arange(0, 25e-6 + 5e-9, 10e-9)

    def step(edge, size, tau):
        return np.where(time <= edge, 0.0, size * (1 - np.exp(-(time - edge) / tau)))

    differential = 0.5 + step(3e-6, -0.1, 0.6e-6) + step(13e-6, 0.05, 1.2e-6)
    common = 0.6 + step(13e-6, -0.02, 0.2e-6)
    write_wrdata(post.folder / "mode.txt", {
        "time": time, "v(outp)": common + differential / 2, "v(outn)": common - differential / 2,
    })
    figures = post.figures("mode_post.py", "--file", "mode.txt",
                           "--to-narrow", "13e-6", "--to-wide", "3e-6", "--end", "25e-6")
    assert figures["dm_to_wide_us"] == pytest.approx(0.6 * math.log(0.1 / 0.004), abs=0.015)
    assert figures["dm_to_narrow_us"] == pytest.approx(1.2 * math.log(0.05 / 0.0045), abs=0.015)
    assert figures["cm_to_wide_us"] == 0.0
    assert figures["cm_to_narrow_us"] == pytest.approx(0.2 * math.log(0.02 / 0.01), abs=0.015)


@pytest.mark.parametrize(
    "edges, message",
    [
        (["--to-narrow", "5e-6", "--to-wide", "5e-6", "--end", "30e-6"], "same time"),
        (["--to-narrow", "5e-6", "--to-wide", "17e-6", "--end", "16e-6"], "after both edges"),
        (["--to-narrow", "5e-6", "--to-wide", "17e-6", "--end", "31e-6"], "after the last sample"),
        (["--to-narrow=-1e-6", "--to-wide", "17e-6", "--end", "30e-6"], "outside the data"),
    ],
)
def test_mode_bad_edges(post, edges, message):
    post.copy("mode.txt")
    assert message in post.fails("mode_post.py", "--file", "mode.txt", *edges)


def test_mode_missing_column(post):
    data = np.loadtxt(CASES / "mode.txt", skiprows=1)
    write_wrdata(post.folder / "mode.txt", {"time": data[:, 0], "v(outp)": data[:, 1]})
    message = post.fails("mode_post.py", "--file", "mode.txt",
                         "--to-narrow", "5e-6", "--to-wide", "17e-6", "--end", "30e-6")
    assert "no vector v(outn)" in message


def write_mode_with_reference(path, offset):
    # DM: 0.2 V, to 0.25 V at the narrow edge (5 us, tau 0.5 us), back to
    # 0.2 V at the wide edge (17 us, tau 0.3 us). CM: offset above a reference
    # that steps from 0.55 V to 0.57 V at the wide edge, with excursions of
    # 30 mV (tau 0.2 us) and 40 mV (tau 0.8 us) after the two edges.
    time = np.arange(0, 30e-6 + 5e-9, 10e-9)

    def decay(edge, size, tau):
        return np.where(time <= edge, 0.0, size * np.exp(-np.clip(time - edge, 0, None) / tau))

    def step(edge, size, tau):
        return np.where(time <= edge, 0.0, size) - decay(edge, size, tau)

    differential = 0.2 + step(5e-6, 0.05, 0.5e-6) + step(17e-6, -0.05, 0.3e-6)
    reference = np.where(time <= 17e-6, 0.55, 0.57)
    common = reference + offset + decay(5e-6, 0.03, 0.2e-6) + decay(17e-6, 0.04, 0.8e-6)
    write_wrdata(path, {
        "time": time, "v(outp)": common + differential / 2, "v(outn)": common - differential / 2,
        "v(xdut.vocm2)": reference,
    })


MODE_REFERENCE_ARGUMENTS = ["--file", "mode.txt", "--to-narrow", "5e-6", "--to-wide", "17e-6",
                            "--end", "30e-6", "--reference", "v(xdut.vocm2)"]


def test_mode_with_a_reference(post):
    # With a 5 mV offset the CM band of 10 mV around the reference is left with
    # 5 mV of room, so the CM takes longer than around its own final value.
    write_mode_with_reference(post.folder / "mode.txt", 0.005)
    figures = post.figures("mode_post.py", *MODE_REFERENCE_ARGUMENTS)
    expected = {
        "dm_to_narrow_us": 0.5 * math.log(0.05 / 0.0025),
        "dm_to_wide_us": 0.3 * math.log(0.05 / 0.002),
        "cm_to_narrow_us": 0.2 * math.log(0.03 / 0.005),
        "cm_to_wide_us": 0.8 * math.log(0.04 / 0.005),
    }
    expected["to_narrow_us"] = expected["dm_to_narrow_us"]
    expected["to_wide_us"] = expected["cm_to_wide_us"]
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.015), name

    # Without the reference the CM band is centred on the CM's final value.
    without = post.figures("mode_post.py", *MODE_REFERENCE_ARGUMENTS[:-2])
    assert "to_wide_us" not in without
    assert without["cm_to_wide_us"] == pytest.approx(0.8 * math.log(0.04 / 0.01), abs=0.015)


def test_mode_reference_never_reached(post):
    write_mode_with_reference(post.folder / "mode.txt", 0.015)
    assert "still outside the band" in post.fails("mode_post.py", *MODE_REFERENCE_ARGUMENTS)


def test_mode_reference_missing(post):
    post.copy("mode.txt")
    message = post.fails("mode_post.py", "--file", "mode.txt", "--to-narrow", "5e-6",
                         "--to-wide", "17e-6", "--end", "30e-6", "--reference", "v(xdut.vocm2)")
    assert r"no vector v(xdut.vocm2)" in message


def test_mode_reference_garbled(post):
    write_mode_with_reference(post.folder / "mode.txt", 0.005)
    lines = (post.folder / "mode.txt").read_text().splitlines()
    lines[900] = lines[900].replace("e-", "x-", 1)
    (post.folder / "mode.txt").write_text("\n".join(lines) + "\n")
    assert "not a number" in post.fails("mode_post.py", *MODE_REFERENCE_ARGUMENTS)


# LOOP GAIN

def test_loop(post):
    post.copy(*LOOP_FILES)
    figures = post.figures("loop_post.py", "--loop", "loop_dm=dm", "--loop", "loop_cm=cm")
    assert list(figures) == ["loop_dm_deg", "loop_dm_ugf_mhz", "loop_cm_deg", "loop_cm_ugf_mhz"]
    for name, gm in (("loop_dm", GM_DM), ("loop_cm", GM_CM)):
        crossing, margin = exact_margin(lambda f: transconductor_loop_gain(f, gm))
        assert figures[f"{name}_deg"] == pytest.approx(margin, abs=0.1)
        assert figures[f"{name}_ugf_mhz"] == pytest.approx(crossing / 1e6, rel=2e-3)
    assert figures["loop_dm_deg"] == pytest.approx(65.09, abs=0.1)
    assert figures["loop_cm_deg"] == pytest.approx(42.62, abs=0.1)


def test_loop_order_of_arguments(post):
    post.copy(*LOOP_FILES)
    forward = post.figures("loop_post.py", "--loop", "loop_dm=dm", "--loop", "loop_cm=cm")
    backward = post.figures("loop_post.py", "--loop", "loop_cm=cm", "--loop", "loop_dm=dm")
    assert backward == forward
    assert list(backward)[0] == "loop_cm_deg"


def test_loop_with_the_wrong_kind(post):
    post.copy(*LOOP_FILES)
    assert "loop_dm: " in post.fails("loop_post.py", "--loop", "loop_dm=cm")


def test_loop_missing_current_run(post):
    post.copy("loop_dm_v.txt")
    assert "loop_dm_i.txt" in post.fails("loop_post.py", "--loop", "loop_dm=dm")


def test_loop_runs_with_different_sweeps(post):
    post.copy("loop_dm_v.txt")
    lines = (CASES / "loop_dm_i.txt").read_text().splitlines()
    (post.folder / "loop_dm_i.txt").write_text("\n".join(lines[:-1]) + "\n")
    assert "different frequency sweeps" in post.fails("loop_post.py", "--loop", "loop_dm=dm")


def test_loop_real_data_is_refused(post):
    for run in ("v", "i"):
        write_wrdata(post.folder / f"loop_dm_{run}.txt", {
            "time": np.array([0.0, 1e-9]),
            **{name: np.array([1.0, 2.0]) for name in ("v(probe_p)", "v(probe_n)", "i(vprobe_p)", "i(vprobe_n)")},
        })
    assert "not an ac run" in post.fails("loop_post.py", "--loop", "loop_dm=dm")


def test_loop_named_probe(post):
    # The same runs with the pair renamed probe2, as a bench with two probes writes them.
    for name in LOOP_FILES:
        text = (CASES / name).read_text().splitlines()
        text[0] = text[0].replace("probe_", "probe2_")
        (post.folder / name).write_text("\n".join(text) + "\n")
    figures = post.figures("loop_post.py", "--loop", "loop_dm=dm@probe2", "--loop", "loop_cm=cm@probe2")
    assert figures["loop_dm_deg"] == pytest.approx(65.09, abs=0.1)
    assert figures["loop_cm_deg"] == pytest.approx(42.62, abs=0.1)


def test_loop_named_probe_not_in_the_file(post):
    post.copy(*LOOP_FILES)
    assert "v(probe2_p)" in post.fails("loop_post.py", "--loop", "loop_dm=dm@probe2")


@pytest.mark.parametrize("argument", ["loop_dm", "loop_dm=xm", "=dm", "loop_dm=dm@", "loop_dm=dm@probe-2"])
def test_loop_bad_argument(post, argument):
    post.copy(*LOOP_FILES)
    assert "NAME=dm" in post.fails("loop_post.py", "--loop", argument)


def test_loop_name_twice(post):
    post.copy(*LOOP_FILES)
    assert "twice" in post.fails("loop_post.py", "--loop", "loop_dm=dm", "--loop", "loop_dm=dm")


@pytest.mark.parametrize("loops", ["loop_cm,loop_dm", "loop_dm,loop_cm"])
def test_loop_worst(post, loops):
    post.copy(*LOOP_FILES)
    figures = post.figures("loop_post.py", "--loop", "loop_dm=dm", "--loop", "loop_cm=cm",
                           "--worst", f"lowest={loops}", "--worst", "dm_only=loop_dm")
    assert list(figures) == ["loop_dm_deg", "loop_dm_ugf_mhz", "loop_cm_deg", "loop_cm_ugf_mhz",
                             "lowest_deg", "dm_only_deg"]
    assert figures["lowest_deg"] == figures["loop_cm_deg"] == pytest.approx(42.62, abs=0.1)
    assert figures["dm_only_deg"] == figures["loop_dm_deg"] == pytest.approx(65.09, abs=0.1)


@pytest.mark.parametrize(
    "worst, message",
    [
        (["--worst", "lowest=loop_dm,loop_x"], "loop_x, not given by --loop"),
        (["--worst", "loop_cm=loop_dm,loop_cm"], "also a loop name"),
        (["--worst", "lowest=loop_dm", "--worst", "lowest=loop_cm"], "given twice"),
        (["--worst", "lowest=loop_dm,loop_dm"], "names a loop twice"),
        (["--worst", "lowest"], "NAME=LOOP"),
        (["--worst", "lowest=loop_dm,,loop_cm"], "NAME=LOOP"),
        (["--worst", "=loop_dm"], "NAME=LOOP"),
    ],
)
def test_loop_worst_refusals(post, worst, message):
    post.copy(*LOOP_FILES)
    assert message in post.fails("loop_post.py", "--loop", "loop_dm=dm", "--loop", "loop_cm=cm", *worst)



# OVERLOAD RECOVERY

def overload_run(path, level, error, tau):
    # The differential output holds level, clips from 10 us to 15.01 us, and
    # comes back with a relative error decaying by tau. The common mode is 0.6 V.
    time = np.arange(0, 35e-6 + 2.5e-9, 5e-9)
    back = level * (1 + error * np.exp(-(time - 15.01e-6) / tau))
    differential = np.where(time <= 10.01e-6, level, np.where(time <= 15.01e-6, 1.1, back))
    write_wrdata(path, {"time": time, "v(outp)": 0.6 + differential / 2, "v(outn)": 0.6 - differential / 2})


OVERLOAD_ARGUMENTS = ["--step", "10e-6", "--release", "15.01e-6", "--end", "35e-6"]


def test_overload(post):
    overload_run(post.folder / "wide.txt", 0.1, 0.04, 0.3e-6)
    overload_run(post.folder / "narrow.txt", 0.1, -0.2, 1.5e-6)
    figures = post.figures("overload_post.py", "--run", "wide=wide.txt", "--run", "narrow=narrow.txt",
                           *OVERLOAD_ARGUMENTS)
    assert list(figures) == ["wide_us", "narrow_us"]
    assert figures["wide_us"] == pytest.approx(0.3 * math.log(4), abs=0.01)
    assert figures["narrow_us"] == pytest.approx(1.5 * math.log(20), abs=0.01)
    backward = post.figures("overload_post.py", "--run", "narrow=narrow.txt", "--run", "wide=wide.txt",
                            *OVERLOAD_ARGUMENTS)
    assert backward == figures


def test_overload_tolerance_argument(post):
    overload_run(post.folder / "wide.txt", 0.1, 0.04, 0.3e-6)
    figures = post.figures("overload_post.py", "--run", "wide=wide.txt", "--tolerance", "0.02",
                           *OVERLOAD_ARGUMENTS)
    assert figures["wide_us"] == pytest.approx(0.3 * math.log(2), abs=0.01)


def test_overload_not_back_by_the_end(post):
    overload_run(post.folder / "wide.txt", 0.1, 0.5, 10e-6)
    assert "still outside" in post.fails("overload_post.py", "--run", "wide=wide.txt", *OVERLOAD_ARGUMENTS)


def test_overload_missing_file(post):
    overload_run(post.folder / "wide.txt", 0.1, 0.04, 0.3e-6)
    message = post.fails("overload_post.py", "--run", "wide=wide.txt", "--run", "narrow=narrow.txt",
                         *OVERLOAD_ARGUMENTS)
    assert "narrow.txt" in message


def test_overload_missing_column(post):
    write_wrdata(post.folder / "wide.txt", {"time": np.linspace(0, 35e-6, 100), "v(outp)": np.ones(100)})
    message = post.fails("overload_post.py", "--run", "wide=wide.txt", *OVERLOAD_ARGUMENTS)
    assert "no vector v(outn)" in message


@pytest.mark.parametrize("argument", ["wide", "wide=", "=wide.txt", "2x=wide.txt"])
def test_overload_bad_run_argument(post, argument):
    overload_run(post.folder / "wide.txt", 0.1, 0.04, 0.3e-6)
    assert "NAME=FILE" in post.fails("overload_post.py", "--run", argument, *OVERLOAD_ARGUMENTS)


def test_overload_name_twice(post):
    overload_run(post.folder / "wide.txt", 0.1, 0.04, 0.3e-6)
    message = post.fails("overload_post.py", "--run", "wide=wide.txt", "--run", "wide=wide.txt",
                         *OVERLOAD_ARGUMENTS)
    assert "twice" in message


# GAIN-CODE EDGES

GAIN_EDGES = [10e-6, 20e-6, 30e-6, 40e-6, 50e-6, 60e-6]
GAIN_EDGE_ARGUMENTS = ["--edges", ",".join(f"{edge:g}" for edge in GAIN_EDGES), "--end", "70e-6"]
GAIN_STEP = 10e-9

# Differential output levels before and after each edge, the time constant
# of each differential step, and the common-mode kick at each edge with its
# time constant. The common mode wins on edges 2 and 4, the differential
# output on the others, and edge 1 is the worst for both.
GAIN_LEVELS = [0.1, 0.2, 0.4, 0.8, 0.4, 0.2, 0.1]
GAIN_DM_TAUS = [0.8e-6, 0.3e-6, 0.5e-6, 0.2e-6, 0.6e-6, 0.4e-6]
GAIN_CM_KICKS = [0.06, 0.05, 0.0, 0.04, 0.008, -0.03]
GAIN_CM_TAUS = [1.0e-6, 0.9e-6, 0.5e-6, 0.9e-6, 0.5e-6, 0.6e-6]


def gain_edge_run(path, levels, dm_taus, cm_kicks, cm_taus, columns=("v(outp)", "v(outn)", "v(xdut.vocm)")):
    # The reference swings 20 mV at 100 kHz, twice the common-mode band, and
    # the output common mode tracks it apart from the kicks.
    time = np.arange(0, 70e-6 + GAIN_STEP / 2, GAIN_STEP)
    reference = 0.6 + 0.02 * np.sin(2 * np.pi * 100e3 * time)
    differential = np.full_like(time, levels[0])
    common = reference.copy()
    for edge, before, after, dm_tau, kick, cm_tau in zip(GAIN_EDGES, levels, levels[1:], dm_taus, cm_kicks, cm_taus):
        since = np.clip(time - edge, 0, None)
        differential += np.where(time > edge, (after - before) * (1 - np.exp(-since / dm_tau)), 0.0)
        common += np.where(time > edge, kick * np.exp(-since / cm_tau), 0.0)
    waveforms = {"v(outp)": common + differential / 2, "v(outn)": common - differential / 2,
                 "v(xdut.vocm)": reference}
    write_wrdata(path, {"time": time, **{name: waveforms[name] for name in columns}})


def gain_edge_expected(levels, dm_taus, cm_kicks, cm_taus, dm_tolerance=0.01, cm_tolerance=0.01):
    """Differential and common-mode times per edge in us."""
    dm = [tau * math.log(abs(after - before) / (dm_tolerance * abs(after))) * 1e6
          for before, after, tau in zip(levels, levels[1:], dm_taus)]
    cm = [max(0.0, tau * math.log(abs(kick) / cm_tolerance) * 1e6) if kick else 0.0
          for kick, tau in zip(cm_kicks, cm_taus)]
    return dm, cm


GAIN_CASE = (GAIN_LEVELS, GAIN_DM_TAUS, GAIN_CM_KICKS, GAIN_CM_TAUS)
GAIN_CASE_REVERSED = tuple(values[::-1] for values in GAIN_CASE)


@pytest.mark.parametrize("case, worst", [(GAIN_CASE, 1), (GAIN_CASE_REVERSED, 6)])
def test_gain_edge(post, case, worst):
    gain_edge_run(post.folder / "wide.txt", *case)
    halved = (case[0], [tau / 2 for tau in case[1]], case[2], [tau / 2 for tau in case[3]])
    gain_edge_run(post.folder / "narrow.txt", *halved)
    figures = post.figures("gain_edge_post.py", "--run", "wide=wide.txt", "--run", "narrow=narrow.txt",
                           *GAIN_EDGE_ARGUMENTS)

    names = []
    for run, values in (("wide", case), ("narrow", halved)):
        dm, cm = gain_edge_expected(*values)
        edge_times = [max(pair) for pair in zip(dm, cm)]
        assert edge_times != dm and edge_times != cm
        assert max(dm) == dm[worst - 1] and max(cm) == cm[worst - 1]
        for number, expected in enumerate(edge_times, start=1):
            name = f"{run}_edge{number}_us"
            assert figures[name] == pytest.approx(expected, abs=GAIN_STEP * 1e6 * 1.1), name
            names.append(name)
        assert figures[f"{run}_dm_us"] == pytest.approx(max(dm), abs=GAIN_STEP * 1e6 * 1.1)
        assert figures[f"{run}_cm_us"] == pytest.approx(max(cm), abs=GAIN_STEP * 1e6 * 1.1)
        assert figures[f"{run}_us"] == figures[f"{run}_edge{worst}_us"]
        names += [f"{run}_dm_us", f"{run}_cm_us", f"{run}_us"]
    assert list(figures) == names


def test_gain_edge_tolerance_arguments(post):
    gain_edge_run(post.folder / "wide.txt", *GAIN_CASE)
    figures = post.figures("gain_edge_post.py", "--run", "wide=wide.txt", *GAIN_EDGE_ARGUMENTS,
                           "--dm-tolerance", "0.02", "--cm-tolerance", "0.02")
    dm, cm = gain_edge_expected(*GAIN_CASE, dm_tolerance=0.02, cm_tolerance=0.02)
    assert figures["wide_dm_us"] == pytest.approx(max(dm), abs=GAIN_STEP * 1e6 * 1.1)
    assert figures["wide_cm_us"] == pytest.approx(max(cm), abs=GAIN_STEP * 1e6 * 1.1)


def test_gain_edge_named_columns(post):
    gain_edge_run(post.folder / "wide.txt", *GAIN_CASE)
    data = np.loadtxt(post.folder / "wide.txt", skiprows=1)
    write_wrdata(post.folder / "wide.txt", {"time": data[:, 0], "v(op)": data[:, 1], "v(on)": data[:, 2],
                                            "v(cmref)": data[:, 3]})
    figures = post.figures("gain_edge_post.py", "--run", "wide=wide.txt", *GAIN_EDGE_ARGUMENTS,
                           "--plus", "v(op)", "--minus", "v(on)", "--reference", "v(cmref)")
    dm, cm = gain_edge_expected(*GAIN_CASE)
    assert figures["wide_us"] == pytest.approx(max(dm + cm), abs=GAIN_STEP * 1e6 * 1.1)


def test_gain_edge_common_mode_not_back_by_the_next_edge(post):
    gain_edge_run(post.folder / "wide.txt", GAIN_LEVELS, GAIN_DM_TAUS, [0, 0, 0.05, 0, 0, 0],
                  [1e-6, 1e-6, 8e-6, 1e-6, 1e-6, 1e-6])
    message = post.fails("gain_edge_post.py", "--run", "wide=wide.txt", *GAIN_EDGE_ARGUMENTS)
    assert "wide, edge 3 at 3e-05 s: still outside" in message


@pytest.mark.parametrize(
    "edges, message",
    [
        (["--edges", "10e-6,30e-6,20e-6,40e-6,50e-6,60e-6", "--end", "70e-6"], "not strictly rising"),
        (["--edges", "10e-6,20e-6,20e-6,40e-6,50e-6,60e-6", "--end", "70e-6"], "not strictly rising"),
        (["--edges", "10e-6,20e-6,30e-6,40e-6,50e-6,60e-6", "--end", "60e-6"], "after the last edge"),
        (["--edges=-1e-6,20e-6,30e-6,40e-6,50e-6,60e-6", "--end", "70e-6"], "outside the data"),
        (["--edges", "10e-6,20e-6,30e-6,40e-6,50e-6,60e-6", "--end", "75e-6"], "after the last sample"),
        (["--edges", "10e-6,20e-6,30e-6,40e-6,50e-6,75e-6", "--end", "80e-6"], "after the last sample"),
        (["--edges", "10e-6,,30e-6", "--end", "70e-6"], "comma-separated"),
        (["--edges", "10e-6,nan,30e-6", "--end", "70e-6"], "not finite"),
    ],
)
def test_gain_edge_bad_edges(post, edges, message):
    gain_edge_run(post.folder / "wide.txt", *GAIN_CASE)
    assert message in post.fails("gain_edge_post.py", "--run", "wide=wide.txt", *edges)


@pytest.mark.parametrize("missing", ["v(outn)", "v(xdut.vocm)"])
def test_gain_edge_missing_column(post, missing):
    columns = [name for name in ("v(outp)", "v(outn)", "v(xdut.vocm)") if name != missing]
    gain_edge_run(post.folder / "wide.txt", *GAIN_CASE, columns=columns)
    message = post.fails("gain_edge_post.py", "--run", "wide=wide.txt", *GAIN_EDGE_ARGUMENTS)
    assert f"no vector {missing}" in message


@pytest.mark.parametrize(
    "garble, message",
    [
        (lambda line: line[:30], "2 values for 4 columns"),
        (lambda line: line.replace(line.split()[2], "nan"), "not a number: 'nan'"),
    ],
)
def test_gain_edge_garbled_file(post, garble, message):
    path = post.folder / "narrow.txt"
    gain_edge_run(path, *GAIN_CASE)
    lines = path.read_text().splitlines()
    lines[3000] = garble(lines[3000])
    path.write_text("\n".join(lines) + "\n")
    assert message in post.fails("gain_edge_post.py", "--run", "narrow=narrow.txt", *GAIN_EDGE_ARGUMENTS)


def test_gain_edge_missing_file(post):
    gain_edge_run(post.folder / "wide.txt", *GAIN_CASE)
    message = post.fails("gain_edge_post.py", "--run", "wide=wide.txt", "--run", "narrow=narrow.txt",
                         *GAIN_EDGE_ARGUMENTS)
    assert "narrow.txt" in message


def test_gain_edge_ac_file(post):
    frequency = np.logspace(3, 8, 50)
    write_wrdata(post.folder / "wide.txt", {"frequency": frequency, "v(outp)": np.ones(50),
                                            "v(outn)": np.ones(50), "v(xdut.vocm)": np.ones(50)})
    assert "not time" in post.fails("gain_edge_post.py", "--run", "wide=wide.txt", *GAIN_EDGE_ARGUMENTS)


def test_gain_edge_run_named_twice(post):
    gain_edge_run(post.folder / "wide.txt", *GAIN_CASE)
    message = post.fails("gain_edge_post.py", "--run", "wide=wide.txt", "--run", "wide=wide.txt",
                         *GAIN_EDGE_ARGUMENTS)
    assert "twice" in message
