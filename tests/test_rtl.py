"""Tests for vigil.rtl and for the reset test on planted copies of the controller."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
import reset  # noqa: E402
from vigil import rtl  # noqa: E402
from vigil.rtl import RtlError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"


# figures from a testbench's output

def test_count_reads_its_line():
    output = "FAIL a: b\nchecks = 120\nfailures = 3\n"
    assert rtl.count(output, "failures") == 3
    assert rtl.count(output, "checks") == 120


@pytest.mark.parametrize("output", [
    "checks = 120\n",
    "failures = 3\nfailures = 0\n",
    "failures = three\n",
    "failures = -1\n",
    "failures = 3.5\n",
    "",
])
def test_count_rejects(output):
    with pytest.raises(RtlError):
        rtl.count(output, "failures")



def test_positive_count_rejects_zero():
    assert rtl.positive_count("checks = 12\n", "checks") == 12
    for output in ("checks = 0\n", "checks =\n", "failures = 0\n"):
        with pytest.raises(RtlError):
            rtl.positive_count(output, "checks")


# controller bench and reset test: a run that checked nothing fails

def test_logic_tally_reads_failures_and_checks():
    assert logic.tally("FAIL a: b\nchecks = 120\nfailures = 3\n") == (3, 120)
    assert logic.tally("checks = 7\nfailures = 0\n") == (0, 7)


@pytest.mark.parametrize("output", [
    "checks = 0\nfailures = 0\n",
    "failures = 0\n",
    "checks = 120\n",
    "checks = 12\nfailures = 13\n",
    "checks = twelve\nfailures = 0\n",
    "checks = 12\nfailures = 0 of 12\n",
    "",
])
def test_logic_tally_rejects(output):
    with pytest.raises(RtlError):
        logic.tally(output)


def test_reset_tally_reads_unknown_outputs():
    assert reset.tally("UNKNOWN x\nreads = 40\nunknown_outputs = 2\n") == 2
    assert reset.tally("reads = 40\nunknown_outputs = 0\n") == 0


@pytest.mark.parametrize("output", [
    "reads = 0\nunknown_outputs = 0\n",
    "unknown_outputs = 0\n",
    "reads = 40\n",
    "reads = 40\nunknown_outputs = none\n",
    "reads = -4\nunknown_outputs = 0\n",
])
def test_reset_tally_rejects(output):
    with pytest.raises(RtlError):
        reset.tally(output)


@pytest.mark.parametrize("change", ["missing", "garbled"])
def test_logic_bench_needs_every_corner_file(tmp_path, change):
    params = {corner: CASES / f"{corner}_params.txt" for corner in logic.CORNERS}
    if change == "missing":
        params["slow"] = tmp_path / "slow_params.txt"
    else:
        params["fast"] = tmp_path / "fast_params.txt"
        params["fast"].write_text((CASES / "typical_params.txt").read_text().replace("tau_ns 0.09", "tau_ns 0.09 ns"))
    with pytest.raises((RtlError, OSError)):
        logic.run(tmp_path, params)


# localparams of the controller

def test_localparam_reads_the_controller():
    assert rtl.localparam((ROOT / "rtl" / "vigil_cal.sv").read_text(), "DISCARD") == 3


@pytest.mark.parametrize("text", [
    "localparam int unsigned VOTES = 16;\n",
    "localparam int unsigned DISCARD = three;\n",
    "// localparam int unsigned DISCARD = 3;\n",
    "localparam int unsigned DISCARD = 3;\nlocalparam int unsigned DISCARD = 4;\n",
])
def test_localparam_rejects(text):
    with pytest.raises(RtlError):
        rtl.localparam(text, "DISCARD")


# parameter files

def test_case_file_gives_every_model_parameter():
    text = rtl.plain_params((CASES / "typical_params.txt").read_text())
    names = [line.split()[0] for line in text.splitlines()]
    assert len(names) == 20 and "#" not in text
    assert dict(line.split() for line in text.splitlines())["gm_ratio"] == "-0.5"


def test_plain_params_drops_comments():
    assert rtl.plain_params("# head\n\nvos_v 1e-3  # trailing\nseed 4\n") == "vos_v 1e-3\nseed 4\n"


@pytest.mark.parametrize("text", [
    "vos_v\n",
    "vos_v 1e-3 extra\n",
    "vos_v one\n",
    "vos_v 1\nvos_v 2\n",
    "# only a comment\n",
    "3x 1\n",
])
def test_plain_params_rejects(text):
    with pytest.raises(RtlError):
        rtl.plain_params(text)


# build and run

def write(folder, text):
    source = folder / "t.sv"
    source.write_text(text)
    return source


def test_build_and_simulate(tmp_path):
    source = write(tmp_path, 'module t; initial begin $display("failures = 0"); $finish; end endmodule\n')
    program = rtl.build([source], "t", tmp_path / "t.vvp", tmp_path)
    assert rtl.count(rtl.simulate(program, tmp_path), "failures") == 0


def test_build_error_raises(tmp_path):
    source = write(tmp_path, "module t; initial nosuch = 1; endmodule\n")
    with pytest.raises(RtlError):
        rtl.build([source], "t", tmp_path / "t.vvp", tmp_path)


def test_build_warning_raises(tmp_path):
    # a port left out of a connection list is only a warning for iverilog
    source = write(tmp_path, "module m(input a, input b); endmodule\n"
                             "module t; logic a; m u(.a(a)); endmodule\n")
    with pytest.raises(RtlError):
        rtl.build([source], "t", tmp_path / "t.vvp", tmp_path)


def test_fatal_raises(tmp_path):
    source = write(tmp_path, 'module t; initial begin $display("failures = 0"); $fatal(1, "stop"); end endmodule\n')
    program = rtl.build([source], "t", tmp_path / "t.vvp", tmp_path)
    with pytest.raises(RtlError):
        rtl.simulate(program, tmp_path)


def test_time_out_raises(tmp_path):
    source = write(tmp_path, "module t; logic c = 0; always #1 c = !c; endmodule\n")
    program = rtl.build([source], "t", tmp_path / "t.vvp", tmp_path)
    with pytest.raises(RtlError):
        rtl.simulate(program, tmp_path, timeout=2)


# reset test against planted copies, each with one reset assignment removed

@pytest.mark.parametrize("line", [
    "            trim_mag  <= 7'd0;\n",
    "            trim_sign <= 1'b0;\n",
    "            cal  <= 1'b1;\n",
    "            done <= 1'b0;\n",
])
def test_reset_test_counts_a_missing_reset(tmp_path, line):
    text = (ROOT / "rtl" / "vigil_cal.sv").read_text()
    assert text.count(line) == 1
    planted = tmp_path / "vigil_cal.sv"
    planted.write_text(text.replace(line, ""))
    count, _ = reset.unknown_outputs(planted, tmp_path)
    assert count > 0
