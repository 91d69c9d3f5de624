# Datasheet plot inputs

from pathlib import Path

import pytest

from uwbrx import plots

CASES = Path(__file__).resolve().parent / "cases"


def test_offset_samples_read_each_log():
    values = plots.offset_samples(CASES / "offset_logs")
    assert sorted(values) == [-2.5, 4.5]


def test_offset_samples_refuse_a_log_with_two_values():
    with pytest.raises(ValueError):
        plots.offset_samples(CASES / "offset_garbled")


def test_offset_samples_refuse_an_empty_folder(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.offset_samples(tmp_path)
