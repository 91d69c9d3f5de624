# Tests of the controller bench runners

import shutil
import sys
from pathlib import Path

import pytest

from uwbrx import reset, rtl

CASES = Path(__file__).parent / "cases"


def fake_run(*lines, exit_code=0):
    """A simulator stand-in that prints lines and exits with a code."""
    script = "".join(f"print({line!r})\n" for line in lines) + f"raise SystemExit({exit_code})\n"
    return [sys.executable, "-c", script]


@pytest.fixture
def iverilog():
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp must be on PATH")


@pytest.fixture
def verilator():
    if not shutil.which("verilator"):
        pytest.fail("verilator must be on PATH")


def test_known_output_of_the_controller_before_the_missing_pulse_fix():
    text = (CASES / "rtl_missing_pulse.log").read_text()
    assert rtl.count(text, "failures") == 5
    assert rtl.count(text, "cases") == 86


def test_runs_are_summed():
    print("summing two stand-in runs")
    cases, failures = rtl.collect([("first", fake_run("case x: pass", "cases = 3", "failures = 2")),
                                   ("second", fake_run("cases = 4", "failures = 0"))])
    assert (cases, failures) == (7, 2)


@pytest.mark.parametrize("text", ["cases = 3", "cases = 3\nfailures =", "cases = 3\nfailures = two",
                                  "cases = 3\nfailures = 1.5", "cases = 3\nfailures = -1",
                                  "cases = 3\nfailures = 0 of 3", "cases = 3\nfailures = 0\nfailures = 0"])
def test_missing_or_garbled_failures_line_fails(text):
    with pytest.raises(rtl.BenchError):
        rtl.count(text, "failures")


def test_runs_default_to_the_tt_parameters():
    commands = [command for _, command in rtl.runs(Path("acq_bench"))]
    assert rtl.PARAMETERS == rtl.ROOT / "model" / "params_tt.txt"
    assert all(f"+params={rtl.PARAMETERS}" in command for command in commands)
    assert rtl.arguments([]).params == rtl.PARAMETERS


def test_runs_take_another_corners_parameters():
    chosen = Path("fast") / "parameters.txt"
    assert rtl.arguments(["--params", str(chosen)]).params == chosen
    commands = [command for _, command in rtl.runs(Path("acq_bench"), chosen)]
    assert len(commands) == 1 + len(rtl.NOISE_SEEDS)
    assert all(f"+params={chosen}" in command for command in commands)
    assert not any(f"+params={rtl.PARAMETERS}" in command for command in commands)


def test_missing_parameter_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert rtl.main(["--params", str(tmp_path / "absent.txt")]) == 1
    assert "no parameter file" in capsys.readouterr().err


def test_parameter_file_without_its_values_fails(verilator, tmp_path, monkeypatch):
    print("running the bench on a parameter file that lacks every value but one")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    garbled = tmp_path / "parameters.txt"
    garbled.write_text("lna_gain = 9.0\n")
    assert rtl.main(["--params", str(garbled)]) == 1


def test_run_without_its_failures_line_fails():
    with pytest.raises(rtl.BenchError, match="failures"):
        rtl.collect([("cut", fake_run("case x: pass", "cases = 1"))])


def test_run_with_no_case_fails():
    with pytest.raises(rtl.BenchError, match="no case"):
        rtl.collect([("empty", fake_run("cases = 0", "failures = 0"))])


def test_simulator_exit_code_fails():
    with pytest.raises(rtl.BenchError, match="exited with 1"):
        rtl.collect([("fatal", fake_run("cases = 1", "failures = 0", exit_code=1))])


def test_simulator_time_out_fails():
    print("waiting for a stand-in run to time out")
    with pytest.raises(rtl.BenchError, match="took over"):
        rtl.simulate([sys.executable, "-c", "import time; time.sleep(10)"], timeout=0.5)


def test_compile_error_fails(verilator, tmp_path):
    with pytest.raises(rtl.BenchError, match="verilator failed"):
        rtl.compile_bench([CASES / "acq_garbled.sv", rtl.MODEL, rtl.BENCH], tmp_path)


def test_reset_test_passes_the_controller(iverilog, tmp_path):
    print("running the reset test on the controller")
    assert reset.unknowns(rtl.CONTROLLER, tmp_path) == 0


def test_reset_test_counts_a_tap_left_out_of_reset(iverilog, tmp_path):
    print("running the reset test on a stand-in whose tap has no reset")
    # four tap bits at each of the eight checks
    assert reset.unknowns(CASES / "acq_unreset.sv", tmp_path) == 32


def test_commands_exit_non_zero_on_a_compile_error(iverilog, monkeypatch):
    print("running both commands on a controller source cut short")
    monkeypatch.setattr(rtl, "CONTROLLER", CASES / "acq_garbled.sv")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert rtl.main() == 1
    assert reset.main() == 1


def test_reset_compile_error_fails(iverilog, tmp_path):
    with pytest.raises(rtl.BenchError, match="iverilog failed"):
        rtl.compile_icarus([CASES / "acq_garbled.sv"], tmp_path / "reset.vvp")
