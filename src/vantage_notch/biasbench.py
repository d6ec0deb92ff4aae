import math
import time
import tomllib
from pathlib import Path

from . import corners, ngspice
from .bias import (CHAINS, bias_ports, code_port, current_sources, device_kinds, headroom, read_bias_size, string_nodes,
                   string_source)
from .benchdeck import BenchError
from .output import note
from .restore import restore

# the bias cell's loads as a section puts them: a tail copy at the pair's source voltage,
# vcm, vgate and the code taps into gates only
DECK = """\
* bias {title}
{header}
.include {netlist}
{supply}
Xbias {ports} bias
Vtail tail 0 {tail_drain:g}
Xtail tail vbn 0 0 sky130_fd_pr__nfet_01v8 w={tail_w:g} l={tail_l:g}
.control
set num_threads=1
{analysis}
.endc
.end
"""
OPERATING = """\
save all {saves}
op
let tail_a = -i(Vtail)
let string_a = {string}
let string_v = {span}
let vcm_v = v(vcm)
let supply_a = -i(Vdd)
let branch_a = {branch}
let resistor_v = v(xbias.ssource)
let ocm_a = {ocm}
print tail_a string_a string_v vcm_v supply_a branch_a resistor_v ocm_a
{nodes}
print {saves}"""
RAMP = """\
option method=gear
tran {step:g} {stop:g} 0 {step:g} uic
let string_span = {span}
meas tran tail_i find i(Vtail) at={stop:g}
meas tran string_end find string_span at={stop:g}
meas tran vcm_end find v(vcm) at={stop:g}
let tail_a = -tail_i
let string_v = string_end
let vcm_v = vcm_end
print tail_a string_v vcm_v"""
# the string's figure is a voltage across chain 2's string, between ports, because an extraction renumbers
# the devices whose current the operating point reads
FIGURES = ("tail_a", "string_v", "vcm_v")
OCM_SOURCE = "MO1"        # the output common-mode replica's current
SETTLE_S = 100e-6
# Largest time step: the whole run over the first of these, with Gear integration. A run that stops with a time
# step too small is run once more over the next. On the trapezoidal rule at a thousandth of the run, one
# mismatch sample at ss_cold (tests/cases/powerup_ss_cold_seed9014.toml) stopped at 0.736 ms of the 1 ms ramp,
# and Gear at that step stopped another; a 250th finished all eleven samples tried and a 4000th as well. With the
# graded strings a 250th crawls through a few microseconds of the 1 ms ramp near 0.14 V of supply at tt and
# ss_hot, 220 to 440 s a run, while a 125th took 14 to 25 s at every corner and sample and moved the figures by
# at most 0.18 % of tail current.
STEPS = (125, 250, 4000)
STOPPED = "timestep too small"
CURRENT_LIMIT_PCT = 5.0
VCM_LIMIT_MV = 10.0
RAMP_LEAST_S = 1e-9
RAMP_MOST_S = 10e-3


class PowerUpError(BenchError):
    pass


def ramp_time(text):
    """The rise time of vdd in seconds, refused outside RAMP_LEAST_S to RAMP_MOST_S."""
    try:
        ramp = float(text)
    except (TypeError, ValueError):
        raise PowerUpError(f"--ramp is {text!r}, not a number of seconds") from None
    if not RAMP_LEAST_S <= ramp <= RAMP_MOST_S:
        raise PowerUpError(f"--ramp is {text} s, outside {RAMP_LEAST_S:g} to {RAMP_MOST_S:g} s")
    return ramp


def loads_of(size, choices):
    """Bench loads of the bias cell from the gm_unit size and the bias cell's choices."""
    return {"tail_w": size.tail_w, "tail_l": size.tail_l, "tail_drain": choices.tail_drain}


def deck(title, header, netlist, supply, analysis, loads, size):
    return DECK.format(title=title, header=header, netlist=netlist, supply=supply, analysis=analysis,
                       ports=" ".join("0" if port == "vss" else port for port in bias_ports(size)), **loads)


def restored(netlist, folder, name="bias_restored.spice"):
    """The bias netlist with every res_xhigh_po restored, written into a run folder."""
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(restore(Path(netlist).read_text()))
    return path.resolve()


def string_span(size):
    """Chain 2's string from its vgate tap to its highest code tap, as an ngspice expression."""
    return f"v({code_port('2', size.codes - 1)}) - v(vgate2)"


def vector(name, quantity, kind=None):
    """A device quantity of the bias cell as ngspice names it; a name from MP on is a pfet unless told."""
    kind = kind or ("pfet" if name.startswith("MP") else "nfet")
    return f"@m.xbias.x{name.lower()}.msky130_fd_pr__{kind}_01v8[{quantity}]"


def ramp_deck(header, netlist, vdd, ramp, loads, size, steps=STEPS[0]):
    stop = ramp + SETTLE_S
    step = stop / steps
    supply = f"Vdd vdd 0 pwl(0 0 {ramp:g} {vdd:g})"
    return deck(f"power-up, vdd ramped in {ramp:g} s", header, netlist, supply,
                RAMP.format(step=step, stop=stop, span=string_span(size)), loads, size)


def chain_vectors(size):
    """Every chain node that the report needs, as (label, ngspice vector)."""
    ports = set(bias_ports(size))
    found = [("ocm", "v(xbias.ocm)")]
    for chain in CHAINS:
        for label, node in string_nodes(size, chain).items():
            found.append((f"c{chain}_{label}", f"v({node})" if node in ports else f"v(xbias.{node})"))
    return found


def operating_deck(header, netlist, vdd, loads, size, sources):
    kinds = device_kinds(size)
    saves = " ".join(vector(name, quantity, kinds[name]) for name in sources for quantity in ("vds", "vdsat"))
    saves += " " + " ".join(vector(name, "id", kinds[name]) for name in (sources[0], string_source(size), OCM_SOURCE))
    nodes = "\n".join(f"let {label} = {vector_}\nprint {label}" for label, vector_ in chain_vectors(size))
    analysis = OPERATING.format(saves=saves, branch=f"abs({vector(sources[0], 'id')})",
                                string=f"abs({vector(string_source(size), 'id')})", span=string_span(size),
                                ocm=f"abs({vector(OCM_SOURCE, 'id')})", nodes=nodes)
    return deck("operating point", header, netlist, f"Vdd vdd 0 {vdd:g}", analysis, loads, size)


def operating(size, loads, corner, netlist, folder, vdd=None):
    """Currents, vcm, supply, the chain voltages and the headroom of every current source at one corner."""
    folder = Path(folder)
    sources = current_sources(size)
    path = restored(netlist, folder)
    done = ngspice.run(operating_deck(corners.header(corner), path, vdd or corner.vdd, loads, size, sources),
                       folder)
    values = {name: done.values(name) for name in FIGURES + ("string_a", "supply_a", "branch_a", "resistor_v", "ocm_a")}
    values.update({label: done.values(label) for label, _ in chain_vectors(size)})
    kinds = device_kinds(size)
    devices = {name: {quantity: done.values(vector(name, quantity, kinds[name])) for quantity in ("vds", "vdsat")}
               for name in sources}
    return values, devices, headroom(devices, corner.kelvin)


def errors(measured, expected):
    """Deviation of each reference current in percent and of vcm in mV from the committed values."""
    for name in FIGURES:
        for label, values in (("measured", measured), ("committed", expected)):
            value = values.get(name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise PowerUpError(f"the {label} {name} is {value!r}, not a number")
        if name != "vcm_v" and not expected[name] > 0:
            raise PowerUpError(f"the committed {name} is {expected[name]!r}, not a positive current")
    return {
        "tail_error_pct": abs(measured["tail_a"] / expected["tail_a"] - 1) * 100,
        "string_error_pct": abs(measured["string_v"] / expected["string_v"] - 1) * 100,
        "vcm_error_mv": abs(measured["vcm_v"] - expected["vcm_v"]) * 1e3,
    }


def passes(found):
    return (found["tail_error_pct"] <= CURRENT_LIMIT_PCT and found["string_error_pct"] <= CURRENT_LIMIT_PCT
            and found["vcm_error_mv"] <= VCM_LIMIT_MV)


def committed(sizes, corner):
    """The operating values of a corner that `vantage-notch size` wrote into the sizes file."""
    try:
        data = tomllib.loads(Path(sizes).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PowerUpError(f"cannot read the committed operating values in {sizes}: {error}") from None
    values = data.get("operating", {}).get(corner)
    if not isinstance(values, dict):
        raise PowerUpError(f"{sizes} holds no operating values for corner {corner!r}")
    return values


def run(ramp, sizes, loads, setting):
    """One power-up run at a corner or sample; returns the printed figures."""
    size = read_bias_size(sizes)
    expected = committed(sizes, setting.corner.name)
    folder = setting.folder / f"ramp_{ramp:g}"
    note(f"power-up of bias at {setting}, vdd ramped in {ramp:g} s, on {setting.netlist}")
    netlist = restored(setting.netlist, folder)
    for steps in STEPS:
        started = time.monotonic()
        note(f"ngspice started in {folder}, largest step a {steps}th of the run")
        try:
            done = ngspice.run(ramp_deck(setting.header_text(), netlist, setting.vdd, ramp, loads, size, steps),
                               folder)
        except ngspice.SimulationError as error:
            if STOPPED not in str(error).lower() or steps == STEPS[-1]:
                raise
            note(f"stopped with a time step too small after {time.monotonic() - started:.1f} s; run again")
            continue
        note(f"done in {time.monotonic() - started:.1f} s")
        break
    measured = {name: done.values(name) for name in FIGURES}
    return {**measured, **errors(measured, expected)}
