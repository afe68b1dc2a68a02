# ============================================================================
#  spice.py  ngspice runs of every bench
# ============================================================================

import dataclasses
import math
import os
import re
import resource
import subprocess
import time

from namlc.measure import read_wrdata

# A runner that starts several benches at once sets NAMLC_NGSPICE_JOBS=1, so
# the machine's share of ngspice runs holds across them.
WORKERS = int(os.environ.get("NAMLC_NGSPICE_JOBS", "2"))
if WORKERS < 1:
    raise ValueError(f"NAMLC_NGSPICE_JOBS must be at least 1, not {WORKERS}")

# A singular-matrix note that gmin stepping then clears is no failure, so
# only these marks void a run.
FAILURE_MARKS = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"^\s*fatal\b", re.IGNORECASE),
    re.compile(r"\bfailed!", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"\bnan\b.*\bencountered\b", re.IGNORECASE),
]


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass
class Job:
    """A deck; outputs are wrdata files read into the Result, files are
    other outputs that must exist and are left to the caller."""
    name:    str
    text:    str
    outputs: tuple = ()
    allowed: tuple = ()
    files:   tuple = ()


@dataclasses.dataclass
class Result:
    name:  str
    data:  list
    cpu_s: float
    log:   str


# ----------------------------------------------------------------------------
#  Log check
# ----------------------------------------------------------------------------

def log_failures(text, allowed=()):
    """Lines of an ngspice log that void the run, less those allowed."""
    patterns = [re.compile(pattern) for pattern in allowed]
    found = []
    for line in text.splitlines():
        if any(mark.search(line) for mark in FAILURE_MARKS):
            if not any(pattern.search(line) for pattern in patterns):
                found.append(line.strip())
    return found


def check_run(name, code, text, outputs, allowed=()):
    """Raise SimulationError for a run that failed, in any way ngspice shows it."""
    found = log_failures(text, allowed)
    if code != 0:
        raise SimulationError(f"{name}: ngspice exit code {code}"
                              + (f", {found[0]}" if found else ""))
    if found:
        raise SimulationError(f"{name}: {found[0]}")
    for path in outputs:
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            raise SimulationError(f"{name}: no data in {os.path.basename(path)}")


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError("SIGNOFF_DIR is not set")
    os.makedirs(folder, exist_ok=True)
    return folder


def _start(job, folder):
    outputs = [os.path.join(folder, output) for output in job.outputs]
    for path in outputs + [os.path.join(folder, name) for name in job.files]:
        if os.path.exists(path):
            os.remove(path)
    with open(os.path.join(folder, f"{job.name}.sp"), "w") as stream:
        stream.write(job.text)
    log = open(os.path.join(folder, f"{job.name}.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", f"{job.name}.sp"], cwd=folder,
                               stdout=log, stderr=subprocess.STDOUT)
    log.close()
    return job, process, outputs


def _finish(started, folder, status, usage):
    job, process, outputs = started
    process.returncode = os.waitstatus_to_exitcode(status)
    with open(os.path.join(folder, f"{job.name}.log"), errors="replace") as stream:
        text = stream.read()
    check_run(job.name, process.returncode, text,
              outputs + [os.path.join(folder, name) for name in job.files], job.allowed)
    return Result(job.name, [read_wrdata(path) for path in outputs],
                  usage.ru_utime + usage.ru_stime, text)


def _kill(running):
    for _, process, _ in running:
        if process.poll() is None:
            process.kill()
        process.wait()


def run_all(jobs, workers=WORKERS):
    """Run jobs, workers at a time; return {name: Result} or raise on any failure."""
    folder = run_folder()
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise SimulationError("two runs share a name")
    pending = list(jobs)
    running = []
    results = {}
    try:
        while pending or running:
            while pending and len(running) < max(1, workers):
                running.append(_start(pending.pop(0), folder))
            index, status, usage = _wait_any(running)
            result = _finish(running.pop(index), folder, status, usage)
            results[result.name] = result
    except BaseException:
        _kill(running)
        raise
    return results


def _wait_any(running):
    # Each child is reaped by its own pid, with its own CPU time, so that a
    # child of another library is never reaped here.
    while True:
        for index, (_, process, _) in enumerate(running):
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                return index, status, usage
        time.sleep(0.02)


class Background:
    """A run that goes on while the bench does other work."""

    def __init__(self, job):
        self.folder = run_folder()
        self.started = _start(job, self.folder)

    def wait(self):
        _, process, _ = self.started
        _, status, usage = os.wait4(process.pid, 0)
        return _finish(self.started, self.folder, status, usage)

    def kill(self):
        _kill([self.started])


def run(name, text, outputs=(), allowed=()):
    """One run; returns its Result."""
    return run_all([Job(name, text, tuple(outputs), tuple(allowed))], workers=1)[name]


def simulate(name, text, outputs):
    """One run; returns the data of each output file, as (time, vectors)."""
    return run(name, text, outputs).data


# ----------------------------------------------------------------------------
#  CPU time
# ----------------------------------------------------------------------------

def cpu_seconds():
    """CPU time of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def subcircuit_device(netlist_text, subcircuit, name, model):
    """Model and parameters of instance name inside a subcircuit of a netlist.

    A bench that measures one device of a block alone reads it here, as it
    is drawn, so the bench follows the block whenever the device changes.
    The instance must appear once, with model as its fifth word (the
    three-terminal form of the kit's resistors and capacitors).
    """
    inside = False
    found = []
    for line in netlist_text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", subcircuit]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].lower() == name.lower():
            found.append(words)
    if len(found) != 1 or len(found[0]) < 5 or found[0][4] != model:
        raise ValueError(f"{subcircuit}: no single {model} instance {name} in the netlist")
    return " ".join(found[0][4:])


def subcircuit_instance(netlist_text, subcircuit, nets, model):
    """Name of the one transistor of model inside a subcircuit of a netlist
    whose drain, gate and source are nets, drain and source either way.

    An extracted block names its devices otherwise than its schematic, so a
    bench that probes a device finds it here by its nets. Fingers must have
    been merged into one instance.
    """
    drain, gate, source = nets
    inside = False
    found = []
    for line in netlist_text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", subcircuit]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and len(words) >= 6 and words[0][:1] in "xX" and words[5] == model:
            if words[2] == gate and {words[1], words[3]} == {drain, source} and drain != source:
                found.append(words[0])
    if len(found) != 1:
        raise ValueError(f"{subcircuit}: {len(found)} {model} instances on {drain}, {gate} and {source}")
    return found[0]


FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*)$")


def finite_number(text, where):
    """float of text, which must be a finite number."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text!r} is not finite")
    return value


def read_figures(text, where="log"):
    """{name: value} of the 'name = number' lines of a bench's output.

    Every such line must hold one finite number, and a name printed twice
    is an error.
    """
    figures = {}
    for index, line in enumerate(text.splitlines(), start=1):
        found = FIGURE_LINE.match(line.strip())
        if not found:
            continue
        name = found.group(1)
        if name in figures:
            raise ValueError(f"{where}:{index}: {name} printed twice")
        figures[name] = finite_number(found.group(2), f"{where}:{index}")
    return figures


def report(figures):
    """Print figures as name = value, with the bench's CPU time last.

    A figure that is not a finite number stops the report before any line
    is printed, so a bench never hands signoff a nan or an inf.
    """
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"figure {name} is not finite ({value})")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
