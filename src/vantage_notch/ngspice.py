import re
import shutil
import subprocess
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
TIME_LIMIT_S = 1800   # a hung simulator, not a slow one
# read by ngspice from the run folder before the deck; the kit's models need hsa
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SimulationError(RuntimeError):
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

    def values(self, name):
        """Figures printed as 'name = number' in the log."""
        found = {}
        for match in re.finditer(r"^\s*([A-Za-z_][\w.()\[\]@#,:]*)\s*=\s*([-+0-9.eE]+)\s*$", self.log, re.MULTILINE):
            found[match.group(1).lower()] = float(match.group(2))
        if name.lower() not in found:
            raise SimulationError(f"ngspice printed no value '{name}' in {self.folder}")
        return found[name.lower()]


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
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                              timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice did not finish {folder / name}") from None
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
