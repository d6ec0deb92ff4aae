import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "notch1m.toml"
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def tracked_copy(folder):
    """The files git tracks, as they stand in the working tree, copied into a folder."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in filter(None, listed.decode().split("\0")):
        source = ROOT / name
        if source.is_file():
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    return folder


def dry_run(patch, folder):
    return subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=folder,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    if shutil.which("patch") is None or shutil.which("git") is None:
        pytest.fail("patch and git are needed to try the planted faults")
    return tracked_copy(tmp_path_factory.mktemp("tree"))


def test_there_are_patches():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_applies_to_the_tree(patch, tree):
    done = dry_run(patch, tree)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_says_it_is_a_test_bug(patch):
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()


def test_every_fault_entry_names_a_patch_here():
    entries = tomllib.loads(CONFIG.read_text())["fault"]
    named = {ROOT / entry["patch"] for entry in entries}
    assert named == set(PATCHES)


def test_a_stale_patch_fails_the_dry_run(tmp_path):
    (tmp_path / "a.txt").write_text("first\nsecond\nthird\n")
    stale = tmp_path / "stale.patch"
    stale.write_text("--- a/a.txt\n+++ b/a.txt\n@@ -1,3 +1,3 @@\n first\n-moved away\n+changed\n third\n")
    assert dry_run(stale, tmp_path).returncode != 0


def test_a_missing_file_fails_the_dry_run(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text("--- a/gone.txt\n+++ b/gone.txt\n@@ -1 +1 @@\n-old\n+new\n")
    assert dry_run(stale, tmp_path).returncode != 0
