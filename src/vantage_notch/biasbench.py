import math
import os
import tomllib
from pathlib import Path

from . import corners, ngspice
from .bias import current_sources, headroom
from .restore import restore

# the bias cell's loads as a section puts them: a tail copy at the pair's source voltage,
# the string reference into a short string, vcm into gates only
DECK = """\
* bias {title}
{header}
.include {netlist}
{supply}
Xbias vbn istr vcm vdd 0 bias
Vtail tail 0 {tail_drain:g}
Xtail tail vbn 0 0 sky130_fd_pr__nfet_01v8 w={tail_w:g} l={tail_l:g}
Vstring istr 0 {string_top:g}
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
let string_a = i(Vstring)
let vcm_v = v(vcm)
let supply_a = -i(Vdd)
let branch_a = {branch}
let resistor_v = v(xbias.ssource)
print tail_a string_a vcm_v supply_a branch_a resistor_v
print {saves}"""
RAMP = """\
tran {step:g} {stop:g} 0 {step:g} uic
meas tran tail_i find i(Vtail) at={stop:g}
meas tran string_i find i(Vstring) at={stop:g}
meas tran vcm_end find v(vcm) at={stop:g}
let tail_a = -tail_i
let string_a = string_i
let vcm_v = vcm_end
print tail_a string_a vcm_v"""
FIGURES = ("tail_a", "string_a", "vcm_v")
SETTLE_S = 100e-6
STEPS = 4000          # largest time step: the whole run over this many
CURRENT_LIMIT_PCT = 5.0
VCM_LIMIT_MV = 10.0


class PowerUpError(RuntimeError):
    pass


def deck(title, header, netlist, supply, analysis, loads):
    return DECK.format(title=title, header=header, netlist=netlist, supply=supply, analysis=analysis, **loads)


def loads_of(size, choices):
    """Bench loads of the bias cell from the gm_unit size and the bias cell's choices."""
    return {"tail_w": size.tail_w, "tail_l": size.tail_l, "tail_drain": choices.tail_drain,
            "string_top": choices.string_top}


def restored(netlist, folder, name="bias_restored.spice"):
    """The bias netlist with every res_xhigh_po restored, written into a run folder."""
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(restore(Path(netlist).read_text()))
    return path.resolve()


def ramp_deck(header, netlist, vdd, ramp, loads):
    stop = ramp + SETTLE_S
    step = stop / STEPS
    supply = f"Vdd vdd 0 pwl(0 0 {ramp:g} {vdd:g})"
    return deck(f"power-up, vdd ramped in {ramp:g} s", header, netlist, supply,
                RAMP.format(step=step, stop=stop), loads)


def vector(name, quantity):
    kind = "pfet" if name.startswith("MP") else "nfet"
    return f"@m.xbias.x{name.lower()}.msky130_fd_pr__{kind}_01v8[{quantity}]"


def operating_deck(header, netlist, vdd, loads, sources):
    saves = " ".join(vector(name, quantity) for name in sources for quantity in ("vds", "vdsat"))
    saves += " " + vector(sources[0], "id")
    analysis = OPERATING.format(saves=saves, branch=f"abs({vector(sources[0], 'id')})")
    return deck("operating point", header, netlist, f"Vdd vdd 0 {vdd:g}", analysis, loads)


def operating(size, loads, corner, netlist, folder, vdd=None):
    """Currents, vcm, supply and the headroom of every current source at one corner, from an operating point."""
    folder = Path(folder)
    sources = current_sources(size)
    path = restored(netlist, folder)
    done = ngspice.run(operating_deck(corners.header(corner), path, vdd or corner.vdd, loads, sources), folder)
    values = {name: done.values(name) for name in FIGURES + ("supply_a", "branch_a", "resistor_v")}
    devices = {name: {quantity: done.values(vector(name, quantity)) for quantity in ("vds", "vdsat")}
               for name in sources}
    return values, devices, headroom(devices, corner.kelvin)


# STAND-IN STRING

STANDIN = """\
.subckt standin top tap vss
XRA top tap vss sky130_fd_pr__res_xhigh_po w={w:g} l={l:g}
XRB tap vss vss sky130_fd_pr__res_xhigh_po w={w:g} l={l:g}
.ends standin
"""
STANDIN_SEGMENT = 2          # each segment is this many string-reference resistors long
STRING_DECK = """\
* bias with a stand-in string of two res_xhigh_po segments
{header}
.include {netlist}
.include {standin}
Vdd vdd 0 {vdd:g}
Xbias vbn istr vcm vdd 0 bias
Xstring istr tap 0 standin
.control
set num_threads=1
op
let top_v = v(istr)
let tap_v = v(tap)
print top_v tap_v
.endc
.end
"""
# process with the resistor corner that the specification pairs it with, and tt at both resistor ends
STRING_CORNERS = (("tt", "typ"), ("tt", "low"), ("tt", "high"), ("ss", "high"), ("ff", "low"))
STRING_TEMPERATURES = (-40.0, 27.0, 125.0)


def string_point(size, process, res, temp, netlist, folder, vdd):
    """Top and tap voltage of the stand-in string at one process, resistor corner and temperature."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    standin = folder / "standin.spice"
    standin.write_text(restore(STANDIN.format(w=size.resistor_w, l=STANDIN_SEGMENT * size.string_resistor_l)))
    corner = corners.Corner(f"{process}_{res}", process, vdd, temp, res, res)
    done = ngspice.run(STRING_DECK.format(header=corners.header(corner), netlist=restored(netlist, folder),
                                          standin=standin.resolve(), vdd=vdd), folder)
    return done.values("top_v"), done.values("tap_v")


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
        "string_error_pct": abs(measured["string_a"] / expected["string_a"] - 1) * 100,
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


def environment():
    """The corner, header and netlist that signoff hands a bench command."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise PowerUpError(f"not run by signoff: {', '.join(missing)} not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise PowerUpError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number") from None
    return (os.environ["SIGNOFF_CORNER"], vdd, Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))


def run(ramp, sizes, loads):
    """One power-up run as signoff asks for it; returns the printed figures."""
    corner, vdd, header, netlist, folder = environment()
    expected = committed(sizes, corner)
    netlist = restored(netlist, folder / "ramp")
    done = ngspice.run(ramp_deck(header.read_text(), netlist, vdd, ramp, loads), folder / "ramp")
    measured = {name: done.values(name) for name in FIGURES}
    return {**measured, **errors(measured, expected)}
