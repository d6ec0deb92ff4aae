import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicHermiteSpline, PchipInterpolator
from scipy.optimize import brentq

from . import corners, ngspice
from .kit import CORE_V
from .output import generated, note

TABLES = Path("tables")
WORK = Path("build/tables")
FIRST_LINE = generated("vantage-notch tables")
COLUMNS = ("l_um", "w_um", "vsb_v", "vds_v", "vgs_v", "id_a", "gm_s", "gds_s", "gmb_s", "cgg_f")

DEVICES = ("nfet_01v8", "pfet_01v8")
INSTANCES = {"nfet_01v8": "xn", "pfet_01v8": "xp"}
WIDTH_UM = 5
LENGTHS_UM = (0.5, 1, 2, 4, 8)
VGS_STEP = 0.05
VGS = tuple(round(step * VGS_STEP, 6) for step in range(round(CORE_V / VGS_STEP) + 1))
VSB_STEP = 0.2
VSB = tuple(round(step * VSB_STEP, 6) for step in range(round(0.8 / VSB_STEP) + 1))
VDS = (0.05, 0.1, 0.2, 0.35, 0.6, 1.0, CORE_V)
# model quantity, and the column that holds it
QUANTITIES = (("id", "id_a"), ("gm", "gm_s"), ("gds", "gds_s"), ("gmbs", "gmb_s"), ("cgg", "cgg_f"))

EDGE = 1e-9   # tolerance at the edges of the grid


class TableError(ValueError):
    pass


class OutOfRange(ValueError):
    pass


# SWEEP

def vector(device, index, quantity):
    return f"@m.{INSTANCES[device]}{index}.msky130_fd_pr__{device}[{quantity}]"


def raw_name(device, index, quantity):
    # ngspice files the drain current under i()
    name = vector(device, index, quantity)
    return f"i({name})" if quantity == "id" else name


def deck(corner):
    """One deck that sweeps both devices at every length, V_SB, V_DS and V_GS."""
    lines = [f"* gm/ID sweep of {' and '.join(DEVICES)} at {corner.name}", corners.header(corner).rstrip()]
    lines += [
        "vgs g 0 0",
        "vsb 0 b 0",
        f"vds d 0 {VDS[0]:g}",
        "* the pfet sees the mirrored gate, drain and bulk voltages",
        "egp gp 0 g 0 -1",
        "edp dp 0 d 0 -1",
        "ebp bp 0 b 0 -1",
    ]
    saved = []
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"xn{index} d g 0 b sky130_fd_pr__nfet_01v8 w={WIDTH_UM:g} l={length:g}")
        lines.append(f"xp{index} dp gp 0 bp sky130_fd_pr__pfet_01v8 w={WIDTH_UM:g} l={length:g}")
        for device in DEVICES:
            saved += [vector(device, index, quantity) for quantity, _ in QUANTITIES]

    lines += [".control", "set num_threads=1", "save " + " ".join(saved)]
    for step, vds in enumerate(VDS):
        lines += [
            f"alter vds dc={vds:g}",
            f"dc vgs 0 {VGS[-1]:g} {VGS_STEP:g} vsb 0 {VSB[-1]:g} {VSB_STEP:g}",
            f"write vds{step}.raw " + " ".join(saved),
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(corner, work=WORK):
    """Run one corner and give the table text of each device."""
    done = ngspice.run(deck(corner), Path(work) / corner.name)
    # values[device][quantity] has the axes L, V_SB, V_DS, V_GS
    shape = (len(LENGTHS_UM), len(VSB), len(VDS), len(VGS))
    values = {device: {quantity: np.empty(shape) for quantity, _ in QUANTITIES} for device in DEVICES}
    for step in range(len(VDS)):
        raw = done.raw(f"vds{step}.raw")
        scale = ngspice.trace(raw, raw.get_trace_names()[0])
        expected = np.tile(VGS, len(VSB))
        if scale.shape != expected.shape or np.max(np.abs(scale - expected)) > 1e-6:
            raise ngspice.SimulationError(f"{done.folder}: the V_GS sweep of vds{step}.raw is not the table's grid")
        for device in DEVICES:
            for index in range(len(LENGTHS_UM)):
                for quantity, _ in QUANTITIES:
                    trace = ngspice.trace(raw, raw_name(device, index, quantity))
                    values[device][quantity][index, :, step, :] = np.abs(trace).reshape(len(VSB), len(VGS))
    return {device: table_text(values[device]) for device in DEVICES}


def table_text(values):
    lines = [FIRST_LINE, " ".join(COLUMNS)]
    for i, length in enumerate(LENGTHS_UM):
        for j, vsb in enumerate(VSB):
            for k, vds in enumerate(VDS):
                for m, vgs in enumerate(VGS):
                    fields = [f"{length:g}", f"{WIDTH_UM:g}", f"{vsb:g}", f"{vds:g}", f"{vgs:g}"]
                    fields += [f"{values[quantity][i, j, k, m]:.6g}" for quantity, _ in QUANTITIES]
                    lines.append(" ".join(fields))
    return "\n".join(lines) + "\n"


def table_path(device, corner, folder=TABLES):
    return Path(folder) / f"{device}_{corner}.txt"


def build(jobs=2, work=WORK, corner_list=None):
    """Sweep every corner of the specification, at most jobs ngspice processes at a time.

    Returns the text of each table by file name.
    """
    corner_list = corner_list or corners.read()

    def one(corner):
        texts = sweep(corner, work)
        note(f"    {corner.name} swept")
        return texts

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        texts = list(pool.map(one, corner_list))
    return {table_path(device, corner.name, "").name: text[device]
            for corner, text in zip(corner_list, texts) for device in DEVICES}


# LOOKUP

@dataclass(frozen=True)
class Point:
    vgs: float          # V, magnitude
    id_per_w: float     # A/um
    gm_gds: float
    gmb_gm: float
    cgg_per_w: float    # F/um


class Curve:
    """One V_GS sweep at a fixed L, V_DS and V_SB.

    log(I_D) is a cubic Hermite spline whose slopes are the simulated gm/ID,
    so gm/ID between the grid points is the spline's derivative.
    """

    def __init__(self, vgs, log_id, gm_id, log_gds, gmb_gm, cgg):
        self.vgs = vgs
        self.gm_id = gm_id
        self.log_id = CubicHermiteSpline(vgs, log_id, gm_id)
        self.slope = self.log_id.derivative()
        self.log_gds = PchipInterpolator(vgs, log_gds)
        self.gmb_gm = PchipInterpolator(vgs, gmb_gm)
        self.cgg = PchipInterpolator(vgs, cgg)
        self.peak = int(np.argmax(gm_id))

    @property
    def range(self):
        return float(np.min(self.gm_id[self.peak:])), float(self.gm_id[self.peak])

    def solve(self, gm_id):
        """V_GS at which gm/ID, past its peak, first falls to the given value.

        The pfet's gm/ID has a shoulder in moderate inversion that rises
        again at long L, so a value there can be met more than once, and the
        lowest V_GS, the lowest current, is taken.
        """
        k = self.peak + int(np.argmax(self.gm_id[self.peak:] <= gm_id))
        if k == self.peak:
            return float(self.vgs[k])
        return brentq(lambda v: self.slope(v) - gm_id, self.vgs[k - 1], self.vgs[k], xtol=1e-9)


def common_range(curves):
    """The gm/ID range that every curve reaches."""
    ranges = [curve.range for curve in curves]
    return max(low for low, _ in ranges), min(high for _, high in ranges)


class Table:
    def __init__(self, path, lengths, vsb, vds, vgs, width, data):
        self.path = Path(path)
        self.lengths = lengths
        self.vsb = vsb
        self.vds = vds
        self.vgs = vgs
        self.width = width
        self.data = data   # column name to an array over L, V_SB, V_DS, V_GS
        self.along_vds = {}
        self.curves = {}

    @property
    def name(self):
        return self.path.stem

    def check(self, label, unit, grid, value):
        low, high = grid[0], grid[-1]
        if not low - EDGE <= value <= high + EDGE:
            raise OutOfRange(f"{label} = {value:g} {unit} is outside table {self.name} ({low:g} to {high:g} {unit})")
        return min(max(value, low), high)

    def bracket(self, label, unit, grid, value, log=False):
        """Grid indices around a value, with their weights."""
        value = self.check(label, unit, grid, value)
        i = min(int(np.searchsorted(grid, value, side="right")) - 1, len(grid) - 2)
        axis = np.log if log else (lambda x: x)
        t = float((axis(value) - axis(grid[i])) / (axis(grid[i + 1]) - axis(grid[i])))
        return [(index, weight) for index, weight in ((i, 1 - t), (i + 1, t)) if weight > EDGE]

    def curve(self, i, j, vds):
        """The sweep at L index i and V_SB index j, taken to any V_DS at fixed V_GS.

        gds rises by orders of magnitude from triode into saturation, so
        V_DS is followed with a monotone cubic over the whole column rather
        than a straight line between two points.
        """
        if (i, j) not in self.along_vds:
            current, gm, gds, gmb, cgg = (self.data[column][i, j] for _, column in QUANTITIES)
            columns = np.stack([np.log(current), np.log(gm / current), np.log(gds), gmb / gm, cgg])
            self.along_vds[i, j] = PchipInterpolator(self.vds, columns, axis=1)
        if (i, j, vds) not in self.curves:
            log_id, log_gm_id, log_gds, gmb_gm, cgg = self.along_vds[i, j](vds)
            self.curves[i, j, vds] = Curve(self.vgs, log_id, np.exp(log_gm_id), log_gds, gmb_gm, cgg)
        return self.curves[i, j, vds]

    def neighbours(self, l, vds, vsb):
        """The curves around (L, V_DS, V_SB), interpolated in log(L) and V_SB, and their weights."""
        found = []
        lengths = self.bracket("L", "um", self.lengths, l, log=True)
        bodies = self.bracket("V_SB", "V", self.vsb, vsb)
        vds = self.check("V_DS", "V", self.vds, vds)
        for i, length_weight in lengths:
            for j, body_weight in bodies:
                found.append((self.curve(i, j, vds), length_weight * body_weight))
        return found

    def gm_id_range(self, l, vds, vsb):
        """Lowest and highest gm/ID (1/V) that the table holds at a bias."""
        return common_range(curve for curve, _ in self.neighbours(l, vds, vsb))

    def lookup(self, gm_id, l, vds, vsb):
        """Bias and figures at a gm/ID (1/V), L (um), V_DS and V_SB (V, magnitudes).

        The kit's models are binned in L, and gm/gds between two grid lengths
        can be off by up to about 20%, so a device whose gm/gds matters
        should be drawn at a grid length.
        """
        found = self.neighbours(l, vds, vsb)
        low, high = common_range(curve for curve, _ in found)
        if not low - EDGE <= gm_id <= high + EDGE:
            raise OutOfRange(f"gm/ID = {gm_id:g} /V is outside table {self.name} at L = {l:g} um, "
                             f"V_DS = {vds:g} V, V_SB = {vsb:g} V ({low:.4g} to {high:.4g} /V)")
        gm_id = min(max(gm_id, low), high)

        vgs = log_id = log_gm_gds = gmb_gm = cgg = 0.0
        for curve, weight in found:
            v = curve.solve(gm_id)
            log_current = float(curve.log_id(v))
            vgs += weight * v
            log_id += weight * log_current
            log_gm_gds += weight * (math.log(gm_id) + log_current - float(curve.log_gds(v)))
            gmb_gm += weight * float(curve.gmb_gm(v))
            cgg += weight * float(curve.cgg(v))
        return Point(vgs, math.exp(log_id) / self.width, math.exp(log_gm_gds), gmb_gm, cgg / self.width)


def read(path):
    """A table file, checked to be a full grid of positive figures."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TableError(f"no gm/ID table {path}; run vantage-notch tables") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise TableError(f"{path}: no header line")
    columns = lines[0][1].split()
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise TableError(f"{path}: missing column {', '.join(missing)}")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(columns):
            raise TableError(f"{path}:{number}: {len(fields)} fields, the header names {len(columns)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TableError(f"{path}:{number}: a field is not a number: {line.strip()!r}") from None
    if not rows:
        raise TableError(f"{path}: no rows")
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise TableError(f"{path}: a field is not finite")
    column = {name: values[:, columns.index(name)] for name in COLUMNS}

    width = column["w_um"][0]
    if np.any(column["w_um"] != width) or not width > 0:
        raise TableError(f"{path}: w_um must be one positive value")
    for _, name in QUANTITIES:
        if np.any(column[name] <= 0):
            raise TableError(f"{path}: {name} must be positive")

    axes = ("l_um", "vsb_v", "vds_v", "vgs_v")
    grid = [np.unique(column[name]) for name in axes]
    shape = tuple(len(axis) for axis in grid)
    if len(rows) != math.prod(shape) or min(shape) < 2:
        raise TableError(f"{path}: the rows do not form a full grid of at least two values "
                         f"per axis over {', '.join(axes)}")
    order = np.lexsort([column[name] for name in reversed(axes)])
    for axis, name in enumerate(axes):
        expected = np.broadcast_to(grid[axis].reshape([-1 if a == axis else 1 for a in range(4)]), shape)
        if np.any(column[name][order].reshape(shape) != expected):
            raise TableError(f"{path}: the rows do not form a full grid over {', '.join(axes)}")
    data = {c: column[c][order].reshape(shape) for _, c in QUANTITIES}
    return Table(path, *grid, width, data)


def load(device, corner, folder=TABLES):
    """The table of a device (nfet_01v8 or pfet_01v8) at a corner name such as tt or ss_hot."""
    if device not in DEVICES:
        raise TableError(f"no gm/ID table for device {device!r}; known: {', '.join(DEVICES)}")
    return read(table_path(device, corner, folder))
