from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from vantage_notch import corners, gmid, ngspice
from vantage_notch.cli import main
from vantage_notch.corners import Corner, header

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "tables"
TT = Corner("tt", "tt", 1.8, 27.0)


def operating_point(folder, device, l, vds, vsb, vgs=None, current=None):
    """I_D, gm, gds and V_GS (magnitudes) of one device at W = 5 um, set by V_GS or by its drain current."""
    sign = 1 if device == "nfet_01v8" else -1
    model = f"@m.x1.msky130_fd_pr__{device}"
    lines = [f"* one {device} at tt", header(TT).rstrip(),
             f"vd d 0 {sign * vds:g}",
             f"vb b 0 {-sign * vsb:g}",
             f"x1 d g 0 b sky130_fd_pr__{device} w=5 l={l:g}"]
    if current is None:
        lines.append(f"vg g 0 {sign * vgs:g}")
    else:
        # the gate settles where the drain current equals ig
        lines += [f"ig 0 g {sign * current:.9g}", "fd 0 g vd 1", f".nodeset v(g)={sign * vgs:g}"]
    lines += [".control", "set num_threads=1", "op",
              f"let id = abs({model}[id])", f"let gm = {model}[gm]", f"let gds = {model}[gds]",
              "let vgs = abs(v(g))", "print id gm gds vgs", ".endc", ".end"]
    done = ngspice.run("\n".join(lines) + "\n", folder)
    return {name: done.values(name) for name in ("id", "gm", "gds", "vgs")}


# AGAINST THE SIMULATOR

@pytest.mark.parametrize("device", gmid.DEVICES)
def test_a_table_point_is_the_operating_point(tmp_path, device):
    table = gmid.load(device, "tt", TABLES)
    i, j, k, m = (list(np.round(axis, 6)).index(value)
                  for axis, value in ((table.lengths, 1), (table.vsb, 0.2), (table.vds, 0.6), (table.vgs, 0.9)))
    found = operating_point(tmp_path, device, l=1, vds=0.6, vsb=0.2, vgs=0.9)
    for name, column in (("id", "id_a"), ("gm", "gm_s"), ("gds", "gds_s")):
        assert table.data[column][i, j, k, m] == pytest.approx(found[name], rel=0.01)


@pytest.mark.parametrize("device, gm_id, l, vds, vsb", [
    ("nfet_01v8", 12, 1.5, 0.5, 0.3),
    ("pfet_01v8", 10, 3, 0.45, 0.1),
])
def test_a_lookup_between_grid_points_holds(tmp_path, device, gm_id, l, vds, vsb):
    point = gmid.load(device, "tt", TABLES).lookup(gm_id, l, vds, vsb)
    found = operating_point(tmp_path, device, l, vds, vsb, vgs=point.vgs, current=point.id_per_w * 5)
    assert found["id"] == pytest.approx(point.id_per_w * 5, rel=0.01)
    assert found["gm"] / found["id"] == pytest.approx(gm_id, rel=0.03)
    assert found["gm"] / found["gds"] == pytest.approx(point.gm_gds, rel=0.05)
    assert found["vgs"] == pytest.approx(point.vgs, abs=0.005)


def test_the_weak_and_strong_inversion_ends():
    low, high = gmid.load("nfet_01v8", "tt", TABLES).gm_id_range(1, 0.6, 0)
    assert 25 < high < 32
    assert low < 5


# RANGE

@pytest.mark.parametrize("change, message", [
    ({"l": 9}, r"L = 9 um is outside table nfet_01v8_tt \(0.5 to 8 um\)"),
    ({"l": 0.4}, r"L = 0.4 um is outside"),
    ({"vsb": 0.9}, r"V_SB = 0.9 V is outside table nfet_01v8_tt \(0 to 0.8 V\)"),
    ({"vsb": -0.1}, r"V_SB = -0.1 V is outside"),
    ({"vds": 1.9}, r"V_DS = 1.9 V is outside table nfet_01v8_tt \(0.05 to 1.8 V\)"),
    ({"vds": 0.01}, r"V_DS = 0.01 V is outside"),
    ({"gm_id": 40}, r"gm/ID = 40 /V is outside table nfet_01v8_tt at L = 1 um, V_DS = 0.6 V, V_SB = 0 V \("),
    ({"gm_id": 0.5}, r"gm/ID = 0.5 /V is outside"),
])
def test_a_point_outside_the_table_is_refused(change, message):
    bias = {"gm_id": 15, "l": 1, "vds": 0.6, "vsb": 0} | change
    with pytest.raises(gmid.OutOfRange, match=message):
        gmid.load("nfet_01v8", "tt", TABLES).lookup(**bias)


def test_a_point_just_inside_the_edges_is_found():
    table = gmid.load("nfet_01v8", "tt", TABLES)
    for l, vds, vsb in ((8, 1.8, 0.8), (7.99, 1.79, 0.79), (0.5, 0.05, 0), (0.51, 0.06, 0.01)):
        low, high = table.gm_id_range(l, vds, vsb)
        for gm_id in (low + 0.01, high - 0.01):
            assert table.lookup(gm_id, l, vds, vsb).id_per_w > 0


# FILES

def test_every_table_is_there():
    for corner in corners.read(ROOT / "signoff" / "notch1m.limits.toml"):
        for device in gmid.DEVICES:
            lines = gmid.table_path(device, corner.name, TABLES).read_text().splitlines()
            assert lines[0] == gmid.FIRST_LINE
            assert tuple(lines[1].split()) == gmid.COLUMNS


def test_a_missing_table_is_named(tmp_path):
    with pytest.raises(gmid.TableError, match=f"no gm/ID table {tmp_path / 'nfet_01v8_tt.txt'}"):
        gmid.load("nfet_01v8", "tt", tmp_path)


def garbled(tmp_path, change):
    lines = gmid.table_path("nfet_01v8", "tt", TABLES).read_text().splitlines()
    path = tmp_path / "nfet_01v8_tt.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_a_field_that_is_not_a_number_is_refused(tmp_path):
    def change(lines):
        lines[100] = lines[100].replace(lines[100].split()[6], "fast", 1)
        return lines
    with pytest.raises(gmid.TableError, match=r"nfet_01v8_tt.txt:101: a field is not a number"):
        gmid.read(garbled(tmp_path, change))


def test_a_missing_column_is_refused(tmp_path):
    def change(lines):
        return lines[:1] + [" ".join(line.split()[:-1]) for line in lines[1:]]
    with pytest.raises(gmid.TableError, match="missing column cgg_f"):
        gmid.read(garbled(tmp_path, change))


def test_a_missing_row_is_refused(tmp_path):
    with pytest.raises(gmid.TableError, match="full grid"):
        gmid.read(garbled(tmp_path, lambda lines: lines[:-1]))


# PICKS

def test_the_common_range_takes_the_highest_low_and_the_lowest_high():
    first = SimpleNamespace(range=(2.0, 30.0))
    second = SimpleNamespace(range=(3.0, 25.0))
    third = SimpleNamespace(range=(2.5, 28.0))
    for curves in ([first, second], [second, first], [first, third], [third, first]):
        assert gmid.common_range(curves) == (max(c.range[0] for c in curves), min(c.range[1] for c in curves))
    assert gmid.common_range([first, second]) == (3.0, 25.0)
    crossed = SimpleNamespace(range=(3.0, 30.0)), SimpleNamespace(range=(2.0, 25.0))
    assert gmid.common_range(crossed) == gmid.common_range(crossed[::-1]) == (3.0, 25.0)


def curve(gm_id):
    gm_id = np.array(gm_id, dtype=float)
    vgs = np.linspace(0, 0.1 * (len(gm_id) - 1), len(gm_id))
    log_id = np.concatenate([[0], np.cumsum(0.05 * (gm_id[1:] + gm_id[:-1]))])
    return gmid.Curve(vgs, log_id - 20, gm_id, log_id - 25, np.full_like(vgs, 0.2), np.full_like(vgs, 1e-14))


def test_a_curve_ranges_from_its_peak_to_its_lowest_point():
    assert curve([20, 30, 25, 10, 5, 6]).range == (5, 30)
    assert curve([30, 20, 25, 10, 4, 5]).range == (4, 30)


def test_a_shoulder_gives_the_lowest_gate_voltage():
    # 17.2 /V is met three times: after 18, after 17 and after 17.5
    shoulder = curve([30, 25, 18, 17, 17.5, 12, 5])
    vgs = shoulder.solve(17.2)
    assert 0.2 < vgs < 0.3
    assert shoulder.slope(vgs) == pytest.approx(17.2)
    falling = curve([30, 25, 18, 12, 5])
    assert 0.2 < falling.solve(17.2) < 0.3


def test_a_grid_value_takes_one_neighbour():
    table = gmid.load("nfet_01v8", "tt", TABLES)
    assert table.bracket("L", "um", table.lengths, 2, log=True) == [(2, 1.0)]
    assert table.bracket("L", "um", table.lengths, 8, log=True) == [(4, 1.0)]
    middle = table.bracket("L", "um", table.lengths, 2 ** 0.5, log=True)
    assert [index for index, _ in middle] == [1, 2]
    assert [weight for _, weight in middle] == pytest.approx([0.5, 0.5])


# COMMAND

def test_a_wrong_kit_is_refused(tmp_path, capsys):
    assert main(["tables", "--kit", "nokit", "--out", str(tmp_path / "out")]) == 2
    assert "kit 'nokit' is not supported" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_no_jobs_is_refused(tmp_path, capsys):
    with pytest.raises(SystemExit) as exit:
        main(["tables", "--jobs", "0", "--out", str(tmp_path / "out")])
    assert exit.value.code == 2
    assert "--jobs: must be at least 1, got 0" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
