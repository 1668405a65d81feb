import numpy as np
import pytest

from measure import startup_headroom
from test_posts import write_wrdata

HEADROOM_ARGUMENTS = ["--end", "110e-6"]


def ramp_run(path, release, level=0.5, supply=1.08, end=110e-6, offset=0.0):
    """A 100 us ramp whose output CM sits level above vocm until the supply passes release."""
    time = np.linspace(0, end, 11001)
    vdd = np.minimum(time / 100e-6, 1) * supply
    vocm = 0.458 * vdd
    common = vocm + np.where(vdd < release, level, offset)
    write_wrdata(path, {"time": time, "v(vdd)": vdd, "v(outp)": common + 0.1, "v(outn)": common - 0.1,
                        "v(xdut.vocm)": vocm})


# FUNCTION

def test_headroom_of_a_known_release():
    time = np.linspace(0, 110e-6, 11001)
    vdd = np.minimum(time / 100e-6, 1) * 1.08
    error = np.where(vdd < 0.95, 0.4, 0.0)
    assert startup_headroom(time, vdd, error, 110e-6, 0.05) == pytest.approx(0.13, abs=2e-4)


def test_low_latch_counts_as_well():
    time = np.linspace(0, 110e-6, 11001)
    vdd = np.minimum(time / 100e-6, 1) * 1.08
    error = np.where(vdd < 0.95, -0.4, 0.0)
    assert startup_headroom(time, vdd, error, 110e-6, 0.05) == pytest.approx(0.13, abs=2e-4)


def test_band_edges():
    time = np.linspace(0, 110e-6, 11001)
    vdd = np.minimum(time / 100e-6, 1) * 1.08
    inside = np.where(vdd < 0.95, 0.04, 0.0)
    assert startup_headroom(time, vdd, inside, 110e-6, 0.05) == pytest.approx(1.08)
    outside = np.where(vdd < 0.95, 0.06, 0.0)
    assert startup_headroom(time, vdd, outside, 110e-6, 0.05) == pytest.approx(0.13, abs=2e-4)


def test_latched_at_the_end_leaves_no_headroom():
    time = np.linspace(0, 110e-6, 11001)
    vdd = np.minimum(time / 100e-6, 1) * 1.08
    assert startup_headroom(time, vdd, np.full_like(time, 0.5), 110e-6, 0.05) == pytest.approx(0)


def test_run_stopped_before_the_end():
    time = np.linspace(0, 80e-6, 8001)
    vdd = time / 100e-6 * 1.08
    with pytest.raises(ValueError, match="before"):
        startup_headroom(time, vdd, np.zeros_like(time), 110e-6, 0.05)


# POST SCRIPT

def test_post_takes_the_worst_code(post):
    ramp_run(post.folder / "a.txt", 0.95)
    ramp_run(post.folder / "b.txt", 0.90)
    figures = post.figures("startup_headroom_post.py", "--run", "code00=a.txt", "--run", "code10=b.txt",
                           *HEADROOM_ARGUMENTS)
    assert list(figures) == ["headroom_code00_mv", "headroom_code10_mv", "headroom_mv"]
    assert figures["headroom_code00_mv"] == pytest.approx(130, abs=0.3)
    assert figures["headroom_code10_mv"] == pytest.approx(180, abs=0.3)
    assert figures["headroom_mv"] == pytest.approx(130, abs=0.3)
    backward = post.figures("startup_headroom_post.py", "--run", "code10=b.txt", "--run", "code00=a.txt",
                            *HEADROOM_ARGUMENTS)
    assert backward["headroom_mv"] == pytest.approx(130, abs=0.3)


def test_post_reads_the_output_common_mode(post):
    # A CM error of 40 mV is inside the band, 60 mV is not.
    ramp_run(post.folder / "a.txt", 0.0, offset=0.04)
    ramp_run(post.folder / "b.txt", 0.0, offset=-0.06)
    assert post.figures("startup_headroom_post.py", "--run", "code00=a.txt",
                        *HEADROOM_ARGUMENTS)["headroom_mv"] == pytest.approx(1080)
    assert post.figures("startup_headroom_post.py", "--run", "code00=b.txt",
                        *HEADROOM_ARGUMENTS)["headroom_mv"] == pytest.approx(0, abs=1e-6)


def test_post_refuses_a_short_run(post):
    ramp_run(post.folder / "a.txt", 0.95, end=90e-6)
    assert "before" in post.fails("startup_headroom_post.py", "--run", "code00=a.txt", *HEADROOM_ARGUMENTS)


def test_post_missing_file(post):
    ramp_run(post.folder / "a.txt", 0.95)
    message = post.fails("startup_headroom_post.py", "--run", "code00=a.txt", "--run", "code01=b.txt",
                         *HEADROOM_ARGUMENTS)
    assert "b.txt" in message


def test_post_missing_reference(post):
    time = np.linspace(0, 110e-6, 100)
    write_wrdata(post.folder / "a.txt", {"time": time, "v(vdd)": time, "v(outp)": time, "v(outn)": time})
    message = post.fails("startup_headroom_post.py", "--run", "code00=a.txt", *HEADROOM_ARGUMENTS)
    assert "no vector v(xdut.vocm)" in message


def test_post_garbled_file(post):
    ramp_run(post.folder / "a.txt", 0.95)
    lines = (post.folder / "a.txt").read_text().splitlines()
    lines[500] = lines[500][:40]
    (post.folder / "a.txt").write_text("\n".join(lines) + "\n")
    assert "values for 5 columns" in post.fails("startup_headroom_post.py", "--run", "code00=a.txt",
                                                 *HEADROOM_ARGUMENTS)


def test_post_name_twice(post):
    ramp_run(post.folder / "a.txt", 0.95)
    message = post.fails("startup_headroom_post.py", "--run", "code00=a.txt", "--run", "code00=a.txt",
                         *HEADROOM_ARGUMENTS)
    assert "twice" in message


# SECTIONS OF THE CHANNEL

def two_section_run(path, release_first, release_second, supply=1.08, end=110e-6):
    time = np.linspace(0, end, 11001)
    vdd = np.minimum(time / 100e-6, 1) * supply
    first = 0.42 * vdd
    second = 0.458 * vdd
    write_wrdata(path, {"time": time, "v(vdd)": vdd,
                        "v(s1p)": first + np.where(vdd < release_first, 0.5, 0.0), "v(s1n)": first,
                        "v(vocm1)": first,
                        "v(outp)": second + np.where(vdd < release_second, 0.3, 0.0),
                        "v(outn)": second + np.where(vdd < release_second, 0.3, 0.0),
                        "v(vocm2)": second})


SECTIONS = ["--section", "s1=v(s1p),v(s1n),v(vocm1)", "--section", "s2=v(outp),v(outn),v(vocm2)"]


def test_post_takes_the_worse_section(post):
    # Section 1's CM is 250 mV off until 0.96 V, section 2's 300 mV off until 0.90 V.
    two_section_run(post.folder / "a.txt", 0.96, 0.90)
    two_section_run(post.folder / "b.txt", 0.90, 0.96)
    figures = post.figures("startup_headroom_post.py", "--run", "code00=a.txt", "--run", "code10=b.txt",
                           *SECTIONS, *HEADROOM_ARGUMENTS)
    assert list(figures) == ["headroom_code00_s1_mv", "headroom_code00_s2_mv", "headroom_code10_s1_mv",
                             "headroom_code10_s2_mv", "headroom_mv"]
    assert figures["headroom_code00_s1_mv"] == pytest.approx(120, abs=0.3)
    assert figures["headroom_code00_s2_mv"] == pytest.approx(180, abs=0.3)
    assert figures["headroom_code10_s1_mv"] == pytest.approx(180, abs=0.3)
    assert figures["headroom_code10_s2_mv"] == pytest.approx(120, abs=0.3)
    assert figures["headroom_mv"] == pytest.approx(120, abs=0.3)


@pytest.mark.parametrize("argument", ["s1", "s1=v(s1p),v(s1n)", "s1=v(s1p),,v(vocm1)", "1s=a,b,c"])
def test_post_bad_section_argument(post, argument):
    two_section_run(post.folder / "a.txt", 0.96, 0.90)
    message = post.fails("startup_headroom_post.py", "--run", "code00=a.txt", "--section", argument,
                         *HEADROOM_ARGUMENTS)
    assert "NAME=PLUS,MINUS,REFERENCE" in message


def test_post_section_named_twice(post):
    two_section_run(post.folder / "a.txt", 0.96, 0.90)
    message = post.fails("startup_headroom_post.py", "--run", "code00=a.txt", "--section",
                         "s1=v(s1p),v(s1n),v(vocm1)", "--section", "s1=v(outp),v(outn),v(vocm2)",
                         *HEADROOM_ARGUMENTS)
    assert "twice" in message


def test_post_section_vector_missing(post):
    two_section_run(post.folder / "a.txt", 0.96, 0.90)
    message = post.fails("startup_headroom_post.py", "--run", "code00=a.txt", "--section",
                         "s2=v(outp),v(outn),v(vocm3)", *HEADROOM_ARGUMENTS)
    assert "no vector v(vocm3)" in message
