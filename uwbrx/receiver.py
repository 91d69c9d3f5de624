# Whole-receiver decks and the bench delay

import argparse

import numpy as np

from . import flow, spice, stimulus
from .waves import crossings, read_wrdata

BIT_PERIOD = 100e-9
ALIGNED_TAP = 8
RESET_BITS = 2
ENABLE_WIDTH = 14e-9

# The first bit keeps en high this long, past the slowest cold wake-up of the LNA bias
POWER_UP = 94e-9

# Lobe of lnap - lnan that must read as a one, by the sign chain of the top cell
ONE_LOBE = 1

# Clock-to-output of the routed controller, by the process of a corner
FLOW_TIMING = spice.ROOT / "build/flow/clock_to_output.txt"
PROCESS_TIMING = {"ss": "slow", "tt": "tt", "ff": "fast"}

# Nodes inside the receiver
TMPL = "v(xdut.xcore.tmpl)"
LNAP = "v(xdut.xcore.lnap)"
LNAN = "v(xdut.xcore.lnan)"
INTP = "v(xdut.xcore.intp)"
INTN = "v(xdut.xcore.intn)"
LCLK = "v(xdut.xcore.lclk)"


def timer(bits, tbit, power_up=POWER_UP):
    """System timer through 50 ohm with 100 ps edges: en from 0 to 14 ns, clk from 6 ns to half the bit."""
    edge = 100e-12
    points = []
    for index in range(bits):
        start = index * tbit
        width = power_up if index == 0 else ENABLE_WIDTH
        points += [(start, 0), (start + edge, 1), (start + width, 1), (start + width + edge, 0)]
    pairs = " ".join(f"{t:.5e} {{{level}*vdd}}" for t, level in points)
    return f"""ven en_source 0 pwl({pairs})
ren en_source en 50
vclk clk_source 0 pulse(0 {{vdd}} 6n 100p 100p {tbit / 2 - 6.1e-9:.5e} {tbit:.5e})
rclk clk_source clk 50
"""


def frame(stimulus_text, tbit, bits, split=False):
    """Supplies, timer, threshold, source network and the receiver.

    With split, the receiver's block groups get supplies of their own, and its
    inner nodes lose the xcore level.
    """
    if split:
        receiver = """vlna vdd_lna 0 {vdd}
vbias vdd_bias 0 {vdd}
vmix vdd_mix 0 {vdd}
vdyn vdd_dyn 0 {vdd}
xdut rfp rfn en clk thp thn sel0 sel1 sel2 sel3 q valid vdd_lna vdd_bias vdd_mix vdd_dyn 0 uwb_rx_core"""
    else:
        receiver = "xdut rfp rfn en clk thp thn sel0 sel1 sel2 sel3 q valid vdd 0 uwb_rx"
    return f"""
vsupply vdd 0 {{vdd}}
{timer(bits, tbit)}xthreshold thp thn 0 threshold
{stimulus_text}
xlegp emfp rfp 0 rf_leg
xlegn emfn rfn 0 rf_leg
{receiver}
"""


def fixed_select(tap):
    """Select inputs held at one tap."""
    lines = []
    for bit in range(4):
        level = "{vdd}" if (tap >> bit) & 1 else "0"
        lines.append(f"vsel{bit} sel{bit} 0 {level}")
    return "\n".join(lines) + "\n"


def stepped_select(taps, tbit, hold):
    """Select inputs that take taps[i] in bit i, changing hold after clk falls, with 100 ps edges."""
    lines = []
    for bit in range(4):
        points = [(0.0, (taps[0] >> bit) & 1)]
        for index in range(1, len(taps)):
            change = (index - 1) * tbit + tbit / 2 + hold
            points.append((change, points[-1][1]))
            points.append((change + 100e-12, (taps[index] >> bit) & 1))
        pairs = " ".join(f"{t:.4e} {{{level}*vdd}}" for t, level in points)
        lines.append(f"vsel{bit} sel{bit}_reg 0 pwl({pairs})")
    return "\n".join(lines) + "\n" + select_drivers()


def select_drivers(source="sel{bit}_reg"):
    """A kit buffer from each register output to its select pin, standing for the register's output
    stage: the pins see a gate's drive and edges, not an ideal source. It adds its own delay, 66 to
    70 ps at tt into one buffer input, after the flow's clock-to-output."""
    return "".join(f"xseldrv{bit} sel{bit} {source.format(bit=bit)} vdd 0 sg13g2_buf_1\n" for bit in range(4))


def clock_to_output(setting, path=FLOW_TIMING):
    """The controller's clock-to-output at a corner's process, from the flow's timing of the routed design."""
    key = PROCESS_TIMING.get(setting.process)
    if key is None:
        raise spice.SimulationError(f"no flow timing stands for process {setting.process!r}")
    try:
        values = flow.named_values(flow.read_text(path), [key], str(path))
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"clock to output: {error}") from None
    if values[key] <= 0:
        raise spice.SimulationError(f"{path}: clock to output at {key} is {values[key]}")
    return values[key] * 1e-9


def controller(setting, tbit, reset_bits=RESET_BITS):
    """Acquisition controller in d_cosim, sampling at the fall of clk, its tap register changing at the flow's
    clock-to-output for the corner."""
    release = reset_bits * tbit
    delay = clock_to_output(setting)
    return f"""
vrst rst_n 0 pwl(0 0 {release:.4e} 0 {release + 100e-12:.4e} {{vdd}})
xclkinv clkb clk vdd 0 sg13g2_inv_1
aadc [q rst_n clkb] [d_rx d_rst d_clk] acq_in
.model acq_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p
aacq [d_rx d_rst d_clk] [d_locked d_tap3 d_tap2 d_tap1 d_tap0] null acq_model
.model acq_model d_cosim simulation="{spice.COSIM}" delay={delay:.4e}
adac [d_locked d_tap3 d_tap2 d_tap1 d_tap0] [locked sel3_reg sel2_reg sel1_reg sel0_reg] acq_out
.model acq_out dac_bridge out_low=0 out_high={{vdd}} t_rise=100p t_fall=100p
""" + select_drivers()


# Truncation tolerance of the whole-receiver runs: ngspice's default of 7 in every run, the link's
# too, where the controller's XSPICE bridges would have ngspice lower it to 1 for the whole circuit
# (xtrtol keeps it). Against a 20 ps step limit, 7 moves the template at tap 8 by 36 ps and the
# integrator output at misaligned taps by up to 6 mV (0.5 mV at the aligned tap); 1 keeps every
# tap within 0.7 mV but doubles the time points (a CI run with it took 37 minutes). Each bench aligns its
# pulse with a run at its own tolerance, and make accurate repeats the link and the model bench at 1
# (doc/failures.rst, template timing of the whole-receiver runs).
TRTOL = 7


def tolerance_option(program, argv):
    """Options of a whole-receiver bench: --trtol, the truncation tolerance of its runs."""
    parser = argparse.ArgumentParser(prog=program)
    parser.add_argument("--trtol", type=float, default=TRTOL, help=f"truncation tolerance of its runs (default {TRTOL})")
    options = parser.parse_args([] if argv is None else argv)
    if options.trtol <= 0:
        parser.error("--trtol must be positive")
    return options


# Step guard of the latch decisions. A breakpoint every GUARD_GRID keeps each step under about 55 ps,
# because a step of 130 to 170 ps into the regeneration of a nearly balanced latch stopped runs with
# "timestep too small" (doc/failures.rst, time step too small in a slow latch decision).
GUARD_GRID = 100e-12
GUARD_SPAN = 3e-9


def decision_windows(bits, tbit, template_end, span=GUARD_SPAN, pulses_only=True):
    """Windows from the end of the template to span after it, in each bit that carries a pulse, or in
    every bit."""
    return [(index * tbit + template_end, index * tbit + template_end + span)
            for index, bit in enumerate(bits) if bit or not pulses_only]


def step_guard(windows, grid=GUARD_GRID):
    """A bench source whose corners put a breakpoint every grid through each window, on a node of its
    own with 1 kohm to ground; empty without windows."""
    times = []
    for start, stop in windows:
        if start <= 0 or stop <= start or (times and start <= times[-1]):
            raise ValueError("guard windows must start after zero, rise and not overlap")
        times += list(np.arange(start, stop + grid / 2, grid))
    if not times:
        return ""
    return stimulus.pwl_source("vguard", "guard", [0.0] + times, [0.0] * (len(times) + 1)) + "rguard guard 0 1k\n"


def transient(tstop, vectors, data_file, trtol=TRTOL, windows=()):
    """A transient with TMAX of 1 ns and truncation tolerance trtol, XSPICE devices or not, with the
    step guarded through the given decision windows, that writes the named vectors (node shunts come
    with frontend.inc)."""
    saves = " ".join(vectors)
    return f"""
{step_guard(windows)}.save {saves}
.option trtol={trtol:g}
.tran 0.5n {tstop:.4e} 0 1n
.control
set xtrtol={trtol:g}
run
set wr_singlescale
set wr_vecnames
wrdata {data_file} {saves}
.endc
"""


# The alignment run: three quiet bits, the template measured in the last of them, then a pulse
# placed at a known time in the fourth, whose lobe delay through the LNA is measured
ALIGN_BITS = 4
PLACED = 8e-9

# Guard the first quiet bits from the rise of clk to 16 ns, as the sequencing bench does: unguarded,
# the zero decision of the first bit stopped with "timestep too small" at ff_wcs once the LNA bias was
# held through the off state. The last quiet bit, whose template is measured, and the pulsed bit are
# left as the bench's own runs have them, where the template itself is never guarded.
ALIGN_GUARD = (6e-9, 16e-9)


def align_windows(bits=ALIGN_BITS, tbit=BIT_PERIOD, span=ALIGN_GUARD):
    """Guard windows of the alignment run, one in each quiet bit before the measured one."""
    return [(index * tbit + span[0], index * tbit + span[1]) for index in range(bits - 2)]


def template_centre(t, tmpl, vdd, start):
    """Centre and width of the first template after start, from its crossings of vdd/2."""
    rises = crossings(t, tmpl, vdd / 2, +1)
    falls = crossings(t, tmpl, vdd / 2, -1)
    rise = rises[rises > start]
    fall = falls[falls > start]
    if not len(rise) or not len(fall) or fall[0] <= rise[0]:
        raise spice.SimulationError(f"no template after {start * 1e9:.1f} ns in the alignment run")
    return (rise[0] + fall[0]) / 2, fall[0] - rise[0]


def peak_time(t, y):
    """Time of the largest sample of y, refined by the parabola through it and its two neighbours,
    so that the run's own time points do not set it."""
    index = int(np.argmax(y))
    if index == 0 or index == len(y) - 1:
        return t[index]
    x0, x2 = t[index - 1] - t[index], t[index + 1] - t[index]
    d0, d2 = y[index - 1] - y[index], y[index + 1] - y[index]
    det = x0 * x2 * (x0 - x2)
    a = (d0 * x2 - d2 * x0) / det
    b = (d2 * x0 * x0 - d0 * x2 * x2) / det
    if a >= 0:
        return t[index]
    return t[index] + min(max(-b / (2 * a), x0), x2)


def lobe_delay(t, difference, centre):
    """Delay from a pulse centred at centre to the peak of difference (the one lobe, by the sign chain),
    within 1 ns before to 4 ns after; with the one lobe's peak and the other lobe's."""
    window = (t > centre - 1e-9) & (t < centre + 4e-9)
    if np.count_nonzero(window) < 3:
        raise spice.SimulationError(f"no samples around the pulse at {centre * 1e9:.1f} ns")
    part = np.asarray(difference)[window]
    if part.max() <= 0:
        raise spice.SimulationError(f"no positive lobe after the pulse at {centre * 1e9:.1f} ns")
    return peak_time(t[window], part) - centre, part.max(), -part.min()


def bench_delay(setting, trtol=TRTOL):
    """Pulse centre in its bit that puts the one lobe at the centre of tap 8's template, from one run at
    the truncation tolerance of the bench's own runs, so that the pulse sits where those runs put
    the template."""
    pattern = [0] * (ALIGN_BITS - 1) + [1]
    vectors = ["v(clk)", TMPL, LNAP, LNAN]
    body = frame(stimulus.differential_sources(pattern, BIT_PERIOD, PLACED), BIT_PERIOD, ALIGN_BITS)
    body += fixed_select(ALIGNED_TAP) + transient(ALIGN_BITS * BIT_PERIOD, vectors, "align.txt", trtol, align_windows())
    _, seconds = spice.run(setting, "align", spice.deck(setting, "alignment", body))
    data = read_wrdata(setting.folder / "align.txt", ["time"] + vectors)
    quiet = (ALIGN_BITS - 2) * BIT_PERIOD
    pulsed = (ALIGN_BITS - 1) * BIT_PERIOD
    centre, width = template_centre(data["time"], data[TMPL], setting.vdd, quiet)
    if centre + width / 2 > pulsed:
        raise spice.SimulationError("the template of the quiet bit runs into the pulsed bit")
    lag, one_peak, other_peak = lobe_delay(data["time"], ONE_LOBE * (data[LNAP] - data[LNAN]), pulsed + PLACED)
    centre -= quiet
    delay = centre - lag
    print(f"template centre {centre * 1e9:.3f} ns, width {width * 1e9:.3f} ns, lobe lag {lag * 1e9:.3f} ns, "
          f"one lobe {one_peak * 1e3:.1f} mV against {other_peak * 1e3:.1f} mV", flush=True)
    return {"delay": delay, "centre": centre, "width": width, "lag": lag, "one_peak": one_peak,
            "other_peak": other_peak, "seconds": seconds}
