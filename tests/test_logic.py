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
        (("checks = 770\n", ""), "no checks"),
        (("checks = 770", "checks = 0"), "no checks"),
        (("checks = 770", "failures = 3"), "printed twice"),
        (("checks = 770", "ERROR: aw_modectl_tb.sv:60: bad index\nchecks = 770"), "simulator reported"),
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
        ("assign sel_a = ~gain1 & gain0;", "assign sel_a = gain0;"),
        ("assign sel_b = ~gain1 & ~gain0;", "assign sel_b = ~gain0;"),
        ("assign sel_a = ~gain1 & gain0;", "assign sel_a = ~gain1 & gain0 & ~mode;"),
        ("assign sel_a = ~gain1 & gain0;\n  assign sel_b = ~gain1 & ~gain0;",
         "assign sel_a = ~gain1 & ~gain0;\n  assign sel_b = ~gain1 & gain0;"),
    ],
)
def test_bench_catches_a_wrong_line(tmp_path, old, new):
    result = run(tmp_path, "bench", "--rtl", variant(tmp_path, old, new))
    assert result.returncode == 0, result.stderr
    assert int(result.stdout.split(" = ")[1]) > 0


# An if/else turns an unknown pin into a known level in simulation.
@pytest.mark.parametrize(
    "old, masked",
    [
        ("assign sel_nb = mode;", "always_comb if (mode) sel_nb = 1'b1; else sel_nb = 1'b0;"),
        ("assign sel_a = ~gain1 & gain0;",
         "always_comb if (gain1) sel_a = 1'b0; else if (gain0) sel_a = 1'b1; else sel_a = 1'b0;"),
    ],
)
def test_bench_catches_a_masked_unknown(tmp_path, old, masked):
    result = run(tmp_path, "bench", "--rtl", variant(tmp_path, old, masked))
    assert result.stdout == "failures = 5\n"


@pytest.mark.parametrize("line", ["assign sel_nb = mode;", "assign sel_b = ~gain1 & ~gain0;"])
def test_reset_catches_an_undriven_output(tmp_path, line):
    result = run(tmp_path, "reset", "--rtl", variant(tmp_path, line, ""))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "unknown_outputs = 40\n"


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

@pytest.mark.parametrize("bench, figure", [("bench", "failures"), ("reset", "unknown_outputs")])
def test_benches_on_a_gate_netlist(tmp_path, bench, figure):
    result = run(tmp_path, bench, "--netlist", CASES / "logic_flow.v")
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"{figure} = 0\n"


@pytest.mark.parametrize(
    "old, new",
    [
        ("sg13g2_buf_4 out_nb (.X(sel_nb),\n    .A(net1));", "sg13g2_buf_4 out_nb (.X(sel_nb),\n    .A(\\held[0] ));"),
        ("sg13g2_buf_8 out_a (.X(sel_a),\n    .A(net5));", "sg13g2_buf_8 out_a (.X(sel_a),\n    .A(net4));"),
        ("sg13g2_nor2b_2 _2_ (.A(net3),\n    .B_N(net2),", "sg13g2_nor2b_2 _2_ (.A(net2),\n    .B_N(net3),"),
    ],
)
def test_bench_on_a_miswired_gate_netlist(tmp_path, old, new):
    netlist = tmp_path / "miswired.v"
    text = (CASES / "logic_flow.v").read_text()
    assert old in text
    netlist.write_text(text.replace(old, new))
    result = run(tmp_path, "bench", "--netlist", netlist)
    assert int(result.stdout.split(" = ")[1]) > 0
