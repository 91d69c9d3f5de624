# Controller reset test in Icarus

import sys
import tempfile

from uwbrx import rtl

BENCH = rtl.ROOT / "benches" / "logic" / "acq_reset.sv"
TIMEOUT_S = 120


def unknowns(controller, folder, timeout=TIMEOUT_S):
    """Output bits left X or Z over the test's checks, from one controller source."""
    binary = folder / "acq_reset.vvp"
    rtl.compile_icarus([controller, BENCH], binary)
    text = rtl.simulate(["vvp", "-n", str(binary)], timeout)
    for line in text.splitlines():
        if not rtl.FIGURE.match(line):
            print(line)
    return rtl.count(text, "unknowns")


def main():
    with tempfile.TemporaryDirectory(prefix="reset_") as scratch:
        folder = rtl.work_folder(scratch)
        print(f"running {BENCH.name} on {rtl.CONTROLLER.name} in {folder}", flush=True)
        try:
            found = unknowns(rtl.CONTROLLER, folder)
        except rtl.BenchError as error:
            print(f"reset: {error}", file=sys.stderr)
            return 1
    print(f"unknowns = {found}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
