import os
from pathlib import Path

import pytest

from vantage_notch import cmfbbench, sectionbench, sizing
from vantage_notch.cellbench import BenchError
from vantage_notch.cli import JOBS_LIMIT, main, parser
from vantage_notch.output import Outputs

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GOOD = (ROOT / "specs" / "notch1m.toml").read_text()


def test_wrong_kit_is_refused(tmp_path, capsys):
    assert main(["layout", "--kit", "nokit", "--out", str(tmp_path)]) == 2
    assert "kit 'nokit' is not supported" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_unknown_cell_is_refused(tmp_path, capsys):
    assert main(["netlists", "nocell", "--out", str(tmp_path)]) == 2
    assert "no generator for cell nocell" in capsys.readouterr().err


def test_layout_writes_gds(tmp_path):
    assert main(["layout", "pair_cc", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "pair_cc.gds").stat().st_size > 0


# WRITING THE OUTPUTS

def old_files(folder, names):
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        (folder / name).write_text(f"old {name}\n")


def snapshot(folder):
    return {path.name: path.read_bytes() if path.is_file() else "folder" for path in sorted(folder.iterdir())}


def test_a_folder_as_target_changes_no_file(tmp_path):
    old_files(tmp_path, ["a.spice", "c.spice"])
    (tmp_path / "b.spice").mkdir()
    before = snapshot(tmp_path)
    outputs = Outputs()
    for name in ("a.spice", "b.spice", "c.spice", "d.spice"):
        outputs.add(tmp_path / name, f"new {name}\n")
    with pytest.raises(OSError, match=f"cannot write {tmp_path / 'b.spice'}: it is a folder"):
        outputs.commit()
    assert snapshot(tmp_path) == before


def test_netlists_to_a_folder_target_change_no_file(tmp_path, capsys):
    assert main(["netlists", "--out", str(tmp_path)]) == 0
    (tmp_path / "gm_unit.spice").unlink()
    (tmp_path / "gm_unit.spice").mkdir()
    for path in tmp_path.glob("*.spice"):
        if path.is_file():
            path.write_text("old\n")
    before = snapshot(tmp_path)
    capsys.readouterr()
    assert main(["netlists", "--out", str(tmp_path)]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert error == [f"vantage-notch: cannot write {tmp_path / 'gm_unit.spice'}: it is a folder"]
    assert snapshot(tmp_path) == before


def failing_replace(monkeypatch, fails):
    """os.replace that fails on the first call for which fails(source, target, calls) holds."""
    real, calls, failed = os.replace, [], []

    def replace(source, target):
        calls.append((Path(source).name, Path(target).name))
        if not failed and fails(Path(source), Path(target), calls):
            failed.append(calls[-1])
            raise OSError(f"refused move of {Path(source).name}")
        real(source, target)

    monkeypatch.setattr(os, "replace", replace)
    return failed


@pytest.mark.parametrize("fails", [
    # the third new file into place, after two old files were moved aside and one file was new
    lambda source, target, calls: source.name.endswith(".new") and
    sum(name.endswith(".new") for name, _ in calls) == 3,
    # the old copy of the fourth file aside
    lambda source, target, calls: target.name.endswith(".old") and
    sum(name.endswith(".old") for _, name in calls) == 3,
], ids=["new file into place", "old file aside"])
def test_a_failed_move_puts_every_file_back(tmp_path, monkeypatch, fails):
    old_files(tmp_path, ["a.txt", "c.txt", "d.txt", "e.txt"])
    before = snapshot(tmp_path)
    outputs = Outputs()
    for name in ("a.txt", "b.txt", "c.txt", "d.txt", "e.txt"):
        outputs.add(tmp_path / name, f"new {name}\n")
    failed = failing_replace(monkeypatch, fails)
    with pytest.raises(OSError, match="refused move"):
        outputs.commit()
    assert failed
    assert snapshot(tmp_path) == before


def test_every_file_moves_when_nothing_fails(tmp_path):
    old_files(tmp_path, ["a.txt"])
    outputs = Outputs()
    outputs.add(tmp_path / "a.txt", "new a\n")
    outputs.add(tmp_path / "sub" / "b.gds", b"new b")
    assert outputs.commit() == [tmp_path / "a.txt", tmp_path / "sub" / "b.gds"]
    assert snapshot(tmp_path) == {"a.txt": b"new a\n", "sub": "folder"}
    assert snapshot(tmp_path / "sub") == {"b.gds": b"new b"}


@pytest.mark.parametrize("place", ["file", "below a file"])
def test_layout_into_no_folder_names_it(tmp_path, capsys, place):
    blocker = tmp_path / "somefile"
    blocker.write_text("kept\n")
    out = blocker if place == "file" else blocker / "sub"
    assert main(["layout", "pair_cc", "--out", str(out)]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert error == [f"vantage-notch: cannot write into {out}: {blocker} is a file, not a folder"]
    assert snapshot(tmp_path) == {"somefile": b"kept\n"}


# OPTIONS

def one_line_error(capsys, argv):
    with pytest.raises(SystemExit) as exit:
        main(argv)
    assert exit.value.code == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and error[0].startswith("vantage-notch: "), error
    return error[0]


JOBS_COMMANDS = [["size", "specs/notch1m.toml"], ["spread"], ["gmin"], ["noise"], ["cmfb"], ["dac5"], ["tables"]]


@pytest.mark.parametrize("command", JOBS_COMMANDS)
def test_jobs_are_bounded(capsys, command):
    assert parser().parse_args([*command, "--jobs", str(JOBS_LIMIT)]).jobs == JOBS_LIMIT
    assert parser().parse_args([*command, "--jobs", "1"]).jobs == 1
    message = one_line_error(capsys, [*command, "--jobs", str(JOBS_LIMIT + 1)])
    assert f"--jobs: must be at most {JOBS_LIMIT}, got {JOBS_LIMIT + 1}" in message
    assert "--jobs: must be at least 1, got 0" in one_line_error(capsys, [*command, "--jobs", "0"])


@pytest.mark.parametrize("command", JOBS_COMMANDS)
def test_jobs_default_to_the_processors_allowed(monkeypatch, command):
    assert parser().parse_args(command).jobs == min(len(os.sched_getaffinity(0)), JOBS_LIMIT)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(5)))
    assert parser().parse_args(command).jobs == 5
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(JOBS_LIMIT + 1)))
    assert parser().parse_args(command).jobs == JOBS_LIMIT


@pytest.mark.parametrize("value", ["-1", "nan", "inf", "1e9", "0", "1.000001", "two"])
def test_mirror_tolerance_past_its_range_fails(capsys, value):
    assert "--tolerance" in one_line_error(capsys, ["mirror", "gm_unit", "--tolerance", value])


@pytest.mark.parametrize("value", ["1", "1e-9", "0.02"])
def test_mirror_tolerance_inside_its_range_passes(value):
    assert parser().parse_args(["mirror", "gm_unit", "--tolerance", value]).tolerance == float(value)


def test_mirror_takes_no_kit(capsys):
    assert "--kit" in one_line_error(capsys, ["mirror", "gm_unit", "--kit", "sky130"])


def test_mirror_runs_with_a_tolerance_of_one(capsys):
    assert main(["mirror", "mirror_past", "--extracted", str(CASES), "--tolerance", "1"]) == 0
    assert "MISS" not in capsys.readouterr().out


# CORNERS

KNOWN = "known: tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot"


@pytest.mark.parametrize("command", ["cmfb", "noise", "dac5"])
def test_corners_need_a_name(capsys, command):
    assert "--corners: expected at least one argument" in one_line_error(capsys, [command, "--corners"])


@pytest.mark.parametrize("command", ["cmfb", "noise", "dac5"])
@pytest.mark.parametrize("names, message", [
    (["tt", "tt"], "vantage-notch: --corners names tt more than once"),
    (["tt", "ss_hot", "tt", "ss_hot"], "vantage-notch: --corners names tt, ss_hot more than once"),
    (["tt", "nocorner"], f"vantage-notch: no corner nocorner; {KNOWN}"),
])
def test_wrong_corners_are_refused(tmp_path, capsys, command, names, message):
    assert main([command, "--corners", *names, "--work", str(tmp_path)]) == 2
    assert capsys.readouterr().err.strip().splitlines() == [message]
    assert not list(tmp_path.iterdir())


def test_an_unknown_noise_corner_is_blamed_on_gm_in(tmp_path, capsys):
    path = tmp_path / "notch1m.toml"
    path.write_text(GOOD.replace('noise_corner = "ss_hot"', 'noise_corner = "nocorner"'))
    assert main(["gmin", "--spec", str(path), "--work", str(tmp_path / "work")]) == 2
    assert capsys.readouterr().err.strip().splitlines() == [
        f"vantage-notch: {path}: [gm_in] noise_corner 'nocorner' is not a corner of the specification; {KNOWN}"]


# PROGRESS

def test_cmfb_notes_each_corner(tmp_path, monkeypatch, capsys):
    ran = []

    def bench(design, sizes, corner, folder):
        ran.append((corner.name, Path(folder).name))
        return corner.name

    monkeypatch.setattr(cmfbbench, "run_loops", bench)
    monkeypatch.setattr(sizing, "cmfb_figures", lambda results: [f"figures of {', '.join(results)}"])
    monkeypatch.setattr(cmfbbench, "misses", lambda results, targets: [])
    assert main(["cmfb", "--corners", "tt", "ff_hot", "--jobs", "1", "--work", str(tmp_path)]) == 0
    assert ran == [("tt", "tt"), ("ff_hot", "ff_hot")]
    done = capsys.readouterr()
    assert "figures of tt, ff_hot" in done.out
    lines = done.err.splitlines()
    assert lines[0] == "cmfb loops at 2 corners: tt, ff_hot"
    assert [line.split(" in ")[0] for line in lines[1:]] == [
        "cmfb loops at tt: started", "cmfb loops at tt: done", "cmfb loops at ff_hot: started",
        "cmfb loops at ff_hot: done"]


def test_noise_notes_each_corner_and_the_budget_corners(tmp_path, monkeypatch, capsys):
    ran = []
    monkeypatch.setattr(sectionbench, "run", lambda design, sizes, corner, folder: ran.append(corner.name))
    monkeypatch.setattr(sectionbench, "budget_report", lambda results, design: ["budget"])
    monkeypatch.setattr(sectionbench, "checks", lambda results, design: [])
    assert main(["noise", "--corners", "ff_cold", "--jobs", "1", "--work", str(tmp_path)]) == 0
    assert ran == ["ff_cold", "tt", "ss_hot"]
    lines = capsys.readouterr().err.splitlines()
    assert lines[0] == "section noise at 3 corners: ff_cold, tt, ss_hot"
    for name in ran:
        assert f"section noise at {name}: started" in lines
        assert any(line.startswith(f"section noise at {name}: done in ") for line in lines)


def test_a_failing_corner_ends_in_one_line(tmp_path, monkeypatch, capsys):
    def bench(design, sizes, corner, folder):
        raise BenchError(f"{folder}: no operating point")

    monkeypatch.setattr(cmfbbench, "run_loops", bench)
    assert main(["cmfb", "--corners", "tt", "--work", str(tmp_path)]) == 2
    lines = capsys.readouterr().err.splitlines()
    assert lines[-1] == f"vantage-notch: {tmp_path / 'notch1m' / 'tt'}: no operating point"
    assert "cmfb loops at tt: started" in lines
