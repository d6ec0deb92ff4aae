from pathlib import Path

import numpy as np

from . import ngspice

DECK = """\
* {name}: AC and noise of the ideal section
.include {netlist}
Vdd vdd 0 {supply:g}
Vcm cm 0 {common_mode:g}
Vin inp cm dc 0 ac 0.5
Ein inn cm inp cm -1
X1 inp inn outp outn vdd {name}
.control
set num_threads=1
ac dec {ac_points} {ac_start} {ac_stop}
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
write ac.raw h
noise v(outp,outn) Vin dec {noise_points} {noise_start} {noise_stop}
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
"""


def simulate(netlist, folder, supply, common_mode, name="notch1m_ideal", ac=(100, 10e3, 10e6),
             noise=(50, 10e3, 5e6)):
    """AC response v_od/v_id and differential output noise density of an ideal section.

    Returns (frequencies, complex response, noise frequencies, V^2/Hz).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.spice").write_text(netlist)
    deck = DECK.format(name=name, netlist=f"{name}.spice", supply=supply, common_mode=common_mode,
                       ac_points=ac[0], ac_start=ac[1], ac_stop=ac[2],
                       noise_points=noise[0], noise_start=noise[1], noise_stop=noise[2])
    run = ngspice.run(deck, folder)
    ac_raw = run.raw("ac.raw")
    frequency = np.real(ngspice.trace(ac_raw, "frequency"))
    response = ngspice.trace(ac_raw, "h")
    noise_raw = run.raw("noise.raw")
    noise_frequency = np.real(ngspice.trace(noise_raw, "frequency"))
    density = np.real(ngspice.trace(noise_raw, "onoise_spectrum")) ** 2
    return frequency, response, noise_frequency, density
