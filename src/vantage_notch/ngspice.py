import re
import shutil
import subprocess
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

# lines of ngspice's output that void a run
ERROR_PATTERNS = [
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"is not available or has zero length", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"unknown (subckt|model|parameter)", re.IGNORECASE),
]
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
TIME_LIMIT_S = 1800   # a hung simulator, not a slow one
# read by ngspice from the run folder before the deck; the kit's models need hsa
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


# set on Ctrl-C; every running ngspice is then killed and no new one starts
STOP = threading.Event()


class SimulationError(RuntimeError):
    pass


class Interrupted(SimulationError):
    pass


@dataclass
class Run:
    folder: Path
    log: str

    def raw(self, name):
        path = self.folder / name
        if not path.exists():
            raise SimulationError(f"ngspice wrote no {name} in {self.folder}")
        return RawRead(str(path), verbose=False)

    def printed(self, name):
        """Every number printed as 'name = number' in the log, in order; a value that is no number fails."""
        found = []
        for match in re.finditer(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", self.log, re.MULTILINE | re.IGNORECASE):
            if not NUMBER.fullmatch(match.group(1)):
                raise SimulationError(f"{self.folder}: {name} = {match.group(1)} is not a number")
            found.append(float(match.group(1)))
        return found

    def values(self, name):
        """The one number printed as 'name = number' in the log."""
        found = self.printed(name)
        if len(found) != 1:
            raise SimulationError(f"ngspice printed {len(found)} values of '{name}' in {self.folder}, not one")
        return found[0]


def run(deck, folder, name="deck.sp"):
    """Run a deck in batch mode in its own folder, and fail on any error it reports."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "num_threads=1" not in deck:
        raise SimulationError("a deck must set num_threads=1 in its control block")
    (folder / name).write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    if STOP.is_set():
        raise Interrupted("interrupted")
    # a session of its own keeps Ctrl-C from the terminal away from ngspice, which is stopped here instead
    process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True, start_new_session=True)
    started = time.monotonic()
    while True:
        try:
            stdout, stderr = process.communicate(timeout=0.2)
            break
        except subprocess.TimeoutExpired:
            if STOP.is_set() or time.monotonic() - started > TIME_LIMIT_S:
                process.kill()
                process.communicate()
                if STOP.is_set():
                    raise Interrupted("interrupted") from None
                raise SimulationError(f"ngspice did not finish {folder / name}") from None
    done = subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    bad = [line for line in log.splitlines() if any(p.search(line) for p in ERROR_PATTERNS)]
    if done.returncode != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit {done.returncode}"
        raise SimulationError(f"ngspice failed on {folder / name}: {detail}")
    return Run(folder, log)


def trace(raw, name):
    """A vector of a raw file as a numpy array."""
    names = [n.lower() for n in raw.get_trace_names()]
    if name.lower() not in names:
        raise SimulationError(f"no vector {name} in the raw file; it holds {', '.join(names)}")
    return np.asarray(raw.get_trace(raw.get_trace_names()[names.index(name.lower())]).get_wave())
