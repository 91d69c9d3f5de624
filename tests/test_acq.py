# Controller tests in Icarus

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH")
    folder = tmp_path_factory.mktemp("acq")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "acq_tb"), str(ROOT / "rtl/acq.sv"),
                    str(ROOT / "tests/acq_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(folder / "acq_tb")], check=True, capture_output=True, text=True)
    found = {}
    for match in re.finditer(r"case start=(\d+) run=(\d+)\.\.(\d+) locked=(\d) tap=(\d+) pulses=(\d+)", done.stdout):
        start, low, high, locked, tap, pulses = map(int, match.groups())
        found[(start, low, high)] = (locked, tap, pulses)
    if len(found) != 33:
        pytest.fail(f"the testbench reported {len(found)} cases, not 33:\n{done.stdout}")
    return found


@pytest.mark.parametrize("start", range(16))
def test_centre_lock_from_every_start(cases, start):
    locked, tap, pulses = cases[(start, 5, 11)]
    assert locked == 1
    assert tap == 8
    assert pulses <= 32


@pytest.mark.parametrize("start", range(16))
def test_run_to_end_of_line(cases, start):
    locked, tap, pulses = cases[(start, 12, 15)]
    assert locked == 1
    assert tap == 15
    assert pulses <= 32


def test_run_at_line_start(cases):
    locked, tap, _ = cases[(0, 0, 2)]
    assert locked == 1
    assert tap == 1
