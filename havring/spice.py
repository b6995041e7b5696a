"""ngspice runs for the command benches"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ERROR = re.compile(r"(?im)^(error|.*fatal|.*timestep too small|.*singular matrix|.*aborted)")


class SimulationError(RuntimeError):
    pass


def environment():
    """Return the signoff corner and the files it hands to a command bench."""
    names = ("CORNER", "PROCESS", "VDD", "TEMP", "SEED", "DIR", "HEADER", "NETLIST")
    missing = [name for name in names[:3] + names[5:] if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(f"$SIGNOFF_{name}" for name in missing) + " unset")
    found = {name.lower(): os.environ.get(f"SIGNOFF_{name}", "") for name in names}
    found["vdd"] = float(found["vdd"])
    found["temp"] = float(found["temp"])
    found["dir"] = Path(found["dir"])
    return found


STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def preamble(env, title, netlist=None, options="method=trap"):
    """Title, corner header, cells and standard cells of a bench deck."""
    return "\n".join([
        title,
        f".include {env['header']}",
        f".include {netlist or env['netlist']}",
        f".include {STDCELL}",
        f".param vdd={env['vdd']}",
        f".options {options}",
    ]) + "\n"


def run(deck_text, folder, name):
    """Write a deck into folder, run ngspice in batch mode on one thread and return its log."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    settings = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=settings, check=False)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {deck}; see {log}")
    bad = [line for line in ERROR.findall(text) if line]
    if bad:
        raise SimulationError(f"ngspice reported '{bad[0].strip()}' on {deck}; see {log}")
    return text


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with 'set wr_singlescale' and return time and named columns."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is not a numeric table: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(names) + 1:
        raise SimulationError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, "
                              f"expected time and {len(names)} vectors")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path} holds a value that is not finite")
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(names)}


def measures(text):
    """Return the .meas results of an ngspice log as a dictionary."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", text):
        found[name.lower()] = float(value)
    return found


def figure(name, value):
    """Print one figure in the form signoff reads."""
    print(f"{name} = {value:.6g}", flush=True)
