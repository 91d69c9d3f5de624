# Controller tests in Icarus

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE_COUNT = 41
LOCK_PULSES = 32
LOCK_BUDGET = 26


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH")
    folder = tmp_path_factory.mktemp("acq")
    print("compiling and running the controller sweep testbench")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "acq_tb"), str(ROOT / "rtl/acq.sv"),
                    str(ROOT / "tests/acq_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(folder / "acq_tb")], check=True, capture_output=True, text=True)
    return done.stdout


@pytest.fixture(scope="module")
def cases(run):
    found = {}
    for match in re.finditer(r"case start=(\d+) run=(\d+)\.\.(\d+) locked=(\d) tap=(\d+) pulses=(\d+)", run):
        start, low, high, locked, tap, pulses = map(int, match.groups())
        found[(start, low, high)] = (locked, tap, pulses)
    if len(found) != CASE_COUNT:
        pytest.fail(f"the testbench reported {len(found)} cases, not {CASE_COUNT}:\n{run}")
    return found


@pytest.mark.parametrize("start", range(16))
def test_centre_lock_from_every_start(cases, start):
    locked, tap, pulses = cases[(start, 5, 11)]
    assert locked == 1
    assert tap == 8
    assert pulses <= LOCK_PULSES


@pytest.mark.parametrize("start", range(16))
def test_run_to_end_of_line(cases, start):
    locked, tap, pulses = cases[(start, 12, 15)]
    assert locked == 1
    assert tap == 15
    assert pulses <= LOCK_PULSES


@pytest.mark.parametrize("start", range(3))
def test_run_at_line_start(cases, start):
    locked, tap, _ = cases[(start, 0, 2)]
    assert locked == 1
    assert tap == 1


@pytest.mark.parametrize("start, low, high, expected", [(0, 8, 8, 8), (8, 8, 8, 8), (0, 7, 8, 8), (8, 7, 8, 8),
                                                        (0, 0, 15, 3), (9, 0, 15, 3)])
def test_short_and_whole_line_runs(cases, start, low, high, expected):
    locked, tap, pulses = cases[(start, low, high)]
    assert locked == 1
    assert tap == expected
    assert pulses <= LOCK_PULSES


@pytest.mark.parametrize("start, low, high, expected", [(12, 5, 11, 21), (4, 5, 11, 13), (8, 5, 11, 12),
                                                        (0, 12, 15, 19), (1, 0, 2, 6)])
def test_known_lock_times(cases, start, low, high, expected):
    # A run of w taps that starts k taps above the start tap locks after k + w + 5 bits, and after w + 5
    # from inside the run. A run that reaches tap 15 has no zero above it to confirm, so it takes 2 fewer.
    assert cases[(start, low, high)][2] == expected


def test_worst_lock_within_budget(run, cases):
    worst = max(pulses for _, _, pulses in cases.values())
    print(f"worst lock over {len(cases)} cases: {worst} pulses")
    assert f"worst lock {worst} pulses" in run
    assert worst <= LOCK_BUDGET
