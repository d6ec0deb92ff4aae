import math
from dataclasses import dataclass, field

from ..bias import CHAINS, RESISTOR, bias_devices, bias_ports
from .primitives import (
    CONT, DIFF_ENCL_LICON, IMPLANT_ENCL, KINDS, LI_ENCL, M1_ENCL_MCON, M1_ENCL_VIA1, M3_ENCL_VIA2,
    MCON_SPACE, METAL_SPACE, NWELL_ENCL, SD_LEN, SD_STRIP, TAP_ENCL_LICON, TWO_CUT_W, VIA1, VIA1_SPACE, VIA2, VIA2_SPACE,
    Box, Drawing, device_length, licon_column, mcon_column, mosfet, snap, tap_ring, via_stack,
)
from .resistor import draw_implants, head_length, res_xhigh_po

JOINT_CUTS = 2
POSITION_GAP = 0.50     # diffusion to diffusion within a group
BLOCK_GAP = 2.00        # between the groups of a row
RES_GAP = 0.50          # body to body and head to head, where poly.2 asks 0.21
JOIN_RISE = 0.40        # diffusion top to the bar that joins the inner nodes of a folded stack

# ROUTING
TRACK = VIA1 + 2 * M1_ENCL_VIA1     # met2 track, as wide as a via1 landing across
TRACK_PITCH = 0.50
CHANNEL_MARGIN = 0.60   # lowest shape of a row to the edge of its nearest track
TRUNK = 0.40            # met3
TRUNK_PITCH = 1.20      # via2 landings of neighbouring trunks keep the met3 space
LANDING = JOINT_CUTS * VIA1 + (JOINT_CUTS - 1) * VIA1_SPACE + 2 * M1_ENCL_VIA1
PIN_SPACE = LANDING / 2 + METAL_SPACE["met1"] + SD_STRIP / 2   # a wire passing a via1 landing of another net

# WELLS AND RINGS
RING = 0.50
WELL_MARGIN = 1.00      # pfet rows and their channels to the n+ ring
BAR_GAP = 1.00          # n-well to the tap bar below it, and that bar to the nfet row
REGION_GAP = 2 * BAR_GAP + RING
BAR_CUT_PITCH = 1.00
GUARD_MARGIN = 1.00
ISO_TAP_GAP = 0.90      # keeps the implants 0.38 um apart while the p-wells under them still merge
ISO_HOLE_MARGIN = 0.60  # n+ diffusion to the n-well of the ring, where difftap.9 asks 0.34
DNWELL_INSIDE = 1.10    # nwell.6 asks 1.03 of deep n-well round the ring's hole
DNWELL_OUTSIDE = 0.45   # n-well beyond the deep n-well, where Magic asks 0.4
TAP_W = 0.50


@dataclass
class Pin:
    net: str
    x: float
    y: float                # inside the terminal's met1, where the wire starts
    up: bool = False


@dataclass
class Stack:
    """One diffusion whose fingers are devices in series or in parallel."""
    kind: str
    w: float                # each finger
    l: float
    columns: list           # net of each source and drain column, None at an inner node
    gate: str
    devices: list           # device of each finger, None for a dummy
    joined: tuple = ()      # columns joined by a bar above the diffusion

    @property
    def fingers(self):
        return len(self.columns) - 1


@dataclass
class Block:
    """Devices drawn together, with the pins that a channel joins and where each device lies."""
    drawing: Drawing
    pins: list = field(default_factory=list)
    gates: dict = field(default_factory=dict)       # device name to its channels
    bodies: dict = field(default_factory=dict)      # resistor name to its body
    groups: dict = field(default_factory=dict)      # resistor group to its bodies, dummies as None
    dummies: dict = field(default_factory=dict)     # resistor group to its dummy bodies
    dummy_gates: list = field(default_factory=list)
    labels: dict = field(default_factory=dict)      # port that nothing but its resistors reach, to its label

    def add(self, other):
        self.pins += other.pins
        self.gates.update(other.gates)
        self.bodies.update(other.bodies)
        self.groups.update(other.groups)
        self.dummies.update(other.dummies)
        self.dummy_gates += other.dummy_gates
        self.labels.update(other.labels)


# DEVICE GROUPS

def dummy(kind, w, l, supply):
    return Stack(kind, w, l, [supply, supply], supply, [None])


def two_fingers(kind, device):
    """One device as two fingers on a shared drain."""
    drain, gate, source, _ = device.nodes
    return Stack(kind, device.params["w"] / 2, device.params["l"], [source, drain, source], gate, [device.name] * 2)


def series(named, base):
    """The devices of a stack named base, from the drain end."""
    if base in named:
        return [named[base]]
    found, index = [], 1
    while f"{base}{index}" in named:
        found.append(named[f"{base}{index}"])
        index += 1
    if not found:
        raise ValueError(f"no device or stack named {base}")
    return found


def series_stack(kind, devices):
    """A stack of devices in series as one diffusion, drain end on the left."""
    first, last = devices[0], devices[-1]
    columns = [first.nodes[0]] + [None] * (len(devices) - 1) + [last.nodes[2]]
    return Stack(kind, first.params["w"], first.params["l"], columns, first.nodes[1],
                 [device.name for device in devices])


def folded_pair_stack(kind, devices):
    """Two devices in series, each as two fingers, the inner node on the outer columns."""
    if len(devices) != 2:
        raise ValueError(f"a folded stack takes two devices in series, got {len(devices)}")
    upper, lower = devices
    inner = upper.nodes[2]
    w = upper.params["w"] / 2
    columns = [inner, upper.nodes[0], inner, lower.nodes[2], inner]
    names = [upper.name, upper.name, lower.name, lower.name]
    return Stack(kind, w, upper.params["l"], columns, upper.nodes[1], names, joined=(0, 2, 4))


def draw_stack(block, stack, x):
    """Draw a stack with its left diffusion edge at x, and return the outline of its diffusion."""
    drawing = block.drawing
    fingers = stack.fingers
    narrow = stack.w < TWO_CUT_W
    if narrow and fingers != 1:
        raise ValueError(f"a diffusion {stack.w} um wide takes one finger, got {fingers}")
    reach = CONT + MCON_SPACE if narrow else 0.0
    x0 = snap(x + reach)
    length = device_length(stack.l, fingers)
    middle = (fingers - 1) // 2
    offset = SD_LEN + middle * (stack.l + SD_LEN) + stack.l / 2 - length / 2
    device = mosfet(drawing, stack.kind, stack.w * fingers, stack.l, fingers, x0, 0.0,
                    gate_side="bottom", contact_offset=offset, gate_cuts=JOINT_CUTS,
                    implant=False, centre_cuts=True)
    for index, gate in enumerate(device.gates):
        name = stack.devices[index]
        if name is None:
            block.dummy_gates.append(gate)
        else:
            block.gates.setdefault(name, []).append(gate)

    # A diffusion too narrow for two licon in a column takes a second column
    # beyond each outer one, so that each terminal still has two cuts.
    strips = list(device.sd_strips)
    if narrow:
        for column, side in ((0, -1), (len(strips) - 1, 1)):
            strip = strips[column]
            inner_x = strip.center[0]
            outer_x = inner_x + side * reach
            yc = stack.w / 2
            edge = outer_x + side * (CONT / 2 + DIFF_ENCL_LICON)
            drawing.rect("diff", inner_x, 0.0, edge, stack.w)
            drawing.rect("licon1", outer_x - CONT / 2, yc - CONT / 2, outer_x + CONT / 2, yc + CONT / 2)
            drawing.rect("mcon", outer_x - CONT / 2, yc - CONT / 2, outer_x + CONT / 2, yc + CONT / 2)
            drawing.rect("li1", min(inner_x, outer_x) - CONT / 2, yc - CONT / 2 - LI_ENCL,
                         max(inner_x, outer_x) + CONT / 2, yc + CONT / 2 + LI_ENCL)
            half = CONT / 2 + M1_ENCL_MCON
            strips[column] = drawing.rect("met1", min(inner_x, outer_x) - half, strip.y0,
                                          max(inner_x, outer_x) + half, strip.y1)
    for column, strip in enumerate(strips):
        net = stack.columns[column]
        if net is not None and column not in stack.joined:
            block.pins.append(Pin(net, snap(strip.center[0]), strip.center[1]))
    block.pins.append(Pin(stack.gate, device.gate_x, device.gate_pad.center[1]))

    # inner nodes of a folded stack
    if stack.joined:
        bar_y = device.diff.y1 + JOIN_RISE
        joined = [strips[column] for column in stack.joined]
        for strip in joined:
            drawing.rect("met1", strip.x0, strip.y1 - SD_STRIP, strip.x1, bar_y + SD_STRIP)
        drawing.rect("met1", joined[0].x0, bar_y, joined[-1].x1, bar_y + SD_STRIP)
    return Box(snap(x), 0.0, snap(x0 + length + reach), stack.w)


def mos_block(name, kind, stacks):
    block = Block(Drawing(name))
    x = 0.0
    diffusions = []
    for stack in stacks:
        diffusion = draw_stack(block, stack, x)
        diffusions.append(diffusion)
        x = snap(diffusion.x1 + POSITION_GAP)
    outline = diffusions[0]
    for diffusion in diffusions[1:]:
        outline = outline.union(diffusion)
    block.drawing.box(KINDS[kind]["implant"], outline.grow(IMPLANT_ENCL))
    return block


def chain_nodes(devices):
    """Nodes of resistors in series, from the end that the first one does not share."""
    if len(devices) == 1:
        return list(devices[0].nodes[:2])
    first, second = devices[0].nodes[:2], devices[1].nodes[:2]
    start = first[0] if first[0] not in second else first[1]
    nodes = [start]
    for device in devices:
        a, b = device.nodes[:2]
        if nodes[-1] not in (a, b):
            raise ValueError(f"{device.name} does not continue the chain at {nodes[-1]}")
        following = b if a == nodes[-1] else a
        if following in nodes:
            raise ValueError(f"{device.name} returns the chain to {following}")
        nodes.append(following)
    return nodes


@dataclass
class Link:
    """One body of a chain, with the node it starts from and the node it ends on."""
    device: object
    start: str
    end: str


def chain_links(devices):
    nodes = chain_nodes(devices)
    return [Link(device, start, end) for device, start, end in zip(devices, nodes, nodes[1:])]


def fold(links, rows):
    """Split a chain into rows of an odd count each, none longer than the fewest columns that take it.

    An odd count ends each row on an upper head, right under the first
    body of the next row, so the rows join without crossing a body. Rows
    of one count run back and forth over the same columns, and any short
    rows come last, so the chain stays within those columns.
    """
    if not 1 <= rows <= len(links) or (len(links) - rows) % 2:
        raise ValueError(f"{len(links)} bodies do not fold into {rows} rows of an odd count each")
    longest = math.ceil(len(links) / rows)
    longest += 1 - longest % 2
    runs, begin = [], 0
    for row in range(rows):
        count = min(longest, len(links) - begin - (rows - row - 1))
        runs.append(links[begin:begin + count])
        begin += count
    return runs


@dataclass
class Placed:
    row: int
    column: int
    device: object          # None for a dummy
    lower: str              # node of the lower head
    upper: str
    length: float
    rise: float = 0.0       # lower end of the body above that of the lowest body of its run


def arrange(chains, rows):
    """Columns of every body: chains side by side in one row, or one chain folded back and forth over rows.

    Within a row, body i of a run rises from its start node when i is even
    and falls to it when i is odd, so that neighbours meet at alternate ends.
    Bodies differ in length, so each one is raised or lowered until the
    head that it shares with the previous one is level with that head.
    """
    if rows == 1:
        runs = [(0, chain_links(chain)) for chain in chains]
    elif len(chains) == 1:
        runs = list(enumerate(fold(chain_links(chains[0]), rows)))
    else:
        raise ValueError(f"only one chain folds over {rows} rows, got {len(chains)}")
    placed, column, direction = [], 0, 1
    for number, (row, links) in enumerate(runs):
        if rows > 1 and number:
            column, direction = placed[-1].column, -direction
        run = []
        for index, link in enumerate(links):
            rising = index % 2 == 0
            lower, upper = (link.start, link.end) if rising else (link.end, link.start)
            body = Placed(row, column, link.device, lower, upper, snap(link.device.params["l"]))
            if run:
                body.rise = run[-1].rise if rising else snap(run[-1].rise + run[-1].length - body.length)
            run.append(body)
            column += direction
        lowest = min(body.rise for body in run)
        for body in run:
            body.rise = snap(body.rise - lowest)
        placed += run
    least = min(body.column for body in placed)
    for body in placed:
        body.column += 1 - least
    return placed


@dataclass
class Strap:
    """Heads of one node side by side in a row, under one piece of met1."""
    node: str
    row: int
    face: int               # 0 for lower heads, 1 for upper ones
    columns: list
    box: Box


def resistor_group(name, chains, routed, ports, supply, rows=1):
    """Chains of res_xhigh_po as columns of bodies, in rows, with dummies on supply filling each row to its ends.

    A node in routed gets a pin up from an upper head of the top row or
    down from a lower head of the bottom row, one for each piece of met1
    that it is drawn in. A port that nothing else reaches is labelled on
    one of its heads instead.
    """
    block = Block(Drawing(name))
    drawing = block.drawing
    w = chains[0][0].params["w"]
    pitch = w + RES_GAP
    head = head_length(w)
    placed = arrange(chains, rows)
    columns = max(body.column for body in placed) + 2
    bodies = {(body.row, body.column): body for body in placed}

    # a dummy is as long and as high as the nearest body of its row
    for row in range(rows):
        for column in range(columns):
            if (row, column) not in bodies:
                nearest = min((key for key in bodies if key[0] == row), key=lambda key: abs(key[1] - column))
                twin = bodies[nearest]
                placed.append(Placed(row, column, None, supply, supply, twin.length, twin.rise))
    placed.sort(key=lambda body: (body.row, body.column))
    bases = [0.0]
    for row in range(rows - 1):
        height = max(body.rise + body.length for body in placed if body.row == row)
        bases.append(snap(bases[-1] + height + 2 * head + RES_GAP))

    # BODIES
    heads = {}                  # (row, column, face) to node and met1
    poly = None
    for body in placed:
        resistor = res_xhigh_po(drawing, w, body.length, body.column * pitch, bases[body.row] + body.rise,
                                implants=False)
        heads[(body.row, body.column, 0)] = (body.lower, resistor.pads[0])
        heads[(body.row, body.column, 1)] = (body.upper, resistor.pads[1])
        poly = resistor.outline if poly is None else poly.union(resistor.outline)
        if body.device is None:
            block.dummies.setdefault(name, []).append(resistor.body)
        else:
            block.bodies[body.device.name] = resistor.body
    block.groups[name] = [[body.device.name if body.device else None for body in placed if body.row == row]
                          for row in range(rows)]

    # STRAPS
    # neighbouring heads of one node share a strap
    straps = []
    for row, column, face in sorted(heads, key=lambda key: (key[0], key[2], key[1])):
        node, pad = heads[(row, column, face)]
        last = straps[-1] if straps else None
        if last and (last.node, last.row, last.face) == (node, row, face) and last.columns[-1] == column - 1:
            last.columns.append(column)
            last.box = last.box.union(pad)
        else:
            straps.append(Strap(node, row, face, [column], pad))
    for strap in straps:
        if len(strap.columns) > 1:
            drawing.box("met1", strap.box)
    owner = {(strap.row, column, strap.face): index for index, strap in enumerate(straps) for column in strap.columns}
    parent = list(range(len(straps)))

    def root(index):
        while parent[index] != index:
            index = parent[index]
        return index

    def join(first, second):
        parent[root(owner[first])] = root(owner[second])

    # a node that ends a row goes straight up to the first body of the next
    for (row, column), body in bodies.items():
        above = bodies.get((row + 1, column))
        if above is not None and above.lower == body.upper:
            lower, upper = heads[(row, column, 1)][1], heads[(row + 1, column, 0)][1]
            drawing.rect("met1", lower.x0, lower.y1, lower.x1, upper.y0)
            join((row, column, 1), (row + 1, column, 0))

    # met1 over the dummies of each end column joins all their heads
    for column in (0, columns - 1):
        drawing.box("met1", heads[(0, column, 0)][1].union(heads[(rows - 1, column, 1)][1]))
        for row in range(rows):
            join((row, column, 0), (row, column, 1))
            if row:
                join((row - 1, column, 1), (row, column, 0))

    # PINS AND LABELS
    pieces = {}
    for index, strap in enumerate(straps):
        pieces.setdefault(strap.node, {}).setdefault(root(index), []).append(strap)
    for node, found in pieces.items():
        if node in routed or node == supply:
            for piece in found.values():
                outer = [(strap.face, column, strap.row) for strap in piece for column in strap.columns
                         if (strap.row, strap.face) in ((0, 0), (rows - 1, 1))]
                if not outer:
                    raise ValueError(f"{node} of {name} has no head on the top or bottom row to take its pin")
                face, column, row = min(outer)
                pad = heads[(row, column, face)][1]
                block.pins.append(Pin(node, snap(pad.center[0]), pad.center[1], up=face == 1))
        elif len(found) > 1:
            raise ValueError(f"{node} of {name} is drawn in {len(found)} pieces that nothing joins")
        elif node in ports:
            strap = min(next(iter(found.values())), key=lambda strap: (strap.row, strap.face))
            x, y = heads[(strap.row, strap.columns[0], strap.face)][1].center
            block.labels[node] = Box(snap(x - 0.1), snap(y - 0.1), snap(x + 0.1), snap(y + 0.1))

    draw_implants(drawing, poly)
    return block


def folded_string(name, chain, routed, ports, room):
    """A string in the fewest rows, of the parity of its bodies, that make it at most room wide."""
    rows = 2 - len(chain) % 2
    while True:
        block = resistor_group(name, [chain], routed, ports, "vss", rows)
        if block.drawing.bbox().width <= room or rows + 2 > len(chain):
            return block
        rows += 2


def isolated_block(device, supply):
    """One nfet in a p-well over deep n-well, with a p+ tap on its body and an n-well ring on supply."""
    block = Block(Drawing(f"{device.name.lower()}_well"))
    drawing = block.drawing
    drain, gate, source, body = device.nodes
    stack = Stack("nfet", device.params["w"], device.params["l"], [source, drain], gate, [device.name])
    diffusion = draw_stack(block, stack, 0.0)
    drawing.box("nsdm", diffusion.grow(IMPLANT_ENCL))

    # p+ tap of the well, at the left of the device
    tap = drawing.rect("tap", -ISO_TAP_GAP - TAP_W, 0.0, -ISO_TAP_GAP, diffusion.y1)
    tap_strip(block, tap, "psdm", body)

    # deep n-well and the n-well ring that closes it
    hole = drawing.bbox().grow(ISO_HOLE_MARGIN)
    deep = hole.grow(DNWELL_INSIDE)
    outer = deep.grow(DNWELL_OUTSIDE)
    drawing.box("dnwell", deep)
    for side in (Box(outer.x0, outer.y0, outer.x1, hole.y0), Box(outer.x0, hole.y1, outer.x1, outer.y1),
                 Box(outer.x0, hole.y0, hole.x0, hole.y1), Box(hole.x1, hole.y0, outer.x1, hole.y1)):
        drawing.box("nwell", side)

    # The ring's n+ tap runs along its left side only, so that the pins from the hole cross bare n-well.
    x_centre = (outer.x0 + hole.x0) / 2
    ring_tap = drawing.rect("tap", x_centre - TAP_W / 2, outer.y0 + NWELL_ENCL + TAP_W,
                            x_centre + TAP_W / 2, outer.y1 - NWELL_ENCL - TAP_W)
    tap_strip(block, ring_tap, "nsdm", supply)
    return block


def tap_strip(block, tap, implant, net):
    """Contacts, li1 and met1 along a vertical tap, with a pin at its foot."""
    drawing = block.drawing
    drawing.box(implant, tap.grow(IMPLANT_ENCL))
    x = tap.center[0]
    li = licon_column(drawing, x, tap.y0, tap.y1, TAP_ENCL_LICON)
    cuts = mcon_column(drawing, x, li.y0, li.y1)
    strip = drawing.rect("met1", x - SD_STRIP / 2, cuts.y0 - M1_ENCL_MCON, x + SD_STRIP / 2, cuts.y1 + M1_ENCL_MCON)
    block.pins.append(Pin(net, snap(x), strip.y0 + SD_STRIP / 2))


# PLAN OF THE CELL

def symmetric(centre, outer):
    """Names with centre in the middle and outer split in two halves around it."""
    half = len(outer) // 2
    return outer[:half] + centre + outer[half:]


def plan(size, devices):
    """Rows of blocks from top to bottom, and whether each row sits in the n-well."""
    named = {device.name: device for device in devices}
    letters = [chr(ord("A") + index) for index in range(26)]

    # Tail reference mirror, 3/20 stacks of three on tgate. Each pass along the row
    # holds one device of every branch, the middle pass in reverse order, so the
    # vbn branches share the row's centroid.
    vbn = [f"MPV{letters[index]}" for index in range(size.tail_branches)]
    replicas = [f"MR{chain}" for chain in CHAINS]
    order = [replicas[0], "MPC", vbn[0], "MPT", *vbn[1:-1], "MPN", vbn[-1], "MSU", replicas[-1]]
    branches = [series(named, name) for name in order]
    mirror = [dummy("pfet", size.mirror_w, size.mirror_l, "vdd")]
    for level in range(size.mirror_stack):
        sequence = branches if level % 2 == 0 else branches[::-1]
        mirror += [series_stack("pfet", [branch[level]]) for branch in sequence]
    mirror += [dummy("pfet", size.mirror_w, size.mirror_l, "vdd")]

    # string reference mirror and the string sources, 32/20 stacks of two
    sources = [f"MP{chain}" for chain in CHAINS]
    string_mirror = [dummy("pfet", size.string_mirror_w / 2, size.string_mirror_l, "vdd")]
    string_mirror += [folded_pair_stack("pfet", series(named, name))
                      for name in (sources[0], "MPS", "MPR", sources[-1])]
    string_mirror += [dummy("pfet", size.string_mirror_w / 2, size.string_mirror_l, "vdd")]
    kick = series_stack("pfet", [named["MS1"]])

    # weak-inversion pair of the tail reference, MN2 amid MN1, with the chains' copies beside it
    wide = [f"MN1{letters[index]}" for index in range(size.pair_ratio)]
    copies = [f"MT{chain}" for chain in CHAINS]
    centre = [copies[0], "MN2", *copies[1:]]
    pair = [dummy("nfet", size.pair_w / 2, size.pair_l, "vss")]
    pair += [two_fingers("nfet", named[name]) for name in symmetric(centre, wide)]
    pair += [dummy("nfet", size.pair_w / 2, size.pair_l, "vss")]

    # string reference pair, MNR amid MNS, with its copies
    string_wide = [f"MNS{letters[index]}" for index in range(size.string_pair_ratio)]
    start = sorted(name for name in named if name.startswith("MSN"))
    returns = [f"MQ{chain}" for chain in CHAINS]
    inner = symmetric(["MNR"], start)
    inner = [returns[0], *inner, *returns[1:]]
    string_pair = [dummy("nfet", size.string_pair_w / 2, size.string_pair_l, "vss")]
    string_pair += [two_fingers("nfet", named[name]) for name in symmetric(inner, string_wide)]
    string_pair += [two_fingers("nfet", named["MNC"])]
    string_pair += [dummy("nfet", size.string_pair_w / 2, size.string_pair_l, "vss")]

    # self-cascode composite as one diffusion from tcas through tmid to vss
    upper = series(named, "MCT")
    composite = series_stack("nfet", upper + series(named, "MCB"))
    composite.columns[len(upper)] = upper[-1].nodes[2]

    # tail devices in series on vbn
    tails = [series_stack("nfet", series(named, name)) for name in ["MD", "MO"] + [f"MK{c}" for c in CHAINS]]

    # start-up, followers and the diode copies of M9, those on their own p-well apart
    diodes = [named[f"MC{chain}"] for chain in CHAINS]
    isolated = [device for device in diodes if device.nodes[3] != "vss"]
    small = [series_stack("nfet", [named[name]]) for name in ["MS2", "MS3", "MSD"] + [f"MF{c}" for c in CHAINS]]
    small += [series_stack("nfet", [device]) for device in diodes if device not in isolated]

    # resistors: the folded bodies in one group, each string in its own
    resistors = [device for device in devices if device.model == RESISTOR]
    chains = resistor_chains(resistors)
    strings = {chain: [c for c in chains if c[0].name.startswith(f"RS{chain}_")] for chain in CHAINS}
    folded = [c for c in chains if not any(c in group for group in strings.values())]
    routed = routed_nodes(devices, chains)
    ports = set(bias_ports(size))

    rows = [
        ([mos_block("mirror", "pfet", mirror)], True),
        ([mos_block("string_mirror", "pfet", string_mirror), mos_block("kick", "pfet", [kick])], True),
        ([mos_block("pair", "nfet", pair), mos_block("string_pair", "nfet", string_pair),
          mos_block("composite", "nfet", [composite])], False),
    ]
    others = [mos_block("tails", "nfet", tails), mos_block("small", "nfet", small)]
    others += [isolated_block(device, "vdd") for device in isolated]
    folded_block = resistor_group("folded", folded, routed, ports, "vss")

    # Each string takes the fewest rows that keep the resistor row within the widest row above it.
    for chain in CHAINS:
        if len(strings[chain]) != 1:
            raise ValueError(f"string {chain} is drawn in {len(strings[chain])} chains, not one")
    room = max(row_width(blocks) for blocks, _ in rows) - row_width([folded_block] + others)
    room = (room - len(CHAINS) * BLOCK_GAP) / len(CHAINS)
    string_blocks = [folded_string(f"string{chain}", strings[chain][0], routed, ports, room) for chain in CHAINS]
    return rows + [([folded_block] + string_blocks + others, False)]


def row_width(blocks):
    return sum(block.drawing.bbox().width for block in blocks) + (len(blocks) - 1) * BLOCK_GAP


def resistor_chains(resistors):
    """Resistors in series, in the order of the schematic."""
    chains = []
    for device in resistors:
        shared = set(device.nodes[:2]) & set(chains[-1][-1].nodes[:2]) if chains else set()
        if shared - {"vss"}:
            chains[-1].append(device)
        else:
            chains.append([device])
    return chains


def routed_nodes(devices, chains):
    """Nodes that a resistor group must bring out to a channel: a transistor's, and those that two chains share."""
    owners = {}
    for index, chain in enumerate(chains):
        for device in chain:
            for node in device.nodes[:2]:
                owners.setdefault(node, set()).add(index)
    routed = {node for node, found in owners.items() if len(found) > 1}
    for device in devices:
        if device.model != RESISTOR:
            routed.update(device.nodes[:3])
    return routed


# ROUTING

@dataclass
class Channel:
    tracks: dict            # net to the centre of its met2 track
    pins: list
    top: float
    bottom: float
    ties: dict = field(default_factory=dict)    # net to the x of the ring side that its track reaches


def make_channel(pins, top):
    """Tracks below top, one per net in the order the pins first name them."""
    nets = list(dict.fromkeys(pin.net for pin in pins))
    tracks = {net: snap(top - CHANNEL_MARGIN - TRACK / 2 - index * TRACK_PITCH) for index, net in enumerate(nets)}
    return Channel(tracks, pins, top, snap(top - channel_height(pins)))


def channel_height(pins):
    nets = set(pin.net for pin in pins)
    return 2 * CHANNEL_MARGIN + TRACK + (len(nets) - 1) * TRACK_PITCH if nets else 0.0


def draw_pins(drawing, channel):
    """Wires from each pin to its track, with two via1 at the track."""
    placed = sorted(channel.pins, key=lambda p: p.x)
    for pin in placed:
        y = channel.tracks[pin.net]
        low, high = sorted((pin.y, y))
        drawing.rect("met1", pin.x - SD_STRIP / 2, low, pin.x + SD_STRIP / 2, high)
        via_stack(drawing, pin.x, y, "met1", "met2", cuts=JOINT_CUTS)

    # pins closer than a via landing and a space must be of one net, whose landings are then joined
    for left, right in zip(placed, placed[1:]):
        gap = right.x - left.x
        if left.net != right.net and gap < PIN_SPACE - 1e-9:
            raise ValueError(f"pins of {left.net} and {right.net} are {gap:.3f} um apart at x = {left.x}")
        if left.net == right.net and gap < LANDING + METAL_SPACE["met1"]:
            y = channel.tracks[left.net]
            drawing.rect("met1", left.x, y - TRACK / 2, right.x, y + TRACK / 2)


def choose_trunks(channels, low, high):
    """A met3 trunk per net that has tracks in more than one channel, on a slot near its pins."""
    found = {}
    for channel in channels:
        for net in channel.tracks:
            found.setdefault(net, []).append(channel)
    slots = [snap(low + index * TRUNK_PITCH) for index in range(int((high - low) / TRUNK_PITCH) + 1)]
    taken, trunks = set(), {}
    multi = sorted((net for net, where in found.items() if len(where) > 1),
                   key=lambda net: -sum(len(c.pins) for c in found[net]))
    for net in multi:
        xs = [pin.x for channel in found[net] for pin in channel.pins if pin.net == net]
        target = sum(xs) / len(xs)
        slot = min((s for s in slots if s not in taken), key=lambda s: abs(s - target))
        taken.add(slot)
        trunks[net] = slot
    return trunks


def draw_tracks(drawing, channels, trunks):
    """Each net's met2 track across its pins, its trunk and its ring tie, and the met3 trunks."""
    half = LANDING / 2
    spans = {}
    for channel in channels:
        for net, y in channel.tracks.items():
            xs = [pin.x for pin in channel.pins if pin.net == net]
            if net in trunks:
                xs.append(trunks[net])
                spans.setdefault(net, []).append(y)
            tie = channel.ties.get(net)
            if tie is not None:
                xs.append(tie)
                via_stack(drawing, tie, y, "met1", "met2", cuts=JOINT_CUTS)
            drawing.rect("met2", min(xs) - half, y - TRACK / 2, max(xs) + half, y + TRACK / 2)
    for net, x in trunks.items():
        ys = spans[net]
        reach = (JOINT_CUTS * VIA2 + (JOINT_CUTS - 1) * VIA2_SPACE) / 2 + M3_ENCL_VIA2
        drawing.rect("met3", x - TRUNK / 2, min(ys) - reach, x + TRUNK / 2, max(ys) + reach)
        for y in ys:
            via_stack(drawing, x, y, "met2", "met3", cuts=JOINT_CUTS)


# RINGS

def even(box):
    """A box widened to whole hundredths of a micron, so that tap_ring's evenly spread cuts fall on the grid."""
    return Box(math.floor(round(box.x0 * 100, 6)) / 100, math.floor(round(box.y0 * 100, 6)) / 100,
               math.ceil(round(box.x1 * 100, 6)) / 100, math.ceil(round(box.y1 * 100, 6)) / 100)


def tap_bar(drawing, sides, y, kind):
    """A tap across a ring from its left side to its right side, with licon and li1 but no metal.

    The bar is one piece with the ring's tap, so the ring stays the only tie,
    and the met1 of the pins crosses its li1 freely.
    """
    left, right = sides[2], sides[3]
    bar = drawing.rect("tap", left.x0, y - RING / 2, right.x1, y + RING / 2)
    drawing.box("psdm" if kind == "p" else "nsdm", bar.grow(IMPLANT_ENCL))
    drawing.rect("li1", left.x0, y - CONT / 2 - LI_ENCL, right.x1, y + CONT / 2 + LI_ENCL)
    start = left.x1 + TAP_ENCL_LICON + CONT
    count = int((right.x0 - TAP_ENCL_LICON - CONT - start) / BAR_CUT_PITCH) + 1
    for index in range(count):
        x = start + index * BAR_CUT_PITCH
        drawing.rect("licon1", x, y - CONT / 2, x + CONT, y + CONT / 2)


# THE CELL

def place(top, block, dx, dy):
    """Copy a block's shapes into the cell, moved by (dx, dy), and return its records moved with them."""
    dx, dy = snap(dx), snap(dy)
    for polygon in block.drawing.cell.polygons:
        copy = polygon.copy()
        copy.translate(dx, dy)
        top.cell.add(copy)

    def moved(box):
        return Box(snap(box.x0 + dx), snap(box.y0 + dy), snap(box.x1 + dx), snap(box.y1 + dy))

    return Block(top, [Pin(pin.net, snap(pin.x + dx), pin.y + dy, pin.up) for pin in block.pins],
                 {name: [moved(box) for box in boxes] for name, boxes in block.gates.items()},
                 {name: moved(box) for name, box in block.bodies.items()}, dict(block.groups),
                 {name: [moved(box) for box in boxes] for name, boxes in block.dummies.items()},
                 [moved(box) for box in block.dummy_gates],
                 {name: moved(box) for name, box in block.labels.items()})


def draw_bias(size):
    """The layout of the bias cell at a size, with every device of bias_devices(size) drawn."""
    devices, _ = bias_devices(size)
    ports = bias_ports(size)
    cell = Block(Drawing("bias"))
    top = cell.drawing
    channels, well_channels, nfet_channels = [], [], []
    well_box = None
    width = 0.0
    y = 0.0
    rows = plan(size, devices)
    for number, (blocks, in_well) in enumerate(rows):
        boxes = [block.drawing.bbox() for block in blocks]
        height = max(box.height for box in boxes)
        pins = [pin for block in blocks for pin in block.pins]
        up_pins = [pin for pin in pins if pin.up]

        # channel above the row, for pins that leave upwards
        up_top = y
        y -= channel_height(up_pins)
        row_top = y
        row_bottom = snap(row_top - height)
        x = 0.0
        placed = []
        for block, box in zip(blocks, boxes):
            moved = place(top, block, x - box.x0, row_bottom - box.y0)
            placed += moved.pins
            cell.add(moved)
            x = snap(x + box.width + BLOCK_GAP)
        width = max(width, x - BLOCK_GAP)
        if up_pins:
            channels.append(make_channel([pin for pin in placed if pin.up], up_top))
        down = make_channel([pin for pin in placed if not pin.up], row_bottom)
        channels.append(down)
        y = row_bottom - channel_height(down.pins)
        row_box = Box(0.0, y, x - BLOCK_GAP, up_top)
        if in_well:
            well_channels.append(down)
            well_box = row_box if well_box is None else well_box.union(row_box)
        else:
            nfet_channels.append(down)
        last_in_well = in_well and (number + 1 == len(rows) or not rows[number + 1][1])
        if last_in_well:
            y -= WELL_MARGIN + RING + NWELL_ENCL + REGION_GAP

    # n-well of the pfet rows with its n+ ring, and the p+ guard ring round everything
    well_outer, well_sides = tap_ring(top, even(well_box.grow(WELL_MARGIN)), "n")
    well = well_outer.grow(NWELL_ENCL)
    content = Box(min(0.0, well.x0), y, max(width, well.x1), well.y1)
    _, guard_sides = tap_ring(top, even(content.grow(GUARD_MARGIN)), "p")

    # Tap bars inside the channels keep every diffusion within the 15 um of LU.2 and LU.3.
    for channel in well_channels:
        tap_bar(top, well_sides, snap((channel.top + channel.bottom) / 2), "n")
    for channel in nfet_channels:
        tap_bar(top, guard_sides, snap((channel.top + channel.bottom) / 2), "p")
    tap_bar(top, guard_sides, snap(well.y0 - BAR_GAP - RING / 2), "p")

    # tracks, ring ties and trunks
    for channel in channels:
        if "vdd" in channel.tracks and channel in well_channels:
            channel.ties["vdd"] = snap(well_sides[2].center[0])
        if "vss" in channel.tracks:
            channel.ties["vss"] = snap(guard_sides[2].center[0])
        draw_pins(top, channel)
    trunks = choose_trunks(channels, 1.0, width - 1.0)
    draw_tracks(top, channels, trunks)

    # PORTS
    for port in ports:
        channel = next((c for c in channels if port in c.tracks), None)
        if channel is None:
            if port not in cell.labels:
                raise ValueError(f"port {port} has neither a track nor a head to be labelled on")
            top.label("met1", port, cell.labels[port])
            continue
        y = channel.tracks[port]
        xs = [pin.x for pin in channel.pins if pin.net == port]
        x = min(xs)
        top.label("met2", port, Box(snap(x - 0.1), snap(y - 0.1), snap(x + 0.1), snap(y + 0.1)))

    drawn = set(cell.gates) | set(cell.bodies)
    missing = sorted(device.name for device in devices if device.name not in drawn)
    if missing:
        raise ValueError(f"devices not drawn: {', '.join(missing)}")
    return cell
