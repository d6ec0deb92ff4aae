Gm spread of gm_unit over the corners
=====================================

The notch of the section moves with Gm/C, so the trim can only bring it back if Gm at a fixed code spreads little over the corners. With 31 steps of at most 2% and a ±3% window, the notch at a fixed code may spread by at most 1.96. We hold ``gm_unit`` to a Gm spread of 1.27, which with the MiM spread of 1.30 gives a notch spread of 1.65.

Every figure below comes from commit ``2c77480``, by ``PYTHONPATH=src .venv/bin/python -m vantage_notch spread --jobs 6`` unless another command is named. The cells are the schematics that ``vantage-notch size specs/notch1m.toml`` sized at that commit, and every res_xhigh_po is restored in every run.

The study runs twice. The first run drives one ``gm_unit`` from ideal sources that realize the bias law of the specification file. The second drives Gm1, Gm2 and Gm3 from the ``bias`` cell, with both replica chains and their stand-in strings in place of the ideal sources.

Bias law and code taps
----------------------

- The ideal law's tail current is 2.5 uA × (T/300.15 K). A replica of M9 (nfet_01v8, 2.52/1 um, diode connected at 0.2 uA PTAT) has its source held at the cell's own degeneration midpoint, and ``vctrl`` and ``vgate`` sit an overdrive above its gate.
- The overdrives are proportional to absolute temperature. ``vgate`` sits 0.10 V above the replica at 300.15 K, and the seven code taps at 0.13, 0.14, 0.15, 0.16, 0.18, 0.21 and 0.24 V. The taps are graded so that Gm rises by a similar ratio from tap to tap, and the fixed code of the study is the middle tap, 0.16 V.
- On the bias cell each tap is a whole number of unit segments of the chain's stand-in string (10 mV each at tt, 27 °C), so the tap voltages are the string current times a ratio of like resistors.
- M9 and M10 are 2.52 um wide. ``vantage-notch size`` tuned them to 2.24 um on the ideal law and then to 2.52 um on the bias cell, so that Gm2 meets 25 uS at the middle code at tt on the cell that the section will use.

Results
-------

Gm2 and Gm3 take their inputs at the common mode of X and Y. Gm1 takes its input at the output common mode, 1.45 V on the ideal law, and on the bias cell at the node of a stand-in of ``gm_in`` (R_P carrying I0 from tail devices, like the cell's own replica of that node at eight times the resistance).

.. list-table:: Gm2 at the middle code
   :header-rows: 1

   * - corner
     - Gm2, ideal law (uS)
     - Gm2, bias cell (uS)
     - noise, bias cell (pA/√Hz)
     - supply, bias cell (uA)
   * - tt
     - 26.02
     - 25.02
     - 1.682
     - 5.97
   * - tt_cold
     - 23.87
     - 24.68
     - 1.538
     - 5.15
   * - tt_hot
     - 26.84
     - 23.79
     - 1.848
     - 7.11
   * - ss_cold
     - 23.55
     - 24.24
     - 1.522
     - 5.05
   * - ss_hot
     - 26.44
     - 23.42
     - 1.830
     - 6.95
   * - ff_cold
     - 24.19
     - 25.05
     - 1.552
     - 5.27
   * - ff_hot
     - 27.24
     - 24.10
     - 1.863
     - 7.28

.. list-table:: Targets
   :header-rows: 1

   * - figure
     - ideal law
     - bias cell
     - target
   * - Gm spread at the middle code
     - 1.157
     - 1.070
     - at most 1.27
   * - notch spread implied, with the MiM spread of 1.30
     - 1.504
     - 1.391
     - at most 1.65
   * - Gm2 noise current at 100 kHz, worst corner
     - 1.987 pA/√Hz
     - 1.863 pA/√Hz
     - at most 2 pA/√Hz
   * - supply growth from tt to the worst corner
     - 1.327
     - 1.218
     - at most 1.5
   * - Gm1/Gm2 over every code and corner
     - 1.007 to 1.010
     - 0.974 to 1.017
     - 0.95 to 1.05
   * - ``bias`` supply at tt, both chains and strings
     -
     - 3.87 uA
     - at most 5 uA

Every target is met on the bias cell. Gm on the bias cell falls slightly from cold to hot, where on the ideal law it rises, because the tail of the bias cell goes as about (T/T0)^0.54 and not as T/T0. The two trends nearly cancel over the corners, so the spread on the bias cell is the smaller one. The supply on the bias cell counts one ``gm_unit`` and a quarter of the bias cell, which serves Gm0 to Gm3.

Code range and its coverage
---------------------------

Gm2 at each code tap on the bias cell, in uS:

.. list-table::
   :header-rows: 1

   * - corner
     - 0.13 V
     - 0.14 V
     - 0.15 V
     - 0.16 V
     - 0.18 V
     - 0.21 V
     - 0.24 V
   * - tt
     - 20.92
     - 22.34
     - 23.71
     - 25.02
     - 27.44
     - 30.58
     - 33.16
   * - tt_cold
     - 20.45
     - 21.89
     - 23.31
     - 24.68
     - 27.29
     - 30.76
     - 33.68
   * - tt_hot
     - 19.96
     - 21.30
     - 22.58
     - 23.79
     - 25.99
     - 28.78
     - 31.02
   * - ss_cold
     - 20.14
     - 21.54
     - 22.91
     - 24.24
     - 26.76
     - 30.11
     - 32.94
   * - ss_hot
     - 19.71
     - 21.01
     - 22.25
     - 23.42
     - 25.55
     - 28.24
     - 30.42
   * - ff_cold
     - 20.67
     - 22.16
     - 23.63
     - 25.05
     - 27.75
     - 31.35
     - 34.38
   * - ff_hot
     - 20.14
     - 21.52
     - 22.85
     - 24.10
     - 26.39
     - 29.28
     - 31.60

A corner needs 25 uS times the capacitance of a 10 um MiM unit there over that at tt (the bench carries one unit), times each end of the mismatch spread. Over 30 samples at tt (seeds 1 to 30), sqrt(Gm2 Gm3) at the middle code, which the notch follows, lies between 0.9633 and 1.0336 of its mean. A part is trimmed when its notch lies within ±3%, so the lowest tap may lie up to 3% above the least need and the highest tap up to 3% below the greatest.

.. list-table::
   :header-rows: 1

   * - corner
     - MiM unit (fF)
     - needs (uS)
     - reaches (uS)
     - margin at the lowest tap
     - margin at the highest tap
   * - tt
     - 206.05
     - 24.08 to 25.84
     - 20.92 to 33.16
     - +18.5 %
     - +32.3 %
   * - tt_cold
     - 206.05
     - 24.08 to 25.84
     - 20.45 to 33.68
     - +21.3 %
     - +34.4 %
   * - tt_hot
     - 206.05
     - 24.08 to 25.84
     - 19.96 to 31.02
     - +24.3 %
     - +23.8 %
   * - ss_cold
     - 234.06
     - 27.36 to 29.35
     - 20.14 to 32.94
     - +39.9 %
     - +15.7 %
   * - ss_hot
     - 234.06
     - 27.36 to 29.35
     - 19.71 to 30.42
     - +43.0 %
     - +6.8 %
   * - ff_cold
     - 179.96
     - 21.03 to 22.57
     - 20.67 to 34.38
     - +4.8 %
     - +57.0 %
   * - ff_hot
     - 179.96
     - 21.03 to 22.57
     - 20.14 to 31.60
     - +7.6 %
     - +44.4 %

The range of 0.13 to 0.24 V covers every corner. Its ends are set by ff_cold and ss_hot, which keep 4.8% and 6.8% past the need. If ``dac5`` grades its 31 steps at best, placing steps in each tap interval in proportion to the greatest Gm ratio over the corners there, the largest step is 1.65%, against the limit of 2%. In a first cut at commit ``93c9373`` the range ran from 0.12 V, and the lowest tap kept 9.6% more than ff_cold needed while the largest step grew to 1.90%, so the range was cut at 0.13 V.

Over the 30 samples Gm1/Gm2 lies between 0.935 and 1.125 at some code. Gm1 does not move the notch, so this mismatch only moves the poles and the gain at 3 MHz, which the section bench will judge.

Headroom of the chains
----------------------

``doc/notch1m_sizing.txt`` prints every chain voltage and every current source at every corner at 1.8 V and at 1.62 V, and the figures here are from that report at commit ``2c77480``.

- At 1.8 V every ``vctrl`` tap, ``vgate`` and string top stays 0.15 V below VDD with at least 52 mV to spare, at the top tap of chain 1 at ff_hot (1.598 V).
- At 1.8 V every current source of ``bias`` keeps 4 V_T and V_DSAT with at least 18 mV to spare, at the first device of chain 1's string source at ff_hot. At 1.62 V that device is 10 mV short at ff_hot; the crossings study takes that case up.
- The middle code's overdrive moves by +0.72% (chain 1) and +0.85% (chain 2) from 1.62 V to 1.98 V at tt, against a target of 1%.

Attempts
--------

The plan names three levers for R16 and R17, to be tried in order.

1. The code range cut to need, with Gm1 a copy of Gm2 on its own chain. At commit ``93c9373``, with ``gm1_well = "substrate"`` in a scratch copy of the specification (``vantage-notch size`` and ``vantage-notch spread`` on that copy), chain 1's top tap reaches 1.689 V at ff_hot, 39 mV past the 1.65 V that the rule allows, its string source is 66 mV short of its headroom, and Gm1/Gm2 falls to 0.614 where that source leaves saturation. Missed.
2. Gm1 with its own degeneration widths, M7 to M10 as two units each, on its own string at half the voltage. A scratch prototype of the chains (the same topology with M9 at 1.8 um and taps from 0.08 to 0.24 V) kept every top below 1.54 V, but Gm1/Gm2 ranged from 0.75 to 0.99 over the codes and corners and fell most at the cold corners. The replica's offset above threshold does not scale with the overdrive, so a half overdrive on twice the width cannot follow Gm2 at every code. Missed.
3. Gm1's triode devices in an isolated p-well tied to the degeneration midpoint, with chain 1's M9 copy in a p-well tied to its own source, and the widths of Gm2. The body effect leaves the threshold of these devices, so chain 1 sits about 0.1 V lower, and Gm1 is the cell of Gm2 in every other respect. This meets every target above.

Two more choices were made by simulation on the way.

- The diode copy of M9 first carried the string current itself. The string current goes as T/R of res_xhigh_po and moved the copy's offset with temperature, and the prototype's Gm spread was 1.169. A branch of the tail reference gave 1.105 in the same prototype, and it was kept.
- The middle code's overdrive first moved by 3.3% and 3.5% from 1.62 V to 1.98 V, because the supply moved the drain of the string reference's wide side. A cascode on ``vbn`` brought that to 1.3% and 1.5%, and stacking two pfet_01v8 of 32/20 um in every branch of the string mirror and in each string source brought it to 0.72% and 0.85%.

Definitions
-----------

- Gm is the current into ``outp`` over v_id/2, with both outputs held at AC ground. On the ideal law large capacitors hold them. On the bias cell a buffer of ``vcm`` holds them, and a servo on the load gates brings the sum of the two output currents to zero at DC, so that a mismatch sample's differential current at rest cannot drive one output to a rail.
- The noise current is the density of i_outp − i_outn with both outputs shorted.
- The mismatch spread comes from the code sweep alone, with the kit's mismatch models and one fixed seed per sample.

Gm1 and the reference of its control voltages
---------------------------------------------

Gm1's sources sit about 0.2 V above those of Gm2 and Gm3, because its input is at the output common mode. At commit ``0688491``, on one reference shared by the three cells, ``vantage-notch spread --gm1-reference shared`` gave Gm1/Gm2 from 0.032 to 0.722 over the codes and corners, while a replica of its own held it between 1.003 and 1.011. The bias cell therefore gives Gm1 its own chain, and ``test_gm1_tracks_gm2_only_with_its_own_reference`` holds the rule on the ideal law at tt and ss_cold.

Restoration of res_xhigh_po
---------------------------

``tests/test_restore.py`` holds a lone res_xhigh_po of 173.78 kOhm (w = 0.35 um, l = 23.589 um, heads included). At commit ``0688491`` it read 53.57 nV/√Hz at 27 °C against 53.54 for 4kTR with the restoration, and 203.6 kOhm at −40 °C and 135.6 kOhm at 125 °C, within 0.02% of R0(1 + tc1 ΔT + tc2 ΔT²). Without it the kit's model reads 173.77 to 173.78 kOhm at all three temperatures and 1.93 nV/√Hz, 28.9 dB below 4kTR.
