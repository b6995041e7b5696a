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


class Session:
    """Interactive ngspice on a pipe, for runs that stop at breakpoints and resume."""

    MARK = "@@havring_done"

    def __init__(self, deck_text, folder, name):
        self.folder = Path(folder)
        deck = self.folder / f"{name}.sp"
        deck.write_text(deck_text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                        env=dict(os.environ, OMP_NUM_THREADS="1"))
        self.command("set num_threads=1")

    def command(self, line):
        """Send one command, wait for it to finish and return what ngspice printed."""
        if self.process.poll() is not None:
            raise SimulationError(f"ngspice stopped with exit code {self.process.returncode}")
        self.process.stdin.write(f"{line}\necho {self.MARK}\n")
        self.process.stdin.flush()
        printed = []
        while True:
            text = self.process.stdout.readline()
            if not text:
                raise SimulationError(f"ngspice ended during '{line}'; see {self.log.name}")
            self.log.write(text)
            if text.strip() == self.MARK:
                break
            printed.append(text)
        self.log.flush()
        output = "".join(printed)
        bad = [found for found in ERROR.findall(output) if found]
        if bad:
            raise SimulationError(f"ngspice reported '{bad[0].strip()}' during '{line}'; see {self.log.name}")
        return output

    def run_until(self, stop_time, start=None):
        """Start (with the tran line in start) or resume the transient until stop_time."""
        self.command("delete all")
        self.command(f"stop when time > {stop_time:.6e}")
        output = self.command(start or "resume")
        if "condition met" not in output:
            raise SimulationError(f"the transient ended before {stop_time:g} s; see {self.log.name}")
        return output

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()
