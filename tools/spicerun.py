"""Runs the plain ngspice decks of bench/ on the netlist and models that signoff supplies."""
import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# A kit resistor's voltage term can overflow in one Newton iteration of the
# operating point. ngspice then steps gmin and converges, so that message
# alone is no failure.
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|doAnalyses: .*aborted")
BENIGN = re.compile(r"out of range for \^")
INCLUDE = re.compile(r"""(?i)^\s*\.include\s+["']?([^"'\s]+)["']?\s*$""")
PARAM = re.compile(r"(?i)^\s*\.param\s+(\w+)\s*=")
# A .meas line may carry from=, to=, at=, trig= or targ= fields after its value.
MEASURE = re.compile(r"(?m)^[ \t]*(?!(?:from|to|at|trig|targ)[ \t]*=)(\w+)[ \t]*=[ \t]*"
                     r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                     r"(?=[ \t]*$|[ \t]+(?:(?:from|to|at|trig|targ)[ \t]*=)|[ \t]*\r?$)")


class SpiceError(RuntimeError):
    pass


def measures(text):
    """Every `name = number` line of a log, with lower-case names; a later line wins."""
    found = {}
    for name, value in MEASURE.findall(text):
        found[name.lower()] = float(value)
    return found


def require(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{where}: no figure for {', '.join(missing)}")
    return [found[name] for name in names]


def check_log(text, returncode, where):
    bad = [line.strip() for line in text.splitlines() if FAILURE.search(line) and not BENIGN.search(line)]
    if returncode or bad:
        raise SpiceError(f"ngspice failed in {where} (exit {returncode}): {bad[:3]}")


def kit_cell(name, netlist_text):
    """A kit standard cell's subcircuit, unless the cells' netlist has it already."""
    if re.search(rf"(?mi)^\.subckt\s+{name}\s", netlist_text):
        return ""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    found = re.search(rf"(?msi)^\.subckt\s+{name}\s.*?^\.ends", library.read_text())
    if not found:
        raise SpiceError(f"the kit has no {name}")
    return found[0] + "\n"


class Job:
    def __init__(self, name, process, log, output, begun):
        self.name, self.process, self.log, self.output, self.begun = name, process, log, output, begun


class Runner:
    """Writes each deck into its own folder under the run folder, with the header, the parameters and the cells' netlist.

    A deck's includes of leaves (ip/CELL.spice whose subcircuit the netlist
    holds) are dropped, other includes become absolute paths, and the deck's
    own .param lines for names given in params are commented out."""

    def __init__(self, folder, header, netlist, jobs=2):
        # Absolute, because each ngspice runs in its own folder
        self.folder, self.header, self.netlist = (Path(path).resolve() for path in (folder, header, netlist))
        self.jobs = jobs
        self.running = []
        self.cpu = {}
        self.seconds = {}
        self.netlist_text = self.netlist.read_text()
        self.leaves = {name.lower() for name in re.findall(r"(?mi)^\.subckt\s+(\S+)", self.netlist_text)}

    def write(self, deck, name, params=None):
        deck = Path(deck)
        if not deck.is_absolute():
            deck = ROOT / deck
        lines = deck.read_text().splitlines()
        if not lines or lines[0].lstrip().startswith("."):
            raise SpiceError(f"{deck} has no title line")
        params = dict(params or {})
        body, cells = [], set()
        for line in lines[1:]:
            included = INCLUDE.match(line)
            if included:
                path = (deck.parent / included[1]).resolve()
                if path.parent == ROOT / "ip" and path.stem.lower() in self.leaves:
                    continue
                if not path.exists():
                    raise SpiceError(f"{deck.name} includes {included[1]}, which does not exist")
                body.append(f'.include "{path}"')
                continue
            assigned = PARAM.match(line)
            if assigned and assigned[1] in params:
                body.append("* given by the runner: " + line.strip())
                continue
            body.append(line)
            if not line.lstrip().startswith("*"):
                cells.update(cell.lower() for cell in re.findall(r"(?i)\b(sky130_fd_sc_hd__\w+)", line))
        text = [lines[0], f'.include "{self.header}"']
        text += [f".param {key}={value:.12g}" if isinstance(value, (int, float)) else f".param {key}={value}"
                 for key, value in params.items()]
        text.append(f'.include "{self.netlist}"')
        text += [kit_cell(cell, self.netlist_text) for cell in sorted(cells)]
        text += body
        path = self.place(name) / f"{name}.sp"
        path.write_text("\n".join(text) + "\n")
        return path

    def place(self, name):
        """The folder of a run; files that its deck writes land here."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        return folder

    def start(self, deck, name, params=None):
        """ngspice in the background; finish() waits for it. At most `jobs` run at once."""
        while len(self.running) >= self.jobs:
            self.reap_any()
        path = self.write(deck, name, params)
        log = path.parent / f"{name}.log"
        output = open(log, "w")
        process = subprocess.Popen(["ngspice", "-b", str(path)], stdout=output, stderr=subprocess.STDOUT,
                                   cwd=path.parent)
        job = Job(name, process, log, output, time.time())
        self.running.append(job)
        return job

    def reap(self, job, flags=0):
        """Waits for one job (or only looks, with os.WNOHANG); True once it has ended."""
        pid, status, usage = os.wait4(job.process.pid, flags)
        if pid == 0:
            return False
        job.process.returncode = os.waitstatus_to_exitcode(status)
        job.output.close()
        self.running.remove(job)
        self.cpu[job.name] = usage.ru_utime + usage.ru_stime
        self.seconds[job.name] = time.time() - job.begun
        return True

    def reap_any(self):
        """Waits until any running job ends, so that a long run holds one place and no more."""
        while not any(self.reap(job, os.WNOHANG) for job in list(self.running)):
            time.sleep(0.2)

    def finish(self, job):
        if job in self.running:
            self.reap(job)
        text = job.log.read_text(errors="replace")
        check_log(text, job.process.returncode, f"{job.name} (see {job.log})")
        return text

    def run(self, deck, name, params=None):
        return self.finish(self.start(deck, name, params))

    def stop(self):
        for job in list(self.running):
            if job.process.poll() is None:
                job.process.kill()
            job.process.wait()
            job.output.close()
            self.running.remove(job)
