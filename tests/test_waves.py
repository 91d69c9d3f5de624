# Waveform reading tests

from pathlib import Path

import numpy as np
import pytest

from uwbrx import waves

CASES = Path(__file__).parent / "cases"


def test_crossings_tell_rising_from_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 0.5, 1.0])
    assert waves.crossings(t, v, 0.25, +1) == pytest.approx([0.25, 2.5])
    assert waves.crossings(t, v, 0.25, -1) == pytest.approx([1.75])
    with pytest.raises(ValueError):
        waves.crossings(t, v, 0.25, 0)


def test_read_wrdata_columns():
    data = waves.read_wrdata(CASES / "wrdata_short.txt", ["time", "v(q)"])
    assert data["time"] == pytest.approx([0, 1e-9, 2e-9, 3e-9])
    assert data["v(q)"] == pytest.approx([0, 0, 1.2, 1.2])


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "absent.txt"])
def test_read_wrdata_fails_on_bad_files(name):
    with pytest.raises((ValueError, OSError)):
        waves.read_wrdata(CASES / name, ["time", "v(q)"])


def test_read_wrdata_fails_on_missing_vector():
    with pytest.raises(ValueError):
        waves.read_wrdata(CASES / "wrdata_short.txt", ["time", "v(valid)"])


def test_sample_refuses_times_outside_run():
    with pytest.raises(ValueError):
        waves.sample([0.0, 1.0], [0.0, 1.0], [1.5])
