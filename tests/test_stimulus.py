# Stimulus tests

import re
import subprocess

import numpy as np
import pytest

from uwbrx import stimulus


def test_monocycle_swing_and_sign():
    sigma = stimulus.SIGMA
    t = np.linspace(-3 * sigma, 3 * sigma, 20001)
    v = stimulus.monocycle(t)
    assert v.max() - v.min() == pytest.approx(30e-3, rel=1e-4)
    assert stimulus.monocycle(-sigma) == pytest.approx(15e-3, rel=1e-6)
    assert stimulus.monocycle(sigma) == pytest.approx(-15e-3, rel=1e-6)


def test_prbs7_period_and_balance():
    bits = stimulus.prbs7(254, stimulus.PRBS_SEED)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert stimulus.prbs7(16, stimulus.PRBS_SEED) != stimulus.prbs7(16, stimulus.PAYLOAD_SEED)


def test_prbs7_refuses_zero_seed():
    with pytest.raises(ValueError):
        stimulus.prbs7(8, 0)


def run_sources(tmp_path, bits, tbit, delay, vpp=stimulus.EMF_PP):
    """The two EMF sources alone in ngspice, sampled every 10 ps."""
    deck = ("* stimulus sources\n" + stimulus.differential_sources(bits, tbit, delay, vpp)
            + f".tran 10p {len(bits) * tbit:.4e} 0 10p\n.control\nrun\nset wr_singlescale\n"
            + "wrdata sources.txt v(emfp) v(emfn)\n.endc\n.end\n")
    (tmp_path / "sources.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "sources.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    data = np.loadtxt(tmp_path / "sources.txt")
    return data[:, 0], data[:, 1], data[:, 2]


def test_sources_follow_monocycle_of_each_one(tmp_path):
    bits, tbit, delay = [0, 1, 1, 0, 1], 100e-9, 20e-9
    t, emfp, emfn = run_sources(tmp_path, bits, tbit, delay)
    expected = sum(stimulus.monocycle(t - index * tbit - delay) / 2 for index, bit in enumerate(bits) if bit)
    assert np.abs(emfp - expected).max() < 1e-6
    assert np.allclose(emfn, -emfp, atol=1e-9)
    # first lobe positive, a sigma before the centre of the second bit's pulse, and a swing of 30 mV
    at = np.argmin(np.abs(t - (tbit + delay - stimulus.SIGMA)))
    assert emfp[at] == pytest.approx(7.5e-3, rel=1e-3)
    inside = (t > tbit) & (t < 2 * tbit)
    assert (emfp - emfn)[inside].max() - (emfp - emfn)[inside].min() == pytest.approx(30e-3, rel=1e-3)
    # nothing in the zero bits
    zeros = (t < tbit) | ((t > 3 * tbit) & (t < 4 * tbit))
    assert np.abs(emfp[zeros]).max() < 1e-9


def test_sources_scale_with_amplitude(tmp_path):
    t, small, _ = run_sources(tmp_path, [1], 100e-9, 50e-9, vpp=10e-3)
    assert small.max() == pytest.approx(2.5e-3, rel=1e-3)


def test_sources_refuse_pulse_outside_bit():
    with pytest.raises(ValueError):
        stimulus.differential_sources([1], 100e-9, 0.5e-9)
    with pytest.raises(ValueError):
        stimulus.differential_sources([1], 100e-9, 99.5e-9)


def test_pattern_changes_only_between_pulses():
    text = stimulus.pattern_source([0, 1, 1, 0], 100e-9, 20e-9)
    numbers = [float(x) for x in re.findall(r"[-+]?\d+(?:\.\d+)?(?:e[-+]\d+)?", text.split("pwl(", 1)[1])]
    times, levels = numbers[0::2], numbers[1::2]
    assert levels == [0, 0, 1, 1, 0]
    assert times[1] == pytest.approx(100e-9 + 20e-9 - 50e-9)
    assert times[3] == pytest.approx(300e-9 + 20e-9 - 50e-9)
