gm_in and cmfb
==============

gm_in
-----

``gm_in`` is Gm0 with its loads. The NMOS pair M1 and M2 takes the section's input, and each of its sources reaches one shared tail through its own R_S. Each device of the pair sits in its own p-well over a deep n-well, with the p-well tied to its source. Its body then follows its source, so R_S is not multiplied by the body-effect factor n, in Gm0 or in the noise. A noise current of the tail then splits equally between the two sides and leaves the differential output alone. R_P runs from each output to ``vdd`` and carries I0, so the output sits at VDD − I0 R_P. M1, whose gate is ``inp``, drives ``outn``, so ``outp`` takes +Gm0 v_id/2.

The tail is seven branches of four tail devices in series on ``vbn`` of the bias cell. They carry 2 I0, 4.08 uA at tt, and the output then sits where the bias cell's replica of it sits. Eight branches of five carry only 3.70 uA, because the upper devices of each stack lose current to the body effect, and leave the output 29 mV above the replica, which Gm1's chain takes as its input common mode.

.. list-table:: Devices
   :header-rows: 1

   * - device
     - W (um)
     - L (um)
     - note
   * - M1, M2
     - 80.34
     - 8
     - nfet_01v8 in a p-well on its source, gm/ID 22 /V at tt
   * - RSA, RSB (R_S)
     - 0.69
     - 48.08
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
- I0 is the current that puts the output at 1.45 V across R_P, 2.014 uA. The pair's width comes from the gm/ID tables at tt for that current, at the V_DS found from the common mode and at V_SB = 0 in the p-well.
- R_S starts from 1/Gm0 = n R_S + 1/gm, with n = 1 in the p-well (n = 1 + gmb/gm from the tables on the substrate), and is tuned by simulation on the bias cell until Gm0 at tt is within 2 % of 5.7545 uS. It went from 48.21 um to 48.08 um.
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

Every figure below comes from the sizing report of commit ``9b22cf5``, written by ``make netlists`` (``vantage-notch size specs/notch1m.toml``). ``vantage-notch gmin`` runs the same bench from the committed sizes. The report also lists every node of the cell and each saturated device's V_DS − V_DSAT at every corner.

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
     - 5.755
     - −0.02
     - 5723
     - 1307
     - 5015
     - 0.0
     - 6322
     - −83.3
     - 320
   * - tt_cold
     - 5.020
     - 0.21
     - 5232
     - 966
     - 4838
     - 0.0
     - 5804
     - −85.1
     - 312
   * - tt_hot
     - 6.956
     - −0.49
     - 5953
     - 1778
     - 4684
     - 0.0
     - 6462
     - −79.6
     - 352
   * - ss_cold
     - 4.386
     - 0.32
     - 6066
     - 1041
     - 5758
     - 0.0
     - 6799
     - −87.2
     - 199
   * - ss_hot
     - 6.279
     - −0.33
     - 6714
     - 1885
     - 5476
     - 0.0
     - 7361
     - −81.2
     - 266
   * - ff_cold
     - 5.853
     - 0.06
     - 4410
     - 894
     - 3939
     - 0.0
     - 4833
     - −82.4
     - 427
   * - ff_hot
     - 7.839
     - −0.69
     - 5158
     - 1658
     - 3868
     - 0.0
     - 5526
     - −77.6
     - 442

The tail margin is V_DS − V_DSAT of the device at the drain end of each tail branch, and all seven branches agree. The pair keeps 369 mV or more at every corner.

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
     - 1.4454
     - 1.4502
     - 0.9208
     - 0.6130
     - 0.8687
     - 4.081
   * - tt_cold
     - 1.4304
     - 1.4318
     - 0.8576
     - 0.5366
     - 0.8508
     - 3.613
   * - tt_hot
     - 1.4822
     - 1.4898
     - 1.0222
     - 0.7464
     - 0.9037
     - 4.665
   * - ss_cold
     - 1.3782
     - 1.3795
     - 0.7914
     - 0.4251
     - 0.8703
     - 3.556
   * - ss_hot
     - 1.4460
     - 1.4545
     - 0.9721
     - 0.6648
     - 0.9255
     - 4.608
   * - ff_cold
     - 1.4835
     - 1.4859
     - 0.9247
     - 0.6499
     - 0.8315
     - 3.670
   * - ff_hot
     - 1.5214
     - 1.5280
     - 1.0752
     - 0.8333
     - 0.8822
     - 4.722

The input sits at the output's common mode, and the output lies 1.5 to 8.5 mV below the bias cell's replica at every corner.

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
     - 0.008 %
     - yes
   * - pair, R_S and tail noise at the output at ss_hot
     - at most 7000 nV²/Hz
     - 7361 nV²/Hz
     - no
   * - the tail's part of that noise
     - at most 5 %
     - below 1e-20 %
     - yes
   * - tail V_DS − V_DSAT at every corner
     - at least 0.1 V
     - 0.199 V at ss_cold
     - yes
   * - THD at every corner
     - at most −55 dBc
     - −77.6 dBc at ff_hot
     - yes

The tail's part is zero to the precision of the analysis, because the two halves are identical in a noise analysis. Only mismatch between them turns the tail's noise differential, and no mismatch run is made here.

The noise target is missed by 5 %, and sizing the pair cannot meet it. Referred to the input, each side gives 4kT (n² R_S + γ/gm), where R_S = (1/Gm0 − 1/gm)/n. At the output this is R_P's own noise times Gm0 R_P times n (1 − Gm0/gm) + γ Gm0/gm. The kit's model gives γ of about 1.9 for the pair at 100 kHz (906 of its 942 nV²/Hz at ss_hot are channel noise and 36 are flicker noise), so the sum never falls below n. R_P's part is 6714 nV²/Hz at ss_hot and Gm0 R_P is −0.33 dB, so the floor lies near 6460 nV²/Hz with n = 1 and near 7600 nV²/Hz with n = 1.18.

We made six attempts, each tuned to Gm0 at tt and simulated at every corner. The first three kept the pair on the substrate (commit ``ad3cb0a``), where n is about 1.18 and no gm/ID can reach the target. The next three put each device of the pair in a p-well on its source, so n = 1 (commit ``9b22cf5``). This took 1106 nV²/Hz off the best attempt and nearly doubled the tail's margin, because V_GS falls with the body effect gone and the sources rise. What is left above the floor is the pair's own term, (γ − 1) Gm0/gm, 14 % at ss_hot.

.. list-table:: Attempts, L = 8 um
   :header-rows: 1

   * - pair
     - gm/ID (/V)
     - W (um)
     - R_S (um)
     - noise at ss_hot (nV²/Hz)
     - least tail margin (mV)
     - highest THD (dBc)
     - misses
   * - substrate
     - 16
     - 11.64
     - 38.42
     - 9480
     - 53
     - −80.6
     - noise, tail margin
   * - substrate
     - 20
     - 29.09
     - 40.12
     - 8774
     - 90
     - −80.2
     - noise, tail margin
   * - substrate
     - 22
     - 54.37
     - 40.74
     - 8467
     - 106
     - −79.9
     - noise
   * - p-well
     - 16
     - 12.22
     - 45.49
     - 8551
     - 138
     - −79.9
     - noise
   * - p-well
     - 20
     - 34.54
     - 47.43
     - 7709
     - 171
     - −79.3
     - noise
   * - p-well (kept)
     - 22
     - 80.34
     - 48.08
     - 7361
     - 199
     - −77.6
     - noise

Beyond 22 /V the width grows past 200 um, because gm/ID is close to its weak-inversion limit, and the pair's term shrinks only slowly. The miss stands on ``signoff/pending`` with its best figure, 7361 nV²/Hz. The section's noise budget holds even so, because Gm2 and the rest take far less than their shares (see Noise budget below). The layout needs two deep n-wells under the matched pair, each with its own p-well. ``iso_nfet`` is the signed-off test cell of that primitive.

Hand checks
~~~~~~~~~~~

``tests/test_gm_in.py`` runs the bench at tt and holds two hand calculations from the operating point.

- Gm0 is 5.755 uS against 1/(R_S + 1/gm) = 5.778 uS, with R_S = 150.9 kOhm from the drop across it and gm = 45.1 uS. The test allows 3 %. With the substrate's n = 1 + gmb/gm = 1.25 in its place, the formula reads 4.739 uS, 18 % low, so a body left on ``vss`` would fail the test.
- R_P's part of the output noise is 5723 nV²/Hz against 2 × 4kT R_P = 5761 nV²/Hz at 27 °C, with R_P = 173.77 kOhm from the drop across it. The test allows 3 %.

These figures were printed by a run of the bench at tt at commit ``9b22cf5``.

cmfb
----

Each node pair of the section's core, X and Y, has its own common-mode loop. Both loops come from one generator (``src/vantage_notch/cmfb.py``) and differ only in their compensation, so the generator writes two cells, ``cmfb_x`` and ``cmfb_y``. They are schematics for now. Their choices are in ``[cmfb]`` of ``specs/notch1m.toml``.

Every figure below comes from commit ``6a51027``, by ``PYTHONPATH=src .venv/bin/python -m vantage_notch cmfb --jobs 4``. Every res_xhigh_po is restored in every run. ``vantage-notch size`` runs the same bench at every corner on the cells it has just sized and appends the loops' devices, figures and design targets to the sizing report.

Design
~~~~~~

The loop senses the common mode of its node pair, compares it with ``vcm`` from the bias cell and drives the gates of the PMOS loads of every cell on that pair: Gm1 and Gm3 for X, Gm2 for Y.

- Sensing is a res_xhigh_po of 0.69 × 990 um from each input to a midpoint, drawn as seventeen bodies of 58.24 um in series. It reads 3.11 MOhm per side at tt and 27 °C and 2.11 MOhm at ff_hot, its lowest corner.
- The error amplifier is a pair of nfet_01v8 drawn like one finger of ``gm_unit``'s pair (1.96/2 um). Each source sits on a stack of eight of ``gm_unit``'s tail devices (1.66/8 um) at ``vbn``, as the bias cell's follower does, so the pair runs at the density of ``gm_unit``'s pair and carries about 0.29 uA per side at tt. A res_xhigh_po between the two sources sets the amplifier's transconductance.
- The loads need ``vbp`` at about 0.42 V (their V_SG is 1.38 V at tt), below the pair's sources at 0.55 V. The output is therefore folded. Two PMOS mirrors (pfet_01v8, 8/2 um) copy both drain currents, and an NMOS mirror (four nfet_01v8 of 1/2 um in series per side) turns the ``vcm`` side round, so ``vbp`` is a high-impedance node between a PMOS and an NMOS source. The NMOS mirror is a stack so that both of its sides see about the same V_DS at the bottom device.
- A rise of the common mode raises ``vbp``, which lowers the load current. The polarity holds with the sensing side of the pair on the mirror that feeds ``vbp`` from above.

The plan asks for resistive sensing of at least 2 MOhm per side (vantage-notch architecture, section Cells). The sensing resistance follows the res_xhigh_po corner and its restored temperature coefficient, so it is lowest at ff_hot. ``sense_least_ohm`` of ``[cmfb]`` holds 2 MOhm as a design target at every corner. The earlier length of 660 um read 2.07 MOhm at tt but only 1.41 MOhm at ff_hot. At 990 um the least value is 2.11 MOhm, which leaves about 5 % of margin.

.. list-table:: Compensation
   :header-rows: 1

   * - choice
     - ``cmfb_x``
     - ``cmfb_y``
   * - degeneration between the sources
     - 640 um (2.0 MOhm)
     - 320 um (1.0 MOhm)
   * - hold capacitor from ``vbp`` to ``vdd``
     - 4 pF (44.57 um square), with 85 um (0.27 MOhm) in series
     - none
   * - Miller capacitor from ``vbp`` to each input
     - none
     - 150 fF (8.51 um square)
   * - capacitor across each sensing resistor
     - none
     - 100 fF (6.92 um square)

The two nodes need different compensation.

- Above 340 kHz, C_F and R_P make X a resistance of R_P/2 for the common mode. A hold capacitor on ``vbp`` gives the dominant pole, and its series resistor a zero that returns the phase lost to X's own parasitic pole. A capacitor on X itself would move the notch, because the notch is set by C_F and C_L together, so X takes no Miller or sensing capacitor.
- C_L is floating, so Y has only its parasitics to ground. With the high output resistance of Gm2 this puts a second pole of the loop at a low frequency, next to that of ``vbp``. Miller capacitors from ``vbp`` to Y split the two poles. The capacitors across the sensing resistors cancel most of the pole of the sensing resistance with the amplifier's input.

The longer sensing moved the pole of the sensing down, by up to the square of the ratio of the lengths, because the kit's model gives every body its own capacitance to the substrate. X then overshot by 23.2 % at ss_cold with the hold capacitor of 2 pF and 90 um, so the hold capacitor was raised to 4 pF and its resistor shortened to 85 um. The reasons and the attempts are given under Design path. ``cmfb_y`` keeps its capacitors.

Note that the Miller and sensing capacitors of ``cmfb_y`` load the differential mode of Y. For the differential mode, ``vbp`` and the sensing midpoint are at rest, so each side of Y carries 100 fF + 150 fF = 250 fF to ground in addition to C_L. The C_L array of the section must therefore hold 5.614 pF per half circuit, a floating array of 2.807 pF, to keep the notch. The loop bench places exactly that value. The sensing resistors also load each side of X and Y with 3.11 MOhm at tt (2.11 MOhm at ff_hot) for the differential mode.

The loops draw 1.14 uA each at tt, 2.29 uA together against the target of 4 uA.

Benches
~~~~~~~

``vantage-notch cmfb`` runs one ngspice process per corner (``src/vantage_notch/cmfbbench.py`` and ``benches/cmfb_loops.sp``). It holds the section's core with both loops closed.

- Gm1 (``gm_unit_iso``) takes its input from the two outputs of ``gm_in``, each a stand-in of R_P carrying I0 from tail devices, as in the bias cell's replica. Gm3 takes its input from Y, Gm2 from X. The outputs of Gm1 and Gm3 are crossed into X, as in the section.
- The bias cell (``cells/bias.spice``, restored) gives ``vbn``, ``vcm``, ``vgate1`` and ``vgate2``, and ``vctrl`` of each chain from its middle code tap.
- The bench is symmetric and every stimulus is common mode, so the differential input of every cell stays at its common mode. The differential mode is neither driven nor held.

The bench contains these ideal elements:

- C_F (2.6997 pF per side) and the floating C_L array (2.8071 pF), for the MiM arrays ``cf_array`` and ``cl_array``.
- The supply sources, one each for the three instances, each loop, the bias cell and the stand-ins.
- A zero-volt source and a current source at each of four probe points, at rest except when a probe is driven.
- A source of 0 V in series with the ``vcm`` input of each loop, which steps by 10 mV.
- A source of 0.1 V across a lone copy of one sensing resistor, which reads its value.

The loop gain is measured by Tian's probe, with Middlebrook's combination of a voltage and a current injection. The probe sits at ``vbp``, between the amplifier's output and the node that holds the load gates and the Miller capacitors. To reach that node the bench uses a copy of each cell from the same generator in which the amplifier's output (``vba``) and the gate of the pair's sensing side (``cmg``) are ports of their own. A probe at the cell's ``vbp`` port would leave the Miller capacitors on the amplifier's side. They then close a positive loop (amplifier output, Miller capacitor, Y, sensing, amplifier input) that such a break does not open, and the measured phase rises with frequency. The second probe, at the pair's sensing gate, is the second measurement of the hand check.

The figures are the gain at 10 Hz, the crossover of unity, and the phase margin there. Where the gain crosses unity more than once, the least margin is reported. After the probes a transient steps the ``vcm`` input of X by 10 mV at 2 us and that of Y at 12 us. Each step is judged over 10 us: the overshoot past the final value, and the time after which the common mode stays within 1 % of the step.

At the operating point the bench prints gm, I_D, V_DS and V_DSAT of every device that must stay saturated: the pair (MA, MB), the drain end of each tail stack (MTA1, MTB1), the PMOS mirrors (MPA to MPD) and the drain end of each stack of the NMOS mirror (MNA1, MNB1). A device that ngspice does not print, or one that carries no current, fails the run. The sizing report lists gm/ID and V_DS − V_DSAT of each of them at every corner. The least V_DS − V_DSAT is 108 mV, at MB of both loops at ff_cold, and the pair runs at gm/ID 17.3 to 26.0 /V over the corners.

Results
~~~~~~~

.. list-table:: Loop of X
   :header-rows: 1

   * - corner
     - DC gain (dB)
     - crossover (MHz)
     - phase margin (deg)
     - overshoot (%)
     - settling to 1 % (us)
     - common mode against ``vcm`` (mV)
   * - tt
     - 78.5
     - 0.430
     - 90.9
     - 12.3
     - 5.02
     - −5.4
   * - tt_cold
     - 81.4
     - 0.597
     - 89.1
     - 10.5
     - 5.59
     - −8.0
   * - tt_hot
     - 72.5
     - 0.319
     - 80.1
     - 14.6
     - 4.38
     - −2.9
   * - ss_cold
     - 80.3
     - 0.615
     - 82.2
     - 13.1
     - 6.55
     - −9.8
   * - ss_hot
     - 71.4
     - 0.310
     - 84.1
     - 12.9
     - 5.17
     - −3.8
   * - ff_cold
     - 82.7
     - 0.536
     - 92.7
     - 12.2
     - 4.54
     - −6.3
   * - ff_hot
     - 73.7
     - 0.334
     - 74.6
     - 16.9
     - 5.64
     - −2.2

.. list-table:: Loop of Y
   :header-rows: 1

   * - corner
     - DC gain (dB)
     - crossover (MHz)
     - phase margin (deg)
     - overshoot (%)
     - settling to 1 % (us)
     - common mode against ``vcm`` (mV)
   * - tt
     - 83.2
     - 0.549
     - 67.0
     - 13.9
     - 1.58
     - −3.0
   * - tt_cold
     - 86.0
     - 0.483
     - 69.1
     - 13.2
     - 1.86
     - −4.4
   * - tt_hot
     - 77.1
     - 0.643
     - 63.9
     - 15.0
     - 1.27
     - −1.7
   * - ss_cold
     - 84.8
     - 0.371
     - 71.3
     - 12.6
     - 2.47
     - −5.3
   * - ss_hot
     - 76.1
     - 0.511
     - 66.5
     - 13.8
     - 1.65
     - −2.2
   * - ff_cold
     - 87.3
     - 0.646
     - 66.1
     - 14.1
     - 1.34
     - −3.5
   * - ff_hot
     - 78.3
     - 0.828
     - 60.4
     - 16.9
     - 0.94
     - −1.3

.. list-table:: Current and sensing resistance
   :header-rows: 1

   * - corner
     - loop of X (uA)
     - loop of Y (uA)
     - together (uA)
     - sensing resistor (MOhm)
   * - tt
     - 1.143
     - 1.143
     - 2.286
     - 3.108
   * - tt_cold
     - 1.018
     - 1.018
     - 2.037
     - 3.659
   * - tt_hot
     - 1.298
     - 1.298
     - 2.596
     - 2.436
   * - ss_cold
     - 1.004
     - 1.004
     - 2.007
     - 4.243
   * - ss_hot
     - 1.283
     - 1.283
     - 2.566
     - 2.748
   * - ff_cold
     - 1.033
     - 1.033
     - 2.067
     - 3.085
   * - ff_hot
     - 1.313
     - 1.313
     - 2.626
     - 2.110

.. list-table:: Design targets
   :header-rows: 1

   * - target
     - worst
     - result
   * - phase margin at least 45° for each loop at every corner
     - 74.6° (X, ff_hot), 60.4° (Y, ff_hot)
     - met
   * - a step settles to 1 % with at most 20 % overshoot
     - 16.9 % (X, ff_hot), 16.9 % (Y, ff_hot)
     - met
   * - both loops together at most 4 uA at tt
     - 2.29 uA
     - met
   * - sensing at least 2 MOhm per side at every corner
     - 2.11 MOhm (ff_hot)
     - met

Every target is met.

- X overshoots more than its margin implies. C_F and R_P put a zero at 340 kHz in X's forward path, below the crossover, and it is also a zero of the closed loop.
- Y overshoots by 13.9 % at tt with 67.0° of margin, where a loop of an integrator and one pole would overshoot by 3.3 %. With 660 um of sensing the two lay within 4 points. The likely cause, not confirmed, is the capacitance of the longer sensing resistors, which would leave a pole and zero pair near Y's crossover that the sensing capacitors do not cancel fully. A sensing capacitor of 150 fF brought the overshoot at tt only to 11.5 %, at the cost of 50 fF more on each side of Y, so it was not taken.
- The common mode sits 1.3 to 9.8 mV below ``vcm``. This is the amplifier's systematic offset, mostly the difference in V_DS between the two sides of the NMOS mirror (about 0.3 V) over a transconductance of about 0.4 uS (X) and 0.8 uS (Y). Gm2 and Gm3 take their inputs from X and Y while their replica chain is held at ``vcm``, so the offset moves their overdrive by a few mV. The section bench will judge the effect on the notch.

Hand check
~~~~~~~~~~

``tests/test_cmfb.py`` runs both loops at tt and breaks each loop a second time, at the gate of the pair's sensing side. That probe gives 90.9° at 0.430 MHz for X and 67.1° at 0.549 MHz for Y, against 90.9° and 67.0° at ``vbp``. The test requires 3° and 5 % of crossover, so an error of a factor of two in either measurement fails it. The test also holds Y's overshoot within 8 points of that of a second-order loop with the same margin. It fails now, for the reason given under Results, and stays in as a strict expected failure, listed on ``signoff/pending`` as plan:miss:cmfb_y_overshoot_by_hand. The cause given there is not proven.

Design path
~~~~~~~~~~~

These were scratch runs at tt and ss_cold, made before commit ``038f781`` on a bench of the same circuit.

1. A five-transistor amplifier, with its output at ``vbp`` on a PMOS mirror, cannot reach 0.42 V from a pair whose sources sit at 0.55 V. Its output stopped at the lowest it could reach and X sat at 1.194 V. The output was folded.
2. With the folded output, an undegenerated pair and Miller capacitors of 300 fF on both loops, the margins were 44° (X) and 36° (Y) and the overshoots 28 % and 48 % at tt. Degeneration cut the transconductance by about 9 and let Y work with 150 fF.
3. A hold capacitor alone (0.6 to 1.2 pF) left X at 37° to 42°, because X's own impedance lags by about 26° at 1 MHz. A series resistor put a zero under the crossover. With 1.5 pF and 120 um, X overshot by 20.8 % at ss_cold, and 2 pF with 90 um brought that to 9.7 %.

A single nfet_01v8 of 1/4 um on each side of the NMOS mirror first left the common mode 12 mV below ``vcm`` at ss_cold. The stack of four, with the wider PMOS mirrors, brought that to 9.8 mV.

The sensing of 990 um was then set on the bench of commit ``4e3e60e`` with the scratch runs below, at ss_cold, ff_hot and tt_hot. With 2 pF and 90 um, X overshot by 23.2 % at ss_cold and 20.7 % at ff_hot. Above the zero of the hold capacitor, the loop gain of X at its crossover is set by the hold resistor. That resistor follows the res_xhigh_po corner, so the crossover is highest at ss_cold, where the longer sensing puts its pole lowest. At ff_hot the zero of C_F and R_P rises toward the crossover instead. A longer hold resistor helps ff_hot and hurts ss_cold, and a shorter one or more degeneration does the reverse. A larger hold capacitor lowers its zero without raising the gain at the crossover, which helps both.

.. list-table:: Attempts on X, sensing of 990 um
   :header-rows: 1

   * - hold capacitor
     - hold resistor (um)
     - degeneration (um)
     - overshoot at ss_cold (%)
     - overshoot at ff_hot (%)
   * - 2 pF
     - 90
     - 640
     - 23.2
     - 20.7
   * - 2 pF
     - 60
     - 640
     - 16.4
     - 27.3
   * - 2 pF
     - 120
     - 640
     - 45.3
     - 16.2
   * - 2 pF
     - 90
     - 800
     - 13.0
     - 22.9
   * - 2.5 pF
     - 72
     - 640
     - 12.9
     - 23.0
   * - 2.5 pF
     - 100
     - 640
     - 29.0
     - 17.6
   * - 3 pF
     - 80
     - 640
     - 10.9
     - 20.0
   * - 3 pF
     - 90
     - 640
     - 19.4
     - 18.1
   * - 3.5 pF
     - 80
     - 640
     - 10.3
     - 18.9
   * - 3.5 pF
     - 90
     - 640
     - 18.3
     - 17.0
   * - 4 pF
     - 80
     - 640
     - 9.7
     - 17.9
   * - 4 pF
     - 90
     - 640
     - 17.4
     - 16.0
   * - 4 pF (kept)
     - 85
     - 640
     - 13.1
     - 16.9

A sensing capacitor on X was not tried, because it would load X and move the notch. For Y we tried smaller capacitors, to take less off the C_L array. Sensing capacitors of 50, 67 and 80 fF raised Y's overshoot at ff_hot to 21.2, 19.5 and 18.4 %, and a Miller capacitor of 120 fF raised it to 22.8 %. Y therefore keeps 100 fF and 150 fF.

The benches take 2 min 18 s for the seven corners with four processes at a time, and ``tests/test_cmfb.py`` takes 75 s, most of it in the run at tt.

Noise budget
------------

The section core bench (``benches/section_noise.sp``) places every cell that reaches the output together: ``gm_in``, Gm1 (``gm_unit_iso``), Gm2 and Gm3 (``gm_unit``) at the middle code taps of the bias cell's strings, ``cmfb_x``, ``cmfb_y`` and the bias cell. C_F is 2.6997 pF per side and the floating C_L is 2.8071 pF, both ideal until the MiM arrays are drawn. Every res_xhigh_po is restored. One ngspice process runs each corner.

- The input common mode is set equal to the output's as on the ``gm_in`` bench.
- X, Y and the sensed midpoints of both loops start at 1.25 V. The voltage coefficient of the kit's res_xhigh_po turns a body's resistance negative beyond a few hundred volts (386 V for a body of 58 um), and in a DC sweep a restored body of 60 um passed no current near 75 kV. An operating point with a sensed midpoint that far away and its loop open is therefore also a solution. With the earlier sensing of 660 um the simulator found that state once at tt, with a sensed midpoint at 75.8 kV and X at 1.71 V. The bench fails when the common mode of X or Y lies more than 50 mV from ``vcm``, and so does the loop bench.
- The response is swept from 10 Hz to 10 MHz at 200 points per decade, and the notch is the least response above 100 Hz.
- The noise analysis at 100 kHz gives every device's part, and the bench adds them into the rows of the plan's budget: R_P (``gm_in``'s RPN and RPP), Gm0's pair and degeneration, Gm0's tail, Gm2, and the rest (Gm1, Gm3, both loops and the bias cell). The rows must add up to the total within 0.1 %, so a device that belongs to no row fails the run.

``vantage-notch size`` runs the bench at the seven corners and puts the table in the sizing report, and ``vantage-notch noise`` runs it from the committed sizes. The figures below come from the sizing report of commit ``512f1f7`` (``vantage-notch size specs/notch1m.toml --jobs 6``).

.. list-table:: Output noise at 100 kHz (nV²/Hz, differential)
   :header-rows: 1

   * - row
     - budget
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - R_P, both sides
     - 6750
     - 5635
     - 5018
     - 6002
     - 5649
     - 6729
     - 4330
     - 5223
   * - Gm0 pair and degeneration
     - 7000
     - 6225
     - 5567
     - 6515
     - 6331
     - 7377
     - 4745
     - 5595
   * - Gm0 tail
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Gm2
     - 1500
     - 379
     - 421
     - 326
     - 551
     - 417
     - 307
     - 244
   * - Gm1, Gm3, cmfb, bias
     - 500
     - 19
     - 20
     - 19
     - 26
     - 24
     - 14
     - 14
   * - total
     - 15750
     - 12257
     - 11026
     - 12861
     - 12557
     - 14546
     - 9397
     - 11075
   * - total (nV/√Hz)
     - 125.5
     - 110.7
     - 105.0
     - 113.4
     - 112.1
     - 120.6
     - 96.9
     - 105.2

At tt and ss_hot every row holds its budget except Gm0's pair and degeneration at ss_hot, 7377 against 7000, which is the miss of ``gm_in`` above seen from the section. The total holds at every corner, with 120.6 nV/√Hz at ss_hot against the budget's 125.5. Gm2 takes about a quarter of its share, because its noise current is 1.64 pA/√Hz against the 2 pA/√Hz allowed, and its worst corner is ss_cold, not ss_hot. The bias cell stands for ``dac5`` here, so the DAC's own noise is not in the rest yet.

.. list-table:: Response at the middle code taps
   :header-rows: 1

   * - corner
     - gain at 10 Hz (dB)
     - gain at 100 kHz (dB)
     - notch (kHz)
     - depth (dB)
     - supply (uA)
   * - tt
     - −0.02
     - −0.09
     - 988.6
     - −41.8
     - 25.29
   * - tt_cold
     - 0.21
     - 0.03
     - 1000.0
     - −44.5
     - 21.94
   * - tt_hot
     - −0.49
     - −0.45
     - 933.3
     - −35.6
     - 29.87
   * - ss_cold
     - 0.32
     - 0.01
     - 977.2
     - −46.0
     - 21.48
   * - ss_hot
     - −0.33
     - −0.32
     - 912.0
     - −36.8
     - 29.25
   * - ff_cold
     - 0.06
     - −0.02
     - 1011.6
     - −42.4
     - 22.45
   * - ff_hot
     - −0.70
     - −0.64
     - 944.1
     - −34.1
     - 30.57

At the middle code the notch lies between 912 and 1012 kHz over the corners, which the trim must bring to 1 MHz. The depth is read on the sweep's grid and is not the depth of the trimmed notch.

Hand checks
~~~~~~~~~~~

``tests/test_section.py`` runs the bench at tt and holds two hand calculations.

- Each R_P injects 4kT/R_P into its output, which reaches v_od through the output's transimpedance H/Gm0. The R_P row is 5635 nV²/Hz against 2 × 4kT/R_P × abs(H/Gm0)² = 5644 nV²/Hz, with the bench's abs(H) at 100 kHz and Gm0 and R_P at their values. The test allows 1 %.
- Gm2's row, taken back through the ideal transimpedance of Y at 100 kHz (11.89 kOhm), is a noise current of 1.637 pA/√Hz. The ``gm_unit`` bench gives 1.702 pA/√Hz at tt (the unit's table of the sizing report). The test allows 1 dB in power, so a factor of two fails it.
