import math
import re
from pathlib import Path

SWAPS = {"a": "b", "b": "a", "p": "n", "n": "p"}
NOT_MIRRORS = {frozenset(("vbn", "vbp"))}   # tail and load bias of gm_unit
TOLERANCE = 0.02
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
PIECE = "__"        # an RC extraction names a net's further pieces NET__...


class MirrorError(ValueError):
    pass


def net_of(node):
    """The net that a node of the extraction belongs to."""
    return node.lower().split(PIECE, 1)[0]


def statements(text, path):
    """Each statement with the number of its first line, continuation lines joined."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not found:
                raise MirrorError(f"{path} line {number}: continuation '{line.strip()}' follows no statement")
            found[-1][1] += " " + line[1:]
        else:
            found.append([number, line])
    return found


def value(path, number, line, words, kind):
    if len(words) != 4 or not NUMBER.fullmatch(words[3]):
        raise MirrorError(f"{path} line {number}: '{line.strip()}' is not '{kind}name node node value'")
    result = float(words[3])
    if not math.isfinite(result) or result < 0:
        raise MirrorError(f"{path} line {number}: value {words[3]} of {words[0]} is not a value")
    return result


def net_capacitance(path):
    """Total capacitance on each net of an extracted netlist, from its C elements, in farads.

    The pieces of a net that an RC extraction splits by its wire resistors
    are summed into the net. A capacitor between two pieces of one net is
    left out, as a C-only extraction has none.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MirrorError(f"cannot read the extraction {path}: {error.strerror}") from None
    ports, totals, found = None, {}, 0
    for number, line in statements(text, path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise MirrorError(f"{path} line {number}: a second .subckt in a flat extraction")
            ports = [word.lower() for word in words[2:]]
        elif head in (".ends", ".end"):
            continue
        elif head[0] == "x":
            if len(words) < 3:
                raise MirrorError(f"{path} line {number}: '{line.strip()}' is no device")
        elif head[0] == "r":
            value(path, number, line, words, "R")
            nets = {net_of(node) for node in words[1:3]}
            if len(nets) != 1:
                raise MirrorError(f"{path} line {number}: wire resistor {words[0]} joins the nets "
                                  f"{' and '.join(sorted(nets))}")
        elif head[0] == "c":
            capacitance = value(path, number, line, words, "C")
            first, second = (net_of(node) for node in words[1:3])
            if first != second:
                for net in (first, second):
                    totals[net] = totals.get(net, 0.0) + capacitance
            found += 1
        else:
            raise MirrorError(f"{path} line {number}: '{line.strip()}' is not read by the mirror check")
    if ports is None:
        raise MirrorError(f"{path} holds no .subckt line")
    if not found:
        raise MirrorError(f"{path} holds no capacitance")
    return ports, totals


def mirror_of(net):
    """The net's mirror by name: the last letter a/b or p/n exchanged."""
    if len(net) < 2 or net[-1] not in SWAPS:
        return None
    partner = net[:-1] + SWAPS[net[-1]]
    if frozenset((net, partner)) in NOT_MIRRORS:
        return None
    return partner


def pairs(ports, totals):
    """Each net with its mirror, once, ports first; a port whose mirror is a port but has no capacitance fails."""
    found, seen = [], set()
    for net in ports:
        partner = mirror_of(net)
        if partner in ports:
            for name in (net, partner):
                if name not in totals:
                    raise MirrorError(f"port {name} has no capacitance in the extraction")
    for net in list(ports) + sorted(set(totals) - set(ports)):
        partner = mirror_of(net)
        if partner is None or partner not in totals or net not in totals or net in seen:
            continue
        seen.update((net, partner))
        found.append((net, partner))
    if not found:
        raise MirrorError("no net has a mirror by name")
    return found


def mismatch(first, second):
    """Relative difference of two capacitances, against the smaller."""
    if not (first > 0 and second > 0):
        raise MirrorError(f"capacitances {first!r} and {second!r} must both be positive")
    return abs(first - second) / min(first, second)


def check(path, tolerance=TOLERANCE):
    """Every mirrored pair of nets with its capacitances and mismatch; the second value says if all are within."""
    ports, totals = net_capacitance(path)
    rows = [(net, partner, totals[net], totals[partner], mismatch(totals[net], totals[partner]))
            for net, partner in pairs(ports, totals)]
    return rows, all(row[4] <= tolerance for row in rows)
