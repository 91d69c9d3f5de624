# Tests of the long-record measurements

import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from uwbrx import records
from uwbrx.spice import SimulationError

CASES = Path(__file__).parent / "cases" / "records"
ROOT = Path(__file__).resolve().parent.parent


def text(name):
    return (CASES / name).read_text()


# Testbench printouts

def test_model_bits_are_read_in_order():
    bits = records.read_model_bits(text("model_ok.txt"), 4)
    assert list(bits["pulse"]) == [1, 1, 0, 1]
    assert list(bits["q"]) == [1, 1, 0, 1]
    assert bits["v_int"][1] == pytest.approx(60.10523e-3)
    assert bits["v_int"][2] == pytest.approx(-0.4151958e-3)
    assert bits["v_cm"][2] == pytest.approx(1.169441)


@pytest.mark.parametrize("name", ["model_short.txt", "model_garbled.txt", "model_unknown_q.txt", "model_nan.txt",
                                  "model_no_count.txt"])
def test_bad_model_printout_fails(name):
    with pytest.raises(ValueError):
        records.read_model_bits(text(name), 4)


def test_model_printout_of_other_length_fails():
    with pytest.raises(ValueError):
        records.read_model_bits(text("model_ok.txt"), 5)
    with pytest.raises(ValueError):
        records.read_model_bits("", 0)


def test_ranging_bits_are_read_in_order():
    bits = records.read_ranging_bits(text("ranging_ok.txt"), 4)
    assert list(bits["tap"]) == [6, 5, 8, 8]
    assert list(bits["q"]) == [1, 0, 1, 1]
    assert list(bits["locked"]) == [0, 0, 1, 1]
    assert bits["v_int"][1] == pytest.approx(11.7236e-3)


def test_ranging_printout_with_unknown_tap_fails():
    with pytest.raises(ValueError):
        records.read_ranging_bits(text("ranging_unknown_tap.txt"), 4)


def test_model_printout_is_not_read_as_ranging():
    with pytest.raises(ValueError):
        records.read_ranging_bits(text("model_ok.txt"), 4)


# Error counts and bounds

def test_errors_split_by_sent_bit():
    sent = [1, 0, 1, 1, 0, 1]
    decided = [0, 0, 1, 0, 1, 1]
    assert records.count_errors(sent, decided) == (3, 2, 1)
    assert records.count_errors(decided, sent) == (3, 1, 2)
    assert records.count_errors(sent, sent) == (0, 0, 0)


@pytest.mark.parametrize("sent, decided", [([1, 0], [1]), ([], []), ([1, 2], [1, 0]), ([1, 0], [1, -1])])
def test_bad_records_fail(sent, decided):
    with pytest.raises(ValueError):
        records.count_errors(sent, decided)


def test_bound_of_no_error_in_ten_thousand():
    assert records.rate_upper_bound(0, 10_000) == pytest.approx(1.0 - 0.05 ** (1.0 / 10_000), rel=1e-6)
    assert records.rate_upper_bound(0, 10_000) == pytest.approx(2.995e-4, rel=1e-3)


def test_bound_of_counted_errors():
    bound = records.rate_upper_bound(10, 1000)
    assert stats.binom.cdf(10, 1000, bound) == pytest.approx(0.05, rel=1e-6)
    assert 0.016 < bound < 0.018
    assert records.rate_upper_bound(5, 5) == 1.0


@pytest.mark.parametrize("errors, bits", [(0, 0), (3, 2), (-1, 10)])
def test_bound_of_no_count_fails(errors, bits):
    with pytest.raises(ValueError):
        records.rate_upper_bound(errors, bits)


def test_threshold_amplitude_between_zero_and_one():
    edge, first = records.threshold_amplitude([1e-3, 2e-3, 3e-3, 4e-3], [0, 0, 1, 1])
    assert edge == pytest.approx(2.5e-3)
    assert first == 2


@pytest.mark.parametrize("amplitudes, decided", [([1, 2, 3, 4], [0, 1, 0, 1]), ([1, 2, 3], [0, 0, 0]),
                                                 ([1, 2, 3], [1, 1, 1]), ([1, 3, 2], [0, 1, 1]),
                                                 ([1, 2], [0, 1, 1])])
def test_threshold_amplitude_needs_one_clean_step(amplitudes, decided):
    with pytest.raises(ValueError):
        records.threshold_amplitude(amplitudes, decided)


# Ranging

TAU = 172.7043e-12
STEP_CM = TAU * 299_792_458.0 * 100.0


def test_one_tap_late_is_one_tap_of_range():
    assert STEP_CM == pytest.approx(5.1775, rel=1e-4)
    assert records.range_error_cm(9, 8, 2e-9, TAU, 2e-9) == pytest.approx(STEP_CM, rel=1e-9)
    assert records.range_error_cm(7, 8, 2e-9, TAU, 2e-9) == pytest.approx(-STEP_CM, rel=1e-9)
    assert records.range_error_cm(10, 8, 2e-9, TAU, 2e-9) == pytest.approx(2 * STEP_CM, rel=1e-9)


def test_range_error_takes_the_true_delay():
    # An estimate of 2 ns against a true 2.1 ns is 3 cm short
    assert records.range_error_cm(8, 8, 2e-9, TAU, 2.1e-9) == pytest.approx(-2.9979, rel=1e-4)
    assert records.estimated_delay(11, 8, 2e-9, TAU) == pytest.approx(2e-9 + 3 * TAU)


def test_worst_error_keeps_its_sign_in_either_order():
    assert records.worst_error([-12.0, 8.0]) == (-12.0, 0)
    assert records.worst_error([8.0, -12.0]) == (-12.0, 0)
    assert records.worst_error([12.0, -8.0]) == (12.0, 0)
    assert records.worst_error([-8.0, 12.0]) == (12.0, 0)


def test_worst_error_counts_points_that_did_not_lock():
    assert records.worst_error([5.0, None, -3.0]) == (5.0, 1)
    assert records.worst_error([None, None]) == (None, 2)
    with pytest.raises(ValueError):
        records.worst_error([1.0, math.nan])


def test_peak_tap_in_either_order():
    levels = np.array([-5.0, 0, 10, 30, 50, 40, 20, 0, -5, -5, -5, -5, -5, -5, -5, -5])
    assert records.peak_tap(levels) == 4
    assert records.peak_tap(levels[::-1]) == 11


@pytest.mark.parametrize("levels", [np.zeros(15), np.array([0.0] * 15 + [math.nan])])
def test_peak_tap_needs_a_whole_sweep(levels):
    with pytest.raises(ValueError):
        records.peak_tap(levels)


def test_scaled_parameters_change_tau_alone(tmp_path):
    source = ROOT / "model/params_tt.txt"
    scaled = tmp_path / "scaled.txt"
    records.write_scaled_parameters(source, scaled, 1.5)
    before = records.read_parameters(source)
    after = records.read_parameters(scaled)
    assert after["tau_s"] == pytest.approx(1.5 * before["tau_s"], rel=1e-6)
    assert {name: value for name, value in after.items() if name != "tau_s"} == \
        {name: value for name, value in before.items() if name != "tau_s"}


def test_parameters_without_tau_fail(tmp_path):
    source = tmp_path / "no_tau.txt"
    source.write_text("t_fix_s = 5e-10\ntw_s = 1e-9\n")
    with pytest.raises(ValueError):
        records.write_scaled_parameters(source, tmp_path / "scaled.txt", 1.2)


# Ranging testbench in Icarus

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH")
    folder = tmp_path_factory.mktemp("ranging")
    return folder, records.build_icarus(folder, "ranging", records.RANGING_SOURCES)


def test_ranging_bench_locks_at_the_aligned_tap(bench):
    folder, command = bench
    print("running the ranging testbench at the nominal tap delay", flush=True)
    out, payload = records.acquire(command, records.PARAMETERS, 1.99e-9, folder, "nominal", records.RANGING_NOISE_SEED)
    assert out["tap"][0] == 0
    assert out["locked"][-1] == 1
    assert abs(out["tap"][-1] - 8) <= 1
    assert list(out["q"][-len(payload):]) == payload


def test_ranging_bench_refuses_a_short_stimulus_line(bench):
    folder, command = bench
    with pytest.raises(SimulationError):
        records.run_bench(command, ["1"], folder, "short", [f"+params={records.PARAMETERS}", "+amplitude=0.03",
                                                            "+delay=2e-9"])
