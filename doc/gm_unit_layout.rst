gm_unit and bias on layout
==========================

``gm_unit`` and ``bias`` are drawn by our own generators (``src/vantage_notch/layout/gm_unit.py`` and ``src/vantage_notch/layout/bias.py``) from the same sizes as their schematics, and both pass DRC, LVS and RC extraction in ``signoff``. The res_xhigh_po primitive that ``bias`` uses was signed off first in its test cell ``res_pair``, and the deep n-well primitive in ``iso_nfet``.

Every figure below comes from commit ``d9d9d68``. The signoff lines are from ``signoff run signoff/notch1m.toml``, the extracted netlists from ``signoff extract signoff/notch1m.toml gm_unit bias``, and the mirror check from ``vantage-notch mirror gm_unit``.

gm_unit
-------

``pair_cc`` is placed as an instance. M3 and M4, M9 and M10, and M7 and M8 sit below it, one row each, and M5 and M6 above it in an n-well with an n+ ring. In every row the device of side A lies left of the cell's axis and that of side B right of it, on one diffusion whose middle column is their common source, with a dummy at each end. Every shape that the cell draws itself is its own mirror image about the axis, so each net of one half has its image in the other. One p+ ring is the cell's substrate tie, and every via1 and via2 is doubled.

M7 to M10 are placed side by side about the axis and are not interdigitated. Fingers in ABAB order cannot be routed as their own mirror image, and a common centroid over two rows would cross the wires of sa and sb, so we kept the mirror symmetry that the extraction below confirms.

The cell is 37.33 um by 30.52 um (1139.3 um²).

.. list-table:: Each net against its mirror on the extraction
   :header-rows: 1

   * - net
     - capacitance (fF)
     - mirror
     - capacitance (fF)
     - difference
   * - inp
     - 10.693
     - inn
     - 10.691
     - 0.02 %
   * - outp
     - 13.672
     - outn
     - 13.673
     - 0.01 %
   * - sa
     - 20.823
     - sb
     - 20.816
     - 0.03 %

Without met2 over the pair's ring at its top and bottom, the rows above and below the pair loaded sa and sb differently, and the two differed by 1.2 %.

Cell bench on the extraction
----------------------------

The bench ``gm_unit_ext`` of ``signoff/notch1m.toml`` runs ``vantage-notch unitbench`` at every corner. It drives the cell by the ideal bias law of the specification file, on the netlist that ``signoff`` hands it and on the schematic at the same corner, and prints both. The rows ``gm_unit_gm_match``, ``gm_unit_noise_match`` and ``gm_unit_thd_match`` hold the extraction to 2 %, 0.5 dB and 3 dB of the schematic. The table comes from running that command at each corner on ``build/extracted/gm_unit.spice``, with the corner's model lines as ``signoff`` writes them.

.. list-table::
   :header-rows: 1

   * - corner
     - Gm, schematic (uS)
     - Gm, extraction (uS)
     - noise, extraction (pA/√Hz)
     - THD, extraction (dBc)
     - supply (uA)
   * - tt
     - 26.0168
     - 26.0162
     - 1.702
     - −53.55
     - 7.67
   * - tt_cold
     - 23.8735
     - 23.8735
     - 1.471
     - −48.60
     - 5.95
   * - tt_hot
     - 26.8400
     - 26.8405
     - 1.974
     - −60.92
     - 10.17
   * - ss_cold
     - 23.5476
     - 23.5477
     - 1.465
     - −48.88
     - 5.95
   * - ss_hot
     - 26.4355
     - 26.4359
     - 1.960
     - −61.49
     - 10.16
   * - ff_cold
     - 24.1942
     - 24.1942
     - 1.478
     - −48.33
     - 5.96
   * - ff_hot
     - 27.2411
     - 27.2419
     - 1.987
     - −60.37
     - 10.18

The largest differences are 0.003 % in Gm, 0.0002 dB in noise and 0.002 dB in THD, at ff_hot and ss_hot. The cell holds 94 fF of wiring, which at 100 kHz is far from every pole of the cell, and Magic's extraction of this kit gives capacitance only, so wiring resistance does not enter. The supply includes the bench's mirror reference and replica, as in ``doc/gm_spread.rst``.

gm_unit_iso
-----------

Gm1's instance is drawn by the same generator with M9 and M10, M7 and M8 and their dummies in one p-well over a deep n-well, whose p+ ring is on ``vmid``. The deep n-well's n+ ring reaches the loads' n+ ring on ``vdd`` through a met2 strap on each side of the pair. The rest is as in ``gm_unit``, and the cell remains its own mirror image. It is 37.33 um by 36.90 um (1377.5 um²), 6.38 um taller than ``gm_unit`` because the well keeps 1 um from the tails and the pair's ring. LVS sees M7 to M10 with their body on ``vmid``, and with the deep n-well taken out of the GDS it fails because ``vmid`` and ``vss`` become one net.

On its extraction at commit ``186006f`` the mirrored nets differ by 0.03 % (inp/inn, 10.701 and 10.698 fF), 0.03 % (outp/outn, 13.658 and 13.662 fF) and 0.04 % (sa/sb, 22.444 and 22.435 fF). Its bench ``gm_unit_iso_ext`` runs the same command with ``--cell gm_unit_iso``. At tt the extraction and the schematic agree to 0.0001 % in Gm, and the figures themselves (36.16 uS, 1.98 pA/√Hz, −44.0 dBc) are not those of Gm1 in the section, because the ideal law's replica keeps its body on ground while M7 to M10 have theirs on ``vmid``. The spread study drives this cell from its own chain in ``bias`` (``doc/gm_spread.rst``).

bias
----

The cell is drawn in four rows, each with a routing channel of one met2 track per net below it, joined across rows on met3 trunks with two cuts at every via.

- The tail mirror's branches, stacks of three pfet_01v8 of 3/20 um, are interdigitated along one row, so the three branches into ``vbn`` share the row's centroid.
- The string mirror's stacks of 32/20 um are folded into four fingers each and placed together.
- The two reference pairs are common-centroid, with the single device in the middle of its group.
- The folded resistor bodies and the two strings form three groups of res_xhigh_po, each with a dummy body at both ends tied to ``vss``.
- Chain 1's diode sits in a p-well over a deep n-well, tied to its source.
- Magic's latch-up rules want every diffusion within 15 um of a tap, so the p+ guard ring and the n+ ring of the pfet rows carry tap bars across the cell, in one piece with the ring.

The cell is about 617 um by 160 um (98,946 um²). Its gates alone cover about 12,000 um², set by the long devices of both references and their mirrors, and the width is that of the tail mirror's row of 27 fingers of L = 20 um. This is about three times the 0.03 mm² that the plan gives the whole section, and stands on ``signoff/pending``.

Power-up on the extraction
--------------------------

With the layout in ``[library]``, the power-up rows run on the extracted netlist. Magic names each 0.69 um body ``sky130_fd_pr__res_xhigh_po_0p69``, and the restoration now reads the kit's fixed-width names and restores them at their width. The string's figure is the voltage from ``vgate2`` to the highest code tap of chain 2, because the extraction renumbers the devices whose current the operating point reads.

.. list-table::
   :header-rows: 1

   * - ramp
     - tail, corners
     - tail, mismatch
     - string, corners
     - string, mismatch
     - vcm, mismatch
   * - 1 us
     - 3.63 %
     - 3.02 %
     - 2.11 %
     - 2.64 %
     - 2.43 mV
   * - 1 ms
     - 2.69 %
     - 1.70 %
     - 2.15 %
     - 2.52 %
     - 2.45 mV

Each figure is the worst over the seven corners, or over the 10 samples at tt and at ss_cold, against 5 % and 10 mV. The worst corners are the hot ones, and there the difference is not settling. Run 2 ms after the 1 us ramp at ss_hot, the extraction holds the tail copy at 2.963 uA and the string at 0.1927 V, against 2.872 uA and 0.1887 V committed from the schematic, 3.2 % and 2.1 % apart, while ``vcm`` agrees to 0.002 mV. The extraction gives every source and drain its junction area, which the generated schematic leaves out, and junction leakage at 125 °C in the branches of about 0.2 uA is the likely cause. We have not confirmed that cause by a run. The largest time step is a thousandth of the run. At ss_cold on the extraction the 1 us ramp gives a tail of 2.1646 uA with that step and 2.1656 uA with a step four times smaller, and the same string voltage to five digits.
