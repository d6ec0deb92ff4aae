import re
from pathlib import Path

import pytest

from vantage_notch import design

ROOT = Path(__file__).resolve().parents[1]
GOOD = (ROOT / "specs" / "notch1m.toml").read_text()
KNOWN = "tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot"
CODES = "[" + ", ".join(f"{0.13 + 0.003 * index:g}" for index in range(31)) + ", {}]"


def spec_with(changes):
    """The specification with the key of each (table, key) set to its value, the key's comment kept."""
    text = GOOD
    for (title, key), value in changes.items():
        start = text.index(f"\n[{title}]\n")
        found = re.compile(rf"^{key} = [^#\n]*?(?=[ \t]*(#.*)?$)", re.M).search(text, start)
        assert found and text.rfind("\n[", 0, found.start()) == start, (title, key)
        text = text[:found.start()] + f"{key} = {value}" + text[found.end():]
    return text


def read_with(tmp_path, changes):
    path = tmp_path / "notch1m.toml"
    path.write_text(spec_with(changes))
    return design.read(path)


# table, key, least and greatest accepted value, a value just below and just above, and what else must change
RANGES = [
    ("bias", "tail_current_a", "1e-9", "1e-3", "0.999e-9", "1.001e-3", {}),
    ("bias", "replica_current_a", "1e-9", "1e-3", "0.999e-9", "1.001e-3", {}),
    ("bias", "tail_exponent", "-2.0", "2.0", "-2.001", "2.001", {}),
    ("study", "bias_current_a", "1e-9", "1e-3", "0.999e-9", "1.001e-3", {}),
    ("cmfb", "current_a", "1e-9", "1e-3", "0.999e-9", "1.001e-3", {}),
    ("study", "noise_frequency_hz", "10.0", "100e6", "9.99", "100.1e6", {}),
    ("sizing", "tune_steps", "1", "30", "0", "31", {}),
    ("gm_in", "tune_steps", "1", "30", "0", "31", {}),
    *[("dac5", f"{device}_w_um", "0.42", "20.0", "0.419", "20.01", {})
      for device in ("pass_n", "pass_p", "inverter_n", "inverter_p")],
    *[("dac5", f"{device}_l_um", "0.15", "4.0", "0.149", "4.01", {})
      for device in ("pass_n", "pass_p", "inverter_n", "inverter_p")],
    ("dac5", "filter_c_f", "0.1e-12", "10e-12", "0.0999e-12", "10.01e-12", {}),
    ("dac5", "error_share", "1e-3", "0.5", "0.999e-3", "0.501", {}),
    ("dac5", "path_share", "1e-3", "0.5", "0.999e-3", "0.501", {}),
    ("dac5", "settle_s", "1e-9", "1e-3", "0.999e-9", "1.001e-3", {}),
    ("dac5", "leakage_a", "1e-12", "1e-6", "0.999e-12", "1.001e-6", {}),
]


@pytest.mark.parametrize("title, key, least, greatest, below, above, other", RANGES)
def test_each_bound_is_accepted(tmp_path, title, key, least, greatest, below, above, other):
    for value, changes in ((least, {}), (greatest, other)):
        read_with(tmp_path, {**changes, (title, key): value})


@pytest.mark.parametrize("title, key, least, greatest, below, above, other", RANGES)
def test_just_past_each_bound_fails(tmp_path, title, key, least, greatest, below, above, other):
    for value, changes in ((below, {}), (above, other)):
        with pytest.raises(design.SpecError) as error:
            read_with(tmp_path, {**changes, (title, key): value})
        message = str(error.value)
        assert f"[{title}] {key}" in message
        # a step count below one is no whole number of at least 1 before it is out of range
        assert re.search(r" is outside -?[0-9.e+-]+( [A-Za-z]+)? to [0-9.e+-]+", message) \
            or "must be a whole number of at least 1" in message, message


@pytest.mark.parametrize("changes, message", [
    ({("bias", "fixed_overdrive_v"): "0.1299"}, None),
    ({("bias", "codes_v"): CODES.format("1.0")}, None),
    ({("bias", "fixed_overdrive_v"): "0.13"}, "fixed_overdrive_v must lie below code 0"),
    ({("bias", "fixed_overdrive_v"): "1.01"}, "[bias] fixed_overdrive_v of 1.01 V is outside 0 V to 1 V"),
    ({("bias", "codes_v"): CODES.format("1.01")}, "[bias] codes_v of 1.01 V is outside 0 V to 1 V"),
    ({("bias", "fixed_overdrive_v"): "0.0"}, "fixed_overdrive_v must be positive"),
    ({("bias", "codes_v"): "[-0.01, 0.14, 0.15]"}, "codes_v must be 32 rising positive overdrives"),
])
def test_overdrives_are_bounded(tmp_path, changes, message):
    if message is None:
        read_with(tmp_path, changes)
        return
    with pytest.raises(design.SpecError, match=re.escape(message)):
        read_with(tmp_path, changes)


def test_a_current_past_its_range_is_named_with_its_table(tmp_path):
    with pytest.raises(design.SpecError) as error:
        read_with(tmp_path, {("bias", "tail_current_a"): "1e9"})
    assert str(error.value) == (f"{tmp_path / 'notch1m.toml'}: [bias] tail_current_a of 1e+09 A "
                                "is outside 1e-09 A to 0.001 A")


def test_the_committed_specification_passes():
    chosen = design.read(ROOT / "specs" / "notch1m.toml")
    assert chosen.bias.tail_current == 2.5e-6 and chosen.gm_in.noise_corner == "ss_hot"


@pytest.mark.parametrize("value", ['"nocorner"', '"TT"', '""'])
def test_an_unknown_noise_corner_names_gm_in_and_the_corners(tmp_path, value):
    with pytest.raises(design.SpecError) as error:
        read_with(tmp_path, {("gm_in", "noise_corner"): value})
    assert f"[gm_in] noise_corner {value[1:-1]!r} is not a corner of the specification; known: {KNOWN}" \
        in str(error.value)


def test_a_wrong_type_names_its_table(tmp_path):
    with pytest.raises(design.SpecError, match=re.escape("[gm_in] tune_steps must be a whole number of at least 1")):
        read_with(tmp_path, {("gm_in", "tune_steps"): "2.5"})


def test_the_dac5_table_is_read():
    chosen = design.read(ROOT / "specs" / "notch1m.toml").dac5
    assert (chosen.pass_p_w, chosen.pass_p_l, chosen.filter_c) == (1.0, 0.15, 1.0e-12)


@pytest.mark.parametrize("text, message", [
    ("settle_s = 20.0e-6", "[dac5] lacks settle_s"),
    ("filter_c_f = 1.0e-12", "[dac5] lacks filter_c_f"),
])
def test_a_missing_dac5_key_fails(tmp_path, text, message):
    path = tmp_path / "notch1m.toml"
    assert text in GOOD
    path.write_text(GOOD.replace(text, ""))
    with pytest.raises(design.SpecError, match=re.escape(message)):
        design.read(path)


def test_an_unknown_dac5_key_fails(tmp_path):
    path = tmp_path / "notch1m.toml"
    path.write_text(GOOD.replace("filter_c_f = 1.0e-12", "filter_c_f = 1.0e-12\nfilter_r_ohm = 1e3"))
    with pytest.raises(design.SpecError, match=re.escape("unknown key filter_r_ohm in [dac5]")):
        design.read(path)


@pytest.mark.parametrize("value", ['"1p"', "true", "[1.0]", "nan"])
def test_a_dac5_value_that_is_no_number_fails(tmp_path, value):
    with pytest.raises(design.SpecError, match=re.escape("[dac5] filter_c_f must be a number")):
        read_with(tmp_path, {("dac5", "filter_c_f"): value})
