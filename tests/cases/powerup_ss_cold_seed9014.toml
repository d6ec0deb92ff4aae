# A mismatch sample on the schematic of bias whose 1 ms power-up stopped ngspice with "Timestep too small"
# at 0.736 ms, near the body node of chain 2's diode copy of M9, while the transient ran on the trapezoidal
# rule with a largest step of a thousandth of the run. Seed 9014 is what signoff writes as .option seed
# for the 9014th sample of its first draw.
corner = "ss_cold"
seed = 9014
ramp_s = 1e-3
netlist = "cells/bias.spice"
