Bias cell
=========

The bias cell gives every tail of the section its gate voltage ``vbn``, ``vcm`` for the common-mode loops of X and Y, and for each of the two replica chains ``vgate`` and the 32 code taps of its DAC string. Chain 1 serves Gm1 and chain 2 serves Gm2 and Gm3. Its layout, and the power-up benches on its extraction, are in ``doc/gm_unit_layout.rst``.

The operating points below come from ``vantage-notch size specs/notch1m.toml`` at commit ``99a37f0`` (``doc/notch1m_sizing.txt``), and the spread figures from ``vantage-notch spread`` at commit ``2c77480`` (``doc/gm_spread.rst``). The power-up figures name their own runs. Every res_xhigh_po is restored in every one of these runs.

Tail reference
--------------

We tried the reference with no resistor first, and it met every target, so the composite of res_xhigh_po and res_generic_nd was not needed.

- A weak-inversion pair (one nfet_01v8 of 32/4 um against 16 in parallel) puts about V_T ln 16 on the junction of a self-cascode composite. The composite is two stacks of four nfet_01v8 of 7.9/20 um on one gate, the upper one saturated and the lower one in triode. Its current goes as μC_ox V_T², which is about (T/T0)^0.54 here, and follows no resistor corner.
- PMOS mirrors of three pfet_01v8 of 3/20 um in series hold the branches at about 0.2 uA. Three mirror branches feed the ``vbn`` diode, four tail devices (1.66/8 um) in series, so a tail copy carries 2.5 uA at tt. A single narrow diode of the same ratio moved by 36 % between ss_cold and ff_hot because of the narrow-width effect.
- The start-up pulls the mirror's gate down while the pair's gate is low, and is cut off once the reference runs.

String reference and vcm
------------------------

The string reference is a ΔV_GS reference: a weak-inversion pair of 20/2 um units in the ratio 1 to 24, over res_xhigh_po of 0.69 × 133 um. Its width is that of the strings, so a string fed from its mirror carries V_PTAT times a ratio of like resistors. The width 0.69 um has about half the mismatch of 0.35 um for the same value. The mirror is two pfet_01v8 of 32/20 um in series in every branch and in each string's source, and the wide side of the pair has a cascode whose gate is on ``vbn``. Both keep the supply away from the string current (see Attempts). The start-up node is held low by a MOS capacitor at power-up and is taken to ``vdd`` once the mirror runs.

``vcm`` comes from a res_xhigh_po divider of 1901.9 um in all, split in the ratio of the common mode to the supply. It follows ``vdd`` by 0.69 V/V, which shares the loss at 1.62 V between the loads and the tails of ``gm_unit``. Its Thevenin resistance is about 1.3 MOhm, and it drives only gates.

Replica chains
--------------

Each chain copies a ``gm_unit``'s degeneration midpoint and stacks a string on it.

- A follower drawn like one finger of the pair (1.96/2 um) has its gate at the cell's input common mode and its source held at one finger's current by eight tail devices in series, so its source sits where the cell's sources sit.
- A diode copy of M9 (2.52/1 um) sits on that source and takes one branch of the tail reference. A copy of the tail reference's diode (32/4 um) returns that branch at the follower's source.
- The string, res_xhigh_po 0.69 um wide, hangs on the diode's gate. It is fed from a copy of the string mirror, and a copy of the string reference's diode takes its current back at the diode's gate, so neither current changes the follower's density. Three bodies of 46.4 um reach ``vgate`` (0.10 V at T0), one of 41.7 um reaches code 0 (0.13 V), and one body per step, 3.2 to 8.35 um long, reaches each following code up to code 31 (0.24 V). Its design and grading are in ``doc/trim.rst``.
- Chain 2's follower takes ``vcm``. Chain 1's follower takes a replica of the output common mode, VDD − I0 R_P, built as res_xhigh_po of 8 R_P (487.84 um) carrying I0/8 from ten tail devices in series, so it follows the corner and temperature coefficient of R_P. Chain 1's diode sits in a p-well tied to its source, as Gm1's triode devices do in ``gm_unit_iso``.

``vantage-notch size`` calibrates the strings and the output common-mode replica at tt from one operating point of the cell with placeholder lengths. The string current there (229.1 nA) and a body's resistance against its length give each body its length, heads included. At tt chain 2's code taps read their overdrives within 0.02 mV. Chain 1's read within 0.49 mV (0.2 %), because its string source works at another drain voltage than chain 2's, whose current sets the lengths. The replica reads 1.451 V for 1.45 V.

Operating point
---------------

.. list-table::
   :header-rows: 1

   * - corner
     - tail copy (uA)
     - chain 2 string (uA)
     - vcm (V)
     - bias supply (uA)
     - least headroom (mV)
     - least rail margin (mV)
   * - tt
     - 2.501
     - 0.229
     - 1.2502
     - 3.87
     - +131
     - +166
   * - tt_cold
     - 2.179
     - 0.149
     - 1.2502
     - 3.19
     - +115
     - +222
   * - tt_hot
     - 2.912
     - 0.394
     - 1.2501
     - 5.02
     - +45
     - +77
   * - ss_cold
     - 2.146
     - 0.128
     - 1.2502
     - 3.03
     - +123
     - +262
   * - ss_hot
     - 2.872
     - 0.348
     - 1.2501
     - 4.74
     - +71
     - +102
   * - ff_cold
     - 2.212
     - 0.178
     - 1.2502
     - 3.41
     - +107
     - +181
   * - ff_hot
     - 2.951
     - 0.457
     - 1.2501
     - 5.38
     - +19
     - +53

- The headroom is V_DS less the larger of 4 V_T and V_DSAT, over every current source of the cell at 1.8 V, and for a stack it is taken on the stack's first device. The least is the first device of chain 1's string source at the hot corners and the cascoded wide side of the string reference at the others. At 1.62 V and ff_hot chain 1's string source is 9 mV short, a case for the crossings study.
- The rail margin is how far ``vgate``, every code tap and the top of each string sit below VDD less 0.15 V. The least is always chain 1's top tap.
- The cell draws 3.87 uA at tt with both chains and strings, against 5 uA, and 5.38 uA at ff_hot.
- The middle code's overdrive moves by +0.72 % (chain 1) and +0.85 % (chain 2) from 1.62 V to 1.98 V at tt. The tail copy moves by −2.5 % at 1.62 V and +2.1 % at 1.98 V, because the tail mirrors have no cascode.
- The middle code's overdrive over absolute temperature stays within 4.1 % over the seven corners (526 to 547 uV/K for chain 2 at code 12, the middle code), and within 3 % over temperature at tt.

Power-up
--------

The benches ramp ``vdd`` from 0 V with every node discharged (``uic``) and compare each value 100 us after the ramp with the committed operating value of its corner. The string figure is the voltage across chain 2's string from ``vgate`` to code 31. The rows run on the extraction of the layout, which holds capacitance only (see below). The table is from ``signoff run signoff/notch1m.toml`` at commit ``c7b7428``, with the graded strings.

.. list-table::
   :header-rows: 1

   * - ramp
     - tail, corners
     - tail, mismatch
     - string, corners
     - string, mismatch
     - vcm, mismatch
   * - 1 us
     - 3.65 % (ss_hot)
     - 2.34 %
     - 2.11 % (ss_hot)
     - 1.89 %
     - 3.00 mV
   * - 1 ms
     - 2.72 % (ff_hot)
     - 3.13 %
     - 2.15 % (ss_hot)
     - 1.92 %
     - 3.01 mV

The transient integrates by Gear with a largest step of a 125th of the run. On the trapezoidal rule at a thousandth of the run, the 1 ms ramp of a mismatch sample at ss_cold (seed 9014, on the schematic) stopped ngspice with a time step too small at 0.736 ms, near the body node of chain 2's diode copy of M9. Gear at that step stopped seed 9003 instead. At a 250th of the run, Gear finished all eleven samples tried (seeds 9001 to 9010 and 9014), with the same errors to three decimals as a 4000th of the run on either rule, in 11 to 20 s a run against 35 to 48 s. These were scratch runs of the bench's deck on the schematic at commit ``cca7d8e``, with the step and rule changed. A run that still stops with a time step too small is run once more at a 4000th of the run. With the graded strings a 250th of the run crawled through a few microseconds near 0.14 V of supply in the 1 ms ramps at tt and ss_hot, 220 to 440 s a run in the CI run at commit ``51868a8``, so since commit ``0e70df9`` a run takes a 125th first, then a 250th and a 4000th after a time step too small. The 1 ms runs then took 14 to 25 s on the extraction, and the figures moved by at most 0.18 % of tail current (at the hot corners). ``tests/test_powerup.py`` runs seed 9014 from the command's options. At commit ``cca7d8e`` it read tail +0.22 %, string +0.23 % and ``vcm`` +0.90 mV against the committed values at ss_cold.

The RC extraction of ``bias`` holds about 30,600 wire resistors. One 1 us ramp at tt on it, the deck that ``signoff run`` wrote at commit ``521fa31`` run again with ``.option klu``, took 154 s, and with ngspice's default solver it had not finished after 9 minutes. The same bench takes about 15 s on the capacitance extraction, so the cell keeps capacitance only and a 'tool:' row on ``signoff/pending`` says so. The RC run read tail +0.26 %, string −0.03 % and ``vcm`` −0.20 mV, against +0.60 %, +0.01 % and +0.00 mV from ``signoff sim signoff/notch1m.toml powerup_fast --corner tt`` on the capacitance extraction at commit ``ee964a8``, with the same bench.

Each figure is the worst over the seven corners, or over the 10 samples at tt and at ss_cold, against 5 % and 10 mV. At the corners ``vcm`` settles to within 0.02 mV. The tail settles more slowly than in part 1, because the tail reference's mirror now also feeds both chains and the string reference's start-up: at ss_hot the 1 ms ramp leaves it 2.5 % low 100 us after the ramp, and it reaches its operating value about 400 us later. In a scratch run of part 1 with the start-up branch taken out, the tail reference stayed at zero current for 200 us at every corner, so the bench does measure the start-up.

The string reference's first start-up pulled the pair's diode up through a small pfet_01v8 until the mirror ran. With the wider, stacked mirror of part 2 its gates hold about 44 pF, and the string current reached its operating value only about 300 us after a 1 us ramp (34 nA of 128 nA after 100 us at ss_cold). The start-up now pulls the mirror's gates down directly, through an nfet_01v8 whose gate a branch of the tail reference holds high until four copies of the pair's diode carry more than that branch. It costs 0.19 uA at tt.

Attempts
--------

These were scratch runs made before commit ``eb01c81``, with the same benches. The tail reference took three attempts before it met its targets.

- A pair of 8/8 um in the ratio 8 with a composite of 2/16 um gave 1.20 uA, and widening the composite to 4.2/16 um gave 2.88 uA but a temperature exponent of only 0.26.
- The ratio 16 with a wide, stacked composite gave 2.71 uA at (T/T0)^0.48, but mismatch moved the tail by 5.5 % at ss_cold.
- Stacked PMOS mirrors and a pair of 32/4 um brought the mismatch to 4.0 % at ss_cold. The first start-up, which sensed ``vbn``, then stayed at 5 nA after the 1 ms ramp, and the final start-up senses the pair's gate.

The string reference started from the ratio 8, whose mismatch reached 5.0 % at ss_cold. The ratio 24 with 0.69 um resistors holds it to 2.7 %.

The middle code's overdrive first moved by 3.3 % (chain 1) and 3.5 % (chain 2) from 1.62 V to 1.98 V, because the supply moved the drain of the string reference's wide side and the drain of each string's source. A cascode on ``vbn`` over the wide side brought that to 1.3 % and 1.5 %, and a second pfet_01v8 in series in every branch of the string mirror and each string source brought it to 0.72 % and 0.85 %. These runs were made with ``vantage-notch size`` before commit ``93c9373``.
