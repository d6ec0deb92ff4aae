from pathlib import Path

import gdstk
import pytest

from vantage_notch.cli import main
from vantage_notch.layout.layers import layer


def shapes(cell, name):
    number, datatype = layer(name)
    return [p for p in cell.polygons if (p.layer, p.datatype) == (number, datatype)]


def overlap(cell, first, second):
    return gdstk.boolean(shapes(cell, first), shapes(cell, second), "and")


def covered(cell, name, x, y):
    return any(p.contain((x, y)) for p in gdstk.boolean(shapes(cell, name), [], "or"))


@pytest.fixture
def helpers():
    class Helpers:
        pass
    h = Helpers()
    h.shapes = shapes
    h.overlap = overlap
    h.covered = covered
    return h


def sizing_run(section, bench, corner):
    """The folder of a bench run that `make netlists` left for the sizing report; a missing run fails the test."""
    folder = Path(__file__).resolve().parents[1] / "build" / "size" / section / bench / corner
    if not (folder / "ngspice.log").exists():
        pytest.fail(f"no run in {folder}: run make netlists first")
    return folder


def refused(argv, capsys, folder, *words):
    """The command ends in one line on stderr with exit 2, and leaves no run folder."""
    assert main(argv) == 2
    err = capsys.readouterr().err
    assert len(err.strip().splitlines()) == 1, err
    for word in words:
        assert word in err
    assert not Path(folder).exists()
    return err
