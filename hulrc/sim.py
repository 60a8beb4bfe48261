"""ngspice runs for the command benches, inside the folder that signoff gives."""

import os
from pathlib import Path
import re
import subprocess

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURES = ("error", "timestep too small", "simulation(s) aborted", "could not find", "unknown", " failed!")


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that signoff sets in the environment."""

    def __init__(self, environ=os.environ):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(key)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.name = environ.get("SIGNOFF_CORNER", "")

    def includes(self, *levels):
        """Models, the cells that signoff supplies, then the project's levels above them."""
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / level}"' for level in levels]
        return "\n".join(lines)


def run(folder, name, deck):
    """Run one deck in batch mode in its own folder; return its log and the CPU seconds it took.

    No wall-clock limit is set here: a busy machine must not fail a good run, and
    signoff ends a bench that overruns its minutes.
    """
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.cir"
    path.write_text(deck)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        # wait4 gives this child's own CPU time, even with other runs going on
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log_path.read_text(errors="replace")
    lowered = text.lower()
    failed = [word for word in FAILURES if word in lowered]
    if returncode != 0 or failed:
        raise SimulationError(f"{name}: ngspice exit {returncode}, log mentions {failed} ({log_path})")
    return text, cpu




def figures(text, names):
    """The last value printed as `name = number` for each name; every name must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"no value printed for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}
