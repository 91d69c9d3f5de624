# Bench stimulus

import numpy as np

SIGMA = 0.40e-9
EMF_PP = 30e-3
HALF_SPAN = 2.5 * SIGMA
STEP = 50e-12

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


def waveform(bits, bit_period, delay, vpp=EMF_PP, step=STEP):
    """Time and EMF points of one pulse for each one, centred at delay into its bit."""
    if delay < HALF_SPAN or delay + HALF_SPAN > bit_period:
        raise ValueError(f"a pulse at {delay:.3e} s does not fit in a bit of {bit_period:.3e} s")
    offsets = np.arange(-HALF_SPAN, HALF_SPAN + step / 2, step)
    shape = monocycle(offsets, vpp=vpp)

    # Pin both ends of each pulse to zero
    shape[0] = shape[-1] = 0.0
    times, values = [0.0], [0.0]
    for index, bit in enumerate(bits):
        if bit:
            times.extend(index * bit_period + delay + offsets)
            values.extend(shape)
    times.append(len(bits) * bit_period)
    values.append(0.0)
    return np.array(times), np.array(values)


def pwl_source(name, node, times, values, per_line=6):
    """An ngspice PWL voltage source to ground, wrapped on continuation lines."""
    pairs = [f"{t:.5e} {v:.5e}" for t, v in zip(times, values)]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[start:start + per_line]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def differential_sources(bits, bit_period, delay, vpp=EMF_PP):
    """Sources emfp and emfn, half the EMF each and of opposite sign."""
    times, values = waveform(bits, bit_period, delay, vpp)
    return pwl_source("vemfp", "emfp", times, values / 2) + pwl_source("vemfn", "emfn", times, -values / 2)
