# Sequencing bench: strobe after the template, taps 0, 8 and 15

import sys

from . import measure, receiver, spice, stimulus
from .waves import read_wrdata

TAPS = [0, 0, 0, 8, 8, 8, 15, 15, 15]


def main():
    setting = spice.Setting()
    tbit = receiver.BIT_PERIOD

    # Run three bits at each tap with no signal
    vectors = ["v(clk)", receiver.TMPL, receiver.LCLK]
    body = receiver.frame(stimulus.differential_sources([0] * len(TAPS), tbit, 10e-9), tbit, len(TAPS))
    hold = receiver.clock_to_output(setting)
    print(f"sel changes {hold * 1e9:.3f} ns after the fall of clk, the controller's clock-to-output", flush=True)
    body += receiver.stepped_select(TAPS, tbit, hold)
    body += receiver.transient(len(TAPS) * tbit, vectors, "sequencing.txt")
    _, seconds = spice.run(setting, "sequencing", spice.deck(setting, "sequencing", body))
    data = read_wrdata(setting.folder / "sequencing.txt", ["time"] + vectors)

    # Count strobes that beat the template end
    strobes = measure.decision_levels(data["time"], data[receiver.LCLK], data[receiver.LCLK], setting.vdd, tbit, len(TAPS))
    early = measure.early_strobes(data["time"], data["v(clk)"], data[receiver.TMPL], data[receiver.LCLK], setting.vdd)
    print(f"strobes = {len(strobes)}")
    print(f"early_lclk = {early}")
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
