# Stimulus tests

import re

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


def test_waveform_places_pulse_centre():
    tbit, delay = 100e-9, 20e-9
    t, v = stimulus.waveform([0, 1, 0], tbit, delay)
    assert v[t < tbit].max() == 0.0
    assert v[t > 2 * tbit].max() == 0.0
    inside = (t > tbit) & (t < 2 * tbit)
    positive = t[inside][np.argmax(v[inside])]
    negative = t[inside][np.argmin(v[inside])]
    assert positive == pytest.approx(tbit + delay - stimulus.SIGMA, abs=20e-12)
    assert negative == pytest.approx(tbit + delay + stimulus.SIGMA, abs=20e-12)
    assert np.all(np.diff(t) > 0)


def test_waveform_refuses_pulse_outside_bit():
    with pytest.raises(ValueError):
        stimulus.waveform([1], 100e-9, 0.5e-9)
    with pytest.raises(ValueError):
        stimulus.waveform([1], 100e-9, 99.5e-9)


def pwl_numbers(text):
    return [float(x) for x in re.findall(r"[-+]?\d\.\d+e[-+]\d+", text.split("pwl(", 1)[1])]


def test_differential_sources_are_opposite():
    text = stimulus.differential_sources([1], 100e-9, 10e-9)
    positive, negative = text.split("vemfn")
    numbers_p, numbers_n = pwl_numbers(positive), pwl_numbers(negative)
    assert len(numbers_p) == len(numbers_n) > 60
    assert numbers_p[0::2] == numbers_n[0::2]
    assert np.allclose(numbers_p[1::2], [-x for x in numbers_n[1::2]])
    assert max(numbers_p[1::2]) == pytest.approx(7.5e-3, rel=0.01)
    assert numbers_p[1::2].index(max(numbers_p[1::2])) < numbers_p[1::2].index(min(numbers_p[1::2]))
