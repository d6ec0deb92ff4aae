import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from vantage_notch import benchdeck, biquad, corners, design, gminbench, ngspice, sizing
from vantage_notch.bias import SEGMENT_L, read_bias_size
from vantage_notch.biquad import BOLTZMANN
from vantage_notch.benchdeck import BenchError
from vantage_notch.cli import SPEC as SPEC_PATH, main, pick_cells
from vantage_notch.gm_in import GM_IN_PORTS, GmInSize, gm_in_devices, gm_in_lines, gm_in_spice, read_gm_in_size

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "cells" / "notch1m_sizes.toml"
SPEC = (ROOT / "specs" / "notch1m.toml").read_text()
CHOSEN = design.read(ROOT / "specs" / "notch1m.toml")
SECTION = biquad.solve(CHOSEN.targets)
SIZE = read_gm_in_size(SIZES)
NAN = float("nan")


# NETLIST

def test_every_device_and_node_of_the_schematic():
    devices, groups = gm_in_devices(SIZE)
    found = {device.name: device for device in devices}
    body = {"isolated": ("sa", "sb"), "substrate": ("vss", "vss")}[SIZE.pair_well]
    assert found["M1"].nodes == ("outn", "inp", "sa", body[0]) and found["M2"].nodes == ("outp", "inn", "sb", body[1])
    resistors = [device for device in devices if "res_xhigh_po" in device.model]
    assert all(device.params["w"] == 0.69 and device.params["l"] <= SEGMENT_L for device in resistors)
    for side, source, output in (("A", "sa", "outn"), ("B", "sb", "outp")):
        degeneration = [device for device in resistors if device.name.startswith(f"RS{side}")]
        assert degeneration[0].nodes[0] == source and degeneration[-1].nodes[1] == "tail"
        load = [device for device in resistors if device.name.startswith(f"RP{'N' if side == 'A' else 'P'}")]
        assert load[0].nodes[0] == "vdd" and load[-1].nodes[1] == output
    tail = [device for device in devices if groups[device.name] == "tail"]
    assert len(tail) == SIZE.tail_branches * SIZE.tail_stack
    assert all(device.nodes[1] == "vbn" and device.params == {"w": SIZE.tail_w, "l": SIZE.tail_l} for device in tail)
    assert sum(device.nodes[0] == "tail" for device in tail) == SIZE.tail_branches
    assert sum(device.nodes[2] == "vss" for device in tail) == SIZE.tail_branches
    text = gm_in_spice(SIZE, "a test")
    assert f"\n.subckt gm_in {' '.join(GM_IN_PORTS)}\n" in text and text.endswith(".ends gm_in\n")


@pytest.mark.parametrize("well, bodies", [("isolated", ("sa", "sb")), ("substrate", ("vss", "vss"))])
def test_the_pair_body_follows_its_well(well, bodies):
    devices, _ = gm_in_devices(dataclasses.replace(SIZE, pair_well=well))
    found = {device.name: device.nodes[3] for device in devices if "fet" in device.model}
    assert (found["M1"], found["M2"]) == bodies
    assert all(body == "vss" for name, body in found.items() if name not in ("M1", "M2"))


def test_a_long_resistor_is_split_into_equal_bodies():
    devices, _ = gm_in_devices(dataclasses.replace(SIZE, load_l=120.02))
    bodies = [device for device in devices if device.name.startswith("RPP")]
    assert [device.params["l"] for device in bodies] == [40.0067] * 3
    assert [device.nodes for device in bodies] == [("vdd", "rpp_1", "vss"), ("rpp_1", "rpp_2", "vss"),
                                                    ("rpp_2", "outp", "vss")]


def test_sizes_round_trip(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("\n".join(gm_in_lines(SIZE)) + "\n")
    assert read_gm_in_size(path) == SIZE
    path.write_text(path.read_text().replace("tail_stack", "tail_depth"))
    with pytest.raises(ValueError, match="wrong keys"):
        read_gm_in_size(path)
    with pytest.raises(ValueError, match="cannot read"):
        read_gm_in_size(tmp_path / "none.toml")


@pytest.mark.parametrize("key, value, message", [
    ("tail_stack", 0, "whole number of at least 1"),
    ("tail_branches", 2.0, "whole number of at least 1"),
    ("tail_branches", 27, "cannot be lettered"),
    ("pair_w", 0.41, "at least 0.42 um"),
    ("load_l", -1.0, "must be positive"),
    ("resistor_w", NAN, "must be positive"),
    ("pair_well", "deep", "pair_well must be one of isolated, substrate"),
])
def test_bad_sizes_are_refused(key, value, message):
    with pytest.raises(ValueError, match=message):
        dataclasses.replace(SIZE, **{key: value}).check()


def test_gm_in_has_a_schematic_and_no_layout(tmp_path, capsys):
    sizes = ROOT / "cells" / "notch1m_sizes.toml"
    assert "gm_in" in [cell.name for cell in pick_cells(None, sizes, SPEC_PATH)]
    assert "gm_in" not in [cell.name for cell in pick_cells(None, sizes, SPEC_PATH, drawn=True)]
    assert main(["layout", "gm_in", "--out", str(tmp_path)]) == 2
    assert "gm_in has a schematic only" in capsys.readouterr().err
    assert main(["netlists", "gm_in", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "gm_in.spice").read_text() == (ROOT / "cells" / "gm_in.spice").read_text()


# SPECIFICATION

def spec_with(key, value):
    text, count = re.subn(rf"^{key} = [^#\n]*?([ \t]*(#.*)?)$", rf"{key} = {value}\1", SPEC, flags=re.M)
    assert count == 1
    return text


@pytest.mark.parametrize("key, value, message", [
    ("pair_choices", "[[16.0, 8.0], [18.0, 8.0], [20.0, 8.0], [22.0, 8.0]]", "one to 3 positive [gm/ID, L] pairs"),
    ("pair_choices", "[16.0, 8.0]", "one to 3 positive [gm/ID, L] pairs"),
    ("pair_choices", "[[16.0, 0.0]]", "one to 3 positive [gm/ID, L] pairs"),
    ("degeneration_l_um", "[40.0, 5.0]", "degeneration_l_um must be [least, greatest]"),
    ("tail_share", "1.0", "tail_share must lie between 0 and 1"),
    ("thd_limit_dbc", "0.0", "thd_limit_dbc must be negative"),
    ("noise_limit_nv2", "'low'", "noise_limit_nv2 must be a number"),
    ("tail_stack", "0", "tail_stack must be a whole number of at least 1"),
    ("pair_well", "'deep'", "pair_well must be one of isolated, substrate"),
])
def test_bad_gm_in_choices_are_refused(tmp_path, key, value, message):
    path = tmp_path / "notch1m.toml"
    path.write_text(spec_with(key, value))
    with pytest.raises(design.SpecError, match=re.escape(message)):
        design.read(path)


# RESISTOR LENGTH

LAW = (200.0, 3000.0)


@pytest.mark.parametrize("resistance, length", [
    (173780.0, round((173780 - 200) / 3000, 2)),
    (3000 * SEGMENT_L + 200, SEGMENT_L),
    (3000 * SEGMENT_L + 230, round((3000 * SEGMENT_L + 230 - 400) / 3000, 2)),   # just past one body
])
def test_resistor_length_counts_the_heads_of_each_body(resistance, length):
    assert sizing.resistor_length(resistance, LAW) == pytest.approx(length)


def test_a_resistance_below_the_heads_fails():
    with pytest.raises(sizing.SizingError, match="cannot reach"):
        sizing.resistor_length(150.0, LAW)


def test_line_through_two_lengths():
    assert sizing.line_through((20.0, 50.0), (60200.0, 150200.0)) == pytest.approx(LAW)


@pytest.mark.parametrize("values", [(60200.0, 60200.0), (150200.0, 60200.0), (NAN, 150200.0), (0.0, 150200.0),
                                    (None, 150200.0), ("60k", 150200.0)])
def test_a_garbled_resistor_law_fails(values):
    with pytest.raises(sizing.SizingError):
        sizing.line_through((20.0, 50.0), values)


def test_i0_puts_the_output_at_its_common_mode():
    current = sizing.gm_in_current(CHOSEN, SECTION)
    assert CHOSEN.supply - current * SECTION.r_p == pytest.approx(CHOSEN.operating.output_cm)
    assert current == pytest.approx(2.014e-6, rel=1e-3)


# NOISE BY DEVICE

GROUPS = {"m1": "pair", "m2": "pair", "rsa": "degeneration", "rpp": "load", "mta1": "tail"}
PARTS = {
    "onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8": 3e-8,
    "onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8.id": 2e-8,
    "onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8.1overf": math.sqrt(5e-16),
    "onoise.m.x1.xm2.msky130_fd_pr__nfet_01v8": 3e-8,
    "onoise_r.x1.rrestore_body_xrsa": 4e-8,
    "onoise_r.x1.rrestore_body_xrsa_thermal": 4e-8,
    "onoise_r.x1.xrsa.rend1": 1e-9,
    "onoise_r.x1.rrestore_body_xrpp": 5e-8,
    "onoise.m.x1.xmta1.msky130_fd_pr__nfet_01v8": 1e-12,
    "onoise_r.xbias.rrestore_body_xrs1": 2e-12,
    "onoise_r.xbias.rrestore_body_xrs1_1": 2e-12,
}
TOTAL = math.sqrt(2 * 9e-16 + 16e-16 + 1e-18 + 25e-16 + 1e-24 + 8e-24)


def test_noise_of_each_group_counts_every_device_once():
    found = gminbench.noise_groups(PARTS, TOTAL, GROUPS)
    assert found["pair"] == pytest.approx(18e-16)
    assert found["degeneration"] == pytest.approx(16e-16 + 1e-18)
    assert found["load"] == pytest.approx(25e-16)
    assert found["tail"] == pytest.approx(1e-24)
    # the bias cell's RS1 and RS1_1 are two resistors, not a resistor and its part
    assert found["bias"] == pytest.approx(8e-24)


@pytest.mark.parametrize("change, total, message", [
    ({"onoise.m.x1.xm9.msky130_fd_pr__nfet_01v8": 1e-9}, TOTAL, "belongs to no device"),
    ({"onoise_r.vin": 1e-9}, TOTAL, "belongs to no device"),
    ({"onoise_r.x1.rrestore_body_xrpp": NAN}, TOTAL, "not a noise density"),
    ({"onoise_r.x1.rrestore_body_xrpp": -5e-8}, TOTAL, "not a noise density"),
    ({}, TOTAL * 1.01, "adds up to"),
    ({}, 0.0, "total output noise"),
    ({}, None, "total output noise"),
])
def test_garbled_noise_fails(change, total, message):
    with pytest.raises(BenchError, match=message):
        gminbench.noise_groups({**PARTS, **change}, total, GROUPS)


def test_no_noise_parts_fail():
    with pytest.raises(BenchError, match="no device parts"):
        gminbench.noise_groups({}, TOTAL, GROUPS)


RAW = """Title: * a bench
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_r3\tvoltage-density
\t2\tonoise_spectrum\tvoltage-density
Values:
 0\t1.000000000000000e+05
\t1.628548611794932e-09
\t2.303115533784269e-09
"""


def test_one_point_of_a_text_raw_file(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    assert benchdeck.one_point(path) == {"frequency": 1e5, "onoise_r3": 1.628548611794932e-09,
                                         "onoise_spectrum": 2.303115533784269e-09}


@pytest.mark.parametrize("old, new", [
    ("Flags: real", "Flags: complex"),
    ("No. Points: 1", "No. Points: 2"),
    ("No. Variables: 3", "No. Variables: 4"),
    ("\t2.303115533784269e-09\n", ""),
    ("2.303115533784269e-09", "fast"),
    ("Values:\n", ""),
    ("Variables:\n", "Names:\n"),
])
def test_a_garbled_raw_file_fails(tmp_path, old, new):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace(old, new))
    with pytest.raises(BenchError):
        benchdeck.one_point(path)


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        benchdeck.one_point(tmp_path / "noise.raw")
    (tmp_path / "noise.raw").write_text(RAW.replace("onoise_spectrum", "inoise_spectrum"))
    with pytest.raises(BenchError, match="no onoise_spectrum"):
        gminbench.read_noise(tmp_path / "noise.raw", GROUPS)


# TARGETS

def result(corner, gm0=5.7545e-6, pair=2000e-18, tail=0.0, margins=(0.2, 0.2), thd=-80.0):
    devices = {"M1": {"vds": 0.7, "vdsat": 0.1}, "M2": {"vds": 0.7, "vdsat": 0.1}}
    names = tuple(f"MT{chr(ord('A') + index)}1" for index in range(len(margins)))
    for name, margin in zip(names, margins):
        devices[name] = {"vds": 0.3, "vdsat": 0.3 - margin}
    noise = {"load": 6000e-18, "pair": pair, "degeneration": 4000e-18, "tail": tail, "bias": 0.0}
    return gminbench.GmInResult(corner, gm0, 4e-6, {}, devices, names, 1.45, 1.0, noise, 1e-14, thd)


def judged(**changes):
    results = {"tt": result("tt"), "ss_hot": result("ss_hot")}
    for corner, values in changes.items():
        results[corner] = result(corner, **values)
    return gminbench.verdicts(results, CHOSEN.gm_in, 5.7545e-6)


def test_every_target_just_inside():
    found = judged(tt={"gm0": 5.7545e-6 * 1.0199}, ss_hot={"pair": 2650e-18, "tail": 349.9e-18,
                                                          "margins": (0.1001, 0.2), "thd": -55.01})
    assert [name for name, verdict in found.items() if not verdict.met] == []
    assert found["noise"].figure == pytest.approx(6999.9)
    assert found["tail_margin"].where == "MTA1 at ss_hot"


def test_every_target_just_past():
    found = judged(tt={"gm0": 5.7545e-6 * 0.9799}, ss_hot={"pair": 2649.3e-18, "tail": 351e-18,
                                                          "margins": (0.0999, 0.2), "thd": -54.99})
    assert [name for name, verdict in found.items() if verdict.met] == []


@pytest.mark.parametrize("order", [("tt", "ss_hot", "ff_hot"), ("ff_hot", "ss_hot", "tt")])
def test_worst_margin_and_thd_in_both_orders(order):
    made = {"tt": result("tt", margins=(0.25, 0.21), thd=-83.0), "ss_hot": result("ss_hot", margins=(0.19, 0.18)),
            "ff_hot": result("ff_hot", margins=(0.3, 0.32), thd=-77.5)}
    results = {corner: made[corner] for corner in order}
    assert gminbench.worst_tail_margin(results) == (pytest.approx(0.18), "MTB1 at ss_hot")
    assert gminbench.worst_thd(results) == (-77.5, "ff_hot")


@pytest.mark.parametrize("changes, message", [
    ({"tt": {"gm0": NAN}}, "Gm0 at tt"),
    ({"ss_hot": {"thd": None}}, "THD at ss_hot"),
    ({"ss_hot": {"margins": (0.2, NAN)}}, "MTB1 at ss_hot"),
    ({"ss_hot": {"pair": -1e-14}}, "the noise at ss_hot"),
    ({"ss_hot": {"margins": ()}}, "no tail device"),
])
def test_garbled_figures_fail(changes, message):
    with pytest.raises(BenchError, match=message):
        judged(**changes)


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_a_missing_corner_fails(corner):
    results = {"tt": result("tt"), "ss_hot": result("ss_hot")}
    del results[corner]
    with pytest.raises(BenchError, match=f"no result at {corner}"):
        gminbench.verdicts(results, CHOSEN.gm_in, 5.7545e-6)


# THE BENCH'S OUTPUT

def bench_log(skip=(), garble=()):
    values = {"cm_error": 2e-6, "supply": 4.1e-6, "gm0": 5.75e-6, "gain": 0.997, "v(xbias.ocm)": 1.45}
    values.update({vector: 0.5 for vector in gminbench.cell_nodes(SIZE).values()})
    for name in ("M1", "M2", *gminbench.tail_drain_ends(SIZE)):
        values.update({gminbench.device_vector(name, quantity): 1e-6 for quantity in gminbench.QUANTITIES})
    lines = [f"{name} = {'fast' if name in garble else value}" for name, value in values.items() if name not in skip]
    return "\n".join(lines) + "\n"


def bench_raw():
    names = ["frequency", "onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8", "onoise_r.x1.rrestore_body_xrpp",
             "onoise_spectrum"]
    values = [1e5, 3e-8, 4e-8, 5e-8]
    lines = ["Title: * a bench", "Flags: real", f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[0]:.15e}"] + [f"\t{value:.15e}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def write_wave(path):
    time = np.arange(12 * 250) / (250 * 100e3)
    signal = np.sin(2 * np.pi * 100e3 * time) + 1e-3 * np.sin(2 * np.pi * 300e3 * time)
    np.savetxt(path, np.column_stack([time, signal]), header="time vdiff", comments="")


@pytest.fixture
def fake_bench(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    for name in ("gm_in", "bias"):
        (tmp_path / "cells" / f"{name}.spice").write_text((ROOT / "cells" / f"{name}.spice").read_text())

    def use(log, raw=True, wave=True):
        def run(deck, folder, name="deck.sp"):
            if raw:
                (Path(folder) / "noise.raw").write_text(bench_raw())
            if wave:
                write_wave(Path(folder) / "thd.txt")
            return ngspice.Run(Path(folder), log)
        monkeypatch.setattr(ngspice, "run", run)
        return gminbench.run(SIZE, read_bias_size(SIZES), corners.by_name("tt"), tmp_path / "tt",
                             tmp_path / "cells", CHOSEN)
    return use


def test_the_bench_reads_every_figure(fake_bench):
    found = fake_bench(bench_log())
    assert found.gm0 == 5.75e-6 and found.gain == 0.997 and found.replica == 1.45
    assert found.thd_dbc == pytest.approx(-60.0, abs=0.01)
    assert found.noise["pair"] == pytest.approx(9e-16) and found.noise["load"] == pytest.approx(16e-16)
    assert found.noise_total == pytest.approx(25e-16)


@pytest.mark.parametrize("log, raw, wave, error", [
    (bench_log(skip=("gm0",)), True, True, ngspice.SimulationError),
    (bench_log(skip=("v(x1.tail)",)), True, True, ngspice.SimulationError),
    (bench_log(garble=("gain",)), True, True, ngspice.SimulationError),
    (bench_log().replace("cm_error = 2e-06", "cm_error = 0.0011"), True, True, BenchError),
    (bench_log().replace("gm0 = 5.75e-06", "gm0 = -5.75e-06"), True, True, BenchError),
    (bench_log().replace("gain = 0.997", "gain = 0"), True, True, BenchError),
    (bench_log(), False, True, BenchError),
    (bench_log(), True, False, BenchError),
])
def test_missing_or_garbled_bench_output_fails(fake_bench, log, raw, wave, error):
    with pytest.raises(error):
        fake_bench(log, raw, wave)


# ON THE SIMULATOR, AT TT

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return gminbench.run(SIZE, read_bias_size(SIZES), corners.by_name("tt"), tmp_path_factory.mktemp("tt"),
                         ROOT / "cells", CHOSEN)


def test_gm0_against_a_hand_calculation(typical):
    pair = typical.devices["M1"]
    gm, gmb, current = pair["gm"], pair["gmbs"], pair["id"]
    degeneration = (typical.nodes["sa"] - typical.nodes["tail"]) / current
    # on the substrate the source moves the body too, so R_S counts n = 1 + gmb/gm times: 1/Gm0 = n R_S + 1/gm;
    # in a p-well on its source n is 1, and the other well's n must miss by far
    substrate = 1 + gmb / gm
    n, other = (1.0, substrate) if SIZE.pair_well == "isolated" else (substrate, 1.0)
    hand = 1 / (n * degeneration + 1 / gm)
    assert typical.gm0 == pytest.approx(hand, rel=0.03)
    assert abs(1 / (other * degeneration + 1 / gm) / typical.gm0 - 1) > 0.1
    assert abs(1 / (2 * degeneration + 1 / gm) / typical.gm0 - 1) > 0.3
    assert abs(hand / 2 / typical.gm0 - 1) > 0.3
    assert typical.gm0 == pytest.approx(SECTION.gm0, rel=CHOSEN.gm_in.tune_tolerance)


def test_load_noise_against_two_resistors(typical):
    load = (CHOSEN.supply - typical.nodes["outn"]) / typical.devices["M1"]["id"]
    hand = 2 * 4 * BOLTZMANN * corners.by_name("tt").kelvin * load
    assert load == pytest.approx(SECTION.r_p, rel=0.01)
    assert typical.noise["load"] == pytest.approx(hand, rel=0.03)
    assert abs(typical.noise["load"] / (hand / 2) - 1) > 0.5


def test_the_typical_corner_holds_its_targets(typical):
    assert typical.thd_dbc <= CHOSEN.gm_in.thd_limit
    assert min(typical.tail_margins().values()) >= CHOSEN.gm_in.min_margin
    assert typical.tail_noise <= CHOSEN.gm_in.tail_share * typical.gm0_noise
    assert typical.output_cm - typical.replica == pytest.approx(0, abs=0.01)
    assert 20 * math.log10(typical.gain) == pytest.approx(CHOSEN.targets.dc_gain_db, abs=0.2)


def test_gm_over_id_of_a_device():
    assert sizing.gm_over_id({"gm": 44e-6, "id": 2e-6}) == pytest.approx(22.0)
    assert sizing.gm_over_id({"gm": 10e-6, "id": -1e-6}) == pytest.approx(10.0)
    with pytest.raises(sizing.SizingError, match="undefined"):
        sizing.gm_over_id({"gm": 1e-6, "id": 0.0})


def test_pair_runs_at_its_sized_gm_over_id(typical):
    # the tables chose the pair's width for this gm/ID at tt, so the simulation must land near it
    chosen = {gm_id for gm_id, _ in CHOSEN.gm_in.pair_choices}
    assert min(abs(sizing.gm_over_id(typical.devices["M1"]) / gm_id - 1) for gm_id in chosen) < 0.05
