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


def trapezoid(t, rise, fall, edge=100e-12):
    """0 to VDD from rise to fall, with linear edges of edge that start at rise and fall."""
    up = np.clip((t - rise) / edge, 0, 1)
    down = np.clip((t - fall) / edge, 0, 1)
    return VDD * (up - down)


def test_template_centre_of_the_first_template_after_start():
    t = np.arange(0, 300e-9, 10e-12)
    tmpl = trapezoid(t, 108e-9, 109e-9) + trapezoid(t, 208.4e-9, 209.4e-9)
    centre, width = receiver.template_centre(t, tmpl, VDD, 200e-9)
    assert centre == pytest.approx(208.9e-9 + 50e-12, abs=1e-12)
    assert width == pytest.approx(1.0e-9, abs=1e-12)
    centre, width = receiver.template_centre(t, tmpl, VDD, 100e-9)
    assert centre == pytest.approx(108.5e-9 + 50e-12, abs=1e-12)


def test_template_centre_refuses_an_inverted_or_missing_template():
    t = np.arange(0, 300e-9, 10e-12)
    with pytest.raises(receiver.spice.SimulationError):
        receiver.template_centre(t, VDD - trapezoid(t, 208e-9, 209e-9), VDD, 200e-9)
    with pytest.raises(receiver.spice.SimulationError):
        receiver.template_centre(t, trapezoid(t, 108e-9, 109e-9), VDD, 200e-9)


def lobes(t, centre, lag, one, other, spacing=0.8e-9, sigma=0.2e-9):
    """A positive lobe of height one at centre + lag and a negative one of height other a spacing later."""
    return (one * np.exp(-0.5 * ((t - centre - lag) / sigma) ** 2)
            - other * np.exp(-0.5 * ((t - centre - lag - spacing) / sigma) ** 2))


@pytest.mark.parametrize("one, other", [(0.14, 0.11), (0.11, 0.14)])
def test_lobe_delay_finds_the_positive_lobe_whichever_is_larger(one, other):
    t = np.arange(300e-9, 400e-9, 5e-12)
    centre = 308e-9
    lag, one_peak, other_peak = receiver.lobe_delay(t, lobes(t, centre, 0.5e-9, one, other), centre)
    assert lag == pytest.approx(0.5e-9, abs=5e-12)
    assert one_peak == pytest.approx(one, rel=1e-3)
    assert other_peak == pytest.approx(other, rel=1e-3)


def test_lobe_delay_refuses_a_run_without_the_pulse():
    t = np.arange(0, 300e-9, 1e-9)
    with pytest.raises(receiver.spice.SimulationError):
        receiver.lobe_delay(t, np.zeros_like(t), 308e-9)
    t = np.arange(300e-9, 400e-9, 5e-12)
    with pytest.raises(receiver.spice.SimulationError):
        receiver.lobe_delay(t, -np.abs(lobes(t, 308e-9, 0.5e-9, 0.14, 0.11)), 308e-9)


def test_stepped_select_drives_each_pin_through_a_kit_buffer():
    text = receiver.stepped_select([0, 1], 100e-9, 0.66e-9)
    for bit in range(4):
        assert f"vsel{bit} sel{bit}_reg 0 pwl(" in text
        assert f"xseldrv{bit} sel{bit} sel{bit}_reg vdd 0 sg13g2_buf_1" in text


def test_controller_drives_each_pin_through_a_kit_buffer(monkeypatch):
    monkeypatch.setattr(receiver, "clock_to_output", lambda setting: 0.66e-9)
    text = receiver.controller(None, 100e-9)
    assert "[locked sel3_reg sel2_reg sel1_reg sel0_reg]" in text
    assert "delay=6.6000e-10" in text
    for bit in range(4):
        assert f"xseldrv{bit} sel{bit} sel{bit}_reg vdd 0 sg13g2_buf_1" in text


def test_transient_keeps_its_tolerance_with_xspice_devices_too():
    text = receiver.transient(1e-6, ["v(q)"], "run.txt")
    assert ".option trtol=7\n" in text and "set xtrtol=7\nrun\n" in text
    text = receiver.transient(1e-6, ["v(q)"], "run.txt", 1.0)
    assert ".option trtol=1\n" in text and "set xtrtol=1\nrun\n" in text
    assert ".tran 0.5n 1.0000e-06 0 1n" in text


def test_tolerance_option():
    assert receiver.tolerance_option("bench", []).trtol == receiver.TRTOL == 7
    assert receiver.tolerance_option("bench", ["--trtol", "1"]).trtol == 1
    with pytest.raises(SystemExit):
        receiver.tolerance_option("bench", ["--trtol", "-1"])
    with pytest.raises(SystemExit):
        receiver.tolerance_option("bench", ["--trtol", "tight"])


@pytest.mark.parametrize("offset", [0.0, 13e-12, 27e-12, 41e-12])
def test_lobe_delay_does_not_follow_coarse_time_points(offset):
    # uneven steps of 40 to 80 ps, as a run at the default truncation tolerance takes
    steps = np.tile([40e-12, 80e-12, 60e-12], 2000)
    t = 300e-9 + offset + np.cumsum(steps)
    centre = 308e-9
    lag, _, _ = receiver.lobe_delay(t, lobes(t, centre, 0.5e-9, 0.14, 0.11), centre)
    assert lag == pytest.approx(0.5e-9, abs=4e-12)


def test_peak_time_of_a_parabola_between_samples():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    assert receiver.peak_time(t, -(t - 1.7) ** 2) == pytest.approx(1.7)
    assert receiver.peak_time(t, -(t - 3.2) ** 2) == pytest.approx(3.2)
    assert receiver.peak_time(t, t) == 4.0


def guard_times(text):
    """Corner times of the step guard source."""
    body = re.search(r"^vguard guard 0 pwl\((.*?)\+ \)$", text, re.M | re.S)[1]
    values = np.array([float(word) for word in body.split() if word != "+"])
    assert not np.any(values[1::2])
    return values[0::2]


def test_decision_windows_follow_the_pulses_only():
    windows = receiver.decision_windows([0, 1, 0, 1], 100e-9, 9e-9, 3e-9)
    assert windows == [pytest.approx((109e-9, 112e-9)), pytest.approx((309e-9, 312e-9))]
    assert receiver.decision_windows([0, 0], 100e-9, 9e-9) == []


def test_step_guard_puts_a_corner_every_grid_through_each_window():
    text = receiver.step_guard([(109e-9, 112e-9), (309e-9, 312e-9)], 100e-12)
    times = guard_times(text)
    assert times[0] == 0
    assert len(times) == 1 + 2 * 31
    assert times[1] == pytest.approx(109e-9) and times[31] == pytest.approx(112e-9)
    assert times[32] == pytest.approx(309e-9)
    assert np.diff(times[1:32]) == pytest.approx(np.full(30, 100e-12), abs=1e-14)
    assert "rguard guard 0 1k" in text


@pytest.mark.parametrize("windows", [[(112e-9, 109e-9)], [(0.0, 3e-9)], [(109e-9, 112e-9), (111e-9, 114e-9)],
                                     [(309e-9, 312e-9), (109e-9, 112e-9)]])
def test_step_guard_refuses_empty_overlapping_or_falling_windows(windows):
    with pytest.raises(ValueError):
        receiver.step_guard(windows)


def test_transient_without_windows_has_no_guard():
    assert "vguard" not in receiver.transient(1e-6, ["v(q)"], "run.txt")
    text = receiver.transient(1e-6, ["v(q)"], "run.txt", windows=[(9e-9, 12e-9)])
    assert text.index("vguard") < text.index(".tran")
    assert len(guard_times(text)) == 1 + 31


def test_decision_windows_in_every_bit():
    windows = receiver.decision_windows([0, 1, 0], 100e-9, 9e-9, 3e-9, pulses_only=False)
    assert windows == [pytest.approx((9e-9, 12e-9)), pytest.approx((109e-9, 112e-9)),
                       pytest.approx((209e-9, 212e-9))]


def test_alignment_guards_the_quiet_bits_before_the_measured_one():
    windows = receiver.align_windows(4, 100e-9, (6e-9, 16e-9))
    assert windows == [pytest.approx((6e-9, 16e-9)), pytest.approx((106e-9, 116e-9))]
    times = guard_times(receiver.step_guard(receiver.align_windows()))
    assert times[-1] < (receiver.ALIGN_BITS - 2) * receiver.BIT_PERIOD
