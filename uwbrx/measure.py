# Link, PRBS and sequencing measurements

import numpy as np

from .waves import crossings, sample


def _edges(t, v, vdd, direction, count, what):
    times = crossings(t, v, vdd / 2, direction)
    if len(times) < count:
        raise ValueError(f"{what}: {len(times)} edges where {count} bits need them")
    return times[:count]


def bit_samples(t, clk, signals, vdd, count):
    """Per bit: each named signal as a logic level at the clock's rise and at its fall."""
    rises = _edges(t, clk, vdd, +1, count, "clk rising")
    falls = _edges(t, clk, vdd, -1, count, "clk falling")
    if np.any(falls <= rises):
        raise ValueError("clk falls before it rises in a bit")
    at_rise = {name: (sample(t, v, rises) > vdd / 2).astype(int) for name, v in signals.items()}
    at_fall = {name: (sample(t, v, falls) > vdd / 2).astype(int) for name, v in signals.items()}
    return at_rise, at_fall


def tap_number(bits):
    """Tap from its four select levels, least significant first."""
    return sum(np.asarray(level, dtype=int) << index for index, level in enumerate(bits))


def link_figures(decided, taps, locked, reset_bits, preamble, payload, aligned_tap):
    """Lock and payload figures from per-bit decisions, taps and lock state.

    decided[i] is the latch output sampled at the fall of clk in bit i; taps[i] and
    locked[i] hold during bit i, as taken at its clk rise.
    """
    decided, taps, locked = (np.asarray(x, dtype=int) for x in (decided, taps, locked))
    total = reset_bits + preamble + len(payload)
    if not len(decided) == len(taps) == len(locked) == total:
        raise ValueError(f"need {total} bits of each record")
    figures = {}

    # Acquisition during the preamble
    after = np.nonzero(locked[reset_bits:reset_bits + preamble + 1])[0]
    searching = slice(reset_bits, reset_bits + (after[0] if len(after) else preamble))
    ones = taps[searching][decided[searching] == 1]
    if len(ones):
        figures["first_tap"] = int(ones.min())
        figures["last_tap"] = int(ones.max())
    if len(after):
        first_locked = reset_bits + after[0]
        figures["lock_pulses"] = int(after[0])
        figures["locked_tap"] = int(taps[first_locked])
        figures["tap_error"] = int(abs(taps[first_locked] - aligned_tap))
        figures["tap_moves"] = int(np.count_nonzero(np.diff(taps[first_locked:])))
        figures["lock_dropped"] = int(np.count_nonzero(locked[first_locked:] == 0))

    # Payload after the preamble
    start = reset_bits + preamble
    figures["payload_correct"] = int(np.count_nonzero(decided[start:] == np.asarray(payload, dtype=int)))
    return figures


def decision_levels(t, lclk, difference, vdd, bit_period, count):
    """Integrator difference at the first lclk rise of each bit."""
    rises = crossings(t, lclk, vdd / 2, +1)
    bins = np.floor(rises / bit_period).astype(int)
    levels = np.empty(count)
    for index in range(count):
        inside = rises[bins == index]
        if len(inside) != 1:
            raise ValueError(f"bit {index} has {len(inside)} lclk rises, not one")
        levels[index] = sample(t, difference, inside)[0]
    return levels


def early_strobes(t, clk, tmpl, lclk, vdd):
    """lclk rises that come before the template of the same clk-high window has ended."""
    clk_rises = crossings(t, clk, vdd / 2, +1)
    clk_falls = crossings(t, clk, vdd / 2, -1)
    ends = crossings(t, tmpl, vdd / 2, -1)
    count = 0
    for strobe in crossings(t, lclk, vdd / 2, +1):
        opened = clk_rises[clk_rises <= strobe]
        if not len(opened):
            count += 1
            continue
        closed = clk_falls[(clk_falls > opened[-1]) & (clk_falls <= strobe)]
        ended = ends[(ends > opened[-1]) & (ends <= strobe)]
        if len(closed) or not len(ended):
            count += 1
    return count
