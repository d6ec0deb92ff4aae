import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "src" / "vantage_notch"

# lowest first; a module imports only from its own layer or one below
LAYERS = (
    ("plumbing", ("__init__", "kit", "corners", "ngspice", "restore", "output", "netlist", "compare", "mirror")),
    ("design", ("design", "biquad", "gmid", "ideal", "grading")),
    ("cells", ("transconductor", "gm_in", "cmfb", "bias", "dac5", "section", "layout", "layout.layers", "layout.primitives",
               "layout.resistor", "layout.cells", "layout.gm_unit", "layout.bias")),
    ("bench plumbing", ("benchdeck", "trim")),
    ("benches", ("cellbench", "gminbench", "cmfbbench", "biasbench", "sectionbench", "spread", "trimbench",
                 "dac5bench", "sectionrun")),
    ("flow", ("sizing",)),
    ("command", ("cli", "__main__")),
)
BENCHES = "benches"

# a bench imports another bench only to run it, never for plumbing
BENCH_CALLS = {
    "spread": {"cellbench"},     # the gm_unit cell bench at every corner and on the bias cell
}


class LayerError(ValueError):
    pass


# READING THE PACKAGE

def module_name(path, root=PACKAGE):
    parts = list(path.relative_to(root).with_suffix("").parts)
    if parts[-1] == "__init__" and len(parts) > 1:
        parts.pop()
    return ".".join(parts)


def package_of(name, path):
    """The package that a relative import of level 1 starts from, as a list of parts."""
    parts = name.split(".") if name != "__init__" else []
    return parts if path.name == "__init__.py" else parts[:-1]


def resolve(base, names, known):
    """The package modules that one import statement reaches."""
    found = set()
    stem = ".".join(base)
    for name in names:
        full = f"{stem}.{name}" if stem else name
        if full in known:
            found.add(full)
        elif stem in known:
            found.add(stem)
        elif stem == "" and "__init__" in known:
            found.add("__init__")
        else:
            raise LayerError(f"{full} is not a module of the package")
    return found


def imports_of(path, name, known):
    try:
        tree = ast.parse(path.read_text(), filename=str(path))
    except SyntaxError as error:
        raise LayerError(f"{path} does not parse: {error}") from None
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                if alias.name == "vantage_notch":
                    found.add("__init__")
                elif alias.name.startswith("vantage_notch."):
                    parts = alias.name.split(".")[1:]
                    found |= resolve(parts[:-1], parts[-1:], known)
        elif isinstance(node, ast.ImportFrom):
            if node.level == 0:
                if node.module != "vantage_notch" and not (node.module or "").startswith("vantage_notch."):
                    continue
                base = node.module.split(".")[1:]
            else:
                base = package_of(name, path)
                if node.level - 1 > len(base):
                    raise LayerError(f"{path}: a relative import of level {node.level} leaves the package")
                base = base[:len(base) - (node.level - 1)] + (node.module.split(".") if node.module else [])
            found |= resolve(base, [alias.name for alias in node.names], known)
    found.discard(name)
    return found


def package_imports(root=PACKAGE):
    """Each module of the package and the package modules that it imports."""
    paths = {module_name(path, root): path for path in sorted(root.rglob("*.py")) if "__pycache__" not in path.parts}
    if not paths:
        raise LayerError(f"no module under {root}")
    return {name: imports_of(path, name, set(paths)) for name, path in paths.items()}


# THE CHECKS

def layer_table(layers=LAYERS):
    table = {}
    for rank, (layer, modules) in enumerate(layers):
        for module in modules:
            if module in table:
                raise LayerError(f"{module} is placed in two layers")
            table[module] = (rank, layer)
    return table


def violations(imports, layers=LAYERS, bench_calls=BENCH_CALLS):
    """Every import that points up a layer or from one bench into another for plumbing, as text."""
    table = layer_table(layers)
    unplaced = sorted(set(imports) - set(table))
    if unplaced:
        raise LayerError(f"no layer for {', '.join(unplaced)}")
    missing = sorted(set(table) - set(imports))
    if missing:
        raise LayerError(f"the layer table names {', '.join(missing)}, which is no module")
    found = []
    for module, targets in sorted(imports.items()):
        rank, layer = table[module]
        for target in sorted(targets):
            target_rank, target_layer = table[target]
            if target_rank > rank:
                found.append(f"{module} ({layer}) imports {target} ({target_layer})")
            elif layer == target_layer == BENCHES and target not in bench_calls.get(module, ()):
                found.append(f"{module} imports the bench {target}")
    return found


def reachable(imports, start):
    seen, stack = set(), list(imports.get(start, ()))
    while stack:
        module = stack.pop()
        if module not in seen:
            seen.add(module)
            stack.extend(imports.get(module, ()))
    return seen


def cycles(imports):
    """Every group of modules that import each other, directly or through others, each sorted."""
    reach = {module: reachable(imports, module) for module in imports}
    groups = {tuple(sorted(other for other in reach[module] if module in reach.get(other, ())))
              for module in imports if module in reach[module]}
    return sorted(list(group) for group in groups)


# THE PACKAGE

IMPORTS = package_imports()


@pytest.mark.parametrize("module", sorted(IMPORTS))
def test_imports_point_down(module):
    assert [line for line in violations(IMPORTS) if line.startswith(f"{module} ")] == []


def test_every_module_has_a_layer():
    violations(IMPORTS)


def test_no_import_cycle():
    assert cycles(IMPORTS) == []


def test_no_bench_imports_sizing():
    benches = dict(LAYERS)[BENCHES]
    assert [name for name in benches if "sizing" in IMPORTS[name]] == []


def test_the_package_is_read():
    assert IMPORTS["sectionbench"] >= {"benchdeck", "corners", "ngspice"}
    assert IMPORTS["layout.bias"] >= {"bias", "layout.primitives", "layout.resistor"}
    assert "layout.cells" in IMPORTS["cli"]
    assert IMPORTS["__main__"] == {"cli"}


# THE CHECKER ON MADE-UP PACKAGES

SMALL = (("low", ("a", "b")), ("benches", ("c", "d", "e")), ("high", ("f",)))


def test_a_made_up_cycle_is_caught():
    imports = {"a": {"b"}, "b": {"a"}, "c": {"a"}, "d": set(), "e": {"f"}, "f": {"e", "c"}}
    assert cycles(imports) == [["a", "b"], ["e", "f"]]


def test_a_longer_cycle_is_caught_once():
    assert cycles({"x": {"y"}, "y": {"z"}, "z": {"x"}, "w": {"x"}}) == [["x", "y", "z"]]


def test_a_tree_has_no_cycle():
    assert cycles({"a": {"b", "c"}, "b": {"c"}, "c": set()}) == []


def test_an_import_one_layer_up_fails():
    imports = {"a": {"c"}, "b": set(), "c": set(), "d": set(), "e": set(), "f": set()}
    assert violations(imports, SMALL, {}) == ["a (low) imports c (benches)"]


def test_imports_within_a_layer_and_down_pass():
    imports = {"a": {"b"}, "b": set(), "c": {"a", "b"}, "d": set(), "e": set(), "f": {"a", "c", "d"}}
    assert violations(imports, SMALL, {}) == []


def test_a_bench_imports_another_only_to_run_it():
    imports = {"a": set(), "b": set(), "c": {"d", "e"}, "d": set(), "e": set(), "f": set()}
    assert violations(imports, SMALL, {"c": {"d"}}) == ["c imports the bench e"]
    assert violations(imports, SMALL, {"c": {"d", "e"}}) == []


def test_a_module_without_a_layer_fails():
    with pytest.raises(LayerError, match="no layer for g"):
        violations({"a": set(), "b": set(), "c": set(), "d": set(), "e": set(), "f": set(), "g": set()}, SMALL)


def test_a_layer_entry_without_a_module_fails():
    with pytest.raises(LayerError, match="names f, which is no module"):
        violations({"a": set(), "b": set(), "c": set(), "d": set(), "e": set()}, SMALL)


def test_a_module_in_two_layers_fails():
    with pytest.raises(LayerError, match="a is placed in two layers"):
        layer_table((("low", ("a",)), ("high", ("a",))))


def package(root, files):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


def test_relative_imports_are_resolved(tmp_path):
    root = package(tmp_path / "pkg", {
        "__init__.py": "",
        "low.py": "",
        "mid.py": "from . import low\n",
        "high.py": "def late():\n    from .mid import thing\n",
        "sub/__init__.py": "from .. import low\n",
        "sub/leaf.py": "from ..high import late\nfrom . import other\n",
        "sub/other.py": "import vantage_notch.low\nimport os\n",
    })
    assert package_imports(root) == {"__init__": set(), "low": set(), "mid": {"low"}, "high": {"mid"},
                                     "sub": {"low"}, "sub.leaf": {"high", "sub.other"}, "sub.other": {"low"}}


def test_an_import_of_no_module_fails(tmp_path):
    root = package(tmp_path / "pkg", {"__init__.py": "", "a.py": "from .gone import thing\n"})
    with pytest.raises(LayerError, match="gone.thing is not a module"):
        package_imports(root)


def test_a_module_that_does_not_parse_fails(tmp_path):
    root = package(tmp_path / "pkg", {"__init__.py": "", "a.py": "from . import (\n"})
    with pytest.raises(LayerError, match="does not parse"):
        package_imports(root)


def test_an_empty_package_fails(tmp_path):
    with pytest.raises(LayerError, match="no module"):
        package_imports(tmp_path)
