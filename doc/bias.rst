Bias cell, part 1: references, vcm and start-up
===============================================

The bias cell gives every tail of the section its gate voltage ``vbn``, a PTAT current ``istr`` for the DAC strings and ``vgate`` ladders, and ``vcm`` for the common-mode loops of X and Y. This note covers the two references, ``vcm``, the start-up and the power-up bench. The replica chains come with part 2.

Every figure below comes from commit ``eb01c81``. The operating points are from ``vantage-notch size specs/notch1m.toml`` (``doc/notch1m_sizing.txt``), the spread figures from ``vantage-notch spread --tail ideal`` and ``--tail bias``, and the power-up figures from ``signoff run signoff/notch1m.toml --only spec``. Every res_xhigh_po is restored in every one of these runs.

Tail reference
--------------

We tried the reference with no resistor first, and it met every target, so the composite of res_xhigh_po and res_generic_nd was not needed.

- A weak-inversion pair (one nfet_01v8 of 32/4 um against 16 in parallel) puts about V_T ln 16 on the junction of a self-cascode composite. The composite is two stacks of four nfet_01v8 of 7.9/20 um on one gate, the upper one saturated and the lower one in triode. Its current goes as μC_ox V_T², which is about (T/T0)^0.54 here, and follows no resistor corner.
- PMOS mirrors of three pfet_01v8 of 3/20 um in series hold the three branches at about 0.2 uA. Three more mirror branches feed the ``vbn`` diode, four tail devices (1.66/8 um) in series, so a tail copy carries 2.5 uA at tt. A single narrow diode of the same ratio moved by 36 % between ss_cold and ff_hot because of the narrow-width effect.
- The start-up pulls the mirror's gate down while the pair's gate is low, and is cut off once the reference runs.

String reference and vcm
------------------------

The string reference is a ΔV_GS reference: a weak-inversion pair of 20/2 um units in the ratio 1 to 24, over res_xhigh_po of 0.69 × 133 um, with pfet_01v8 mirrors of 8/20 um. Its width is that of the strings, so a string fed by ``istr`` carries V_PTAT times a ratio of like resistors. The width 0.69 um has about half the mismatch of 0.35 um for the same value. The start-up node is held low by a MOS capacitor at power-up and is taken to ``vdd`` once the mirror runs.

``vcm`` comes from a res_xhigh_po divider of 1901.9 um in all, split in the ratio of the common mode to the supply. It follows ``vdd`` by 0.69 V/V, which shares the loss at 1.62 V between the loads and the tails of ``gm_unit``. Its Thevenin resistance is about 1.3 MOhm, and it drives only gates.

Operating point
---------------

.. list-table::
   :header-rows: 1

   * - corner
     - tail copy (uA)
     - istr (uA)
     - vcm (V)
     - bias supply (uA)
     - least headroom (mV)
   * - tt
     - 2.501
     - 0.242
     - 1.2502
     - 2.19
     - +243
   * - tt_cold
     - 2.179
     - 0.160
     - 1.2503
     - 1.77
     - +239
   * - tt_hot
     - 2.912
     - 0.411
     - 1.2502
     - 2.95
     - +257
   * - ss_cold
     - 2.146
     - 0.138
     - 1.2503
     - 1.65
     - +229
   * - ss_hot
     - 2.872
     - 0.364
     - 1.2502
     - 2.75
     - +246
   * - ff_cold
     - 2.212
     - 0.191
     - 1.2503
     - 1.92
     - +249
   * - ff_hot
     - 2.951
     - 0.477
     - 1.2502
     - 3.22
     - +268

- The headroom is V_DS less the larger of 4 V_T and V_DSAT, over every current source of the cell at 1.8 V. The least is always the wide side of the tail reference's pair. At tt and 1.62 V it is +69 mV.
- The cell draws 2.19 uA at tt, against 3.5 uA for this part.
- At tt the tail copy moves by −2.5 % at 1.62 V and +2.1 % at 1.98 V, because the mirrors have no cascode.

The stand-in string, two segments each twice the reference's resistor, shows the ratio property. Its top reads 401.5 to 405.0 mV at 27 °C over tt, ss and ff with their resistor corners and tt at both resistor ends, while ``istr`` moves by ±15 %. Top/T spreads by 1.5 % over −40, 27 and 125 °C and every resistor corner, and the tap sits at 0.5000 of the top. The full table is in the sizing report.

Spread with the real tail current
---------------------------------

The ``gm_unit`` bench takes its tails from ``bias``, while ``vctrl`` and ``vgate`` still come from ideal sources on a replica of M9. The supply is that of one ``gm_unit`` with a quarter of the bias cell's current.

.. list-table::
   :header-rows: 1

   * - tail
     - Gm spread
     - notch spread
     - Gm2 noise (pA/√Hz)
     - supply growth
   * - ideal, 2.5 uA × T/T0
     - 1.109
     - 1.442
     - 1.955
     - 1.327
   * - ``bias``
     - 1.126
     - 1.464
     - 1.886
     - 1.217

Every target is met: Gm spread at most 1.27, noise at most 2 pA/√Hz, supply growth at most 1.5. Gm1/Gm2 stays between 1.005 and 1.011 over every code and corner.

Power-up
--------

The benches ramp ``vdd`` from 0 V with every node discharged (``uic``) and compare each value 100 us after the ramp with the committed operating value of its corner.

.. list-table::
   :header-rows: 1

   * - ramp
     - tail, corners
     - tail, mismatch
     - istr, mismatch
     - vcm, mismatch
   * - 1 us
     - 0.70 %
     - 2.57 %
     - 2.68 %
     - 2.0 mV
   * - 1 ms
     - 0.77 %
     - 2.30 %
     - 2.67 %
     - 2.0 mV

Each figure is the worst over the seven corners, or over the 10 samples at tt and at ss_cold. At the corners ``istr`` and ``vcm`` settle to within 0.01 % and 0.01 mV. In a scratch run with the start-up branch taken out, the tail reference stayed at zero current for 200 us at every corner, so the bench does measure the start-up.

Attempts
--------

These were scratch runs made before commit ``eb01c81``, with the same benches. The tail reference took three attempts before it met its targets.

- A pair of 8/8 um in the ratio 8 with a composite of 2/16 um gave 1.20 uA, and widening the composite to 4.2/16 um gave 2.88 uA but a temperature exponent of only 0.26.
- The ratio 16 with a wide, stacked composite gave 2.71 uA at (T/T0)^0.48, but mismatch moved the tail by 5.5 % at ss_cold.
- Stacked PMOS mirrors and a pair of 32/4 um brought the mismatch to 4.0 % at ss_cold. The first start-up, which sensed ``vbn``, then stayed at 5 nA after the 1 ms ramp, and the final start-up senses the pair's gate.

The string reference started from the ratio 8, whose mismatch reached 5.0 % at ss_cold. The ratio 24 with 0.69 um resistors holds it to 2.7 %.
