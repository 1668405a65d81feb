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


@pytest.mark.parametrize("argument", ["loop_dm", "loop_dm=xm", "=dm"])
def test_loop_bad_argument(post, argument):
    post.copy(*LOOP_FILES)
    assert "NAME=dm" in post.fails("loop_post.py", "--loop", argument)


def test_loop_name_twice(post):
    post.copy(*LOOP_FILES)
    assert "twice" in post.fails("loop_post.py", "--loop", "loop_dm=dm", "--loop", "loop_dm=dm")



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
