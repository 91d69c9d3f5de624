# PRBS bench: fixed tap, 64 bits

import argparse
import sys

import numpy as np

from . import measure, receiver, spice, stimulus
from .waves import read_wrdata

PRBS_BITS = 64
WARM_UP = 2


def options(argv):
    """Options of the bench: --amplitude, the EMF in mVpp."""
    parser = argparse.ArgumentParser(prog="python3 -m uwbrx.prbs")
    parser.add_argument("--amplitude", type=float, default=stimulus.EMF_PP * 1e3,
                        help=f"EMF of a pulse in mV peak to peak (default {stimulus.EMF_PP * 1e3:g})")
    chosen = parser.parse_args([] if argv is None else argv)
    if not chosen.amplitude > 0:
        parser.error("--amplitude must be positive")
    return chosen


def decision_run(setting, name, bits, select, aligned, vpp=stimulus.EMF_PP):
    """One run with the step guarded through each decision; the latch output and the integrator
    difference at each decision."""
    tbit = receiver.BIT_PERIOD
    vectors = ["v(clk)", "v(q)", receiver.LCLK, receiver.INTP, receiver.INTN]
    windows = receiver.decision_windows(bits, tbit, aligned["centre"] + aligned["width"] / 2, pulses_only=False)
    body = receiver.frame(stimulus.differential_sources(bits, tbit, aligned["delay"], vpp), tbit, len(bits))
    body += select + receiver.transient(len(bits) * tbit, vectors, f"{name}.txt", windows=windows)
    _, seconds = spice.run(setting, name, spice.deck(setting, name, body))
    data = read_wrdata(setting.folder / f"{name}.txt", ["time"] + vectors)
    _, at_fall = measure.bit_samples(data["time"], data["v(clk)"], {"v(q)": data["v(q)"]}, setting.vdd, len(bits))
    levels = measure.decision_levels(data["time"], data[receiver.LCLK], data[receiver.INTP] - data[receiver.INTN],
                                     setting.vdd, tbit, len(bits))
    return at_fall["v(q)"], levels, seconds


def main(argv=None):
    vpp = options(argv).amplitude * 1e-3
    setting = spice.Setting()
    aligned = receiver.bench_delay(setting)
    seconds = aligned["seconds"]

    # Decode the PRBS at the aligned tap; the alignment run keeps the default amplitude
    data_bits = stimulus.prbs7(PRBS_BITS, stimulus.PRBS_SEED)
    print(f"sending {PRBS_BITS} bits at {vpp * 1e3:g} mVpp EMF", flush=True)
    decided, levels, spent = decision_run(setting, "prbs", [0] * WARM_UP + data_bits,
                                          receiver.fixed_select(receiver.ALIGNED_TAP), aligned, vpp)
    seconds += spent
    decided, levels = decided[WARM_UP:], levels[WARM_UP:]
    ones = levels[np.asarray(data_bits) == 1]
    zeros = levels[np.asarray(data_bits) == 0]
    print("sent    " + "".join(map(str, data_bits)))
    print("decoded " + "".join(map(str, decided)))
    print(f"bench_delay_ns = {aligned['delay'] * 1e9:.4f}")
    print(f"amplitude_mvpp = {vpp * 1e3:g}")
    print(f"bits_correct = {int(np.count_nonzero(decided == np.asarray(data_bits)))}")
    print(f"one_level_mv = {ones.min() * 1e3:.2f}")
    print(f"one_level_mean_mv = {ones.mean() * 1e3:.2f}")
    print(f"zero_level_mv = {zeros.max() * 1e3:.2f}")
    print(f"template_width_ns = {aligned['width'] * 1e9:.3f}")
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
