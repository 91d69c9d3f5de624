# Controller bench around the model

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "acq.sv"
MODEL = ROOT / "model" / "uwb_rx_model.sv"
BENCH = ROOT / "benches" / "logic" / "acq_bench.sv"
PARAMETERS = ROOT / "model" / "params_tt.txt"
NOISE_SEEDS = [1, 2]

# Verilator builds the bench in about 35 s without optimisation, and the three runs then take about
# 1 s each on one core (Icarus took about 300 s for the same runs, with the same printout)
TIMEOUT_S = 480
TOP = "acq_bench"
WARNINGS = ["-Wno-WIDTHEXPAND", "-Wno-ZERODLY", "-Wno-TIMESCALEMOD"]
UNOPTIMISED = "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S*)\s*$")


class BenchError(Exception):
    """A run that cannot give its figure."""


def run_compiler(command, binary):
    """Run a compiler that must leave binary, or raise BenchError with its messages."""
    name = Path(command[0]).name
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} took over {TIMEOUT_S} s") from None
    except OSError as error:
        raise BenchError(f"{name} cannot run: {error}") from None
    if done.returncode != 0 or not Path(binary).is_file():
        raise BenchError(f"{name} failed with exit {done.returncode}:\n{done.stdout[-3000:]}{done.stderr[-3000:]}")
    return binary


def compile_icarus(sources, binary):
    """Icarus binary of the sources (the reset test's simulator)."""
    return run_compiler(["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in sources], binary)


def compile_bench(sources, folder):
    """Verilator binary of the sources, built in folder."""
    objects = Path(folder) / "verilator"
    command = (["verilator", "--binary", "--timing", "--build-jobs", "1"] + WARNINGS
               + ["-MAKEFLAGS", UNOPTIMISED, "--top-module", TOP, "-Mdir", str(objects), "-o", TOP]
               + [str(source) for source in sources])
    return run_compiler(command, objects / TOP)


def simulate(command, timeout=TIMEOUT_S):
    """Standard output of one simulator run, or BenchError on a crash, an exit code or a time-out."""
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} took over {timeout} s") from None
    except OSError as error:
        raise BenchError(f"{command[0]} cannot run: {error}") from None
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def count(text, name):
    """The whole number of the one 'name = N' line in a run's output."""
    values = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            values.append(match.group(2))
    if len(values) != 1:
        raise BenchError(f"the run printed {len(values)} lines of '{name} = N', not one")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def runs(binary, parameters=PARAMETERS):
    """Label and command of each run: noiseless, then the noise estimate at fixed seeds."""
    base = [str(binary), f"+params={parameters}"]
    found = [("noiseless", base)]
    found += [(f"noise seed {seed}", base + ["+noise=1", f"+seed={seed}"]) for seed in NOISE_SEEDS]
    return found


def collect(commands, timeout=TIMEOUT_S):
    """Cases and failures summed over the runs; every run must report both."""
    total_cases = total_failures = 0
    for label, command in commands:
        print(f"running the bench, {label}", flush=True)
        text = simulate(command, timeout)

        # Keep each run's own figures out of the bench's
        for line in text.splitlines():
            if not FIGURE.match(line):
                print(line)
        cases, failures = count(text, "cases"), count(text, "failures")
        if cases == 0:
            raise BenchError(f"the {label} run checked no case")
        print(f"{label}: {cases} cases, {failures} failures", flush=True)
        total_cases += cases
        total_failures += failures
    return total_cases, total_failures


def work_folder(scratch):
    """The signoff run's folder, or else the scratch folder."""
    return Path(os.environ.get("SIGNOFF_DIR") or scratch)


def arguments(argv):
    """Options of a run by hand. The signoff bench gives none, so it runs the tt parameters."""
    parser = argparse.ArgumentParser(prog="python3 -m uwbrx.rtl", description="Controller bench around the model.")
    parser.add_argument("--params", type=Path, default=PARAMETERS,
                        help="model parameter file, such as the model bench's parameters.txt at another corner")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments([] if argv is None else argv)
    with tempfile.TemporaryDirectory(prefix="rtl_") as scratch:
        folder = work_folder(scratch)
        parameters = options.params.resolve()
        try:
            if not parameters.is_file():
                raise BenchError(f"no parameter file {parameters}")
            print(f"compiling {BENCH.name} with the controller and the model in {folder}", flush=True)
            binary = compile_bench([CONTROLLER, MODEL, BENCH], folder)
            print(f"model parameters from {parameters}", flush=True)
            cases, failures = collect(runs(binary, parameters))
        except BenchError as error:
            print(f"rtl: {error}", file=sys.stderr)
            return 1
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
