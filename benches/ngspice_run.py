# ngspice runs for the command benches
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELLS = Path(PDK_ROOT) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                     r"no such command|unable to open|undefined parameter|measure .* failed|failed!")


class SimulationFailed(RuntimeError):
    pass


def corner():
    """The corner that signoff passes in, as a dict."""
    names = ("corner", "process", "vdd", "temp", "header", "netlist", "dir")
    missing = [name for name in names if not os.environ.get("SIGNOFF_" + name.upper())]
    if missing:
        raise SimulationFailed("not run by signoff: SIGNOFF_" + ", SIGNOFF_".join(n.upper() for n in missing) + " unset")
    found = {name: os.environ["SIGNOFF_" + name.upper()] for name in names}
    found["vdd"] = float(found["vdd"])
    found["temp"] = float(found["temp"])
    return found


def preamble(standard_cells=False):
    """The include lines that put the corner's models and the bench's cells into a deck."""
    here = corner()
    lines = [f".include {here['header']}", f".include {here['netlist']}"]
    if standard_cells:
        lines.append(f".include {CELLS}")
    return "\n".join(lines) + "\n"


def parse(text):
    """{name: float} of the 'name = number' lines of a log; a name printed twice keeps the last."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def run(name, body, standard_cells=False, folder=None, timeout=3600):
    """Write and run one deck; return its printed values. Any ngspice error raises."""
    folder = Path(folder or corner()["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* Vettra {name}\n" + preamble(standard_cells) + body + "\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationFailed(f"{deck}: exit {done.returncode}; " + "; ".join(bad[:3]))
    return parse(text)


def say(message):
    """Progress to stderr, so that stdout holds only figures."""
    print(message, file=sys.stderr, flush=True)


def cpu_minutes():
    """CPU time of this process and its finished children, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60
