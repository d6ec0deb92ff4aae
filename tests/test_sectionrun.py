import math
from pathlib import Path

import numpy as np
import pytest

from vantage_notch import design, sectionrun, trim
from vantage_notch.benchdeck import NODESETS, BenchError, Committed, committed
from vantage_notch.section import PORTS, array, arrays

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "section"
SPEC = ROOT / "specs" / "notch1m.toml"
SIZES = ROOT / "cells" / "notch1m_sizes.toml"


def cells_of(*names):
    """The subcircuits of the given netlists, as the bench reads them."""
    found = {}
    for name in names:
        found.update(sectionrun.subcircuits(Path(name).read_text()))
    return found


def schematic():
    return cells_of(ROOT / "cells" / "biquad1m.spice", ROOT / "cells" / "cmfb_x.spice",
                    ROOT / "cells" / "cmfb_y.spice")


# THE NETLIST AT HAND (R24)

def test_the_schematic_keeps_its_hierarchy_in_nodesets_and_probes():
    cells = schematic()
    assert sectionrun.net_name(cells, "xp") == "xdut.xp"
    assert sectionrun.net_name(cells, "xcx.cm") == "xdut.xcx.cm"
    assert sectionrun.net_name(cells, "xcy.cm") == "xdut.xcy.cm"
    assert sectionrun.net_name(cells, "vctrl2") == "xdut.vctrl2"


def test_a_flat_netlist_with_renamed_inner_nets_gets_them_with_underscores():
    cells = cells_of(CASES / "flat.spice")
    assert [sectionrun.net_name(cells, net) for net, _ in NODESETS] == [
        "xdut.xp", "xdut.xn", "xdut.yp", "xdut.yn", "xdut.vbpx", "xdut.vbpy", "xdut.xcx_cm", "xdut.xcy_cm", "xdut.vbn", "xdut.xbias_rg1", "xdut.xbias_rg2", "xdut.vctrl1", "xdut.vctrl2", "xdut.xcx_sa", "xdut.xcx_sb", "xdut.xcy_sa", "xdut.xcy_sb",
        "xdut.vgate1", "xdut.vgate2"]


def test_a_nodeset_on_a_net_that_the_netlist_lacks_fails():
    cells = cells_of(CASES / "missing.spice")
    assert sectionrun.net_name(cells, "xcx.cm") == "xdut.xcx_cm"
    with pytest.raises(BenchError, match="no net xcy.cm"):
        sectionrun.net_name(cells, "xcy.cm")
    with pytest.raises(BenchError, match="no net vmid9"):
        sectionrun.net_name(cells, "vmid9")


def test_a_netlist_without_the_section_or_never_closed_fails():
    with pytest.raises(BenchError, match="no subcircuit biquad1m"):
        sectionrun.net_name(cells_of(ROOT / "cells" / "cmfb_x.spice"), "xp")
    with pytest.raises(BenchError, match="never closed"):
        cells_of(CASES / "garbled.spice")


def test_ngspice_warnings_that_void_a_figure_fail_the_run():
    sectionrun.check_log("Note: Dynamic gmin stepping completed\n")
    with pytest.raises(BenchError, match="lacks"):
        sectionrun.check_log("Warning : Nodeset on non-existent node - xdut.xcy.cm, ignored\n")
    with pytest.raises(BenchError, match="transient fallback"):
        sectionrun.check_log("Note: Transient op started\n")


# THE SCHEMATIC

def test_the_schematic_has_the_plans_ports_and_no_ideal_element():
    text = (ROOT / "cells" / "biquad1m.spice").read_text()
    cell = sectionrun.subcircuits(text)["biquad1m"]
    assert cell.ports == PORTS
    for line in sectionrun.statements(text):
        if not line.startswith("."):
            assert line[0] == "x", line


def test_c_f_has_its_bottom_plate_on_the_output_and_c_l_two_anti_parallel_halves():
    lines = {line.split()[0]: line.split() for line in sectionrun.statements(
        (ROOT / "cells" / "biquad1m.spice").read_text()) if line.startswith("xc")}
    assert lines["xcfp"][1:3] == ["xp", "outp"] and lines["xcfn"][1:3] == ["xn", "outn"]
    assert lines["xcla"][1:3] == ["yp", "yn"] and lines["xclb"][1:3] == ["yn", "yp"]


def test_the_arrays_land_within_one_percent_of_c_f_and_c_l():
    c_f, c_l = arrays(design.read(SPEC))
    assert c_f.side == c_l.side
    assert abs(c_f.error) < 0.01 and abs(c_l.error) < 0.01
    # 19 units of 8.25 um hold 19 x 2 fF/um2 x 8.4 um x 8.4 um = 2.681 pF
    assert c_f.units == 19 and math.isclose(c_f.capacitance, 19 * 2e-15 * 8.4 ** 2)


def test_a_capacitance_under_half_a_unit_fails():
    assert array(0.51 * 2e-15 * 10.15 ** 2, 10.0).units == 1
    with pytest.raises(ValueError, match="less than half"):
        array(0.49 * 2e-15 * 10.15 ** 2, 10.0)


# THE SIZES FILE

def test_the_sizes_file_gives_every_corner_where_x_y_and_the_load_gates_sit():
    for corner in ("tt", "ss_cold", "ff_hot"):
        values = committed(SIZES, corner)
        assert 1.2 < values.nodes["x_v"] < 1.3 and 1.2 < values.nodes["y_v"] < 1.3
        assert 0.1 < values.nodes["vbpx_v"] < 1.0 and values.tail > 1e-6


def test_a_sizes_file_without_the_core_or_with_a_bad_value_fails(tmp_path):
    text = SIZES.read_text()
    missing = tmp_path / "missing.toml"
    missing.write_text(text.replace("[core_operating.tt]", "[core_elsewhere.tt]"))
    with pytest.raises(BenchError, match="no operating values"):
        committed(missing, "tt")
    bad = tmp_path / "bad.toml"
    start = text.index("[core_operating.tt]")
    line = text.index("vbpx_v", start)
    bad.write_text(text[:line] + "vbpx_v = -0.4\n" + text[text.index("\n", line) + 1:])
    with pytest.raises(BenchError, match="vbpx_v at tt"):
        committed(bad, "tt")
    with pytest.raises(BenchError, match="cannot read"):
        committed(tmp_path / "none.toml", "tt")


# THE OPERATING POINT CHECK

def point():
    return Committed({"x_v": 1.245, "y_v": 1.247, "vbpx_v": 0.41, "vbpy_v": 0.41, "vbn_v": 0.87,
                                 "rg1_v": 1.24, "rg2_v": 1.19, "vctrl1_v": 1.4, "vctrl2_v": 1.35,
                      "x_sources_v": 0.6, "y_sources_v": 0.6, "vgate1_v": 1.35, "vgate2_v": 1.3}, 2.5e-6, 3.9e-6)


def test_the_zero_current_state_fails_and_the_designs_supply_passes():
    nodes = {"xp": 1.245, "xn": 1.245, "yp": 1.247, "yn": 1.247}
    least = 0.5 * (6 * 2.5e-6 + 3.9e-6)
    sectionrun.check_point(least * 1.001, nodes, point())
    with pytest.raises(BenchError, match="zero-current"):
        sectionrun.check_point(least * 0.999, nodes, point())


def test_x_or_y_just_past_the_band_fails_either_way():
    for pair, centre in (("x", 1.245), ("y", 1.247)):
        for sign in (1, -1):
            inside = {"xp": 1.245, "xn": 1.245, "yp": 1.247, "yn": 1.247}
            inside[f"{pair}p"] = inside[f"{pair}n"] = centre + sign * 0.0499
            sectionrun.check_point(25e-6, inside, point())
            past = dict(inside)
            past[f"{pair}p"] = past[f"{pair}n"] = centre + sign * 0.0501
            with pytest.raises(BenchError, match=f"common mode of {pair.upper()}"):
                sectionrun.check_point(25e-6, past, point())


# THE CHOICE FILE AND THE NOISE GROUPS

def test_the_choice_file_is_one_real_point_that_the_bench_reads_back(tmp_path):
    path = tmp_path / "chosen.raw"
    path.write_text(sectionrun.raw_scalar("chosen", 13.0))
    from vantage_notch.benchdeck import one_point
    assert one_point(path) == {"index": 0.0, "chosen": 13.0}


def test_the_choice_follows_the_search_of_vantage_notch_trim(tmp_path):
    notches = [900e3 * 1.01 ** code for code in range(trim.CODES)]
    for code, notch in enumerate(notches):
        frequency = notch * np.linspace(0.96, 1.04, trim.FINE_POINTS)
        magnitude = np.abs(np.log(frequency / notch)) + 1e-3
        np.savetxt(tmp_path / f"fine{code}.txt", np.column_stack([frequency, magnitude]), header="frequency h",
                   comments="")
    frequency = np.logspace(math.log10(300e3), math.log10(3e6), trim.COARSE_POINTS)
    np.savetxt(tmp_path / "coarse0.txt", np.column_stack([frequency, np.abs(np.log(frequency / 900e3)) + 1e-3]),
               header="frequency h", comments="")
    found = sectionrun.choose(tmp_path, 1e6)
    assert found.code == trim.search_sweep([notch.frequency for notch in trim.read_sweep(tmp_path)], 1e6).code
    assert (tmp_path / "chosen.raw").exists()
    (tmp_path / "fine7.txt").write_text("frequency h\n1 2 3\n")
    with pytest.raises(BenchError):
        sectionrun.choose(tmp_path, 1e6)


def test_noise_vectors_group_by_the_instance_they_sit_in():
    assert sectionrun.instance_of("onoise.xdut.x2.xpair.xa1.msky130_fd_pr__nfet_01v8") == "x2"
    assert sectionrun.instance_of("onoise_xdut.xbias.rrestore_body_xrs1") == "xbias"
    assert sectionrun.instance_of("onoise_r17") == "devices"
    parts = sectionrun.noise_by_instance({"onoise.xdut.x2.m1": 2.0, "onoise.xdut.x2.m1.id": 1.0,
                                          "onoise.xdut.x0.m1": 1.0})
    assert parts == {"x2": 4.0, "x0": 1.0}


# HAND CHECKS

def finished(depth_fit, least, bode_first=1.0):
    """A result whose depth comes from a fitted vertex and whose window's least point is given."""
    bode = np.array([[10.0, bode_first, 0.0], [1e6, 0.01, -90.0]])
    steps = trim.sweep_steps([900e3 * 1.01 ** code for code in range(trim.CODES)])
    return sectionrun.Result(13, 1e6, None, [], steps, 25e-6, {}, bode, depth_fit, least, 110e-9, {}, -70.0, {})


def test_the_fitted_depth_may_only_undercut_the_windows_least_point_and_by_at_most_3_db():
    least = 0.01
    for below_db in (0.0, 2.99):
        fitted, read = sectionrun.depth_check(finished(least * 10 ** (-below_db / 20), least))
        assert read == pytest.approx(40.0) and fitted == pytest.approx(40.0 + below_db)
    for below_db in (3.01, -0.01, -6.02):
        with pytest.raises(BenchError, match="from the fit"):
            sectionrun.depth_check(finished(least * 10 ** (-below_db / 20), least))


def test_the_supply_estimate_sums_the_cells_at_tt():
    # at tt: 6 x 2.5014 uA of tails, 3.871 uA of the bias cell, 2 x (1.8 - 1.4454) V / 173.78 kOhm of
    # R_P, and 2.286 uA of both loops, 25.25 uA in all
    values = Committed({}, 2.501398e-6, 3.871002e-6)
    total = sectionrun.supply_estimate(values, 1.8, 1.4454, 173.78e3, 2.286e-6)
    assert total == pytest.approx(15.008e-6 + 3.871e-6 + 4.081e-6 + 2.286e-6, rel=1e-3)


def test_the_notch_estimate_is_the_gyrators_resonance():
    # 25 uS against 2.7 pF and 5.8642 pF, the plan's values, give its 1 MHz
    assert sectionrun.notch_estimate(25e-6, 25e-6, 2.6997e-12, 5.8642e-12) == pytest.approx(1e6, rel=2e-3)
    with pytest.raises(BenchError, match="C_L"):
        sectionrun.notch_estimate(25e-6, 25e-6, 2.6997e-12, 0.0)
