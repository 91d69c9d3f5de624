# Power bench at 1 Mb/s

import sys

import numpy as np

from . import receiver, spice, stimulus
from .waves import read_wrdata

BIT_PERIOD = 1e-6
WARM_UP = 2
SUPPLIES = {"lna": "i(vlna)", "bias": "i(vbias)", "mix": "i(vmix)", "dyn": "i(vdyn)"}
SWITCHES = ["@n.xdut.xmix.xm3.nsg13_lv_nmos[ids]", "@n.xdut.xmix.xm4.nsg13_lv_nmos[ids]"]
TMPL = "v(xdut.tmpl)"


def charge(t, current, mask=None):
    """Charge of a current over the samples that mask keeps, by the trapezoid rule."""
    if mask is not None:
        current = np.where(mask, current, 0.0)
    return np.trapezoid(current, t)


def main():
    setting = spice.Setting()
    aligned = receiver.bench_delay(setting)
    bits = [0] * WARM_UP + [1, 0]

    # Run one bit and one zero bit after the warm-up
    vectors = list(SUPPLIES.values()) + SWITCHES + [TMPL]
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

    # Split the correlator's discharge, the current of its template switches, by the template
    inside = data[TMPL][keep] > setting.vdd / 2
    discharge = sum(data[name][keep] for name in SWITCHES)
    in_template = charge(t, discharge, inside)
    outside = charge(t, discharge, ~inside)

    print(f"avg_uw = {sum(shares.values()) * 1e6:.2f}")
    print(f"lna_uw = {shares['lna'] * 1e6:.2f}")
    print(f"bias_uw = {shares['bias'] * 1e6:.2f}")
    print(f"dynamic_uw = {(shares['mix'] + shares['dyn']) * 1e6:.2f}")
    print(f"mixint_uw = {shares['mix'] * 1e6:.3f}")
    print(f"discharge_in_template_fc = {in_template * 1e15:.3f}")
    print(f"discharge_outside_fc = {outside * 1e15:.3f}")
    print(f"cpu_s = {aligned['seconds'] + seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
