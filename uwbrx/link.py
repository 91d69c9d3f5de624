# Link bench: reset, preamble, lock, payload

import sys

from . import measure, receiver, spice, stimulus
from .waves import read_wrdata

PREAMBLE = 32
PAYLOAD_BITS = 16


def main(argv=None):
    options = receiver.tolerance_option("python3 -m uwbrx.link", argv)
    setting = spice.Setting()
    aligned = receiver.bench_delay(setting, options.trtol)
    payload = stimulus.prbs7(PAYLOAD_BITS, stimulus.PAYLOAD_SEED)
    bits = [0] * receiver.RESET_BITS + [1] * PREAMBLE + payload
    tbit = receiver.BIT_PERIOD

    # Run the link with the controller in the loop
    vectors = ["v(clk)", "v(q)", "v(locked)", "v(sel0)", "v(sel1)", "v(sel2)", "v(sel3)"]
    body = receiver.frame(stimulus.differential_sources(bits, tbit, aligned["delay"]), tbit, len(bits))
    body += receiver.controller(setting, tbit) + receiver.transient(len(bits) * tbit, vectors, "link.txt", options.trtol)
    _, seconds = spice.run(setting, "link", spice.deck(setting, "link", body))

    # Sample each bit and score it
    data = read_wrdata(setting.folder / "link.txt", ["time"] + vectors)
    signals = {name: data[name] for name in vectors[1:]}
    at_rise, at_fall = measure.bit_samples(data["time"], data["v(clk)"], signals, setting.vdd, len(bits))
    taps = measure.tap_number([at_rise[f"v(sel{bit})"] for bit in range(4)])
    figures = measure.link_figures(at_fall["v(q)"], taps, at_rise["v(locked)"], receiver.RESET_BITS,
                                   PREAMBLE, payload, receiver.ALIGNED_TAP)

    start = receiver.RESET_BITS + PREAMBLE
    print("taps by bit " + " ".join(str(tap) for tap in taps), flush=True)
    print("decisions   " + "".join(str(bit) for bit in at_fall["v(q)"]), flush=True)
    print("payload sent " + "".join(map(str, payload)) + ", decoded " + "".join(map(str, at_fall["v(q)"][start:])))
    if "lock_pulses" not in figures:
        print("the controller did not lock within the preamble")
    print(f"bench_delay_ns = {aligned['delay'] * 1e9:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {aligned['seconds'] + seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
