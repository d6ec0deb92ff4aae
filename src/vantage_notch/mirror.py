import math
import re
from pathlib import Path

SWAPS = {"a": "b", "b": "a", "p": "n", "n": "p"}
NOT_MIRRORS = {frozenset(("vbn", "vbp"))}   # tail and load bias of gm_unit
TOLERANCE = 0.02
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class MirrorError(ValueError):
    pass


def net_capacitance(path):
    """Total capacitance on each net of an extracted netlist, from its C elements, in farads."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MirrorError(f"cannot read the extraction {path}: {error.strerror}") from None
    ports, totals, found = None, {}, 0
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = [word.lower() for word in words[2:]]
        elif words[0][0] in "cC":
            if len(words) != 4 or not NUMBER.fullmatch(words[3]):
                raise MirrorError(f"{path} line {number}: '{line.strip()}' is not 'Cname net net value'")
            value = float(words[3])
            if not math.isfinite(value) or value < 0:
                raise MirrorError(f"{path} line {number}: capacitance {words[3]} is not a value")
            for net in words[1:3]:
                totals[net.lower()] = totals.get(net.lower(), 0.0) + value
            found += 1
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
    """Every mirrored pair of ports with its capacitances and mismatch; the second value says if all are within."""
    ports, totals = net_capacitance(path)
    rows = [(net, partner, totals[net], totals[partner], mismatch(totals[net], totals[partner]))
            for net, partner in pairs(ports, totals)]
    return rows, all(row[4] <= tolerance for row in rows)
