import os
import re
from pathlib import Path

import pytest

from vantage_notch.layout.layers import LAYERS, layer

PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def kit_table():
    text = PROPERTIES.read_text()
    table = {}
    for name in re.findall(r"<name>([^<]*)</name>", text):
        found = re.fullmatch(r"\s*(\S+)\s+-\s+(\d+)/(\d+)\s*", name)
        if found:
            table[found.group(1)] = (int(found.group(2)), int(found.group(3)))
    return table


def test_no_layer_twice():
    pairs = [(number, datatype) for number, datatype, _ in LAYERS.values()]
    assert len(pairs) == len(set(pairs))
    entries = [entry for _, _, entry in LAYERS.values()]
    assert len(entries) == len(set(entries))


def test_every_layer_matches_the_kit():
    table = kit_table()
    assert len(table) > 100, "the kit's layer properties were not read"
    for name, (number, datatype, entry) in LAYERS.items():
        assert entry in table, f"{name}: no entry {entry} in the kit's layer properties"
        assert table[entry] == (number, datatype), f"{name}: {entry} is {table[entry]} in the kit"


def test_unknown_layer_is_refused():
    with pytest.raises(KeyError, match="no layer 'met9'"):
        layer("met9")
