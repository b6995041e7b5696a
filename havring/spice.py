"""ngspice runs for the command benches"""

import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# ngspice only warns of an initial condition on a node that the deck lacks, and then drops it
ERROR = re.compile(r"(?im)^(error|.*fatal|.*timestep too small|.*singular matrix|.*aborted|.*ic on non-existent node)")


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


# Independent decks of one bench run side by side, each ngspice on one thread, to shorten CI's wall time
DECK_WORKERS = 3


def parallel(calls, workers=DECK_WORKERS):
    """Run independent calls side by side and return their results in order; the first failure is raised."""
    calls = list(calls)
    if len(calls) < 2:
        return [call() for call in calls]
    with ThreadPoolExecutor(max_workers=min(workers, len(calls))) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTIONS = ("as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
MERGE_FINGERS = 16


def _value(text):
    """A SPICE number with an SI suffix."""
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[afpnumk])?", text.strip().lower())
    if not found:
        raise SimulationError(f"not a number: {text}")
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def merge_fingers(text, subckt="twinring"):
    """Join the parallel fingers of a flat extracted subcircuit into one device each.

    Magic lists every finger of a transistor as its own device, and the header's 112 fingers made the
    extracted ring run at half the schematic's speed. Fingers with the same model, length, width, ng,
    gate, bulk and pair of drain and source nets become one device whose multiplier m counts them, with
    the mean of their junctions. A finger drawn the other way round gives its source to the drain's
    side. Only groups of at least MERGE_FINGERS are joined.

    The fingers are never joined into one device with a larger ng, because the kit's model card divides
    the outer fringe capacitance (cfrw) by ng, so that device would lose the fringe of every finger but one.
    """
    lines = text.replace("\n+", " ").splitlines()
    inside = False
    groups = {}
    order = []
    for index, line in enumerate(lines):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x") or len(words) < 6 or words[5].lower() not in MOS_MODELS:
            continue
        params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in params or "l" not in params:
            raise SimulationError(f"transistor without w and l: {line}")
        drain, gate, source, bulk = (word.lower() for word in words[1:5])
        key = (words[5].lower(), gate, bulk, frozenset((drain, source)), round(_value(params["l"]), 12),
               round(_value(params["w"]), 12), int(float(params.get("ng", "1"))))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((index, drain, params, _value(params.get("m", "1"))))

    for key in order:
        members = groups[key]
        if len(members) < MERGE_FINGERS:
            continue
        first, drain, params, _ = members[0]
        drawn = [name for name in JUNCTIONS if any(name in member[2] for member in members)]
        count = sum(member[3] for member in members)

        # Average the junctions, weighted by each member's multiplier
        sums = dict.fromkeys(drawn, 0.0)
        for index, this_drain, this, multiplier in members:
            swap = this_drain != drain
            for name in drawn:
                taken = SWAPPED[name] if swap else name
                if taken not in this:
                    raise SimulationError(f"finger without {taken} beside fingers that have it: {lines[index]}")
                sums[name] += multiplier * _value(this[taken])
        merged = dict(params)
        merged.update({name: f"{value / count:.6g}" for name, value in sums.items()})
        merged["m"] = f"{count:g}"
        words = lines[first].split()
        lines[first] = " ".join(words[:6] + [f"{name}={value}" for name, value in merged.items()])
        for index, *_ in members[1:]:
            lines[index] = "* merged finger: " + lines[index]
    return "\n".join(lines) + "\n"


_merged = {}
_merging = threading.Lock()


def merged_netlist(path, folder):
    """The netlist with the twin ring's parallel fingers joined, written once into folder."""
    path = Path(path)
    with _merging:
        if path not in _merged:
            text = path.read_text()
            target = Path(folder) / f"{path.stem}_merged.spice"
            target.write_text(merge_fingers(text))
            _merged[path] = target
        return _merged[path]


def preamble(env, title, netlist=None, options="method=trap"):
    """Title, corner header, cells and standard cells of a bench deck."""
    return "\n".join([
        title,
        f".include {env['header']}",
        f".include {merged_netlist(netlist or env['netlist'], env['dir'])}",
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
    # Reap the run by its own pid, so that its CPU time stays its own while other decks run beside it
    with open(log, "w") as out:
        done = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                env=settings)
        _, status, usage = os.wait4(done.pid, 0)
        done.returncode = os.waitstatus_to_exitcode(status)
    used = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")

    # Record the deck's own CPU time after the text that the caller reads
    with open(log, "a") as out:
        out.write(f"deck CPU time {used:.2f} s\n")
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
