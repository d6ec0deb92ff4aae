import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import sympy
from sympy.parsing.sympy_parser import parse_expr

DEVICE = "sky130_fd_pr__res_xhigh_po"
MODEL_FILE = "sky130A/libs.tech/combined/continuous/models_resistors.spice"
VARIANT_FILE = "sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice"
BODY_MODEL = "xhigh_restore_body"
HEAD_MODEL = "xhigh_restore_head"
MODEL_KEYS = ("tc1", "tc2", "tnom")
RANDOM_CALLS = ("agauss", "gauss", "aunif", "unif", "limit")   # ngspice draws, zero at nominal
FUNCTIONS = {"max": sympy.Max, "min": sympy.Min, "abs": sympy.Abs, "sqrt": sympy.sqrt,
             "log": sympy.log, "ln": sympy.log, "exp": sympy.exp, "tanh": sympy.tanh}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*$", re.I)
SUFFIXES = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}
IDENTIFIER = re.compile(r"[A-Za-z_]\w*")


class RestoreError(ValueError):
    pass


class ModelFileError(RestoreError):
    pass


# WIDTH VARIANTS

def _kit_lines(given, relative, what):
    """The path and lines of a kit file: the given one, or the kit's own under PDK_ROOT."""
    if given is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise ModelFileError(f"PDK_ROOT is not set, so {what} cannot be read")
        given = Path(root) / relative
    path = Path(given)
    try:
        return path, path.read_text().splitlines()
    except OSError as error:
        raise ModelFileError(f"cannot read {what} from {path}: {error.strerror}") from None


def read_variants(variant_file=None):
    """The kit's fixed-width names of res_xhigh_po, which Magic extracts, and the width each one passes on.

    Each is a subcircuit whose only element is res_xhigh_po on the same
    three ports with l=l and a fixed w; any other body is refused.
    """
    path, lines = _kit_lines(variant_file, VARIANT_FILE, "the width variants of res_xhigh_po")
    variants, current, body = {}, None, []
    for first, _, text in _statements(lines):
        words = _words(text)
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower().startswith(DEVICE + "_"):
            current, body = (words[1].lower(), [word.lower() for word in words[2:5]]), []
        elif current and keyword == ".ends":
            name, ports = current
            if len(body) != 1:
                raise ModelFileError(f"{path}: {name} holds {len(body)} elements, not one res_xhigh_po")
            device, nodes, settings = _device(body[0])
            given = dict(filter(None, map(_split_assignment, settings)))
            width = _number(given.get("w", ""))
            if device != DEVICE or [node.lower() for node in nodes] != ports or given.get("l") != "l" \
                    or width is None:
                raise ModelFileError(f"{path}: {name} is not res_xhigh_po with l=l and a fixed w")
            variants[name] = width
            current = None
        elif current:
            body.append(words)
    return variants


def _as_device(words, variant, width, line):
    """An instance of a width variant written as res_xhigh_po with that width."""
    device, nodes, settings = _device(words)
    if any((_split_assignment(word) or ("",))[0] == "w" for word in settings):
        raise RestoreError(f"line {line}: {words[0]} gives w to {variant}, whose width is fixed")
    return [words[0], *nodes, DEVICE, *settings, f"w={_format(width)}"]


# SPICE TEXT

def _strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    line = line.split(";", 1)[0]
    return re.split(r"\s\$", line, maxsplit=1)[0]


def _statements(lines):
    """(first line, last line, text) of every statement, continuation lines joined."""
    found = []
    for index, line in enumerate(lines):
        text = _strip_comment(line).strip()
        if not text:
            continue
        if text.startswith("+"):
            if found:
                first, _, joined = found[-1]
                found[-1] = (first, index, f"{joined} {text[1:].strip()}".strip())
            continue
        found.append((index, index, text))
    return found


def _words(text):
    """Words of a statement, with braces and quotes kept whole and 'key = value' closed up."""
    text = re.sub(r"\s*=\s*", "=", text)
    words, current, depth, quoted = [], "", 0, False
    for char in text:
        if char == "'":
            quoted = not quoted
        elif not quoted and char in "{(":
            depth += 1
        elif not quoted and char in "})":
            depth -= 1
        if char.isspace() and depth == 0 and not quoted:
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if current:
        words.append(current)
    return words


def _split_assignment(word):
    if "=" not in word or word.startswith(("{", "'", "(")):
        return None
    key, value = word.split("=", 1)
    return key.lower(), value


def _unwrap(value):
    value = value.strip()
    if len(value) >= 2 and (value[0], value[-1]) in (("{", "}"), ("'", "'")):
        return re.sub(r"\s+", "", value[1:-1])
    return value


def _number(text):
    found = NUMBER.match(_unwrap(text))
    if not found:
        return None
    suffix = found.group(2).lower() if found.group(2) else None
    return float(found.group(1)) * SUFFIXES[suffix]


def _format(value):
    return f"{value:.12g}"


def _braced(expression):
    return expression if _number(expression) is not None else f"{{{expression}}}"


# EXPRESSIONS

def _top_level(expression):
    """Characters of an expression that sit outside every parenthesis, as (index, char)."""
    depth = 0
    for index, char in enumerate(expression):
        if char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
        elif depth == 0:
            yield index, char


def _is_sum(expression):
    """Whether an expression has a binary + or - outside every parenthesis."""
    for index, char in _top_level(expression):
        before = expression[:index]
        exponent = re.search(r"(?<![\w.])(\d+\.?\d*|\.\d+)[eE]$", before)
        if char in "+-" and before and before[-1] not in "*/" and not exponent:
            return True
    return False


def _factors(expression):
    """Top-level factors of a product; a sum comes back whole."""
    if _is_sum(expression):
        return [expression]
    cuts = []
    for index, char in _top_level(expression):
        if char == "*" and "*" not in (expression[index - 1:index], expression[index + 1:index + 2]):
            cuts.append(index)
    pieces, start = [], 0
    for cut in cuts:
        pieces.append(expression[start:cut])
        start = cut + 1
    pieces.append(expression[start:])
    return pieces


def _replace_calls(expression, names, replacement):
    """The expression with every call of the named functions replaced."""
    pattern = re.compile(rf"\b({'|'.join(names)})\s*\(", re.I)
    while True:
        found = pattern.search(expression)
        if not found:
            return expression
        depth, end = 0, found.end() - 1
        for end in range(found.end() - 1, len(expression)):
            depth += {"(": 1, ")": -1}.get(expression[end], 0)
            if depth == 0:
                break
        expression = expression[:found.start()] + replacement + expression[end + 1:]


def _varies(expression):
    """Whether a factor follows the bias or draws a random number."""
    lowered = expression.lower()
    return bool(re.search(r"\bv\s*\(", lowered)) or any(
        re.search(rf"\b{name}\s*\(", lowered) for name in RANDOM_CALLS)


def _sympy(expression):
    names = {}
    for found in IDENTIFIER.finditer(expression):
        name = found.group(0)
        called = expression[found.end():].lstrip().startswith("(")
        if called:
            names[name] = FUNCTIONS.get(name.lower(), sympy.Function(name))
        else:
            names[name] = sympy.Symbol(name)
    return parse_expr(expression, local_dict=names)


def _expand(expression, parameters, values, depth=0):
    """An expression with local parameters written out and instance values put in."""
    if depth > 20:
        raise ModelFileError(f"parameters of {DEVICE} refer to each other in a loop")

    def replace(found):
        name = found.group(0)
        key = name.lower()
        if expression[found.end():].lstrip().startswith("("):
            return name
        if key in values:
            if values[key] is None:
                raise RestoreError(f"the restoration needs {key} as a number")
            return _format(values[key])
        if key in parameters:
            return f"({_expand(parameters[key], parameters, values, depth + 1)})"
        return name

    return IDENTIFIER.sub(replace, expression)


def _uses(expression, parameters, seen=None):
    """Local parameters that an expression reaches, directly or through others."""
    seen = set() if seen is None else seen
    for found in IDENTIFIER.finditer(expression):
        key = found.group(0).lower()
        if key in parameters and key not in seen:
            seen.add(key)
            _uses(parameters[key], parameters, seen)
    return seen


# KIT MODEL

@dataclass(frozen=True)
class Kit:
    path: Path
    port_count: int
    terminals: tuple      # positions of the two ports that the resistor elements reach
    parameters: dict      # subckt defaults and .param, lower-case name to expression
    defaults: tuple       # names set on the .subckt line
    heads: tuple          # nominal expression of every head
    body: str             # nominal expression of the body
    models: dict          # restoration model name to its tc1, tc2 and tnom text

    def values(self, given):
        """Numbers of the subckt parameters, the kit's defaults where not given."""
        values = {key: _number(self.parameters[key]) for key in self.defaults}
        values.update({key: _number(value) for key, value in given.items()})
        return values

    def nominal(self, values):
        """Head and body expressions for instance values, corner parameters left symbolic."""
        heads = [_expand(text, self.parameters, values) for text in self.heads]
        if not heads:
            head = None
        elif len(set(heads)) == 1:
            head = heads[0] if len(heads) == 1 else f"{len(heads)}*({heads[0]})"
        else:
            head = "+".join(f"({text})" for text in heads)
        body = _expand(self.body, self.parameters, values)

        # sizes that come out as numbers must be positive
        for key in sorted(_uses(" ".join((self.body,) + self.heads), self.parameters)):
            if key in self.defaults:
                continue
            value = _sympy(_expand(self.parameters[key], self.parameters, values))
            if value.is_number and not float(value) > 0:
                given = " ".join(f"{name}={_format(values[name])}" for name in ("w", "l") if name in values)
                raise RestoreError(f"{given} gives {key} = {float(value):.4g}; the kit takes w and l in microns")
        return head, body

    def model_lines(self):
        lines = []
        for name, card in self.models.items():
            settings = " ".join(f"{key}={_braced(card[key])}" for key in MODEL_KEYS)
            lines.append(f".model {name} r {settings}")
        return lines


def _element(words):
    """Model name and value expression of a resistor line of the kit."""
    model, value = None, None
    for word in words[3:]:
        assignment = _split_assignment(word)
        if assignment and assignment[0] == "r":
            value = _unwrap(assignment[1])
        elif assignment is None:
            if _number(word) is not None or word.startswith(("{", "'")):
                value = _unwrap(word)
            else:
                model = word.lower()
    return model, value


def _nominal(expression, parameters, defaults, where, depth=0):
    """A kit value with its bias and mismatch factors taken out.

    Every factor taken out must be exactly 1 at zero bias and without
    mismatch, so that the rest is the value the kit simulates nominally.
    """
    if depth > 20:
        raise ModelFileError(f"{where}: parameters of {DEVICE} refer to each other in a loop")
    kept = []
    for factor in _factors(re.sub(r"\s+", "", expression)):
        key = factor.lower()
        if key in parameters and key not in defaults:
            inner = _nominal(parameters[key], parameters, defaults, where, depth + 1)
            kept.append(f"({inner})" if _is_sum(inner) else inner)
        elif _varies(factor):
            values = {name: _number(parameters[name]) for name in defaults}
            still = re.sub(r"\bv\s*\([^)]*\)", "0", _expand(factor, parameters, values), flags=re.I)
            still = _replace_calls(still, RANDOM_CALLS, "0")
            try:
                unity = complex(_sympy(still).evalf())
            except (TypeError, ValueError, SyntaxError):
                unity = None
            if unity is None or abs(unity - 1) > 1e-9:
                raise ModelFileError(f"{where}: the factor {factor} of {DEVICE} is not 1 at zero bias")
        else:
            kept.append(factor)
    if not kept:
        raise ModelFileError(f"{where}: a value of {DEVICE} has no nominal part")
    return "*".join(kept)


def read_kit(model_file=None):
    """The res_xhigh_po subcircuit, read from the kit's ngspice model file."""
    path, lines = _kit_lines(model_file, MODEL_FILE, "the res_xhigh_po model")

    # subckt block
    block, inside = [], False
    for first, _, text in _statements(lines):
        words = _words(text)
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == DEVICE:
            inside = True
        elif inside and words[0].lower() == ".ends":
            break
        if inside:
            block.append((first, words))
    else:
        raise ModelFileError(f"{path} has no complete .subckt {DEVICE}")

    # ports, defaults and parameters
    parameters, defaults, ports = {}, [], []
    for word in block[0][1][2:]:
        assignment = _split_assignment(word)
        if assignment:
            parameters[assignment[0]] = _unwrap(assignment[1])
            defaults.append(assignment[0])
        elif not defaults:
            ports.append(word.lower())
    for _, words in block[1:]:
        if words[0].lower() == ".param":
            for assignment in filter(None, map(_split_assignment, words[1:])):
                parameters[assignment[0]] = _unwrap(assignment[1])
    for key in ("w", "l"):
        if key not in defaults:
            raise ModelFileError(f"{path}: .subckt {DEVICE} takes no {key}")

    # resistor elements and model cards
    elements, cards = [], {}
    for first, words in block[1:]:
        if words[0][0].lower() == "r" and len(words) >= 4:
            model, value = _element(words)
            if model is None or value is None:
                raise ModelFileError(f"{path} line {first + 1}: {words[0]} has no model or no value")
            elements.append((words[0], (words[1].lower(), words[2].lower()), model, value))
        elif words[0].lower() == ".model" and len(words) >= 3:
            cards[words[1].lower()] = dict(filter(None, map(_split_assignment, words[3:])))
    bodies = [element for element in elements if _varies(element[3])]
    heads = [element for element in elements if not _varies(element[3])]
    if len(bodies) != 1:
        raise ModelFileError(f"{path}: expected one bias-dependent body in {DEVICE}, found {len(bodies)}")
    if len({element[2] for element in heads}) > 1:
        raise ModelFileError(f"{path}: the heads of {DEVICE} use more than one model")
    terminals = tuple(index for index, port in enumerate(ports)
                      if any(port in element[1] for element in elements))
    if len(terminals) != 2:
        raise ModelFileError(f"{path}: expected two resistor terminals among the ports {' '.join(ports)}")

    models = {}
    for name, element in ((BODY_MODEL, bodies[0]), (HEAD_MODEL, heads[0] if heads else None)):
        if element is None:
            continue
        card = cards.get(element[2])
        if card is None:
            raise ModelFileError(f"{path}: no .model {element[2]} in {DEVICE}")
        missing = [key for key in MODEL_KEYS if key not in card]
        if missing:
            raise ModelFileError(f"{path}: .model {element[2]} has no {', '.join(missing)}")
        models[name] = {key: _unwrap(card[key]) for key in MODEL_KEYS}

    where = str(path)
    body = _nominal(bodies[0][3], parameters, defaults, where)
    head_values = tuple(_nominal(element[3], parameters, defaults, where) for element in heads)
    return Kit(path, len(ports), terminals, parameters, tuple(defaults), head_values, body, models)


# NETLIST

@dataclass
class Instance:
    name: str
    nodes: tuple
    values: dict          # lower-case parameter name to number, None when not a number
    multiplier: float
    line: int


def _device(words):
    """Subcircuit name of an X line, its nodes and its parameter words."""
    split = len(words)
    for index, word in enumerate(words[1:], start=1):
        if _split_assignment(word) or word.lower() == "params:":
            split = index
            break
    if split < 2:
        return "", [], words[split:]
    return words[split - 1].lower(), words[1:split - 1], words[split:]


def _instance(words, line, kit):
    where = f"line {line}: {words[0]}"
    _, nodes, settings = _device(words)
    if len(nodes) != kit.port_count:
        raise RestoreError(f"{where} has {len(nodes)} nodes, {DEVICE} takes {kit.port_count}")

    # parameters
    given = {}
    for word in settings:
        if word.lower() == "params:":
            continue
        assignment = _split_assignment(word)
        if assignment is None:
            raise RestoreError(f"{where} has a stray word {word!r} among its parameters")
        key, value = assignment
        if not value:
            raise RestoreError(f"{where} gives {key} no value")
        if key in given:
            raise RestoreError(f"{where} gives {key} twice")
        given[key] = value
    unknown = sorted(set(given) - set(kit.defaults) - {"m"})
    if unknown:
        raise RestoreError(f"{where} has parameters that {DEVICE} does not take: {', '.join(unknown)}")
    for key in ("w", "l"):
        if key not in given:
            raise RestoreError(f"{where} has no {key}")
        number = _number(given[key])
        if number is None or not number > 0:
            raise RestoreError(f"{where} has {key}={given[key]}; the restoration needs a positive number")

    # m puts copies in parallel, so it scales the correction too
    multiplier = 1.0
    if "m" in given:
        text = given.pop("m")
        multiplier = _number(text)
        if multiplier is None or not multiplier > 0:
            raise RestoreError(f"{where} has a multiplier m={text} that cannot scale the correction; "
                               "give m as a positive number")
    return Instance(words[0], tuple(nodes), kit.values(given), multiplier, line)


def _block(instance, kit):
    """Lines placed after one instance: a noisy chain at temperature and a noiseless negative copy."""
    try:
        head, body = kit.nominal(instance.values)
    except RestoreError as error:
        raise RestoreError(f"line {instance.line}: {instance.name}: {error}") from None
    name = re.sub(r"\W", "_", instance.name)
    first, second = (instance.nodes[index] for index in kit.terminals)
    scale = "" if instance.multiplier == 1 else f" m={_format(instance.multiplier)}"
    if head is None:
        return [f"Rrestore_body_{name} {first} {second} {BODY_MODEL} r={{{body}}}{scale}",
                f"Rcancel_body_{name} {first} {second} r={{-({body})}} noisy=0{scale}"]
    return [f"Rrestore_head_{name} {first} restore_{name} {HEAD_MODEL} r={{{head}}}{scale}",
            f"Rrestore_body_{name} restore_{name} {second} {BODY_MODEL} r={{{body}}}{scale}",
            f"Rcancel_head_{name} {first} cancel_{name} {HEAD_MODEL} r={{-({head})}} noisy=0{scale}",
            f"Rcancel_body_{name} cancel_{name} {second} r={{-({body})}} noisy=0{scale}"]


@dataclass
class _Scope:
    label: str
    names: set = field(default_factory=set)       # restored instances, as used in element names
    models: dict = field(default_factory=dict)    # restoration cards found, name to (line, text)


def _plain(line):
    return " ".join(_words(line)).lower()


def _close(scope, index, before, kit):
    """Place the model cards at the end of a scope that restores anything."""
    if not scope.names:
        return
    for line in kit.model_lines():
        name = line.split()[1]
        if name not in scope.models:
            before.setdefault(index, []).append(line)
        elif scope.models[name][1] != _plain(line):
            raise RestoreError(f"line {scope.models[name][0]}: .model {name} in {scope.label} "
                               "differs from the kit's card; remove it and restore again")


def restore(netlist, model_file=None, variant_file=None):
    """The netlist with every res_xhigh_po given back its thermal noise and temperature coefficients.

    Each instance gets two chains across its terminals, placed right after
    it: heads and body at their nominal values with the kit's temperature
    coefficients, which carry the thermal noise, and the same values negated
    and noiseless, which cancel the kit's branch at small signal. The model
    cards go at the end of every scope that uses them. A netlist that was
    restored before comes back unchanged. The kit's fixed-width names, such
    as res_xhigh_po_0p69 in an extraction, are restored at their width.
    """
    lines = netlist.splitlines()
    variants = None
    before = {}           # line index to lines placed ahead of it
    scopes = [_Scope("the top level")]
    kit = None
    control = False
    end = len(lines)
    for first, last, text in _statements(lines):
        words = _words(text)
        keyword = words[0].lower()
        if control:
            control = keyword != ".endc"
            continue
        if keyword == ".control":
            control = True
        elif keyword == ".subckt":
            scopes.append(_Scope(f".subckt {words[1]}" if len(words) > 1 else ".subckt"))
        elif keyword == ".ends":
            if len(scopes) == 1:
                raise RestoreError(f"line {first + 1}: .ends without .subckt")
            _close(scopes.pop(), first, before, kit)
        elif keyword == ".end":
            end = first
            break
        elif keyword == ".model" and len(words) > 1 and words[1].lower() in (BODY_MODEL, HEAD_MODEL):
            scopes[-1].models[words[1].lower()] = (first + 1, _plain(text))
        elif keyword.startswith("x"):
            device, nodes, settings = _device(words)
            if device.startswith(DEVICE + "_"):
                variants = variants if variants is not None else read_variants(variant_file)
                if device in variants:
                    words = _as_device(words, device, variants[device], first + 1)
                    device = DEVICE
            if device != DEVICE:
                if device.startswith(DEVICE):
                    raise RestoreError(f"line {first + 1}: {words[0]} uses {device}, which cannot be restored; "
                                       f"use {DEVICE} with w and l")
                if any(DEVICE in word.lower() for word in nodes + settings):
                    raise RestoreError(f"line {first + 1}: {words[0]} names {DEVICE} out of place: {text}")
                continue
            kit = kit or read_kit(model_file)
            instance = _instance(words, first + 1, kit)
            block = _block(instance, kit)
            scope = scopes[-1]
            name = re.sub(r"\W", "_", instance.name)
            if name.lower() in scope.names:
                raise RestoreError(f"line {first + 1}: a second {words[0]} in {scope.label}")
            scope.names.add(name.lower())

            # keep a block already in place, refuse a stale one
            following = [" ".join(line.split()).lower() for line in lines[last + 1:last + 1 + len(block)]]
            if following == [" ".join(line.split()).lower() for line in block]:
                continue
            ours = {line.split()[0].lower() for line in block}
            if any(line.split()[:1] and line.split()[0] in ours for line in following):
                raise RestoreError(f"line {first + 1}: {words[0]} carries a restoration that does not match "
                                   "its parameters or the kit; remove those lines and restore again")
            before.setdefault(last + 1, []).extend(block)
    if len(scopes) > 1:
        raise RestoreError(f"{scopes[-1].label} has no .ends")
    _close(scopes[0], end, before, kit)
    if not before:
        return netlist

    restored = []
    for index, line in enumerate(lines):
        restored.extend(before.get(index, []))
        restored.append(line)
    restored.extend(before.get(len(lines), []))
    return "\n".join(restored) + ("\n" if netlist.endswith("\n") else "")
