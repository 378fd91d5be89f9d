"""Corner environment and ngspice runs"""

import contextlib
import os
import re
import resource
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COIL = ROOT / "spice" / "coil.spice"

# Reach the model package, which holds the logic's constants
if str(ROOT) not in sys.path:
    sys.path.append(str(ROOT))

# Lines that open every bench's control block
CONTROL_LINES = ("set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12")


class MeasureError(RuntimeError):
    pass


# Corner headers

def header_value(text, name):
    """Value of the .temp line, or of the .param line of name, in a header's text."""
    if name == "temp":
        pattern = r"^\s*\.temp\s+([-+0-9.eE]+)\s*$"
    else:
        pattern = rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$"
    found = re.findall(pattern, text, re.I | re.M)
    if len(found) != 1:
        raise MeasureError(f"header holds {len(found)} lines that set {name}, one needed")
    return float(found[0])


def read_header(path, name):
    """Value of the .temp line, or of the .param line of name, in the header file at path."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"header {path} cannot be read: {error.strerror}") from None
    return header_value(text, name)


def rewrite_header(text, temp, vdd):
    """Header text with its temperature and supply replaced."""
    header_value(text, "temp")
    header_value(text, "vdd")
    text = re.sub(r"^\s*\.temp\s+\S+\s*$", f".temp {temp:g}", text, flags=re.I | re.M)
    return re.sub(r"^\s*\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}", text, flags=re.I | re.M)


@dataclass
class Corner:
    """Files, supply and temperature of one bench run."""

    name: str
    workdir: Path
    header: Path
    netlist: Path
    vdd: float
    temp: float

    @classmethod
    def from_env(cls, env=None, bench="bench"):
        """Corner of the signoff environment, checked before anything runs."""
        env = os.environ if env is None else env
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not env.get(name)]
        if missing:
            raise MeasureError(f"{bench}: {', '.join(missing)} not set")
        header = Path(env["SIGNOFF_HEADER"]).resolve()
        netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
        for path in (header, netlist):
            if not path.is_file():
                raise MeasureError(f"{bench}: {path} does not exist")
        text = header.read_text()
        vdd = float(env["SIGNOFF_VDD"]) if env.get("SIGNOFF_VDD") else header_value(text, "vdd")
        temp = float(env["SIGNOFF_TEMP"]) if env.get("SIGNOFF_TEMP") else header_value(text, "temp")
        workdir = Path(env["SIGNOFF_DIR"]).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        return cls(env.get("SIGNOFF_CORNER") or "tt", workdir, header, netlist, vdd, temp)

    def has_cell(self, cell):
        """True when the corner's netlist defines the subcircuit cell."""
        text = self.netlist.read_text()
        return re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.I | re.M) is not None


# ngspice runs

def place_spiceinit(workdir, source=SPICEINIT):
    """Put the kit's .spiceinit into workdir whole, and leave an identical one alone.

    Several ngspice processes can start in one folder. Copying the file again
    for each of them truncated it while another was reading it, and that
    process ran without the kit's compiled models.
    """
    target = Path(workdir) / ".spiceinit"
    try:
        text = Path(source).read_bytes()
    except OSError as error:
        raise MeasureError(f"the kit's {source} cannot be read: {error.strerror}") from None
    try:
        if target.read_bytes() == text:
            return target
    except FileNotFoundError:
        pass
    temporary = target.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    temporary.write_bytes(text)
    os.replace(temporary, target)
    return target


def start_ngspice(deck, workdir, log_name):
    """Start one batch run in workdir and return the process and its open log."""
    place_spiceinit(workdir)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    log = open(Path(workdir) / log_name, "w")
    process = subprocess.Popen(["ngspice", "-b", str(Path(deck).resolve())], cwd=workdir, env=env, stdout=log,
                               stderr=subprocess.STDOUT, text=True)
    return process, log


def finish_ngspice(process, log):
    """Wait for a run that start_ngspice started and return its log text."""
    process.wait()
    log.close()
    text = Path(log.name).read_text(errors="replace")
    if process.returncode != 0:
        raise MeasureError(f"ngspice exited with {process.returncode}, see {log.name}")
    return text


def run_ngspice(deck, workdir, log_name="ngspice.log", slots=None):
    """Run one deck in batch mode, at most as many at once as slots allows, and return its log text."""
    with slots if slots is not None else contextlib.nullcontext():
        return finish_ngspice(*start_ngspice(deck, workdir, log_name))


def run_deck(text, workdir, name, suffix=".spice", slots=None):
    """Write a deck into workdir as name plus suffix, run it there into name.log and return the log text."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}{suffix}"
    deck.write_text(text)
    return run_ngspice(deck, workdir, f"{name}.log", slots)


def run_parallel(jobs, workdir, parallel, echo=print):
    """Run (deck, log) jobs in workdir, at most parallel at once, and return their CPU seconds."""
    before = cpu_seconds()
    waiting = list(jobs)
    running = []
    while waiting or running:
        while waiting and len(running) < parallel:
            deck, log_name = waiting.pop(0)
            running.append((deck,) + start_ngspice(deck, workdir, log_name))
        for entry in list(running):
            deck, process, log = entry
            if process.poll() is not None:
                log.close()
                running.remove(entry)
                echo(f"{Path(deck).name} ended with {process.returncode}")
        time.sleep(0.2)
    return cpu_seconds() - before


def cpu_seconds():
    """CPU seconds of every child process waited for so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Figures

def print_figure(name, value, digits=6, decimals=None):
    """One figure line that signoff reads, NAME = VALUE, to digits or with a fixed number of decimals."""
    if decimals is not None:
        text = f"{value:.{decimals}f}"
    elif isinstance(value, int):
        text = str(value)
    else:
        text = f"{value:.{digits}g}"
    print(f"{name} = {text}", flush=True)


def report_time(bench, started):
    """Print the bench's CPU and wall time, as figures and as a line for the CI log."""
    cpu = cpu_seconds()
    wall = time.monotonic() - started
    print(f"{bench}: {cpu / 60:.1f} CPU-minutes, {wall / 60:.1f} minutes wall", flush=True)
    print_figure("cpu_seconds", round(cpu))
    print_figure("wall_seconds", round(wall))
