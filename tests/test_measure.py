# Measurement tests

import numpy as np
import pytest

from uwbrx import measure

VDD = 1.2
TBIT = 100e-9


def clock(bits, step=0.1e-9):
    """A clock high from 6 ns to half of each bit."""
    t = np.arange(0, bits * TBIT, step)
    phase = np.mod(t, TBIT)
    return t, np.where((phase > 6e-9) & (phase < TBIT / 2), VDD, 0.0)


def per_bit(t, values, start, stop):
    """A level that takes values[i] from start to stop in bit i, else holds."""
    index = np.minimum((t // TBIT).astype(int), len(values) - 1)
    phase = np.mod(t, TBIT)
    return np.where((phase >= start) & (phase < stop), np.asarray(values)[index] * VDD, 0.0)


def test_bit_samples_take_rise_and_fall():
    t, clk = clock(3)
    q = per_bit(t, [0, 1, 0], 20e-9, 60e-9)
    at_rise, at_fall = measure.bit_samples(t, clk, {"q": q}, VDD, 3)
    assert list(at_fall["q"]) == [0, 1, 0]
    assert list(at_rise["q"]) == [0, 0, 0]


def test_bit_samples_fail_without_enough_edges():
    t, clk = clock(2)
    with pytest.raises(ValueError):
        measure.bit_samples(t, clk, {"q": clk}, VDD, 3)


def test_tap_number_is_least_significant_first():
    assert measure.tap_number([np.array([1]), np.array([0]), np.array([0]), np.array([1])])[0] == 9
    assert measure.tap_number([np.array([0]), np.array([0]), np.array([0]), np.array([1])])[0] == 8


def sweep_record(locked_tap, lock_bit, reset=2, preamble=32, payload=(1, 0, 1, 1)):
    """A record that climbs the taps, reads ones on 5 to 11 and locks at lock_bit."""
    total = reset + preamble + len(payload)
    taps = np.zeros(total, dtype=int)
    decided = np.zeros(total, dtype=int)
    locked = np.zeros(total, dtype=int)
    for index in range(reset, total):
        taps[index] = min(index - reset, 15) if index < lock_bit else locked_tap
        decided[index] = int(5 <= taps[index] <= 11)
        locked[index] = int(index >= lock_bit)
    decided[reset + preamble:] = payload
    return decided, taps, locked, list(payload)


@pytest.mark.parametrize("locked_tap, error", [(8, 0), (7, 1), (9, 1), (10, 2), (6, 2)])
def test_link_figures_tap_error_both_sides(locked_tap, error):
    decided, taps, locked, payload = sweep_record(locked_tap, 2 + 13)
    figures = measure.link_figures(decided, taps, locked, 2, 32, payload, 8)
    assert figures["tap_error"] == error
    assert figures["locked_tap"] == locked_tap
    assert figures["lock_pulses"] == 13
    assert figures["first_tap"] == 5
    assert figures["last_tap"] == 11
    assert figures["payload_correct"] == 4
    assert figures["tap_moves"] == 0


def test_link_figures_count_payload_errors():
    decided, taps, locked, payload = sweep_record(8, 20)
    decided[-1] ^= 1
    assert measure.link_figures(decided, taps, locked, 2, 32, payload, 8)["payload_correct"] == 3


def test_link_figures_without_lock_give_no_lock_figure():
    decided, taps, locked, payload = sweep_record(8, 200)
    locked[:] = 0
    figures = measure.link_figures(decided, taps, locked, 2, 32, payload, 8)
    assert "lock_pulses" not in figures and "tap_error" not in figures


def test_link_figures_refuse_short_records():
    decided, taps, locked, payload = sweep_record(8, 20)
    with pytest.raises(ValueError):
        measure.link_figures(decided[:-1], taps, locked, 2, 32, payload, 8)


def test_decision_levels_take_first_strobe_and_sign():
    t = np.arange(0, 2 * TBIT, 0.1e-9)
    lclk = per_bit(t, [1, 1], 12e-9, 40e-9)
    difference = np.where(t < TBIT, 0.07, -0.02)
    levels = measure.decision_levels(t, lclk, difference, VDD, TBIT, 2)
    assert levels == pytest.approx([0.07, -0.02])


def test_decision_levels_fail_on_missing_strobe():
    t = np.arange(0, 2 * TBIT, 0.1e-9)
    lclk = per_bit(t, [1, 0], 12e-9, 40e-9)
    with pytest.raises(ValueError):
        measure.decision_levels(t, lclk, np.zeros_like(t), VDD, TBIT, 2)


def test_early_strobes_count_only_strobes_before_template_end():
    t, clk = clock(3)
    tmpl = per_bit(t, [1, 1, 1], 8e-9, 9e-9)
    late = per_bit(t, [1, 1, 1], 9.2e-9, 30e-9)
    early = per_bit(t, [0, 1, 0], 6.5e-9, 30e-9)
    assert measure.early_strobes(t, clk, tmpl, late, VDD) == 0
    assert measure.early_strobes(t, clk, tmpl, np.maximum(late * (t > TBIT * 2), early), VDD) == 1
