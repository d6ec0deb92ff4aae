gm_unit and bias on layout
==========================

``gm_unit`` and ``bias`` are drawn by our own generators (``src/vantage_notch/layout/gm_unit.py`` and ``src/vantage_notch/layout/bias.py``) from the same sizes as their schematics, and both pass DRC, LVS and RC extraction in ``signoff``. The res_xhigh_po primitive that ``bias`` uses was signed off first in its test cell ``res_pair``, and the deep n-well primitive in ``iso_nfet``.

The figures of ``gm_unit`` and ``gm_unit_iso`` come from commit ``e1d2c8a``. Their extracted netlists are from ``signoff extract signoff/notch1m.toml gm_unit gm_unit_iso``, which extracts both cells with wire resistance, the mirror check from ``vantage-notch mirror gm_unit`` and ``vantage-notch mirror gm_unit_iso`` on them, and the wiring capacitance and DRC and LVS results from ``taskset -c 4,5 signoff run signoff/notch1m.toml --only drc,lvs,pex``. The figures of ``bias`` come from commit ``d9d9d68`` and ``signoff run signoff/notch1m.toml``.

gm_unit
-------

``pair_cc`` is placed as an instance. M3 and M4, M9 and M10, and M7 and M8 sit below it, one row each, and M5 and M6 above it in an n-well with an n+ ring. In every row the device of side A lies left of the cell's axis and that of side B right of it, on one diffusion whose middle is their common source, with a dummy at each end. Every shape that the cell draws itself is its own mirror image about the axis, so each net of one half has its image in the other. One p+ ring is the cell's substrate tie, and every via1 and via2 is doubled.

M7 to M10 are placed side by side about the axis and are not interdigitated. Fingers in ABAB order cannot be routed as their own mirror image, and a common centroid over two rows would cross the wires of sa and sb, so we kept the mirror symmetry that the extraction below confirms.

Every source and drain that carries a device's current holds at least two licon and two mcon, so one open cut cannot disconnect a device. M7 and M8 are 0.5 um wide, which leaves room for one licon in a column. Each of their drains therefore takes a second column of licon and mcon 0.36 um beyond it, and their common source is drawn as two such columns astride the axis. The wider source parts the poly pads of the two gate contacts, so a poly bar over the source joins them. W and L stay those of the schematic, and only the source and drain areas grow. The other rows are wide enough for several cuts in one column.

.. list-table:: Cuts at the sources and drains of each row, in both cells
   :header-rows: 1

   * - devices
     - width (um)
     - licon and mcon at each source and drain
   * - M3, M4
     - 1.66
     - 5
   * - M5, M6
     - 2.02
     - 6
   * - M7, M8
     - 0.5
     - 2, in two columns
   * - M9, M10
     - 2.52
     - 7
   * - ``pair_cc``
     - 1.96 per finger
     - 5

The layout tests count these cuts at every source and drain next to a gate of a device, and a row drawn as M7 and M8 were before, with one column at each terminal, fails them. The cell is 37.33 um by 30.52 um (1139.3 um²), as before, because the tail row is wider than the new M7 and M8 row.

The RC extraction splits a net into pieces at its wire resistors, and the mirror check sums the capacitance of a net's pieces. The sums equal the totals of a C-only extraction of the same layout to the last digit shown.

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
     - 10.690
     - 0.03 %
   * - outp
     - 13.672
     - outn
     - 13.673
     - 0.01 %
   * - sa
     - 20.845
     - sb
     - 20.839
     - 0.03 %

Without met2 over the pair's ring at its top and bottom, the rows above and below the pair loaded sa and sb differently, and the two differed by 1.2 %.

Cell bench on the extraction
----------------------------

The bench ``gm_unit_ext`` of ``signoff/notch1m.toml`` runs ``vantage-notch unitbench`` at every corner. It drives the cell by the ideal bias law of the specification file, on the netlist that ``signoff`` hands it and on the schematic at the same corner, and prints both. The rows ``gm_unit_gm_match``, ``gm_unit_noise_match`` and ``gm_unit_thd_match`` hold the extraction to 2 %, 0.5 dB and 3 dB of the schematic. ``gm_unit``, ``gm_unit_iso`` and ``bias`` are extracted with wire resistance (``parasitics = "rc"``). The table comes from ``signoff sim signoff/notch1m.toml gm_unit_ext gm_unit_iso_ext`` at commit ``e1d2c8a``.

.. list-table::
   :header-rows: 1

   * - corner
     - Gm, schematic (uS)
     - Gm, extraction (uS)
     - noise, extraction (pA/√Hz)
     - THD, extraction (dBc)
     - supply, extraction (uA)
   * - tt
     - 26.0168
     - 25.9503
     - 1.700
     - −53.58
     - 7.66
   * - tt_cold
     - 23.8735
     - 23.8158
     - 1.470
     - −48.62
     - 5.95
   * - tt_hot
     - 26.8400
     - 26.7727
     - 1.971
     - −60.94
     - 10.16
   * - ss_cold
     - 23.5476
     - 23.4916
     - 1.463
     - −48.90
     - 5.94
   * - ss_hot
     - 26.4355
     - 26.3702
     - 1.958
     - −61.51
     - 10.15
   * - ff_cold
     - 24.1942
     - 24.1350
     - 1.476
     - −48.35
     - 5.95
   * - ff_hot
     - 27.2411
     - 27.1727
     - 1.984
     - −60.39
     - 10.17

The extraction's Gm lies 0.24 % to 0.26 % below the schematic's at every corner, its noise about 0.01 dB lower and its THD 0.026 to 0.027 dB better. The Gm error is what the wire resistance of sa and sb in series with the degeneration gives. Solving the wire resistors of each net in the extraction of ``e1d2c8a``, with the terminals of the pair's sources joined and those of M7 to M10 joined, gives 47.6 ohm on sa and 47.5 ohm on sb. The 95 ohm in series lower a Gm of 26.02 uS by 26.02 uS × 95 ohm = 0.25 %, close to the 0.256 % measured at tt. The supply includes the bench's mirror reference and replica, as in "Gm spread of gm_unit over the corners", and is 0.1 % lower on the extraction.

C and RC extraction at tt
~~~~~~~~~~~~~~~~~~~~~~~~~

We ran both cell benches at tt on each extraction, at commit ``e1d2c8a``, with ``taskset -c 4,5 signoff sim CONFIG gm_unit_ext --corner tt`` and the same for ``gm_unit_iso_ext``. CONFIG was ``signoff/notch1m.toml`` for RC and an uncommitted copy with ``parasitics = "c"`` for both cells for C. Each time is the median of three runs on two cores. The extraction time runs from the start of ``signoff sim`` to the extracted netlist and includes Magic's extraction and netgen's match. The simulation time is that of ngspice on the extracted netlist, and the schematic half of the bench took 1.6 to 3.5 s in every run.

.. list-table::
   :header-rows: 1

   * - bench
     - parasitics
     - gm_error_pct
     - noise_error_db
     - thd_error_db
     - extraction (s)
     - simulation (s)
     - whole bench (s)
   * - gm_unit_ext
     - c
     - 0.0025
     - 0.00013
     - 0.00004
     - 1.0
     - 2.0
     - 8.0
   * - gm_unit_ext
     - rc
     - 0.2557
     - 0.0101
     - 0.0260
     - 2.5
     - 15.2
     - 23.6
   * - gm_unit_iso_ext
     - c
     - 0.00006
     - 0.000003
     - 0.000006
     - 1.3
     - 2.8
     - 8.7
   * - gm_unit_iso_ext
     - rc
     - 0.3507
     - 0.0169
     - 0.0490
     - 4.4
     - 12.9
     - 23.5

With capacitance only, the extraction agrees with the schematic to within 0.003 % in Gm, because the wiring (95 fF in ``gm_unit`` and 174 fF in ``gm_unit_iso``) is far from every pole of the cell at 100 kHz. The wire resistance moves Gm by 0.26 % and 0.35 %, still well inside 2 %. Its netlists hold 1995 and 1616 wire resistors, which make the simulation of the extracted netlist five to eight times slower and each bench about three times slower.

gm_unit_iso
-----------

Gm1's instance is drawn by the same generator with M9 and M10, M7 and M8 and their dummies in one p-well over a deep n-well, whose p+ ring is on ``vmid``. The deep n-well's n+ ring reaches the loads' n+ ring on ``vdd`` through a met2 strap on each side of the pair. The rest is as in ``gm_unit``, including the second contact columns of M7 and M8, and the cell remains its own mirror image. It is 37.33 um by 36.90 um (1377.5 um²), 6.38 um taller than ``gm_unit`` because the well keeps 1 um from the tails and the pair's ring. LVS sees M7 to M10 with their body on ``vmid``, and with the deep n-well taken out of the GDS it fails because ``vmid`` and ``vss`` become one net.

.. list-table:: Each net of gm_unit_iso against its mirror on the extraction
   :header-rows: 1

   * - net
     - capacitance (fF)
     - mirror
     - capacitance (fF)
     - difference
   * - inp
     - 10.701
     - inn
     - 10.698
     - 0.03 %
   * - outp
     - 13.658
     - outn
     - 13.662
     - 0.03 %
   * - sa
     - 22.523
     - sb
     - 22.514
     - 0.04 %

Its bench ``gm_unit_iso_ext`` runs the same command with ``--cell gm_unit_iso``. On the RC extraction its Gm lies 0.32 % to 0.36 % below the schematic's over the corners, its noise 0.015 to 0.018 dB lower and its THD 0.047 to 0.049 dB better. The wire resistors give 48.0 ohm on sa and 47.9 ohm on sb, and 96 ohm lower its 36.16 uS at tt by 0.35 %, as measured. The figures themselves (36.03 uS, 1.98 pA/√Hz, −44.1 dBc at tt) are not those of Gm1 in the section, because the ideal law's replica keeps its body on ground while M7 to M10 have theirs on ``vmid``. The spread study drives this cell from its own chain in ``bias`` ("Gm spread of gm_unit over the corners").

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

Each figure is the worst over the seven corners, or over the 10 samples at tt and at ss_cold, against 5 % and 10 mV. The worst corners are the hot ones, and there the difference is not settling. Run 2 ms after the 1 us ramp at ss_hot, the extraction holds the tail copy at 2.963 uA and the string at 0.1927 V, against 2.872 uA and 0.1887 V committed from the schematic, 3.2 % and 2.1 % apart, while ``vcm`` agrees to 0.002 mV. The extraction gives every source and drain its junction area, which the generated schematic leaves out, and junction leakage at 125 °C in the branches of about 0.2 uA is the likely cause. We have not confirmed that cause by a run. These runs took a largest time step of a thousandth of the run. At ss_cold on the extraction the 1 us ramp gave a tail of 2.1646 uA with that step and 2.1656 uA with a step four times smaller, and the same string voltage to five digits. The bench now integrates by Gear at a 250th of the run, and ``doc/bias.rst`` gives the power-up table on the extraction at commit ``cca7d8e``.
