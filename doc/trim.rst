Trim DAC and calibration
========================

The notch of the section sits at sqrt(Gm2 Gm3 / (C_F C_L)) / 2π, so the trim moves it through Gm2 and Gm3. A 5-bit code selects one of 32 taps on a string of res_xhigh_po in ``bias``, and that tap becomes ``vctrl``, the gate voltage of M9 and M10 in each ``gm_unit``. Each tap sits an overdrive above a replica of M9, and that overdrive is proportional to absolute temperature and free of the resistor's corner (``doc/bias.rst``). Chain 2 drives Gm2 and Gm3, chain 1 drives Gm1 on its own string, and one code selects the same tap on both.

The DAC has two halves. The strings stay in ``bias``, because each chain's current balance and the power-up rows need them there. ``dac5`` holds the selecting half: a tree of transmission gates per string, one decoder for both trees, and a filter capacitor on each ``vctrl``.

Strings
-------

Each string hangs on its chain's replica gate and carries the string reference's current, 229 nA at tt. From the gate up it holds three bodies of 46.4 um to ``vgate`` (0.10 V at T0), one body of 41.7 um to code 0 (0.13 V), and then one body for each of the 31 steps, 3.2 um long at the bottom of the range and 8.35 um at the top. Every body is 0.69 um wide and drawn in the same orientation, and each row of bodies in the layout ends in a dummy.

``vantage-notch size`` gives each body its length from the string current at tt and a body's resistance against its length, which it measures at the string's voltage. The heads (about 184 Ohm a body, 2 % of the shortest step) are counted in each length. At tt chain 2's taps land within 0.02 mV of their overdrives and chain 1's within 0.49 mV (``doc/bias.rst``).

The plan asks for equal unit bodies in series or in parallel, so that every tap is a ratio of like bodies. We drew that first, with units of 1 mV and pairs in parallel for half a unit, which puts about 280 bodies in each string. The kit's res_xhigh_po is a behavioural element that ngspice evaluates at every iteration, and the bias cell's power-up bench slowed down in proportion:

- On the schematic, one 1 us ramp at tt took 523 s with strings of 240 equal bodies, against 110 s with the stand-in strings of 24 bodies. With ``.option klu`` the first 20 us took 522 s against 48 s, for a similar count of iterations.
- On the layout's capacitance extraction, the same ramp took 52 s with the strings of equal bodies, against 19 s with the graded bodies.

CI runs this bench 54 times, so strings of equal bodies would not fit its hour. One body per step keeps each string at 35 bodies. These were runs outside signoff while the strings were drawn: the schematic runs on scratch netlists at commit ``62e6866``, the extraction runs on the layout at commits ``ed01146`` (equal bodies) and ``f64be68`` (graded bodies).

What the equal units protect is held in other ways:

- Every step's body has two heads, whose coefficient (−4.3e-4/K) differs from the body's (about −2.5e-3/K). The heads are 0.7 to 2 % of a step, so over 100 K a step moves against its neighbours by at most 0.4 % of itself, a few thousandths of a percent of Gm.
- The corner of res_xhigh_po scales heads and bodies alike, so the taps stay a fixed ratio of the string reference's resistor at every corner.
- The bodies' mismatch is that of the same length in unit bodies. A step of 2.3 mV is a body of 3.2 um, whose sigma is about 2.3 % of the step.

Grading
-------

The codes come from ``vantage-notch grade`` at commit ``99a37f0``. It runs Gm1, Gm2 and Gm3 on the ``bias`` cell with each ``vctrl`` driven an overdrive times T/T0 above its replica gate, from 0.120 to 0.250 V at T0 in steps of 0.5 mV, at the seven corners, one ngspice process per corner. A cubic spline of ln Gm2 carries each corner's sweep onto a 0.1 mV grid. Code 0 and code 31 sit at 0.13 and 0.24 V, the ends of the coverage study (``doc/gm_spread.rst``). A minimax pass over the grid then places the 30 codes between them so that the largest step of Gm2 over every corner is least, and a second pass evens the steps out within that largest one.

The largest step is 1.673 %, at ff_cold from code 2 to code 3, where Gm rises fastest with the overdrive. No grading with these ends can do better than the steepest corner's mean step, ln(Gm at 0.24 V / Gm at 0.13 V) / 31, which is 1.65 % at ff_cold. The issue's aim of about 1.6 % would need a narrower range. Each corner's largest step on the ideal overdrives:

.. list-table::
   :header-rows: 1

   * - corner
     - Gm2 at code 0 (uS)
     - Gm2 at code 31 (uS)
     - largest step
     - Gm1/Gm2 over the codes
   * - tt
     - 20.85
     - 33.09
     - 1.579 %
     - 1.007 to 1.009
   * - tt_cold
     - 20.61
     - 33.86
     - 1.638 %
     - 1.007 to 1.018
   * - tt_hot
     - 19.60
     - 30.69
     - 1.585 %
     - 0.993 to 1.010
   * - ss_cold
     - 20.42
     - 33.25
     - 1.613 %
     - 1.007 to 1.018
   * - ss_hot
     - 19.43
     - 30.16
     - 1.554 %
     - 1.002 to 1.012
   * - ff_cold
     - 20.70
     - 34.41
     - 1.673 %
     - 1.007 to 1.014
   * - ff_hot
     - 19.68
     - 31.18
     - 1.628 %
     - 0.983 to 1.007

The sizing report (``doc/notch1m_sizing.txt``, commit ``99a37f0``) gives each tap above its replica gate at every corner, and Gm1 and Gm2 at every code on the real taps at tt, ss_cold and ff_hot. There the largest step of Gm2 is 1.58 %, 1.63 % and 1.62 %. The taps follow absolute temperature within 4.1 % at the middle code, so the realized steps stay within 0.02 points of the ideal ones.

The middle code is code 12, at 0.1608 V. M9 and M10 are tuned there to 25 uS at tt, and the section core sits there before trim. The committed width of 2.52 um gave 25.04 uS and was kept.

dac5
----

For each string a tree of five levels of transmission gates (nfet_01v8 0.42/0.15 um and pfet_01v8 1.0/0.15 um, 62 gates) selects one tap onto ``vctrl``. Level b of both trees switches on bit b, so ``trim0`` picks between neighbouring taps at the leaves and ``trim4`` picks the half of the string. An inverter per bit (0.5 um long, which cuts its leakage at ff_hot from about 0.1 uA to a few pA) gives the complement, and the input itself is the true level. A square cap_mim_m3_1 of 22.21 um, about 1 pF, filters each ``vctrl`` to ``vss``. The trees drive only gates and the filter, so they carry no DC current.

``vantage-notch dac5`` runs ``bias`` and ``dac5`` together at each corner and steps the 32 codes. Each ``vctrl`` carries the gates of the M9 and M10 it drives as a capacitor.

The figures below come from ``vantage-notch dac5 --jobs 3`` at commit ``a728cb6``. Each row is the worst over both chains and the 32 codes. The error is ``vctrl`` less its tap at DC, the path is the resistance of the selected path at 10 Hz, and the settling is the time constant of the filter with the path and the tap's own resistance, which the string sets.

.. list-table::
   :header-rows: 1

   * - corner
     - worst error (uV)
     - least step (mV)
     - worst path (kOhm)
     - tap's own (kOhm)
     - settling (us)
   * - tt
     - 0.23
     - 2.29
     - 33.4
     - 1430
     - 10.9
   * - tt_cold
     - 0.26
     - 1.75
     - 41.9
     - 1598
     - 12.2
   * - tt_hot
     - 0.55
     - 3.09
     - 27.9
     - 1242
     - 9.5
   * - ss_cold
     - 0.33
     - 1.75
     - 52.4
     - 1795
     - 15.3
   * - ss_hot
     - 0.31
     - 3.08
     - 32.8
     - 1346
     - 11.4
   * - ff_cold
     - 0.21
     - 1.77
     - 33.8
     - 1405
     - 9.6
   * - ff_hot
     - 2.85
     - 3.08
     - 23.9
     - 1135
     - 7.7

Every gate passes every tap of its string at every corner. The taps lie between 1.295 and 1.597 V, and chain 1's top tap at ff_hot (1.597 V, 53 mV inside the rule of 0.15 V below VDD) is passed by the pfet_01v8 alone. The worst path is at code 0, the lowest tap, and holds 4.6 % of the tap's own resistance at ss_cold. The largest error is chain 1's at code 31 at ff_hot, 0.09 % of the least step, from the leakage of the gates that are off. ``dac5`` draws at most 0.21 nA. The design targets of ``[dac5]`` (error at most 5 % of the least step, path at most 10 % of the tap, settling within 20 us, leakage at most 1 nA) hold at every corner. The settling target was set to a fifth of the 100 us after which the power-up rows judge the bias, once the first runs had shown that the string's own resistance, not the tree, sets the settling.

Calibration
-----------

``vantage_notch.trim`` holds the search, and ``vantage-notch trim --corner NAME`` runs it on the section core: ``gm_in``, Gm1 to Gm3, both common-mode loops, ``bias`` and ``dac5``, with C_F as one cap_mim_m3_1 per side and C_L as two anti-parallel halves, every res_xhigh_po restored.

1. The notch at a code comes from an AC sweep of 40 points per decade from 300 kHz to 3 MHz, then 21 points over ±4 % around its least abs(H). A parabola of abs(H)² against ln f through the least point and three on each side gives the notch. A fit through all 21 points missed a computed biquad notch by up to 0.27 % when the window sat off centre, and the seven-point fit stays within 0.012 %. A least value at either end of the wide sweep is no notch, and the search stops there.
2. Codes 0 and 31 are measured first. A target below code 0's notch returns code 0, and one above code 31's returns code 31, each marked out of range.
3. A binary search finds the largest code whose notch is at or below the target.
4. That code and the next one, never beyond 31, are compared, and the one closer to the target is kept.

The code is found at the die's operating temperature. The section has no tuning loop, and a code found at 27 °C and held to 125 °C leaves the 970 to 1030 kHz window at ss.

The command runs the search with one ngspice process per code it tries, and in a second process sweeps all 32 codes, each with 21 points around the previous code's notch, and runs the same search over the sweep's notches. Each fresh process checks its operating point against the zero-current state of the bias: the bias cell must draw at least half its committed supply at the corner, and X and Y must sit at ``vcm``. The sweep checks that at code 0, then reads ``vbn`` and the bias cell's supply at every later code from the operating point that each AC analysis keeps, and runs a code whose bias cell draws less than half its committed supply once more from gmin stepping. ``vbn`` must stay within 10 mV of code 0's. The input common mode is held at the design's output common mode, without the passes of the noise bench that set it equal to the output's, because the notch moves by about 1 Hz with it. One operating point of the section core with ``dac5`` took about 1.8 to 2.7 s on a loaded machine from gmin stepping, against the 0.6 s that the plan's budget of a section run assumed. A fresh search took 8 to 14 s a code, and a sweep 82 to 219 s, in the runs below. Since commit ``e02c653`` both decks start Newton's method from the nodesets of the sizes file with KLU, as the section bench does (``doc/section.rst``), and the three-corner test of fresh runs against the sweep takes about 200 s on two cores instead of 361 s.

The calibration at the seven corners below comes from ``vantage-notch trim --corner NAME --jobs 2`` at commit ``a728cb6``, one run per corner. The target is 1 MHz, and the specification's window is 970 to 1030 kHz. The step is the largest rise of the notch from one code to the next over the 32-code sweep, in % of the lower notch.

.. list-table::
   :header-rows: 1

   * - corner
     - notch at code 0 (kHz)
     - notch at code 31 (kHz)
     - code found
     - notch there (kHz)
     - from 1 MHz
     - largest step
     - rises at every code
   * - tt
     - 831.4
     - 1285.7
     - 13
     - 1002.3
     - +0.23 %
     - 1.49 % (0 to 1)
     - yes
   * - tt_cold
     - 834.9
     - 1318.0
     - 12
     - 995.9
     - −0.41 %
     - 1.50 % (2 to 3)
     - yes
   * - tt_hot
     - 781.4
     - 1197.3
     - 17
     - 996.2
     - −0.38 %
     - 1.52 % (0 to 1)
     - yes
   * - ss_cold
     - 742.7
     - 1157.3
     - 21
     - 1002.6
     - +0.26 %
     - 1.47 % (30 to 31)
     - yes
   * - ss_hot
     - 691.0
     - 1050.3
     - 27
     - 998.3
     - −0.17 %
     - 1.48 % (0 to 1)
     - yes
   * - ff_cold
     - 942.1
     - 1509.9
     - 4
     - 1001.3
     - +0.13 %
     - 1.55 % (2 to 3)
     - yes
   * - ff_hot
     - 886.3
     - 1372.7
     - 8
     - 999.6
     - −0.04 %
     - 1.56 % (0 to 1)
     - yes

Every corner lands within 0.41 % of 1 MHz, against the window of 3 %, and every step is at most 1.56 %, against the limit of 2 %. At every corner the search over the sweep gave the code of the fresh search. The ends of the range keep margin where the coverage study put it: code 31 reaches 5.0 % above the target at ss_hot, and code 0 lies 5.8 % below it at ff_cold. The notch moves a little less than Gm2 from code to code (1.49 % against 1.58 % at tt). The cause was not looked into.

These runs are the nominal part only. The section bench runs the same search on ``biquad1m`` at the seven corners and over the 30 mismatch samples, and judges notch_trimmed and trim_step in signoff (``doc/section.rst``). The section's layout is not drawn yet, and ``signoff/pending`` lists it.

``tests/test_trim.py`` holds the search to its cases (a target below code 0, above code 31, exactly at a code, between two codes nearer either one, no notch, a garbled or missing sweep file), and runs the search on fresh processes and on the sweep at tt, ss_cold and ff_hot, which must give the same code.
