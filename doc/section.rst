The section, biquad1m
=====================

``biquad1m`` is the whole 1 MHz section on schematic, generated into ``cells/biquad1m.spice`` by ``vantage-notch netlists``. It holds ``gm_in`` (Gm0 with R_P), Gm1 (``gm_unit_iso``), Gm2 and Gm3 (``gm_unit``), ``cmfb_x``, ``cmfb_y``, ``bias`` and ``dac5``, and the capacitors C_F and C_L as cap_mim_m3_1 arrays. The bias is made inside the cell, so a bench drives only ``vdd``, the inputs and the trim code.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - ``inp``, ``inn``
     - signal input, common mode at the output's (about 1.45 V)
   * - ``outp``, ``outn``
     - filtered output, R_P to ``vdd`` on each side. The figures are taken unloaded, and a load capacitance lowers the cutoff.
   * - ``trim0`` … ``trim4``
     - trim code, 1.8 V CMOS levels, ``trim4`` the MSB, found at the operating temperature
   * - ``vdd``, ``vss``
     - 1.8 V supply and ground

Gm1 senses the output and drives X, Gm2 drives Y from X and Gm3 drives X from Y, with the outputs of Gm1 and Gm3 crossed for their sign. Gm1 takes ``vctrl1`` and ``vgate1`` from chain 1 of ``bias``, and Gm2 and Gm3 take ``vctrl2`` and ``vgate2`` from chain 2. The loop of X drives the load gates of Gm1 and Gm3 (``vbpx``) and the loop of Y those of Gm2 (``vbpy``). X and Y are nets of the top cell (``xp``, ``xn``, ``yp``, ``yn``), which its layout will label.

Capacitor arrays
----------------

All three arrays use one square unit. The side is picked on a 0.05 um grid from 8 to 12 um so that whole numbers of units come nearest to C_F and to each half of the floating C_L (2.807 pF, ``doc/gm_in_cmfb.rst``). A unit of 8.25 um holds 2 fF/um² × (8.25 + 0.15 um)² = 141.1 fF at tt.

.. list-table::
   :header-rows: 1

   * - array
     - units
     - value at tt
     - against
   * - C_F, per side, top plate on X and bottom plate on the output
     - 19
     - 2.681 pF
     - 2.700 pF (−0.68 %)
   * - C_L, two anti-parallel halves from ``yp`` to ``yn``
     - 2 × 10
     - 2.822 pF
     - 2.807 pF (+0.54 %)

Each array is one instance with ``m`` set to its count, as LVS compares it, and ``mult`` set alike so that the kit's mismatch term takes the whole area of the array. The plan's 10 um unit would need 13 and 2 × 7 units, 0.8 % under C_F and 2.8 % over C_L.

The section bench
-----------------

``vantage-notch section`` runs the bench at one corner or mismatch sample, and signoff runs the same command as the bench ``section`` of ``signoff/notch1m.toml``. It writes the netlist at hand and the cells it instantiates into its run folder with every res_xhigh_po restored, and runs one ngspice process (``benches/section.sp``):

1. The 32-code sweep. Code 0 gets an AC sweep of 40 points per decade from 300 kHz to 3 MHz, and every code a window of 21 points over ±4 % around the previous code's notch. A window whose least point lies at an end sends its code back to the wide sweep.
2. The code. Through ngspice's ``shell`` command the deck hands the sweep's files to ``vantage_notch.trim``, which fits each notch and runs the search of the plan's section Trim over them (R21), and loads the code it chooses.
3. At that code, an AC sweep from 10 Hz to 10 MHz at 20 points per decade (the Bode plot and the DC gain), the operating point it ran at, the output noise at 100 kHz with every device's part, and THD.

THD is one transient of two periods of a 100 kHz tone of 100 mVpp differential, at a fiftieth of a microsecond (a 200th of the period) at most. The first period settles, and the FFT of the second, interpolated onto an even grid, gives harmonics 2 to 9. The slowest mode the tone excites is the pole pair at about 430 kHz with a Q of 0.78, which decays by e in 0.6 us, so a period leaves it more than 140 dB down.

The bench prints the figures of the plan's table under their names (``notch_khz``, ``code``, ``step_max_pct``, ``depth_db``, ``idd_per_gm_ua``, ``out_100k_nv``, ``thd_dbc``) and writes ``bode.png``, ``noise.png`` (the output noise at 100 kHz by instance) and ``sweep.png`` (the notch at every code) into its run folder, ``build/section/CORNER`` from the command line or ``build/signoff/notch1m/spec/section/CORNER`` under signoff. The plots are not committed.

The depth is the DC gain (abs(H) at 10 Hz) less abs(H) at the fitted notch of the chosen code. The step is the largest of the 31 steps in % of the lower notch, and a sweep whose notch falls or stays from one code to the next fails the run, because the search assumes that the notch rises.

Operating point
~~~~~~~~~~~~~~~

The zero-current state of the bias cell also solves the DC equations, and the kit's res_xhigh_po allows a second solution at some kilovolts. Each AC analysis keeps its operating point (``option keepopinfo``), and the deck reads from it the supply current and the common modes of X and Y at every code. The run fails unless every code draws between half and three times what the sizes file gives for the six tails and the bias cell at the corner, and X and Y sit within 50 mV of where their loops held them in the sizing. These are the supply and nets of the top cell, so the check holds on the extraction as well.

Gmin stepping from zero takes 130 to 600 Newton iterations for one operating point of the section, at about 11 ms each, and the sweep needs 33 of them. The bench therefore starts Newton's method from nodesets at the values that ``vantage-notch size`` writes into ``[core_operating.CORNER]`` of the sizes file from its run of the section core at the middle code: X and Y, both load gates, ``vbn``, the references' gates ``xbias.rg1`` and ``xbias.rg2``, each ``vctrl`` and ``vgate``, the loops' sensed midpoints and the sources of their error amplifiers. From there one operating point takes about 50 iterations. Each set was added where a corner needed it:

- without the bias cell's gates, every code at tt_cold fell back to gmin stepping;
- without the two ``vctrl``, Newton's method found at ff_cold, code 20, a state with string taps at −0.19 and 2.39 V that draws −117 mA;
- without the two ``vgate``, it still found such states at one or two codes of most corners, such as chain 1's string lifted to 7.2 V at ss_cold, code 9;
- without the amplifiers' sources, every code at the hot corners fell back to gmin stepping.

A code whose operating point draws a supply outside the band runs once more from gmin stepping, and the run names it. Each nodeset and probe names its net in the form of the netlist at hand: ``xdut.xcx.cm`` on the schematic, ``xdut.xcx_cm`` on a flat extraction. A net that neither form has fails the run before ngspice starts, and the log's warning of a nodeset on a missing node or of ngspice's transient fallback for the operating point fails it after. ``tests/cases/section`` holds a flat netlist with renamed inner nets and one without a net that a nodeset names.

Hand checks
~~~~~~~~~~~

Each kind of figure is checked once at tt against a second reading or a sum, from ``vantage-notch section --corner tt`` at commit ``32d2208``:

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - check
   * - DC gain and depth
     - abs(H) at 10 Hz −0.021 dB; depth 42.048 dB
     - Gm0 R_P = 5.7545 uS × 173.78 kOhm, 0.000 dB; the window's least point, −42.069 dB at 1002.8 kHz, gives a depth of 42.047 dB from the same two sweeps
   * - supply
     - 25.287 uA (6.322 uA per Gm cell)
     - six tails of 2.5014 uA, the bias cell's 3.871 uA (sizes file), R_P's 2 × (1.8 − 1.4454) V / 173.78 kOhm and both loops' 2.286 uA (sizing report): 25.246 uA, 0.16 % under
   * - THD
     - −70.037 dBc
     - ``--thd-periods 2 6``, two periods to settle and four analysed: −70.038 dBc
   * - notch
     - 1003.0 kHz at code 13
     - sqrt(Gm2 Gm3 / (C_F C_L)) / 2π with Gm2 = Gm3 = 25.416 uS at code 13 on the bias cell (sizing report), C_F = 2.681 pF and C_L = 2 × 2.822 pF + 0.250 pF of ``cmfb_y`` per half circuit: 1017.5 kHz, 1.4 % above

The noise figure is the one of ``vantage-notch noise`` on the section core, which the sizing report checks against 4kT/R_P through the measured response: 110.7 nV/√Hz at tt in both.

Figures
-------

The seven corners and the 30 mismatch samples at tt on the schematic, from ``signoff run signoff/notch1m.toml`` in ``.ci/run`` on a clean clone at commit ``32d2208``. Every figure meets its limit at the seven corners, and the notch rises with every code in every run. Over the samples one figure misses: the largest step of sample 19, 2.11 % against at most 2 %.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - notch (kHz)
     - largest step (%)
     - depth (dB)
     - noise at 100 kHz (nV/rtHz)
     - supply per Gm (uA)
     - THD (dBc)
   * - tt
     - 13
     - 1003.0
     - 1.45
     - 42.0
     - 110.7
     - 6.32
     - −70.0
   * - tt_cold
     - 12
     - 996.5
     - 1.51
     - 44.9
     - 105.1
     - 5.49
     - −68.3
   * - tt_hot
     - 17
     - 997.1
     - 1.47
     - 36.4
     - 111.3
     - 7.47
     - −71.5
   * - ss_cold
     - 22
     - 1002.9
     - 1.48
     - 49.1
     - 110.4
     - 5.37
     - −65.2
   * - ss_hot
     - 28
     - 997.7
     - 1.47
     - 40.1
     - 119.5
     - 7.31
     - −68.8
   * - ff_cold
     - 3
     - 1003.6
     - 1.56
     - 40.3
     - 97.4
     - 5.61
     - −71.4
   * - ff_hot
     - 7
     - 1001.8
     - 1.62
     - 32.2
     - 105.1
     - 7.64
     - −74.2

Over the 30 samples at tt:

.. list-table::
   :header-rows: 1

   * - figure
     - least
     - greatest
     - limit
   * - notch (kHz)
     - 993.2 (tt sample 21)
     - 1007.5 (tt sample 27)
     - 970 to 1030
   * - largest step (%)
     - 1.16 (tt sample 28)
     - 2.11 (tt sample 19)
     - at most 2
   * - depth (dB)
     - 41.5 (tt sample 24)
     - 42.4 (tt sample 2)
     - at least 20
   * - noise at 100 kHz (nV/rtHz)
     - 109.3 (tt sample 12)
     - 112.5 (tt sample 24)
     - at most 150
   * - supply per Gm (uA)
     - 6.21 (tt sample 5)
     - 6.48 (tt sample 1)
     - at most 15
   * - THD (dBc)
     - −72.4 (tt sample 8)
     - −63.2 (tt sample 27)
     - at most −40

The chosen code over the samples runs from 2 to 22.

Sample 19 misses the step row at every part of its range: its 31 steps lie between 1.76 and 2.11 %, against 1.38 to 1.45 % at tt. Its notch runs from 659 kHz at code 0 to 1185 kHz at code 31, where tt runs from 834 to 1288 kHz and sample 8, at the other end of the spread, from 956 to 1341 kHz. So the sample's Gm2 and Gm3 sit at a lower effective overdrive than their taps give, where Gm rises faster with the overdrive and every step is larger. The likeliest cause is mismatch between M9 and M10 of Gm2 and Gm3 and chain 2's replica of them, which moves the effective overdrive where the taps cannot follow. This was read from the sweep's notches only; which devices of the sample give the shift was not traced. The row stays on ``signoff/pending`` with its figure.

Faults
------

From the same CI run. The patch of ``half_degeneration_w`` halves W/L of M7 to M10 in every ``gm_unit``, so Gm falls at every code. ``spec:notch_trimmed`` catches it: at tt and the ss corners the notch of code 31 stays below 970 kHz, and the search returns code 31 out of range.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - notch (kHz)
   * - tt
     - 31 (out of range)
     - 907.0
   * - tt_cold
     - 31 (out of range)
     - 901.7
   * - tt_hot
     - 31 (out of range)
     - 868.1
   * - ss_cold
     - 31 (out of range)
     - 762.0
   * - ss_hot
     - 31 (out of range)
     - 739.0
   * - ff_cold
     - 28
     - 1001.1
   * - ff_hot
     - 30
     - 1008.3

``half_degeneration_w_thd`` cannot be judged yet, because ``spec:thd`` fails on the clean design while ``biquad1m`` has no layout; it stays on ``signoff/pending``. The plan expects it to survive, since halving W makes each ``gm_unit`` more linear.

Run time
--------

Times of ``.ci/run`` on a clean clone at commit ``32d2208`` under ``taskset -c 0,1`` with an empty HOME (59 s more for the virtual environment):

.. list-table::
   :header-rows: 1

   * - phase
     - time (s)
     - plan's budget (s)
   * - ``make netlists``
     - 453
     - 480
   * - ``pytest``
     - 336
     - 300
   * - ``signoff run``, spec group
     - 1752
     -
   * - ``signoff run``
     - 2331
     - 2100
   * - ``make test``
     - 3129
     - 3000

In that run one section run took 40 to 106 s (median 56 s, 40 s at tt, 83 s at ff_cold), 2208 s for the 37 runs. Three runs met a wrong operating point at a code and ran it again from gmin stepping. The plan gives a section run 60 s of CPU; the median run keeps it, a third of the runs do not.

What a run spends, at tt on an idle core (``vantage-notch section --corner tt``, about 52 s in all): 3.5 s to read the netlist, 27 s for the 33 operating points and windows of the sweep, 1.5 s for the response, 1 s for the noise, 17 s for THD (400 steps of 50 ns) and about 5 s in Python (restoring the netlists, the search, the plots). Newton's method takes about 35 iterations an operating point at tt and up to 110 at ff_cold. The nodesets cost about 10 ms an iteration on top of the 13 ms of the circuit, because ngspice clears every other entry of a nodeset node's matrix row in each early iteration; without them the operating points take gmin stepping from zero, 130 to 600 iterations, and the sweep 160 s.

The power-up benches took 379 s (1 us ramps) and 531 s (1 ms ramps) for their 27 runs each, against 578 and 4150 s at commit ``51868a8`` before their largest time step was doubled.

Open points
-----------

- The notch found at a code depends on the operating point's path to within about 0.02 %, because Newton's method stops at ngspice's default relative tolerance of 1e-3 and each window sits on the previous code's notch. Runs from different nodesets moved the largest step at tt between 1.454 and 1.490 %.
- Newton's method from the nodesets still finds a wrong state at a code or two of some corners and samples. Each such code runs again from gmin stepping, and the run names it on stderr.
- THD, noise and supply are measured at the chosen code only. The plan's crossings study (the shortest bench at the specification's range crossings) is not run here.
- The plots (``bode.png``, ``noise.png``, ``sweep.png``) are written by every run of ``vantage-notch section`` and of the signoff bench into the run's folder, and are not committed.
