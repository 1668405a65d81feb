import importlib.util
import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "tests" / "logic" / "run.py"
RTL = (ROOT / "rtl" / "aw_modectl.sv").read_text()

specification = importlib.util.spec_from_file_location("logic_run", SCRIPT)
logic_run = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic_run)


def run(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def variant(folder, old, new):
    assert old in RTL
    path = folder / "aw_modectl.sv"
    path.write_text(RTL.replace(old, new))
    return path


# PARSER

def test_parse_bench_listing():
    text = (CASES / "logic_bench.txt").read_text()
    assert logic_run.parse(text, "failures", "FAIL ") == 3


def test_parse_reset_listing():
    text = (CASES / "logic_reset.txt").read_text()
    assert logic_run.parse(text, "unknown_outputs", "UNKNOWN ") == 2


def test_parse_clean_run():
    assert logic_run.parse("checks = 199\nfailures = 0\n", "failures", "FAIL ") == 0


@pytest.mark.parametrize(
    "change, message",
    [
        (("failures = 3", "failures = x"), "not a count"),
        (("failures = 3", "failures = 1.5"), "not a count"),
        (("failures = 3", "failures = -3"), "not a count"),
        (("failures = 3", "failures ="), "last figure is checks"),
        (("failures = 3", "failures = 2"), "3 lines start with FAIL"),
        (("failures = 3", "failures = 4"), "3 lines start with FAIL"),
        (("checks = 199\n", ""), "no checks"),
        (("checks = 199", "checks = 0"), "no checks"),
        (("checks = 199", "failures = 3"), "printed twice"),
        (("checks = 199", "ERROR: aw_modectl_tb.sv:60: bad index\nchecks = 199"), "simulator reported"),
    ],
)
def test_parse_garbled_bench_listing(change, message):
    text = (CASES / "logic_bench.txt").read_text().replace(*change)
    with pytest.raises(logic_run.BenchError, match=message):
        logic_run.parse(text, "failures", "FAIL ")


def test_parse_wrong_figure():
    text = (CASES / "logic_reset.txt").read_text()
    with pytest.raises(logic_run.BenchError, match="not failures"):
        logic_run.parse(text, "failures", "FAIL ")


def test_parse_empty_output():
    with pytest.raises(logic_run.BenchError, match="no figure"):
        logic_run.parse("", "failures", "FAIL ")


# TESTBENCHES ON THE RTL

def test_bench_passes(tmp_path):
    result = run(tmp_path, "bench")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\n"


def test_reset_passes(tmp_path):
    result = run(tmp_path, "reset")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "unknown_outputs = 0\n"


@pytest.mark.parametrize(
    "old, new",
    [
        ("assign sel_nb = mode;", "assign sel_nb = ~mode;"),
        ("assign sel_w  = mode;", "assign sel_w  = ~mode;"),
        ("assign sel_wb = ~mode;\n  assign sel_n  = ~mode;", "assign sel_wb = ~mode;\n  assign sel_n  = mode;"),
    ],
)
def test_bench_catches_a_wrong_line(tmp_path, old, new):
    result = run(tmp_path, "bench", "--rtl", variant(tmp_path, old, new))
    assert result.returncode == 0, result.stderr
    assert int(result.stdout.split(" = ")[1]) > 0


def test_bench_catches_a_masked_unknown(tmp_path):
    # An if/else turns an unknown mode into narrow mode in simulation.
    masked = "always_comb if (mode) sel_nb = 1'b1; else sel_nb = 1'b0;"
    result = run(tmp_path, "bench", "--rtl", variant(tmp_path, "assign sel_nb = mode;", masked))
    assert result.stdout == "failures = 4\n"


def test_reset_catches_an_undriven_output(tmp_path):
    result = run(tmp_path, "reset", "--rtl", variant(tmp_path, "assign sel_nb = mode;", ""))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "unknown_outputs = 20\n"


# REFUSALS

def test_compile_error_fails(tmp_path):
    result = run(tmp_path, "bench", "--rtl", variant(tmp_path, "endmodule", ""))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "iverilog failed" in result.stderr


def test_missing_rtl_fails(tmp_path):
    result = run(tmp_path, "reset", "--rtl", tmp_path / "absent.sv")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_fatal_in_the_design_fails(tmp_path):
    fatal = "assign sel_nb = mode;\n  initial $fatal(1, \"stop\");"
    result = run(tmp_path, "bench", "--rtl", variant(tmp_path, "assign sel_nb = mode;", fatal))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "vvp exited" in result.stderr


# TESTBENCHES ON A GATE NETLIST

def test_bench_on_a_gate_netlist(tmp_path):
    result = run(tmp_path, "bench", "--netlist", CASES / "logic_flow.v")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\n"


def test_bench_on_a_miswired_gate_netlist(tmp_path):
    netlist = tmp_path / "miswired.v"
    text = (CASES / "logic_flow.v").read_text()
    netlist.write_text(text.replace("sg13g2_buf_4 out_nb (.X(sel_nb),\n    .A(net1));",
                                    "sg13g2_buf_4 out_nb (.X(sel_nb),\n    .A(\\held[0] ));"))
    result = run(tmp_path, "bench", "--netlist", netlist)
    assert int(result.stdout.split(" = ")[1]) > 0
