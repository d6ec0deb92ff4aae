import math
import re
from pathlib import Path

import pytest

from vantage_notch import corners, ngspice, restore

CASES = Path(__file__).parent / "cases"

# lone R_P at tt, heads included; the length follows from the kit's equations below
NOMINAL = 173.78e3
WIDTH = 0.35
SHEET = 2000.0                                        # sw_sky130_fd_pr__res_xhigh_po_rs at tt
BODY_WIDTH = WIDTH - 0.056 - 0.0672 * (0.69 - WIDTH)  # sw_polycd is 0 at tt
HEADS = 2 * 188.2 / (BODY_WIDTH + 1.41)
LENGTH = (NOMINAL - HEADS) * BODY_WIDTH / SHEET + 0.0592
TC2 = 2.7e-6
TNOM = 25.0
BOLTZMANN = 1.380649e-23
CURRENT = 1e-6


def body_tc1(sheet):
    return -1.47e-3 - 5e-7 * sheet


def scaled(value, temp, sheet=SHEET):
    delta = temp - TNOM
    return value * (1 + body_tc1(sheet) * delta + TC2 * delta ** 2)


def thermal(ohms, temp):
    return math.sqrt(4 * BOLTZMANN * (temp + 273.15) * ohms)


def lone():
    return (f"Itest 0 top dc {CURRENT:g} ac 1\n"
            f"X1 top 0 0 sky130_fd_pr__res_xhigh_po w={WIDTH} l={LENGTH:.6f}\n")


def deck(corner, netlist, analyses):
    return (f"* res_xhigh_po restoration\n{corners.header(corner)}{netlist}\n"
            f".control\nset num_threads=1\n{analyses}\n.endc\n.end\n")


def label(node, temp):
    return f"ohms_{node}_{'p' if temp >= 0 else 'm'}{abs(temp)}"


def measure(run, node, temp):
    return run.values(label(node, temp))


def sweep(nodes, temps):
    """Control lines that print the resistance at each node at each temperature."""
    lines = []
    for temp in temps:
        lines += [f"option temp={temp}", "op"]
        for node in nodes:
            lines += [f"let {label(node, temp)} = v({node})/{CURRENT:g}", f"print {label(node, temp)}"]
    return "\n".join(lines)


def noise(node, source):
    return f"option temp=27\nnoise v({node}) {source} dec 1 10k 10k\nprint onoise_spectrum"


def db(ratio):
    return 20 * math.log10(ratio)


# SIMULATION

def test_restored_resistor_has_thermal_noise_and_tc(tmp_path):
    netlist = restore.restore(lone())
    run = ngspice.run(deck(corners.by_name("tt"), netlist, sweep(["top"], [27, -40, 125]) + "\n"
                           + noise("top", "Itest")), tmp_path)
    room = measure(run, "top", 27)
    spectrum = run.values("onoise_spectrum")
    print(f"restored: {room:.1f} Ohm at 27 C, noise {spectrum * 1e9:.2f} nV/rtHz "
          f"against 4kTR {thermal(room, 27) * 1e9:.2f}")
    assert abs(db(spectrum / thermal(room, 27))) < 0.5
    assert room == pytest.approx(scaled(NOMINAL, 27), rel=0.01)
    for temp in (-40, 125):
        print(f"restored: {measure(run, 'top', temp):.1f} Ohm at {temp} C, "
              f"hand {scaled(NOMINAL, temp):.1f}")
        assert measure(run, "top", temp) == pytest.approx(scaled(NOMINAL, temp), rel=0.01)


def test_kit_resistor_alone_is_flat_and_quiet(tmp_path):
    run = ngspice.run(deck(corners.by_name("tt"), lone(), sweep(["top"], [27, -40, 125]) + "\n"
                           + noise("top", "Itest")), tmp_path)
    values = [measure(run, "top", temp) for temp in (-40, 27, 125)]
    spectrum = run.values("onoise_spectrum")
    print(f"kit alone: {' '.join(f'{value:.1f}' for value in values)} Ohm at -40, 27, 125 C, "
          f"noise {spectrum * 1e9:.2f} nV/rtHz against 4kTR {thermal(values[1], 27) * 1e9:.2f}")
    assert values[1] == pytest.approx(NOMINAL, rel=0.001)
    assert max(values) / min(values) - 1 < 0.005
    assert db(spectrum / thermal(values[1], 27)) < -20


def test_restoration_follows_the_resistor_corner(tmp_path):
    high = 2300.0
    corner = corners.Corner("tt_res_high", "tt", 1.8, 27, res="high", cap="high")
    netlist = restore.restore(lone())
    run = ngspice.run(deck(corner, netlist, sweep(["top"], [25, 125])), tmp_path)
    typical = measure(run, "top", 25)
    print(f"res high: {typical:.1f} Ohm at 25 C, {measure(run, 'top', 125):.1f} at 125 C")
    assert typical == pytest.approx(NOMINAL * high / SHEET, rel=0.01)
    assert measure(run, "top", 125) == pytest.approx(scaled(typical, 125, high), rel=0.01)


def test_subcircuit_and_multiplier_simulate(tmp_path):
    length = 23.5892
    value = 2 * 188.2 / (BODY_WIDTH + 1.41) + SHEET * (length - 0.0592) / BODY_WIDTH
    sources = "\n".join(f"I{node} 0 {node} dc {CURRENT:g}" for node in ("outp", "outn", "both"))
    netlist = restore.restore((CASES / "restore_hierarchy.spice").read_text()) + sources + "\n"
    run = ngspice.run(deck(corners.by_name("tt"), netlist, sweep(["outp", "outn", "both"], [-40, 125])),
                      tmp_path)
    # r1 of X1 and X2 sits at the output, so the kit's substrate coefficient moves them by about 1e-4
    for temp in (-40, 125):
        assert measure(run, "outp", temp) == pytest.approx(scaled(value, temp), rel=0.01)
        assert measure(run, "outn", temp) == pytest.approx(measure(run, "outp", temp), rel=1e-5)
        assert measure(run, "both", temp) == pytest.approx(measure(run, "outp", temp) / 2, rel=1e-3)


# PARSING

def block_after(lines, name):
    start = next(index for index, line in enumerate(lines) if line.startswith(f"Rrestore_head_{name} "))
    return lines[start:start + 4]


def test_flat_netlist_with_renumbered_instances():
    text = (CASES / "restore_flat.spice").read_text()
    lines = restore.restore(text).splitlines()
    ours = [line for line in lines if line.startswith(("Rrestore_", "Rcancel_", ".model xhigh_restore"))]
    assert [line for line in lines if line not in ours] == text.splitlines()
    assert len(ours) == 3 * 4 + 2

    # the block of X7 follows its last continuation line
    start = lines.index("+ l=4.2") + 1
    assert lines[start:start + 4] == block_after(lines, "X7")
    head, body, cancel_head, cancel_body = lines[start:start + 4]
    assert head.split()[1:4] == ["tap1", "restore_X7", "xhigh_restore_head"]
    assert body.split()[1:4] == ["restore_X7", "tap2", "xhigh_restore_body"]
    assert cancel_head.split()[1:4] == ["tap1", "cancel_X7", "xhigh_restore_head"]
    assert cancel_body.split()[1:3] == ["cancel_X7", "tap2"] and "xhigh_restore" not in cancel_body
    assert cancel_head.endswith("noisy=0") and cancel_body.endswith("noisy=0")
    assert "(4.2-0.0592)" in body and "(0.35-0.056+2*sw_polycd)" in body
    assert "sw_sky130_fd_pr__res_xhigh_po_rs" in body and "sw_poly_head_res" in head
    assert lines[-2:] == [
        ".model xhigh_restore_body r tc1={-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2=2.7e-6 tnom=25",
        ".model xhigh_restore_head r tc1=-4.3e-4 tc2=-1.3e-5 tnom=25"]
    assert not any("X3" in line for line in ours)


def test_instance_inside_a_subcircuit():
    lines = restore.restore((CASES / "restore_hierarchy.spice").read_text()).splitlines()
    ends = lines.index(".ends loads")
    assert lines[ends - 2].startswith(".model xhigh_restore_body")
    assert lines[ends - 1].startswith(".model xhigh_restore_head")
    assert lines.index("+ w=0.35 l=23.5892") + 1 == lines.index(block_after(lines, "X2")[0])
    assert lines[-2].startswith(".model xhigh_restore_body") and lines[-1].startswith(".model xhigh_restore_head")
    assert sum(line.startswith(".model") for line in lines) == 4


def test_multiplier_scales_the_correction():
    text = "X4 a b vss sky130_fd_pr__res_xhigh_po w=0.35 l=10 mult=3 m=3\n"
    block = block_after(restore.restore(text).splitlines(), "X4")
    assert all(line.endswith(" m=3") for line in block)

    # mult alone sets only the kit's mismatch, not its value
    block = block_after(restore.restore(text.replace(" m=3", "")).splitlines(), "X4")
    assert not any(" m=" in line for line in block)

    with pytest.raises(restore.RestoreError, match=r"X4 has a multiplier m=\{copies\}"):
        restore.restore(text.replace("m=3", "m={copies}"))
    with pytest.raises(restore.RestoreError, match="multiplier m=0"):
        restore.restore(text.replace("m=3", "m=0"))


@pytest.mark.parametrize("line, message", [
    ("X5 a b sky130_fd_pr__res_xhigh_po w=0.35 l=10", "X5 has 2 nodes, sky130_fd_pr__res_xhigh_po takes 3"),
    ("X5 a b vss sky130_fd_pr__res_xhigh_po w=0.35 l=", "X5 gives l no value"),
    ("X5 a b vss sky130_fd_pr__res_xhigh_po w=0.35 l=10 tight", "stray word 'tight'"),
    ("X5 a b vss sky130_fd_pr__res_xhigh_po l=10", "X5 has no w"),
    ("X5 a b vss sky130_fd_pr__res_xhigh_po w={wide} l=10", r"w=\{wide\}; the restoration needs a positive number"),
    ("X5 a b vss sky130_fd_pr__res_xhigh_po w=0.35 l=10 nf=2", "does not take: nf"),
    ("X5 a b vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.05", "gives leff = -0.0092"),
    ("X5 a sky130_fd_pr__res_xhigh_po b vss w=0.35 l=10", "names sky130_fd_pr__res_xhigh_po out of place"),
    ("X5 a b vss sky130_fd_pr__res_xhigh_po_0p50 l=10", "uses sky130_fd_pr__res_xhigh_po_0p50"),
])
def test_bad_instances_fail_clearly(line, message):
    with pytest.raises(restore.RestoreError, match=message):
        restore.restore(f"* bad\n{line}\n")


def test_missing_model_file_fails(tmp_path):
    text = (CASES / "restore_flat.spice").read_text()
    with pytest.raises(restore.ModelFileError, match="cannot read the res_xhigh_po model"):
        restore.restore(text, model_file=tmp_path / "models_resistors.spice")


def test_pdk_root_unset_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(restore.ModelFileError, match="PDK_ROOT is not set"):
        restore.restore((CASES / "restore_flat.spice").read_text())


def kit_copy(tmp_path, old, new):
    text = restore.read_kit().path.read_text()
    assert old in text
    path = tmp_path / "models_resistors.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    (".model resbody r", "* .model resbody r", "no .model resbody"),
    ("tc2 = 2.7e-6 tnom = 25", "tc2 = 2.7e-6", ".model resbody has no tnom"),
    (".subckt  sky130_fd_pr__res_xhigh_po ", ".subckt  sky130_fd_pr__res_xhigh_pa ", "no complete .subckt"),
    ("rbody = {rbody0*(1+", "rbody = {rbody0*(2+", "is not 1 at zero bias"),
])
def test_model_file_without_an_expected_line_fails(tmp_path, old, new, message):
    path = kit_copy(tmp_path, old, new)
    with pytest.raises(restore.ModelFileError, match=re.escape(message)):
        restore.restore((CASES / "restore_flat.spice").read_text(), model_file=path)


def test_coefficients_come_from_the_model_file(tmp_path):
    path = kit_copy(tmp_path, "tc2 = 2.7e-6 tnom = 25", "tc2 = 3.1e-6 tnom = 27")
    path.write_text(path.read_text().replace("leff = {l-0.0592}", "leff = {l-0.0731}"))
    restored = restore.restore("X1 a b vss sky130_fd_pr__res_xhigh_po w=0.35 l=10\n", model_file=path)
    assert "tc2=3.1e-6 tnom=27" in restored
    assert "(10-0.0731)" in restored and "0.0592" not in restored


def test_netlist_without_the_resistor_is_unchanged(tmp_path):
    text = "* no poly\nR1 a b 10k\nXa a b vss sky130_fd_pr__res_high_po w=0.35 l=10\n.end\n"
    assert restore.restore(text, model_file=tmp_path / "absent.spice") == text


def test_restoring_twice_changes_nothing():
    once = restore.restore((CASES / "restore_hierarchy.spice").read_text())
    assert restore.restore(once) == once

    stale = once.replace("X3 both 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=23.5892",
                         "X3 both 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=30")
    with pytest.raises(restore.RestoreError, match="X3 carries a restoration that does not match"):
        restore.restore(stale)


# WIDTH VARIANTS OF AN EXTRACTION

VARIANT = ".subckt cell a b vss\nX0 a b vss sky130_fd_pr__res_xhigh_po_0p69 l=14\n.ends cell\n"
PLAIN = ".subckt cell a b vss\nX0 a b vss sky130_fd_pr__res_xhigh_po w=0.69 l=14\n.ends cell\n"


def test_kit_width_variants_are_read():
    variants = restore.read_variants()
    assert variants["sky130_fd_pr__res_xhigh_po_0p69"] == pytest.approx(0.69)
    assert variants["sky130_fd_pr__res_xhigh_po_0p35"] == pytest.approx(0.35)


def test_a_variant_is_restored_at_its_width():
    blocks = [line for line in restore.restore(VARIANT).splitlines() if line.startswith("R")]
    assert blocks == [line for line in restore.restore(PLAIN).splitlines() if line.startswith("R")]
    assert len(blocks) == 4


def test_a_restored_variant_comes_back_unchanged():
    once = restore.restore(VARIANT)
    assert restore.restore(once) == once


@pytest.mark.parametrize("line, message", [
    ("X0 a b vss sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=14", "whose width is fixed"),
    ("X0 a b vss sky130_fd_pr__res_xhigh_po_0p50 l=14", "cannot be restored"),
])
def test_bad_variant_instances_fail(line, message):
    with pytest.raises(restore.RestoreError, match=message):
        restore.restore(f".subckt cell a b vss\n{line}\n.ends cell\n")


@pytest.mark.parametrize("text, message", [
    (".subckt sky130_fd_pr__res_xhigh_po_0p69 r0 r1 sub l=1\nx0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=0.69\n"
     "x1 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=0.69\n.ends\n", "holds 2 elements"),
    (".subckt sky130_fd_pr__res_xhigh_po_0p69 r0 r1 sub l=1\nx0 r1 r0 sub sky130_fd_pr__res_xhigh_po l=l w=0.69\n"
     ".ends\n", "is not res_xhigh_po with l=l"),
    (".subckt sky130_fd_pr__res_xhigh_po_0p69 r0 r1 sub l=1\nx0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=2 w=0.69\n"
     ".ends\n", "is not res_xhigh_po with l=l"),
])
def test_garbled_variant_file_fails(tmp_path, text, message):
    path = tmp_path / "variants.spice"
    path.write_text(text)
    with pytest.raises(restore.ModelFileError, match=message):
        restore.read_variants(path)


def test_missing_variant_file_fails(tmp_path):
    with pytest.raises(restore.ModelFileError, match="cannot read"):
        restore.restore(VARIANT, variant_file=tmp_path / "none.spice")
