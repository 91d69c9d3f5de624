# Power bench at 1 Mb/s

import sys

import numpy as np

from . import receiver, spice, stimulus
from .waves import read_wrdata

BIT_PERIOD = 1e-6
WARM_UP = 2
SUPPLIES = {"lna": "i(vlna)", "bias": "i(vbias)", "mix": "i(vmix)", "dyn": "i(vdyn)"}


def charge(t, current):
    """Charge of a current over a record, by the trapezoid rule."""
    return np.trapezoid(current, t)


def main():
    setting = spice.Setting()
    aligned = receiver.bench_delay(setting)
    bits = [0] * WARM_UP + [1, 0]

    # Run one bit and one zero bit after the warm-up
    vectors = list(SUPPLIES.values())
    body = receiver.frame(stimulus.differential_sources(bits, BIT_PERIOD, aligned["delay"]), BIT_PERIOD, len(bits), split=True)
    body += receiver.fixed_select(receiver.ALIGNED_TAP)
    body += receiver.transient(len(bits) * BIT_PERIOD, vectors, "power.txt")
    _, seconds = spice.run(setting, "power", spice.deck(setting, "power at 1 Mb/s", body))
    data = read_wrdata(setting.folder / "power.txt", ["time"] + vectors)

    # Average each share over the last two bits
    start = WARM_UP * BIT_PERIOD
    keep = data["time"] >= start
    t = data["time"][keep]
    span = t[-1] - t[0]
    if span < 1.9 * BIT_PERIOD:
        raise spice.SimulationError("the power run ended early")
    shares = {name: -setting.vdd * charge(t, data[vector][keep]) / span for name, vector in SUPPLIES.items()}

    print(f"avg_uw = {sum(shares.values()) * 1e6:.2f}")
    print(f"lna_uw = {shares['lna'] * 1e6:.2f}")
    print(f"bias_uw = {shares['bias'] * 1e6:.2f}")
    print(f"dynamic_uw = {(shares['mix'] + shares['dyn']) * 1e6:.2f}")
    print(f"mixint_uw = {shares['mix'] * 1e6:.3f}")
    print(f"cpu_s = {aligned['seconds'] + seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
