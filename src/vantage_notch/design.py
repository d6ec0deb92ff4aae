import math
import re
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from . import corners, kit

T0 = 300.15                # kelvin at which the bias law is stated
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
GAIN_DB = (-20.0, 20.0)    # Gm0 R_P
UNIT_GM = (1e-6, 1e-3)
REJECTION = (1.5, 100.0)   # multiples of the notch
WELLS = ("isolated", "substrate")   # where Gm1's triode devices, its replica and gm_in's pair sit
MOS_LEAST_W = 0.42         # um, nfet_01v8 and pfet_01v8
RESISTOR_LEAST_W = 0.35    # um, res_xhigh_po
GM_IN_ATTEMPTS = 3
TRIM_CODES = 32            # the 5-bit trim

# RANGES OF THE DESIGN CHOICES
CURRENT_A = (1e-9, 1e-3)
TAIL_EXPONENT = (-2.0, 2.0)
OVERDRIVE_V = (0.0, 1.0)
NOISE_FREQUENCY_HZ = (10.0, 100e6)
TUNE_STEPS = (1, 30)       # simulations per tune, so a large count stalls the sizing
SWITCH_W_UM = (MOS_LEAST_W, 20.0)
SWITCH_L_UM = (0.15, 4.0)
FILTER_F = (0.1e-12, 10e-12)
SHARE = (1e-3, 0.5)
SETTLE_S = (1e-9, 1e-3)
LEAKAGE_A = (1e-12, 1e-6)
RANGES = {
    # table, key: range, unit
    ("bias", "tail_current_a"): (CURRENT_A, " A"),
    ("bias", "replica_current_a"): (CURRENT_A, " A"),
    ("bias", "tail_exponent"): (TAIL_EXPONENT, ""),
    ("bias", "fixed_overdrive_v"): (OVERDRIVE_V, " V"),
    ("bias", "codes_v"): (OVERDRIVE_V, " V"),
    ("sizing", "tune_steps"): (TUNE_STEPS, ""),
    ("gm_in", "tune_steps"): (TUNE_STEPS, ""),
    ("study", "noise_frequency_hz"): (NOISE_FREQUENCY_HZ, " Hz"),
    ("study", "bias_current_a"): (CURRENT_A, " A"),
    ("cmfb", "current_a"): (CURRENT_A, " A"),
    **{("dac5", f"{device}_{side}_um"): (bounds, " um")
       for device in ("pass_n", "pass_p", "inverter_n", "inverter_p")
       for side, bounds in (("w", SWITCH_W_UM), ("l", SWITCH_L_UM))},
    ("dac5", "filter_c_f"): (FILTER_F, " F"),
    ("dac5", "error_share"): (SHARE, ""),
    ("dac5", "path_share"): (SHARE, ""),
    ("dac5", "settle_s"): (SETTLE_S, " s"),
    ("dac5", "leakage_a"): (LEAKAGE_A, " A"),
}


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Targets:
    name: str
    notch_hz: float
    cutoff_hz: float       # where abs(H)^2 is half its DC value
    rejection: float       # abs(H) is reported at this multiple of the notch
    unit_gm_siemens: float
    passband: str
    dc_gain_db: float
    supply_v: float

    @property
    def rejection_hz(self):
        return self.rejection * self.notch_hz


@dataclass(frozen=True)
class Operating:
    core_cm: float         # X and Y, the inputs and outputs of Gm2 and Gm3
    output_cm: float       # the section's output, which is Gm1's input


@dataclass(frozen=True)
class BiasLaw:
    """Bias of a gm_unit as the bias cell must provide it, stated against temperature.

    The tail current goes as (T/T0)^alpha and does not follow any resistor
    corner. vctrl and vgate sit an overdrive above a replica of M9 whose
    source is held at the degeneration midpoint; both overdrives and the
    replica current are proportional to absolute temperature.
    """
    tail_current: float
    tail_exponent: float
    replica_current: float
    fixed_overdrive: float     # vgate above the replica, at T0
    codes: tuple               # vctrl overdrives at T0, one per code of the trim
    middle_code: int           # where M9 is tuned to the unit Gm at tt, and where the studies hold the cell

    @property
    def middle(self):
        return self.codes[self.middle_code]

    def at(self, kelvin):
        scale = kelvin / T0
        return {
            "tail_current": self.tail_current * scale ** self.tail_exponent,
            "replica_current": self.replica_current * scale,
            "fixed_overdrive": self.fixed_overdrive * scale,
            "codes": [code * scale for code in self.codes],
            "middle": self.middle * scale,
        }


@dataclass(frozen=True)
class SizingChoices:
    """What the gm/ID sizing of gm_unit starts from."""
    pair_gm_id: float
    pair_l: float
    pair_fingers: int
    tail_l: float
    load_l: float
    tune_l: float
    fixed_w: float
    fixed_l: float
    source_gm_id: tuple        # (tail, load) gm/ID pairs, tried in order
    min_margin: float          # V_DS - V_DSAT of every saturated device at every corner
    tune_steps: int
    tune_tolerance: float      # Gm at the middle code against the unit Gm, at tt
    tune_width: tuple          # least and greatest width of M9 and M10, um


@dataclass(frozen=True)
class BiasDevices:
    """Devices of the bias cell that are chosen, W and L in um."""
    # tail reference, no resistor
    mirror_w: float            # each PMOS of a mirror stack
    mirror_l: float
    mirror_stack: int          # PMOS in series per branch
    tail_branches: int         # mirror branches into the vbn diode
    pair_w: float              # weak-inversion pair, one unit
    pair_l: float
    pair_ratio: int            # units on the wide side
    composite_w: float         # self-cascode composite, each device
    composite_l: float
    composite_stack: int       # devices in series in each half
    diode_stack: int           # tail devices in series in the vbn diode
    # string reference over res_xhigh_po
    string_pair_w: float
    string_pair_l: float
    string_pair_ratio: int
    string_mirror_w: float
    string_mirror_l: float
    string_mirror_stack: int   # PMOS in series per branch, and in each string's source
    resistor_w: float          # every res_xhigh_po of the cell and of the strings
    string_resistor_l: float
    # replica of the output common mode for Gm1's chain
    ocm_ratio: int             # its resistor is ocm_ratio R_P and carries I0/ocm_ratio
    ocm_stack: int             # tail devices in series that set that current
    gm1_well: str              # "isolated": chain 1's replica, like Gm1's triode devices, in a p-well on its source


@dataclass(frozen=True)
class BiasChoices(BiasDevices):
    """The bias cell's chosen devices, and what its benches hold."""
    vcm_divider_l: float       # both halves together
    tail_drain: float          # V_DS of the tail copy in the bias benches
    rail_margin: float         # every vctrl, vgate and string top at least this far below VDD


@dataclass(frozen=True)
class GmInChoices:
    """What the gm/ID sizing of gm_in starts from, and its design targets."""
    pair_choices: tuple        # (gm/ID, L in um) of the pair, tried in order
    pair_well: str             # "isolated" ties each pair device's p-well to its source
    resistor_w: float          # R_S and R_P
    tail_branches: int
    tail_stack: int
    tune_steps: int
    tune_tolerance: float      # Gm0 at tt against its value
    degeneration_range: tuple  # least and greatest length of R_S, um
    noise_corner: str
    noise_limit: float         # pair, degeneration and tail at the output, nV^2/Hz
    tail_share: float          # the tail's part of that noise
    min_margin: float          # V_DS - V_DSAT of the tail at every corner
    thd_limit: float           # dBc at every corner


@dataclass(frozen=True)
class Study:
    mim_spread: float          # cap high with ss against cap low with ff
    noise_frequency: float
    gm_spread: float
    notch_spread: float
    gm2_noise_pa: float        # (i_outp - i_outn), pA/rtHz
    supply_growth: float
    gm1_tolerance: float       # Gm1/Gm2 within 1 plus or minus this at every code and corner
    bias_current: float        # the bias cell's supply at tt, A

    @property
    def targets(self):
        return {"gm_spread": self.gm_spread, "notch_spread": self.notch_spread,
                "gm2_noise_pa": self.gm2_noise_pa, "supply_growth": self.supply_growth}


@dataclass(frozen=True)
class CmfbChoices:
    """The common-mode loops of X and Y: devices, compensation of each, and the design targets of their benches."""
    resistor_w: float          # every res_xhigh_po of the loops
    sense_l: float             # each sensing resistor, bodies in series
    pmirror_w: float
    pmirror_l: float
    nmirror_w: float
    nmirror_l: float
    nmirror_stack: int
    x_degeneration_l: float    # between the pair's sources, 0 to join them
    x_sense_c: float           # across each sensing resistor, F
    x_miller_c: float          # from vbp to each sensed node, F
    x_hold_c: float            # from vbp to vdd, F
    x_hold_l: float            # in series with the hold capacitor
    y_degeneration_l: float
    y_sense_c: float
    y_miller_c: float
    y_hold_c: float
    y_hold_l: float
    step_v: float              # vcm step of the benches
    phase_margin_deg: float    # design targets, not limits of the specification
    overshoot_pct: float
    settle_pct: float
    current_a: float           # both loops together, at tt
    sense_least_ohm: float     # each sensing resistor, at every corner

    def node(self, name):
        """The compensation choices of the loop of one node, x or y."""
        keys = ("degeneration_l", "sense_c", "miller_c", "hold_c", "hold_l")
        return {key: getattr(self, f"{name}_{key}") for key in keys}


@dataclass(frozen=True)
class Dac5Choices:
    """The trim DAC's transmission gates, decoder and filters, and the design targets of its pass bench."""
    pass_n_w: float            # nfet_01v8 of each transmission gate, um
    pass_n_l: float
    pass_p_w: float            # pfet_01v8 of each transmission gate
    pass_p_l: float
    inverter_n_w: float        # the decoder's inverter of each bit
    inverter_n_l: float
    inverter_p_w: float
    inverter_p_l: float
    filter_c: float            # MiM on each vctrl, F
    error_share: float         # vctrl less its tap at DC, against the least step of the string
    path_share: float          # the selected path against the tap's own resistance
    settle_s: float            # a code change from one end of the string to the other settles within this
    leakage_a: float           # static supply at every code


@dataclass(frozen=True)
class NoiseBudget:
    """Differential output noise of the section at the study's frequency, nV^2/Hz per row, besides Gm0's own."""
    r_p: float                 # both sides
    gm2: float
    rest: float                # Gm1, Gm3, the loops and the bias cell


@dataclass(frozen=True)
class Design:
    path: Path
    targets: Targets
    operating: Operating
    bias: BiasLaw
    sizing: SizingChoices
    study: Study
    bias_cell: BiasChoices
    cmfb: CmfbChoices
    gm_in: GmInChoices
    noise_budget: NoiseBudget
    dac5: Dac5Choices

    @property
    def name(self):
        return self.targets.name

    @property
    def supply(self):
        return self.targets.supply_v

    def outputs(self, cells="cells", docs="doc"):
        """Paths that `vantage-notch size` writes for this section."""
        return {
            "ideal": Path(cells) / f"{self.name}_ideal.spice",
            "sizes": Path(cells) / f"{self.name}_sizes.toml",
            "report": Path(docs) / f"{self.name}_sizing.txt",
        }


# READING

TABLES = {
    "section": (Targets, {"notch_hz": "notch_hz", "cutoff_hz": "cutoff_hz", "rejection": "rejection",
                          "unit_gm_siemens": "unit_gm_siemens", "passband": "passband",
                          "dc_gain_db": "dc_gain_db", "supply_v": "supply_v", "name": "name"}),
    "operating": (Operating, {"core_cm_v": "core_cm", "output_cm_v": "output_cm"}),
    "bias": (BiasLaw, {"tail_current_a": "tail_current", "tail_exponent": "tail_exponent",
                       "replica_current_a": "replica_current", "fixed_overdrive_v": "fixed_overdrive",
                       "codes_v": "codes", "middle_code": "middle_code"}),
    "sizing": (SizingChoices, {"pair_gm_id": "pair_gm_id", "pair_l_um": "pair_l", "pair_fingers": "pair_fingers",
                               "tail_l_um": "tail_l", "load_l_um": "load_l", "tune_l_um": "tune_l",
                               "fixed_w_um": "fixed_w", "fixed_l_um": "fixed_l",
                               "source_gm_id": "source_gm_id", "min_margin_v": "min_margin",
                               "tune_steps": "tune_steps", "tune_tolerance": "tune_tolerance",
                               "tune_w_um": "tune_width"}),
    "bias_cell": (BiasChoices, {"mirror_w_um": "mirror_w", "mirror_l_um": "mirror_l", "mirror_stack": "mirror_stack",
                                "tail_branches": "tail_branches", "pair_w_um": "pair_w", "pair_l_um": "pair_l",
                                "pair_ratio": "pair_ratio", "composite_w_um": "composite_w",
                                "composite_l_um": "composite_l", "composite_stack": "composite_stack",
                                "diode_stack": "diode_stack", "string_pair_w_um": "string_pair_w",
                                "string_pair_l_um": "string_pair_l", "string_pair_ratio": "string_pair_ratio",
                                "string_mirror_w_um": "string_mirror_w", "string_mirror_l_um": "string_mirror_l",
                                "string_mirror_stack": "string_mirror_stack",
                                "resistor_w_um": "resistor_w", "string_resistor_l_um": "string_resistor_l",
                                "ocm_ratio": "ocm_ratio", "ocm_stack": "ocm_stack", "gm1_well": "gm1_well",
                                "vcm_divider_l_um": "vcm_divider_l", "tail_drain_v": "tail_drain",
                                "rail_margin_v": "rail_margin"}),
    "cmfb": (CmfbChoices, {"resistor_w_um": "resistor_w", "sense_l_um": "sense_l", "pmirror_w_um": "pmirror_w",
                           "pmirror_l_um": "pmirror_l", "nmirror_w_um": "nmirror_w", "nmirror_l_um": "nmirror_l",
                           "nmirror_stack": "nmirror_stack",
                           **{f"{node}_{key}": f"{node}_{field}" for node in ("x", "y") for key, field in (
                               ("degeneration_l_um", "degeneration_l"), ("sense_c_f", "sense_c"),
                               ("miller_c_f", "miller_c"), ("hold_c_f", "hold_c"), ("hold_l_um", "hold_l"))},
                           "step_v": "step_v", "phase_margin_deg": "phase_margin_deg",
                           "overshoot_pct": "overshoot_pct", "settle_pct": "settle_pct",
                           "current_a": "current_a", "sense_least_ohm": "sense_least_ohm"}),
    "gm_in": (GmInChoices, {"pair_choices": "pair_choices", "pair_well": "pair_well", "resistor_w_um": "resistor_w",
                            "tail_branches": "tail_branches", "tail_stack": "tail_stack",
                            "tune_steps": "tune_steps", "tune_tolerance": "tune_tolerance",
                            "degeneration_l_um": "degeneration_range", "noise_corner": "noise_corner",
                            "noise_limit_nv2": "noise_limit", "tail_share": "tail_share",
                            "min_margin_v": "min_margin", "thd_limit_dbc": "thd_limit"}),
    "study": (Study, {"mim_spread": "mim_spread", "noise_frequency_hz": "noise_frequency",
                      "gm_spread": "gm_spread", "notch_spread": "notch_spread",
                      "gm2_noise_pa": "gm2_noise_pa", "supply_growth": "supply_growth",
                      "gm1_tolerance": "gm1_tolerance", "bias_current_a": "bias_current"}),
    "noise_budget": (NoiseBudget, {"r_p_nv2": "r_p", "gm2_nv2": "gm2", "rest_nv2": "rest"}),
    "dac5": (Dac5Choices, {"pass_n_w_um": "pass_n_w", "pass_n_l_um": "pass_n_l", "pass_p_w_um": "pass_p_w",
                           "pass_p_l_um": "pass_p_l", "inverter_n_w_um": "inverter_n_w",
                           "inverter_n_l_um": "inverter_n_l", "inverter_p_w_um": "inverter_p_w",
                           "inverter_p_l_um": "inverter_p_l", "filter_c_f": "filter_c",
                           "error_share": "error_share", "path_share": "path_share", "settle_s": "settle_s",
                           "leakage_a": "leakage_a"}),
}


def number(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where} must be a number, got {value!r}")
    return float(value)


def numbers(where, value):
    if not isinstance(value, list) or not value:
        raise SpecError(f"{where} must be a list of numbers, got {value!r}")
    if all(isinstance(item, list) for item in value):
        return tuple(tuple(number(where, x) for x in item) for item in value)
    return tuple(number(where, item) for item in value)


def table(path, data, title):
    kind, keys = TABLES[title]
    found = data.get(title)
    if not isinstance(found, dict):
        raise SpecError(f"{path} has no [{title}] table")
    missing = [key for key in keys if key not in found]
    if missing:
        raise SpecError(f"{path}: [{title}] lacks {', '.join(missing)}")
    unknown = sorted(set(found) - set(keys))
    if unknown:
        raise SpecError(f"{path}: unknown key {', '.join(unknown)} in [{title}]")
    types = {item.name: item.type for item in fields(kind)}
    values = {}
    for key, field in keys.items():
        value, where = found[key], f"{path}: [{title}] {key}"
        if types[field] is str:
            if not isinstance(value, str):
                raise SpecError(f"{where} must be text, got {value!r}")
        elif types[field] is int:
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise SpecError(f"{where} must be a whole number of at least 1, got {value!r}")
        elif types[field] is tuple:
            value = numbers(where, value)
        else:
            value = number(where, value)
        values[field] = value
    return kind(**values)


def within(path, label, value, bounds, unit=""):
    low, high = bounds
    if not low <= value <= high:
        raise SpecError(f"{path}: {label} of {value:g}{unit} is outside {low:g}{unit} to {high:g}{unit}")


def check(design):
    path, targets = design.path, design.targets
    if not NAME.fullmatch(targets.name):
        raise SpecError(f"{path}: name {targets.name!r} must be a plain identifier "
                        "(a letter, then letters, digits or _), because files and subcircuits are named after it")
    for key in ("notch_hz", "cutoff_hz"):
        if not getattr(targets, key) > 0:
            raise SpecError(f"{path}: {key} must be positive, got {getattr(targets, key)}")
    if targets.cutoff_hz >= targets.notch_hz:
        raise SpecError(f"{path}: the cutoff {targets.cutoff_hz} Hz must lie below the notch {targets.notch_hz} Hz")
    if targets.passband != "maximally flat":
        raise SpecError(f"{path}: passband {targets.passband!r} is not supported; only 'maximally flat' is")
    if not targets.unit_gm_siemens > 0:
        raise SpecError(f"{path}: unit_gm_siemens must be positive, got {targets.unit_gm_siemens}")
    within(path, "unit_gm_siemens", targets.unit_gm_siemens, UNIT_GM, " S")
    within(path, "dc_gain_db", targets.dc_gain_db, GAIN_DB, " dB")
    within(path, "rejection", targets.rejection, REJECTION, " times the notch")
    if not kit.CORE_SUPPLY[0] <= targets.supply_v <= kit.CORE_SUPPLY[1]:
        raise SpecError(f"{path}: supply_v of {targets.supply_v:g} V is not one the core devices take "
                        f"(nfet_01v8 and pfet_01v8, {kit.CORE_SUPPLY[0]:g} to {kit.CORE_SUPPLY[1]:g} V)")

    operating = design.operating
    for label, value in (("core_cm_v", operating.core_cm), ("output_cm_v", operating.output_cm)):
        within(path, label, value, (0.0, targets.supply_v), " V")

    bias = design.bias
    if not bias.fixed_overdrive > 0:
        raise SpecError(f"{path}: fixed_overdrive_v must be positive, got {bias.fixed_overdrive:g}")
    if any(isinstance(code, tuple) for code in bias.codes):
        raise SpecError(f"{path}: codes_v must be a flat list of overdrives")
    if len(bias.codes) != TRIM_CODES or any(b <= a for a, b in zip(bias.codes, bias.codes[1:])) \
            or bias.codes[0] <= 0:
        raise SpecError(f"{path}: codes_v must be {TRIM_CODES} rising positive overdrives, one per code of the trim")
    if isinstance(bias.middle_code, bool) or not isinstance(bias.middle_code, int) \
            or not 0 <= bias.middle_code < len(bias.codes):
        raise SpecError(f"{path}: middle_code must be a code from 0 to {len(bias.codes) - 1}, got {bias.middle_code!r}")

    sizing = design.sizing
    if sizing.pair_fingers % 4:
        raise SpecError(f"{path}: pair_fingers must be a multiple of 4, got {sizing.pair_fingers}")
    if any(not isinstance(item, tuple) or len(item) != 2 for item in sizing.source_gm_id):
        raise SpecError(f"{path}: source_gm_id must be a list of [tail, load] pairs")
    if len(sizing.tune_width) != 2 or not 0 < sizing.tune_width[0] < sizing.tune_width[1]:
        raise SpecError(f"{path}: tune_w_um must be [least, greatest] with 0 < least < greatest")
    if not 0 < sizing.tune_tolerance < 0.5:
        raise SpecError(f"{path}: tune_tolerance must lie between 0 and 0.5, got {sizing.tune_tolerance:g}")

    cell = design.bias_cell
    within(path, "tail_drain_v", cell.tail_drain, (0.0, targets.supply_v), " V")
    within(path, "rail_margin_v", cell.rail_margin, (0.0, targets.supply_v / 2), " V")
    if cell.gm1_well not in WELLS:
        raise SpecError(f"{path}: gm1_well must be one of {', '.join(WELLS)}, got {cell.gm1_well!r}")

    gm_in = design.gm_in
    if (len(gm_in.pair_choices) > GM_IN_ATTEMPTS
            or any(not isinstance(item, tuple) or len(item) != 2 or min(item) <= 0 for item in gm_in.pair_choices)):
        raise SpecError(f"{path}: pair_choices must be one to {GM_IN_ATTEMPTS} positive [gm/ID, L] pairs")
    if gm_in.pair_well not in WELLS:
        raise SpecError(f"{path}: pair_well must be one of {', '.join(WELLS)}, got {gm_in.pair_well!r}")
    if len(gm_in.degeneration_range) != 2 or not 0 < gm_in.degeneration_range[0] < gm_in.degeneration_range[1]:
        raise SpecError(f"{path}: degeneration_l_um must be [least, greatest] with 0 < least < greatest")
    if not 0 < gm_in.tune_tolerance < 0.5:
        raise SpecError(f"{path}: the tune_tolerance of [gm_in] must lie between 0 and 0.5, "
                        f"got {gm_in.tune_tolerance:g}")
    if not 0 < gm_in.tail_share < 1:
        raise SpecError(f"{path}: tail_share must lie between 0 and 1, got {gm_in.tail_share:g}")
    for label, value in (("resistor_w_um", gm_in.resistor_w), ("noise_limit_nv2", gm_in.noise_limit),
                         ("min_margin_v", gm_in.min_margin)):
        if not value > 0:
            raise SpecError(f"{path}: {label} must be positive, got {value:g}")
    if not gm_in.thd_limit < 0:
        raise SpecError(f"{path}: thd_limit_dbc must be negative, got {gm_in.thd_limit:g}")
    known = [corner.name for corner in corners.read()]
    if gm_in.noise_corner not in known:
        raise SpecError(f"{path}: [gm_in] noise_corner {gm_in.noise_corner!r} is not a corner of the specification; "
                        f"known: {', '.join(known)}")

    for label, value in design.study.targets.items():
        if not value > 0:
            raise SpecError(f"{path}: the study target {label} must be positive, got {value:g}")
    for label, value in (("r_p_nv2", design.noise_budget.r_p), ("gm2_nv2", design.noise_budget.gm2),
                         ("rest_nv2", design.noise_budget.rest)):
        if not value > 0:
            raise SpecError(f"{path}: the noise budget {label} must be positive, got {value:g}")
    check_cmfb(path, design.cmfb, targets.supply_v)
    check_ranges(design)
    if not bias.fixed_overdrive < bias.codes[0]:
        raise SpecError(f"{path}: fixed_overdrive_v must lie below code 0, because vgate sits below the codes "
                        "on each string")
    return design


def check_ranges(design):
    """Currents, frequencies, overdrives and step counts within what a designer would choose."""
    for (title, key), (bounds, unit) in RANGES.items():
        value = getattr(getattr(design, title), TABLES[title][1][key])
        for item in value if isinstance(value, tuple) else (value,):
            within(design.path, f"[{title}] {key}", item, bounds, unit)


def check_cmfb(path, loops, supply):
    for label, value, least in (("resistor_w_um", loops.resistor_w, RESISTOR_LEAST_W),
                                ("pmirror_w_um", loops.pmirror_w, MOS_LEAST_W),
                                ("nmirror_w_um", loops.nmirror_w, MOS_LEAST_W)):
        if not value >= least:
            raise SpecError(f"{path}: [cmfb] {label} of {value:g} um is below the {least:g} um the kit draws")
    for label, value in (("sense_l_um", loops.sense_l), ("pmirror_l_um", loops.pmirror_l),
                         ("nmirror_l_um", loops.nmirror_l), ("step_v", loops.step_v),
                         ("phase_margin_deg", loops.phase_margin_deg), ("overshoot_pct", loops.overshoot_pct),
                         ("settle_pct", loops.settle_pct), ("current_a", loops.current_a),
                         ("sense_least_ohm", loops.sense_least_ohm)):
        if not value > 0:
            raise SpecError(f"{path}: [cmfb] {label} must be positive, got {value:g}")
    for node in ("x", "y"):
        choices = loops.node(node)
        for key in ("degeneration_l", "hold_l"):
            if choices[key] < 0:
                raise SpecError(f"{path}: [cmfb] {node}_{key}_um must be zero or positive, got {choices[key]:g}")
        for key in ("sense_c", "miller_c", "hold_c"):
            value = choices[key]
            if value and not kit.MIM_FARAD[0] <= value <= kit.MIM_FARAD[1]:
                raise SpecError(f"{path}: [cmfb] {node}_{key}_f of {value:g} F is neither 0 nor what the kit's MiM "
                                f"can build ({kit.MIM_FARAD[0]:g} to {kit.MIM_FARAD[1]:g} F)")
        if choices["hold_l"] and not choices["hold_c"]:
            raise SpecError(f"{path}: [cmfb] {node}_hold_l_um needs a hold capacitor in series")
    if not loops.step_v < supply / 10:
        raise SpecError(f"{path}: [cmfb] step_v of {loops.step_v:g} V is no small step")
    if not loops.overshoot_pct < 100 or not loops.phase_margin_deg < 90:
        raise SpecError(f"{path}: [cmfb] targets of {loops.phase_margin_deg:g} degrees and "
                        f"{loops.overshoot_pct:g} % cannot be met by any loop")


def read(path):
    """Targets and design choices of a section, checked."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(f"cannot read targets {path}: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path} is not valid TOML: {error}") from None
    parts = {title: table(path, data, title) for title in TABLES}
    unknown = sorted(set(data) - set(TABLES))
    if unknown:
        raise SpecError(f"{path}: unknown table {', '.join(unknown)}")
    return check(Design(path, parts["section"], parts["operating"], parts["bias"], parts["sizing"], parts["study"],
                        parts["bias_cell"], parts["cmfb"], parts["gm_in"], parts["noise_budget"], parts["dac5"]))


def check_section(design, section):
    """Refuse derived values that the kit cannot build."""
    path = design.path
    for label, value, (low, high), unit, device in (
            ("R_P", section.r_p, kit.XHIGH_PO_OHM, "Ohm", "res_xhigh_po"),
            ("C_F", section.c_f, kit.MIM_FARAD, "F", "MiM"),
            ("C_L", section.c_l, kit.MIM_FARAD, "F", "MiM")):
        if not low <= value <= high:
            raise SpecError(f"{path}: the targets need {label} = {value:.4g} {unit}, outside what the kit's "
                            f"{device} can build ({low:g} to {high:g} {unit})")
    return section
