import pytest

from vantage_notch import ngspice

GOOD = """* divider
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
set num_threads=1
op
print v(b)
.endc
.end
"""


def test_a_good_deck_runs(tmp_path):
    run = ngspice.run(GOOD, tmp_path)
    assert run.values("v(b)") == pytest.approx(0.5)


def test_an_unknown_value_fails(tmp_path):
    run = ngspice.run(GOOD, tmp_path)
    with pytest.raises(ngspice.SimulationError, match="printed 0 values of 'v\\(c\\)'"):
        run.values("v(c)")


def test_an_error_in_the_deck_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        ngspice.run(GOOD.replace("R2 b 0 1k", "X2 b 0 nosuchcell"), tmp_path)


def test_a_missing_vector_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(GOOD.replace("print v(b)", "print v(zz)"), tmp_path)


def test_a_missing_raw_file_fails(tmp_path):
    run = ngspice.run(GOOD, tmp_path)
    with pytest.raises(ngspice.SimulationError, match="wrote no ac.raw"):
        run.raw("ac.raw")


def test_a_deck_without_one_thread_is_refused(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="num_threads=1"):
        ngspice.run(GOOD.replace("set num_threads=1\n", ""), tmp_path)


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="not on PATH"):
        ngspice.run(GOOD, tmp_path)


def test_a_value_that_is_no_number_fails(tmp_path):
    run = ngspice.run(GOOD, tmp_path)
    run.log += "\nv(b) = nan\n"
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        run.printed("v(b)")


def test_a_value_printed_twice_is_not_one_value(tmp_path):
    run = ngspice.run(GOOD.replace("print v(b)", "print v(b)\nprint v(b)"), tmp_path)
    assert run.printed("v(b)") == pytest.approx([0.5, 0.5])
    with pytest.raises(ngspice.SimulationError, match="2 values"):
        run.values("v(b)")
