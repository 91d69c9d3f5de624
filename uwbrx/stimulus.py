# Bench stimulus

import numpy as np

SIGMA = 0.40e-9
EMF_PP = 30e-3
HALF_SPAN = 2.5 * SIGMA

# PRBS seeds, named for what they drive
PRBS_SEED = 0b1011001
PAYLOAD_SEED = 0b0110111


def monocycle(t, sigma=SIGMA, vpp=EMF_PP):
    """Gaussian derivative with its first lobe positive, scaled to vpp."""
    x = np.asarray(t, dtype=float) / sigma
    return -x * np.exp(-0.5 * x * x) * vpp / (2.0 * np.exp(-0.5))


def prbs7(count, seed):
    """Bits of the x^7 + x^6 + 1 sequence from a non-zero 7-bit seed."""
    state = int(seed) & 0x7F
    if state == 0:
        raise ValueError("a PRBS7 seed must be non-zero")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def check_delay(bit_period, delay):
    """A pulse centred at delay must lie whole inside its bit."""
    if delay < HALF_SPAN or delay + HALF_SPAN > bit_period:
        raise ValueError(f"a pulse at {delay:.3e} s does not fit in a bit of {bit_period:.3e} s")


def pattern_source(bits, bit_period, delay, edge=100e-12):
    """Source pat at 0 or 1: the bit of the nearest pulse centre, changing half a bit from the centres,
    where every pulse is far down its tails."""
    check_delay(bit_period, delay)
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            change = index * bit_period + delay - bit_period / 2
            points += [(change, bits[index - 1]), (change + edge, bits[index])]
    pairs = " ".join(f"{t:.5e} {level}" for t, level in points)
    return f"vpattern pat 0 pwl({pairs})\n"


def differential_sources(bits, bit_period, delay, vpp=EMF_PP):
    """Sources emfp and emfn, half the EMF each and of opposite sign: the monocycle of each one bit,
    centred at delay into its bit.

    Each is a behavioural source of time, so the pulse sets no breakpoints and the step follows the
    circuit; x is the time from the nearest pulse centre in units of sigma.
    """
    x = (f"((time-{delay:.6e}-{bit_period:.6e}*floor((time-{delay:.6e})/{bit_period:.6e}+0.5))"
         f"/{SIGMA:.6e})")
    half = vpp / (4.0 * np.exp(-0.5))
    pulse = f"{x}*exp(-0.5*{x}*{x})"
    return (pattern_source(bits, bit_period, delay)
            + f"bemfp emfp 0 v = -{half:.6e}*v(pat)*{pulse}\n"
            + f"bemfn emfn 0 v = {half:.6e}*v(pat)*{pulse}\n")
