from vantage_notch.cli import main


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
