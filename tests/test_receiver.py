# Bench timer and select tests

import re
from pathlib import Path

import numpy as np
import pytest

from uwbrx import receiver

VDD = 1.2


def pwl_points(text, name):
    """Times and levels of one PWL source written with {level*vdd} values."""
    body = re.search(rf"^{name} \S+ 0 pwl\((.*)\)$", text, re.M)[1]
    pairs = re.findall(r"(\S+) \{(\d)\*vdd\}", body)
    return np.array([float(t) for t, _ in pairs]), np.array([int(level) * VDD for _, level in pairs])


def level(text, name, when):
    times, values = pwl_points(text, name)
    return np.interp(when, times, values)


def test_timer_enable_window_and_power_up():
    tbit = 100e-9
    text = receiver.timer(3, tbit)
    assert level(text, "ven", 7e-9) == pytest.approx(VDD)
    assert level(text, "ven", 80e-9) == pytest.approx(VDD)
    assert level(text, "ven", 99e-9) == pytest.approx(0)
    for bit in (1, 2):
        assert level(text, "ven", bit * tbit + 7e-9) == pytest.approx(VDD)
        assert level(text, "ven", bit * tbit + 15e-9) == pytest.approx(0)
        assert level(text, "ven", bit * tbit + 60e-9) == pytest.approx(0)
    assert "pulse(0 {vdd} 6n 100p 100p 4.39000e-08 1.00000e-07)" in text


def test_stepped_select_changes_after_clock_falls():
    tbit = 100e-9
    text = receiver.stepped_select([0, 1, 8], tbit, 0.66e-9)
    assert level(text, "vsel0", tbit / 2 + 0.6e-9) == pytest.approx(0)
    assert level(text, "vsel0", tbit / 2 + 0.8e-9) == pytest.approx(VDD)
    assert level(text, "vsel3", tbit + tbit / 2 + 0.6e-9) == pytest.approx(0)
    assert level(text, "vsel3", tbit + tbit / 2 + 0.8e-9) == pytest.approx(VDD)
    assert level(text, "vsel0", tbit + tbit / 2 + 0.8e-9) == pytest.approx(0)


def test_stepped_select_follows_its_hold():
    tbit = 100e-9
    text = receiver.stepped_select([0, 1], tbit, 1.04e-9)
    assert level(text, "vsel0", tbit / 2 + 1.0e-9) == pytest.approx(0)
    assert level(text, "vsel0", tbit / 2 + 1.2e-9) == pytest.approx(VDD)


def test_fixed_select_is_binary_least_significant_first():
    text = receiver.fixed_select(9)
    assert "vsel0 sel0 0 {vdd}" in text
    assert "vsel1 sel1 0 0" in text
    assert "vsel3 sel3 0 {vdd}" in text


class Corner:
    def __init__(self, process):
        self.process = process


TIMING = Path(__file__).resolve().parent / "cases" / "clock_to_output.txt"


@pytest.mark.parametrize("process, expected", [("ss", 1.0432e-9), ("tt", 0.6587e-9), ("ff", 0.4326e-9)])
def test_clock_to_output_by_process(process, expected):
    assert receiver.clock_to_output(Corner(process), TIMING) == pytest.approx(expected)


def test_clock_to_output_refuses_an_unknown_process():
    with pytest.raises(receiver.spice.SimulationError):
        receiver.clock_to_output(Corner("sf"), TIMING)


def test_clock_to_output_refuses_a_missing_file(tmp_path):
    with pytest.raises(receiver.spice.SimulationError):
        receiver.clock_to_output(Corner("tt"), tmp_path / "clock_to_output.txt")


def test_clock_to_output_refuses_a_garbled_file(tmp_path):
    garbled = tmp_path / "clock_to_output.txt"
    garbled.write_text("slow = 1.04\ntt = fast\n")
    with pytest.raises(receiver.spice.SimulationError):
        receiver.clock_to_output(Corner("tt"), garbled)
