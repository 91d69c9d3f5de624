# ngspice runs for command benches

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COSIM = ROOT / "build/cosim/acq_cosim.so"

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"unable to open|no such vector|undefined parameter|could not find", re.I | re.M)


class SimulationError(RuntimeError):
    pass


class Setting:
    """Corner, header and netlist that signoff hands a command bench."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {' '.join(missing)} unset")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.corner = environ["SIGNOFF_CORNER"]
        self.process = environ.get("SIGNOFF_PROCESS", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")


def deck(setting, title, body):
    """A whole deck around the receiver: models, cells, top cell, kit gates, bench parts."""
    includes = [setting.header, setting.netlist, ROOT / "spice/uwb_rx.spice", STDCELLS, ROOT / "benches/parts/frontend.inc"]
    lines = [f"* {title}"] + [f'.include "{path}"' for path in includes]
    return "\n".join(lines) + "\n" + body + "\n.end\n"


def run(setting, name, text):
    """Run one deck in the bench folder; return its log and the CPU seconds it took."""
    path = setting.folder / f"{name}.sp"
    log = setting.folder / f"{name}.log"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"running {name} at {setting.corner}", flush=True)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=setting.folder, stdout=log.open("w"),
                          stderr=subprocess.STDOUT, timeout=3600)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    output = log.read_text(errors="replace")
    problems = ERRORS.findall(output)
    if done.returncode != 0 or problems:
        found = [line for line in output.splitlines() if ERRORS.search(line)][:5]
        raise SimulationError(f"{name}: ngspice exit {done.returncode}; {' | '.join(found)}; see {log}")
    return output, seconds
