import hashlib
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from vantage_notch.cli import default_jobs, parser

ROOT = Path(__file__).resolve().parents[1]
COPIED = ("src", "specs", "cells", "doc", "tables", "benches", "signoff")
GOOD = (ROOT / "specs" / "notch1m.toml").read_text()
INTERRUPTED = "vantage-notch: interrupted; no output was written"


@pytest.fixture
def scratch(tmp_path):
    """A copy of the project to run the tool in; the copy's own parent is watched too."""
    project = tmp_path / "project"
    for name in COPIED:
        shutil.copytree(ROOT / name, project / name, ignore=shutil.ignore_patterns("__pycache__"))
    return project


def snapshot(folder):
    """Hash of every file under a folder, build/ left out."""
    found = {}
    for path in sorted(Path(folder).rglob("*")):
        if path.is_file() and "build" not in path.relative_to(folder).parts and "__pycache__" not in path.parts:
            found[str(path.relative_to(folder))] = hashlib.sha256(path.read_bytes()).hexdigest()
    return found


def tool(project, *args, env=None):
    environment = dict(os.environ, PYTHONPATH=str(project / "src"), **(env or {}))
    return subprocess.run([sys.executable, "-m", "vantage_notch", *args], cwd=project, env=environment,
                          capture_output=True, text=True, timeout=600)


def spec(project, text, name="case.toml"):
    path = project / "specs" / name
    path.write_text(text)
    return f"specs/{name}"


def fails_cleanly(done, message):
    assert done.returncode == 2, done.stderr
    assert message in done.stderr
    assert "Traceback" not in done.stderr
    assert done.stderr.strip().splitlines()[-1].startswith("vantage-notch: ")


def test_no_kit_changes_no_file(scratch):
    before = snapshot(scratch.parent)
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = subprocess.run([sys.executable, "-m", "vantage_notch", "size", "specs/notch1m.toml"], cwd=scratch,
                          env=dict(environment, PYTHONPATH=str(scratch / "src")), capture_output=True, text=True,
                          timeout=600)
    fails_cleanly(done, "PDK_ROOT is not set")
    assert snapshot(scratch.parent) == before


def test_no_ngspice_changes_no_file(scratch, tmp_path):
    before = snapshot(scratch.parent)
    empty = tmp_path / "bin"
    empty.mkdir()
    done = tool(scratch, "size", "specs/notch1m.toml", env={"PATH": str(empty)})
    fails_cleanly(done, "ngspice is not on PATH")
    assert snapshot(scratch.parent) == before


@pytest.mark.parametrize("value", ["0", "-1", "two"])
def test_no_jobs_changes_no_file(scratch, value):
    before = snapshot(scratch.parent)
    done = tool(scratch, "size", "specs/notch1m.toml", "--jobs", value)
    assert done.returncode == 2
    assert "--jobs" in done.stderr and "Traceback" not in done.stderr
    assert snapshot(scratch.parent) == before


def test_escaping_name_writes_nothing_anywhere(scratch):
    path = spec(scratch, GOOD.replace('name = "notch1m"', 'name = "../../escaped"'))
    before = snapshot(scratch.parent)
    done = tool(scratch, "size", path)
    fails_cleanly(done, "must be a plain identifier")
    assert snapshot(scratch.parent) == before


@pytest.mark.parametrize("old, new, message", [
    ("notch_hz = 1.0e6", "notch_hz = 1.0\ncutoff_hz = 0.4", "outside what the kit's MiM can build"),
    ("notch_hz = 1.0e6", "notch_hz = 1.0e10\ncutoff_hz = 4.0e9", "outside what the kit's MiM can build"),
    ("cutoff_hz = 400.0e3", "cutoff_hz = 1.0e3", "outside what the kit's res_xhigh_po can build"),
    ("dc_gain_db = 0.0", "dc_gain_db = 1000", "dc_gain_db of 1000 dB is outside"),
    ("dc_gain_db = 0.0", "dc_gain_db = 1e6", "dc_gain_db of 1e+06 dB is outside"),
    ("supply_v = 1.8", "supply_v = 3.3", "supply_v of 3.3 V is not one the core devices take"),
])
def test_absurd_targets_change_no_file(scratch, old, new, message):
    text = GOOD.replace(old, new)
    if "cutoff_hz = 0.4" in new or "cutoff_hz = 4.0e9" in new:
        text = text.replace("cutoff_hz = 400.0e3         # where abs(H)^2 is half its DC value\n", "")
    path = spec(scratch, text)
    before = snapshot(scratch.parent)
    done = tool(scratch, "size", path)
    fails_cleanly(done, message)
    assert snapshot(scratch.parent) == before


def test_another_section_leaves_this_one_alone(scratch):
    text = GOOD.replace('name = "notch1m"', 'name = "notch2m"').replace("notch_hz = 1.0e6", "notch_hz = 2.0e6")
    path = spec(scratch, text.replace("cutoff_hz = 400.0e3", "cutoff_hz = 800.0e3"))
    before = snapshot(scratch)
    done = tool(scratch, "size", path, "--section-only")
    assert done.returncode == 0, done.stderr
    after = snapshot(scratch)
    changed = {name for name in set(before) | set(after) if before.get(name) != after.get(name)}
    assert changed == {"cells/notch2m_ideal.spice"}
    assert "abs(H) at 3 f_z (6000 kHz)" in done.stdout


def test_unreachable_unit_gm_changes_no_file(scratch):
    path = spec(scratch, GOOD.replace("unit_gm_siemens = 25.0e-6", "unit_gm_siemens = 200.0e-6"))
    before = snapshot(scratch.parent)
    done = tool(scratch, "size", path)
    fails_cleanly(done, "not 200.00 uS within 2%")
    assert "attempt 1 of 8" in done.stderr
    assert "M9 and M10 at 20 um" in done.stderr
    assert snapshot(scratch.parent) == before


def test_ctrl_c_changes_no_file(scratch):
    before = snapshot(scratch.parent)
    process = subprocess.Popen([sys.executable, "-m", "vantage_notch", "size", "specs/notch1m.toml"], cwd=scratch,
                               env=dict(os.environ, PYTHONPATH=str(scratch / "src")), stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True)
    # wait for the first simulation to finish, so that ngspice runs when the interrupt comes
    seen = []
    for line in process.stderr:
        seen.append(line)
        if "M9 and M10 at" in line:
            break
    process.send_signal(signal.SIGINT)
    started = time.monotonic()
    _, rest = process.communicate(timeout=120)
    assert time.monotonic() - started < 30
    assert process.returncode == 130, "".join(seen) + rest
    assert rest.strip().splitlines()[-1] == INTERRUPTED
    assert "Traceback" not in rest
    assert snapshot(scratch.parent) == before


# OPTIONS

def test_every_option_has_help_and_shows_its_default():
    top = parser()
    commands = next(action for action in top._actions if action.dest == "command")
    for name, command in commands.choices.items():
        for action in command._actions:
            if action.dest == "help":
                continue
            assert action.help, f"{name} {action.dest} has no help"
        text = command.format_help()
        if "--jobs" in text:
            assert f"(default: {default_jobs()})" in text, name
        if name != "mirror":
            assert "(default: sky130)" in text, name


# CTRL-C WHILE LOADING

# runs the tool as python -m does, and sends it Ctrl-C from numpy's first import of its own modules, which
# gdstk's loading makes; caught around the import, that interrupt ends in gdstk's ImportError and a traceback
INTERRUPTED_IN_NUMPY = """
import builtins, os, runpy, signal, sys
real = builtins.__import__
sent = []
def importing(name, globals=None, *args, **kwargs):
    if not sent and str((globals or {}).get("__name__", "")).startswith("numpy"):
        sent.append(name)
        os.kill(os.getpid(), signal.SIGINT)
    return real(name, globals, *args, **kwargs)
builtins.__import__ = importing
sys.argv = ["vantage_notch", *sys.argv[1:]]
runpy.run_module("vantage_notch", run_name="__main__", alter_sys=True)
"""


def test_ctrl_c_while_numpy_loads_ends_in_one_line(tmp_path):
    done = subprocess.run([sys.executable, "-c", INTERRUPTED_IN_NUMPY, "netlists", "--out", str(tmp_path / "out")],
                          cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT / "src")), capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 130, done.stderr
    assert done.stderr.strip().splitlines() == [INTERRUPTED]
    assert not list(tmp_path.iterdir())


def test_ctrl_c_soon_after_start_ends_in_one_line(tmp_path):
    """Loading the packages takes over a second, so interrupts in the first second land among the imports."""
    endings = []
    for delay in (0.1, 0.5, 0.9):
        process = subprocess.Popen([sys.executable, "-m", "vantage_notch", "netlists", "--out", str(tmp_path / "out")],
                                   cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT / "src")),
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        time.sleep(delay)
        process.send_signal(signal.SIGINT)
        _, error = process.communicate(timeout=120)
        assert "Traceback" not in error
        # an interrupt before Python has set up its own handler ends the process silently
        assert (process.returncode, error.strip().splitlines()) in ((130, [INTERRUPTED]), (-signal.SIGINT, [])), \
            (delay, process.returncode, error)
        endings.append(process.returncode)
    assert 130 in endings
    assert not (tmp_path / "out").exists()
