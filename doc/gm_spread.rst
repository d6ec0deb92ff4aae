Gm spread of gm_unit over the corners
=====================================

The notch of the section moves with Gm/C, so the trim can only bring it back if Gm at a fixed code spreads little over the corners. With 31 steps of at most 2% and a ±3% window, the notch at a fixed code may spread by at most 1.96. We hold ``gm_unit`` to a Gm spread of 1.27, which with the MiM spread of 1.30 gives a notch spread of 1.65.

Every figure below comes from commit ``0688491``, by ``PYTHONPATH=src .venv/bin/python -m vantage_notch spread`` unless another command is named. The cell is the schematic of ``cells/gm_unit.spice`` as ``vantage-notch size specs/notch1m.toml`` sized it, simulated with ideal sources around it.

Bias law
--------

The bias cell is not built yet, so the bench realizes the law that it must provide:

- The tail current is 2.5 uA × (T/300.15 K), proportional to absolute temperature and independent of any resistor corner.
- A replica of M9 (nfet_01v8, 1.21/1 um, diode connected at 0.2 uA PTAT) has its source held at the degeneration midpoint of the same cell. ``vctrl`` sits a code's overdrive above the replica's gate and ``vgate`` 0.2 V above it.
- The overdrives are proportional to absolute temperature. The codes of the bench run from 0.10 to 0.34 V at 300.15 K, and the fixed code of this study is the middle one, 0.22 V.

Results
-------

Gm2 and Gm3 have their inputs at the common mode of X and Y, 1.25 V. Gm1 has its input at the output common mode, 1.45 V, and its own replica.

.. list-table::
   :header-rows: 1

   * - corner
     - Gm2 (uS)
     - Gm1/Gm2
     - noise (pA/√Hz)
     - Γ
     - f_k (kHz)
     - supply (uA)
   * - tt
     - 25.07
     - 1.009
     - 1.684
     - 1.16
     - 35.0
     - 7.67
   * - tt_cold
     - 24.09
     - 1.010
     - 1.480
     - 1.13
     - 41.7
     - 5.95
   * - tt_hot
     - 25.26
     - 1.007
     - 1.933
     - 1.22
     - 28.4
     - 10.17
   * - ss_cold
     - 23.43
     - 1.010
     - 1.467
     - 1.14
     - 41.7
     - 5.95
   * - ss_hot
     - 24.52
     - 1.006
     - 1.909
     - 1.23
     - 28.3
     - 10.16
   * - ff_cold
     - 24.73
     - 1.010
     - 1.492
     - 1.11
     - 41.6
     - 5.96
   * - ff_hot
     - 25.99
     - 1.007
     - 1.955
     - 1.21
     - 28.5
     - 10.18

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - target
   * - Gm spread at the fixed code (ff_hot over ss_cold)
     - 1.109
     - at most 1.27
   * - notch spread implied, with the MiM spread of 1.30
     - 1.442
     - at most 1.65
   * - Gm2 noise current at 100 kHz, worst corner (ff_hot)
     - 1.955 pA/√Hz
     - at most 2
   * - supply growth from tt to the worst corner (ff_hot)
     - 1.327
     - at most 1.5

Every target is met, in the first sizing. The noise margin is small (2%), so a change to the current sources or the tail law must be checked against it again.

Definitions
-----------

- Gm is the current into ``outp`` over v_id/2, with both outputs held at their common mode by large capacitors.
- The noise current is the density of i_outp − i_outn with both outputs shorted. The half circuit of equation (2) sees a quarter of that density, and Γ and f_k come from a fit of 4kTΓGm(1 + f_k/f) to that quarter from 1 kHz to 10 MHz. The fit stays within 0.8 dB of the simulation.
- The supply includes the bench's mirror reference (one tail current) and the replica, which stand in for the bias cell's share.

Gm1 and the reference of its control voltages
---------------------------------------------

Gm1's sources sit about 0.2 V above those of Gm2 and Gm3, because its input is at the output common mode. On one reference shared by the three cells, the overdrive of Gm1's triode devices is 0.2 V smaller, and ``vantage-notch spread --gm1-reference shared`` gives Gm1/Gm2 from 0.032 to 0.722 over the codes and corners. The notch does not depend on Gm1, so the notch rows would still pass while the poles and the gain at 3 MHz move. With a replica of its own, referred to its own degeneration midpoint, Gm1/Gm2 stays between 1.003 and 1.011 at every code and corner. The bias cell must therefore give Gm1 its own replica and its own ``vctrl`` and ``vgate``. The pending row of ``bias`` carries this rule, and ``test_gm1_tracks_gm2_only_with_its_own_reference`` holds it at tt and ss_cold.

Restoration of res_xhigh_po
---------------------------

``tests/test_restore.py`` at the same commit holds a lone res_xhigh_po of 173.78 kOhm (w = 0.35 um, l = 23.589 um, heads included). With the restoration it reads 53.57 nV/√Hz at 27 °C against 53.54 for 4kTR, and 203.6 kOhm at −40 °C and 135.6 kOhm at 125 °C, within 0.02% of R0(1 + tc1 ΔT + tc2 ΔT²). Without it the kit's model reads 173.77 to 173.78 kOhm at all three temperatures and 1.93 nV/√Hz, 28.9 dB below 4kTR.
