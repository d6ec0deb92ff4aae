gm_in and cmfb
==============

gm_in
-----

``gm_in`` is Gm0 with its loads. The NMOS pair M1 and M2 takes the section's input, and each of its sources reaches one shared tail through its own R_S. A noise current of the tail then splits equally between the two sides and leaves the differential output alone. R_P runs from each output to ``vdd`` and carries I0, so the output sits at VDD − I0 R_P. M1, whose gate is ``inp``, drives ``outn``, so ``outp`` takes +Gm0 v_id/2.

The tail is seven branches of four tail devices in series on ``vbn`` of the bias cell. They carry 2 I0, 4.08 uA at tt, and the output then sits where the bias cell's replica of it sits. Eight branches of five carry only 3.70 uA, because the upper devices of each stack lose current to the body effect, and leave the output 29 mV above the replica, which Gm1's chain takes as its input common mode.

.. list-table:: Devices
   :header-rows: 1

   * - device
     - W (um)
     - L (um)
     - note
   * - M1, M2
     - 54.37
     - 8
     - nfet_01v8, gm/ID 22 /V at tt
   * - RSA, RSB (R_S)
     - 0.69
     - 40.74
     - res_xhigh_po, one body each
   * - RPN, RPP (R_P)
     - 0.69
     - 55.40
     - res_xhigh_po, one body each, 173.78 kOhm at tt and 27 °C
   * - MTA1 to MTG4 (tail)
     - 1.66
     - 8
     - nfet_01v8, as the tails of ``gm_unit``, 7 branches of 4

Every res_xhigh_po is drawn as equal bodies of at most 60 um, so each of these is a single body.

Sizing
~~~~~~

``vantage-notch size`` sizes ``gm_in`` after ``gm_unit`` and the bias cell, from ``[gm_in]`` of ``specs/notch1m.toml``.

- R_P's length comes from two bodies of 20 and 50 um simulated at tt, 27 °C between 1.8 V and the output common mode, with the restoration in place.
- I0 is the current that puts the output at 1.45 V across R_P, 2.014 uA. The pair's width comes from the gm/ID tables at tt for that current, at V_SB and V_DS found from the common mode.
- R_S starts from 1/Gm0 = n R_S + 1/gm, with n = 1 + gmb/gm from the tables, and is tuned by simulation on the bias cell until Gm0 at tt is within 2 % of 5.7545 uS. It went from 40.77 um to 40.74 um.
- Each [gm/ID, L] choice of the pair is tried in order and simulated at the seven corners. The first that meets every design target is kept, or else the one with the fewest misses and then the least noise.

The cell bench
~~~~~~~~~~~~~~

The bench (``benches/gm_in_cell.sp``) places the schematic of the bias cell with its ports as ``bias_ports`` gives them, and every res_xhigh_po of both cells is restored. One ngspice process runs each corner.

- The input common mode is set equal to the output's by four operating points in turn. The bench fails when the two differ by more than 1 mV.
- Gm0 is the differential output current into outputs held at AC ground by a 1 F capacitor behind a closed switch, over the differential input.
- The gain is v_od/v_id at 10 Hz with the switches open, so R_P is the only load.
- The noise is the differential output noise at 100 kHz with the outputs open. ngspice's noise analysis gives every device's part, and the bench adds them by instance: R_P (RPN, RPP), pair (M1, M2), R_S (RSA, RSB) and tail (the tail devices and the bias cell behind ``vbn``). The parts must add up to the total within 0.1 %, so a device that belongs to no group fails the run.
- THD takes harmonics 2 to 9 of the differential output for 100 mVpp differential at 100 kHz, over eight periods after four of settling.

Results
~~~~~~~

Every figure below comes from ``PYTHONPATH=src .venv/bin/python -m vantage_notch gmin --jobs 3`` at commit ``ad3cb0a``, which gives the same figures as the sizing report ``doc/notch1m_sizing.txt`` of that commit. The report also lists every node of the cell and each saturated device's V_DS − V_DSAT at every corner.

.. list-table:: Figures at every corner, noise in nV²/Hz at 100 kHz
   :header-rows: 1

   * - corner
     - Gm0 (uS)
     - gain (dB)
     - R_P
     - pair
     - R_S
     - tail
     - pair, R_S and tail
     - THD (dBc)
     - tail margin (mV)
   * - tt
     - 5.754
     - −0.03
     - 5726
     - 1336
     - 5922
     - 0.0
     - 7257
     - −85.9
     - 193
   * - tt_cold
     - 5.022
     - 0.21
     - 5234
     - 967
     - 5687
     - 0.0
     - 6655
     - −87.6
     - 202
   * - tt_hot
     - 6.952
     - −0.49
     - 5957
     - 1863
     - 5575
     - 0.0
     - 7438
     - −82.6
     - 195
   * - ss_cold
     - 4.375
     - 0.29
     - 6069
     - 1015
     - 6775
     - 0.0
     - 7791
     - −90.4
     - 106
   * - ss_hot
     - 6.261
     - −0.36
     - 6719
     - 1953
     - 6515
     - 0.0
     - 8467
     - −84.8
     - 122
   * - ff_cold
     - 5.869
     - 0.08
     - 4412
     - 916
     - 4624
     - 0.0
     - 5540
     - −84.3
     - 300
   * - ff_hot
     - 7.853
     - −0.68
     - 5162
     - 1757
     - 4607
     - 0.0
     - 6363
     - −79.9
     - 272

The tail margin is V_DS − V_DSAT of the device at the drain end of each tail branch, and all seven branches agree. The pair keeps 562 mV or more at every corner.

.. list-table:: Operating point (V)
   :header-rows: 1

   * - corner
     - out
     - bias cell's replica
     - sa, sb
     - tail
     - vbn
     - tail current (uA)
   * - tt
     - 1.4460
     - 1.4506
     - 0.7464
     - 0.4859
     - 0.8687
     - 4.075
   * - tt_cold
     - 1.4309
     - 1.4322
     - 0.6980
     - 0.4264
     - 0.8508
     - 3.608
   * - tt_hot
     - 1.4827
     - 1.4901
     - 0.8231
     - 0.5897
     - 0.9037
     - 4.658
   * - ss_cold
     - 1.3791
     - 1.3797
     - 0.6421
     - 0.3324
     - 0.8703
     - 3.548
   * - ss_hot
     - 1.4467
     - 1.4544
     - 0.7810
     - 0.5210
     - 0.9255
     - 4.599
   * - ff_cold
     - 1.4840
     - 1.4854
     - 0.7551
     - 0.5226
     - 0.8315
     - 3.664
   * - ff_hot
     - 1.5218
     - 1.5284
     - 0.8678
     - 0.6631
     - 0.8822
     - 4.715

The input sits at the output's common mode, and the output lies 0.6 to 7.8 mV below the bias cell's replica at every corner.

Design targets
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - target
     - limit
     - figure
     - met
   * - Gm0 at tt against 5.7545 uS
     - within 2 %
     - 0.004 %
     - yes
   * - pair, R_S and tail noise at the output at ss_hot
     - at most 7000 nV²/Hz
     - 8467 nV²/Hz
     - no
   * - the tail's part of that noise
     - at most 5 %
     - below 1e-20 %
     - yes
   * - tail V_DS − V_DSAT at every corner
     - at least 0.1 V
     - 0.106 V at ss_cold
     - yes
   * - THD at every corner
     - at most −55 dBc
     - −79.9 dBc at ff_hot
     - yes

The tail's part is zero to the precision of the analysis, because the two halves are identical in a noise analysis. Only mismatch between them turns the tail's noise differential, and no mismatch run is made here.

The noise target is missed, and sizing the pair cannot meet it. With Gm0 R_P near 1 and n R_S = 1/Gm0 − 1/gm, R_S gives n (1 − Gm0/gm) times R_P's own noise at the output, and the pair adds about γ Gm0/gm times it. Here γ is about 1.8 at 100 kHz with flicker noise included, well above n, so a larger gm lowers the sum, but R_S alone approaches n times R_P's noise. With n = 1.18 and R_P's 6719 nV²/Hz at ss_hot, the floor lies near 7300 nV²/Hz after the gain of −0.36 dB, above the target. We made three attempts, each tuned to Gm0 at tt and simulated at every corner.

.. list-table:: Attempts, L = 8 um
   :header-rows: 1

   * - pair gm/ID (/V)
     - W (um)
     - R_S (um)
     - noise at ss_hot (nV²/Hz)
     - least tail margin (mV)
     - highest THD (dBc)
     - misses
   * - 16
     - 11.64
     - 38.42
     - 9480
     - 53
     - −80.6
     - noise, tail margin
   * - 20
     - 29.09
     - 40.12
     - 8774
     - 90
     - −80.2
     - noise, tail margin
   * - 22 (kept)
     - 54.37
     - 40.74
     - 8467
     - 106
     - −79.9
     - noise

A higher gm/ID lowers V_GS and with it the pair's sources, which is also what brings the tail's margin above 0.1 V. Beyond 22 /V the width grows past 140 um for little gain. The miss is 1467 nV²/Hz against the budget of 7000, which leaves the section's budget at about 17200 nV²/Hz, 131 nV/√Hz, within the specification's 150 nV/√Hz if every other line of the budget holds. An isolated p-well for each device of the pair, with its body on its source as in ``gm_unit_iso``, would take n out of the floor, at the cost of two deep n-wells under a matched pair. It is not drawn.

Hand checks
~~~~~~~~~~~

``tests/test_gm_in.py`` runs the bench at tt and holds two hand calculations from the operating point.

- Gm0 is 5.754 uS against 1/(n R_S + 1/gm) = 5.770 uS, with R_S = 127.8 kOhm from the drop across it and gm = 44.9 uS. The test allows 3 %. Without the body effect, 1/(R_S + 1/gm) reads 6.66 uS, 16 % high.
- R_P's part of the output noise is 5726 nV²/Hz against 2 × 4kT R_P = 5761 nV²/Hz at 27 °C, with R_P = 173.77 kOhm from the drop across it. The test allows 3 %.
